* sg13dp_jdriver hand deck, both edges into 1 pF, the n5 dip and UP's charge, typical corner
* ------------------------------------------------------------------------
* driver_hand.sp  hand-written check of the driver bench
* ------------------------------------------------------------------------
* The netlist is the extracted driver with the tub's isolbox placed inside
* its subcircuit, at the sizes of the datasheet's tub table. The held state
* lasts 5 ns before UP rises at 6.1 ns and again before DN falls at 13.3 ns.
.lib $models mos_tt
.lib $diodes dio_tt
.lib $resistors res_typ
.include $netlist
.temp 25

vvdd vdd 0 1.2
vdn  dn  0 pwl(0 0 1n 0 1.1n 1.2 13.3n 1.2 13.4n 0)
vup  up  0 pulse(0 1.2 6.1n 100p 100p 2n 40n)
xdut up dn y vdd 0 sg13dp_jdriver
c1   y   0 1p

.options method=gear reltol=1e-5
.tran 1p 14.6n 0 2p

.meas tran tplh   trig v(up) val=0.6 rise=1 targ v(y) val=0.6 rise=1
.meas tran tphl   trig v(dn) val=0.6 fall=1 targ v(y) val=0.6 fall=1
.meas tran n5_low min v(xdut.n5) from=6.1n to=8.3n
.meas tran qup    integ i(vup) from=6.1n to=8.2n
.end
