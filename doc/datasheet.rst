.. ------------------------------------------------------------------------
.. datasheet.rst  sg13dp cell datasheet
.. ------------------------------------------------------------------------

=================
1. sg13dp_xor2_1
=================

sg13dp_xor2_1 is a two-input exclusive OR of drive strength 1, 8 sites wide
(3.84 um x 3.78 um, 14.5152 um2), the same footprint as the kit's
sg13g2_xor2_1. signoff gives the same area (figure sg13dp_xor2_1.area_um2 in
runs A to C of the CI budget). Timing, energy and leakage follow with the
characteriser.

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
