* fa_crosscheck  extracted sg13dp_fa_1 at the typical corner
* ------------------------------------------------------------------------
* fa_crosscheck.sp  delay, slew and supply charge of sg13dp_fa_1
* ------------------------------------------------------------------------
* The model library, netlist, ramp, window, load and time step are filled
* in by tests/test_fa_crosscheck.py.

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
VDC1  vc1   0  1.2
VDC2  vc2   0  1.2
VDS1  vs1   0  1.2
VDS2  vs2   0  1.2
VDA3  va3   0  1.2
VDA4  va4   0  1.2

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
* CI moves CO and inverts S
XC1   lo  hi  ci  co_c1  s_c1  vc1  0  sg13dp_fa_1
XC2   hi  lo  ci  co_c2  s_c2  vc2  0  sg13dp_fa_1
* CI moves S alone
XS1   lo  lo  ci  co_s1  s_s1  vs1  0  sg13dp_fa_1
XS2   hi  hi  ci  co_s2  s_s2  vs2  0  sg13dp_fa_1
* A moves CO and inverts S
XA3   a   hi  lo  co_a3  s_a3  va3  0  sg13dp_fa_1
XA4   a   lo  hi  co_a4  s_a4  va4  0  sg13dp_fa_1

CCOC1 co_c1 0 $load
CSC1  s_c1  0 $load
CCOC2 co_c2 0 $load
CSC2  s_c2  0 $load
CCOS1 co_s1 0 $load
CSS1  s_s1  0 $load
CCOS2 co_s2 0 $load
CSS2  s_s2  0 $load
CCOA3 co_a3 0 $load
CSA3  s_a3  0 $load
CCOA4 co_a4 0 $load
CSA4  s_a4  0 $load

.tran $step {stop}

* ========================================================================
* Measures
* ========================================================================
* A=0 B=1, CI rising then falling
.meas tran c1_co_rise_delay trig v(ci)    val=0.6  rise=1  targ v(co_c1) val=0.6  rise=1
.meas tran c1_co_rise_slew  trig v(co_c1) val=0.24 rise=1  targ v(co_c1) val=0.96 rise=1
.meas tran c1_s_fall_delay  trig v(ci)    val=0.6  rise=1  targ v(s_c1)  val=0.6  fall=1
.meas tran c1_s_fall_slew   trig v(s_c1)  val=0.96 fall=1  targ v(s_c1)  val=0.24 fall=1
.meas tran c1_co_fall_delay trig v(ci)    val=0.6  fall=2  targ v(co_c1) val=0.6  fall=2
.meas tran c1_co_fall_slew  trig v(co_c1) val=0.96 fall=2  targ v(co_c1) val=0.24 fall=2
.meas tran c1_s_rise_delay  trig v(ci)    val=0.6  fall=2  targ v(s_c1)  val=0.6  rise=2
.meas tran c1_s_rise_slew   trig v(s_c1)  val=0.24 rise=2  targ v(s_c1)  val=0.96 rise=2

* A=1 B=0, CI rising then falling
.meas tran c2_co_rise_delay trig v(ci)    val=0.6  rise=1  targ v(co_c2) val=0.6  rise=1
.meas tran c2_co_rise_slew  trig v(co_c2) val=0.24 rise=1  targ v(co_c2) val=0.96 rise=1
.meas tran c2_s_fall_delay  trig v(ci)    val=0.6  rise=1  targ v(s_c2)  val=0.6  fall=1
.meas tran c2_s_fall_slew   trig v(s_c2)  val=0.96 fall=1  targ v(s_c2)  val=0.24 fall=1
.meas tran c2_co_fall_delay trig v(ci)    val=0.6  fall=2  targ v(co_c2) val=0.6  fall=2
.meas tran c2_co_fall_slew  trig v(co_c2) val=0.96 fall=2  targ v(co_c2) val=0.24 fall=2
.meas tran c2_s_rise_delay  trig v(ci)    val=0.6  fall=2  targ v(s_c2)  val=0.6  rise=2
.meas tran c2_s_rise_slew   trig v(s_c2)  val=0.24 rise=2  targ v(s_c2)  val=0.96 rise=2

* A=0 B=0 and A=1 B=1, S follows CI
.meas tran s1_s_rise_delay  trig v(ci)    val=0.6  rise=1  targ v(s_s1)  val=0.6  rise=1
.meas tran s1_s_rise_slew   trig v(s_s1)  val=0.24 rise=1  targ v(s_s1)  val=0.96 rise=1
.meas tran s1_s_fall_delay  trig v(ci)    val=0.6  fall=2  targ v(s_s1)  val=0.6  fall=2
.meas tran s1_s_fall_slew   trig v(s_s1)  val=0.96 fall=2  targ v(s_s1)  val=0.24 fall=2
.meas tran s2_s_rise_delay  trig v(ci)    val=0.6  rise=1  targ v(s_s2)  val=0.6  rise=1
.meas tran s2_s_rise_slew   trig v(s_s2)  val=0.24 rise=1  targ v(s_s2)  val=0.96 rise=1
.meas tran s2_s_fall_delay  trig v(ci)    val=0.6  fall=2  targ v(s_s2)  val=0.6  fall=2
.meas tran s2_s_fall_slew   trig v(s_s2)  val=0.96 fall=2  targ v(s_s2)  val=0.24 fall=2

