.. ------------------------------------------------------------------------
.. jdriver.rst  J-driver and slice, rules carried ahead of the layout
.. ------------------------------------------------------------------------

===============================
1. J-driver and slice (planned)
===============================

The direct-bootstrap latched bus driver ``sg13dp_jdriver`` and the 8-bit
slice ``sg13dp_slice8`` are not drawn yet. This section holds the rules that
their design, benches and views must meet beyond the locked specification.
Each rule came from a case of the design review (``doc/design_review.rst``,
section 1.2) and stands on ``signoff/pending`` until its bench runs.

1.1 Strobe protocol
-------------------

A strobe is a pulse on EN. SB may change only while EN is low, and EN stays
low for at least t_rest before each strobe, so that Cb is restored to VDD.
EN also stays high for at least t_en, the least strobe width after which Y
has taken the sum bit and the keeper holds it. Both times are taken at the
slow corner, at the largest load allowed on Y, with the specification's
resistive bus, and both are stated in the datasheet. A slice logic bench
strobes with a pulse of exactly t_en and checks every Y.

1.2 Load range and oxide stress
-------------------------------

The stress bench runs at every load of the driver's Liberty load index, up
to 4 pF, and must hold 1.65 V between any two terminals there as it does at
0 to 2 pF. If it cannot, Y's ``max_capacitance`` in the driver's Liberty is
set to the largest load at which the stress row was met, so that timing tools
refuse a heavier bus.

1.3 Skew patterns
-----------------

Bit-to-bit skew is taken over all-rise, all-fall, 0x55 to 0xAA, 0xAA to 0x55,
0x15 to 0xEA and 0xEA to 0x15. The last two put one rising line between two
falling ones (0.8 pF + 4 x 0.1 pF) and another between two rising ones
(0.8 pF), the widest spread of coupled load on the shielded bus. The
coupling share of the skew budget is worked out from these patterns, and the
driver's mismatch and output resistance targets are set from it before the
driver's layout starts.

1.4 Tub junctions in every deck
-------------------------------

The extracted driver has no device for its tub junctions. Every deck that
simulates a driver adds the kit's ``isolbox`` diode (iso-PWell n5, ring n9,
substrate VSS, with the drawn tub's width and length) once per driver tub:
the driver benches, the slice benches and the characteriser's decks for the
driver. A deck test checks the line in each of them.
