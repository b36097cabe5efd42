* sg13dp_jdriver bootstrap capacitance between n5 and n9 in the held state
* ------------------------------------------------------------------------
* cboot.sp  J-driver bootstrap capacitance bench
* ------------------------------------------------------------------------
* Run by sg13dp.benches, which includes the corner's header and the
* extracted driver with n5 and n9 brought out as ports, and sets the
* isolbox's sizes. An AC current into n5, then into n9, gives the two-node impedance
* matrix, whose inverse holds -j w C between the two nodes.

* ========================================================================
* Held state, Y low
* ========================================================================
vvdd vdd 0 {vdd}
vup  up  0 0
vdn  dn  0 {vdd}
xdut up dn y vdd 0 n5 n9 sg13dp_jdriver
xtub n5 n9 0 isolbox w={tub_w} l={tub_l}
+ aw={tub_aw} pw={tub_pw} ab={well_ab} pb={well_pb}
cload y 0 {cload}
i5 0 n5 dc 0 ac 1
i9 0 n9 dc 0 ac 0
* the keeper holds Y either way and has a balanced point between, so the
* held state of Y low is guessed on every node that sets it
.nodeset v(y)=0 v(xdut.n3)={vdd} v(n5)=0 v(n9)={vdd} v(xdut.cbg)={vdd}

* ngspice's default tolerance can stop the operating point at n9 far above
* VDD, with the currents into n9 unbalanced, so the bench takes the other
* benches' tolerance and prints the point for the runner to check
.options reltol=1e-5

* ========================================================================
* Two AC runs at 10 MHz
* ========================================================================
.control
op
let n5_held_v = v(n5)
let n9_held_v = v(n9)
let cbg_held_v = v(xdut.cbg)
let y_held_v = v(y)
print n5_held_v n9_held_v cbg_held_v y_held_v
ac lin 1 10meg 10meg
let z55 = v(n5)
let z95 = v(n9)
alter i5 acmag = 0
alter i9 acmag = 1
ac lin 1 10meg 10meg
let z59 = v(n5)
let z99 = v(n9)
let det = ac1.z55*z99 - z59*ac1.z95
let y59 = -z59/det
let cboot_ff = real(-imag(y59)/(2*pi*real(frequency))*1e15)
print cboot_ff
quit
.endc

.end
