# ------------------------------------------------------------------------
# test_offgrid_crosscheck.py  row cells between the Liberty's grid points
# ------------------------------------------------------------------------
"""Delay and output slew of the five row cells at points off the table
grid, simulated by the decks that tests/cases/offgrid_decks.py writes and
held against bilinear interpolation of the typical and slow Liberty.

A timing group whose when covers several side states holds, at each grid
point, the largest delay and separately the largest slew of them, so each
deck holds one instance per side state and the comparison takes the
largest figure over the states of the group.  Where one input edge moves
two outputs, one instance loads each output with the point's load and
the other with 1 fF, as the characteriser does.

Every group of the XOR2, XNOR2, carry cell and strobe gate is checked,
and the full adder's CI groups; A's and B's groups hold the same kinds of
state (one or two outputs moving) and would triple the run time.

The decks integrate by gear with a step bound of an eighth of the ramp
(50 ps at most) and a tight charge tolerance, where the characteriser
integrates by trapezoids with no bound; see tests/cases/offgrid_xor2.sp.
"""
import concurrent.futures
import functools
import math
import os
from dataclasses import dataclass

import pytest

import libcheck
import spicerun
from sg13dp import libread
from sg13dp.char import grid

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

CORNERS = {
    "typ":  {"corner": "mos_tt", "vdd": "1.2",  "temp": "25",
             "liberty": os.path.join(ROOT, "build", "lib", "sg13dp_typ_1p20V_25C.lib")},
    "slow": {"corner": "mos_ss", "vdd": "1.08", "temp": "125",
             "liberty": os.path.join(ROOT, "build", "lib", "sg13dp_slow_1p08V_125C.lib")},
}

# Points (input slew 20-80 % in ns, load in pF), all between grid points
# in both directions.  Bilinear interpolation on the kit's index read up
# to 18 % low at large input slew and small load, where the delay bends
# most between 1 fF and 23.4 fF; the first three sit there, one in each
# load segment up to 23.4 fF.  Two lie in the middle of the grid and one
# at a small slew with a middle load.
POINTS = {
    "s2.0-l2.5f": (2.0,  0.0025),
    "s1.8-l7f":   (1.8,  0.007),
    "s2.0-l16f":  (2.0,  0.016),
    "s0.25-l50f": (0.25, 0.05),
    "s0.9-l140f": (0.9,  0.14),
    "s0.05-l30f": (0.05, 0.03),
}

# Every window is the characteriser's settling time at least, and 4 ns at
# least: ngspice stopped with a time step too small in 3 ns windows.
SETTLE_NS        = 0.5
SETTLE_NS_PER_PF = 60.0
LEAST_WINDOW_NS  = 4.0

# the step bound of the decks: an eighth of the ramp, and no more than this
STEP_BOUND_PS    = 50.0

# an output has settled within this share of the supply at the end of its window
SETTLED_SHARE    = 0.02

# ngspice runs side by side, one thread each
WORKERS = max(1, len(os.sched_getaffinity(0)))


# ========================================================================
# Cells, deck instances and the timing groups they check
# ========================================================================
@dataclass(frozen=True)
class Cell:
    name: str
    deck: str
    # deck instance: (input it toggles, side state, output that carries the
    # point's load and is measured); where the edge moves two outputs, one
    # instance loads each
    instances: dict
    # timing groups: (output, related pin, sense, side states of its when)
    arcs: tuple

    @property
    def netlist(self):
        return os.path.join(ROOT, "build", "extracted", f"{self.name}.spice")


