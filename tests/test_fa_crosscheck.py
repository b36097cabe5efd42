# ------------------------------------------------------------------------
# test_fa_crosscheck.py  full adder Liberty against a hand-written deck
# ------------------------------------------------------------------------
import os

import pytest

import libcheck
import spicerun

ROOT          = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIBERTY       = os.path.join(ROOT, "build", "lib", "sg13dp_typ_1p20V_25C.lib")
NETLIST       = os.path.join(ROOT, "build", "extracted", "sg13dp_fa_1.spice")
DECK          = os.path.join(ROOT, "tests", "cases", "fa_crosscheck.sp")
CELL          = "sg13dp_fa_1"
VDD           = 1.2

# deck runs: input slew (ns), load on each output (pF), window per edge (ns), time step
RUNS = {
    "timing": (0.0966, 0.0234, 4, "5p"),
    "energy": (0.174,  0.0648, 8, "5p"),
}

# The deck's windows and leakage differ from the characteriser's, which
# moves the internal energy of an edge by a few percent.
ENERGY_SHARE_TOLERANCE = 0.05
SETTLED_V              = 0.01

# deck instance and the side state it holds
INSTANCES = {"c1": "!A&B", "c2": "A&!B", "s1": "!A&!B", "s2": "A&B", "a3": "B&!CI", "a4": "!B&CI"}

# (output, input, output edge, deck instances of the group's two states)
ARCS = [
    ("CO", "CI", "rise", ("c1", "c2")),
    ("CO", "CI", "fall", ("c1", "c2")),
    ("S",  "CI", "fall", ("c1", "c2")),
    ("S",  "CI", "rise", ("c1", "c2")),
    ("S",  "CI", "rise", ("s1", "s2")),
    ("S",  "CI", "fall", ("s1", "s2")),
    ("S",  "A",  "fall", ("a3", "a4")),
    ("S",  "A",  "rise", ("a3", "a4")),
    ("CO", "A",  "rise", ("a3", "a4")),
    ("CO", "A",  "fall", ("a3", "a4")),
]
OTHER = {"rise": "fall", "fall": "rise"}


# ========================================================================
# Liberty
# ========================================================================
LIB = libcheck.CellLiberty(LIBERTY, CELL)


def _group(kind, output, related, instances):
    return LIB.group(kind, output, related, {INSTANCES[name] for name in instances})


chosen_state = LIB.chosen_state


def _instance(state, instances):
    found = [name for name in instances if INSTANCES[name] == state]
    if len(found) != 1:
        pytest.fail(f"state {state} is none of {', '.join(instances)}")
    return found[0]


def _value(group, table, run):
    return LIB.value(group, table, *RUNS[run][:2])


# ========================================================================
# ngspice runs
# ========================================================================
@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    return spicerun.kept(tmp_path_factory.mktemp("fa_crosscheck"), DECK, NETLIST, RUNS, ROOT)


_figures = spicerun.figures


# ========================================================================
# Delay and slew
# ========================================================================
def _arc_id(arc):
    return f"{arc[1]}-{arc[0]}-{arc[2]}-{arc[3][0]}"


@pytest.mark.parametrize("output, related, edge, instances", ARCS, ids=[_arc_id(a) for a in ARCS])
def test_delay_and_slew_match_the_deck(deck, output, related, edge, instances):
    group = _group("timing", output, related, instances)
    name = _instance(chosen_state(group, edge), instances)
    figures = _figures(deck, "timing")
    for quantity, table in (("delay", f"cell_{edge}"), ("slew", f"{edge}_transition")):
        measured = figures[f"{name}_{output.lower()}_{edge}_{quantity}"] * 1e9
        liberty = _value(group, table, "timing")
        assert libcheck.time_close(measured, liberty), \
            f"{table} of {related} to {output}: Liberty {liberty:.4f} ns, deck {measured:.4f} ns"


@pytest.mark.parametrize("output, related, edge, instances", ARCS, ids=[_arc_id(a) for a in ARCS])
def test_other_edge_falls_outside(deck, output, related, edge, instances):
    group = _group("timing", output, related, instances)
    name = _instance(chosen_state(group, edge), instances)
    measured = _figures(deck, "timing")[f"{name}_{output.lower()}_{edge}_delay"] * 1e9
    other = _value(group, f"cell_{OTHER[edge]}", "timing")
    assert not libcheck.time_close(measured, other), f"the {OTHER[edge]} table also passes: {other:.4f} ns"
    assert not libcheck.time_close(measured, 2 * _value(group, f"cell_{edge}", "timing"))
    assert not libcheck.time_close(measured, _value(group, f"cell_{edge}", "timing") / 2)


