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
(typ_1p20V_25C) from the Liberty of run M2 of the CI budget (section 1.3
there). Pin capacitance is the Liberty's mean over the other inputs'
states, and leakage is cell_leakage_power, the mean over the input states.

============== ============================== ===== ========== ============================ ============
Cell           Function                       Sites Area (um2) Input capacitance (fF)       Leakage (pW)
============== ============================== ===== ========== ============================ ============
sg13dp_xor2_1  X = A ^ B                      8     14.5152    A 4.70, B 4.70               172.2
sg13dp_xnor2_1 X = !(A ^ B)                   8     14.5152    A 4.68, B 4.68               179.0
sg13dp_fa_1    S = A ^ B ^ CI,                18    32.6592    A 8.54, B 7.93, CI 5.35      247.6
               CO = A B + CI (A + B)
sg13dp_gp_1    CO = G1 G2 + P CI              8     14.5152    G1 2.11, G2 2.20, P 2.20,    134.5
                                                               CI 1.87
sg13dp_updn_1  UP = !SB EN, DN = !(SB EN)     13    23.5872    SB 6.72, EN 6.59             252.0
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
full swing takes the slew divided by 0.6. The tables are 7 x 9. They hold
every index value of the kit's own cells, so that sg13dp and kit figures
compare at the same points, and two loads more.

============ ================================================= ======
Index        Values                                            Unit
============ ================================================= ======
index_1      0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263,      ns
             2.5074 (input slew)
index_2      0.001, 0.004, 0.01, 0.0234, 0.039, 0.0648, 0.108,  pF
             0.18, 0.3 (output load)
============ ================================================= ======

The loads of 4 fF and 10 fF are added because a net of one or two fan-outs
lies between the kit's first two loads, where the delay at large input
slews bends too sharply for bilinear interpolation. Every value written is
a simulated one.

Each input is run over the whole grid under every state of the other inputs
in which it switches an output. A timing group whose condition covers
several states holds, at each point, the largest delay of those states, and
separately the largest slew and the largest energy, so no table is
optimistic for any state that its condition allows. Every run drops the
input once before it measures a rising and then a falling edge at each
input slew in turn, so each edge starts from a state that the cell reached
by the opposite edge of the same input. The output must start and end
within 2 % of its rails in every window, or the run is refused.

An output that does not switch carries 1 fF. Where one input edge switches
two outputs, as every edge of the full adder that changes its carry does,
each output's tables are run with that output at the table's load and the
other at 1 fF, the smallest load of the index, and the two runs share the
one with both outputs at 1 fF. The full adder's S is slowest with CO lightly
loaded, and CO's delay moves far less with S's load (section 2.4).

The decks use trapezoidal integration (reltol 1e-3, trtol 0.25, chgtol
3e-16) with no bound on the time step, so that the step follows the
truncation error alone. Each input ramp is drawn in straight pieces of at
most 0.5 ns, on whose corners ngspice places a step, so that a slow ramp is
followed closely. Each ngspice run holds every state of one input, and each
transient every input slew at one load. The figures are read by
``sg13dp/char`` from the raw waveforms: the supply charge is summed by
trapezoids as the solver integrates it, and each output crossing is read
off the parabola through the three solver points about it.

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
                          what remains in the run with that output at the
                          table's load and the other at 1 fF, so that a
                          timer that adds the groups of both outputs counts
                          the edge once (section 2.4)
capacitance               charge drawn from the input source over its edge
                          and the settling that follows, divided by VDD, at
                          0.3294 ns and 0.0648 pF, as the mean over the other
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

2.4 Accuracy
------------

The decks were compared with the same chained runs at reltol 1e-5, in
study runs S1 (typical), S2 (slow) and S5 (fast) with the characteriser of
commit 54289f7, whose scripts are not kept. S5 was compared with the
Liberty of run M2. Every table value of the five row cells was compared,
3,150 delays, 3,150 slews and 3,150 energies at each corner, and the
largest deviations are given below.

================= ============ ============ ============
Corner            Delay        Slew         Energy
================= ============ ============ ============
typ_1p20V_25C     0.33 %       0.81 %       0.24 fJ
slow_1p08V_125C   0.36 %       0.88 %       0.12 fJ
fast_1p32V_m40C   0.41 %       0.94 %       0.35 fJ
================= ============ ============ ============

Chaining the slews changes what precedes an edge, not the integration.
Against runs of one slew each, with a lead edge of the same slew, reltol
1e-5 and a step bound of an eighth of the ramp (study runs S3 and S4, with
the same characteriser code), delays moved by at most 0.89 %
at the typical and 1.42 % at the slow corner, both in the full adder's CI
to S under A != B at 0.0966 ns and 1 fF, where the chained edge is the
slower. Slews moved by at most 0.29 % and energies by at most 0.18 fJ.

The internal energy of the XOR2 is held against a deck that shares neither
the integration nor the step control of the characteriser (gear, reltol
1e-5, a step bound of an eighth of the ramp, and the supply charge taken by
an integrator that the solver carries with the circuit), for both edges of
both arcs of A at 0.0186 and 2.5074 ns and at 1 fF and 0.3 pF. The Liberty
of run M2 lay within 0.14 fJ of it in all 16 cases
(``tests/test_char_crosscheck.py``).

Bilinear interpolation between the grid points is held against simulation
at six points off the grid, three of them at input slews of 1.8 and 2.0 ns
with loads of 2.5, 7 and 16 fF, for every timing group of the XOR2, the
XNOR2, the carry cell and the strobe gate and the CI groups of the full
adder, at the typical and slow corners (``tests/test_offgrid_crosscheck.py``).
Every one of the 912 delays and slews of run M2's Liberty lay within 5 % or
2 ps, the largest deviation being 3.7 % (the strobe gate's DN falling
at 2.0 ns). The same test shows that tables on the kit's seven loads alone
would miss at the large-slew points.

The full adder's S and CO under A with B != CI were simulated with the
other output at 1, 4, 10 and 23.4 fF and 0.3 pF at 2.5074 ns (S or CO at
1 fF and at 4 fF) and at 0.0186 ns (23.4 fF), on the Liberty of run M2. S's
delay is largest with CO at 1 fF, up to 45 ps above its delay with CO at
0.3 pF, and CO's delay and slew moved by at most 0.5 ps with S's load. S's
slew, however, peaks with CO at 4 to 10 fF, up to 3.2 ps (6.5 %) above the
table at 2.5074 ns, which is a listed miss of ``tests/test_fa_crosscheck.py``.
Two runs per output with both outputs at the table's load would remove it,
at a third more of the full adder's runs. A timer that adds the energy
groups of both outputs of such an edge, with both outputs at 64.8 fF and
0.174 ns, reads the edge 2.0 to 3.9 % low.