CELLS = {cell.name: cell for cell in (
    Cell("sg13dp_xor2_1", "offgrid_xor2.sp",
         {"a0": ("A", "!B", "X"), "a1": ("A", "B", "X"),
          "b0": ("B", "!A", "X"), "b1": ("B", "A", "X")},
         (("X", "A", "positive_unate", ("!B",)), ("X", "A", "negative_unate", ("B",)),
          ("X", "B", "positive_unate", ("!A",)), ("X", "B", "negative_unate", ("A",)))),
    Cell("sg13dp_xnor2_1", "offgrid_xnor2.sp",
         {"a0": ("A", "!B", "X"), "a1": ("A", "B", "X"),
          "b0": ("B", "!A", "X"), "b1": ("B", "A", "X")},
         (("X", "A", "positive_unate", ("B",)), ("X", "A", "negative_unate", ("!B",)),
          ("X", "B", "positive_unate", ("A",)), ("X", "B", "negative_unate", ("!A",)))),
    # CI edges only: A's and B's groups hold the same kinds of state and
    # would triple the adder's share of the run time
    Cell("sg13dp_fa_1", "offgrid_fa.sp",
         {"ci00": ("CI", "!A&!B", "S"), "ci11": ("CI", "A&B", "S"),
          "ci01co": ("CI", "!A&B", "CO"), "ci01s": ("CI", "!A&B", "S"),
          "ci10co": ("CI", "A&!B", "CO"), "ci10s": ("CI", "A&!B", "S")},
         (("CO", "CI", "positive_unate", ("!A&B", "A&!B")),
          ("S",  "CI", "positive_unate", ("!A&!B", "A&B")),
          ("S",  "CI", "negative_unate", ("!A&B", "A&!B")))),
    Cell("sg13dp_gp_1", "offgrid_gp.sp",
         {"g1100": ("G1", "G2&!P&!CI", "CO"), "g1101": ("G1", "G2&!P&CI", "CO"),
          "g1110": ("G1", "G2&P&!CI", "CO"),
          "g2100": ("G2", "G1&!P&!CI", "CO"), "g2101": ("G2", "G1&!P&CI", "CO"),
          "g2110": ("G2", "G1&P&!CI", "CO"),
          "p001": ("P", "!G1&!G2&CI", "CO"), "p011": ("P", "!G1&G2&CI", "CO"),
          "p101": ("P", "G1&!G2&CI", "CO"),
          "ci001": ("CI", "!G1&!G2&P", "CO"), "ci011": ("CI", "!G1&G2&P", "CO"),
          "ci101": ("CI", "G1&!G2&P", "CO")},
         (("CO", "G1", "positive_unate", ("G2&!P&!CI", "G2&!P&CI", "G2&P&!CI")),
          ("CO", "G2", "positive_unate", ("G1&!P&!CI", "G1&!P&CI", "G1&P&!CI")),
          ("CO", "P",  "positive_unate", ("!G1&!G2&CI", "!G1&G2&CI", "G1&!G2&CI")),
          ("CO", "CI", "positive_unate", ("!G1&!G2&P", "!G1&G2&P", "G1&!G2&P")))),
    Cell("sg13dp_updn_1", "offgrid_updn.sp",
         {"sb1up": ("SB", "EN", "UP"), "sb1dn": ("SB", "EN", "DN"),
          "en0": ("EN", "!SB", "UP"), "en1": ("EN", "SB", "DN")},
         (("UP", "SB", "negative_unate", ("EN",)), ("UP", "EN", "positive_unate", ("!SB",)),
          ("DN", "SB", "negative_unate", ("EN",)), ("DN", "EN", "negative_unate", ("SB",)))),
)}

EDGES = ("rise", "fall")
QUANTITIES = {"delay": "cell_{edge}", "slew": "{edge}_transition"}
SENSE = {"positive_unate": "pos", "negative_unate": "neg"}


def instances_of(cell, output, related, states):
    """The deck instances of a timing group, one per side state of its when."""
    found = {}
    for name, (pin, state, loaded) in cell.instances.items():
        if pin == related and state in states and loaded == output:
            if state in found:
                pytest.fail(f"{cell.name}: {found[state]} and {name} both hold {related} under {state}")
            found[state] = name
    missing = set(states) - set(found)
    if missing:
        pytest.fail(f"{cell.name}: no deck instance toggles {related} under {', '.join(sorted(missing))} "
                    f"with {output} loaded")
    return [found[state] for state in states]


