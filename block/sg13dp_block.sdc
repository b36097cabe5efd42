# ------------------------------------------------------------------------
# sg13dp_block.sdc  constraints of the routed block
# ------------------------------------------------------------------------
# The block is combinational, so its ports are timed against a virtual
# clock that stands for the registers around it.

current_design sg13dp_block

set clk_period 5.0
set io_delay   [expr {0.2 * $clk_period}]

create_clock -name vclk -period $clk_period
set_clock_uncertainty 0.1 [get_clocks vclk]

set_input_delay  $io_delay -clock vclk [all_inputs]
set_output_delay $io_delay -clock vclk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
