.. ------------------------------------------------------------------------
.. datasheet.rst  sg13dp cell datasheet
.. ------------------------------------------------------------------------

==========
1. Cells
==========

The sg13dp row cells sit on the kit's CoreSite (0.48 um x 3.78 um) and abut
the kit's sg13g2_stdcell cells in the same row, with the rails and taps of
the physical conventions. The cells of the first release that are drawn so
far are listed below, with their figures at the typical corner
(typ_1p20V_25C) from the Liberty of run I of the CI budget. Pin capacitance
is the Liberty's mean over the other inputs' states, and leakage is
cell_leakage_power, the mean over the input states.

============== ============================== ===== ========== ============================ ============
Cell           Function                       Sites Area (um2) Input capacitance (fF)       Leakage (pW)
============== ============================== ===== ========== ============================ ============
sg13dp_xor2_1  X = A ^ B                      8     14.5152    A 4.72, B 4.71               172.2
sg13dp_xnor2_1 X = !(A ^ B)                   8     14.5152    A 4.69, B 4.69               179.0
sg13dp_fa_1    S = A ^ B ^ CI,                18    32.6592    A 8.56, B 7.95, CI 5.36      247.6
               CO = A B + CI (A + B)
sg13dp_gp_1    CO = G1 G2 + P CI              8     14.5152    G1 2.12, G2 2.21, P 2.20,    134.5
                                                               CI 1.88
sg13dp_updn_1  UP = !SB EN, DN = !(SB EN)     13    23.5872    SB 6.73, EN 6.60             252.0
============== ============================== ===== ========== ============================ ============

Each cell's circuit, layout and main timing figures are in the cell design
document, and every arc beside the kit's nearest cells at three corners is
in the kit comparison. The J-driver, a block of two rows, is described in
its own section (``doc/jdriver.rst``). It has no Liberty yet and is left out
of the table above. The Liberty files ``lib/sg13dp_CORNER.lib`` hold the
full tables, and ``verilog/CELL.v`` the function with typical delays.

===================
2. Characterisation
===================

Every cell is characterised by ``sg13dp/char`` on the netlist that
``signoff extract`` writes (``build/extracted/CELL.spice``), with the kit's
ngspice models, one thread for each ngspice run. The three corners are those
of the specification.

================= ========= ======= =========== ========================
Corner            Models    VDD     Temperature Resistors and capacitors
================= ========= ======= =========== ========================
typ_1p20V_25C     mos_tt    1.20 V  25 C        typical
slow_1p08V_125C   mos_ss    1.08 V  125 C       wcs
fast_1p32V_m40C   mos_ff    1.32 V  -40 C       bcs
================= ========= ======= =========== ========================

2.1 Tables
----------

Delay is taken from the input's 50 % crossing to the output's, and slew is
the 20 to 80 % time, with a derate of 1.0. The input is a straight ramp whose
full swing takes the slew divided by 0.6. Tables are 7 x 7 on the index values
of the kit's own cells, so that sg13dp and kit figures compare at the same
points.

============ ================================================= ======
Index        Values                                            Unit
============ ================================================= ======
index_1      0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263,      ns
             2.5074 (input slew)
index_2      0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3    pF
             (output load)
============ ================================================= ======

Each input is run under every state of the other inputs at the middle of the
grid (0.3294 ns, 0.0648 pF). For each sense of each input, the state with
the largest delay of each output edge is then run over the whole grid, and
its tables are the ones written. Every run drops the input once before it
measures the rising and then the falling edge, so each edge starts from a
state that the cell reached by the opposite edge of the same input. The
output must start and end within 2 % of its rails in every window, or the
run is refused.

Where one input edge switches two outputs, as every edge of the full adder
that changes its carry does, both outputs carry the table's load in the run
and both are measured. An output that does not switch carries 1 fF.

2.2 Energy, capacitance and leakage
-----------------------------------

The figures other than the tables are defined as follows.

========================= ====================================================
Figure                    Definition
========================= ====================================================
rise_power and fall_power energy drawn from VDD from the start of the input
                          ramp until the output has settled, less leakage
                          and, for a rising output, less the load's
                          C VDD\ :sup:`2`, in pJ. Where one edge switches
                          two outputs, the load energy of each rising one is
                          taken off and each output's group holds half of
                          what remains, so that a timer that adds the groups
                          of both outputs counts the edge once
capacitance               charge drawn from the input source over its edge
                          and the settling that follows, divided by VDD, at
                          the middle of the grid, as the mean over the other
                          inputs' states (the range of states is given too)
leakage_power             power from VDD and from every input source in the
                          DC state, one group for each input state, in pW
cell_leakage_power        mean over the input states
========================= ====================================================

2.3 Timing Verilog
------------------

``verilog/CELL.v`` holds the cell's function from ``cells/CELL.func.v`` and a
specify block written by ``sg13dp/verilog.py``. Each path takes the typical
Liberty's delays at an input slew of 0.0966 ns and a load of 0.0234 pF, under
the same condition as its timing group.
