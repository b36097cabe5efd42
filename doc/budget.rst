.. ------------------------------------------------------------------------
.. budget.rst  CI time budget and measured runs
.. ------------------------------------------------------------------------

=============
1. CI budget
=============

CI runs ``.ci/run`` on a clean clone and must end within 60 minutes on a
2-core machine. The budget is kept in CPU-minutes, and each landing that
adds a step measures CI on all cores and pinned to two (``taskset -c 0,1``).

1.1 Plan
--------

The planned split of a full first-release CI run is given below.

================================================ ============== ==============
Step                                             CPU-minutes    Wall, 2 cores
================================================ ============== ==============
install (apt, venvs for klayout-pex and tests)   4              4 min
layout, LEF, Verilog                             1              1 min
extraction (signoff extract, klayout-pex)        3              2 min
characterisation, about 2,400 runs, 3 corners    24             12 min
routed block                                     6              4 min
signoff run, whole, with benches and two faults  60             30 min
unit tests                                       2              2 min
total                                            100            55 min
================================================ ============== ==============

1.2 Measured runs
-----------------

The runs below are whole ``.ci/run`` calls on a fresh clone of main with an
empty HOME, on the 8-core development machine on 2026-12-19 and 20. Runs
A to F built sg13dp_xor2_1 alone, run H built sg13dp_xnor2_1 and
sg13dp_fa_1 as well, run I all five row cells, and runs J, K and N the five
row cells and the J-driver, drawn but without Liberty or benches, run
R2 the same with the driver's benches, and runs U and V the driver as
sized. Runs N and R2 have the characteriser
of section 1.3. Runs A to C came before the characteriser,
so the liberty and arcs checks ended at once. Runs A and B had no
``../shared/lock`` beside the clone, so their lock check had nothing to
compare. Runs C to N had a copy of it, as CI has, and ran with CI=true and no
standard input.

==== ==================== ========= ============ ================ ==============
Run  Commit               Cores     CI wall      signoff run      pytest
==== ==================== ========= ============ ================ ==============
A    23e915a              8         21.3 s       8.3 s            52 tests, 0.3 s
B    d255321              2 (0, 1)  37.7 s       23.8 s           52 tests, 0.4 s
C    c5df3ef              2 (0, 1)  43 s         27.7 s           58 tests, 0.5 s
D    e196e07              2 (0, 1)  173 s        38.7 s           164 tests, 7.1 s
E    e196e07              8         82 s         15.0 s           164 tests, 6.6 s
F    5b6bc3c              2 (0, 1)  322 s        66.2 s           177 tests, 10.1 s
H    32bbf28              2 (0, 1)  1,274 s      93.6 s           245 tests, 30.7 s
I    ac36c0a              2 (0, 1)  1,522 s      119.5 s          295 tests, 58.0 s
J    aeb375c              2 (0, 1)  1,183 s      178.9 s          333 tests, 51.2 s
K    18c8b7e              2 (0, 1)  994 s        152.1 s          346 tests, 58.2 s
N    6657732              2 (0, 1)  880 s        157.6 s          1,527 tests, 256.9 s
R2   db0de0b              2 (0, 1)  1,184 s      455.6 s          1,585 tests, 317.8 s
U    0f966fb              8         818 s        335.5 s          1,617 tests, 230.9 s
V    8ddbc94              2 (0, 1)  1,955 s      1,088.3 s        1,617 tests, 412.0 s
==== ==================== ========= ============ ================ ==============

In run B the signoff run spent 20 s in DRC, 21 s in the logic check and 23 s
in abutment, which run side by side. LVS, extraction and the LEF check took
about 1 s each. The rest of CI is the venv install (about 10 s) and the
layout and LEF build (under 2 s). In run D the characteriser took 105 s of
the 173 s, and the arcs check, which simulates the Liberty again, 37 s of the
signoff run. In run E the characteriser took 36 s of wall time for 211 CPU-s.
Run F added the routed block. Its ORFS flow took 104 s of the 322 s, the
characteriser 117 s, and signoff's routed check 49 s, side by side with the
other checks. Run H added the XNOR2 and the full adder. Its characteriser
took 1,030 s of the 1,274 s, the block flow 88 s and the arcs check, the
longest of the signoff run, 92 s. One of its 245 tests is a listed miss that
is expected to fail: the energy of the full adder's A edge under B = 0 and
CI = 1, which lies 9 % below the figure of its Liberty group. Run I added
the carry cell and the strobe gate. Its characteriser took 1,224 s of the
1,522 s, the block flow 87 s and the arcs check 118 s. Five of its 295 tests
are listed misses that are expected to fail: the full adder's energy case
above, and four cases in which a rising and a falling delay lie within 5 %
of each other at the cross-check's first grid point, so that a swapped edge
cannot be told apart there (the carry cell's CI to CO and the strobe gate's
EN to DN). Each is checked again at a second point, where it passes.

