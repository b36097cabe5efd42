# ------------------------------------------------------------------------
# test_fa_crosscheck.py  full adder Liberty against a hand-written deck
# ------------------------------------------------------------------------
import concurrent.futures
import os

import pytest

import libcheck
import spicerun

ROOT          = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIBERTY       = os.path.join(ROOT, "build", "lib", "sg13dp_typ_1p20V_25C.lib")
NETLIST       = os.path.join(ROOT, "build", "extracted", "sg13dp_fa_1.spice")
DECK          = os.path.join(ROOT, "tests", "cases", "fa_crosscheck.sp")
OTHER_DECK    = os.path.join(ROOT, "tests", "cases", "fa_other_load.sp")
CELL          = "sg13dp_fa_1"
VDD           = 1.2

# Where an input edge switches both outputs, the characteriser runs each
# output's tables with that output at the point's load and the other at
# the smallest load of the index, and so does the deck.
ONE_FF_PF = 0.001

# deck runs: input slew (ns), load on the output under test (pF), window
# per edge (ns), time step, and the load on the other switching output
RUNS = {
    "timing":       (0.0966, 0.0234, 4, "5p", {"other": f"{ONE_FF_PF}p"}),
    "energy":       (0.174,  0.0648, 6, "5p", {"other": f"{ONE_FF_PF}p"}),
    "energy_1f":    (0.174,  ONE_FF_PF, 4, "5p", {"other": f"{ONE_FF_PF}p"}),
    "energy_equal": (0.174,  0.0648, 6, "5p", {"other": "0.0648p"}),
}

# other-load deck runs: the two-output states of A, each output with the
# other at five loads of the index, at three points. At the largest slew
# and 1 fF S's delay depends most on CO's load, and S's slew peaks with CO
# at 4 to 10 fF.
OTHER_LOADS_PF = (ONE_FF_PF, 0.004, 0.01, 0.0234, 0.3)
# point: input slew (ns), load on the output under test (pF), window per edge (ns), time step
OTHER_POINTS = {"slow":    (2.5074, ONE_FF_PF, 8, "5p"),
                "slow_4f": (2.5074, 0.004,     8, "5p"),
                "fast":    (0.0186, 0.0234,    5, "1p")}
A_STATES = ("B&!CI", "!B&CI")

# The deck's windows and leakage differ from the characteriser's, which
# moves the internal energy of an edge by a few percent.
ENERGY_SHARE_TOLERANCE = 0.05
SETTLED_V              = 0.01

# deck cell: the side state it holds and the output that carries the load.
# In the cells of the two-output states the other output carries the
# run's other load; in s1 and s2 CO does not switch and carries 1 fF.
INSTANCES = {
    "c1c": ("!A&B", "CO"),  "c1s": ("!A&B", "S"),
    "c2c": ("A&!B", "CO"),  "c2s": ("A&!B", "S"),
    "s1":  ("!A&!B", "S"),  "s2":  ("A&B", "S"),
    "a3c": ("B&!CI", "CO"), "a3s": ("B&!CI", "S"),
    "a4c": ("!B&CI", "CO"), "a4s": ("!B&CI", "S"),
}

# (output, input, output edge, side states of the group)
ARCS = [
    ("CO", "CI", "rise", ("!A&B", "A&!B")),
    ("CO", "CI", "fall", ("!A&B", "A&!B")),
    ("S",  "CI", "fall", ("!A&B", "A&!B")),
    ("S",  "CI", "rise", ("!A&B", "A&!B")),
    ("S",  "CI", "rise", ("!A&!B", "A&B")),
    ("S",  "CI", "fall", ("!A&!B", "A&B")),
    ("S",  "A",  "fall", ("B&!CI", "!B&CI")),
    ("S",  "A",  "rise", ("B&!CI", "!B&CI")),
    ("CO", "A",  "rise", ("B&!CI", "!B&CI")),
    ("CO", "A",  "fall", ("B&!CI", "!B&CI")),
]
OTHER = {"rise": "fall", "fall": "rise"}


