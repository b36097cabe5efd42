.. ------------------------------------------------------------------------
.. jdriver.rst  datasheet section of the J-driver
.. ------------------------------------------------------------------------

=================
1. sg13dp_jdriver
=================

sg13dp_jdriver is the direct-bootstrap latched bus driver of "A CMOS latched
driver using bootstrap technique for low-voltage applications" (sections 2
to 4), rebuilt for sg13_lv devices at 1.2 V. UP high sets Y, DN low clears
Y, and with UP low and DN high the keeper holds Y. In the held state M4, M5,
M11 and M12 hold n5 at VSS and n9 at VDD, so Cb carries VDD. A pull-up lifts
n5 through M3 and M2 and joins n9 to Y through M8. A pull-down lowers n9
through M10 and M9 and joins n5 to Y through M7. X3 and X4 keep Y and report
it as n3, which ends the boost once Y has arrived. Cb's gate (cbg) is fed
from n9 through the resistor Rb, which is not in the paper (section 1.10).

The driver is a block of two rows, 90.72 um x 7.56 um (189 sites). signoff's
figure sg13dp_jdriver.area_um2 takes the drawn extent, with the wells and
implants past the outline (728.2 um2 in run T).

1.1 Ports
---------

The ports are listed in the order of the schematic and the LEF.

==== ========= ==============================================================
Port Direction Description
==== ========= ==============================================================
UP   input     set, active high (Metal1 from x = 0.30 um, y = 1.80 um)
DN   input     clear, active low (Metal1 from x = 0.30 um, y = 5.76 um)
Y    output    bus output (Metal1 to 0.12 um from the right edge)
VDD  supply    1.2 V rail at y = 3.78 um over the logic region
VSS  ground    0 V rails at y = 0 and y = 7.56 um, full width
==== ========= ==============================================================

UP high with DN low is outside the strobe protocol. signoff's logic check
runs the driver with ``legal = "!(UP & !DN)"``, and its Verilog model is the
set/reset latch of ``cells/sg13dp_jdriver.func.v``. The texts n5, n9 and cbg
on Metal1's text layer mark the two bootstrap nodes and Cb's gate for
probing. They carry no pin shape, and the extracted netlist keeps all three
names for inner nets.

Y must not be loaded with more than 2 pF. Above that the peak bootstrap
voltage passes the thin-oxide limit at 1.32 V (section 1.7), so 2 pF is the
max_capacitance that the driver's Liberty is to carry.

1.2 Devices
-----------

The schematic is ``cells/sg13dp_jdriver.spice``. All devices are sg13_lv with
L = 0.13 um except Cb. The widths are those of the sizing of section 1.10. A
finger of M0 or M1 is one half of a gate column, so those two devices have
two fingers per column. The devices and their places are listed below.

====== ==== ===== ==== ====== ==== ======= =========== ========== =============
Device Type Drain Gate Source Body Fingers Finger (um) Total (um) Place
====== ==== ===== ==== ====== ==== ======= =========== ========== =============
MBU1N  nmos upn   UP   VSS    VSS  4       0.825       3.30       substrate
MBU1P  pmos upn   UP   VDD    VDD  4       0.5         2.00       VDD NWell
MBU2N  nmos upi   upn  VSS    VSS  16      0.3         4.80       substrate
MBU2P  pmos upi   upn  VDD    VDD  16      1.16        18.56      VDD NWell
MBD1N  nmos dnn   DN   VSS    VSS  4       0.36        1.44       substrate
MBD1P  pmos dnn   DN   VDD    VDD  4       1.14        4.56       VDD NWell
MBD2N  nmos dni   dnn  VSS    VSS  12      0.84        10.08      substrate
MBD2P  pmos dni   dnn  VDD    VDD  12      0.36        4.32       VDD NWell
MNX1   nmos n1    upi  VSS    VSS  20      0.925       18.50      substrate
MPX1   pmos n1    upi  VDD    VDD  20      0.53        10.60      VDD NWell
MNX2   nmos n2    dni  VSS    VSS  26      0.305       7.93       substrate
MPX2   pmos n2    dni  VDD    VDD  26      1.22        31.72      VDD NWell
M0     pmos Y     n1   VDD    n9   48      2.145       102.96     n9 NWell
M1     nmos Y     n2   VSS    VSS  20      3           60.00      substrate
MNX3   nmos n3    Y    VSS    n5   1       0.5         0.50       tub
MPX3   pmos n3    Y    VDD    n9   1       0.8         0.80       n9 NWell
MNX4   nmos Y     n3   VSS    n5   1       0.5         0.50       tub
MPX4   pmos Y     n3   VDD    n9   1       0.8         0.80       n9 NWell
M3     nmos VDD   upi  a      n5   1       1.55        1.55       tub
M2     nmos a     n3   n5     n5   1       1.55        1.55       tub
M4     nmos n5    n1   b      n5   6       1.335       8.01       tub
M5     nmos b     dni  VSS    VSS  1       0.8         0.80       substrate
M6     nmos b     n3   VSS    VSS  8       0.75        6.00       substrate
M10    pmos VSS   dni  c      n9   1       1           1.00       n9 NWell
M9     pmos c     n3   n9     n9   1       1           1.00       n9 NWell
M11    pmos n9    n2   d      n9   2       1           2.00       n9 NWell
M12    pmos d     upi  VDD    VDD  3       0.8         2.40       VDD NWell
M13    pmos d     n3   VDD    VDD  1       0.8         0.80       VDD NWell
M8     nmos n9    upi  Y      n5   11      1.5         16.50      tub
M7     pmos n5    dni  Y      n9   4       1           4.00       n9 NWell
MCB    nmos n5    cbg  n5     n5   4       1           4.00       tub, L = 0.50
====== ==== ===== ==== ====== ==== ======= =========== ========== =============

