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
it as n3, which ends the boost once Y has arrived.

The driver is a block of two rows, 59.04 um x 7.56 um (123 sites). signoff's
figure sg13dp_jdriver.area_um2 takes the drawn extent, with the wells and
implants past the outline (474.8 um2 in run K).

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
set/reset latch of ``cells/sg13dp_jdriver.func.v``. The texts n5 and n9 on
Metal1's text layer mark the two bootstrap nodes for probing. They carry no
pin shape, and the extracted netlist keeps both names for inner nets.

1.2 Devices
-----------

The schematic is ``cells/sg13dp_jdriver.spice``. All devices are sg13_lv with
L = 0.13 um except Cb. The widths are the starting point of the design (sg13dp
Architecture, section 4.3) and are to be set by the driver's benches. A
finger of M0 or M1 is one half of a gate column, so those two devices have
two fingers per column. The devices and their places are listed below.

====== ==== ====== ====== ====== ==== ======= ============ ========== ==============
Device Type Drain  Gate   Source Body Fingers Finger (um)  Total (um) Place
====== ==== ====== ====== ====== ==== ======= ============ ========== ==============
MBU1N  nmos upn    UP     VSS    VSS  2       0.60         1.20       substrate
MBU1P  pmos upn    UP     VDD    VDD  2       1.20         2.40       VDD NWell
MBU2N  nmos upi    upn    VSS    VSS  6       0.60         3.60       substrate
MBU2P  pmos upi    upn    VDD    VDD  6       1.20         7.20       VDD NWell
MBD1N  nmos dnn    DN     VSS    VSS  2       0.60         1.20       substrate
MBD1P  pmos dnn    DN     VDD    VDD  2       1.20         2.40       VDD NWell
MBD2N  nmos dni    dnn    VSS    VSS  5       0.60         3.00       substrate
MBD2P  pmos dni    dnn    VDD    VDD  5       1.20         6.00       VDD NWell
MNX1   nmos n1     upi    VSS    VSS  13      0.46         5.98       substrate
MPX1   pmos n1     upi    VDD    VDD  13      1.23         15.99      VDD NWell
MNX2   nmos n2     dni    VSS    VSS  12      0.415        4.98       substrate
MPX2   pmos n2     dni    VDD    VDD  12      1.165        13.98      VDD NWell
M0     pmos Y      n1     VDD    n9   28      2.145        60.06      n9 NWell
M1     nmos Y      n2     VSS    VSS  12      3.00         36.00      substrate
MNX3   nmos n3     Y      VSS    n5   1       0.50         0.50       tub
MPX3   pmos n3     Y      VDD    n9   1       0.80         0.80       n9 NWell
MNX4   nmos Y      n3     VSS    n5   1       0.50         0.50       tub
MPX4   pmos Y      n3     VDD    n9   1       0.80         0.80       n9 NWell
M3     nmos VDD    upi    a      n5   1       1.00         1.00       tub
M2     nmos a      n3     n5     n5   1       1.00         1.00       tub
M4     nmos n5     n1     b      n5   1       1.00         1.00       tub
M5     nmos b      dni    VSS    VSS  1       0.80         0.80       substrate
M6     nmos b      n3     VSS    VSS  1       0.80         0.80       substrate
M10    pmos VSS    dni    c      n9   1       1.00         1.00       n9 NWell
M9     pmos c      n3     n9     n9   1       1.00         1.00       n9 NWell
M11    pmos n9     n2     d      n9   1       1.00         1.00       n9 NWell
M12    pmos d      upi    VDD    VDD  1       0.80         0.80       VDD NWell
M13    pmos d      n3     VDD    VDD  1       0.80         0.80       VDD NWell
M8     nmos n9     upi    Y      n5   8       1.50         12.00      tub
M7     pmos n5     dni    Y      n9   4       1.50         6.00       n9 NWell
MCB    nmos n5     n9     n5     n5   4       1.00         4.00       tub, L = 0.50
====== ==== ====== ====== ====== ==== ======= ============ ========== ==============

The bodies are exactly those of the paper's circuit. The UP and DN buffers
(MBU1 to MBD2) are a deviation from the paper, where UP and DN drive X1, X2,
M3, M8, M12, M5, M7 and M10 directly. At these sizes that is 40 to 60 fF on
each input, so the driver buffers both inputs inside, and the delay rows
include the buffers.

1.3 Tub and wells
-----------------

