.. ------------------------------------------------------------------------
.. conventions.rst  physical conventions of sg13dp row cells
.. ------------------------------------------------------------------------

=====================
1. Row cell framework
=====================

Every sg13dp row cell uses the numbers below. They equal the kit's own
``sg13g2_stdcell`` cells, so sg13dp cells abut kit cells in one row and
OpenROAD places both on the kit's CoreSite. Rule names are those of the SG13G2
Layout Rules, Rev. 0.4. The generators take every value from
``sg13dp/tech.py``.

1.1 Outline and supplies
------------------------

The cell outline and the supply rails are fixed as follows.

===================== ============================================ ==========================================
Item                  Value                                        Source
===================== ============================================ ==========================================
Site                  CoreSite, 0.48 um x 3.78 um                  kit site in ``sg13g2_stdcell.lef``
Cell width            whole number of sites                        CoreSite
Outline               prBoundary (189/4), (0, 0) to (width, 3.78)  kit cells
Rail layer and width  Metal1, 0.44 um, centred on y = 0 and 3.78   kit cells
VSS rail              Metal1, y = -0.22 to 0.22 um, full width     kit cells
VDD rail              Metal1, y = 3.56 to 4.00 um, full width      kit cells
Substrate tap         Activ y = -0.15 to 0.15 um, full width,      pSD.c1 (0.03 um)
                      pSD y = -0.18 to 0.18 um
NWell tap             Activ y = 3.63 to 3.93 um, full width, N+    NW.e (0.24 um to the NWell top at 4.17 um)
Tap contacts          one per site, at x = 0.24 + 0.48 k um        abutting cells repeat the pattern
===================== ============================================ ==========================================

Both taps are drawn in every cell, so no tap cell is needed in a row of
sg13dp cells.

1.2 Wells and implants
----------------------

The well and implant edges below are the same in every cell, so neighbouring
cells merge them.

=================== ======================================= ============================================
Item                Value                                   Source
=================== ======================================= ============================================
NWell               y = 1.75 to 4.17 um, x = -0.24 um to    NW.c, NW.d, NW.e
                    width + 0.24 um
PMOS pSD            y = 1.75 to 3.60 um, x = -0.07 um to    pSD.d1 (0.03 um to the NWell tap at 3.63 um)
                    width + 0.07 um
PMOS Activ          y = 2.06 um or higher                   NW.c (0.31 um inside the NWell)
PMOS Activ          y = 3.30 um or lower                    pSD.i (0.30 um of pSD past the gate)
NMOS Activ          y = 0.48 um or higher                   pSD.j (0.30 um from the tap pSD at 0.18 um)
NMOS Activ          y = 1.44 um or lower                    NW.d (0.31 um outside the NWell)
nSD                 not drawn                               N+ Activ is Activ outside pSD (Layout Rules, section 4.2)
=================== ======================================= ============================================

1.3 Routing tracks and pins
---------------------------

Metal1 tracks run horizontally at a 0.42 um pitch from y = 0, and Metal2
tracks run vertically at a 0.48 um pitch from x = 0. Signal Metal1 stays clear
of tracks 1 and 8 (y = 0.42 and 3.36 um), because a 0.16 um wire there would
lie 0.12 um from a rail edge, under M1.b (0.18 um) and M1.e (0.22 um). Tracks
2 to 7 (y = 0.84 to 2.94 um) carry signals.

Pins are Metal1 only. Each pin shape must hold a Via1 landing on at least two
Metal2 tracks without any other Metal1. A landing is 0.29 um x 0.21 um, the
Via1 of 0.19 um (V1.a) with V1.c1 (0.05 um) on one pair of sides and V1.c
(0.01 um) on the other, so a horizontal pin bar is at least 0.21 um tall and
reaches 0.145 um past both track centres. ``sg13dp/conventions.py`` checks both
rules on every drawn cell in the unit tests, since signoff does not.

Each port has a pin shape on 8/2 covering all of its net's Metal1 and one
text on 8/25 in the top cell.

1.4 Devices
-----------

Gates are straight and vertical and are not tied to the Metal2 grid. Their
spacing is set by the rules in the table below.

===================================== ========== ==================================
Item                                  Value      Source
===================================== ========== ==================================
Gate pitch across a contacted strip   0.51 um    Gat.a + 2 x Cnt.f + Cnt.a
Gate pitch across a plain strip       0.31 um    Gat.a + Gat.b
Contacted end strip                   0.34 um    Cnt.f + Cnt.a + Cnt.c
Plain end strip                       0.23 um    Act.c
Gate contact to Activ                 0.14 um    Cnt.e
Finger width                          0.15 um    Act.a, 0.30 um with a contacted strip
===================================== ========== ==================================

1.5 Slice
---------

The slice is not drawn yet. It is planned as bits of two rows each, VSS at
the bottom and top edge of a bit and VDD in its middle, so the bit pitch is
7.56 um and the slice is 60.48 um tall. Carries and EN run vertically on
Metal2, and each bus output leaves the right edge on Metal3 at the middle of
its bit.