Rb (XRB) is the kit's rppd, 0.5 um wide and 3.66 um long, between n9 and cbg.
DC runs of the resistor alone gave 1.998 kohm at the typical corner, 2.213
kohm at the slow corner (res_wcs, 125 C) and 1.806 kohm at the fast corner
(res_bcs, -40 C). It stands over the n9 NWell, so its third
terminal is n9. ``sg13dp/pcells/rppd.py`` draws it from the layout rules'
device recognition (GatPoly under SalBlock, with pSD and EXTBlock around
it), because mos_stack draws no resistor. The resistor's own test cell
(``tests/cases/rppd_case.py``) is taken alone through signoff's DRC, LVS and
extraction by ``tests/test_rppd.py``, which checks that Magic extracts one
rppd of the drawn w and l between the two heads.

The bodies are exactly those of the paper's circuit. The UP and DN buffers
(MBU1 to MBD2) are a deviation from the paper, where UP and DN drive X1, X2,
M3, M8, M12, M5, M7 and M10 directly. At these sizes that is 40 to 60 fF on
each input, so the driver buffers both inputs inside, and the delay rows
include the buffers. Each buffer is tapered toward the edge that starts its
boost (a strong NMOS in the first UP stage and a strong PMOS in the second,
and the other way round for DN).

1.3 Tub and wells
-----------------

The n5-body NMOS devices share one isolated PWell, drawn by the nmos_iso
type of mos_stack around M8 with M3, M2, M4, NX3, NX4 and Cb placed in the
same tub. Its NWell and nBuLay ring is n9. The ring's N+ tap is contacted
along its top side and at points of its bottom side at most 5 um apart,
each tied to n9 on Metal3, so that no part of the tap lies more than 5 um
from a contact. The P+ tap of the isolated PWell is n5, at the tub's right
end. The n9-body PMOS devices and Rb sit in one n9 NWell that spans M0, the
tub and the right region, and an nBuLay as tall as the tub's joins the tub to
the layer that the rules generate under the wide NWell. The boxes are listed
below, in um, from the driver's origin, as the generator draws them at
commit 10e0112 (the layout of run T). ``tests/test_jdriver.py`` holds this
table, the device table and the floorplan below equal to the generator on
every run.

===================== ========================= ============ ============
Shape                 Box (x0, y0, x1, y1)      Width (um)   Height (um)
===================== ========================= ============ ============
iso-PWell Activ area  57.97 2.84 76.01 4.72     18.04        1.88
NWell opening         57.58 2.45 76.4 5.11      18.82        2.66
tub nBuLay            56.73 1.6 77.25 5.96      20.52        4.36
tub NWell ring, outer 56.33 1.2 77.65 6.36      21.32        5.16
n9 NWell              42.74 0.9 88.37 6.66      45.63        5.76
n9 nBuLay             43.74 1.6 87.37 5.96      43.63        4.36
===================== ========================= ============ ============

The tub's nBuLay is 20.52 um long, against the 12 um of the plan's estimate
(sg13dp Architecture, section 4.4), because M8 and M4 take eleven and six
gate columns. Its junction between n5 and n9 is therefore larger than that
estimate assumed, and the benches take it at the drawn size.

The rules that bind the tub and the wells are listed below with the margin
that the drawing of run T keeps. Bits of the slice are copies shifted by
7.56 um, so the vertical margins are taken to the next driver above, and
the horizontal ones to the VDD NWell of the logic region and to a row cell
placed against the right edge, whose NWell reaches 0.24 um past its side.

========= ================================================= =====================
Rule      Requirement                                       Drawn
========= ================================================= =====================
nmosi.b   nBuLay 1.24 um around iso-PWell Activ             1.24 um
nmosi.c   NWell 0.39 um from iso-PWell Activ                0.39 um
nmosi.d   NWell and nBuLay ring at least 0.62 um wide       0.85 um
NBL.c     3.2 um of PWell between nBuLays of two bits       3.2 um (y)
NBL.d     2.2 um from the n9 nBuLay to another NWell        7.85 um (x, left),
                                                            3.11 um (x, right)
NW.b1     1.8 um between the n9 NWell and another NWell     6.85 um (x, left),
                                                            2.11 um (x, right),
                                                            1.8 um (y)
LU.d      tie Activ at most 6 um past a contact             contacts 5 um apart
========= ================================================= =====================

The nBuLay is 4.36 um tall so that a driver placed above keeps NBL.c. The
test ``tests/test_jdriver.py`` stacks three drivers at the bit pitch with a
row cell in both rows on either side, mirrored in the upper row as the slice
places them, and runs signoff's DRC on the result.

The paper's body ties forward-bias junctions at every edge: the P+ sources of
M0, PX3 and PX4 (VDD) against the n9 NWell in a pull-up, and the N+ sources
of NX3, NX4 (VSS) and M4 (b) against the n5 PWell after it. With the
substrate this forms a PNPN path from VDD to VSS through the tub. The layout
surrounds the tub with its N+ ring tap and holds the n5 PWell by its own P+
tap, keeps the n9 NWell 6.85 um from the VDD NWell with M1 and its substrate
between them, and runs substrate taps under both VSS rails along the whole
width. The stress bench measures the forward bias and the conduction of
every junction (section 1.7). The tub's junctions, n5 to n9 and n9 to the
substrate, have no extracted device, and the benches add them as the kit's
isolbox.

1.4 Floorplan
-------------

The driver is built from five regions, left to right, at the x spans of
run T's layout. The logic region is laid out as two kit rows, so its NWell
(y = 1.75 to 5.81 um) and rails meet those of the row cells placed left of
the driver. Nets between regions run on Metal3 tracks and reach their
devices through Metal2, and the regions are listed below.