# ========================================================================
# Liberty
# ========================================================================
LIB = libcheck.CellLiberty(LIBERTY, CELL)


def _cells(output, states):
    """The deck cells that hold one of states with output at the load."""
    found = [name for name, (state, loaded) in INSTANCES.items() if loaded == output and state in states]
    if len(found) != len(states):
        pytest.fail(f"the deck has cells {found} for {output} under {' or '.join(states)}")
    return found


def _value(group, table, run):
    return LIB.value(group, table, *RUNS[run][:2])


def _other_run(point, other):
    return f"{point}_{other * 1000:g}fF"


# ========================================================================
# ngspice runs
# ========================================================================
@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    """The runs of this deck and of the other-load deck, side by side."""
    other_runs = {_other_run(point, other): (*settings, {"other": f"{other}p"})
                  for point, settings in OTHER_POINTS.items() for other in OTHER_LOADS_PF}
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        main = pool.submit(spicerun.kept, tmp_path_factory.mktemp("fa_crosscheck"), DECK, NETLIST, RUNS, ROOT)
        other = pool.submit(spicerun.kept, tmp_path_factory.mktemp("fa_other_load"), OTHER_DECK, NETLIST,
                            other_runs, ROOT)
        return main.result(), other.result()


@pytest.fixture(scope="module")
def deck(decks):
    return decks[0]


@pytest.fixture(scope="module")
def other_load(decks):
    return decks[1]


_figures = spicerun.figures


def _state_figures(figures, cells, edge, quantity):
    """{cell: ns} of one quantity of the output that each cell loads."""
    return {name: figures[f"{name}_{edge}_{quantity}"] * 1e9 for name in cells}


# ========================================================================
# Delay and slew
# ========================================================================
def _arc_id(arc):
    return f"{arc[1]}-{arc[0]}-{arc[2]}-{_cells(arc[0], arc[3])[0][:2]}"


@pytest.mark.parametrize("output, related, edge, states", ARCS, ids=[_arc_id(a) for a in ARCS])
def test_delay_and_slew_match_the_largest_state(deck, output, related, edge, states):
    group = LIB.group("timing", output, related, states)
    figures = _figures(deck, "timing")
    for quantity, table in (("delay", f"cell_{edge}"), ("slew", f"{edge}_transition")):
        by_state = _state_figures(figures, _cells(output, states), edge, quantity)
        name, measured = libcheck.worst(by_state)
        liberty = _value(group, table, "timing")
        assert libcheck.time_close(measured, liberty), \
            f"{table} of {related} to {output}: Liberty {liberty:.4f} ns, deck's largest " \
            f"{measured:.4f} ns ({name}) of {by_state}"


@pytest.mark.parametrize("output, related, edge, states", ARCS, ids=[_arc_id(a) for a in ARCS])
def test_liberty_is_not_below_any_state(deck, output, related, edge, states):
    group = LIB.group("timing", output, related, states)
    figures = _figures(deck, "timing")
    for quantity, table in (("delay", f"cell_{edge}"), ("slew", f"{edge}_transition")):
        liberty = _value(group, table, "timing")
        for name, measured in _state_figures(figures, _cells(output, states), edge, quantity).items():
            assert libcheck.not_below(measured, liberty), \
                f"{table} of {related} to {output}: Liberty {liberty:.4f} ns below {name}'s {measured:.4f} ns"


@pytest.mark.parametrize("output, related, edge, states", ARCS, ids=[_arc_id(a) for a in ARCS])
def test_other_edge_falls_outside(deck, output, related, edge, states):
    group = LIB.group("timing", output, related, states)
    _, measured = libcheck.worst(_state_figures(_figures(deck, "timing"), _cells(output, states),
                                                edge, "delay"))
    other = _value(group, f"cell_{OTHER[edge]}", "timing")
    assert not libcheck.time_close(measured, other), f"the {OTHER[edge]} table also passes: {other:.4f} ns"
    assert not libcheck.time_close(measured, 2 * _value(group, f"cell_{edge}", "timing"))
    assert not libcheck.time_close(measured, _value(group, f"cell_{edge}", "timing") / 2)