Runs J and K added the J-driver. Its layout, LEF, extraction and untimed
Verilog take a few seconds of the build, and it adds no characterisation.
In run K the signoff run took 152 s: the logic check, which now simulates
the driver at three corners, 105 s, the arcs check 97 s, and the fault copy
of driver_updn_swapped 46 s, side by side. The test that runs signoff's DRC
on three stacked drivers between row cells adds about 10 s to pytest. The
characteriser ran the same 4,137 transients in runs I, J and K, for 1,224 s,
866 s and 703 s of wall time (1,560 and 1,399 CPU-s in J and K). The spread
comes from other work that shared the machine during runs I and J, so run K
is the figure for the budget. The same five listed misses fail as expected
in J and K.

Run N has the new characteriser of section 1.3. Its characterisation took
380 s of wall time and 723 CPU-s of ngspice time, the block flow 62 s and
the signoff run 158 s, with every check passing but the specification rows
of the driver and the slice, which are on the open list. pytest took 257 s,
of which the new cross-checks take most: the off-grid cross-check runs 60
ngspice decks and the full adder's cross-check 15 runs with the other
output at five loads. Seventeen of its cases are listed misses that fail as
expected.

Run R2 adds the driver's benches and the fault copy of driver_cap_cut. It ran
on a clone with no ``../shared`` beside it, so its lock check had nothing to
compare. Its characterisation took 334 s of wall time and 640 CPU-s of
ngspice time, the block flow 58 s and pytest 318 s. The signoff run took
456 s, of which the spec check, which now runs the driver's 48 bench runs,
took 399 s, the arcs check 289 s, the logic check 176 s and the faults
check with both fault copies 56 s, side by side. Every check passed but the
spec rows on the open list. The run before it, R at commit 634b2d8, failed
in 56 cases of the full adder's cross-check, whose ngspice runs all started
at once and met a 120 s time-out on two cores. Since db0de0b the cross-check
runs share the test process's cores and the time-out only guards against a
hung run.

Run U has the sized driver, whose benches now sweep every junction, on
eight cores and with no ``../shared`` beside the clone. Its signoff run
took 336 s, of which the spec check took 260 s, the arcs check 118 s, the
logic check 111 s and the faults check 74 s. Every check passed but the
slice's spec rows on the open list. Its pytest took 231 s with the
resistor's test cell and the junction cross-check added.

Run V is the same build pinned to two cores with CI=true, again with no
``../shared`` beside the clone. It took 1,955 s, within the 60 minutes that
CI is allowed. Its signoff run took 1,088 s, of which the spec check, whose 48
bench runs come to about 22 CPU-minutes, took 916 s, the arcs check 475 s,
the logic check 290 s and the faults check 171 s, side by side. pytest took
412 s and the block flow 58 s. The slice's benches are still to come on top
of this, so their count of slice transients must fit in the 27 minutes that
remain.

1.3 Characterisation
--------------------

The characteriser's counts for sg13dp_xor2_1 alone in run D are given below. A
transient is one ``tran`` of ngspice, and a deck runs the seven loads of one
input slew, or the screening point, in one ngspice process. CPU time is the
user and system time of the ngspice processes.

=================== =========== ====== ========== ===========
Corner              Transients  Decks  CPU (s)    Wall (s)
=================== =========== ====== ========== ===========
typ_1p20V_25C       200         33     64.9       33.3
slow_1p08V_125C     200         33     68.1       34.6
fast_1p32V_m40C     200         33     73.7       37.4
total               600         99     206.7      105.3
=================== =========== ====== ========== ===========

Each corner holds 4 screening transients (A and B, each under both states of
the other input) and 196 table transients (the four arcs of the XOR2 have
one side state each, so each is run over the whole 7 x 7 grid). The XOR2
therefore costs 3.4 CPU-minutes for three corners, about 0.34 CPU-s for each
transient.

The counts of run H, with the XOR2, the XNOR2 and the full adder, are given
below.