@pytest.mark.parametrize("output, related, edge, instances", ARCS, ids=[_arc_id(a) for a in ARCS])
def test_named_state_is_the_slower_in_the_deck(deck, output, related, edge, instances):
    # the state was chosen at the middle of the grid and is checked here at another point
    group = _group("timing", output, related, instances)
    name = _instance(chosen_state(group, edge), instances)
    figures = _figures(deck, "timing")
    delays = {instance: figures[f"{instance}_{output.lower()}_{edge}_delay"] for instance in instances}
    slowest = max(delays.values())
    assert delays[name] >= slowest - max(libcheck.TIME_TOLERANCE * slowest, libcheck.TIME_FLOOR_NS * 1e-9), delays


# ========================================================================
# Energy of edges that move both outputs
# ========================================================================
# CO follows the input and S inverts it in every instance below
PAIRS_OF = {"CI": ("c1", "c2"), "A": ("a3", "a4")}
EDGES = [(related, in_edge) for related in ("CI", "A") for in_edge in ("rise", "fall")]


def _drawn_pj(deck, name, in_edge):
    figures = _figures(deck, "energy")
    co_end = figures[f"{name}_co_{in_edge}_end"]
    s_end = figures[f"{name}_s_{OTHER[in_edge]}_end"]
    co_target = VDD if in_edge == "rise" else 0.0
    assert abs(co_end - co_target) < SETTLED_V and abs(s_end - (VDD - co_target)) < SETTLED_V, \
        f"{name}: outputs end at CO {co_end:.4f} V and S {s_end:.4f} V, not settled"
    return -figures[f"{name}_{in_edge}_charge"] * VDD * 1e12


def _edge_energy(related, in_edge):
    """The Liberty's internal energy of one input edge, and the instance of its state.

    The edge's energy is the CO group's table of the edge plus the S group's
    table of the other edge, and both groups must name one state.
    """
    instances = PAIRS_OF[related]
    total, states = 0.0, set()
    for output, edge in (("CO", in_edge), ("S", OTHER[in_edge])):
        states.add(chosen_state(_group("timing", output, related, instances), edge))
        total += _value(_group("internal_power", output, related, instances), f"{edge}_power", "energy")
    if len(states) != 1:
        pytest.fail(f"the CO and S groups of {related} {in_edge} name states {sorted(states)}")
    return total, _instance(states.pop(), instances)


def _internal_pj(deck, name, in_edge):
    return _drawn_pj(deck, name, in_edge) - RUNS["energy"][1] * VDD * VDD


@pytest.mark.parametrize("related, in_edge", EDGES, ids=[f"{e[0]}-{e[1]}" for e in EDGES])
def test_both_outputs_hold_the_edge_energy_once(deck, related, in_edge):
    liberty, name = _edge_energy(related, in_edge)
    internal = _internal_pj(deck, name, in_edge)
    tolerance = ENERGY_SHARE_TOLERANCE * internal
    assert abs(liberty - internal) <= tolerance, \
        f"Liberty {liberty * 1000:.2f} fJ against the deck's {internal * 1000:.2f} fJ"
    assert abs(2 * liberty - internal) > tolerance, "each group holding the whole edge passes"
    assert abs(liberty / 2 - internal) > tolerance, "a halved figure passes"


# A when group that covers two states holds the energy of its slowest
# state, and the other state's edge can differ by more than the tolerance.
OTHER_STATE = [pytest.param("CI", "rise", id="CI-rise"), pytest.param("CI", "fall", id="CI-fall"),
               pytest.param("A", "rise", id="A-rise", marks=pytest.mark.xfail(
                   reason="listed miss: the state B=0 CI=1 draws 9 % less than the Liberty's "
                          "B=1 CI=0", strict=True)),
               pytest.param("A", "fall", id="A-fall")]


@pytest.mark.parametrize("related, in_edge", OTHER_STATE)
def test_energy_of_the_other_state(deck, related, in_edge):
    liberty, name = _edge_energy(related, in_edge)
    other = [instance for instance in PAIRS_OF[related] if instance != name][0]
    internal = _internal_pj(deck, other, in_edge)
    assert abs(liberty - internal) <= ENERGY_SHARE_TOLERANCE * internal, \
        f"Liberty {liberty * 1000:.2f} fJ against {other}'s {internal * 1000:.2f} fJ"