@pytest.mark.parametrize("figures, expected", [({"c1c": 0.30, "c2c": 0.25}, ("c1c", 0.30)),
                                               ({"c1c": 0.25, "c2c": 0.30}, ("c2c", 0.30))])
def test_worst_pick_takes_the_largest_in_either_order(figures, expected):
    assert libcheck.worst(figures) == expected


@pytest.mark.parametrize("deck_ns, liberty_ns, passes", [
    (0.300, 0.2860, True), (0.300, 0.2840, False),     # 5 % of 0.3 ns is 15 ps
    (0.020, 0.0185, True), (0.020, 0.0175, False),     # below 40 ps the floor of 2 ps holds
    (0.300, 0.5000, True)])                            # pessimism passes
def test_not_below_in_both_senses(deck_ns, liberty_ns, passes):
    assert libcheck.not_below(deck_ns, liberty_ns) == passes


# ========================================================================
# Neither output's tables optimistic for any load on the other output
# ========================================================================
# Under B != CI an A edge switches both outputs, and each output's tables
# were run with the other at 1 fF. At each point each output is run with
# the other output at five loads of the index, and the Liberty's delay and
# slew tables must not be below any of those figures beyond time_close's
# tolerance. S's delay is largest with CO at 1 fF, but S's slew peaks with
# CO at 4 to 10 fF, above the table at the largest slew (listed misses).
def _other_load_figures(other_load, point, output, edge, quantity):
    """{(cell, other load pF): ns} of output at one point, after checking
    that both outputs of every cell settled before each next edge."""
    found = {}
    for other in OTHER_LOADS_PF:
        figures = _figures(other_load, _other_run(point, other))
        for name in _cells(output, A_STATES):
            for level, measure in ((VDD, "co_risen"), (0.0, "s_risen"), (0.0, "co_fallen"), (VDD, "s_fallen")):
                settled = figures[f"{name}_{measure}"]
                assert abs(settled - level) < SETTLED_V, \
                    f"{_other_run(point, other)}: {name}_{measure} is {settled:.4f} V, not settled"
            found[(name, other)] = figures[f"{name}_{edge}_{quantity}"] * 1e9
    return found


# listed misses: S's slew with CO at 4 or 10 fF against tables run with CO at 1 fF
OTHER_MISSES = {
    ("slow", "S", "rise"):    "S rise slew 49.58 ps in the table, 52.81 ps with CO at 4 fF (6.5 %)",
    ("slow", "S", "fall"):    "S fall slew 52.64 ps in the table, 55.54 ps with CO at 10 fF (5.5 %)",
    ("slow_4f", "S", "rise"): "S rise slew 59.03 ps in the table, 62.28 ps with CO at 4 fF (5.5 %)",
}
OTHER_CASES = [pytest.param(point, output, edge, id=f"{point}-{output}-{edge}",
                            marks=[pytest.mark.xfail(strict=True, reason="listed miss: "
                                                     + OTHER_MISSES[(point, output, edge)])]
                            if (point, output, edge) in OTHER_MISSES else [])
               for point in OTHER_POINTS for output in ("S", "CO") for edge in ("rise", "fall")]


