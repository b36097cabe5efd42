.. ------------------------------------------------------------------------
.. cells.rst  circuits and layouts of the sg13dp row cells
.. ------------------------------------------------------------------------

=================
1. sg13dp_xnor2_1
=================

sg13dp_xnor2_1 is a two-input exclusive NOR of drive strength 1, 8 sites
wide (3.84 um x 3.78 um, 14.5152 um2). It is the dual of sg13dp_xor2_1: a
NAND2 makes n1 = !(A B), and an OAI21 gives X = !((A | B) n1). All NMOS are
0.75 um wide and all PMOS 1.01 um, with L = 0.13 um (sg13_lv devices).

1.1 Ports
---------

The ports are listed in the order of the schematic and the LEF.

==== ========= =====================================================
Port Direction Description
==== ========= =====================================================
A    input     data input
B    input     data input
X    output    X = !(A ^ B)
VDD  supply    1.2 V rail, Metal1 at the cell's top edge
VSS  ground    0 V rail, Metal1 at the cell's bottom edge
==== ========= =====================================================

1.2 Circuit and layout
----------------------

The devices are listed below. In the OAI21's pull-down the n1 device sits
at the VSS side, with A and B in parallel between it and X.

====== ====== ==== ====== ======== ==========
Device Gate   Type Drain  Source   W (um)
====== ====== ==== ====== ======== ==========
MN0    B      n    X      p        0.75
MN1    A      n    X      p        0.75
MN2    n1     n    p      VSS      0.75
MN3    B      n    n1     m        0.75
MN4    A      n    m      VSS      0.75
MP0    B      p    k      VDD      1.01
MP1    A      p    X      k        1.01
MP2    n1     p    X      VDD      1.01
MP3    A      p    n1     VDD      1.01
MP4    B      p    n1     VDD      1.01
====== ====== ==== ====== ======== ==========

The gate columns are, left to right, B, A, n1, A and B, with one NMOS and
one PMOS on each straight gate, as in the XOR2. Both diffusions run
unbroken.

===== =========================================================
Row   Strips, left to right
===== =========================================================
NMOS  p, X, p, VSS, m, n1
PMOS  VDD, k, X, VDD, n1, VDD
===== =========================================================

The two p strips meet on a Metal1 bar along the bottom of the NMOS
(y = 0.50 to 0.66 um), just above Metal1 track 1. The X strip between them
has a single contact lifted clear of the bar, which mos_stack draws with its
``contact_lift`` parameter. B joins its outer gates with a GatPoly bridge
above the PMOS. The pins of A and B lie on the lower lane and X shares the
upper lane with n1.

1.3 Timing and power
--------------------

The XNOR2 is set beside sg13g2_xnor2_1 in section 3 of the kit comparison,
from the Liberty of run H of the CI budget. At the typical corner, with a
96.6 ps input slew and a 64.8 fF load, its delay from A is 476 ps rising and
350 ps falling, against 458 ps and 374 ps for the kit's cell. Its leakage is
179 pW against 195 pW, and its internal energy is about 8 % higher.

==============
2. sg13dp_fa_1
==============

sg13dp_fa_1 is the 28-transistor mirror full adder of drive strength 1,
18 sites wide (8.64 um x 3.78 um, 32.6592 um2), with S = A ^ B ^ CI and
CO = A B + CI (A + B). The kit has no full adder, so it is compared with
sg13g2_xor2_1 x 2, sg13g2_and2_1 and sg13g2_a21o_1 in the kit comparison.

2.1 Ports
---------

The ports are listed in the order of the schematic and the LEF.

==== ========= =====================================================
Port Direction Description
==== ========= =====================================================
A    input     operand
B    input     operand
CI   input     carry in, the ripple input of the slice
CO   output    CO = A B + CI (A + B)
S    output    S = A ^ B ^ CI
VDD  supply    1.2 V rail, Metal1 at the cell's top edge
VSS  ground    0 V rail, Metal1 at the cell's bottom edge
==== ========= =====================================================

2.2 Circuit
-----------

The carry stage makes cob = !CO and the sum stage sb = !S, each with the
same network in its pull-up and its pull-down, and an inverter drives each
output. The stages and their devices are given below (L = 0.13 um,
sg13_lv devices).

