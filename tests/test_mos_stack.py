# ------------------------------------------------------------------------
# test_mos_stack.py  the primitive stack: geometry and refusals
# ------------------------------------------------------------------------
import klayout.db as db
import pytest

from sg13dp import pcells, tech
from sg13dp.pcells.mos_stack import Stack, StackError, draw


def _gates(stack):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("stack")
    draw(layout, cell, stack)
    return _layer_gates(layout, cell)


def _layer_gates(layout, cell):
    def region(spec):
        return db.Region(cell.begin_shapes_rec(layout.layer(*spec)))
    return (region(tech.GATPOLY) & region(tech.ACTIV)).merged()


@pytest.mark.parametrize("nf,w,contacts", [(1, 0.15, "0 0"), (3, 0.5, ""), (6, 1.01, "")])
def test_gate_count_and_total_width(nf, w, contacts):
    gates = _gates(Stack(type="nmos", w=w, nf=nf, contacts=contacts or None))
    assert gates.count() == nf
    boxes = [p.bbox() for p in gates.each()]
    assert all(b.width() == tech.to_dbu(tech.L_MIN) for b in boxes)
    assert sum(b.height() for b in boxes) == tech.to_dbu(nf * w)


def test_pcell_from_the_library_draws_the_same_gates():
    pcells.library()
    layout = db.Layout()
    layout.dbu = 0.001
    variant = layout.create_cell("mos_stack", "sg13dp",
                                 {"type": "pmos", "w": 0.8, "nf": 4,
                                  "nets": "a b a b a"})
    gates = _layer_gates(layout, variant)
    assert gates.count() == 4
    assert sum(p.bbox().height() for p in gates.each()) == tech.to_dbu(3.2)


def test_pmos_draws_well_and_implant_nmos_neither():
    for kind, expect in (("pmos", True), ("nmos", False)):
        layout = db.Layout()
        cell = layout.create_cell("s")
        draw(layout, cell, Stack(type=kind, w=0.5, nf=2))
        for spec in (tech.NWELL, tech.PSD):
            shapes = db.Region(cell.begin_shapes_rec(layout.layer(*spec)))
            assert shapes.is_empty() != expect, (kind, spec)


def test_uncontacted_strip_gets_no_contact():
    layout = db.Layout()
    cell = layout.create_cell("s")
    stack = Stack(type="nmos", w=0.5, nf=2, nets="a m b", contacts="1 0 1")
    draw(layout, cell, stack)
    contacts = db.Region(cell.begin_shapes_rec(layout.layer(*tech.CONT)))
    middle = stack.strip_x[1]
    probe = db.Region(db.Box(tech.to_dbu(middle[0]), -1000, tech.to_dbu(middle[1]), 2000))
    assert (contacts & probe).is_empty()
    assert contacts.count() == 2 * len(stack.contact_y())


def test_lift_raises_only_its_own_column():
    stack = Stack(type="nmos", w=0.75, nf=2, contact_margin=(0.07, 0.115),
                  contact_lift="0 0.34 0")
    assert stack.contact_y(0) == stack.contact_y(2) == stack.contact_y()
    assert len(stack.contact_y(0)) == 2
    lifted = stack.contact_y(1)
    assert len(lifted) == 1 and lifted[0] >= 0.41 - 1e-9
    assert stack.column_box(1)[1] > stack.column_box(0)[1]


# ========================================================================
# Refusals, each with the legal value just inside the limit
# ========================================================================
LEGAL = {"type": "nmos", "w": 0.5, "nf": 2}