def worst(figures, names, output, edge, quantity):
    """The largest figure (ns) of one output edge over the instances of a group."""
    keys = [f"{name}_{output.lower()}_{edge}_{quantity}" for name in names]
    missing = [key for key in keys if key not in figures]
    if missing:
        pytest.fail(f"the deck gave no {', '.join(missing)}")
    return max(figures[key] for key in keys) * 1e9


def unsettled(figures, names, output, edge, vdd):
    """Instances whose output is not at its rail at the end of the edge's window."""
    rail = vdd if edge == "rise" else 0.0
    found = []
    for name in names:
        key = f"{name}_{output.lower()}_{edge}_end"
        if key not in figures:
            pytest.fail(f"the deck gave no {key}")
        if abs(figures[key] - rail) > SETTLED_SHARE * vdd:
            found.append(f"{name} at {figures[key]:.4f} V")
    return found


# ========================================================================
# Liberty
# ========================================================================
LIBS = {corner: {name: libcheck.CellLiberty(fields["liberty"], name) for name in CELLS}
        for corner, fields in CORNERS.items()}


# CellLiberty reads its file at each look-up; each group is looked up once
@functools.cache
def liberty_group(corner, cell, output, related, sense, states):
    group = LIBS[corner][cell].group("timing", output, related, states)
    if group.get("timing_sense") != sense:
        pytest.fail(f"{cell} {related} to {output} when {group.get('when')} is "
                    f"{group.get('timing_sense')}, not {sense}")
    return group


def interpolated(group, table, point):
    """Bilinear value (ns) of one table of a group at a point inside the grid."""
    return libread.interpolate(group.one(table), *POINTS[point])


# ========================================================================
# ngspice runs
# ========================================================================
def window_ns(slew, load):
    """Ramp, settling time and 4 ns at least, rounded up to 0.5 ns."""
    needed = slew * spicerun.RAMP_PER_SLEW + SETTLE_NS + SETTLE_NS_PER_PF * load
    return max(LEAST_WINDOW_NS, math.ceil(needed * 2) / 2)


def step_bound(slew):
    bound = min(slew * spicerun.RAMP_PER_SLEW * 1000 / 8, STEP_BOUND_PS)
    return f"{bound:.3g}p"


def run_spec(corner, point):
    """spicerun's (slew, load, window, step, fields) of one corner and point."""
    slew, load = POINTS[point]
    fields = {key: CORNERS[corner][key] for key in ("corner", "vdd", "temp")}
    return (slew, load, window_ns(slew, load), step_bound(slew), fields)


def _one_run(folder, deck, netlist, run, spec):
    os.makedirs(folder, exist_ok=True)
    try:
        return spicerun.simulate(folder, deck, netlist, spicerun.ramp_runs({run: spec}), ROOT)[run]
    except AssertionError as error:
        return error


def run_decks(folder, jobs, workers=WORKERS):
    """{key: figures} of jobs {key: (deck, netlist, spec)}, each key's failure
    kept as its AssertionError.  Each job is one ngspice run in a folder of
    its own; workers of them run side by side, the longest first."""
    def cost(key):
        slew, load, window, *_ = jobs[key][2]
        return window * sum(1 for line in open(jobs[key][0]) if line.startswith("X"))

    order = sorted(jobs, key=lambda key: -cost(key) if os.path.isfile(jobs[key][0]) else 0)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {key: pool.submit(_one_run, os.path.join(folder, f"run{place}"), *jobs[key][:2],
                                    "_".join(key).replace(".", "p"), jobs[key][2])
                   for place, key in enumerate(order)}
        return {key: future.result() for key, future in futures.items()}


def figures_of(results, key):
    result = results[key]
    if isinstance(result, AssertionError):
        pytest.fail(str(result))
    return result


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    jobs = {(cell.name, corner, point): (os.path.join(CASES, cell.deck), cell.netlist,
                                         run_spec(corner, point))
            for cell in CELLS.values() for corner in CORNERS for point in POINTS}
    return run_decks(str(tmp_path_factory.mktemp("offgrid_crosscheck")), jobs)