@pytest.mark.parametrize("point, output, edge", OTHER_CASES)
def test_no_table_is_optimistic_for_any_load_of_the_other_output(other_load, point, output, edge):
    group = LIB.group("timing", output, "A", A_STATES)
    slew, load = OTHER_POINTS[point][:2]
    below = []
    for quantity, table in (("delay", f"cell_{edge}"), ("slew", f"{edge}_transition")):
        liberty = LIB.value(group, table, slew, load)
        for (name, other), measured in _other_load_figures(other_load, point, output, edge, quantity).items():
            if not libcheck.not_below(measured, liberty):
                below.append(f"{table} {liberty * 1000:.2f} ps below {name}'s {measured * 1000:.2f} ps "
                             f"with the other output at {other * 1000:g} fF")
    assert not below, f"A to {output} at {slew} ns, {load * 1000:g} fF: " + "; ".join(below)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_s_tables_run_with_co_at_0p3_pf_would_be_caught(other_load, edge):
    # the check above can tell: at the largest slew, S's figure with CO at
    # 0.3 pF taken for the table lies below its figure with CO at 1 fF
    delays = _other_load_figures(other_load, "slow", "S", edge, "delay")
    name, light = libcheck.worst({name: delay for (name, other), delay in delays.items() if other == ONE_FF_PF})
    heavy = delays[(name, OTHER_LOADS_PF[-1])]
    assert not libcheck.not_below(light, heavy), \
        f"{name}: S {edge} {light * 1000:.2f} ps with CO at 1 fF, {heavy * 1000:.2f} ps at 0.3 pF"


# ========================================================================
# Energy of edges that move both outputs
# ========================================================================
# Each output's group holds half of the internal energy of the edge, taken
# from the run in which that output carries the point's load and the other
# output 1 fF, the largest over the group's states. A tool that adds the two
# groups at the outputs' loads counts the edge once where both carry 1 fF,
# the one point that both runs share; elsewhere it adds halves of two runs.
# CO follows the input and S inverts it in every two-output cell.
STATES_OF = {"CI": ("!A&B", "A&!B"), "A": ("B&!CI", "!B&CI")}
EDGES = [(related, in_edge) for related in ("CI", "A") for in_edge in ("rise", "fall")]
EDGE_IDS = [f"{related}-{in_edge}" for related, in_edge in EDGES]
OUTPUT_EDGES = [(related, in_edge, output) for related, in_edge in EDGES for output in ("CO", "S")]


def _output_edge(output, in_edge):
    return in_edge if output == "CO" else OTHER[in_edge]


def _internal_pj(deck, run, name, in_edge):
    """Internal energy of one input edge of a deck cell: the supply's less
    the energy stored in the load of the output that rises."""
    figures = _figures(deck, run)
    settled = {"rise": ((VDD, "co_risen"), (0.0, "s_risen")), "fall": ((0.0, "co_fallen"), (VDD, "s_fallen"))}
    for level, measure in settled[in_edge]:
        assert abs(figures[f"{name}_{measure}"] - level) < SETTLED_V, \
            f"{run}: {name}_{measure} is {figures[f'{name}_{measure}']:.4f} V, not settled"
    load_pf = RUNS[run][1]
    other_pf = float(RUNS[run][4]["other"].rstrip("p"))
    rising = "CO" if in_edge == "rise" else "S"
    rising_pf = load_pf if INSTANCES[name][1] == rising else other_pf
    drawn = -figures[f"{name}_{in_edge}_charge"] * VDD * 1e12
    return drawn - rising_pf * VDD * VDD


def _group_pj(output, related, in_edge, run):
    group = LIB.group("internal_power", output, related, STATES_OF[related])
    return _value(group, f"{_output_edge(output, in_edge)}_power", run)


def _halves(deck, run, output, related, in_edge):
    """{cell: pJ} of half of each state's edge with output at the load."""
    return {name: _internal_pj(deck, run, name, in_edge) / 2
            for name in _cells(output, STATES_OF[related])}


def _close(deck_pj, liberty_pj):
    return abs(liberty_pj - deck_pj) <= ENERGY_SHARE_TOLERANCE * deck_pj


@pytest.mark.parametrize("related, in_edge, output", OUTPUT_EDGES, ids=[f"{r}-{e}-{o}" for r, e, o in OUTPUT_EDGES])
def test_each_output_holds_half_of_its_own_run(deck, related, in_edge, output):
    liberty = _group_pj(output, related, in_edge, "energy")
    halves = _halves(deck, "energy", output, related, in_edge)
    name, largest = libcheck.worst(halves)
    assert _close(largest, liberty), \
        f"Liberty {liberty * 1000:.2f} fJ against half of {name}'s edge, {largest * 1000:.2f} fJ"
    assert not _close(largest, 2 * liberty), "a group holding the whole edge passes"
    assert not _close(largest, liberty / 2), "a halved figure passes"