=================== =========== ====== ========== ===========
Corner              Transients  Decks  CPU (s)    Wall (s)
=================== =========== ====== ========== ===========
typ_1p20V_25C       1,000       163    723.9      366.0
slow_1p08V_125C     1,000       163    606.9      305.1
fast_1p32V_m40C     1,000       163    715.3      359.0
total               3,000       489    2,046.1    1,030.1
=================== =========== ====== ========== ===========

The full adder holds 600 of each corner's 1,000 transients: 12 screening
transients (each input under the four states of the other two) and 588 table
transients, because every one of the 12 states is the slowest of some arc
and output edge and is run over the whole grid. The characteriser does not
count CPU time by cell. Taking the XOR2's and the XNOR2's share at the 207
CPU-s of run D each leaves about 1,630 CPU-s, or 27 CPU-minutes, for the
full adder, about 0.9 CPU-s for each transient.

The counts of run I, with all five row cells, are given below.

=================== =========== ====== ========== ===========
Corner              Transients  Decks  CPU (s)    Wall (s)
=================== =========== ====== ========== ===========
typ_1p20V_25C       1,379       250    859.1      432.0
slow_1p08V_125C     1,379       250    728.7      366.0
fast_1p32V_m40C     1,379       250    847.1      426.1
total               4,137       750    2,434.8    1,224.1
=================== =========== ====== ========== ===========

The carry cell and the strobe gate add 379 transients to each corner. Their
CPU time, taken as the difference from run H's 2,046 CPU-s, is about
390 CPU-s, or 0.34 CPU-s for each transient.

The characteriser was rebuilt after run K (datasheet section 2.1). The old
characteriser (commit 384dff4) and the new one were run one after the other
on the same 8-core machine, each pinned to cores 0 and 1 with nothing else
running, on the same extracted netlists, in runs L to M3 below. CPU time is
the user and system time of the whole process with its workers and ngspice
runs (``/usr/bin/time``), and ngspice CPU is the part that the
characteriser counts itself. An edge is one measured input edge: the old
characteriser measures two in each transient, the new one two for each
input slew. Run M used the first deck options (trtol 0.15, chgtol 1e-16),
and runs M2 and M3 those of commit 54289f7, which wrote the committed
Liberty.

==== ======= ========== ====== ====== ============ ============ =========
Run  Commit  Transients Edges  Decks  ngspice CPU  Process CPU  Wall
==== ======= ========== ====== ====== ============ ============ =========
L    384dff4 4,137      8,274  750    1,473.5 s    1,477.0 s    741.3 s
M    8ed3272 1,176      15,708 54     912.6 s      939.1 s      475.5 s
M2   54289f7 1,176      15,708 54     607.5 s      631.0 s      320.7 s
L2   384dff4 4,137      8,274  750    1,532.7 s    1,536.6 s    771.9 s
M3   54289f7 1,176      15,708 54     561.4 s      583.4 s      296.0 s
==== ======= ========== ====== ====== ============ ============ =========

Run M2 took 0.41 of the CPU time of run L2, which followed it, and run M3
0.38. The new characteriser runs 1.9 times the edges of the old one, because
every side state is run over the whole grid, the grid holds two loads more
and each two-output edge is swept once for each output. The characteriser
of run M took 293 CPU-s of ngspice time for the typical corner there and
230 CPU-s in a run of that corner alone, pinned the same way, a few minutes
later, so single runs on this machine differ by up to a quarter. The runs
are therefore given in the order in which they were made. Runs M2 and M3
wrote identical Liberty files.

1.4 Projection for the first release
------------------------------------

The first release adds the J-driver's Liberty, the driver's and the slice's
benches and the second fault copy to what run N holds. The projection below
takes run N as measured and projects the rest. The driver's Liberty is
projected from a trial transient of the extracted driver at the typical
corner with 1 pF on Y and the characteriser's deck options, in which four
input edges (set, release, clear, release) took 2.1 to 2.3 CPU-s with the
ngspice start, about 0.45 CPU-s an edge. Its tables are taken as two arcs on
7 slews and 9 loads up to 4 pF, chained as the row cells' are with four
input edges for each slew, at three corners (756 edges), and each least
pulse width as a bisection of ten runs of three edges for each of two pins
at three corners. The stress bench is 45 runs (three corners, three
supplies, five loads) of about eight edges each, and the slice's benches are
26 slice transients at the 20 to 60 s of the plan, which are not measured
yet.

