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
width. The junction currents are measured by the driver's benches. The tub's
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

The driver's delay, mismatch, input capacitance, boost, bootstrap
capacitance and stress rows wait for its benches and stand on
``signoff/pending``.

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
refuse a heavier bus.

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
decks for the driver. A deck test checks the line in each of them.