The n5-body NMOS devices share one isolated PWell, drawn by the nmos_iso
type of mos_stack around M8 with M3, M2, M4, NX3, NX4 and Cb placed in the
same tub. Its NWell and nBuLay ring is n9. The ring's N+ tap is contacted
along its top side and at three points of its bottom side, each tied to n9
on Metal3, so that no part of the tap lies more than 5 um from a contact.
The P+ tap of the isolated PWell is n5, at the tub's right end. The n9-body
PMOS devices sit in one n9 NWell that spans M0, the tub and the right region,
and an nBuLay as tall as the tub's joins the tub to the layer that the rules
generate under the wide NWell. The boxes are listed below, in um, from the
driver's origin, as the generator drew them at commit 18c8b7e (the layout of
run K). ``tests/test_jdriver.py`` holds this table, the device table and the
floorplan below equal to the generator on every run.

===================== ======================== ============ ============
Shape                 Box (x0, y0, x1, y1)     Width (um)   Height (um)
===================== ======================== ============ ============
iso-PWell Activ area  32.89 2.84 46.25 4.72    13.36        1.88
NWell opening         32.5 2.45 46.64 5.11     14.14        2.66
tub nBuLay            31.65 1.6 47.49 5.96     15.84        4.36
tub NWell ring, outer 31.25 1.2 47.89 6.36     16.64        5.16
n9 NWell              22.76 0.9 56.93 6.66     34.17        5.76
n9 nBuLay             23.76 1.6 55.93 5.96     32.17        4.36
===================== ======================== ============ ============

The tub's nBuLay is 15.84 um long, against the 12 um of the plan's estimate
(sg13dp Architecture, section 4.4), so its junction between n5 and n9 is
larger than that estimate assumed. The benches take it at the drawn size.

The rules that bind the tub and the wells are listed below with the margin
that the drawing of run K keeps. Bits of the slice are copies shifted by 7.56 um, so
the vertical margins are taken to the next driver above, and the horizontal
ones to the VDD NWell of the logic region and to a row cell placed against
the right edge, whose NWell reaches 0.24 um past its side.

========= ================================================= =====================
Rule      Requirement                                       Drawn
========= ================================================= =====================
nmosi.b   nBuLay 1.24 um around iso-PWell Activ             1.24 um
nmosi.c   NWell 0.39 um from iso-PWell Activ                0.39 um
nmosi.d   NWell and nBuLay ring at least 0.62 um wide       0.85 um
NBL.c     3.2 um of PWell between nBuLays of two bits       3.2 um (y)
NBL.d     2.2 um from the n9 nBuLay to another NWell        5.81 um (x, left),
                                                            2.87 um (x, right)
NW.b1     1.8 um between the n9 NWell and another NWell     4.81 um (x, left),
                                                            1.87 um (x, right),
                                                            1.8 um (y)
LU.d      tie Activ at most 6 um past a contact             contacts 5 um apart
========= ================================================= =====================

The nBuLay is 4.36 um tall so that a driver placed above keeps NBL.c. The
test ``tests/test_jdriver.py`` stacks three drivers at the bit pitch with a
row cell in both rows on either side, mirrored in the upper row as the slice
places them, and runs signoff's DRC on the result.

The paper's body ties forward-bias junctions at every edge: the P+ sources of
M0, PX3 and PX4 (VDD) against the n9 NWell in a pull-down, and the N+ sources
of NX3, NX4 (VSS) and M4 (b) against the n5 PWell in a pull-up. With the
substrate this forms a PNPN path from VDD to VSS through the tub. The layout
surrounds the tub with its N+ ring tap and holds the n5 PWell by its own P+
tap, keeps the n9 NWell 4.81 um from the VDD NWell with M1 and its substrate
between them, and runs substrate taps under both VSS rails along the whole
width. The forward bias of every junction is measured by the stress bench
(section 1.7), and the junction currents are not measured yet. The tub's
junctions, n5 to n9 and n9 to the substrate, have no extracted device, and
the benches add them as the kit's isolbox.

1.4 Floorplan
-------------

The driver is built from five regions, left to right, at the x spans of
run K's layout. The logic region is
laid out as two kit rows, so its NWell (y = 1.75 to 5.81 um) and rails meet
those of the row cells placed left of the driver. Nets between regions run
on Metal3 tracks and reach their devices through Metal2, and the regions are
listed below.

