# ------------------------------------------------------------------------
# test_char_crosscheck.py  characteriser figures against independent checks
# ------------------------------------------------------------------------
import os

import pytest

import libcheck
import spicerun
from sg13dp import libread

ROOT          = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIBERTY       = os.path.join(ROOT, "build", "lib", "sg13dp_typ_1p20V_25C.lib")
NETLIST       = os.path.join(ROOT, "build", "extracted", "sg13dp_xor2_1.spice")
SCHEMATIC     = os.path.join(ROOT, "cells", "sg13dp_xor2_1.spice")
DECK          = os.path.join(ROOT, "tests", "cases", "xor2_crosscheck.sp")
CELL          = "sg13dp_xor2_1"
VDD           = 1.2

# deck runs: input slew (ns), load (pF), window per edge (ns), time step
RUNS = {
    "timing": (0.6408, 0.039, 5, "5p"),
    "energy": (0.174,  0.3,   20, "10p"),
}

# The supply current of a settled cell carries a few nA of solver noise,
# which is about 0.1 fJ over a 20 ns window. The tolerance is five times that.
ENERGY_TOLERANCE_PJ = 0.0005
SETTLED_V           = 1e-4


# ========================================================================
# Inputs
# ========================================================================
def _need(path, what):
    if not os.path.isfile(path):
        pytest.fail(f"{what} {os.path.relpath(path, ROOT)} is missing")


def _cell():
    _need(LIBERTY, "the Liberty")
    return libread.read(LIBERTY).one("cell", CELL)


def _group(kind, related, when):
    found = [g for g in _cell().one("pin", "X").each(kind)
             if g.get("related_pin") == related and g.get("when") == when]
    if len(found) != 1:
        pytest.fail(f"pin X has {len(found)} {kind} groups for {related} when {when}, not one")
    return found[0]


def _table(kind, related, when, table, slew, load):
    return libread.lookup(_group(kind, related, when).one(table), slew, load)


# ========================================================================
# ngspice runs
# ========================================================================
@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    return spicerun.kept(tmp_path_factory.mktemp("crosscheck"), DECK, NETLIST, RUNS, ROOT)


_figures = spicerun.figures


# ========================================================================
# Delay and slew
# ========================================================================
# (deck prefix, when, sense, delay table, slew table)
ARCS = [
    ("pos_rise", "!B", "positive_unate", "cell_rise", "rise_transition"),
    ("pos_fall", "!B", "positive_unate", "cell_fall", "fall_transition"),
    ("neg_fall", "B",  "negative_unate", "cell_fall", "fall_transition"),
    ("neg_rise", "B",  "negative_unate", "cell_rise", "rise_transition"),
]
OTHER_EDGE = {"cell_rise": "cell_fall", "cell_fall": "cell_rise",
              "rise_transition": "fall_transition", "fall_transition": "rise_transition"}
OTHER_WHEN = {"!B": "B", "B": "!B"}


def _timing_pairs(deck, prefix, delay, slew):
    figures = _figures(deck, "timing")
    return [(figures[f"{prefix}_delay"] * 1e9, delay), (figures[f"{prefix}_slew"] * 1e9, slew)]


@pytest.mark.parametrize("prefix, when, sense, delay, slew", ARCS, ids=[a[0] for a in ARCS])
def test_delay_and_slew_match_the_deck(deck, prefix, when, sense, delay, slew):
    grid = RUNS["timing"][:2]
    assert _group("timing", "A", when).get("timing_sense") == sense
    for measured, table in _timing_pairs(deck, prefix, delay, slew):
        liberty = _table("timing", "A", when, table, *grid)
        assert libcheck.time_close(measured, liberty), \
            f"{table} when {when}: Liberty {liberty:.4f} ns, deck {measured:.4f} ns"


@pytest.mark.parametrize("prefix, when, sense, delay, slew", ARCS, ids=[a[0] for a in ARCS])
def test_swapped_edge_or_when_falls_outside(deck, prefix, when, sense, delay, slew):
    grid = RUNS["timing"][:2]
    for measured, table in _timing_pairs(deck, prefix, delay, slew):
        edge = _table("timing", "A", when, OTHER_EDGE[table], *grid)
        other = _table("timing", "A", OTHER_WHEN[when], table, *grid)
        assert not libcheck.time_close(measured, edge), f"{table} when {when}: other edge {edge:.4f} ns"
        assert not libcheck.time_close(measured, other), f"{table} when {when}: other when {other:.4f} ns"


# ========================================================================
# Pin capacitance
# ========================================================================
# SG13G2 Process Specification, Rev. 1.2, section 2.16 (Layer Thickness
# Values): thin gate oxide TGOXPW over PWell (NMOS) and TGOXNW over NWell
# (PMOS), in nm. Attachment A, condition A.x, relates them to Cox through
# the relative permittivity 3.9.
TOX_NM      = {"sg13_lv_nmos": 2.65, "sg13_lv_pmos": 2.45}
EPS_OX      = 3.9 * 8.854e-3                 # fF/um

# same document, sections 2.1 (NMOS) and 2.2 (PMOS): CMILLERN and
# CMILLERP, gate overlap per um of width, counted at source and drain
MILLER      = {"sg13_lv_nmos": 0.36, "sg13_lv_pmos": 0.35}   # fF/um