============== ======================================================== ======== ========
Stage          Network from cob or sb to the rail                       NMOS W   PMOS W
============== ======================================================== ======== ========
carry          A then B in series; CI in series with A parallel B       0.55 um  0.70 um
sum            CI, B and A in series; cob in series with A, B and CI    0.30 um  0.30 um
               in parallel
inverters      CO = !cob, S = !sb                                       0.55 um  1.00 um
============== ======================================================== ======== ========

The sum stage is at the smallest width that takes a contact (0.30 um of
Activ), because it drives only the S inverter. The carry PMOS is 0.70 um,
the widest that leaves the CI gate room for its contact in its lane. The
output inverters are 0.55 um and 1.00 um, because wider devices leave no
room for the two gate contacts on either side of the output pin bar.

2.3 Layout
----------

The gate columns run left to right as below, with one diffusion break after
the carry stage and one NMOS and one PMOS on each straight gate.

===== =====================================================================
Part  Gate columns
===== =====================================================================
carry cob (CO inverter), B, A, CI, A, B
sum   CI, A, B, cob, CI, B, A, sb (S inverter)
===== =====================================================================

Every strip contact sits at the rail side of its finger, which leaves six
Metal1 lanes between the diffusions. The cob and sb columns stop on the
outer lanes and turn towards the inverter gate that each drives, while A,
B and CI pass between them on the middle lanes.

2.4 Carry path
--------------

CI is the ripple input of the slice, so the carry path is laid out for the
least capacitance on CI. In each series stack that CI drives, its device
sits at the output node (cob in the carry stage, sb in the sum stage), so
the inner nodes of the stack have settled before CI moves and CI does not
charge them. CI drives one gate column in the carry stage and two in the
sum stage, all at the widths of section 2.2. The two sum-stage CI columns
are joined by a GatPoly bridge above the sum PMOS, which is lowered to make
room for it, and the carry's CI column reaches them on one Metal1 lane
across the diffusion break. The cob lane is kept two lanes away from CI, so
that the carry stage's output does not couple back into its input. The
figures below were measured on the drawn layout (Metal1 as the centreline
length of drawn wire, GatPoly outside Activ as its area over 0.13 um). The
wiring capacitance is the sum of every capacitor on the net in the netlist
that ``signoff extract`` writes, coupling included.

===== ================= =============== ===================== ==============
Input Gate area (W L)   Metal1 wire     GatPoly outside Activ Wiring C
===== ================= =============== ===================== ==============
CI    0.3185 um2        2.9 um          9.3 um                2.6 fF
A     0.481 um2         7.3 um          8.6 um                3.9 fF
B     0.481 um2         5.8 um          8.6 um                3.7 fF
===== ================= =============== ===================== ==============

CI's lane runs beside B and a jumper of the carry stage for about 2 um,
because the carry channel holds six lanes at the least pitch there. The
CI pin is the bar at the sum stage's series CI column. The lane to the
carry's CI column joins it only through GatPoly, so the LEF shows that lane
as an obstruction.

2.5 Timing and power
--------------------

The full adder is set beside the kit composition in section 4 of the kit
comparison, from the Liberty of run H of the CI budget. The figures below
are those of the typical corner at a 96.6 ps input slew and a 64.8 fF load,
in ps, with the composition's slowest path between the same pins.

=========== ============ ============ ============ ============
Arc         sg13dp rise  kit rise     sg13dp fall  kit fall
=========== ============ ============ ============ ============
CI to CO    335.7        304.8        394.5        291.1
A to CO     352.3        467.3        411.5        418.0
CI to S     461.8        475.0        559.9        346.4
A to S      481.6        645.0        555.4        511.9
=========== ============ ============ ============ ============

The cell takes 32.66 um2 against the composition's 50.80 um2 and leaks
248 pW against 666 pW. Its carry output is 10 % slower rising and 36 %
slower falling from CI than the composition's sg13g2_a21o_1. Both paths
pass a complex gate and an inverter. The CO inverter's NMOS is 0.55 um,
the widest that the layout leaves room for (section 2.2), against 0.74 um
in the kit's sg13g2_a21o_1 netlist. From A, whose
composition path passes through two kit cells, CO is faster on both edges
and S is faster rising but slower falling.