# ========================================================================
# Deck against the interpolated Liberty
# ========================================================================
# Points that miss the tolerance stay in, each listed with its figures:
# {test id: "..."}
MISSES = {}


def _case_id(cell, corner, point, output, related, sense, edge, quantity):
    return f"{cell.split('_')[1]}-{corner}-{point}-{related}-{output}-{SENSE[sense]}-{edge}-{quantity}"


def _cases():
    cases = []
    for cell in CELLS.values():
        for corner in CORNERS:
            for point in POINTS:
                for output, related, sense, states in cell.arcs:
                    for edge in EDGES:
                        for quantity in QUANTITIES:
                            name = _case_id(cell.name, corner, point, output, related, sense, edge,
                                            quantity)
                            marks = [pytest.mark.xfail(strict=True, reason=f"listed miss: {MISSES[name]}")] \
                                if name in MISSES else []
                            cases.append(pytest.param(cell.name, corner, point, output, related, sense,
                                                      states, edge, quantity, marks=marks, id=name))
    return cases


def compared(decks, cell_name, corner, point, output, related, sense, states, edge, quantity):
    """(deck ns, Liberty ns) of one quantity of one output edge of a group."""
    cell = CELLS[cell_name]
    names = instances_of(cell, output, related, states)
    figures = figures_of(decks, (cell_name, corner, point))
    late = unsettled(figures, names, output, edge, float(CORNERS[corner]["vdd"]))
    if late:
        pytest.fail(f"{output} has not settled at the end of its {edge} window: {', '.join(late)}")
    group = liberty_group(corner, cell_name, output, related, sense, states)
    table = QUANTITIES[quantity].format(edge=edge)
    return worst(figures, names, output, edge, quantity), interpolated(group, table, point)


@pytest.mark.parametrize("cell, corner, point, output, related, sense, states, edge, quantity", _cases())
def test_deck_matches_the_interpolated_liberty(decks, cell, corner, point, output, related, sense,
                                               states, edge, quantity):
    measured, liberty = compared(decks, cell, corner, point, output, related, sense, states, edge,
                                 quantity)
    assert libcheck.time_close(measured, liberty), \
        f"{QUANTITIES[quantity].format(edge=edge)} of {related} to {output} at {POINTS[point]}: " \
        f"Liberty {liberty * 1000:.1f} ps, deck {measured * 1000:.1f} ps " \
        f"({(liberty - measured) / measured * 100:+.1f} %)"


# The three large-slew points lie where the kit's load index alone read the
# delay up to 18 % low; interpolated on those seven loads, without the 4 and
# 10 fF columns, some group must still miss there, or the points have no
# teeth.
LARGE_SLEW_POINTS = ["s2.0-l2.5f", "s1.8-l7f", "s2.0-l16f"]


def on_kit_loads(table):
    """A copy of a table group that keeps only the kit's load columns."""
    slews, loads, rows = libread.table(table)
    keep = [place for place, load in enumerate(loads) if load in grid.KIT_LOADS_PF]
    copy = libread.Group(table.kind, table.args, table.line)
    copy.complex = [("index_1", [", ".join(map(str, slews))]),
                    ("index_2", [", ".join(str(loads[place]) for place in keep)]),
                    ("values", [", ".join(str(row[place]) for place in keep) for row in rows])]
    return copy


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("point", LARGE_SLEW_POINTS)
def test_the_kit_load_index_alone_misses_at_large_slew(decks, corner, point):
    errors = []
    for cell in CELLS.values():
        for output, related, sense, states in cell.arcs:
            group = liberty_group(corner, cell.name, output, related, sense, states)
            for edge in EDGES:
                measured, _ = compared(decks, cell.name, corner, point, output, related, sense,
                                       states, edge, "delay")
                coarse = libread.interpolate(on_kit_loads(group.one(f"cell_{edge}")), *POINTS[point])
                errors.append((not libcheck.time_close(measured, coarse), (coarse - measured) / measured))
    assert any(miss for miss, _ in errors), \
        f"largest error on the kit's loads alone {max(abs(error) for _, error in errors) * 100:.1f} %"