CASES = [
    ("finger under Act.a", {"w": 0.145, "contacts": "0 0 0"}, {"w": 0.15, "contacts": "0 0 0"}),
    ("finger off grid", {"w": 0.302}, {"w": 0.305}),
    ("length under Gat.a", {"l": 0.125}, {"l": 0.13}),
    ("length off grid", {"l": 0.132}, {"l": 0.135}),
    ("zero fingers", {"nf": 0}, {"nf": 1}),
    ("fractional fingers", {"nf": 1.5}, {"nf": 1.0}),
    ("unknown type", {"type": "jfet"}, {"type": "pmos"}),
    ("nets count", {"nets": "a b"}, {"nets": "a b c"}),
    ("contacted strip too narrow", {"strips": "0.34 0.375 0.34"}, {"strips": "0.34 0.38 0.34"}),
    ("plain strip too narrow", {"contacts": "1 0 1", "strips": "0.34 0.175 0.34"},
     {"contacts": "1 0 1", "strips": "0.34 0.18 0.34"}),
    ("end strip too narrow", {"strips": "0.335 0.38 0.34"}, {"strips": "0.34 0.38 0.34"}),
    ("contact margin under Cnt.c", {"contact_margin": (0.065, 0.07)},
     {"contact_margin": (0.07, 0.07)}),
    ("no room for a contact", {"w": 0.295}, {"w": 0.30}),
    ("contact lifted off the finger", {"contact_lift": "0 0.205 0"}, {"contact_lift": "0 0.20 0"}),
    ("contact lift off grid", {"contact_lift": "0 0.002 0"}, {"contact_lift": "0 0.005 0"}),
    ("gate contact gap under Cnt.e", {"gate_contacts": "above none", "gate_contact_gap": 0.135},
     {"gate_contacts": "above none", "gate_contact_gap": 0.14}),
    ("unknown gate contact side", {"gate_contacts": "left none"}, {"gate_contacts": "below none"}),
    ("nmos tap gap under pSD.j", {"tap": "bottom", "tap_gap": 0.325}, {"tap": "bottom", "tap_gap": 0.33}),
    ("pmos tap gap under pSD.i", {"type": "pmos", "tap": "top", "tap_gap": 0.325},
     {"type": "pmos", "tap": "top", "tap_gap": 0.33}),
    ("gate pad onto the next gate", {"gate_contacts": "above none", "gate_contact_dx": "0.12 0"},
     {"gate_contacts": "above none", "gate_contact_dx": "0.115 0"}),
    ("two gate pads too close", {"gate_contacts": "below below", "gate_contact_dx": "0.03 -0.03"},
     {"gate_contacts": "below below", "gate_contact_dx": "0.015 -0.015"}),
    ("one gate contact gap under Cnt.e", {"gate_contacts": "above none", "gate_contact_gaps": "0.135 0.14"},
     {"gate_contacts": "above none", "gate_contact_gaps": "0.14 0.14"}),
    ("gate contact gaps count", {"gate_contact_gaps": "0.14"}, {"gate_contact_gaps": "0.14 0.2"}),
    ("two gate pads too close in height", {"gate_contacts": "below below", "gate_contact_dx": "0.03 -0.03",
                                           "gate_contact_gaps": "0.14 0.615"},
     {"gate_contacts": "below below", "gate_contact_dx": "0.03 -0.03", "gate_contact_gaps": "0.14 0.62"}),
    ("unknown tap", {"tap": "side"}, {"tap": "top"}),
    ("contact pushed onto the gate", {"contact_dx": "0 0.005 0"}, {"contact_dx": "0 0 0"}),
    ("end contact pushed off Activ", {"contact_dx": "-0.005 0 0"}, {"contact_dx": "0 0 0"}),
]


@pytest.mark.parametrize("name,bad,good", CASES, ids=[c[0] for c in CASES])
def test_refuses_illegal_and_accepts_the_limit(name, bad, good):
    with pytest.raises(StackError):
        Stack(**{**LEGAL, **bad})
    Stack(**{**LEGAL, **good})


def test_gate_contact_gaps_set_each_contact_height():
    stack = Stack(type="nmos", w=0.5, nf=2, gate_contacts="above above", gate_contact_gaps="0.14 0.5")
    assert [round(stack.gate_contact_box(i)[1], 3) for i in range(2)] == [0.64, 1.0]
    assert Stack(type="nmos", w=0.5, nf=2, gate_contacts="above above").gate_contact_gaps == [0.14, 0.14]


def test_row_cell_refuses_before_klayout_can_swallow_the_error():
    from sg13dp.pcells.row import RowCell
    pcells.library()
    layout = db.Layout()
    layout.dbu = 0.001
    row = RowCell(layout, layout.create_cell("c"), 4)
    with pytest.raises(StackError, match="under Act.a"):
        row.stack(0.5, 0.48, type="nmos", w=0.1, nf=1, contacts="0 0")


# ========================================================================
# nmos_iso, the isolated tub
# ========================================================================
ISO = {"type": "nmos_iso", "w": 0.5, "nf": 2, "ring_net": "n9", "well_net": "n5"}


def _drawn(stack):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("iso")
    draw(layout, cell, stack)
    return lambda spec: db.Region(cell.begin_shapes_rec(layout.layer(*spec))).merged()


def _um(box):
    return tuple(round(v / 1000, 3) for v in (box.left, box.bottom, box.right, box.top))


@pytest.mark.parametrize("nf,w", [(1, 0.7), (4, 1.88)])
def test_iso_gate_count_and_total_width(nf, w):
    stack = Stack(**{**ISO, "nf": nf, "w": w})
    gates = _drawn(stack)(tech.GATPOLY) & _drawn(stack)(tech.ACTIV)
    assert gates.count() == nf
    assert sum(p.bbox().height() for p in gates.each()) == tech.to_dbu(nf * w)


def test_iso_tub_layers_keep_the_isolation_rules():
    stack = Stack(**{**ISO, "w": 1.0, "nf": 3})
    region = _drawn(stack)
    tub = stack.tub
    grown = lambda d: tuple(round(v, 3) for v in (tub[0] - d, tub[1] - d, tub[2] + d, tub[3] + d))
    assert _um(region(tech.NBULAY).bbox()) == grown(1.24)
    well = region(tech.NWELL)
    assert well.count() == 1 and next(well.each()).holes() == 1
    assert _um(well.bbox()) == grown(1.64)
    # the ring is NWell over nBuLay, at least nmosi.d wide on every side
    ring = well & region(tech.NBULAY)
    assert ring.width_check(tech.to_dbu(tech.RULES["nmosi.d"])).is_empty()
    # no Activ of the tub lies nearer the NWell than nmosi.c
    inner = region(tech.ACTIV) - well
    assert inner.separation_check(well, tech.to_dbu(0.39)).is_empty()
    assert (inner - db.Region(db.Box(*(tech.to_dbu(v) for v in tub)))).is_empty()


