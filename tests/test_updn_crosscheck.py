# ------------------------------------------------------------------------
# test_updn_crosscheck.py  strobe gate's EN edges against a hand-written deck
# ------------------------------------------------------------------------
import os

import pytest

import libcheck
import spicerun
from sg13dp import libread

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIBERTY = os.path.join(ROOT, "build", "lib", "sg13dp_typ_1p20V_25C.lib")
NETLIST = os.path.join(ROOT, "build", "extracted", "sg13dp_updn_1.spice")
DECK    = os.path.join(ROOT, "tests", "cases", "updn_crosscheck.sp")
CELL    = "sg13dp_updn_1"

TYPICAL = {"corner": "mos_tt", "vdd": "1.2", "temp": "25"}
SLOW    = {"corner": "mos_ss", "vdd": "1.08", "temp": "125"}

# input slew (ns), load on each output (pF), window per edge (ns), time step, corner.
# The spread runs load each output with a driver input pin (10 fF) and drive
# EN with a 100 ps ramp (0.06 ns from 20 to 80 %), at which the gate is balanced.
# With 3 ns windows ngspice stopped at the third edge with a time step too
# small, as the full adder's deck did, so the windows are 4 ns.
RUNS = {
    "timing":      (0.0966, 0.0234, 4, "2p", TYPICAL),
    "edges":       (0.6408, 0.001,  4, "2p", TYPICAL),
    "spread_typ":  (0.06,   0.010,  4, "1p", TYPICAL),
    "spread_slow": (0.06,   0.010,  4, "1p", SLOW),
    "spread_low":  (0.0186, 0.010,  4, "1p", TYPICAL),
    "spread_high": (0.0966, 0.010,  4, "1p", TYPICAL),
}
# spread_low and spread_high are the grid points on either side of the
# spread runs' EN slew, at their load

# the strobe gate's share of the slice's bit-to-bit skew, typical and slow
SPREAD_LIMIT_PS = {"spread_typ": 3.0, "spread_slow": 5.0}

# the spread read from the typical tables, interpolated to 0.06 ns, agrees
# with the deck's within this
SPREAD_AGREEMENT_PS = 1.5
# and the tables agree with the deck within this at the grid points on
# either side of 0.06 ns
SPREAD_GRID_AGREEMENT = 0.01

# (output, output edge, when, deck prefix)
ARCS = [("UP", "rise", "!SB", "up"), ("UP", "fall", "!SB", "up"),
        ("DN", "fall", "SB", "dn"), ("DN", "rise", "SB", "dn")]

# DN's rising and falling delays lie within 5 % of each other at the first
# grid point, so a second point, where they differ by 15 %, tells a swapped
# edge apart
EDGE_CASES = [pytest.param("timing", *arc, id=f"timing-{arc[0]}-{arc[1]}",
                           marks=[pytest.mark.xfail(reason="listed miss: DN's rise and fall are "
                                                    "within 5 % at this point", strict=True)]
                           if arc[0] == "DN" else [])
              for arc in ARCS] + \
             [pytest.param("edges", *arc, id=f"edges-{arc[0]}-{arc[1]}") for arc in ARCS[2:]]
OTHER = {"rise": "fall", "fall": "rise"}
LIB = libcheck.CellLiberty(LIBERTY, CELL)


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    return spicerun.kept(tmp_path_factory.mktemp("updn_crosscheck"), DECK, NETLIST, RUNS, ROOT)


def spread_ps(figures):
    """EN rising to UP rising, less EN rising to DN falling."""
    return (figures["up_rise_delay"] - figures["dn_fall_delay"]) * 1e12


def within_share(spread, run):
    return abs(spread) <= SPREAD_LIMIT_PS[run]


# ========================================================================
# Delay and slew at a grid point
# ========================================================================
@pytest.mark.parametrize("run", ["timing", "edges", "spread_low", "spread_high"])
@pytest.mark.parametrize("output, edge, when, prefix", ARCS, ids=[f"{a[0]}-{a[1]}" for a in ARCS])
def test_en_edges_match_the_deck(deck, run, output, edge, when, prefix):
    group = LIB.group("timing", output, "EN", {when})
    figures = spicerun.figures(deck, run)
    for quantity, table in (("delay", f"cell_{edge}"), ("slew", f"{edge}_transition")):
        measured = figures[f"{prefix}_{edge}_{quantity}"] * 1e9
        liberty = LIB.value(group, table, *RUNS[run][:2])
        assert libcheck.time_close(measured, liberty), \
            f"{table} of EN to {output}: Liberty {liberty:.4f} ns, deck {measured:.4f} ns"


