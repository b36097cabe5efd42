# ------------------------------------------------------------------------
# test_char_crosscheck.py  characteriser figures against independent checks
# ------------------------------------------------------------------------
import functools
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
REFERENCE     = os.path.join(ROOT, "tests", "cases", "xor2_energy_reference.sp")
CELL          = "sg13dp_xor2_1"
VDD           = 1.2

# deck runs: input slew (ns), load (pF), window per edge (ns), time step
RUNS = {
    "timing": (0.6408, 0.039, 5, "5p"),
}


# ========================================================================
# Inputs
# ========================================================================
def _need(path, what):
    if not os.path.isfile(path):
        pytest.fail(f"{what} {os.path.relpath(path, ROOT)} is missing")


# read once a session; a missing Liberty fails every test that asks
@functools.cache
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


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    return spicerun.kept(tmp_path_factory.mktemp("energy_reference"), REFERENCE, NETLIST,
                         ENERGY_RUNS, ROOT)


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
# The Liberty's internal energy is held against xor2_energy_reference.sp,
# a deck that shares neither the characteriser's integration nor its step
# control: gear, reltol 1e-5, every step at most an eighth of the input
# ramp over the whole run, and the supply charge taken by an integrator
# that the solver carries with the circuit. At reltol 1e-6 its figures
# move by up to 0.15 fJ, with a step bound of a thirty-second of the ramp
# by up to 0.06 fJ.
ENERGY_TOLERANCE_PJ = 0.0005

# smallest and largest input slew and load of the Liberty's index, where
# its figures are simulated grid points
ENERGY_SLEWS_NS = (0.0186, 2.5074)
ENERGY_LOADS_PF = (0.001, 0.3)
HEAVY_PF        = 0.3
LOAD_ENERGY_PJ  = HEAVY_PF * VDD * VDD

# Each edge is followed by the characteriser's window: the ramp, then
# 0.5 ns and 60 ns per pF of load, over which the figure of an edge is
# defined, with the mean DC leakage of the states before and after taken
# off for its length (a few thousandths of a fJ). The stack nodes between
# an off and an on device (k, m) creep below threshold for tens of ns, so
# the cell's current comes down to its leakage only slowly: at 1 fF a
# window 30 ns longer draws about 0.2 fJ more. The deck keeps the window
# that defines the figure.
SETTLE_NS        = 0.5
SETTLE_NS_PER_PF = 60.0
STEPS_PER_RAMP   = 8


def _run_name(slew, load):
    return f"slew{slew}_load{load}"


def _energy_run(slew, load):
    ramp = slew * spicerun.RAMP_PER_SLEW
    window = round(ramp + SETTLE_NS + SETTLE_NS_PER_PF * load, 6)
    return (slew, load, window, f"{ramp / STEPS_PER_RAMP:.6g}n")


ENERGY_RUNS = {_run_name(slew, load): _energy_run(slew, load)
               for slew in ENERGY_SLEWS_NS for load in ENERGY_LOADS_PF}

# An output has settled when it is within 1 % of VDD of its rail and what
# its load has still to draw is below a tenth of the tolerance.
SETTLED_SHARE = 0.01

# (edge, deck cell, deck window, when, power table, state before, after);
# the deck's window 1 is A rising, window 2 A falling
EDGES = [
    ("pos_rise", "pos", 1, "!B", "rise_power", "!A&!B", "A&!B"),
    ("pos_fall", "pos", 2, "!B", "fall_power", "A&!B",  "!A&!B"),
    ("neg_fall", "neg", 1, "B",  "fall_power", "!A&B",  "A&B"),
    ("neg_rise", "neg", 2, "B",  "rise_power", "A&B",   "!A&B"),
]
EDGE = {edge[0]: edge for edge in EDGES}
OTHER_POWER = {"rise_power": "fall_power", "fall_power": "rise_power"}

# Cases that miss the tolerance stay in, each listed with its figures:
# {(edge, slew, load): "Liberty ... fJ, reference ... fJ"}
MISSES = {}


def _cases():
    cases = []
    for name in EDGE:
        for slew in ENERGY_SLEWS_NS:
            for load in ENERGY_LOADS_PF:
                marks = []
                if (name, slew, load) in MISSES:
                    marks.append(pytest.mark.xfail(
                        strict=True, reason=f"listed miss: {MISSES[(name, slew, load)]}"))
                cases.append(pytest.param(name, slew, load, marks=marks,
                                          id=f"{name}-{slew}ns-{load}pF"))
    return cases


def _leakage_pw(state):
    found = [g for g in _cell().each("leakage_power") if g.get("when") == state]
    if len(found) != 1:
        pytest.fail(f"{CELL} has {len(found)} leakage_power groups when {state}, not one")
    return found[0].number("value")


