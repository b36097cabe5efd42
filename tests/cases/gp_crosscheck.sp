* gp_crosscheck  extracted sg13dp_gp_1 at the typical corner
* ------------------------------------------------------------------------
* gp_crosscheck.sp  CI to CO delay and slew of sg13dp_gp_1
* ------------------------------------------------------------------------
* The model library, netlist, ramp, window, load and time step are filled
* in by tests/test_gp_crosscheck.py.

.lib '$models' mos_tt
.include '$netlist'
.temp 25

.param ramp   = $ramp
.param window = $window
.param first  = 0.5n
.param second = {first + window}
.param third  = {first + 2 * window}
.param stop   = {first + 3 * window}

* ========================================================================
* Supplies and stimulus
* ========================================================================
VDD   vdd   0  1.2
VLO   lo    0  0
VHI   hi    0  1.2

* CI starts high and falls once before the measured rising and falling
* edges, so each edge starts from a state reached by the opposite edge.
VCI   ci    0  PWL(0 1.2  {first} 1.2  {first + ramp} 0
+                  {second} 0  {second + ramp} 1.2
+                  {third} 1.2  {third + ramp} 0)

* ========================================================================
* Cells under test (G1 G2 P CI CO VDD VSS), P high and G1 G2 low
* ========================================================================
X00   lo  lo  hi  ci  co00  vdd  0  sg13dp_gp_1
X01   lo  hi  hi  ci  co01  vdd  0  sg13dp_gp_1
X10   hi  lo  hi  ci  co10  vdd  0  sg13dp_gp_1
C00   co00  0  $load
C01   co01  0  $load
C10   co10  0  $load

.tran $step {stop}

* ========================================================================
* Measures
* ========================================================================
* CO follows CI: high at the start, low after first, high after second
.meas tran g00_rise_delay  trig v(ci)   val=0.6  rise=1  targ v(co00) val=0.6  rise=1
.meas tran g00_rise_slew   trig v(co00) val=0.24 rise=1  targ v(co00) val=0.96 rise=1
.meas tran g00_fall_delay  trig v(ci)   val=0.6  fall=2  targ v(co00) val=0.6  fall=2
.meas tran g00_fall_slew   trig v(co00) val=0.96 fall=2  targ v(co00) val=0.24 fall=2
.meas tran g01_rise_delay  trig v(ci)   val=0.6  rise=1  targ v(co01) val=0.6  rise=1
.meas tran g01_rise_slew   trig v(co01) val=0.24 rise=1  targ v(co01) val=0.96 rise=1
.meas tran g01_fall_delay  trig v(ci)   val=0.6  fall=2  targ v(co01) val=0.6  fall=2
.meas tran g01_fall_slew   trig v(co01) val=0.96 fall=2  targ v(co01) val=0.24 fall=2
.meas tran g10_rise_delay  trig v(ci)   val=0.6  rise=1  targ v(co10) val=0.6  rise=1
.meas tran g10_rise_slew   trig v(co10) val=0.24 rise=1  targ v(co10) val=0.96 rise=1
.meas tran g10_fall_delay  trig v(ci)   val=0.6  fall=2  targ v(co10) val=0.6  fall=2
.meas tran g10_fall_slew   trig v(co10) val=0.96 fall=2  targ v(co10) val=0.24 fall=2

.end