# ========================================================================
# The points, the worst pick and the settling
# ========================================================================
def _between(index, value):
    return index[0] < value < index[-1] and all(abs(value - mark) > 1e-9 for mark in index)


@pytest.mark.parametrize("point", list(POINTS))
def test_point_lies_between_grid_points_in_both_directions(point):
    slew, load = POINTS[point]
    assert _between(grid.SLEWS_NS, slew), f"slew {slew} ns"
    assert _between(grid.LOADS_PF, load), f"load {load} pF"


def test_points_cover_large_slews_small_slews_and_the_middle():
    slews, loads = grid.SLEWS_NS, grid.LOADS_PF
    # one point at the largest slews in each load segment up to 23.4 fF
    at_large_slew = [load for slew, load in POINTS.values() if slew > slews[-2]]
    assert [sum(low < load < high for load in at_large_slew)
            for low, high in zip(loads[:3], loads[1:4])] == [1, 1, 1]
    assert sorted(point for point, (slew, _) in POINTS.items() if slew > slews[-2]) == \
        sorted(LARGE_SLEW_POINTS)
    # a small slew at a middle load, and the middle of the grid
    assert any(slew < slews[1] and loads[3] < load < loads[5] for slew, load in POINTS.values())
    assert sum(slews[2] < slew < slews[5] and loads[4] < load < loads[8]
               for slew, load in POINTS.values()) >= 2


@pytest.mark.parametrize("first, second", [(1.0e-10, 1.2e-10), (1.2e-10, 1.0e-10)])
def test_worst_takes_the_larger_figure_in_either_order(first, second):
    figures = {"u_x_rise_delay": first, "v_x_rise_delay": second}
    assert worst(figures, ["u", "v"], "X", "rise", "delay") == pytest.approx(0.12)
    assert worst(figures, ["v", "u"], "X", "rise", "delay") == pytest.approx(0.12)


def test_worst_takes_delay_and_slew_each_from_its_own_state():
    figures = {"u_x_fall_delay": 2.0e-10, "u_x_fall_slew": 0.5e-10,
               "v_x_fall_delay": 1.0e-10, "v_x_fall_slew": 0.9e-10}
    assert worst(figures, ["u", "v"], "X", "fall", "delay") == pytest.approx(0.2)
    assert worst(figures, ["u", "v"], "X", "fall", "slew") == pytest.approx(0.09)


def test_a_missing_figure_fails():
    with pytest.raises(pytest.fail.Exception, match="v_x_rise_delay"):
        worst({"u_x_rise_delay": 1e-10}, ["u", "v"], "X", "rise", "delay")


@pytest.mark.parametrize("end, late", [(1.19, False), (1.17, True)])
def test_an_output_short_of_its_rail_is_unsettled(end, late):
    assert bool(unsettled({"u_x_rise_end": end}, ["u"], "X", "rise", 1.2)) == late


@pytest.mark.parametrize("cell", list(CELLS))
def test_every_state_of_every_group_has_one_instance(cell):
    for output, related, _, states in CELLS[cell].arcs:
        assert len(instances_of(CELLS[cell], output, related, states)) == len(states)


def test_a_group_state_without_an_instance_fails():
    cell = CELLS["sg13dp_fa_1"]
    with pytest.raises(pytest.fail.Exception, match="A&B"):
        instances_of(cell, "CO", "CI", ("!A&B", "A&!B", "A&B"))


def test_windows_hold_the_characterisers_settling_time():
    for slew, load in POINTS.values():
        window = window_ns(slew, load)
        assert window >= LEAST_WINDOW_NS
        assert window >= slew * spicerun.RAMP_PER_SLEW + SETTLE_NS + SETTLE_NS_PER_PF * load


# A deck whose measure cannot be taken: the output never reaches 2 V
NEVER_DECK = """* never  a measure that ngspice cannot take
.param ramp = $ramp
VIN   in   0  PWL(0 0  {ramp} 1)
R1    in   out  1k
C1    out  0  $load
.tran $step $window
.meas tran u_x_rise_delay trig v(in) val=0.5 rise=1 targ v(out) val=2 rise=1
.end
"""