# The Liberty figure is the mean over a full input swing. Each device is
# below threshold over about 0.5 V of the 1.2 V swing, where only depletion
# and overlap remain, and in saturation the channel gives about two thirds
# of Cox W L. The figure is therefore expected at one half to three
# quarters of the full oxide and overlap figure. The band is wider than
# that and still excludes a factor of two either way.
CAP_BAND    = (0.35, 0.9)


def _gate_devices(pin):
    _need(SCHEMATIC, "the schematic")
    devices = []
    for line in open(SCHEMATIC):
        if not line.startswith("M"):
            continue
        fields = line.split()
        if fields[2] != pin:
            continue
        sizes = dict(field.split("=") for field in fields[6:])
        for key in ("w", "l"):
            if not sizes[key].endswith("u"):
                pytest.fail(f"{fields[0]}: {key} = {sizes[key]} is not in um")
        devices.append((fields[5], float(sizes["w"][:-1]), float(sizes["l"][:-1])))
    return devices


def _full_gate_pf(pin):
    total = 0.0
    for model, width, length in _gate_devices(pin):
        cox = EPS_OX / (TOX_NM[model] * 1e-3)
        total += cox * width * length + 2 * MILLER[model] * width
    return total * 1e-3


def test_gate_area_of_each_input():
    for pin in ("A", "B"):
        area = sum(width * length for _, width, length in _gate_devices(pin))
        assert area == pytest.approx(2 * 0.75 * 0.13 + 2 * 1.01 * 0.13)


@pytest.mark.parametrize("pin", ["A", "B"])
def test_pin_capacitance_against_the_gate_oxide(pin):
    full = _full_gate_pf(pin)
    low, high = CAP_BAND
    for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
        ratio = _cell().one("pin", pin).number(key) / full
        assert low <= ratio <= high, f"{pin} {key} is {ratio:.2f} of the full gate figure"
        assert not low <= 2 * ratio <= high and not low <= ratio / 2 <= high


# ========================================================================
# Energy
# ========================================================================
LOAD_ENERGY_PJ = RUNS["energy"][1] * VDD * VDD

# (deck prefix, when, power table, output rises)
EDGES = [
    ("pos_rise", "!B", "rise_power", True),
    ("pos_fall", "!B", "fall_power", False),
    ("neg_rise", "B",  "rise_power", True),
    ("neg_fall", "B",  "fall_power", False),
]


# Leakage is left in, because it is below 0.01 fJ per window.
def _drawn_pj(deck, prefix):
    figures = _figures(deck, "energy")
    end = figures[f"{prefix}_end"]
    target = VDD if prefix.endswith("rise") else 0.0
    assert abs(end - target) < SETTLED_V, f"{prefix}: X ends at {end:.6f} V, not settled"
    return -figures[f"{prefix}_charge"] * VDD * 1e12


def _liberty_drawn_pj(prefix, when, table, rises):
    slew, load = RUNS["energy"][:2]
    internal = _table("internal_power", "A", when, table, slew, load)
    return internal + (LOAD_ENERGY_PJ if rises else 0.0)


def test_rising_edge_draws_the_load_energy(deck):
    # the cell's own share at 0.3 pF is a few fJ
    drawn = _drawn_pj(deck, "pos_rise")
    assert 1.0 <= drawn / LOAD_ENERGY_PJ <= 1.05, \
        f"rising edge draws {drawn:.5f} pJ against C VDD^2 = {LOAD_ENERGY_PJ:.5f} pJ"


@pytest.mark.parametrize("prefix, when, table, rises", EDGES, ids=[e[0] for e in EDGES])
def test_energy_matches_the_deck(deck, prefix, when, table, rises):
    drawn = _drawn_pj(deck, prefix)
    liberty = _liberty_drawn_pj(prefix, when, table, rises)
    assert abs(drawn - liberty) <= ENERGY_TOLERANCE_PJ, \
        f"{table} when {when}: Liberty {liberty:.5f} pJ drawn, deck {drawn:.5f} pJ"


@pytest.mark.parametrize("prefix, when, table, rises", EDGES, ids=[e[0] for e in EDGES])
def test_swapped_or_doubled_energy_falls_outside(deck, prefix, when, table, rises):
    drawn = _drawn_pj(deck, prefix)
    other_table = "fall_power" if rises else "rise_power"
    grid = RUNS["energy"][:2]
    internal = _table("internal_power", "A", when, table, *grid)
    load_part = LOAD_ENERGY_PJ if rises else 0.0
    wrong = {
        "other edge": _table("internal_power", "A", when, other_table, *grid) + load_part,
        "other when": _table("internal_power", "A", OTHER_WHEN[when], table, *grid) + load_part,
        "doubled":    2 * internal + load_part,
        "halved":     internal / 2 + load_part,
    }
    for label, value in wrong.items():
        assert abs(drawn - value) > ENERGY_TOLERANCE_PJ, f"{table} when {when}: {label} passes"


def test_falling_edge_draws_far_below_the_load_energy(deck):
    slew, load = RUNS["energy"][:2]
    fall = _table("internal_power", "A", "!B", "fall_power", slew, load)
    assert 0 < fall < 0.1 * LOAD_ENERGY_PJ
    assert _drawn_pj(deck, "pos_fall") < 0.1 * LOAD_ENERGY_PJ