* B=1 CI=0 and B=0 CI=1, A rising then falling
.meas tran a3_co_rise_delay trig v(a)     val=0.6  rise=1  targ v(co_a3) val=0.6  rise=1
.meas tran a3_co_rise_slew  trig v(co_a3) val=0.24 rise=1  targ v(co_a3) val=0.96 rise=1
.meas tran a3_s_fall_delay  trig v(a)     val=0.6  rise=1  targ v(s_a3)  val=0.6  fall=1
.meas tran a3_s_fall_slew   trig v(s_a3)  val=0.96 fall=1  targ v(s_a3)  val=0.24 fall=1
.meas tran a3_co_fall_delay trig v(a)     val=0.6  fall=2  targ v(co_a3) val=0.6  fall=2
.meas tran a3_co_fall_slew  trig v(co_a3) val=0.96 fall=2  targ v(co_a3) val=0.24 fall=2
.meas tran a3_s_rise_delay  trig v(a)     val=0.6  fall=2  targ v(s_a3)  val=0.6  rise=2
.meas tran a3_s_rise_slew   trig v(s_a3)  val=0.24 rise=2  targ v(s_a3)  val=0.96 rise=2
.meas tran a4_co_rise_delay trig v(a)     val=0.6  rise=1  targ v(co_a4) val=0.6  rise=1
.meas tran a4_co_rise_slew  trig v(co_a4) val=0.24 rise=1  targ v(co_a4) val=0.96 rise=1
.meas tran a4_s_fall_delay  trig v(a)     val=0.6  rise=1  targ v(s_a4)  val=0.6  fall=1
.meas tran a4_s_fall_slew   trig v(s_a4)  val=0.96 fall=1  targ v(s_a4)  val=0.24 fall=1
.meas tran a4_co_fall_delay trig v(a)     val=0.6  fall=2  targ v(co_a4) val=0.6  fall=2
.meas tran a4_co_fall_slew  trig v(co_a4) val=0.96 fall=2  targ v(co_a4) val=0.24 fall=2
.meas tran a4_s_rise_delay  trig v(a)     val=0.6  fall=2  targ v(s_a4)  val=0.6  rise=2
.meas tran a4_s_rise_slew   trig v(s_a4)  val=0.24 rise=2  targ v(s_a4)  val=0.96 rise=2

* Supply charge of the cells whose input edge moves both outputs
.meas tran c1_rise_charge   integ i(vdc1) from={second} to={third}
.meas tran c1_fall_charge   integ i(vdc1) from={third}  to={stop}
.meas tran c2_rise_charge   integ i(vdc2) from={second} to={third}
.meas tran c2_fall_charge   integ i(vdc2) from={third}  to={stop}
.meas tran a3_rise_charge   integ i(vda3) from={second} to={third}
.meas tran a3_fall_charge   integ i(vda3) from={third}  to={stop}
.meas tran a4_rise_charge   integ i(vda4) from={second} to={third}
.meas tran a4_fall_charge   integ i(vda4) from={third}  to={stop}

* Outputs at the end of each window
.meas tran c1_co_rise_end   find v(co_c1) at={third}
.meas tran c1_co_fall_end   find v(co_c1) at={tail}
.meas tran c1_s_fall_end    find v(s_c1)  at={third}
.meas tran c1_s_rise_end    find v(s_c1)  at={tail}
.meas tran c2_co_rise_end   find v(co_c2) at={third}
.meas tran c2_co_fall_end   find v(co_c2) at={tail}
.meas tran c2_s_fall_end    find v(s_c2)  at={third}
.meas tran c2_s_rise_end    find v(s_c2)  at={tail}
.meas tran a3_co_rise_end   find v(co_a3) at={third}
.meas tran a3_co_fall_end   find v(co_a3) at={tail}
.meas tran a3_s_fall_end    find v(s_a3)  at={third}
.meas tran a3_s_rise_end    find v(s_a3)  at={tail}
.meas tran a4_co_rise_end   find v(co_a4) at={third}
.meas tran a4_co_fall_end   find v(co_a4) at={tail}
.meas tran a4_s_fall_end    find v(s_a4)  at={third}
.meas tran a4_s_rise_end    find v(s_a4)  at={tail}

.end
