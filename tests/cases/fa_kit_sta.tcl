# ------------------------------------------------------------------------
# fa_kit_sta.tcl  OpenSTA paths of the kit's full adder composition
# ------------------------------------------------------------------------
read_liberty $::env(KIT_LIBERTY)
read_verilog $::env(KIT_NETLIST)
link_design fa_kit

set_input_transition 0.0966 [all_inputs]

foreach load {0.001 0.0648 0.3} {
  set_load $load [all_outputs]
  foreach {from to} {A S B S CI S A CO B CO CI CO} {
    foreach edge {rise fall} {
      puts "path $from $to $edge $load"
      report_checks -from [get_ports $from] -${edge}_to [get_ports $to] -unconstrained \
        -fields {slew} -digits 6
    }
  }
}
