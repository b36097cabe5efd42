.. ------------------------------------------------------------------------
.. cells.rst  circuits and layouts of the sg13dp row cells
.. ------------------------------------------------------------------------

=================
1. sg13dp_xor2_1
=================

sg13dp_xor2_1 is a two-input exclusive OR of drive strength 1, 8 sites wide
(3.84 um x 3.78 um, 14.5152 um2), the same footprint as the kit's
sg13g2_xor2_1. signoff gives the same area (figure sg13dp_xor2_1.area_um2 in
runs A to C of the CI budget).

1.1 Ports
---------

The ports are listed in the order of the schematic and the LEF.

==== ========= =====================================================
Port Direction Description
==== ========= =====================================================
A    input     data input
B    input     data input
X    output    X = A ^ B
VDD  supply    1.2 V rail, Metal1 at the cell's top edge
VSS  ground    0 V rail, Metal1 at the cell's bottom edge
==== ========= =====================================================

1.2 Circuit
-----------

A NOR2 makes n1 = !(A | B), and an AOI21 gives X = !(A B | n1). In the
AOI21's pull-up the n1 device sits at the VDD side, with A and B in parallel
between it and X, so every gate column carries one NMOS and one PMOS on a
straight gate and both diffusions run unbroken. All NMOS are 0.75 um wide and
all PMOS 1.01 um, with L = 0.13 um (sg13_lv devices). The devices are listed below.

====== ====== ==== ====== ======== ==========
Device Gate   Type Drain  Source   W (um)
====== ====== ==== ====== ======== ==========
MN3    A      n    n1     VSS      0.75
MN4    B      n    n1     VSS      0.75
MN0    B      n    k      VSS      0.75
MN1    A      n    X      k        0.75
MN2    n1     n    X      VSS      0.75
MP3    A      p    m      VDD      1.01
MP4    B      p    n1     m        1.01
MP2    n1     p    p      VDD      1.01
MP0    B      p    X      p        1.01
MP1    A      p    X      p        1.01
====== ====== ==== ====== ======== ==========

1.3 Layout
----------

The gate columns from left to right carry B, A, n1, A and B. The diffusion
strips read as follows.

===== =========================================================
Row   Strips, left to right
===== =========================================================
NMOS  VSS, k, X, VSS, n1, VSS
PMOS  p, X, p, VDD, m, n1
===== =========================================================

A is joined on a Metal1 bar at y = 1.84 um, which is also its pin. B's outer
gates are joined by a GatPoly bridge above the PMOS, and its pin is a Metal1
bar at y = 1.45 um on the left. X's pin joins the NMOS and PMOS X strips on
the same lower lane, and the two p strips meet on Metal1 above the X strip.
Each pin takes a Via1 on two Metal2 tracks: A at x = 1.92 and 2.40 um, B at
0.48 and 0.96 um, X at 1.44 and 1.92 um.

1.4 Timing and power
--------------------

The Liberty of sg13dp_xor2_1 holds one timing group and one internal_power
group for each input and sense, with the other input in its ``when``
(``!B`` and ``B`` for A, ``!A`` and ``A`` for B). Its figures beside those of
sg13g2_xor2_1 are in section 2 of the kit comparison.

=================
2. sg13dp_xnor2_1
=================

sg13dp_xnor2_1 is a two-input exclusive NOR of drive strength 1, 8 sites
wide (3.84 um x 3.78 um, 14.5152 um2). It is the dual of sg13dp_xor2_1: a
NAND2 makes n1 = !(A B), and an OAI21 gives X = !((A | B) n1). All NMOS are
0.75 um wide and all PMOS 1.01 um, with L = 0.13 um (sg13_lv devices).

2.1 Ports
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

2.2 Circuit and layout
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

2.3 Timing and power
--------------------

The XNOR2 is set beside sg13g2_xnor2_1 in section 3 of the kit comparison,
from the Liberty of runs H and I of the CI budget, which give the same
figures. At the typical corner, with a 96.6 ps input slew and a 64.8 fF
load, its delay from A is 476 ps rising and 350 ps falling, against 458 ps
and 374 ps for the kit's cell. Its leakage is 179 pW against 195 pW, and its
internal energy is about 8 % higher.

