# ------------------------------------------------------------------------
# test_gp_crosscheck.py  carry cell's CI to CO against a hand-written deck
# ------------------------------------------------------------------------
import os

import pytest

import libcheck
import spicerun

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIBERTY = os.path.join(ROOT, "build", "lib", "sg13dp_typ_1p20V_25C.lib")
NETLIST = os.path.join(ROOT, "build", "extracted", "sg13dp_gp_1.spice")
DECK    = os.path.join(ROOT, "tests", "cases", "gp_crosscheck.sp")
CELL    = "sg13dp_gp_1"

# input slew (ns), load (pF), window per edge (ns), time step. At the
# first point the rising and falling delays lie within 5 % of each other,
# so the second, where they differ by 18 %, tells a swapped edge apart.
RUNS = {"timing": (0.0966, 0.0234, 4, "5p"),
        "edges":  (0.0966, 0.3,    8, "5p")}
EDGE_RUNS = [pytest.param("timing", edge, id=f"timing-{edge}", marks=pytest.mark.xfail(
                 reason="listed miss: rise and fall are within 5 % at this point", strict=True))
             for edge in ("rise", "fall")] + \
            [pytest.param("edges", edge, id=f"edges-{edge}") for edge in ("rise", "fall")]

# deck instance and the side state it holds; CO follows CI in each
INSTANCES = {"g00": "!G1&!G2&P", "g01": "!G1&G2&P", "g10": "G1&!G2&P"}
OTHER = {"rise": "fall", "fall": "rise"}
LIB = libcheck.CellLiberty(LIBERTY, CELL)


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    return spicerun.kept(tmp_path_factory.mktemp("gp_crosscheck"), DECK, NETLIST, RUNS, ROOT)


def _group():
    """The CI to CO timing group, which holds the largest of its three states."""
    return LIB.group("timing", "CO", "CI", set(INSTANCES.values()))


def _by_state(figures, edge, quantity):
    return {name: figures[f"{name}_{edge}_{quantity}"] * 1e9 for name in INSTANCES}


@pytest.mark.parametrize("run", list(RUNS))
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_ci_to_co_matches_the_largest_state(deck, run, edge):
    group = _group()
    figures = spicerun.figures(deck, run)
    for quantity, table in (("delay", f"cell_{edge}"), ("slew", f"{edge}_transition")):
        by_state = _by_state(figures, edge, quantity)
        name, measured = libcheck.worst(by_state)
        liberty = LIB.value(group, table, *RUNS[run][:2])
        assert libcheck.time_close(measured, liberty), \
            f"{table}: Liberty {liberty:.4f} ns, deck's largest {measured:.4f} ns ({name}) of {by_state}"


@pytest.mark.parametrize("run", list(RUNS))
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_liberty_is_not_below_any_state(deck, run, edge):
    group = _group()
    figures = spicerun.figures(deck, run)
    for quantity, table in (("delay", f"cell_{edge}"), ("slew", f"{edge}_transition")):
        liberty = LIB.value(group, table, *RUNS[run][:2])
        for name, measured in _by_state(figures, edge, quantity).items():
            assert libcheck.not_below(measured, liberty), \
                f"{table}: Liberty {liberty:.4f} ns below {name}'s {measured:.4f} ns"


@pytest.mark.parametrize("run, edge", EDGE_RUNS)
def test_other_edge_or_scale_falls_outside(deck, run, edge):
    group = _group()
    _, measured = libcheck.worst(_by_state(spicerun.figures(deck, run), edge, "delay"))
    grid = RUNS[run][:2]
    delay = LIB.value(group, f"cell_{edge}", *grid)
    other = LIB.value(group, f"cell_{OTHER[edge]}", *grid)
    assert not libcheck.time_close(measured, other), f"the {OTHER[edge]} table also passes: {other:.4f} ns"
    assert not libcheck.time_close(measured, 2 * delay) and not libcheck.time_close(measured, delay / 2)


@pytest.mark.parametrize("figures, expected", [
    ({"g00": 0.12, "g01": 0.10, "g10": 0.11}, ("g00", 0.12)),
    ({"g00": 0.10, "g01": 0.11, "g10": 0.12}, ("g10", 0.12)),
    ({"g00": 0.11, "g01": 0.12, "g10": 0.10}, ("g01", 0.12))])
def test_worst_pick_takes_the_largest_in_any_order(figures, expected):
    assert libcheck.worst(figures) == expected