====== ================ ========================================================
Region x (um)           Contents
====== ================ ========================================================
logic  0 to 17.95       UP buffer, X1, M5, M6, M12 and M13 in the lower row, DN
                        buffer and X2 in the upper row, in the VDD NWell
m1     18.4 to 22.31    M1 in the substrate, six gate columns through both rows
                        under the n2 bar at y = 3.78 um
m0     22.76 to 30.65   M0 in the n9 NWell, fourteen gate columns through both
                        rows over the n1 bar at the bottom
tub    31.25 to 47.89   M3, M2, M4, NX3, NX4, Cb and M8 in the isolated PWell
right  47.99 to 59.04   PX3, PX4, M10, M9, M11 and M7 in the n9 NWell, the Y pin
                        and the margin to a row cell on the right
====== ================ ========================================================

The VDD rail runs over the logic region and over M0 only. The m1 region
carries the n2 bar at that height, and VDD crosses it on a Metal3 track.

1.5 Views and checks
--------------------

The LEF macro is CLASS BLOCK, 59.04 um x 7.56 um, written by
``sg13dp/abstract.py --block``. Its VSS pin holds both rails, and Metal1,
Metal2 and Metal3 outside the pins are under OBS. The Verilog model is
written with ``--no-timing`` until the driver has a Liberty, and signoff's
liberty check notes the driver as a block without one.

In run K the driver passed signoff's drc, lvs, pex, lef, original and logic
checks, the logic check at all three corners. The fault driver_updn_swapped
(``tests/faults/driver_updn_swapped.patch``) exchanges UP and DN in the
schematic and the generator of a copy, which keeps LVS clean, and the logic
check fails on it.

The driver's delay and stress rows are measured by its benches (section
1.6). Those that the driver misses at its starting widths stand on
``signoff/pending`` with their figures.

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
                        sg13_lv device, the peak of n9, the trough of n5,
                        n5 - n9, the largest forward bias of any junction and
                        the restore time of Cb
======================= ===================================================

The isolbox takes its sizes from the generator. Its w and l are the tub
ring's outer box (16.64 um x 5.16 um), as the kit reads them. The kit's
formulas for the iso-PWell junction assume a 1.05 um ring, while the drawn
ring is 1.25 um wide, so the opening inside the ring is passed as drawn
(14.14 um x 2.66 um, aw and pw). The n9 NWell spans M0 and the right region
as well as the tub, and the extracted netlist has no well diode, so the
junction of n9 to the substrate (ab and pb) takes the whole n9 NWell box
(34.17 um x 5.76 um), with the tub's nBuLay under the opening. An ngspice
AC run of the isolbox alone at these sizes, typical corner, gave 35.7 fF
between n5 and n9 at 1.2 V of reverse bias and 39.4 fF from n9 to the
substrate.

UP and DN are driven by 100 ps ramps from 0 to VDD. Every edge of the delay
and stress benches starts after exactly t_rest = 5 ns in the held state (UP
low, DN high). The restore time is taken on the voltage across Cb (n9 -
n5), from the end of the input edge that starts a held state to the moment
it last enters the band of 1 % of VDD about VDD, over every held state of
both benches, including the first one after the power-up clear. A bench
fails if Cb is not restored within its held state. The restore time grows
as the strobe before it shortens and as the load grows. At the slow corner
and 1.08 V, runs outside the benches (with t_rest at 10 ns and 0.5 ns
pulses) gave 3.94 ns at 1 pF and 4.27 ns at 4 pF, against 3.53 ns with the
driver bench's 2 ns pulse, so t_rest is set at 5 ns. It must be taken again
at the least strobe width t_en, which the slice bench will give.

The input capacitance is the charge drawn from the UP or DN source over its
edge and the time that follows it, divided by VDD, the larger of the two
edges. The far-end spread is taken on a second driver, fed by its own UP and
DN sources with the same edges, whose Y drives 200 ohm in ten pi sections of
0.1 pF to ground (0.08 pF, and 0.01 pF to each grounded shield).

The bootstrap capacitance is measured by an AC current into n5 and then into
n9. The two runs give the two-node impedance matrix, whose inverse holds
-j w C between the nodes, so the figure holds Cb, the tub's junction, the
junctions of M7 and M8 and the wiring between n5 and n9, and nothing that
couples either node to a rail. The stress bench sets Y and then sets it
again, clears it and clears it again, each after t_rest, with 1.5 ns + 0.5
ns/pF of pulse, and fails if an edge does not move Y. ``sg13dp/stress.py``
reads its raw file and finds, for every device of the extracted netlist, the
largest magnitude between each pair of its four terminals, and the forward
bias of every source, drain and well junction (the tub's iso-PWell against
its ring, the n9 and VDD NWells against the substrate), with the device,
nets and time of each worst value and the input edge before it. Extracted
devices are named after the schematic device with the same kind, size and
nets.

