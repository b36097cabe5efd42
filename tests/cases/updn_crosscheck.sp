* updn_crosscheck  extracted sg13dp_updn_1, EN edges at one corner
* ------------------------------------------------------------------------
* updn_crosscheck.sp  EN to UP and EN to DN of sg13dp_updn_1
* ------------------------------------------------------------------------
* The model library, corner, supply, temperature, netlist, ramp, window,
* load and time step are filled in by tests/test_updn_crosscheck.py.

.lib '$models' $corner
.include '$netlist'
.temp $temp

.param supply = $vdd
.param vmid   = {supply / 2}
.param v20    = {supply * 0.2}
.param v80    = {supply * 0.8}
.param ramp   = $ramp
.param window = $window
.param first  = 0.5n
.param second = {first + window}
.param third  = {first + 2 * window}
.param stop   = {first + 3 * window}

* ========================================================================
* Supplies and stimulus
* ========================================================================
VDD   vdd   0  {supply}
VLO   lo    0  0
VHI   hi    0  {supply}

* EN starts high and falls once before the measured rising and falling
* edges, so each edge starts from a state reached by the opposite edge.
VEN   en    0  PWL(0 {supply}  {first} {supply}  {first + ramp} 0
+                  {second} 0  {second + ramp} {supply}
+                  {third} {supply}  {third + ramp} 0)

* ========================================================================
* Cells under test (SB EN UP DN VDD VSS)
* ========================================================================
* SB low: UP follows EN and DN stays high
XU0   lo  en  up0  dn0  vdd  0  sg13dp_updn_1
* SB high: DN inverts EN and UP stays low
XU1   hi  en  up1  dn1  vdd  0  sg13dp_updn_1
CUP0  up0  0  $load
CDN0  dn0  0  $load
CUP1  up1  0  $load
CDN1  dn1  0  $load

.tran $step {stop}

* ========================================================================
* Measures
* ========================================================================
* UP: high at the start, low after first, high after second
.meas tran up_rise_delay  trig v(en)  val={vmid} rise=1  targ v(up0) val={vmid} rise=1
.meas tran up_rise_slew   trig v(up0) val={v20}  rise=1  targ v(up0) val={v80}  rise=1
.meas tran up_fall_delay  trig v(en)  val={vmid} fall=2  targ v(up0) val={vmid} fall=2
.meas tran up_fall_slew   trig v(up0) val={v80}  fall=2  targ v(up0) val={v20}  fall=2

* DN: low at the start, high after first, low after second
.meas tran dn_fall_delay  trig v(en)  val={vmid} rise=1  targ v(dn1) val={vmid} fall=1
.meas tran dn_fall_slew   trig v(dn1) val={v80}  fall=1  targ v(dn1) val={v20}  fall=1
.meas tran dn_rise_delay  trig v(en)  val={vmid} fall=2  targ v(dn1) val={vmid} rise=2
.meas tran dn_rise_slew   trig v(dn1) val={v20}  rise=2  targ v(dn1) val={v80}  rise=2

.end