def _drawn_pj(reference, name, slew, load):
    """Energy drawn from VDD over the edge's window, its output settled at
    both ends."""
    _, cell, window, _, power, _, _ = EDGE[name]
    figures = _figures(reference, _run_name(slew, load))
    rises = power == "rise_power"
    limit = min(SETTLED_SHARE * VDD, ENERGY_TOLERANCE_PJ / 10 / (load * VDD))
    for label, value, rail in (("starts", figures[f"{cell}_v{window - 1}"], 0.0 if rises else VDD),
                               ("ends", figures[f"{cell}_v{window}"], VDD if rises else 0.0)):
        assert abs(value - rail) <= limit, \
            f"{name} at {slew} ns, {load} pF: X {label} at {value:.6f} V, not settled"
    return -(figures[f"{cell}_q{window}"] - figures[f"{cell}_q{window - 1}"]) * VDD * 1e12


def _internal_pj(reference, name, slew, load):
    """The deck's internal energy of an edge, as the characteriser defines it."""
    _, _, _, _, power, before, after = EDGE[name]
    window_ns = ENERGY_RUNS[_run_name(slew, load)][2]
    leakage = (_leakage_pw(before) + _leakage_pw(after)) / 2 * window_ns * 1e-9
    load_part = load * VDD * VDD if power == "rise_power" else 0.0
    return _drawn_pj(reference, name, slew, load) - leakage - load_part


def _liberty_pj(name, slew, load, when=None, power=None):
    _, _, _, own_when, own_power, _, _ = EDGE[name]
    return _table("internal_power", "A", when or own_when, power or own_power, slew, load)


@pytest.mark.parametrize("name, slew, load", _cases())
def test_energy_matches_the_reference(reference, name, slew, load):
    measured = _internal_pj(reference, name, slew, load)
    liberty = _liberty_pj(name, slew, load)
    assert abs(measured - liberty) <= ENERGY_TOLERANCE_PJ, \
        f"{name} at {slew} ns, {load} pF: Liberty {liberty * 1e3:.4f} fJ, " \
        f"reference {measured * 1e3:.4f} fJ"


# Wrong figures within twice the tolerance of the right one, where no
# deck figure could tell them apart; each is tested at the other points.
# At 1 fF a rising output draws about as much with B high as with B low
# (6.45 against 6.52 fJ at the smallest slew, 13.33 against 14.21 fJ at
# the largest), so a swapped when of a rising edge is tested at 0.3 pF
# only. The falling edge with B high draws close to nothing at 0.3 pF
# (-1.1 fJ at the smallest slew, -0.2 fJ at the largest) and at 1 fF at
# the smallest slew (-1.5 fJ), so a halved figure of it is tested at 1 fF
# and the largest slew only, and a doubled one everywhere but at 0.3 pF
# and the largest slew.
UNTOLD = {
    ("pos_rise", 0.0186, 0.001): {"other when"},
    ("pos_rise", 2.5074, 0.001): {"other when"},
    ("neg_rise", 0.0186, 0.001): {"other when"},
    ("neg_rise", 2.5074, 0.001): {"other when"},
    ("neg_fall", 0.0186, 0.001): {"halved"},
    ("neg_fall", 0.0186, 0.3):   {"halved"},
    ("neg_fall", 2.5074, 0.3):   {"doubled", "halved"},
}


@pytest.mark.parametrize("name, slew, load", _cases())
def test_swapped_or_scaled_energy_falls_outside(reference, name, slew, load):
    _, _, _, when, power, _, _ = EDGE[name]
    measured = _internal_pj(reference, name, slew, load)
    liberty = _liberty_pj(name, slew, load)
    wrong = {
        "other edge": _liberty_pj(name, slew, load, power=OTHER_POWER[power]),
        "other when": _liberty_pj(name, slew, load, when=OTHER_WHEN[when]),
        "doubled":    2 * liberty,
        "halved":     liberty / 2,
    }
    untold = UNTOLD.get((name, slew, load), set())
    for label, value in wrong.items():
        if label in untold:
            assert abs(value - liberty) <= 2 * ENERGY_TOLERANCE_PJ, \
                f"{name} at {slew} ns, {load} pF: {label} can now be told, take it off UNTOLD"
        else:
            assert abs(measured - value) > ENERGY_TOLERANCE_PJ, \
                f"{name} at {slew} ns, {load} pF: {label} ({value * 1e3:.4f} fJ) passes"


@pytest.mark.parametrize("slew", ENERGY_SLEWS_NS)
@pytest.mark.parametrize("name", ["pos_rise", "neg_rise"])
def test_rising_edge_draws_the_load_energy(reference, name, slew):
    # the cell's own share at 0.3 pF is 5 to 14 fJ, up to 3 % of C VDD^2
    drawn = _drawn_pj(reference, name, slew, HEAVY_PF)
    assert 1.0 <= drawn / LOAD_ENERGY_PJ <= 1.05, \
        f"{name} at {slew} ns draws {drawn:.5f} pJ against C VDD^2 = {LOAD_ENERGY_PJ:.5f} pJ"


@pytest.mark.parametrize("slew", ENERGY_SLEWS_NS)
def test_falling_edge_draws_far_below_the_load_energy(reference, slew):
    fall = _liberty_pj("pos_fall", slew, HEAVY_PF)
    assert 0 < fall < 0.1 * LOAD_ENERGY_PJ
    assert _drawn_pj(reference, "pos_fall", slew, HEAVY_PF) < 0.1 * LOAD_ENERGY_PJ