1.7 Measured figures
--------------------

The figures below are those of run Q, signoff's spec and faults checks at
commit 1aa70b3 on eight cores, written by ``python -m sg13dp.benches tables
build/signoff/sg13dp/spec``. The driver has its starting widths (section
1.2). Times are in ps, the boost in V and capacitances in fF. The driver
bench at each corner and its supply gives the following figures.

=============== ===== ===== ======== ======== ======== ========== ===== ====== ====== ======= =====
Corner          tplh  tphl  Mismatch Far tplh Far tphl Far spread Boost Cin UP Cin DN Restore Cboot
=============== ===== ===== ======== ======== ======== ========== ===== ====== ====== ======= =====
typ_1p20V_25C   207.5 199.9 7.6      274.9    258.9    16.0       0.367 5.60   5.62   2859    70.8
slow_1p08V_125C 318.2 306.8 11.4     383.7    362.1    21.5       0.320 5.38   5.38   3525    71.9
fast_1p32V_m40C 142.6 137.6 5.0      211.4    200.9    10.5       0.420 5.86   5.84   1935    69.8
=============== ===== ===== ======== ======== ======== ========== ===== ====== ====== ======= =====

The typical and slow delays miss their rows (150 ps and 230 ps). Mismatch,
input capacitance, boost and the bootstrap capacitance meet theirs. The
far-end spread is 16.0 ps at the typical corner, against 7.6 ps at the pin,
because the pull-up's output resistance is the higher.

The stress bench at each corner, supply and load gives the figures below,
in V, with the restore time in ps. The pair and junction columns name the
schematic device and the two nets (a > b is a junction with a on its p
side), and the after columns give the input edge before the worst value
(UPrise1 is the first rise of UP, DNrise1 the end of the power-up clear)
and the time since its 50 % crossing.

