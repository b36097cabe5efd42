* xor2_energy_reference  extracted sg13dp_xor2_1 at the typical corner
* ------------------------------------------------------------------------
* xor2_energy_reference.sp  supply charge of sg13dp_xor2_1, tight deck
* ------------------------------------------------------------------------
* The reference of the Liberty's internal energy. It shares neither the
* characteriser's integration (trapezoidal, reltol 1e-3, no step bound)
* nor its reading of the supply charge (trapezoids over the raw file):
* gear integration, reltol 1e-5, every step at most one eighth of the
* input ramp over the whole run, and the charge taken by an integrator
* that the solver integrates like the rest of the circuit.
*
* The model library, netlist, ramp, window, load and step are filled in
* by tests/test_char_crosscheck.py.

.lib '$models' mos_tt
.include '$netlist'
.temp 25

.param ramp   = $ramp
.param window = $window
.param first  = 0.05n
.param second = {first + window}
.param third  = {first + 2 * window}
.param stop   = {first + 3 * window}
.param end    = {stop + first}

.option method=gear reltol=1e-5

* ========================================================================
* Supplies and stimulus
* ========================================================================
VDDP  vddp  0  1.2
VDDN  vddn  0  1.2
VBL   blow  0  0
VBH   bhigh 0  1.2

* A starts high and falls once, to give the cell its history, before the
* measured rising (second) and falling (third) edges. Each ramp is a
* straight full swing and each window lets every node settle.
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

* ========================================================================
* Charge integrators
* ========================================================================
* Each copies the current through its supply into 1 F, so that v(q) is
* the charge in coulombs since the start, negative when drawn. The
* operating point holds both at zero, as a current into a capacitor
* alone has none.
FQP   0 qp  VDDP 1
CQP   qp 0  1
FQN   0 qn  VDDN 1
CQN   qn 0  1
.ic v(qp)=0 v(qn)=0

.save v(a) v(xpos) v(xneg) v(qp) v(qn)
.tran $step {end} 0 $step

* ========================================================================
* Measures
* ========================================================================
* Charge at the start and end of each window
.meas tran pos_q0           find v(qp)   at={second}
.meas tran pos_q1           find v(qp)   at={third}
.meas tran pos_q2           find v(qp)   at={stop}
.meas tran neg_q0           find v(qn)   at={second}
.meas tran neg_q1           find v(qn)   at={third}
.meas tran neg_q2           find v(qn)   at={stop}

* Output at the start and end of each window
.meas tran pos_v0           find v(xpos) at={second}
.meas tran pos_v1           find v(xpos) at={third}
.meas tran pos_v2           find v(xpos) at={stop}
.meas tran neg_v0           find v(xneg) at={second}
.meas tran neg_v1           find v(xneg) at={third}
.meas tran neg_v2           find v(xneg) at={stop}

.end
