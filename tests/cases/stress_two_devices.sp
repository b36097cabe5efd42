* two thin-oxide devices with every terminal held by a source
* ------------------------------------------------------------------------
* stress_two_devices.sp  hand case of the stress finder
* ------------------------------------------------------------------------
* The NMOS sees at most 1.0 V, drain against the rest, at 2 ns. The PMOS
* gate reaches 1.7 V at 3 ns against its grounded drain, and its body dips
* to 0.9 V under its 1.2 V source at 5 ns, 0.3 V of forward bias.
.lib $models mos_tt
.include $netlist
.temp 25

vnd nd 0 pwl(0 0 1n 0 2n 1.0 2.5n 0)
vpg pg 0 pwl(0 1.2 2n 1.2 3n 1.7 4n 1.2)
vps ps 0 1.2
vpb pb 0 pwl(0 1.2 4n 1.2 5n 0.9 6n 1.2)
xpair nd pg ps pb pair

.tran 10p 7n 0 10p
.control
set filetype=binary
run
write $raw
quit
.endc
.end