=========================================== ============== ==================
Step                                        CPU-minutes    Wall, 2 cores
=========================================== ============== ==================
run N as measured, with one fault copy      26.7           14.7 min
driver Liberty, tables and pulse widths     8              4 min
driver benches (driver.sp, stress.sp)       3.5            2 min
slice benches, 26 transients                9 to 26        5 to 13 min
second fault copy (driver_cap_cut)          1.5            1 min
total                                       49 to 66       27 to 35 min
=========================================== ============== ==================

Run N's 26.7 CPU-minutes are its whole process time. Of its 14.7 minutes of
wall time, characterisation took 6.3, the unit tests 4.3, the signoff run
(with the fault copy of driver_updn_swapped) 2.6 and the block flow 1.0.
The first release therefore fits the 60 minutes on two cores with room for
drives _2 and _4 and the next release, unless a slice transient takes far
longer than the plan's 60 s. The row cells' characterisation, which decided
the budget in run K (11.7 of its 16.6 minutes), now takes 6.3 of run N's
14.7 minutes, and the unit tests have grown from 1 to 4.3 minutes with the
cross-checks of the new characteriser.

1.5 Routed block
----------------

The ORFS flow of the routed block (``make block``) starts from an empty
``build/block/`` on each run. On a clean clone pinned to two cores it took
104 s of wall time inside run F. Run alone after it on the same clone (run G,
``make block`` after touching the SDC, timed with ``/usr/bin/time``), it
took 88 s of wall time and 100 CPU-s (81 s user, 19 s system). In run H,
with the full adder and the XNOR2 in place of kit cells, it took 88 s inside
CI. The plan holds 6 CPU-minutes and 4 minutes on two cores for this step,
so the block uses under a third of its share. Its cell count fell from 141
to 112 in run H and 85 in run I, where every row cell is an sg13dp cell, and
the flow took 87 s inside run I.

1.6 Trend
---------

On two cores one row cell costs about 24 s of signoff wall time (run B) and,
with its Liberty, about 40 s (run D). Three cells took 94 s in run H and
five 120 s in run I, so the drawn checks and the model checks are far
inside their share. The drawn J-driver, its logic check and one fault copy
brought the signoff run to 152 s in run K, and 158 s in run N. Since run N
the slice's benches are the step that decides the budget (section 1.4), and
they, the driver's benches and the second fault copy are still to be
measured in their own landings against the table in 1.1.

1.7 J-driver benches
--------------------

Run Q is signoff's spec and faults checks alone (``signoff run
signoff/sg13dp.toml --only spec,faults``) at commit 1aa70b3 on the 8-core
machine, with the build of the working tree in place. It took 162 s of wall
time, the spec check 103 s and the faults check 58 s. The bench runner
records the CPU time of its ngspice runs in each run's folder, and the
benches took the times below.

============================== ===== ============ ============
Bench                          Runs  CPU          Per run
============================== ===== ============ ============
driver (driver.sp, cboot.sp)   3     81 s         27 s
stress                         45    600 s        13.3 s
total                          48    681 s        14.2 s
============================== ===== ============ ============

The 11.4 CPU-minutes are over the 3.5 of the projection in section 1.4,
because every stress run holds t_rest = 5 ns before each of its four pulses
and after the last, at reltol 1e-5, and the driver bench simulates two
drivers, the second on the bus line. The faults check builds and extracts
the driver_cap_cut copy and runs the driver bench on it at the typical
corner only, about 27 CPU-s of ngspice. The tests of the benches
(``tests/test_benches.py``) run the driver deck, the hand-written deck, two
bootstrap capacitance decks and the two-device stress case, which took 46 s
of wall time in one process at commit 1aa70b3.

Run T is the same two checks at commit 10e0112, with the driver sized and
the stress bench sweeping every source and drain junction at its corner.
It took 201 s for the spec check and 137 s for the faults check on eight
cores, and the benches took the times below.

============================== ===== ============ ============
Bench                          Runs  CPU          Per run
============================== ===== ============ ============
driver (driver.sp, cboot.sp)   3     190 s        63 s
stress                         45    1148 s       25.5 s
total                          48    1338 s       27.9 s
============================== ===== ============ ============

The sized driver has 280 extracted devices against 150, which nearly
doubles the time of one transient, and the junction sweep adds one DC run
of 345 junctions to each stress run.