def test_iso_well_tap_is_p_plus_and_ring_tap_n_plus():
    stack = Stack(**{**ISO, "well_tap": "right"})
    region = _drawn(stack)
    tap = db.Region(db.Box(*(tech.to_dbu(v) for v in stack.well_tap_box())))
    assert (tap - region(tech.PSD)).is_empty()
    ring = region(tech.ACTIV) & region(tech.NWELL)
    assert not ring.is_empty() and (ring & region(tech.PSD)).is_empty()
    assert stack.well_tap_box()[2] == pytest.approx(stack.length + 0.51)


def test_iso_ring_contacts_only_on_the_chosen_sides():
    stack = Stack(**{**ISO, "ring_contacts": "top"})
    region = _drawn(stack)
    ring = region(tech.ACTIV) & region(tech.NWELL)
    contacts = region(tech.CONT) & ring
    assert not contacts.is_empty()
    assert contacts.bbox().bottom >= tech.to_dbu(stack.ring_tap_inner()[3])


ISO_CASES = [
    ("no ring net", {"ring_net": ""}, {"ring_net": "n9"}, "ring net and a well net"),
    ("no well net", {"well_net": ""}, {"well_net": "n5"}, "ring net and a well net"),
    ("ring and well one net", {"ring_net": "n5"}, {"ring_net": "n9"}, "separate nets"),
    ("row tap on an iso stack", {"tap": "bottom"}, {"tap": "none"}, "tap must be none"),
    ("unknown well tap side", {"well_tap": "top"}, {"well_tap": "right"}, "well tap"),
    ("ring_out negative", {"ring_out": -0.005}, {"ring_out": 0.0}, "ring_out"),
    ("ring_out off grid", {"ring_out": 0.402}, {"ring_out": 0.405}, "ring_out"),
    ("unknown ring side", {"ring_contacts": "top middle"}, {"ring_contacts": "top left"},
     "ring contact side"),
    ("tub under pSD.k", {"tub": "-0.51 0 1.32 0.63"}, {"tub": "-0.51 0 1.32 0.635"}, "pSD.k"),
    ("tub short of the stack", {"tub": "-0.51 0 1.315 0.7"}, {"tub": "-0.51 0 1.32 0.7"},
     "does not hold"),
    ("tub above the stack's bottom", {"tub": "-0.51 0.005 1.32 0.7"},
     {"tub": "-0.51 0 1.32 0.7"}, "does not hold"),
    ("left well tap onto the stack", {"tub": "-0.505 0 1.32 0.7"}, {"tub": "-0.51 0 1.32 0.7"},
     "well tap under"),
    ("right well tap onto the stack", {"well_tap": "right", "tub": "0 0 1.825 0.7"},
     {"well_tap": "right", "tub": "0 0 1.83 0.7"}, "well tap under"),
    ("tub corner off grid", {"tub": "-0.512 0 1.32 0.7"}, {"tub": "-0.515 0 1.32 0.7"},
     "off the grid"),
    ("tub entry not a number", {"tub": "-0.51 0 x 0.7"}, {"tub": "-0.51 0 1.32 0.7"},
     "not a number"),
    ("tub of three numbers", {"tub": "-0.51 0 1.33"}, {"tub": "-0.51 0 1.32 0.7"}, "four numbers"),
    ("gate pad onto the ring tap", {"gate_contacts": "above none", "gate_contact_gap": 0.47},
     {"gate_contacts": "above none", "gate_contact_gap": 0.465}, "from the ring tap"),
]


@pytest.mark.parametrize("name,bad,good,message", ISO_CASES, ids=[c[0] for c in ISO_CASES])
def test_iso_refuses_illegal_and_accepts_the_limit(name, bad, good, message):
    with pytest.raises(StackError, match=message):
        Stack(**{**ISO, **bad})
    Stack(**{**ISO, **good})


def test_iso_least_tub_draws_legal_tap_areas():
    stack = Stack(**{**ISO, "tub": "-0.51 0 1.32 0.635"})
    region = _drawn(stack)
    tap = db.Region(db.Box(*(tech.to_dbu(v) for v in stack.well_tap_box())))
    implant = region(tech.PSD).interacting(tap)
    assert implant.area() >= tech.RULES["pSD.k"] * 1e6
    metal = region(tech.METAL1).interacting(tap)
    assert metal.count() == 1 and metal.area() >= tech.RULES["M1.d"] * 1e6
    assert (region(tech.CONT) & tap).count() >= 1
