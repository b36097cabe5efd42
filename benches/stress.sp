* sg13dp_jdriver thin-oxide stress over every transition of the strobe protocol
* ------------------------------------------------------------------------
* stress.sp  J-driver oxide and junction stress bench
* ------------------------------------------------------------------------
* Run by sg13dp.benches, which includes the corner's header and the
* extracted driver with n5 and n9 brought out as ports, sets cload and the
* isolbox's sizes, and reads the raw file for the extremes. Y is set and cleared
* from both of its values: set, set again, clear and clear again, each
* after trest in the held state (UP low, DN high).

.param trest=5n tramp=100p
.param tpulse='1.5n + cload*5e2'
.param tedge='2*tramp + tpulse'
.param tset1='1n + tramp + trest'
.param tset2='tset1 + tedge + trest'
.param tclr1='tset2 + tedge + trest'
.param tclr2='tclr1 + tedge + trest'
.param tstop='tclr2 + tedge + trest'

* ========================================================================
* Supply and inputs
* ========================================================================
vvdd vdd 0 {vdd}
vup  up  0 pwl(0 0
+ {tset1} 0 {tset1+tramp} {vdd} {tset1+tramp+tpulse} {vdd} {tset1+tedge} 0
+ {tset2} 0 {tset2+tramp} {vdd} {tset2+tramp+tpulse} {vdd} {tset2+tedge} 0)
vdn  dn  0 pwl(0 0 1n 0 {1n+tramp} {vdd}
+ {tclr1} {vdd} {tclr1+tramp} 0 {tclr1+tramp+tpulse} 0 {tclr1+tedge} {vdd}
+ {tclr2} {vdd} {tclr2+tramp} 0 {tclr2+tramp+tpulse} 0 {tclr2+tedge} {vdd})

* ========================================================================
* Driver
* ========================================================================
xdut up dn y vdd 0 n5 n9 sg13dp_jdriver
xtub n5 n9 0 isolbox w={tub_w} l={tub_l}
+ aw={tub_aw} pw={tub_pw} ab={well_ab} pb={well_pb}
cload y 0 {cload}

.options method=gear reltol=1e-5
.tran 1p {tstop} 0 10p

* ========================================================================
* Every edge must move Y
* ========================================================================
.meas tran y_set   find v(y) at={tset2}
.meas tran y_clear find v(y) at={tclr2}
.meas tran y_end   find v(y) at={tstop - 10p}
.meas tran y_set_ok   param='y_set > 0.9*vdd ? 1 : 0'
.meas tran y_clear_ok param='(y_clear < 0.1*vdd) && (y_end < 0.1*vdd) ? 1 : 0'

* ========================================================================
* Held states, for the restore of Cb
* ========================================================================
.meas tran hold_1      param='1n + tramp'
.meas tran hold_2      param='tset1 + tedge'
.meas tran hold_3      param='tset2 + tedge'
.meas tran hold_4      param='tclr1 + tedge'
.meas tran hold_5      param='tclr2 + tedge'
.meas tran hold_length param='trest'

.end
