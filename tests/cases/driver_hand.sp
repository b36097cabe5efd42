* sg13dp_jdriver hand deck, Y rising into 1 pF and the n5 dip, typical corner
* ------------------------------------------------------------------------
* driver_hand.sp  hand-written check of the driver bench
* ------------------------------------------------------------------------
* The netlist is the extracted driver with the tub's isolbox placed inside
* its subcircuit, at the size of the datasheet's tub table. The held state
* starts at 1.1 ns and lasts 3.5 ns before UP rises.
.lib $models mos_tt
.lib $diodes dio_tt
.include $netlist
.temp 25

vvdd vdd 0 1.2
vdn  dn  0 pwl(0 0 1n 0 1.1n 1.2)
vup  up  0 pulse(0 1.2 4.6n 100p 100p 2n 20n)
xdut up dn y vdd 0 sg13dp_jdriver
c1   y   0 1p

.options method=gear reltol=1e-4
.tran 1p 7n 0 2p

.meas tran tplh   trig v(up) val=0.6 rise=1 targ v(y) val=0.6 rise=1
.meas tran n5_low min v(xdut.n5) from=4.6n to=6.8n
.end