==============
3. sg13dp_fa_1
==============

sg13dp_fa_1 is the 28-transistor mirror full adder of drive strength 1,
18 sites wide (8.64 um x 3.78 um, 32.6592 um2), with S = A ^ B ^ CI and
CO = A B + CI (A + B). The kit has no full adder, so it is compared with
sg13g2_xor2_1 x 2, sg13g2_and2_1 and sg13g2_a21o_1 in the kit comparison.

3.1 Ports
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

3.2 Circuit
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

3.3 Layout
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

3.4 Carry path
--------------

CI is the ripple input of the slice, so the carry path is laid out for the
least capacitance on CI. In each series stack that CI drives, its device
sits at the output node (cob in the carry stage, sb in the sum stage), so
the inner nodes of the stack have settled before CI moves and CI does not
charge them. CI drives one gate column in the carry stage and two in the
sum stage, all at the widths of section 3.2. The two sum-stage CI columns
are joined by a GatPoly bridge above the sum PMOS, which is lowered to make
room for it, and the carry's CI column reaches them on one Metal1 lane
across the diffusion break. The cob lane is kept two lanes away from CI, so
that the carry stage's output does not couple back into its input. The
figures below were measured on the layout of commit 32bbf28 (run H), whose
geometry is unchanged since (Metal1 as the centreline length of drawn wire,
GatPoly outside Activ as its area over 0.13 um). The wiring capacitance is
the sum of every capacitor on the net in the netlist that ``signoff
extract`` writes from that layout, coupling included.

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

3.5 Timing and power
--------------------

The full adder is set beside the kit composition in section 4 of the kit
comparison, from the Liberty of runs H and I of the CI budget, which give
the same figures. The figures below are those of the typical corner at a
96.6 ps input slew and a 64.8 fF load, in ps, with the composition's slowest
path between the same pins.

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
the widest that the layout leaves room for (section 3.2), against 0.74 um
in the kit's sg13g2_a21o_1 netlist. From A, whose
composition path passes through two kit cells, CO is faster on both edges
and S is faster rising but slower falling.

==============
4. sg13dp_gp_1
==============

sg13dp_gp_1 is the carry cell of the slice, CO = G1 G2 + P CI, of drive
strength 1 and 8 sites wide (3.84 um x 3.78 um, 14.5152 um2). CI is the
ripple input of the slice's carry chain, in which each bit's CO drives the
next bit's CI, so the cell is laid out for the least CI-to-CO delay and the
least CI capacitance. An AOI22 makes con = !(G1 G2 + P CI) and an inverter
drives CO.

4.1 Ports
---------

The ports are listed in the order of the schematic and the LEF.