=============== ==== ==== ===== ========= ============= ======= ========= ======= ======= =========== ============= =======
Corner          VDD  Load Pair  Device    After         n9 peak n5 trough n5 - n9 Forward Junction    After         Restore
=============== ==== ==== ===== ========= ============= ======= ========= ======= ======= =========== ============= =======
typ_1p20V_25C   1.08 1fF  1.272 M12 d-upi DNrise3+124ps 1.143   -0.067    -0.697  0.524   M11 d>n9    DNrise1+124ps 3443
typ_1p20V_25C   1.08 1pF  1.407 M3 VDD-n5 UPrise1+204ps 1.201   -0.327    -0.415  0.728   M0 VDD>n9   UPrise1+219ps 3434
typ_1p20V_25C   1.08 2pF  1.458 M3 VDD-n5 UPrise1+208ps 1.245   -0.378    -0.306  0.832   M0 VDD>n9   UPrise1+225ps 3439
typ_1p20V_25C   1.08 3pF  1.479 M3 VDD-n5 UPrise1+211ps 1.277   -0.399    -0.242  0.864   M0 VDD>n9   UPrise1+227ps 3442
typ_1p20V_25C   1.08 4pF  1.490 M3 VDD-n5 UPrise1+208ps 1.300   -0.410    -0.195  0.876   M0 VDD>n9   UPrise1+224ps 3443
typ_1p20V_25C   1.2  1fF  1.420 M12 d-upi DNrise3+103ps 1.267   -0.072    -0.794  0.569   M11 d>n9    DNrise1+104ps 2866
typ_1p20V_25C   1.2  1pF  1.566 M3 VDD-n5 UPrise1+163ps 1.333   -0.366    -0.466  0.809   M0 VDD>n9   UPrise1+178ps 2858
typ_1p20V_25C   1.2  2pF  1.620 M3 VDD-n5 UPrise1+167ps 1.385   -0.420    -0.356  0.885   M0 VDD>n9   UPrise1+176ps 2863
typ_1p20V_25C   1.2  3pF  1.637 M3 VDD-n5 UPrise1+165ps 1.422   -0.437    -0.285  0.897   M0 VDD>n9   UPrise1+175ps 2865
typ_1p20V_25C   1.2  4pF  1.644 M3 VDD-n5 UPrise1+164ps 1.447   -0.444    -0.231  0.902   M0 VDD>n9   UPrise1+176ps 2866
typ_1p20V_25C   1.32 1fF  1.567 M12 d-upi DNrise3+92ps  1.391   -0.076    -0.890  0.615   M11 d>n9    DNrise1+89ps  2484
typ_1p20V_25C   1.32 1pF  1.723 M3 VDD-n5 UPrise1+140ps 1.465   -0.403    -0.523  0.873   M0 VDD>n9   UPrise1+149ps 2478
typ_1p20V_25C   1.32 2pF  1.768 M3 VDD-n5 UPrise1+137ps 1.525   -0.448    -0.409  0.907   M0 VDD>n9   UPrise1+145ps 2482
typ_1p20V_25C   1.32 3pF  1.781 M3 VDD-n5 UPrise1+137ps 1.566   -0.461    -0.332  0.913   M0 VDD>n9   UPrise1+145ps 2484
typ_1p20V_25C   1.32 4pF  1.787 M3 VDD-n5 UPrise1+135ps 1.592   -0.467    -0.271  0.916   M0 VDD>n9   UPrise1+145ps 2485
slow_1p08V_125C 1.08 1fF  1.273 M12 d-upi DNrise3+152ps 1.141   -0.065    -0.817  0.353   M11 d>n9    DNrise1+152ps 3531
slow_1p08V_125C 1.08 1pF  1.400 M3 VDD-n5 UPrise1+246ps 1.193   -0.320    -0.437  0.696   M0 VDD>n9   UPrise1+265ps 3525
slow_1p08V_125C 1.08 2pF  1.434 M3 VDD-n5 UPrise1+243ps 1.238   -0.354    -0.347  0.734   M0 VDD>n9   UPrise1+261ps 3761
slow_1p08V_125C 1.08 3pF  1.443 M3 VDD-n5 UPrise1+243ps 1.270   -0.363    -0.288  0.742   M0 VDD>n9   UPrise1+261ps 3986
slow_1p08V_125C 1.08 4pF  1.448 M3 VDD-n5 UPrise1+242ps 1.292   -0.368    -0.244  0.746   M0 VDD>n9   UPrise1+262ps 4142
slow_1p08V_125C 1.2  1fF  1.421 M12 d-upi DNrise3+124ps 1.266   -0.077    -0.902  0.384   M11 d>n9    DNrise1+124ps 2919
slow_1p08V_125C 1.2  1pF  1.548 M3 VDD-n5 UPrise1+197ps 1.325   -0.348    -0.504  0.733   M0 VDD>n9   UPrise1+210ps 2924
slow_1p08V_125C 1.2  2pF  1.575 M3 VDD-n5 UPrise1+192ps 1.378   -0.375    -0.406  0.754   M0 VDD>n9   UPrise1+206ps 3199
slow_1p08V_125C 1.2  3pF  1.583 M3 VDD-n5 UPrise1+192ps 1.413   -0.383    -0.341  0.760   M0 VDD>n9   UPrise1+208ps 3373
slow_1p08V_125C 1.2  4pF  1.587 M3 VDD-n5 UPrise1+192ps 1.432   -0.387    -0.291  0.763   M0 VDD>n9   UPrise1+212ps 3498
slow_1p08V_125C 1.32 1fF  1.568 M12 d-upi DNrise3+108ps 1.390   -0.089    -0.986  0.414   M11 d>n9    DNrise1+108ps 2502
slow_1p08V_125C 1.32 1pF  1.688 M3 VDD-n5 UPrise1+164ps 1.457   -0.368    -0.572  0.754   M0 VDD>n9   UPrise1+174ps 2576
slow_1p08V_125C 1.32 2pF  1.710 M3 VDD-n5 UPrise1+161ps 1.518   -0.390    -0.467  0.768   M0 VDD>n9   UPrise1+172ps 2810
slow_1p08V_125C 1.32 3pF  1.717 M3 VDD-n5 UPrise1+160ps 1.551   -0.397    -0.394  0.773   M0 VDD>n9   UPrise1+177ps 2953
slow_1p08V_125C 1.32 4pF  1.720 M3 VDD-n5 UPrise1+158ps 1.565   -0.400    -0.339  0.784   MNX3 n5>VSS DNfall1+210ps 3060
fast_1p32V_m40C 1.08 1fF  1.265 M12 d-upi DNrise3+102ps 1.146   -0.072    -0.644  0.568   M11 d>n9    DNrise1+100ps 2624
fast_1p32V_m40C 1.08 1pF  1.421 M3 VDD-n5 UPrise1+164ps 1.211   -0.341    -0.428  0.734   M0 VDD>n9   UPrise1+178ps 2619
fast_1p32V_m40C 1.08 2pF  1.470 M3 VDD-n5 UPrise1+170ps 1.257   -0.390    -0.326  0.838   M0 VDD>n9   UPrise1+184ps 2623
fast_1p32V_m40C 1.08 3pF  1.491 M3 VDD-n5 UPrise1+170ps 1.290   -0.411    -0.262  0.884   M0 VDD>n9   UPrise1+187ps 2624
fast_1p32V_m40C 1.08 4pF  1.504 M3 VDD-n5 UPrise1+172ps 1.312   -0.424    -0.213  0.909   M0 VDD>n9   UPrise1+187ps 2625
fast_1p32V_m40C 1.2  1fF  1.413 M12 d-upi DNrise3+87ps  1.271   -0.077    -0.720  0.633   M11 d>n9    DNrise1+87ps  2216
fast_1p32V_m40C 1.2  1pF  1.581 M3 VDD-n5 UPrise1+134ps 1.344   -0.381    -0.482  0.815   M0 VDD>n9   UPrise1+146ps 2211
fast_1p32V_m40C 1.2  2pF  1.636 M3 VDD-n5 UPrise1+139ps 1.397   -0.436    -0.372  0.922   M0 VDD>n9   UPrise1+148ps 2214
fast_1p32V_m40C 1.2  3pF  1.659 M3 VDD-n5 UPrise1+139ps 1.434   -0.459    -0.303  0.947   M0 VDD>n9   UPrise1+147ps 2216
fast_1p32V_m40C 1.2  4pF  1.671 M3 VDD-n5 UPrise1+139ps 1.459   -0.471    -0.248  0.954   M0 VDD>n9   UPrise1+146ps 2217
fast_1p32V_m40C 1.32 1fF  1.558 M12 d-upi DNrise3+78ps  1.395   -0.082    -0.797  0.696   M11 d>n9    DNrise1+75ps  1939
fast_1p32V_m40C 1.32 1pF  1.740 M3 VDD-n5 UPrise1+114ps 1.476   -0.420    -0.537  0.895   M0 VDD>n9   UPrise1+124ps 1935
fast_1p32V_m40C 1.32 2pF  1.797 M3 VDD-n5 UPrise1+116ps 1.537   -0.477    -0.423  0.959   M0 VDD>n9   UPrise1+121ps 1938
fast_1p32V_m40C 1.32 3pF  1.814 M3 VDD-n5 UPrise1+115ps 1.578   -0.494    -0.348  0.966   M0 VDD>n9   UPrise1+120ps 1939
fast_1p32V_m40C 1.32 4pF  1.822 M3 VDD-n5 UPrise1+114ps 1.606   -0.502    -0.289  0.969   M0 VDD>n9   UPrise1+120ps 1940
=============== ==== ==== ===== ========= ============= ======= ========= ======= ======= =========== ============= =======

