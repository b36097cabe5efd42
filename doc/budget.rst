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
empty HOME, on the 8-core development machine on 2026-12-19. Their only
built cell is sg13dp_xor2_1. There is no characterisation, routed block or
specification bench yet, so the spec, liberty, arcs and routed checks end at
once. Runs A and B had no ``../shared/lock`` beside the clone, so their lock
check had nothing to compare. Run C had a copy of it, as CI has, and ran with
CI=true and no standard input.

==== ==================== ========= ============ ================ ==============
Run  Commit               Cores     CI wall      signoff run      pytest
==== ==================== ========= ============ ================ ==============
A    23e915a              8         21.3 s       8.3 s            52 tests, 0.3 s
B    d255321              2 (0, 1)  37.7 s       23.8 s           52 tests, 0.4 s
C    c5df3ef              2 (0, 1)  43 s         27.7 s           58 tests, 0.5 s
==== ==================== ========= ============ ================ ==============

In run B the signoff run spent 20 s in DRC, 21 s in the logic check and 23 s
in abutment, which run side by side. LVS, extraction and the LEF check took
about 1 s each. The rest of CI is the venv install (about 10 s) and the
layout and LEF build (under 2 s).

1.3 Trend
---------

On two cores one row cell costs about 24 s of signoff wall time (run B).
Seven cells at that rate would add under 3 minutes, so the drawn checks are
far inside their share. The figures that decide the budget, the
characterisation runs, the routed block and the specification benches with
two fault copies, do not exist yet and are measured in their own landings
against the table in 1.1.
