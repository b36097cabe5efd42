* fa_crosscheck  extracted sg13dp_fa_1 at the typical corner
* ------------------------------------------------------------------------
* fa_crosscheck.sp  delay, slew and supply charge of sg13dp_fa_1
* ------------------------------------------------------------------------
* The model library, netlist, ramp, window, load, other load and time
* step are filled in by tests/test_fa_crosscheck.py.
*
* Where an input edge switches both outputs, each state has two cells: in
* one CO carries the load and S the other load, in the other S carries
* the load and CO the other load, as the characteriser runs each output's
* tables with the other switching output at 1 fF.  Instance names end in
* c where CO carries the load and in s where S does.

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
VDC1C vc1c  0  1.2
VDC1S vc1s  0  1.2
VDC2C vc2c  0  1.2
VDC2S vc2s  0  1.2
VDA3C va3c  0  1.2
VDA3S va3s  0  1.2
VDA4C va4c  0  1.2
VDA4S va4s  0  1.2

* CI and A start high and fall once before the measured rising and falling
* edges, so each edge starts from a state reached by the opposite edge.
VCI   ci    0  PWL(0 1.2  {first} 1.2  {first + ramp} 0
+                  {second} 0  {second + ramp} 1.2
+                  {third} 1.2  {third + ramp} 0)
VA    a     0  PWL(0 1.2  {first} 1.2  {first + ramp} 0
+                  {second} 0  {second + ramp} 1.2
+                  {third} 1.2  {third + ramp} 0)

* ========================================================================
* Cells under test (A B CI CO S VDD VSS)
* ========================================================================
* CI moves CO and inverts S: A=0 B=1 (c1) and A=1 B=0 (c2)
XC1C  lo  hi  ci  co_c1c  s_c1c  vc1c  0  sg13dp_fa_1
XC1S  lo  hi  ci  co_c1s  s_c1s  vc1s  0  sg13dp_fa_1
XC2C  hi  lo  ci  co_c2c  s_c2c  vc2c  0  sg13dp_fa_1
XC2S  hi  lo  ci  co_c2s  s_c2s  vc2s  0  sg13dp_fa_1
* CI moves S alone: A=0 B=0 (s1) and A=1 B=1 (s2); CO stays put at 1 fF
XS1   lo  lo  ci  co_s1   s_s1   vdd   0  sg13dp_fa_1
XS2   hi  hi  ci  co_s2   s_s2   vdd   0  sg13dp_fa_1
* A moves CO and inverts S: B=1 CI=0 (a3) and B=0 CI=1 (a4)
XA3C  a   hi  lo  co_a3c  s_a3c  va3c  0  sg13dp_fa_1
XA3S  a   hi  lo  co_a3s  s_a3s  va3s  0  sg13dp_fa_1
XA4C  a   lo  hi  co_a4c  s_a4c  va4c  0  sg13dp_fa_1
XA4S  a   lo  hi  co_a4s  s_a4s  va4s  0  sg13dp_fa_1

CCOC1C co_c1c 0 $load
CSC1C  s_c1c  0 $other
CCOC1S co_c1s 0 $other
CSC1S  s_c1s  0 $load
CCOC2C co_c2c 0 $load
CSC2C  s_c2c  0 $other
CCOC2S co_c2s 0 $other
CSC2S  s_c2s  0 $load
CCOS1  co_s1  0 1f
CSS1   s_s1   0 $load
CCOS2  co_s2  0 1f
CSS2   s_s2   0 $load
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
* Measures of the output that carries the load
* ========================================================================
* CI rising then falling; CO follows CI and S inverts it
.meas tran c1c_rise_delay trig v(ci)     val=0.6  rise=1  targ v(co_c1c) val=0.6  rise=1
.meas tran c1c_rise_slew  trig v(co_c1c) val=0.24 rise=1  targ v(co_c1c) val=0.96 rise=1
.meas tran c1c_fall_delay trig v(ci)     val=0.6  fall=2  targ v(co_c1c) val=0.6  fall=2
.meas tran c1c_fall_slew  trig v(co_c1c) val=0.96 fall=2  targ v(co_c1c) val=0.24 fall=2
.meas tran c1s_fall_delay trig v(ci)     val=0.6  rise=1  targ v(s_c1s)  val=0.6  fall=1
.meas tran c1s_fall_slew  trig v(s_c1s)  val=0.96 fall=1  targ v(s_c1s)  val=0.24 fall=1
.meas tran c1s_rise_delay trig v(ci)     val=0.6  fall=2  targ v(s_c1s)  val=0.6  rise=2
.meas tran c1s_rise_slew  trig v(s_c1s)  val=0.24 rise=2  targ v(s_c1s)  val=0.96 rise=2
.meas tran c2c_rise_delay trig v(ci)     val=0.6  rise=1  targ v(co_c2c) val=0.6  rise=1
.meas tran c2c_rise_slew  trig v(co_c2c) val=0.24 rise=1  targ v(co_c2c) val=0.96 rise=1
.meas tran c2c_fall_delay trig v(ci)     val=0.6  fall=2  targ v(co_c2c) val=0.6  fall=2
.meas tran c2c_fall_slew  trig v(co_c2c) val=0.96 fall=2  targ v(co_c2c) val=0.24 fall=2
.meas tran c2s_fall_delay trig v(ci)     val=0.6  rise=1  targ v(s_c2s)  val=0.6  fall=1
.meas tran c2s_fall_slew  trig v(s_c2s)  val=0.96 fall=1  targ v(s_c2s)  val=0.24 fall=1
.meas tran c2s_rise_delay trig v(ci)     val=0.6  fall=2  targ v(s_c2s)  val=0.6  rise=2
.meas tran c2s_rise_slew  trig v(s_c2s)  val=0.24 rise=2  targ v(s_c2s)  val=0.96 rise=2