==== ========= =====================================================
Port Direction Description
==== ========= =====================================================
G1   input     generate operand (the adder row's sum bit)
G2   input     generate operand (the adder row's carry)
P    input     propagate
CI   input     carry in, from the previous bit's CO
CO   output    CO = G1 G2 + P CI
VDD  supply    1.2 V rail, Metal1 at the cell's top edge
VSS  ground    0 V rail, Metal1 at the cell's bottom edge
==== ========= =====================================================

4.2 Circuit and layout
----------------------

The devices are listed below (L = 0.13 um, sg13_lv devices).

====== ====== ==== ====== ======== ==========
Device Gate   Type Drain  Source   W (um)
====== ====== ==== ====== ======== ==========
MN0    G1     n    a      VSS      0.40
MN1    G2     n    con    a        0.40
MN2    CI     n    con    b        0.50
MN3    P      n    b      VSS      0.74
MP0    G1     p    m      VDD      1.00
MP1    G2     p    m      VDD      1.00
MP2    CI     p    con    m        0.70
MP3    P      p    con    m        0.50
MN4    con    n    CO     VSS      0.60
MP4    con    p    CO     VDD      0.90
====== ====== ==== ====== ======== ==========

The gate columns run G1, G2, CI, P and con from left to right. Every gate
column is its own mos_stack, so each device takes its own width, and the
stacks of one diffusion share their common strip. A wider stack stops
0.07 um short of a narrower gate (Gat.d). The PMOS diffusion is broken
before the inverter.

4.3 Carry path
--------------

The CI device sits at con in both networks, so P and the G1 and G2 PMOS
have set the inner nodes b and m before CI moves, and CI does not charge
them. CI's own devices are 0.50 um (NMOS) and 0.70 um (PMOS), while the P
NMOS in series with it is 0.74 um and the G1 and G2 PMOS are 1.00 um. The
G1 and G2 NMOS and the P PMOS, whose drains load con, are kept at 0.40 um
and 0.50 um. The NMOS con strip lies left of the CI gate and the PMOS con
strip right of it, so con crosses CI once, on a jog along the bottom of the
NMOS, and rises beside the CI gate to the PMOS. The CI pin is one bar on
the lowest lane, and only the G1 and G2 wiring, which is static while the
carry ripples, runs on the lanes above it.

The CI widths were chosen in a sweep during layout, on chains of four
extracted cells at the typical corner with G1 = G2 = 0 and P = 1 (its decks
are not kept in the repository). The stage delay fell by 7 to 10 ps for each
fF of CI capacitance, with no clear knee, and the widths taken are the
smallest whose stage delay was within 5 % of the fastest tried. The input
figures of the layout of commit ac36c0a (run I) are given below. Metal1 is
the centreline length of drawn wire, GatPoly is its area outside Activ over
0.13 um, and the wiring capacitance is the sum of every capacitor on the
net in the netlist that ``signoff extract`` writes from that layout.

===== ================= =============== ===================== ==============
Input Gate area (W L)   Metal1 wire     GatPoly outside Activ Wiring C
===== ================= =============== ===================== ==============
CI    0.156 um2         0.80 um         2.49 um               0.52 fF
G1    0.182 um2         0.77 um         2.17 um               0.57 fF
G2    0.182 um2         0.88 um         2.17 um               0.66 fF
P     0.161 um2         0.87 um         2.45 um               0.61 fF
===== ================= =============== ===================== ==============

The largest parts of CI's wiring capacitance are 0.11 fF to VSS, 0.11 fF to
con and 0.08 fF to G2, whose gate runs under the CI bar.

4.4 Timing and power
--------------------

The carry cell is set beside sg13g2_a22oi_1 with sg13g2_inv_1 in section 5
of the kit comparison, from the Liberty of run I of the CI budget. The
CI-to-CO figures of the typical corner at a 96.6 ps input slew are given
below, in ps.

========= ============ ============ ============ ============
Load (fF) sg13dp rise  kit rise     sg13dp fall  kit fall
========= ============ ============ ============ ============
1         96.7         101.7        113.7        125.9
64.8      322.0        294.1        303.7        292.7
300       1124.6       944.2        950.3        811.5
========= ============ ============ ============ ============

The cell is faster than the kit pair at light loads, where the carry chain
works (a CI pin and the XNOR2's input in the next bit), and slower at heavy
ones, because its output inverter (0.60 um and 0.90 um) is smaller than
sg13g2_inv_1. It takes 14.52 um2 against 16.29 um2 and leaks 134.5 pW
against 201.9 pW.

================
5. sg13dp_updn_1
================

sg13dp_updn_1 is the strobe gate of the slice, 13 sites wide (6.24 um x
3.78 um, 23.5872 um2). It gives UP = !SB EN and DN = !(SB EN) to the bus
driver of its bit and makes EN's complement inside, so that one EN net
launches both set and clear. An inverter makes enb = !EN, a NOR2 gives
UP = !(SB | enb) and a NAND2 gives DN = !(SB EN).

5.1 Ports
---------

The ports are listed in the order of the schematic and the LEF.

==== ========= =====================================================
Port Direction Description
==== ========= =====================================================
SB   input     complement of the sum bit, steady while EN is high
EN   input     strobe
UP   output    UP = !SB EN, to the driver's UP pin
DN   output    DN = !(SB EN), to the driver's DN pin
VDD  supply    1.2 V rail, Metal1 at the cell's top edge
VSS  ground    0 V rail, Metal1 at the cell's bottom edge
==== ========= =====================================================

5.2 Circuit and sizing
----------------------

The devices are listed below (L = 0.13 um, sg13_lv devices, W the total
width over the fingers).

====== ====== ==== ====== ======== ========== =======
Device Gate   Type Drain  Source   W (um)     Fingers
====== ====== ==== ====== ======== ========== =======
MN0    EN     n    enb    VSS      1.50       2
MP0    EN     p    enb    VDD      1.25       2
MN1    SB     n    UP     VSS      1.00       2
MN2    enb    n    UP     VSS      1.00       2
MP1    SB     p    x1     VDD      1.00       1
MP2    enb    p    UP     x1       1.00       1
MP3    SB     p    x2     VDD      1.00       1
MP4    enb    p    UP     x2       1.00       1
MN3    EN     n    DN     y        0.61       1
MN4    SB     n    y      VSS      0.61       1
MP5    SB     p    DN     VDD      0.63       1
MP6    EN     p    DN     VDD      0.63       1
====== ====== ==== ====== ======== ========== =======

An output that follows EN needs two stages from EN and one that inverts it
needs one, so UP passes the inverter and the NOR2 while DN passes the NAND2
alone, and the two are balanced by sizing rather than by a delay element.
The NOR2's pull-up is two chains of 1.00 um PMOS, the inverter has more
NMOS than PMOS so that enb falls early on a rising EN, and the NAND2 is
kept small so that DN follows UP on both edges. In both series stacks the
strobe device sits at the output (enb in the NOR2 pull-up, EN in the NAND2
pull-down), because SB has settled before EN moves and the inner nodes are
then already charged. The NAND2's widths were set in 0.01 um steps on the
netlist that ``signoff extract`` writes, with 10 fF on each output,
standing in for the driver's input pin, and a 100 ps EN ramp.

5.3 Balance of UP and DN
------------------------

The spread is EN rising to UP rising (SB = 0) less EN rising to DN falling
(SB = 1), both at 50 % of VDD, with 10 fF on each output and a 100 ps EN
ramp (0.06 ns from 20 to 80 %). It is the strobe gate's share of the
slice's bit-to-bit skew, 3 ps at the typical corner and 5 ps at the slow
corner (the 25 ps slow budget split as the typical one). The figures below
are from the strobe gate's cross-check deck (``tests/cases/updn_crosscheck.sp``)
on the extracted netlist in run I of the CI budget, in ps.

=================== ========= ========= ======= ========= ========= =======
Corner              EN rise   EN rise   Spread  EN fall   EN fall   Spread
                    to UP     to DN             to UP     to DN
=================== ========= ========= ======= ========= ========= =======
typ_1p20V_25C       88.5      88.0      +0.5    87.5      88.0      -0.5
slow_1p08V_125C     130.1     131.9     -1.8    126.5     124.9     +1.6
=================== ========= ========= ======= ========= ========= =======

With the driver's own pins as the load instead of 10 fF, the spread is
larger than these shares at both corners.

The balance holds for the EN slew and the load it was set at, because the
one-stage path waits on the EN ramp longer than the inverter does. At the
kit's grid point of 0.0966 ns and 23.4 fF, in the same run, UP rises
141.7 ps and DN falls 170.2 ps after EN, a spread of -28.5 ps. The slice
must therefore hold EN's slew at each bit near 0.06 ns and load UP and DN
with the driver's pins alone.

5.4 Timing and power
--------------------

The strobe gate is set beside sg13g2_inv_1, sg13g2_nor2_2 and
sg13g2_nand2_2 in section 6 of the kit comparison, from the Liberty of run I
of the CI budget. At the typical corner, a 96.6 ps input slew and 1 fF, EN
rising gives UP after 67.4 ps against the kit's 93.9 ps and DN after
49.2 ps against 57.4 ps. The NAND2 is small on purpose, so DN is slow into
heavy loads (378.5 ps falling at 64.8 fF against 208.9 ps), and the cell is
meant to drive the bus driver's input pins alone. It takes 23.59 um2
against 27.22 um2 and leaks 252.0 pW against 389.5 pW.