def test_a_figure_that_ngspice_cannot_take_fails(tmp_path):
    deck = tmp_path / "never.sp"
    deck.write_text(NEVER_DECK)
    netlist = CELLS["sg13dp_xor2_1"].netlist
    results = run_decks(str(tmp_path), {("never",): (str(deck), netlist, (0.1, 0.001, 2, "1p"))})
    assert isinstance(results[("never",)], AssertionError)
    with pytest.raises(pytest.fail.Exception, match="u_x_rise_delay"):
        figures_of(results, ("never",))


# ========================================================================
# A wrong comparison falls outside the tolerance
# ========================================================================
WRONG_CORNER, WRONG_POINT = "slow", "s0.05-l30f"
OTHER_EDGE = {"rise": "fall", "fall": "rise"}

# The row cells are balanced, and at this point these groups' other edge
# lies within the tolerance of the deck, so the check cannot tell the
# edges apart there: {test id: figures}
CLOSE_EDGES = {
    "gp-G1-CO-pos-rise-delay":
        "deck 369.6 ps, cell_fall 353.3 ps (-4.4 %)",
    "gp-G1-CO-pos-fall-delay":
        "deck 355.1 ps, cell_rise 368.6 ps (+3.8 %)",
    "gp-CI-CO-pos-fall-delay":
        "deck 296.9 ps, cell_rise 282.3 ps (-4.9 %)",
    "updn-SB-DN-neg-rise-slew":
        "deck 350.4 ps, fall_transition 353.3 ps (+0.8 %)",
    "updn-SB-DN-neg-fall-slew":
        "deck 352.1 ps, rise_transition 350.9 ps (-0.3 %)",
    "updn-EN-DN-neg-rise-slew":
        "deck 343.6 ps, fall_transition 353.3 ps (+2.8 %)",
    "updn-EN-DN-neg-fall-slew":
        "deck 352.2 ps, rise_transition 345.6 ps (-1.9 %)",
}


def _wrong_cases(close=None):
    cases = []
    for cell in CELLS.values():
        for output, related, sense, states in cell.arcs:
            for edge in EDGES:
                for quantity in QUANTITIES:
                    name = f"{cell.name.split('_')[1]}-{related}-{output}-{SENSE[sense]}-{edge}-{quantity}"
                    marks = [pytest.mark.xfail(strict=True, reason=f"listed miss: the other edge lies "
                                                                     f"within 5 % here: {close[name]}")] \
                        if close and name in close else []
                    cases.append(pytest.param(cell.name, output, related, sense, states, edge, quantity,
                                              marks=marks, id=name))
    return cases


@pytest.mark.parametrize("cell, output, related, sense, states, edge, quantity", _wrong_cases())
def test_doubled_or_halved_table_falls_outside(decks, cell, output, related, sense, states, edge,
                                               quantity):
    measured, liberty = compared(decks, cell, WRONG_CORNER, WRONG_POINT, output, related, sense,
                                 states, edge, quantity)
    assert libcheck.time_close(measured, liberty)
    assert not libcheck.time_close(measured, 2 * liberty), f"the doubled {quantity} passes"
    assert not libcheck.time_close(measured, liberty / 2), f"the halved {quantity} passes"


@pytest.mark.parametrize("cell, output, related, sense, states, edge, quantity", _wrong_cases(CLOSE_EDGES))
def test_other_edge_falls_outside(decks, cell, output, related, sense, states, edge, quantity):
    group = liberty_group(WRONG_CORNER, cell, output, related, sense, states)
    measured, _ = compared(decks, cell, WRONG_CORNER, WRONG_POINT, output, related, sense, states,
                           edge, quantity)
    other = interpolated(group, QUANTITIES[quantity].format(edge=OTHER_EDGE[edge]), WRONG_POINT)
    assert not libcheck.time_close(measured, other), \
        f"the {OTHER_EDGE[edge]} {quantity} table also passes: {other * 1000:.1f} ps " \
        f"against the deck's {measured * 1000:.1f} ps"