====== ================ ========================================================
Region x (um)           Contents
====== ================ ========================================================
logic  0 to 35.89       UP buffer, X1, M5, M6, M12 and M13 in the lower row, DN
                        buffer and X2 in the upper row, in the VDD NWell
m1     36.34 to 42.29   M1 in the substrate, ten gate columns through both rows
                        under the n2 bar at y = 3.78 um
m0     42.74 to 55.73   M0 in the n9 NWell, 24 gate columns through both rows
                        over the n1 bar at the bottom
tub    56.33 to 77.65   M3, M2, M4, NX3, NX4, Cb and M8 in the isolated PWell
right  77.75 to 90.72   PX3, PX4, M10, M9, M11, M7 and Rb in the n9 NWell, the
                        Y pin and the margin to a row cell on the right
====== ================ ========================================================

The VDD rail runs over the logic region and over M0 only. The m1 region
carries the n2 bar at that height, and VDD crosses it on a Metal3 track.
cbg runs from Cb's gates to Rb on a Metal3 track of its own at y = 2.68 um.

1.5 Views and checks
--------------------

The LEF macro is CLASS BLOCK, 90.72 um x 7.56 um, written by
``sg13dp/abstract.py --block``. Its VSS pin holds both rails, and Metal1,
Metal2 and Metal3 outside the pins are under OBS. The Verilog model is
written with ``--no-timing`` until the driver has a Liberty, and signoff's
liberty check notes the driver as a block without one.

In run T2 (``signoff run --only drc,lvs,pex,lef,original,logic`` at commit
10e0112) the sized driver passed signoff's drc, lvs, pex, lef, original and
logic checks, the logic check at all three corners. The fault
driver_updn_swapped (``tests/faults/driver_updn_swapped.patch``) exchanges UP
and DN in the schematic and the generator of a copy, which keeps LVS clean,
and the logic check fails on it.

Every row of the driver is met at every corner on its benches (section
1.7).

1.6 Benches
-----------

Three decks in ``benches/`` measure the driver on the netlist of ``signoff
extract``. signoff runs them as commands (``python -m sg13dp.benches driver``
and ``stress``), because the extracted driver has no device for its tub's
junctions and a deck cannot place one on its inner nets. The runner copies
the driver's subcircuit with its labelled nets n5 and n9 added to the ports,
and every deck joins them to VSS through the kit's ``isolbox`` diode. The
benches are listed below.

======================= ===================================================
Deck                    Figures
======================= ===================================================
``benches/driver.sp``   tplh and tphl into 1 pF, their mismatch, the far-end
                        spread on one line of the shielded bus, the n5 dip
                        during a pull-up, the input capacitance of UP and DN,
                        and the time that Cb takes to be restored
``benches/cboot.sp``    the small-signal capacitance between n5 and n9 in the
                        held state, at 10 MHz
``benches/stress.sp``   the largest voltage between two terminals of any
                        sg13_lv device, the peaks of n9 and cbg, the trough of
                        n5, n5 - n9, the largest forward bias of any junction,
                        the conduction of every source and drain junction and
                        the restore time of Cb
======================= ===================================================

The isolbox takes its sizes from the generator. Its w and l are the tub
ring's outer box (21.32 um x 5.16 um), as the kit reads them. The kit's
formulas for the iso-PWell junction assume a 1.05 um ring, while the drawn
ring is 1.25 um wide, so the opening inside the ring is passed as drawn
(18.82 um x 2.66 um, aw and pw). The n9 NWell spans M0 and the right region
as well as the tub, and the extracted netlist has no well diode, so the
junction of n9 to the substrate (ab and pb) takes the whole n9 NWell box
(45.63 um x 5.76 um), with the tub's nBuLay under the opening. An ngspice
AC run of the isolbox alone at the sizes of commit 10e0112, typical corner,
gave 47.3 fF
between n5 and n9 at 1.2 V of reverse bias and 49.9 fF from n9 to the
substrate.

UP and DN are driven by 100 ps ramps from 0 to VDD. Every edge of the delay
and stress benches starts after exactly t_rest = 5 ns in the held state (UP
low, DN high). The restore time is taken on the voltage across Cb (cbg -
n5), from the end of the input edge that starts a held state to the moment
it last enters the band of 1 % of VDD about VDD, over every held state of
both benches, including the first one after the power-up clear. A bench
fails if Cb is not restored within its held state. cbg trails n9 behind Rb,
so the restore is read on cbg, not on n9.

The input capacitance is the charge drawn from the UP or DN source over its
edge and the time that follows it, divided by VDD, the larger of the two
edges. The far-end spread is taken on a second driver, fed by its own UP and
DN sources with the same edges, whose Y drives 200 ohm in ten pi sections of
0.1 pF to ground (0.08 pF, and 0.01 pF to each grounded shield).

The bootstrap capacitance is measured by an AC current into n5 and then into
n9. The two runs give the two-node impedance matrix, whose inverse holds
-j w C between the nodes, so the figure holds Cb, the tub's junction, the
junctions of M7 and M8 and the wiring between n5 and n9, and nothing that
couples either node to a rail. The keeper makes the held state bistable,
and at ngspice's default tolerance the operating point of one layout
stopped with n9 near 4 V and the currents into n9 unbalanced, which read
105 fF. The bench therefore runs at the transient benches' tolerance
(reltol 1e-5), guesses the held state with Y low on Y, n3, n5, n9 and cbg,
and prints its operating point, and the runner fails it unless n5, n9 and
cbg lie within 1 % of VDD of their held values and Y under a tenth of VDD.

