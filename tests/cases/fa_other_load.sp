* fa_other_load  extracted sg13dp_fa_1 at the typical corner
* ------------------------------------------------------------------------
* fa_other_load.sp  A to CO and A to S of sg13dp_fa_1 with the other
* output at another load
* ------------------------------------------------------------------------
* The model library, netlist, ramp, window, load, other load and time
* step are filled in by tests/test_fa_crosscheck.py.  Under B != CI an A
* edge switches both outputs; in the cells whose names end in c, CO
* carries the load and S the other load, and in those ending in s, S
* carries the load and CO the other load.

.lib '$models' mos_tt
.include '$netlist'
.temp 25

.param ramp   = $ramp
.param window = $window
.param first  = 0.5n
.param second = {first + window}
.param third  = {first + 2 * window}
.param stop   = {first + 3 * window}
.param tail   = {stop - 1e-12}

* ========================================================================
* Supplies and stimulus
* ========================================================================
VLO   lo    0  0
VHI   hi    0  1.2
VDD   vdd   0  1.2

* A starts high and falls once before the measured rising and falling
* edges, so each edge starts from a state reached by the opposite edge.
VA    a     0  PWL(0 1.2  {first} 1.2  {first + ramp} 0
+                  {second} 0  {second + ramp} 1.2
+                  {third} 1.2  {third + ramp} 0)

* ========================================================================
* Cells under test (A B CI CO S VDD VSS): B=1 CI=0 (a3) and B=0 CI=1 (a4)
* ========================================================================
XA3C  a   hi  lo  co_a3c  s_a3c  vdd  0  sg13dp_fa_1
XA3S  a   hi  lo  co_a3s  s_a3s  vdd  0  sg13dp_fa_1
XA4C  a   lo  hi  co_a4c  s_a4c  vdd  0  sg13dp_fa_1
XA4S  a   lo  hi  co_a4s  s_a4s  vdd  0  sg13dp_fa_1

CCOA3C co_a3c 0 $load
CSA3C  s_a3c  0 $other
CCOA3S co_a3s 0 $other
CSA3S  s_a3s  0 $load
CCOA4C co_a4c 0 $load
CSA4C  s_a4c  0 $other
CCOA4S co_a4s 0 $other
CSA4S  s_a4s  0 $load

.tran $step {stop}

* ========================================================================
* Measures
* ========================================================================
* A rising then falling; CO follows A and S inverts it
.meas tran a3c_rise_delay trig v(a)      val=0.6  rise=1  targ v(co_a3c) val=0.6  rise=1
.meas tran a3c_rise_slew  trig v(co_a3c) val=0.24 rise=1  targ v(co_a3c) val=0.96 rise=1
.meas tran a3c_fall_delay trig v(a)      val=0.6  fall=2  targ v(co_a3c) val=0.6  fall=2
.meas tran a3c_fall_slew  trig v(co_a3c) val=0.96 fall=2  targ v(co_a3c) val=0.24 fall=2
.meas tran a3s_fall_delay trig v(a)      val=0.6  rise=1  targ v(s_a3s)  val=0.6  fall=1
.meas tran a3s_fall_slew  trig v(s_a3s)  val=0.96 fall=1  targ v(s_a3s)  val=0.24 fall=1
.meas tran a3s_rise_delay trig v(a)      val=0.6  fall=2  targ v(s_a3s)  val=0.6  rise=2
.meas tran a3s_rise_slew  trig v(s_a3s)  val=0.24 rise=2  targ v(s_a3s)  val=0.96 rise=2
.meas tran a4c_rise_delay trig v(a)      val=0.6  rise=1  targ v(co_a4c) val=0.6  rise=1
.meas tran a4c_rise_slew  trig v(co_a4c) val=0.24 rise=1  targ v(co_a4c) val=0.96 rise=1
.meas tran a4c_fall_delay trig v(a)      val=0.6  fall=2  targ v(co_a4c) val=0.6  fall=2
.meas tran a4c_fall_slew  trig v(co_a4c) val=0.96 fall=2  targ v(co_a4c) val=0.24 fall=2
.meas tran a4s_fall_delay trig v(a)      val=0.6  rise=1  targ v(s_a4s)  val=0.6  fall=1
.meas tran a4s_fall_slew  trig v(s_a4s)  val=0.96 fall=1  targ v(s_a4s)  val=0.24 fall=1
.meas tran a4s_rise_delay trig v(a)      val=0.6  fall=2  targ v(s_a4s)  val=0.6  rise=2
.meas tran a4s_rise_slew  trig v(s_a4s)  val=0.24 rise=2  targ v(s_a4s)  val=0.96 rise=2

* Outputs at the end of each window: after A rises CO is high and S low,
* after it falls CO is low and S high
.meas tran a3c_co_risen  find v(co_a3c) at={third}
.meas tran a3c_s_risen   find v(s_a3c)  at={third}
.meas tran a3c_co_fallen find v(co_a3c) at={tail}
.meas tran a3c_s_fallen  find v(s_a3c)  at={tail}
.meas tran a3s_co_risen  find v(co_a3s) at={third}
.meas tran a3s_s_risen   find v(s_a3s)  at={third}
.meas tran a3s_co_fallen find v(co_a3s) at={tail}
.meas tran a3s_s_fallen  find v(s_a3s)  at={tail}
.meas tran a4c_co_risen  find v(co_a4c) at={third}
.meas tran a4c_s_risen   find v(s_a4c)  at={third}
.meas tran a4c_co_fallen find v(co_a4c) at={tail}
.meas tran a4c_s_fallen  find v(s_a4c)  at={tail}
.meas tran a4s_co_risen  find v(co_a4s) at={third}
.meas tran a4s_s_risen   find v(s_a4s)  at={third}
.meas tran a4s_co_fallen find v(co_a4s) at={tail}
.meas tran a4s_s_fallen  find v(s_a4s)  at={tail}

.end