The peak bootstrap voltage is bound by M3, whose VDD terminal stays at VDD
while its body n5 dips, and the limit is 1.65 V between any two terminals of
a thin-oxide device (SG13G2 Process Specification, sections 2.1 to 2.3, VGS
at 125 C). At 1.32 V every load from 1 pF up is over the limit at every
corner, up to 1.797 V at the fast corner with 2 pF (n5 at -0.477 V) and
1.822 V with 4 pF. At 1.2 V the fast corner passes 1.65 V from 3 pF up.
From 1 pF up, the worst pair and the n5 trough come 114 to 246 ps after UP
first rises, and n9 peaks 111 to 299 ps after DN first falls. The waves of
the fast corner at 1.32 V and 2 pF, run again with the deck of run Q, show
why. At the trough UP has turned M8 on, which joins n9 (0.38 V) to Y while
Y is still at 0.10 V, and n9 takes n5 down to -0.478 V through Cb and the
tub's junction. M0's VDD source is then forward-biased against n9 by up to
0.969 V. At the peak DN has turned M7 on, which joins n5 to the high Y, and
n5 (0.70 V) lifts n9 to 1.539 V. n9 peaks at 1.606 V at most (fast corner,
1.32 V, 4 pF) and stays under the 1.65 V stretch row everywhere. n5 - n9
never forward-biases the tub's junction (at most -0.195 V). At 1 fF, where
n5 hardly dips, M12 binds at the end of a clear, and M11's inner node d
against n9 at the end of the power-up clear, an edge that follows the
clear's operating point rather than t_rest in the held state. The junction
currents behind these figures are not measured yet.