@pytest.mark.parametrize("run, output, edge, when, prefix", EDGE_CASES)
def test_other_edge_or_scale_falls_outside(deck, run, output, edge, when, prefix):
    group = LIB.group("timing", output, "EN", {when})
    measured = spicerun.figures(deck, run)[f"{prefix}_{edge}_delay"] * 1e9
    grid = RUNS[run][:2]
    delay = LIB.value(group, f"cell_{edge}", *grid)
    other = LIB.value(group, f"cell_{OTHER[edge]}", *grid)
    assert not libcheck.time_close(measured, other), f"the {OTHER[edge]} table also passes: {other:.4f} ns"
    assert not libcheck.time_close(measured, 2 * delay) and not libcheck.time_close(measured, delay / 2)


# ========================================================================
# Spread at the driver's pin load
# ========================================================================
@pytest.mark.parametrize("run", ["spread_typ", "spread_slow"])
def test_spread_is_within_the_skew_share(deck, run):
    spread = spread_ps(spicerun.figures(deck, run))
    assert within_share(spread, run), f"{run}: spread {spread:.2f} ps"


@pytest.mark.parametrize("spread, inside", [(2.99, True), (3.01, False), (-2.99, True), (-3.01, False)])
def test_share_limit_in_both_senses(spread, inside):
    assert within_share(spread, "spread_typ") == inside


# UP's rising delay bends between the slews 0.0186 and 0.0966 ns, where the
# tables agree with the deck within 0.25 %, and the chord reads it 1.83 ps
# low at 0.06 ns; DN's falling delay there is 0.21 ps high
@pytest.mark.xfail(reason="listed miss: at EN slew 0.06 ns and 10 fF the tables give -1.54 ps "
                          "and the deck +0.50 ps, from interpolation between the slews 0.0186 "
                          "and 0.0966 ns: UP rise 86.72 ps against the deck's 88.55 ps, "
                          "DN fall 88.26 ps against 88.05 ps", strict=True)
def test_spread_agrees_with_the_typical_tables(deck):
    slew, load = RUNS["spread_typ"][:2]
    up = libread.interpolate(LIB.group("timing", "UP", "EN", {"!SB"}).one("cell_rise"), slew, load)
    down = libread.interpolate(LIB.group("timing", "DN", "EN", {"SB"}).one("cell_fall"), slew, load)
    spread = spread_ps(spicerun.figures(deck, "spread_typ"))
    assert abs((up - down) * 1000 - spread) <= SPREAD_AGREEMENT_PS, \
        f"tables give {(up - down) * 1000:.2f} ps, the deck {spread:.2f} ps"


@pytest.mark.parametrize("run", ["spread_low", "spread_high"])
def test_tables_agree_with_the_deck_beside_the_spread_slew(deck, run):
    figures = spicerun.figures(deck, run)
    for output, when, table, measure in (("UP", "!SB", "cell_rise", "up_rise_delay"),
                                         ("DN", "SB", "cell_fall", "dn_fall_delay")):
        liberty = LIB.value(LIB.group("timing", output, "EN", {when}), table, *RUNS[run][:2])
        measured = figures[measure] * 1e9
        assert abs(liberty - measured) <= SPREAD_GRID_AGREEMENT * measured, \
            f"{run}: {table} of EN to {output}: Liberty {liberty * 1000:.2f} ps, deck {measured * 1000:.2f} ps"


@pytest.mark.parametrize("up, down, expected", [(1.05e-10, 1.00e-10, 5.0), (1.00e-10, 1.05e-10, -5.0)])
def test_spread_takes_up_less_down_in_either_order(up, down, expected):
    assert spread_ps({"up_rise_delay": up, "dn_fall_delay": down}) == pytest.approx(expected)


def test_spread_without_a_figure_fails():
    with pytest.raises(KeyError):
        spread_ps({"up_rise_delay": 1e-10})
