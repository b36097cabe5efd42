* sg13dp_jdriver delay, mismatch, input capacitance and boost into 1 pF
* ------------------------------------------------------------------------
* driver.sp  J-driver delay, input and boost bench
* ------------------------------------------------------------------------
* Run by sg13dp.benches, which includes the corner's header and the
* extracted driver with its labelled nets n5 and n9 brought out as ports,
* and sets cload and the isolbox's sizes. Every edge starts after exactly trest in
* the held state (UP low, DN high).

.param trest=5n tpulse=2n tramp=100p
.param tset='1n + tramp + trest'
.param tclear='tset + 2*tramp + tpulse + trest'
.param tstop='tclear + 2*tramp + tpulse + trest'

* ========================================================================
* Supply and inputs
* ========================================================================
vvdd vdd 0 {vdd}
vup  up  0 pwl(0 0 {tset} 0 {tset+tramp} {vdd} {tset+tramp+tpulse} {vdd} {tset+2*tramp+tpulse} 0)
vdn  dn  0 pwl(0 0 1n 0 {1n+tramp} {vdd} {tclear} {vdd} {tclear+tramp} 0 {tclear+tramp+tpulse} 0 {tclear+2*tramp+tpulse} {vdd})
vupf upf 0 pwl(0 0 {tset} 0 {tset+tramp} {vdd} {tset+tramp+tpulse} {vdd} {tset+2*tramp+tpulse} 0)
vdnf dnf 0 pwl(0 0 1n 0 {1n+tramp} {vdd} {tclear} {vdd} {tclear+tramp} 0 {tclear+tramp+tpulse} 0 {tclear+2*tramp+tpulse} {vdd})

* ========================================================================
* Driver into 1 pF
* ========================================================================
xdut up dn y vdd 0 n5 n9 sg13dp_jdriver
xtub n5 n9 0 isolbox w={tub_w} l={tub_l}
+ aw={tub_aw} pw={tub_pw} ab={well_ab} pb={well_pb}
cload y 0 {cload}

* ========================================================================
* Driver into one line of the shielded bus
* ========================================================================
* 200 ohm in ten pi sections of 0.1 pF (0.08 pF to ground and 0.01 pF to
* each grounded shield), half of each section's capacitance at either end
xfar upf dnf yf vdd 0 n5f n9f sg13dp_jdriver
xtubf n5f n9f 0 isolbox w={tub_w} l={tub_l}
+ aw={tub_aw} pw={tub_pw} ab={well_ab} pb={well_pb}
rb1  yf  b1  20
rb2  b1  b2  20
rb3  b2  b3  20
rb4  b3  b4  20
rb5  b4  b5  20
rb6  b5  b6  20
rb7  b6  b7  20
rb8  b7  b8  20
rb9  b8  b9  20
rb10 b9  far 20
cb0  yf  0   0.05p
cb1  b1  0   0.1p
cb2  b2  0   0.1p
cb3  b3  0   0.1p
cb4  b4  0   0.1p
cb5  b5  0   0.1p
cb6  b6  0   0.1p
cb7  b7  0   0.1p
cb8  b8  0   0.1p
cb9  b9  0   0.1p
cb10 far 0   0.05p

.options method=gear reltol=1e-5
.tran 1p {tstop} 0 5p

* ========================================================================
* Figures
* ========================================================================
.meas tran tplh      trig v(up) val='vdd/2' rise=1 targ v(y) val='vdd/2' rise=1
.meas tran tphl      trig v(dn) val='vdd/2' fall=1 targ v(y) val='vdd/2' fall=1
.meas tran tplh_far  trig v(upf) val='vdd/2' rise=1 targ v(far) val='vdd/2' rise=1
.meas tran tphl_far  trig v(dnf) val='vdd/2' fall=1 targ v(far) val='vdd/2' fall=1
.meas tran n5_low    min v(n5) from={tset} to={tset+tramp+tpulse}
.meas tran qup_rise  integ i(vup) from={tset} to={tset+tramp+tpulse}
.meas tran qup_fall  integ i(vup) from={tset+tramp+tpulse} to={tclear}
.meas tran qdn_fall  integ i(vdn) from={tclear} to={tclear+tramp+tpulse}
.meas tran qdn_rise  integ i(vdn) from={tclear+tramp+tpulse} to={tstop}

.meas tran tplh_ps         param='tplh*1e12'
.meas tran tphl_ps         param='tphl*1e12'
.meas tran mismatch_ps     param='abs(tplh - tphl)*1e12'
.meas tran far_mismatch_ps param='abs(tplh_far - tphl_far)*1e12'
.meas tran tplh_far_ps     param='tplh_far*1e12'
.meas tran tphl_far_ps     param='tphl_far*1e12'
.meas tran boost_v         param='-n5_low'
.meas tran cin_up_ff       param='max(-qup_rise, qup_fall)/vdd*1e15'
.meas tran cin_dn_ff       param='max(qdn_fall, -qdn_rise)/vdd*1e15'
.meas tran hold_1           param='1n + tramp'
.meas tran hold_2           param='tset + 2*tramp + tpulse'
.meas tran hold_3           param='tclear + 2*tramp + tpulse'
.meas tran hold_length      param='trest'

.end
