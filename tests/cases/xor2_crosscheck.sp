* xor2_crosscheck  extracted sg13dp_xor2_1 at the typical corner
* ------------------------------------------------------------------------
* xor2_crosscheck.sp  delay and slew of sg13dp_xor2_1
* ------------------------------------------------------------------------
* The model library, netlist, ramp, window, load and time step are filled
* in by tests/test_char_crosscheck.py.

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
VDDP  vddp  0  1.2
VDDN  vddn  0  1.2
VBL   blow  0  0
VBH   bhigh 0  1.2

* A starts high and falls once before the measured rising and falling
* edges, so that each starts, as in the characteriser's runs, from the
* state that a previous edge left.
VA    a     0  PWL(0 1.2  {first} 1.2  {first + ramp} 0
+                  {second} 0  {second + ramp} 1.2
+                  {third} 1.2  {third + ramp} 0)

* ========================================================================
* Cells under test (A B X VDD VSS)
* ========================================================================
XPOS  a blow  xpos  vddp 0  sg13dp_xor2_1
XNEG  a bhigh xneg  vddn 0  sg13dp_xor2_1
CPOS  xpos  0  $load
CNEG  xneg  0  $load

.tran $step {stop}

* ========================================================================
* Measures
* ========================================================================
* B low, X follows A
.meas tran pos_rise_delay   trig v(a)    val=0.6  rise=1  targ v(xpos) val=0.6  rise=1
.meas tran pos_rise_slew    trig v(xpos) val=0.24 rise=1  targ v(xpos) val=0.96 rise=1
.meas tran pos_fall_delay   trig v(a)    val=0.6  fall=2  targ v(xpos) val=0.6  fall=2
.meas tran pos_fall_slew    trig v(xpos) val=0.96 fall=2  targ v(xpos) val=0.24 fall=2

* B high, X inverts A
.meas tran neg_fall_delay   trig v(a)    val=0.6  rise=1  targ v(xneg) val=0.6  fall=1
.meas tran neg_fall_slew    trig v(xneg) val=0.96 fall=1  targ v(xneg) val=0.24 fall=1
.meas tran neg_rise_delay   trig v(a)    val=0.6  fall=2  targ v(xneg) val=0.6  rise=2
.meas tran neg_rise_slew    trig v(xneg) val=0.24 rise=2  targ v(xneg) val=0.96 rise=2

.end