1.8 Bootstrap capacitance and the cut fault
-------------------------------------------

The fault driver_cap_cut (``tests/faults/driver_cap_cut.patch``) ties Cb's
gate to n5 in the schematic and the generator of a copy, which keeps LVS
clean. In run Q the clean driver gave 70.8 fF between n5 and n9 at the
typical corner and the faulted copy 44.7 fF, so the row driver_cboot in
``signoff/sg13dp.toml`` takes the half-way figure, 57.7 fF, as its minimum,
and the faults check fails the copy on it. This minimum follows the
starting widths and is to be set again once the driver is sized.

The boost alone would not have caught the fault. The driver bench on the
faulted copy (run Q-cut, ``signoff sim`` of the driver bench at commit
1aa70b3 with the patch applied) gave the figures below, beside those of the
clean driver in run Q. The tub's junction between n5 and n9 keeps most of
the dip with Cb cut.

=============== =============== ============= ============== ============
Corner          Boost, clean    Boost, cut    Cboot, clean   Cboot, cut
=============== =============== ============= ============== ============
typ_1p20V_25C   0.367           0.287         70.8           44.7
slow_1p08V_125C 0.320           0.257         71.9           47.2
fast_1p32V_m40C 0.420           0.323         69.8           42.4
=============== =============== ============= ============== ============

Every cut figure of the boost is over the 0.2 V row. The delays at the pin
moved by under 1 ps, and those at the far end of the bus line by under
1.5 ps.

1.9 Cross-checks
----------------

The benches are held against figures made another way by
``tests/test_benches.py`` on every test run. The results below are those of
runs made at commit 1aa70b3 with the test's own decks and code.

============================ =========================== ================= ================
Figure                       Second figure               Bench             Other
============================ =========================== ================= ================
tplh, typical, 1 pF          hand-written deck on the    207.5 ps          207.5 ps
                             extracted driver with the
                             isolbox inside it
tphl, typical, 1 pF          the same deck               199.9 ps          199.8 ps
boost, typical, 1 pF         the same deck               0.367 V           0.367 V
Cin UP, typical              the same deck, UP's charge  5.60 fF           5.62 fF
                             on its rising edge
Cboot, typical               Cb's oxide, 4 x 1 x 0.5 um  70.8 fF           66.6 fF
                             at 2.2404 nm (30.8 fF),
                             and the isolbox's area and
                             sidewall at 1.2 V (35.7 fF)
Cboot, clean minus cut       Cb's oxide                  24.7 fF           30.8 fF
stress finder                two kit devices whose       1.7 V, PMOS gate  the same
                             terminals are all driven,   against drain at
                             in ngspice                  3 ns, 0.3 V of
                                                         forward bias at
                                                         5 ns
============================ =========================== ================= ================

The test allows 2 ps on tplh and tphl, against the 7.6 ps that separate
them, 5 mV on the boost and 3 % on the input capacitance. It holds the clean
bootstrap capacitance within 0.9 to 1.2 of the hand figure and the share of
Cb within 0.7 to 1.05 of its oxide figure, because the channel charge lies
below the oxide and the pass devices' junctions and the wiring add a few fF.
The test cuts Cb by moving the gates of its four fingers to n5 in a copy of
the extracted netlist, which keeps the clean layout's wiring, so its cut
figure (46.1 fF) is not that of the faulted layout (44.7 fF). The far-end
line is not checked against a second figure.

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
At the starting widths t_rest is 5 ns (section 1.6), set from the restore
times of the driver and stress benches at every corner and load up to 4 pF
with a lumped load. The restore time on the resistive bus and at the least
strobe t_en is not measured yet.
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
set to the largest load at which the stress row was met, so that timing tools
refuse a heavier bus. The locked loads (1 fF, 1 pF and 2 pF) bind in the row
driver_stress. The 3 and 4 pF loads are run by the stretch row
driver_stress_heavy of ``signoff/sg13dp.toml``, and at the starting widths
both miss 1.65 V at 1.32 V (section 1.7).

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
