.. ------------------------------------------------------------------------
.. design_review.rst  findings against the sg13dp plan and their state
.. ------------------------------------------------------------------------

================
1. Design review
================

The plan was reviewed once before any design work. Each finding below gives
the case that fails, its severity, the fix taken into the plan and the row,
check or test that is to catch it. Where that part is not built yet, the
table names the part that will carry it, and the item stands on
``signoff/pending``.

1.1 Findings of the plan review
-------------------------------

The thirteen findings and their state are listed in the following table.
Figures in the failing cases are those of the plan review and of the
schematic sweep of the driver netlist that followed it (sg13dp Architecture,
section 4.3), not of runs in this project.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A drive-1 strobe gate feeding UP and DN directly sees 40 to 60 fF per
       pin, so EN to Y is 350 to 390 ps and the driver gets a 200 ps ramp.
     - blocking
     - The driver buffers UP and DN inside, each pin at most 10 fF, and the
       strobe gate is sized for that load (area goal 14 sites). Recorded as a
       deviation from the paper.
     - Spec rows driver_cin_up, driver_cin_dn, slice_strobe_typ. The driver
       and slice benches are not written yet (pending).
   * - 2
     - Rising bits launched by ENB and falling bits by EN make the skew
       depend on how a bench aligns two sources.
     - serious
     - One strobe port, EN. Each strobe gate makes its own complement.
     - Spec rows slice_skew_typ, slice_skew_slow, slice_strobe_typ on the
       slice bench (pending).
   * - 3
     - A 10 % mismatch row allows 15 ps (typical) against a 10 ps skew row.
     - blocking
     - Mismatch rows in ps (10 ps typical and fast, 15 ps slow) and a skew
       budget of 10 + 3 + 2 ps, with shielded bus lines.
     - Spec rows driver_mismatch_typ, driver_mismatch_slow, slice_skew_typ,
       slice_skew_slow, slice_skew_goal (pending). See also case 3 of 1.2.
   * - 4
     - With Cb cut, a probe of the inner node n9 crashes under a layout
       fault, and the old boost figure did not move with Cb.
     - serious
     - n5 and n9 carry text labels in the driver's top cell, and driver_boost
       is the depth of n5 below VSS during a pull-up into 1 pF.
     - Fault driver_cap_cut, which fails spec:driver_cboot and not
       driver_boost, because the tub's junction keeps the dip (finding 14 of
       1.4).
   * - 5
     - The paper's body ties forward-bias junctions at every edge, a PNPN
       path from VDD to VSS through the tub.
     - serious
     - The ties are kept and the forward bias, junction currents and
       n5 - n9 are measured and reported. The driver study adds a safe-ties
       copy and a plain buffer.
     - Stretch rows driver_forward, driver_n9_peak, driver_n5_trough of the
       stress bench (run Q, ``doc/jdriver.rst`` section 1.7). The junction
       currents and the driver study are not built (pending).
   * - 6
     - A -0.45 V trough row let 1.72 V onto the oxide at 1.32 V.
     - serious
     - Trough row at -0.33 V and Cb sized for a 0.2 to 0.33 V dip. The
       stress row binds at every supply and load.
     - Spec row driver_stress and stretch row driver_n5_trough of the stress
       bench. Both are missed at the starting widths (1.797 V, -0.477 V in
       run Q), and driver_stress is pending with its figure.
   * - 7
     - A sum bit changing while EN is high starts a pull-up with Cb half
       restored.
     - serious
     - Strobe protocol: SB changes only while EN is low, EN low for t_rest
       before each strobe, delay rows after exactly t_rest.
     - The benches' held time, t_rest = 5 ns, with a check that Cb is
       restored within every held state (``doc/jdriver.rst`` section 1.6). The slice
       bench's toggle case is not built (pending). See also case 1 of 1.2.
   * - 8
     - The abstract step wrote lef/ in place, so the rebuilt check compared a
       file with itself.
     - serious
     - Every view is written under build/, and only ``make views`` copies into
       lef/, lib/ and verilog/.
     - The rebuilt item of every signoff run, on ``lef/*.lef``, ``lib/*.lib``
       and ``verilog/*.v``.
   * - 9
     - 6,100 characterisation runs do not fit 60 minutes on two cores.
     - blocking
     - Budget in CPU-minutes, side states screened at one point and the full
       table run for the slowest, about 2,400 runs.
     - CI timed on eight cores and pinned to two, and the characteriser's run
       count and CPU time with a projection for every row cell, in
       ``doc/budget.rst``. The projection is over the plan's share (section
       1.4 there).
   * - 10
     - A 0.16 um wire on Metal1 track 1 lies 0.12 um from the VSS rail.
     - minor
     - Signals use tracks 2 to 7 only.
     - DRC of every cell and of the abutment rows, and
       ``sg13dp/conventions.py`` in the unit tests, which fails any signal
       Metal1 on track 1 or 8.
   * - 11
     - Fourteen gate columns of the mirror adder need 7.56 um against a
       16-site goal, with no room for contacts.
     - serious
     - Goal of 18 sites (32.6592 um2). Gates are not tied to the Metal2 grid
       and keep 0.51 um across a contacted strip.
     - Goal sg13dp_fa_1.area_um2 (pending until the adder is drawn).
   * - 12
     - A carry-cell goal of 16.2918 um2 is 8.98 sites.
     - minor
     - Goal of 8 sites (14.5152 um2).
     - Goal sg13dp_gp_1.area_um2 (pending until the cell is drawn).
   * - 13
     - The extracted driver has no device for its tub junctions.
     - serious
     - The driver benches add the kit's isolbox diode between n5, n9 and VSS,
       sized from the drawn tub.
     - ``tests/test_benches.py``, which checks the isolbox line of every
       driver in every bench deck and its size against the generator. See
       also case 4 of 1.2.

1.2 Cases from the second review
--------------------------------

Four cases were raised by a second reading of the plan and the
specification. Each holds for the plan as written. None could be simulated
yet, because the driver's benches and the slice do not exist, so each rule
is written into the description of its part (``doc/jdriver.rst``) and each
case stands on ``signoff/pending`` until its bench runs. Their figures are the
estimates given with the cases. The cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - No.
     - Case
     - Rule taken
     - State
   * - 1
     - The strobe protocol gives no least EN high time. At the slow corner
       with 2 pF, a 200 ps strobe can end before Y passes the threshold of X3,
       and the keeper then pulls Y back.
     - A least EN high time is stated beside t_rest, taken at the slow corner
       and the largest allowed load with the resistive bus, and a slice logic
       bench strobes with exactly that pulse.
     - not built yet, listed as release1:case:en_min_high
   * - 2
     - The driver's Liberty load index reaches 4 pF while the stress bench
       stops at 2 pF, and a longer low time on Y lets Cb pull n5 lower.
     - The stress bench also runs at 3 and 4 pF and must hold 1.65 V there.
       Otherwise Y's max_capacitance in the driver's Liberty is the largest
       load the stress bench met.
     - The stress bench runs 3 and 4 pF in the stretch row
       driver_stress_heavy and misses 1.65 V there (1.822 V in run Q). The
       driver's Liberty is not written, so release1:case:stress_load stays
       listed.
   * - 3
     - The four skew patterns differ by only 0.1 pF of coupled load between
       lines, while 0x15 to 0xEA puts 0.8 pF on one rising line and 1.2 pF on
       another, about 20 ps apart, and even 0.1 pF costs more than the 2 ps
       share.
     - The skew patterns add 0x15 to 0xEA and back, the coupling share is
       worked out from them, and the driver's mismatch and output resistance
       targets are set from that before its layout starts.
     - not built yet, listed as release1:case:skew_patterns. The driver was
       drawn with the plan's starting widths before these targets exist. Its
       widths stay parameters of the generator and are set against the
       targets when the driver is sized.
   * - 4
     - Only the driver benches add the isolbox diode, so the slice benches
       and the characteriser simulate tubs with no junction capacitance.
     - The isolbox diode, once per driver tub, goes into the slice bench
       decks and the driver's characterisation decks too, and the deck test
       covers both.
     - The driver benches carry it. The slice benches and the driver's
       characterisation decks are not written, so
       release1:case:tub_junctions stays listed.

1.3 Review of the characterisation change
-----------------------------------------

The characteriser's change to trapezoidal decks with no step bound, chained
input slews, the 7 x 9 grid, tables merged over every side state and
two-output edges swept one output at a time was reviewed by one reviewer
who had no part in it. The review took place after the change was first
built and before it landed. The reviewer read the diff of
``sg13dp/char`` and the datasheet's section 2.1 and ran sweeps of the full
adder's two-output states at the typical corner (and one state at the slow
and fast corners) with the project's own deck code. Its findings and their
state are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 30 21

   * - No.
     - Failing case
     - Severity
     - Fix
     - State
   * - 1
     - The column of the smallest load took the largest delay and slew over
       every load of the other output. S's slew peaks with CO at 4 to
       10 fF, so the table gave 44.06 ps where signoff's arcs check, which
       runs CO at 1 fF or 0 fF there, measures 41.81 ps (A to S rise at
       1.263 ns, 1.07 times the 5 % or 2 ps tolerance).
     - serious
     - The column is taken from the run with both outputs at 1 fF alone.
     - done in de96d12
   * - 2
     - S's slew tables are lower than S's slew with CO at 4 to 10 fF, by
       up to 1.07 times the tolerance (S rise at 4 fF and 2.507 ns: 58.96
       against 62.30 ps with CO also at 4 fF).
     - minor
     - A third run per two-output state with both outputs at the table's
       load, each column taking the larger figure. It is not taken, because
       it adds a third of the full adder's runs, which the CI budget does
       not hold. The delay tables are not affected.
     - the full adder's other-load test runs CO at 4 and 10 fF as well,
       and a miss there is listed with its figures
   * - 3
     - A timer that adds the energy groups of both outputs of a two-output
       edge reads the edge up to about 5 % off, because each half comes from
       a run with the other output at 1 fF.
     - minor
     - The datasheet says which run each half comes from and gives the
       deviation.
     - done, datasheet section 2.2
   * - 4
     - The figures of a sweep took the other output's load from a constant,
       and the deck's windows from the sweep, so a change of one would go
       unseen.
     - minor
     - The figures take the sweep's own load and refuse a sweep without one.
     - done in de96d12
   * - 5
     - The datasheet cited a missing section and still placed the
       capacitance point at the middle of the grid.
     - minor
     - Corrected.
     - done, datasheet sections 2.1, 2.2 and 2.4

The reviewer found the chaining of slews, the lead edge, the windows with a
heavier load on the other output, the raw-file reading, the merge and the
leakage correction sound. Chained transients moved delays by at most
2.5 ps, slews by at most 0.13 of the tolerance and energies by at most
0.24 fJ against one slew per transient, on every switching state of the
XOR2 and the full adder at the typical corner.

1.4 Findings of the review of the bus, stress loads and strobe width
--------------------------------------------------------------------

A review of the change that shielded the slice's bus, took the stress bench
to 4 pF, put the isolbox into every driver deck and stated a least EN high
time raised the five findings below, the last from a simulation that
followed it. Figures in the failing cases are those of that review. Each
row gives the test or run of this project that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 32 9 27 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The tub's junction between n5 and n9 is a second bootstrap
       capacitor beside Cb, about as large, so a copy with Cb cut still dips
       n5 past the 0.2 V boost row.
     - blocking
     - The isolbox at the drawn tub's size is in every driver deck, and the
       row driver_cboot holds the n5 to n9 capacitance of the held state
       half way between the clean and the cut driver. driver_cap_cut fails
       that row.
     - Run Q: 70.8 fF clean, 44.7 fF cut, minimum 57.7 fF, and the faults
       check catches driver_cap_cut on it. Run Q-cut: the cut copy still
       dips 0.257 to 0.323 V, over the boost row. ``tests/test_benches.py``
       for the isolbox lines and the hand figure of the capacitance.
   * - 15
     - With stress run at the Liberty's load points only, a 4 pF index has
       no 1 or 2 pF point, so a design over 1.65 V at 2.4 pF would lower
       max_capacitance instead of failing.
     - serious
     - driver_stress always runs at 1 fF, 1 pF and 2 pF, and 3 and 4 pF are
       run as well. max_capacitance follows only the heavier loads and never
       drops below 2 pF.
     - The spec row driver_stress at the locked loads and the stretch row
       driver_stress_heavy at 3 and 4 pF (run Q, ``doc/jdriver.rst``
       section 1.7). The driver's Liberty is not written
       (release1:liberty).
   * - 16
     - A t_en taken at 4 pF and used on the 1 pF bus passes every Y even
       when it is too short by a factor of 4, so the logic bench cannot
       fail.
     - serious
     - t_en is the least holding strobe plus a stated margin at the slow
       corner and the largest load, and the bench also strobes with half
       of it and must lose the value.
     - Not built, because the slice does not exist
       (release1:case:en_min_high).
   * - 17
     - The new slice runs, stress loads and studies add 8 to 25
       CPU-minutes that the budget did not hold.
     - minor
     - Slice benches are budgeted as a count times one measured slice
       transient, and the unshielded study runs at the typical corner only.
     - The driver's benches in ``doc/budget.rst`` (run Q). The slice's
       transient waits for the slice.
   * - 18
     - Taken at the driver's pin, rise and fall arrive within 5.8 ps, but at
       the far end of a bus line they differ by 31.3 ps, because the
       pull-up's output resistance is the higher.
     - serious
     - Skew is taken at the far end of each line, so the driver is sized
       for equal output resistance as well as equal delay.
     - The driver bench's far-end spread, 16.0 ps typical against 7.6 ps at
       the pin (run Q). The slice's skew rows wait for the slice
       (sg13dp:spec:slice_*).

1.5 Review of the driver's benches
----------------------------------

The driver's benches, the stress finder and their tests (commit 08fc7d1)
were reviewed by one reviewer who had no part in them, before their figures
went into the datasheet. The reviewer read the diff, the kit's isolbox model
and the driver's datasheet, and ran the decks again with other tolerances,
pulses and loads. The findings and their state are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 47

   * - No.
     - Failing case
     - Severity
     - State
   * - 1
     - The isolbox took the tub's nBuLay as w and l, which the kit reads as
       the ring's outer box, and the rest of the n9 NWell had no junction to
       the substrate (30.6 fF between n5 and n9 against 35.7 fF drawn, and
       20.6 fF from n9 to the substrate against 39.4 fF).
     - serious
     - Done in 1aa70b3. w and l are the ring's outer box, the opening and
       the whole n9 NWell are passed as drawn, and driver_cboot was set
       again from run Q.
   * - 2
     - At reltol 1e-4 the stress extremes read 2 to 5 mV low, and one point
       (fast corner, 1.2 V, 2 pF) read 1.6491 V against 1.6511 V.
     - serious
     - Done in 1aa70b3. Both benches run at reltol 1e-5.
   * - 3
     - The stress deck's check that every edge moved Y was printed and
       gated nothing.
     - serious
     - Done in 1aa70b3. The runner refuses the run.
   * - 4
     - Cb's restore was checked after the 2 ns pulses of the 1 pF bench
       only, not after the power-up clear, not in the stress bench and not
       for shorter strobes, and it was timed at the last solver point
       outside the band.
     - serious
     - Done in 1aa70b3 for every held state of both benches, with the
       crossing interpolated. t_rest is 5 ns from runs with 0.5 ns pulses
       up to 4 pF. The restore at the least strobe t_en waits for the
       slice (release1:case:en_min_high).
   * - 5
     - The datasheet put every worst value in the first set, which is false
       at 1 fF and for the n9 peak.
     - minor
     - Done. The stress table names the input edge before each worst value.
   * - 6
     - The datasheet gave the n5 dip's cause the wrong way round.
     - minor
     - Done, from the waves of a rerun.
   * - 7
     - The junction column used the extractor's drain and source letters,
       which may be swapped against the schematic.
     - minor
     - Done in 1aa70b3. Worst values are named by their nets.
   * - 8
     - The bus line put each section's whole capacitance after its
       resistor, 110 ps of Elmore delay against 100 ps.
     - minor
     - Done in 1aa70b3 with pi sections.
   * - 9
     - The datasheet said the cut fault moved the delays by under 1 ps,
       which held at the pin only.
     - minor
     - Done.
   * - 10
     - Some tests could not fail or passed on any error, and none covered
       tphl, the input capacitance or the edge check.
     - minor
     - Done in 1aa70b3, except the far-end line, which has no second
       figure.
   * - 11
     - The runner missed drivers with parameters after the cell name, ports
       on continuation lines and resistive extraction, and did not check the
       isolbox's size.
     - minor
     - Done in 1aa70b3 and the commit after it. Each is refused.
   * - 12
     - The stress bench fell back to 1 pF without a load.
     - minor
     - Done in 1c75bb4.

The reviewer found the edges, windows and source-current signs of the
driver bench, the boost window, the isolbox's terminal order, the junction
senses of the stress finder and the bootstrap capacitance's matrix method
sound, and did not check the junction currents, the extraction mode or the
layout of the faulted copy.


1.6 Review of the driver's sizing
---------------------------------

The sizing of the driver, Rb, the junction conduction of the stress bench
and the AC bench's operating point check (commits 18839fd to 847b4da) were
reviewed by one reviewer who had no part in them, after they were built and
before their figures went into the datasheet. The resistor between n9 and
Cb's gate was the plan's own proposal (findings 20 to 24 of the plan's
review), so the architecture itself was not changed. The reviewer read the
diff, the plan's sections 4.3 to 4.6 and its findings 14 to 24, and ran the
benches and hand decks again on a copy of the extracted driver. The findings
and their state are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 47

   * - No.
     - Failing case
     - Severity
     - State
   * - 1
     - The datasheet still gave the starting widths, 59.04 um, no Rb or
       cbg, the restore on n9 - n5, junction currents as not measured and
       the old cboot row.
     - serious
     - Done. The driver's datasheet gives the sized driver from run T.
   * - 2
     - The AC bench's operating point at ngspice's default tolerance had
       n9 at 2.0 V (fast corner) or 3.99 V with the currents into n9
       unbalanced, which read 105.4 fF. Nodesets on n5 and n9 hid it
       without curing it.
     - serious
     - Done in 10e0112. The bench runs at reltol 1e-5, as the transient
       benches do, and the runner checks n5, n9, cbg and Y at its operating
       point. The characterisation decks of the driver, not written yet,
       must run at the same tolerance (release1:liberty).
   * - 3
     - The transient benches start from the power-up clear, whose
       operating point leaves n9 between 0.86 and 1.12 V, and the first
       held window sets the fast corner's restore time.
     - minor
     - Open. The first held window after the clear is measured like the
       others, and the datasheet says so. Its operating point is not
       checked.
   * - 4
     - The largest junction current (M0 at 1.38 mA, slow corner, 1.32 V,
       2 pF) does not show whether the tub's PNPN can fire, which needs
       both of its emitters to conduct at once.
     - minor
     - Done in 10e0112 in part. The stress bench reports the smaller of the
       two emitter sums at each moment (pnpn_ua, 0.065 uA at that point).
       No limit is set on it, because none follows from the layout rules.
   * - 5
     - A device whose source and drain share a net other than its body
       counted its drain junction only.
     - minor
     - Done in 10e0112, with a test. No device of the driver has that form.
   * - 6
     - The sized driver keeps small margins (9.45 fF against 10 fF, 0.211 V
       against 0.2 V, 1.627 V against 1.65 V), and its 2 pF
       max_capacitance stands only on the pending list.
     - minor
     - Done for the datasheet, which states the margins (section 1.10 of
       the driver). The Liberty that carries max_capacitance is
       release1:liberty.

The reviewer found the DC sweep's channel held off for both device kinds
(the body current moved by under one part in 10^5 with the gate 0.4 V
further off), every extracted device named, the net pairs labelled right,
Cb's gate stress inside the pair search, Rb balanced and inside the n9
NWell that the isolbox takes, the cut copy caught, and the restore with
0.5 ns strobes (2.93 ns at 2 pF) inside t_rest. The reviewer did not run
most of the 27 stress points, the 3 and 4 pF loads, DRC and LVS, or the
fault patch on the real layout.