The stress bench sets Y and then sets it again, clears it and clears it
again, each after t_rest, with 1.5 ns + 0.5 ns/pF of pulse, and fails if an
edge does not move Y. ``sg13dp/stress.py`` reads its raw file and finds, for
every device of the extracted netlist, the largest magnitude between each
pair of its four terminals, and the forward bias of every source, drain and
well junction (the tub's iso-PWell against its ring, the n9 and VDD NWells
against the substrate), with the device, nets and time of each worst value
and the input edge before it. Extracted devices are named after the
schematic device with the same kind, size and nets.

The junctions' conduction is taken quasi-statically by
``sg13dp/junctions.py``, because a body terminal's current in a transient
also carries the charge of the junction capacitances. One DC sweep at the
bench's corner biases each source and drain junction of the extracted
netlist alone, forward from 0 to 1.3 V, on a copy of its device line with
the channel held off, and reads its current from a source on the body. The
current of each junction at each moment of the stress run is read off its
sweep at the junction's voltage, the fingers of a schematic device between
the same two nets are summed, and the charge is integrated between input
edges. A reverse bias counts as no current. The figure pnpn_ua is the tub's
thyristor current at one moment, taken as the smaller of two sums, every P+
junction into the n9 NWell (the PNP's emitters) and every N+ junction out of
the n5 PWell (the NPN's emitters), because the PNPN path conducts only while
both inject.

1.7 Measured figures
--------------------

The figures below are those of run T, signoff's spec and faults checks at
commit 10e0112 on eight cores, written by ``python -m sg13dp.benches tables
build/signoff/sg13dp/spec``. Times are in ps, the boost in V and
capacitances in fF. The driver bench at each corner and its supply gives
the following figures.

=============== ===== ===== ======== ======== ======== ========== ===== ====== ====== ======= =====
Corner          tplh  tphl  Mismatch Far tplh Far tphl Far spread Boost Cin UP Cin DN Restore Cboot
=============== ===== ===== ======== ======== ======== ========== ===== ====== ====== ======= =====
typ_1p20V_25C   141.4 143.9 2.5      210.9    207.7    3.3        0.229 9.05   9.07   1694    83.6
slow_1p08V_125C 211.1 215.7 4.6      278.9    275.4    3.5        0.211 8.69   8.70   2467    85.3
fast_1p32V_m40C 99.2  100.2 1.0      170.3    167.6    2.7        0.248 9.45   9.44   1154    82.0
=============== ===== ===== ======== ======== ======== ========== ===== ====== ====== ======= =====

Every row is met. The delays hold 150 ps (typical) and 230 ps (slow) with
6.1 ps and 14.3 ps to spare, the mismatch is at most 4.6 ps, each input
stays under 10 fF (9.45 fF at the fast corner), the boost is at least
0.211 V (slow corner, 1.08 V) and the bootstrap capacitance 83.6 fF against
its 70.95 fF row. The far-end spread on the specification's bus is 3.3 ps at
the typical corner, because the pull-up's and the pull-down's output
resistance were balanced as well as their delays.

The stress bench at each corner, supply and load gives the figures below,
in V, with the restore time in ps. The pair and junction columns name the
schematic device and the two nets (a > b is a junction with a on its p
side), and the after columns give the input edge before the worst value
(UPrise1 is the first rise of UP, DNrise1 the end of the power-up clear)
and the time since its 50 % crossing.

=============== ==== ==== ===== ========= ============= ======= ======== ========= ======= ======= ========= ============= =======
Corner          VDD  Load Pair  Device    After         n9 peak cbg peak n5 trough n5 - n9 Forward Junction  After         Restore
=============== ==== ==== ===== ========= ============= ======= ======== ========= ======= ======= ========= ============= =======
typ_1p20V_25C   1.08 1fF  1.257 M3 VDD-n5 DNfall1+154ps 1.151   1.148    -0.177    -0.742  0.385   M11 d>n9  DNrise1+160ps 2022
typ_1p20V_25C   1.08 1pF  1.296 M3 VDD-n5 UPrise1+143ps 1.138   1.147    -0.216    -0.574  0.553   M0 VDD>n9 UPrise1+152ps 2021
typ_1p20V_25C   1.08 2pF  1.344 M3 VDD-n5 UPrise1+149ps 1.137   1.167    -0.264    -0.450  0.676   M0 VDD>n9 UPrise1+166ps 2027
typ_1p20V_25C   1.08 3pF  1.372 M3 VDD-n5 UPrise1+154ps 1.137   1.184    -0.292    -0.375  0.749   M0 VDD>n9 UPrise1+174ps 2068
typ_1p20V_25C   1.08 4pF  1.390 M3 VDD-n5 UPrise1+156ps 1.137   1.199    -0.310    -0.319  0.796   M0 VDD>n9 UPrise1+174ps 2117
typ_1p20V_25C   1.2  1fF  1.402 M3 VDD-n5 DNfall1+126ps 1.275   1.272    -0.202    -0.841  0.417   M11 d>n9  DNrise1+136ps 1694
typ_1p20V_25C   1.2  1pF  1.429 M3 VDD-n5 UPrise1+119ps 1.262   1.274    -0.229    -0.616  0.622   M0 VDD>n9 UPrise1+126ps 1694
typ_1p20V_25C   1.2  2pF  1.484 M3 VDD-n5 UPrise1+124ps 1.261   1.302    -0.284    -0.488  0.763   M0 VDD>n9 UPrise1+136ps 1698
typ_1p20V_25C   1.2  3pF  1.517 M3 VDD-n5 UPrise1+128ps 1.261   1.326    -0.317    -0.413  0.839   M0 VDD>n9 UPrise1+139ps 1753
typ_1p20V_25C   1.2  4pF  1.537 M3 VDD-n5 UPrise1+128ps 1.260   1.346    -0.337    -0.358  0.872   M0 VDD>n9 UPrise1+140ps 1790
typ_1p20V_25C   1.32 1fF  1.547 M3 VDD-n5 DNfall1+107ps 1.398   1.399    -0.227    -0.936  0.451   M11 d>n9  DNrise1+116ps 1480
typ_1p20V_25C   1.32 1pF  1.561 M3 VDD-n5 UPrise1+100ps 1.385   1.401    -0.241    -0.657  0.691   M0 VDD>n9 UPrise1+109ps 1479
typ_1p20V_25C   1.32 2pF  1.623 M3 VDD-n5 UPrise1+106ps 1.384   1.437    -0.303    -0.528  0.843   M0 VDD>n9 UPrise1+116ps 1496
typ_1p20V_25C   1.32 3pF  1.655 M3 VDD-n5 UPrise1+108ps 1.384   1.468    -0.335    -0.455  0.890   M0 VDD>n9 UPrise1+115ps 1539
typ_1p20V_25C   1.32 4pF  1.671 M3 VDD-n5 UPrise1+108ps 1.384   1.495    -0.351    -0.399  0.902   M0 VDD>n9 UPrise1+113ps 1554
slow_1p08V_125C 1.08 1fF  1.274 M3 VDD-n5 DNfall1+187ps 1.148   1.146    -0.194    -0.848  0.234   M11 d>n9  DNrise1+198ps 2127
slow_1p08V_125C 1.08 1pF  1.291 M3 VDD-n5 UPrise1+173ps 1.135   1.139    -0.211    -0.579  0.539   M0 VDD>n9 UPrise1+185ps 2467
slow_1p08V_125C 1.08 2pF  1.339 M3 VDD-n5 UPrise1+182ps 1.134   1.158    -0.259    -0.461  0.653   M0 VDD>n9 UPrise1+201ps 2597
slow_1p08V_125C 1.08 3pF  1.364 M3 VDD-n5 UPrise1+186ps 1.134   1.173    -0.284    -0.394  0.700   M0 VDD>n9 UPrise1+201ps 2659
slow_1p08V_125C 1.08 4pF  1.378 M3 VDD-n5 UPrise1+186ps 1.133   1.187    -0.298    -0.344  0.719   M0 VDD>n9 UPrise1+204ps 2684
slow_1p08V_125C 1.2  1fF  1.418 M3 VDD-n5 DNfall1+152ps 1.272   1.270    -0.218    -0.931  0.258   M0 VDD>n9 DNfall1+153ps 1766
slow_1p08V_125C 1.2  1pF  1.422 M3 VDD-n5 UPrise1+144ps 1.259   1.266    -0.222    -0.627  0.604   M0 VDD>n9 UPrise1+154ps 2087
slow_1p08V_125C 1.2  2pF  1.474 M3 VDD-n5 UPrise1+148ps 1.258   1.293    -0.274    -0.513  0.710   M0 VDD>n9 UPrise1+159ps 2180
slow_1p08V_125C 1.2  3pF  1.495 M3 VDD-n5 UPrise1+150ps 1.258   1.315    -0.295    -0.446  0.737   M0 VDD>n9 UPrise1+161ps 2209
slow_1p08V_125C 1.2  4pF  1.505 M3 VDD-n5 UPrise1+150ps 1.258   1.334    -0.305    -0.393  0.746   M0 VDD>n9 UPrise1+160ps 2207
slow_1p08V_125C 1.32 1fF  1.563 M3 VDD-n5 DNfall1+130ps 1.397   1.394    -0.243    -1.013  0.285   M0 VDD>n9 DNfall1+131ps 1556
slow_1p08V_125C 1.32 1pF  1.552 M3 VDD-n5 UPrise1+124ps 1.382   1.394    -0.232    -0.676  0.664   M0 VDD>n9 UPrise1+134ps 1832
slow_1p08V_125C 1.32 2pF  1.601 M3 VDD-n5 UPrise1+126ps 1.381   1.429    -0.281    -0.570  0.743   M0 VDD>n9 UPrise1+133ps 1890
slow_1p08V_125C 1.32 3pF  1.616 M3 VDD-n5 UPrise1+125ps 1.381   1.458    -0.296    -0.499  0.758   M0 VDD>n9 UPrise1+132ps 1892
slow_1p08V_125C 1.32 4pF  1.622 M3 VDD-n5 UPrise1+124ps 1.381   1.483    -0.302    -0.442  0.763   M0 VDD>n9 UPrise1+132ps 1881
fast_1p32V_m40C 1.08 1fF  1.245 M3 VDD-n5 DNfall1+126ps 1.154   1.152    -0.165    -0.702  0.423   M11 d>n9  DNrise1+129ps 1532
fast_1p32V_m40C 1.08 1pF  1.302 M3 VDD-n5 UPrise1+120ps 1.142   1.155    -0.222    -0.571  0.572   M0 VDD>n9 UPrise1+128ps 1533
fast_1p32V_m40C 1.08 2pF  1.349 M3 VDD-n5 UPrise1+125ps 1.141   1.180    -0.269    -0.459  0.692   M0 VDD>n9 UPrise1+135ps 1537
fast_1p32V_m40C 1.08 3pF  1.376 M3 VDD-n5 UPrise1+128ps 1.141   1.201    -0.296    -0.393  0.761   M0 VDD>n9 UPrise1+140ps 1566
fast_1p32V_m40C 1.08 4pF  1.394 M3 VDD-n5 UPrise1+130ps 1.141   1.220    -0.314    -0.343  0.805   M0 VDD>n9 UPrise1+143ps 1604
fast_1p32V_m40C 1.2  1fF  1.389 M3 VDD-n5 DNfall1+103ps 1.278   1.276    -0.189    -0.779  0.474   M11 d>n9  DNrise1+112ps 1305
fast_1p32V_m40C 1.2  1pF  1.435 M3 VDD-n5 UPrise1+98ps  1.266   1.283    -0.235    -0.614  0.641   M0 VDD>n9 UPrise1+104ps 1306
fast_1p32V_m40C 1.2  2pF  1.489 M3 VDD-n5 UPrise1+103ps 1.265   1.315    -0.289    -0.500  0.777   M0 VDD>n9 UPrise1+112ps 1309
fast_1p32V_m40C 1.2  3pF  1.520 M3 VDD-n5 UPrise1+106ps 1.265   1.344    -0.320    -0.431  0.852   M0 VDD>n9 UPrise1+116ps 1334
fast_1p32V_m40C 1.2  4pF  1.539 M3 VDD-n5 UPrise1+108ps 1.264   1.369    -0.339    -0.379  0.900   M0 VDD>n9 UPrise1+117ps 1365
fast_1p32V_m40C 1.32 1fF  1.534 M3 VDD-n5 DNfall1+88ps  1.401   1.400    -0.214    -0.857  0.525   M11 d>n9  DNrise1+94ps  1153
fast_1p32V_m40C 1.32 1pF  1.568 M3 VDD-n5 UPrise1+84ps  1.389   1.411    -0.248    -0.657  0.710   M0 VDD>n9 UPrise1+91ps  1153
fast_1p32V_m40C 1.32 2pF  1.627 M3 VDD-n5 UPrise1+88ps  1.388   1.451    -0.307    -0.540  0.859   M0 VDD>n9 UPrise1+96ps  1156
fast_1p32V_m40C 1.32 3pF  1.661 M3 VDD-n5 UPrise1+90ps  1.388   1.488    -0.341    -0.469  0.933   M0 VDD>n9 UPrise1+97ps  1181
fast_1p32V_m40C 1.32 4pF  1.681 M3 VDD-n5 UPrise1+91ps  1.387   1.519    -0.361    -0.417  0.955   M0 VDD>n9 UPrise1+96ps  1206
=============== ==== ==== ===== ========= ============= ======= ======== ========= ======= ======= ========= ============= =======

The peak bootstrap voltage is bound at every point by M3, whose VDD terminal
stays at VDD while its body n5 dips, and the limit is 1.65 V between any two
terminals of a thin-oxide device (SG13G2 Process Specification, sections 2.1
to 2.3, VGS at 125 C). Over the 27 points of the row (three corners, 1.08 to
1.32 V, 1 fF to 2 pF) the largest is 1.627 V, at the fast corner, 1.32 V and
2 pF, with n5 at -0.307 V 88 ps after UP rises. n9 peaks at 1.401 V at most
and cbg, which Rb lets swing further, at 1.451 V (1.519 V at 4 pF). n5 - n9
stays reverse-biased by 0.32 V or more, so the tub's junction never
conducts. With 3 pF the fast and typical corners at 1.32 V reach 1.661 V and
1.655 V, and with 4 pF 1.681 V and 1.671 V, so neither heavy load holds the
limit and Y's max_capacitance is 2 pF. At 1 fF the worst pair comes at the
end of a clear, and M11's inner node d is forward-biased against n9 at the
end of the power-up clear, an edge that follows the clear's operating point
rather than t_rest in the held state.

The largest forward bias is that of M0's VDD sources against n9 during a
pull-up, 0.539 to 0.743 V at the slow corner from 1 to 2 pF and 0.859 V at
the fast corner, 1.32 V and 2 pF. The junctions that conduct at the slow
corner are listed below with their largest quasi-static peak over the
corner's 15 points, the supply and load where it falls, and the charge of
the same point's worst span between two input edges. Groups under 0.01 uA
are left out.

=========== ======== ==== ==== =========
Junction    Peak uA  VDD  Load Charge fC
=========== ======== ==== ==== =========
M0 VDD>n9   2.49e+03 1.32 4pF  120
MPX4 VDD>n9 18.2     1.32 4pF  0.877
MPX3 VDD>n9 18.2     1.32 4pF  0.877
M4 n5>b     5.64     1.32 4pF  9.73
MNX3 n5>VSS 1.92     1.32 4pF  3.17
MNX4 n5>VSS 1.92     1.32 4pF  3.17
MNX3 n5>n3  1.68     1.32 4pF  2.86
MPX3 n3>n9  0.928    1.32 4pF  0.0678
M0 Y>n9     0.523    1.32 2pF  0.176
M7 Y>n9     0.02     1.32 2pF  0.00673
=========== ======== ==== ==== =========

Every peak in that table falls at 4 pF, above max_capacitance. At 2 pF and
1.32 V the slow corner's M0 group peaks at 1.38 mA with 37.5 fC in a
pull-up, and M4's at 1.86 uA with 1.62 fC; at 1.08 V and 1 pF M0 peaks at
6.0 uA. The two junctions that finding 21 of the plan's review names, and the
current that both emitters of the tub's PNPN carry at one moment, are given
below for each corner at the point of their largest peak.

=============== ============ ============ ============ ========== ========== ========== ======== ========
Corner          M0 VDD>n9 uA M0 VDD>n9 fC M0 VDD>n9 at M4 n5>b uA M4 n5>b fC M4 n5>b at PNPN uA  at
=============== ============ ============ ============ ========== ========== ========== ======== ========
typ_1p20V_25C   2.07e+03     48.9         1.32 4pF     1.98       3.43       1.32 4pF   0.00025  1.32 4pF
slow_1p08V_125C 2.49e+03     120          1.32 4pF     5.64       9.73       1.32 4pF   0.306    1.32 4pF
fast_1p32V_m40C 1.53e+03     19.8         1.32 4pF     0.03       0.0547     1.32 4pF   1.45e-07 1.32 4pF
=============== ============ ============ ============ ========== ========== ========== ======== ========

The P+ sources of M0 conduct early in a pull-up, while n9 dips, and the N+
junctions out of n5 conduct later, once M3 and M2 lift n5, so the two
emitters overlap little. The coincident current is 0.306 uA at most (slow
corner, 1.32 V, 4 pF) and 0.065 uA at 2 pF. No limit is set on it. The
layout's precautions are those of section 1.3.

1.8 Bootstrap capacitance and the cut fault
-------------------------------------------

The fault driver_cap_cut (``tests/faults/driver_cap_cut.patch``) ties Cb's
gate to n5 in the schematic and the generator of a copy, which keeps LVS
clean, and leaves Rb on a cbg that joins nothing else. The AC bench gave
83.56 fF between n5 and n9 for the sized driver at the typical corner and
58.34 fF for the faulted copy, so the row driver_cboot of the locked
limits takes the half-way figure, 70.95 fF, as its minimum, and in run T the
faults check failed the copy on it.

The boost alone would not catch the fault at the typical and fast corners.
The driver bench on the faulted copy (run T-cut, ``signoff sim`` of the
driver bench at commit 847b4da with the patch applied) gave the figures
below, beside those of the sized driver in run T.

=============== =============== ============= ============== ============
Corner          Boost, clean    Boost, cut    Cboot, clean   Cboot, cut
=============== =============== ============= ============== ============
typ_1p20V_25C   0.229           0.216         83.6           58.3
slow_1p08V_125C 0.211           0.195         85.3           61.5
fast_1p32V_m40C 0.248           0.236         82.0           55.4
=============== =============== ============= ============== ============

With Rb in series, Cb follows n9 only after a delay, so most of the dip comes
from the tub's junction and M8's drain, and cutting Cb takes 12 to 16 mV
off it. The delays at the pin and at the far end of the bus line moved by
under 0.5 ps. The AC bench on the sized driver with Rb replaced by 1 mohm
gave 83.563 fF against 83.562 fF (the test of section 1.9), so the series resistor does not reach the AC
bench at 10 MHz.

1.9 Cross-checks
----------------

The benches are held against figures made another way by
``tests/test_benches.py`` and ``tests/test_junctions.py`` on every test run.
The results below are those of runs made at commit 10e0112 with the tests'
own decks and code.

============================ =========================== ================= ================
Figure                       Second figure               Bench             Other
============================ =========================== ================= ================
tplh, typical, 1 pF          hand-written deck on the    141.4 ps          141.6 ps
                             extracted driver with the
                             isolbox inside it
tphl, typical, 1 pF          the same deck               143.9 ps          144.0 ps
boost, typical, 1 pF         the same deck               0.229 V           0.229 V
Cin UP, typical              the same deck, UP's charge  9.05 fF           9.08 fF
                             on its rising edge
Cboot, typical               Cb's oxide, 4 x 1 x 0.5 um  83.6 fF           78.1 fF
                             at 2.2404 nm (30.8 fF),
                             and the isolbox's area and
                             sidewall at 1.2 V (47.3 fF)
Cboot, clean minus cut       Cb's oxide                  24.7 fF           30.8 fF
Cboot with Rb shorted        the same bench              83.562 fF         83.563 fF
stress finder                two kit devices whose       1.7 V, PMOS gate  the same
                             terminals are all driven,   against drain at
                             in ngspice                  3 ns, 0.3 V of
                                                         forward bias at
                                                         5 ns
junction conduction, slow    body current of one held    32.55 uA (PMOS),  32.55 uA,
corner, 0.75 V forward       device in a transient       21.48 uA (NMOS)   21.48 uA
============================ =========================== ================= ================

The test allows 2 ps on tplh and tphl, 5 mV on the boost and 3 % on the
input capacitance. It holds the clean bootstrap capacitance within 0.9 to
1.2 of the hand figure and the share of Cb within 0.7 to 1.05 of its oxide
figure, because the channel charge lies below the oxide and the pass
devices' junctions and the wiring add a few fF. The test cuts Cb by moving
the gates of its four fingers to n5 in a copy of the extracted netlist,
which keeps the clean layout's wiring, so its cut figure (58.8 fF) is not
that of the faulted layout (58.3 fF). The junction check biases the source
of one finger, whose drain junction is a quarter or four times its size, and
holds the quasi-static figure within 2 % of the body current once the bias
is held, while the drain's sweep reads 9.3 uA and 99.3 uA instead. It shows
that the sweep takes the right terminal, sense and size, not how far the
quasi-static figure departs from the conduction during a fast edge. The
far-end line is not checked against a second figure.

1.10 Sizing and deviations
--------------------------

The driver was sized on its extracted netlist, with the isolbox of the tub
as drawn, from the widths of the plan's second schematic search (sg13dp
Architecture, section 4.3). Each attempt was drawn and extracted, and its
netlist run with the bench runner of commit 847b4da and the isolbox of its
own tub (runs outside signoff). Attempt 1 was drawn without Rb, which was
added to its extracted netlist. The attempts' final figures are those of
run T. The attempts are listed below, with the figures that decided them.

======= ================================================ ============= ============ ============ =========
Attempt Change                                           tplh / tphl   Boost, slow  Stress, fast Restore,
                                                         typical (ps)  1.08 V (V)   1.32 V 2 pF  slow (ps)
======= ================================================ ============= ============ ============ =========
1       plan's widths with Rb, M8 18 um, M4 8 um, M6     143.6 / 149.4 0.232        1.656 V      4434
        6 um, M3 and M2 1.55 um
2       wider UP and DN paths, M0 103 um, M1 60 um, M8   140.5 / 143.3 0.206        1.621 V      4456
        15 um
3       M8 16.5 um                                       140.5 / 143.4 0.213        1.630 V      4521
final   M11 2 um and M12 2.4 um                          141.4 / 143.9 0.211        1.627 V      2467
======= ================================================ ============= ============ ============ =========

Attempt 1 missed the stress row and held tphl with 0.6 ps to spare. Attempt
2 held every row with 6 mV of boost, and attempt 3 centred the n5 dip
between the boost row (0.2 V at the slow corner, 1.08 V, 1 pF) and the
stress row (0.33 V at the fast corner, 1.32 V, 2 pF), whose ratio of 1.65
the sized driver meets at 1.46. The final attempt restores Cb in 2.5 ns
instead of 4.5 ns at the slow corner, because the restore was bound by the
pull-up of n9 through M11 and M12. Over the three corners at 1.32 V and
2 pF the M0 and M4 junctions of each attempt conducted as below, in uA and
fC per edge.

======= =============== =============== =============== ===============
Attempt M0, fast        M0, typical     M0, slow        M4, slow
======= =============== =============== =============== ===============
1       139 / 1.25      764 / 11.2      1941 / 55.6     2.28 / 2.07
2       5.5 / 0.057     116 / 1.83      1134 / 31.5     1.61 / 1.05
3       20.5 / 0.197    278 / 4.16      1485 / 40.2     1.69 / 1.11
final   13.0 / 0.13     212 / 3.20      1380 / 37.5     1.86 / 1.62
======= =============== =============== =============== ===============

At the fast corner M4 stayed under 0.001 uA and at the typical corner under
0.08 uA in every attempt. The changes from the paper are the input buffers
(section 1.2) and Rb. The dip is deepest at the fast corner's heavy loads
and shallowest at the slow corner's 1 pF, and Rb filters the fast edges
before they reach Cb, which narrows that spread. On the final layout, runs
with Rb replaced by 1 ohm (outside signoff, with the bench runner of commit
10e0112) gave a boost of 0.230 V at the slow corner and
1.671 V at the fast corner, 1.32 V and 2 pF (n5 at -0.351 V), against
0.211 V and 1.627 V with Rb. So Rb takes 44 mV off the dip that binds the
stress row and 19 mV off the one that binds the boost row, and the ratio of
the two dips falls from 1.53 to 1.46, under the 1.65 that the two rows
allow. The forward bias of M0 is 0.829 V there without Rb and 0.859 V with
it.

The margins that remain are small and are stated here for a user of the
driver: 6.1 ps on tphl at the typical corner, 0.55 fF on the input
capacitance at the fast corner, 11 mV on the boost at the slow corner and
23 mV on the stress at the fast corner, 1.32 V and 2 pF. The delay margins
hold for 100 ps ramps on UP and DN. Driven directly by sg13dp_updn_1, the
driver misses 150 ps on tphl at the typical corner and 230 ps on both edges
at the slow corner. The driver is 90.72 um wide, against 59.04 um at the
starting widths.

==================================
2. Rules for the benches and slice
==================================

These rules hold for the driver's benches and the slice beyond the locked
specification. Each came from a case of the design review
(``doc/design_review.rst``, section 1.2) and stands on ``signoff/pending``
until its bench runs.

2.1 Strobe protocol
-------------------

A strobe is a pulse on EN. SB may change only while EN is low, and EN stays
low for at least t_rest before each strobe, so that Cb is restored to VDD.
t_rest is 5 ns. In run T the restore took 2.7 ns at most on the benches
(slow corner, 1.08 V, 4 pF). Runs of the stress deck outside signoff at
commit 10e0112, with t_rest at 10 ns and 0.5 ns strobes at the slow corner
and 1.08 V, gave 2.73 ns at 1 pF, 2.92 ns at 2 pF and 3.07 ns at 4 pF, and a
0.3 ns strobe at 1 pF gave 2.79 ns. The
restore time on the resistive bus and at the least strobe t_en is not
measured yet.
EN also stays high for at least t_en, the least strobe width after which Y
has taken the sum bit and the keeper holds it. Both times are taken at the
slow corner, at the largest load allowed on Y, with the specification's
resistive bus, and both are stated in the datasheet. A slice logic bench
strobes with a pulse of exactly t_en and checks every Y.

2.2 Load range and oxide stress
-------------------------------

The stress bench runs at every load of the driver's Liberty load index, up
to 4 pF, and must hold 1.65 V between any two terminals there as it does at
0 to 2 pF. If it cannot, Y's ``max_capacitance`` in the driver's Liberty is
set to the largest load at which the stress row was met, never below 2 pF,
so that timing tools refuse a heavier bus. The locked loads (1 fF, 1 pF and
2 pF) bind in the row driver_stress. The 3 and 4 pF loads are run by the
stretch row driver_stress_heavy of ``signoff/sg13dp.toml``. Both miss
1.65 V at 1.32 V at the typical and fast corners (section 1.7), so Y's
max_capacitance is 2 pF. The driver's Liberty is not written yet.

2.3 Skew patterns
-----------------

Bit-to-bit skew is taken over all-rise, all-fall, 0x55 to 0xAA, 0xAA to 0x55,
0x15 to 0xEA and 0xEA to 0x15. The last two put one rising line between two
falling ones (0.8 pF + 4 x 0.1 pF) and another between two rising ones
(0.8 pF), the widest spread of coupled load on the shielded bus. The
coupling share of the skew budget is worked out from these patterns.

2.4 Tub junctions in every deck
-------------------------------

The extracted driver has no device for its tub junctions. Every deck that
simulates a driver adds the kit's ``isolbox`` diode (iso-PWell n5, ring n9,
substrate VSS, with the drawn tub's width and length from section 1.3) once
per driver tub: the driver benches, the slice benches and the characteriser's
decks for the driver. ``tests/test_benches.py`` checks that every driver
of every bench deck has its isolbox line on its own n5 and n9, that the
runner refuses a deck without one, and that the size it sets is the
generator's and the datasheet's. The slice benches and the characterisation
decks are not written yet.