* CI rising then falling; S follows CI
.meas tran s1_rise_delay  trig v(ci)     val=0.6  rise=1  targ v(s_s1)   val=0.6  rise=1
.meas tran s1_rise_slew   trig v(s_s1)   val=0.24 rise=1  targ v(s_s1)   val=0.96 rise=1
.meas tran s1_fall_delay  trig v(ci)     val=0.6  fall=2  targ v(s_s1)   val=0.6  fall=2
.meas tran s1_fall_slew   trig v(s_s1)   val=0.96 fall=2  targ v(s_s1)   val=0.24 fall=2
.meas tran s2_rise_delay  trig v(ci)     val=0.6  rise=1  targ v(s_s2)   val=0.6  rise=1
.meas tran s2_rise_slew   trig v(s_s2)   val=0.24 rise=1  targ v(s_s2)   val=0.96 rise=1
.meas tran s2_fall_delay  trig v(ci)     val=0.6  fall=2  targ v(s_s2)   val=0.6  fall=2
.meas tran s2_fall_slew   trig v(s_s2)   val=0.96 fall=2  targ v(s_s2)   val=0.24 fall=2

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

* ========================================================================
* Supply charge of the cells whose input edge moves both outputs
* ========================================================================
.meas tran c1c_rise_charge integ i(vdc1c) from={second} to={third}
.meas tran c1c_fall_charge integ i(vdc1c) from={third}  to={stop}
.meas tran c1s_rise_charge integ i(vdc1s) from={second} to={third}
.meas tran c1s_fall_charge integ i(vdc1s) from={third}  to={stop}
.meas tran c2c_rise_charge integ i(vdc2c) from={second} to={third}
.meas tran c2c_fall_charge integ i(vdc2c) from={third}  to={stop}
.meas tran c2s_rise_charge integ i(vdc2s) from={second} to={third}
.meas tran c2s_fall_charge integ i(vdc2s) from={third}  to={stop}
.meas tran a3c_rise_charge integ i(vda3c) from={second} to={third}
.meas tran a3c_fall_charge integ i(vda3c) from={third}  to={stop}
.meas tran a3s_rise_charge integ i(vda3s) from={second} to={third}
.meas tran a3s_fall_charge integ i(vda3s) from={third}  to={stop}
.meas tran a4c_rise_charge integ i(vda4c) from={second} to={third}
.meas tran a4c_fall_charge integ i(vda4c) from={third}  to={stop}
.meas tran a4s_rise_charge integ i(vda4s) from={second} to={third}
.meas tran a4s_fall_charge integ i(vda4s) from={third}  to={stop}

* Outputs at the end of each window: after the input rises CO is high and
* S low, after it falls CO is low and S high
.meas tran c1c_co_risen  find v(co_c1c) at={third}
.meas tran c1c_s_risen   find v(s_c1c)  at={third}
.meas tran c1c_co_fallen find v(co_c1c) at={tail}
.meas tran c1c_s_fallen  find v(s_c1c)  at={tail}
.meas tran c1s_co_risen  find v(co_c1s) at={third}
.meas tran c1s_s_risen   find v(s_c1s)  at={third}
.meas tran c1s_co_fallen find v(co_c1s) at={tail}
.meas tran c1s_s_fallen  find v(s_c1s)  at={tail}
.meas tran c2c_co_risen  find v(co_c2c) at={third}
.meas tran c2c_s_risen   find v(s_c2c)  at={third}
.meas tran c2c_co_fallen find v(co_c2c) at={tail}
.meas tran c2c_s_fallen  find v(s_c2c)  at={tail}
.meas tran c2s_co_risen  find v(co_c2s) at={third}
.meas tran c2s_s_risen   find v(s_c2s)  at={third}
.meas tran c2s_co_fallen find v(co_c2s) at={tail}
.meas tran c2s_s_fallen  find v(s_c2s)  at={tail}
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