@pytest.mark.parametrize("related, in_edge, output", OUTPUT_EDGES, ids=[f"{r}-{e}-{o}" for r, e, o in OUTPUT_EDGES])
def test_liberty_energy_is_not_below_either_state(deck, related, in_edge, output):
    liberty = _group_pj(output, related, in_edge, "energy")
    for name, half in _halves(deck, "energy", output, related, in_edge).items():
        assert liberty >= half * (1 - ENERGY_SHARE_TOLERANCE), \
            f"Liberty {liberty * 1000:.2f} fJ below half of {name}'s edge, {half * 1000:.2f} fJ"


def _sum_and_edge(deck, run, related, in_edge):
    """Both groups' energy of one input edge, and the largest state's edge in the deck."""
    liberty = sum(_group_pj(output, related, in_edge, run) for output in ("CO", "S"))
    edges = {name: _internal_pj(deck, run, name, in_edge) for name in _cells("CO", STATES_OF[related])}
    name, internal = libcheck.worst(edges)
    return liberty, name, internal


@pytest.mark.parametrize("related, in_edge", EDGES, ids=EDGE_IDS)
def test_both_outputs_hold_the_edge_energy_once(deck, related, in_edge):
    # at 1 fF on both outputs the two groups' runs are one and the same
    liberty, name, internal = _sum_and_edge(deck, "energy_1f", related, in_edge)
    assert _close(internal, liberty), \
        f"Liberty {liberty * 1000:.2f} fJ against {name}'s edge, {internal * 1000:.2f} fJ"
    assert not _close(internal, 2 * liberty), "each group holding the whole edge passes"
    assert not _close(internal, liberty / 2), "a halved figure passes"


@pytest.mark.parametrize("related, in_edge", EDGES, ids=EDGE_IDS)
def test_sum_at_equal_loads_is_within_the_tolerance_of_the_edge(deck, related, in_edge):
    # what a tool adds with both outputs at 64.8 fF, against the deck's edge
    # with both there: each half was run with the other output at 1 fF, and
    # the sum read 2.0 to 3.9 % low on the Liberty of run M2
    liberty, name, internal = _sum_and_edge(deck, "energy_equal", related, in_edge)
    assert _close(internal, liberty), \
        f"Liberty's sum {liberty * 1000:.2f} fJ against {name}'s edge, {internal * 1000:.2f} fJ"


# A group that covers two states holds the larger energy of them, and the
# other state's edge can be smaller by more than the tolerance. CI rising
# under A=1 B=0 was 4.8 % below A=0 B=1 with both outputs at 64.8 fF, and is
# 5.5 % below with the other output at 1 fF, as the characteriser runs it.
OTHER_STATE = [pytest.param("CI", "rise", id="CI-rise", marks=pytest.mark.xfail(
                   reason="listed miss: the state A=1 B=0 draws 5.5 % (CO) and 5.4 % (S) less than "
                          "the Liberty's A=0 B=1", strict=True)),
               pytest.param("CI", "fall", id="CI-fall"),
               pytest.param("A", "rise", id="A-rise", marks=pytest.mark.xfail(
                   reason="listed miss: the state B=0 CI=1 draws 10 % (CO) and 11 % (S) less than "
                          "the Liberty's B=1 CI=0", strict=True)),
               pytest.param("A", "fall", id="A-fall")]


@pytest.mark.parametrize("related, in_edge", OTHER_STATE)
def test_energy_of_the_other_state(deck, related, in_edge):
    misses = []
    for output in ("CO", "S"):
        liberty = _group_pj(output, related, in_edge, "energy")
        for name, half in _halves(deck, "energy", output, related, in_edge).items():
            if not _close(half, liberty):
                misses.append(f"{output}: Liberty {liberty * 1000:.2f} fJ against half of {name}'s edge, "
                              f"{half * 1000:.2f} fJ")
    assert not misses, "; ".join(misses)
