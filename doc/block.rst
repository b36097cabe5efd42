.. ------------------------------------------------------------------------
.. block.rst  routed block of sg13dp row cells and kit cells
.. ------------------------------------------------------------------------

===============
1. sg13dp_block
===============

sg13dp_block is the row-cell logic of the 8-bit slice, placed and routed by
OpenROAD through ORFS on the kit's ihp-sg13g2 platform, with sg13dp cells and
kit cells in the same rows. It adds three 8-bit operands and two carry inputs
like the slice and ends at the strobe gates, so UP and DN are its outputs and
it holds no drivers. The netlist is ``block/sg13dp_block.v``, and ORFS runs
it with ``block/config.mk`` and ``block/sg13dp_block.sdc``. ``make block``
writes the run into ``build/block/``, and signoff's routed check reads its
final database and GDS.

1.1 Ports
---------

The ports are those of the slice, with UP and DN in place of the bus.

========= ========= ======================================================
Port      Direction Description
========= ========= ======================================================
A[7:0]    input     first operand
B[7:0]    input     second operand
D[7:0]    input     third operand
KI        input     carry into the first adder row, k(0)
CI        input     carry into the carry chain, c(0)
EN        input     strobe
UP[7:0]   output    sum bit while EN is high, low while EN is low
DN[7:0]   output    sum bit while EN is high, high while EN is low
KO        output    k(8)
CO        output    c(8)
========= ========= ======================================================

While EN is high, A + B + D + KI + CI equals UP + 256 (KO + CO).

1.2 Cells of one bit
--------------------

Each bit holds one of each row cell, connected as in the slice and given
below. Runs F and H had kit cells in place of the cells not drawn then.

=============== ============================================ ==================
Cell            Inputs                                       Output
=============== ============================================ ==================
sg13dp_fa_1     A[i], B[i], D[i] (on CI)                     s(i), k(i+1)
sg13dp_xor2_1   s(i), k(i)                                   p(i)
sg13dp_gp_1     G1 = s(i), G2 = k(i), P = p(i), CI = c(i)    c(i+1)
sg13dp_xnor2_1  p(i), c(i)                                   SB(i)
sg13dp_updn_1   SB(i), EN                                    UP(i), DN(i)
=============== ============================================ ==================

Every input port has an sg13g2_buf_1 and every output port an sg13g2_buf_2.
The netlist holds 85 instances, 40 of them sg13dp cells (eight of each row
cell). Its net names differ from the port names in more than case (a_in,
not a), because the SPICE netlists that LVS compares fold case, and a net
a[0] beside a port A[0] failed LVS in a trial run.

1.3 Flow settings
-----------------

The ORFS settings that differ from the platform's are given below.

=============================== ===========================================================
Setting                         Value
=============================== ===========================================================
die                             96.0 um x 94.5 um
core                            (19.2, 18.9) to (76.8, 75.6) um, 120 sites x 15 rows
tracks, Metal1 to Metal5        pitch 0.48 um in x and 0.42 um in y, offset 0
global routing                  Metal2 to Metal5, layer adjustment 0.3
corners                         slow and fast, each with the sg13dp Liberty of that corner
hold slack margin               0.05 ns
fill cells                      sg13g2_fill_1, sg13g2_fill_2 (no decap cells)
port buffering                  off, because the netlist has its own buffers
virtual clock                   5.0 ns, 1.0 ns input and output delay
=============================== ===========================================================

The die and core corners lie on multiples of 0.48 um in x and 0.42 um in y,
so the pins of both libraries fall on the routing tracks. The platform's
power grid (TopMetal1 and TopMetal2 ring and straps) needs a core wider
than 53.6 um, which sets the core's size. ``block/keep_cells.tcl`` marks the
port buffers and the sg13dp cells dont_touch before global placement,
because the timing-driven placer otherwise removes all 45 port buffers. The
resizer may still add buffers and resize the other kit cells.

1.4 Results
-----------

The figures below are ORFS's own metrics of runs F, H and I of the CI budget
(commits 5b6bc3c, 32bbf28 and ac36c0a, each on a clean clone pinned to two
cores). Area, count, utilisation and slack are from ``6_report.json`` and
the wire length from ``5_2_route.json``. Fill cells are not counted. Run F
had the XOR2 alone, with kit cells standing in for the other row cells, and
run H had the XOR2, the XNOR2 and the full adder.

=============================== ============== ============== ==============
Figure                          Run I          Run H          Run F
=============================== ============== ============== ==============
instances                       85             112            141
sg13dp instances                40             24             24
standard-cell area              1,157.59 um2   1,224.72 um2   1,407.97 um2
core area                       3,265.92 um2   3,265.92 um2   3,265.92 um2
utilisation                     35.4 %         37.5 %         43.1 %
die area                        9,072 um2      9,072 um2      9,072 um2
wire length, detailed route     1,944 um       2,076 um       2,246 um
fill cells                      600            584            530
worst setup slack, slow corner  0.147 ns       0.048 ns       0.235 ns
worst hold slack                2.07 ns        2.08 ns        2.03 ns
=============================== ============== ============== ==============

In run I the 85 instances are exactly the netlist's, and the resizer added
and removed none. The area was also summed from the LEF outlines of the
cells (eight of each row cell, 99.79 um2 a bit, and 45 port buffers of
359.25 um2), which gives 1,157.59 um2 as ORFS does. The core holds 15 rows
of 57.6 um, 3,265.92 um2, and 1,157.59 / 3,265.92 is 35.4 %. The global
router's estimate of the wire length in the same run was 1,911 um, 1.7 %
under the detailed route's. The slowest path, from A[0] to DN[7] at the
slow corner, has 0.147 ns of slack at 5.0 ns.

1.5 Checks
----------

signoff's routed check passed in runs F, H and I: every row cell is used as
now drawn, the kit's DRC deck finds nothing in the GDS, and LVS matches
every device. The check leaves out the block's timing, antennas and density.
ORFS's own antenna check found no violating net after global and detailed
routing in runs F, H and I, and its timing is the flow's (section 1.4). The
block has no metal fill and is not a finished tile.

``tests/test_block.py`` simulates both the written netlist and the routed
one (``6_final.v``) with Icarus Verilog against the sum of section 1.1 over
2,005 vectors, five fixed ones and 2,000 from seed 1, with EN low in one of
eight. The kit's cell models are simulated without their specify blocks,
because Icarus refuses their ifnone edge paths, so the bench checks function
only. Two planted netlist faults (a carry taken from the wrong bit, and a
strobe gate that ignores EN) must give errors, and a missing netlist, one
that does not compile and a garbled summary must fail.
