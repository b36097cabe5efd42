# ------------------------------------------------------------------------
# test_char.py  characteriser parts against written cases
# ------------------------------------------------------------------------
import os
import re
from array import array

import pytest

from sg13dp import libread
from sg13dp.char import CharError, characterise, corners, deck, grid, liberty, logic, measure
from sg13dp.char.characterise import CellModel, InputPin, Table, TimingGroup
from sg13dp.char.run import Job, run_all, simulate

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
TYP = corners.Corner("typ_1p20V_25C", "tt", 1.2, 25)

GOOD_LOG = """
Circuit: * case

dly1_0              =  1.631090e-10 targ=  1.243609e-09 trig=  1.080500e-09
qdd1_0              =  -1.72609e-14 from=  1.00000e-09 to=  3.00000e-09
ve1_0               =  1.199925e+00
ngspice-45 done
"""
NAMES = ["dly1_0", "qdd1_0", "ve1_0"]


# ========================================================================
# Log reading
# ========================================================================
def test_log_gives_every_figure():
    values = measure.parse(GOOD_LOG, NAMES)
    assert values == {"dly1_0": 1.63109e-10, "qdd1_0": -1.72609e-14, "ve1_0": 1.199925}


def test_missing_measure_fails():
    text = GOOD_LOG.replace("ve1_0               =  1.199925e+00\n", "")
    with pytest.raises(CharError, match="missing"):
        measure.parse(text, NAMES)


def test_failed_measure_fails():
    text = GOOD_LOG.replace("ngspice-45 done",
                            "Error: measure  ve1_0  find : out of interval\n"
                            " meas tran ve1_0 find v(x) at=9e-9 failed!\nngspice-45 done")
    with pytest.raises(CharError, match="reported"):
        measure.parse(text, NAMES)


def test_truncated_log_fails():
    with pytest.raises(CharError, match="ends before"):
        measure.parse(GOOD_LOG.replace("ngspice-45 done", ""), NAMES)


def test_garbled_value_fails():
    for word in ("nan", "1.2.3", "-", "1.2e"):
        text = GOOD_LOG.replace("1.199925e+00", word)
        with pytest.raises(CharError):
            measure.parse(text, NAMES)


def test_empty_log_fails():
    with pytest.raises(CharError):
        measure.parse("", NAMES)


def test_timestep_too_small_fails():
    text = GOOD_LOG.replace("Circuit: * case", "Circuit: * case\ntran: Timestep too small")
    with pytest.raises(CharError):
        measure.parse(text, NAMES)


def _xor2_extracted():
    return characterise.prepare("sg13dp_xor2_1", os.path.join(ROOT, "build", "extracted"),
                                os.path.join(ROOT, "cells"), os.path.join(ROOT, "build", "gds"))


def _one_point_sweep(state=(("B", 0),)):
    cell = _xor2_extracted()
    outputs = logic.switching(cell.function, "A", state)
    return cell, deck.Sweep("case", state, outputs, ((0, grid.SLEWS_NS[0]),), ((0, grid.LOADS_PF[0]),))


def _worker(tmp_path):
    folder = tmp_path / "worker"
    folder.mkdir()
    (folder / ".spiceinit").write_text(corners.spiceinit())
    return str(folder)


def test_real_run_gives_every_figure_and_removes_its_waves(tmp_path):
    cell, sweep = _one_point_sweep()
    job = characterise.transient_job(cell, TYP, "A", [sweep], "case")
    folder = _worker(tmp_path)
    result = simulate(job, folder)
    assert set(result.values) == {item.name for item in job.measures}
    assert 0 < result.values["case/dlyo0_1_0_0"] < 1e-9
    assert not [name for name in os.listdir(folder) if name.endswith(".raw")]


def test_real_run_with_a_crossing_that_never_comes_fails(tmp_path):
    cell, sweep = _one_point_sweep()
    job = characterise.transient_job(cell, TYP, "A", [sweep], "case")
    raw = job.measures[0].raw
    job.measures.append(measure.Measure("never", raw, "first", ("v(x)", 0.6, 1.0)))
    with pytest.raises(CharError, match="never crosses"):
        simulate(job, _worker(tmp_path))


# ========================================================================
# Raw files
# ========================================================================
def _raw(path, vectors, points=None, flags="real", cut=0):
    """A binary raw file in ngspice's form, of {name: values} with time first."""
    names = list(vectors)
    count = len(vectors["time"])
    header = ["Title: * case", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {points or count}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}"
               for index, name in enumerate(names)]
    data = array("d", [vectors[name][point] for point in range(count) for name in names])
    body = data.tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body[:len(body) - cut])
    return str(path)


# a ramp from 0 to 1.2 V over 1 ns on v(a), and v(x) falling over 2 to 3 ns
WAVES = {"time": [0.0, 1e-9, 2e-9, 3e-9, 4e-9],
         "v(a)": [0.0, 1.2, 1.2, 1.2, 1.2],
         "v(x)": [1.2, 1.2, 1.2, 0.0, 0.0],
         "i(vvdd)": [0.0, 1e-6, 1e-6, 0.0, 0.0]}


def test_raw_figures_against_hand_values(tmp_path):
    waves = measure.read_raw(_raw(tmp_path / "case.raw", WAVES))
    take = lambda kind, *args: measure.evaluate(measure.Measure("case", "case.raw", kind, args), waves)
    # a at 0.6 V at 0.5 ns, x at 0.6 V at 2.5 ns
    assert take("delay", "v(a)", 0.6, "rise", "v(x)", 0.6, "fall", 0.0) == pytest.approx(2e-9)
    assert take("delay", "v(x)", 0.96, "fall", "v(x)", 0.24, "fall", 0.0) == pytest.approx(0.6e-9)
    assert take("first", "v(x)", 0.6, 1e-9) == pytest.approx(2.5e-9)
    assert take("last", "v(x)", 0.6, 0.0, 4e-9) == pytest.approx(2.5e-9)
    assert take("find", "v(x)", 2.25e-9) == pytest.approx(0.9)
    # trapezoids: 0.5 fC up to 1 ns, 1 fC to 2 ns, 0.5 fC to 3 ns
    assert take("integ", "i(vvdd)", 0.0, 4e-9) == pytest.approx(2e-15)
    assert take("integ", "i(vvdd)", 0.5e-9, 1.5e-9) == pytest.approx(0.875e-15)


def test_curved_crossing_follows_the_parabola_through_the_points(tmp_path):
    # v = t^2 (t in ns) crosses 2 V at sqrt(2) ns; the straight line
    # between the points at 1 and 2 ns reads 1.333 ns
    times = [0.0, 1e-9, 2e-9, 3e-9]
    path = _raw(tmp_path / "case.raw", {"time": times, "v(x)": [(t * 1e9) ** 2 for t in times]})
    waves = measure.read_raw(path)
    straight = measure.evaluate(measure.Measure("case", "case.raw", "first", ("v(x)", 2.0, 0.0)), waves)
    curved = measure.evaluate(measure.Measure("case", "case.raw", "first", ("v(x)", 2.0, 0.0),
                                              ("v(x)",)), waves)
    assert straight == pytest.approx(4e-9 / 3)
    assert curved == pytest.approx(2 ** 0.5 * 1e-9, rel=1e-9)


def test_curved_crossing_with_no_third_point_falls_back_to_the_line(tmp_path):
    path = _raw(tmp_path / "case.raw", {"time": [0.0, 1e-9], "v(x)": [0.0, 1.2]})
    waves = measure.read_raw(path)
    curved = measure.evaluate(measure.Measure("case", "case.raw", "first", ("v(x)", 0.6, 0.0),
                                              ("v(x)",)), waves)
    assert curved == pytest.approx(0.5e-9)


def test_rising_crossing_is_not_taken_for_a_falling_one(tmp_path):
    waves = measure.read_raw(_raw(tmp_path / "case.raw", WAVES))
    with pytest.raises(CharError, match="never crosses"):
        measure.evaluate(measure.Measure("case", "case.raw", "delay",
                                         ("v(a)", 0.6, "rise", "v(x)", 0.6, "rise", 0.0)), waves)
    with pytest.raises(CharError, match="never crosses"):
        measure.evaluate(measure.Measure("case", "case.raw", "last", ("v(x)", 0.6, 3e-9, 4e-9)), waves)


def test_figures_outside_the_run_fail(tmp_path):
    waves = measure.read_raw(_raw(tmp_path / "case.raw", WAVES))
    for kind, args in (("find", ("v(x)", 5e-9)), ("integ", ("i(vvdd)", 1e-9, 5e-9)),
                       ("find", ("v(q)", 1e-9))):
        with pytest.raises(CharError):
            measure.evaluate(measure.Measure("case", "case.raw", kind, args), waves)


@pytest.mark.parametrize("fault", ["truncated", "count", "complex", "text", "missing", "time"])
def test_garbled_or_missing_raw_fails(tmp_path, fault):
    path = tmp_path / "case.raw"
    if fault == "truncated":
        _raw(path, WAVES, cut=8)
    elif fault == "count":
        _raw(path, WAVES, points=6)
    elif fault == "complex":
        _raw(path, WAVES, flags="complex")
    elif fault == "text":
        path.write_text("Title: * case\nNo. Variables: 2\nValues:\n0 0.0 1.2\n")
    elif fault == "time":
        _raw(path, dict(WAVES, time=[0.0, 2e-9, 1e-9, 3e-9, 4e-9]))
    with pytest.raises(CharError):
        measure.read_raw(str(path))


# ========================================================================
# Side states and edges
# ========================================================================
@pytest.mark.parametrize("order", [0, 1])
def test_largest_takes_each_point_from_either_table(order):
    first = [[1.0, 5.0], [3.0, 2.0]]
    second = [[2.0, 4.0], [3.0, 7.0]]
    tables = [first, second] if order == 0 else [second, first]
    assert characterise.largest(tables) == [[2.0, 5.0], [3.0, 7.0]]


def test_largest_of_nothing_or_of_two_shapes_fails():
    with pytest.raises(CharError, match="no table"):
        characterise.largest([])
    with pytest.raises(CharError, match="shape"):
        characterise.largest([[[1.0, 2.0]], [[1.0, 2.0, 3.0]]])


def test_edges_follow_the_sense():
    assert characterise.edge_of("positive_unate", True) == 1
    assert characterise.edge_of("positive_unate", False) == 2
    assert characterise.edge_of("negative_unate", True) == 2
    assert characterise.edge_of("negative_unate", False) == 1


LEAKAGE = {(("A", 0), ("B", 0)): 1e-10, (("A", 1), ("B", 0)): 3e-10,
           (("A", 0), ("B", 1)): 5e-10, (("A", 1), ("B", 1)): 7e-10}


def _xor2(netlist="", ports=()):
    function = logic.read_function(os.path.join(ROOT, "cells", "sg13dp_xor2_1.func.v"), "sg13dp_xor2_1")
    return characterise.Cell("sg13dp_xor2_1", function, netlist, list(ports), 0)


def _figures(start, end, supply=-1e-14, charge=-5e-15, edge=1, load=3, crossings=(2e-10, 2e-10),
             slew=3e-10):
    tag = f"{edge}_3_{load}"
    values = {f"qdd{tag}": supply, f"qin{tag}": charge, f"dlyo0_{tag}": 2e-10,
              f"slo0_{tag}": slew, f"xfo0_{tag}": crossings[0], f"xlo0_{tag}": crossings[1],
              f"vso0_{tag}": start, f"veo0_{tag}": end}
    return characterise.edge_figures(values, TYP, _xor2(), "A", (("B", 0),), 3, load, edge, LEAKAGE)


def _end_limit(load):
    return min(characterise.SETTLED * TYP.vdd,
               characterise.SETTLED_ENERGY_J / (grid.LOADS_PF[load] * 1e-12 * TYP.vdd))


@pytest.mark.parametrize("load", [0, 3, 6])
def test_settled_output_just_inside_the_limits(load):
    figures = _figures(0.99 * characterise.SETTLED * TYP.vdd, TYP.vdd - 0.99 * _end_limit(load), load=load)
    assert figures["outputs"]["X"]["rises"]


@pytest.mark.parametrize("load", [0, 3, 6])
def test_unsettled_end_just_past_the_limit(load):
    with pytest.raises(CharError, match="not settled"):
        _figures(0.0, TYP.vdd - 1.01 * _end_limit(load), load=load)


def test_start_off_its_rail_just_past_the_limit():
    with pytest.raises(CharError, match="not at its rail"):
        _figures(1.01 * characterise.SETTLED * TYP.vdd, TYP.vdd)


def test_falling_output_settles_to_ground():
    limit = _end_limit(3)
    assert not _figures(TYP.vdd, 0.99 * limit, edge=2)["outputs"]["X"]["rises"]
    with pytest.raises(CharError, match="not settled"):
        _figures(TYP.vdd, 1.01 * limit, edge=2)


def test_second_crossing_just_past_the_limit():
    one = characterise.ONE_CROSSING_S
    _figures(0.0, TYP.vdd, crossings=(2e-10, 2e-10 + 0.9 * one))
    with pytest.raises(CharError, match="more than once"):
        _figures(0.0, TYP.vdd, crossings=(2e-10, 2e-10 + 1.1 * one))


def test_slew_that_is_not_positive_fails():
    with pytest.raises(CharError, match="slew"):
        _figures(0.0, TYP.vdd, slew=0.0)


def test_energy_and_capacitance_arithmetic():
    window = deck.window_s(grid.SLEWS_NS[3], grid.LOADS_PF[3])
    load = grid.LOADS_PF[3] * 1e-12 * 1.2 ** 2

    # edge 1 raises A under B=0, so the cell goes from A0 B0 to A1 B0
    rising = _figures(0.0, TYP.vdd, supply=-1e-13, charge=-6e-15)
    leak = (1e-10 + 3e-10) / 2 * window
    assert rising["outputs"]["X"]["energy"] == pytest.approx(1.2e-13 - leak - load)
    assert rising["capacitance"] == pytest.approx(5e-15)

    # edge 2 lowers A, so X falls, no load energy, and the input gives charge back
    falling = _figures(TYP.vdd, 0.0, supply=-1e-14, charge=6e-15, edge=2)
    assert falling["outputs"]["X"]["energy"] == pytest.approx(1.2e-14 - leak)
    assert falling["capacitance"] == pytest.approx(5e-15)


def test_leakage_of_every_state():
    values = {"lk0": 1e-10, "ls0": 1e-10, "lk1": 2e-10, "ls1": 2e-10,
              "lk2": 3e-10, "ls2": 3e-10, "lk3": 4e-10, "ls3": 4e-10}
    groups = characterise.leakage_groups(_xor2(), TYP, values)
    assert groups == [("!A&!B", pytest.approx(100)), ("!A&B", pytest.approx(200)),
                      ("A&!B", pytest.approx(300)), ("A&B", pytest.approx(400))]
    assert characterise.supply_leakage(_xor2(), values)[(("A", 1), ("B", 0))] == 3e-10
    values["lk2"] = 0.0
    with pytest.raises(CharError, match="A&!B"):
        characterise.leakage_groups(_xor2(), TYP, values)


def _two_outputs():
    function = logic.Function("case", ["A", "B", "X", "Y"], ["A", "B"],
                              {"X": logic.parse_expression("A & B"), "Y": logic.parse_expression("A ^ B")})
    return characterise.Cell("case", function, "/none/case.spice", ["A", "B", "X", "Y", "VDD", "VSS"], 0)


def test_two_outputs_on_one_edge_are_swept_one_at_a_time():
    cell = _two_outputs()
    found = [sweep for sweep in characterise.sweeps(cell, "A") if sweep.state == (("B", 1),)]
    assert [sweep.swept for sweep in found] == ["X", "Y"]
    assert found[0].loads == tuple(enumerate(grid.LOADS_PF)) and found[1].loads == found[0].loads[1:]
    assert all(sweep.fixed_pf == characterise.OTHER_LOAD_PF for sweep in found)
    job = characterise.transient_job(cell, TYP, "A", found, "case")
    assert "alter clx = 1e-15" in job.deck and "alter cly = 3e-13" in job.deck
    assert "alter clx = 3e-13" in job.deck and "alter cly = 1e-15" in job.deck
    names = {item.name for item in job.measures}
    assert {"B1.X/dlyo0_1_0_8", "B1.X/dlyo1_1_0_0", "B1.Y/dlyo0_2_6_8", "B1.Y/dlyo1_2_6_8"} <= names
    assert "B1.Y/dlyo1_1_0_0" not in names


def test_heavier_fixed_load_lengthens_the_window():
    cell = _two_outputs()
    sweep = deck.Sweep("case", (("B", 1),), logic.switching(cell.function, "A", (("B", 1),)),
                       ((0, grid.SLEWS_NS[0]),), ((0, grid.LOADS_PF[0]),), "X", 0.3)
    text, found = deck.transient("case", "/none/case.spice", cell.ports, TYP, cell.function, "A",
                                 [sweep], "case")
    fall = [item for item in found if item.name == "case/qdd2_0_0"][0]
    assert fall.args[2] - fall.args[1] == pytest.approx(deck.window_s(grid.SLEWS_NS[0], 0.3))


def test_swept_output_must_switch():
    cell = _two_outputs()
    sweep = deck.Sweep("case", (("B", 0),), {"X": "positive_unate"}, ((0, 0.0186),), ((0, 0.001),),
                       "Y", 0.001)
    with pytest.raises(CharError, match="swept"):
        deck.transient("case", "/none/case.spice", cell.ports, TYP, cell.function, "A", [sweep], "case")


def test_two_rising_outputs_each_take_off_their_load():
    # under B = 1, A rising raises both X = A & B and Y = A
    function = logic.Function("case", ["A", "B", "X", "Y"], ["A", "B"],
                              {"X": logic.parse_expression("A & B"), "Y": logic.parse_expression("A")})
    cell = characterise.Cell("case", function, "/none/case.spice", ["A", "B", "X", "Y", "VDD", "VSS"], 0)
    load, tag = 3, "1_3_3"
    values = {f"qdd{tag}": -2e-13, f"qin{tag}": -5e-15}
    for position in (0, 1):
        values.update({f"dlyo{position}_{tag}": 2e-10, f"slo{position}_{tag}": 3e-10,
                       f"xfo{position}_{tag}": 2e-10, f"xlo{position}_{tag}": 2e-10,
                       f"vso{position}_{tag}": 0.0, f"veo{position}_{tag}": TYP.vdd})
    window = deck.window_s(grid.SLEWS_NS[3], grid.LOADS_PF[load])
    leak = (LEAKAGE[(("A", 0), ("B", 1))] + LEAKAGE[(("A", 1), ("B", 1))]) / 2 * window
    supply = 2e-13 * TYP.vdd - leak

    both = characterise.edge_figures(values, TYP, cell, "A", (("B", 1),), 3, load, 1, LEAKAGE)
    internal = supply - 2 * grid.LOADS_PF[load] * 1e-12 * TYP.vdd ** 2
    for output in ("X", "Y"):
        assert both["outputs"][output]["energy"] == pytest.approx(internal / 2)

    # X swept, Y at the fixed load
    one = characterise.edge_figures(values, TYP, cell, "A", (("B", 1),), 3, load, 1, LEAKAGE, "X", 0.002)
    loads = grid.LOADS_PF[load] + 0.002
    assert one["outputs"]["Y"]["energy"] == pytest.approx((supply - loads * 1e-12 * TYP.vdd ** 2) / 2)


@pytest.mark.parametrize("edge", [1, 2])
def test_two_outputs_share_the_internal_energy(edge):
    # under B = 1, A rising raises X and lowers Y, and A falling the reverse
    load, tag = 3, f"{edge}_3_3"
    values = {f"qdd{tag}": -2e-14, f"qin{tag}": -5e-15}
    for position, rises in enumerate((edge == 1, edge == 2)):
        values.update({f"dlyo{position}_{tag}": 2e-10, f"slo{position}_{tag}": 3e-10,
                       f"xfo{position}_{tag}": 2e-10, f"xlo{position}_{tag}": 2e-10,
                       f"vso{position}_{tag}": 0.0 if rises else TYP.vdd,
                       f"veo{position}_{tag}": TYP.vdd if rises else 0.0})
    figures = characterise.edge_figures(values, TYP, _two_outputs(), "A", (("B", 1),), 3, load,
                                        edge, LEAKAGE)
    window = deck.window_s(grid.SLEWS_NS[3], grid.LOADS_PF[load])
    leak = (LEAKAGE[(("A", 0), ("B", 1))] + LEAKAGE[(("A", 1), ("B", 1))]) / 2 * window
    internal = 2e-14 * TYP.vdd - leak - grid.LOADS_PF[load] * 1e-12 * TYP.vdd ** 2
    outputs = figures["outputs"]
    assert outputs["X"]["rises"] == (edge == 1) and outputs["Y"]["rises"] == (edge == 2)
    assert outputs["X"]["energy"] == pytest.approx(internal / 2)
    assert outputs["Y"]["energy"] == pytest.approx(internal / 2)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(CharError, match="no layout"):
        characterise.layout_area(str(tmp_path / "none.gds"), "sg13dp_xor2_1")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream")
    with pytest.raises(CharError, match="cannot read"):
        characterise.layout_area(str(path), "sg13dp_xor2_1")


def test_layout_area_is_the_outline(xor2_gds):
    assert characterise.layout_area(xor2_gds, "sg13dp_xor2_1") == pytest.approx(3.84 * 3.78)
    with pytest.raises(CharError, match="no cell"):
        characterise.layout_area(xor2_gds, "other")


def test_netlist_with_other_ports_fails(tmp_path, xor2_gds):
    (tmp_path / "sg13dp_xor2_1.spice").write_text(".subckt sg13dp_xor2_1 A B Y VDD VSS\n.ends\n")
    with pytest.raises(CharError, match="differ"):
        characterise.prepare("sg13dp_xor2_1", str(tmp_path), os.path.join(ROOT, "cells"),
                             os.path.dirname(xor2_gds))


def test_jobs_with_one_name_are_refused(tmp_path):
    with pytest.raises(CharError, match="share"):
        run_all([Job("same", "", [], 1), Job("same", "", [], 1)], str(tmp_path))


# ========================================================================
# Functions and arcs
# ========================================================================
def test_precedence_follows_verilog():
    tree = logic.parse_expression("~A & B | C ^ D")
    assert logic.liberty_function(tree) == "((!A&B)|(C^D))"
    for a, b, c, d in [(0, 1, 0, 0), (1, 1, 1, 1), (0, 0, 1, 0)]:
        expected = ((1 - a) & b) | (c ^ d)
        assert logic.evaluate(tree, {"A": a, "B": b, "C": c, "D": d}) == expected


@pytest.mark.parametrize("text", ["A &", "(A | B", "A + B", "A B", ""])
def test_garbled_expression_fails(text):
    with pytest.raises(CharError):
        logic.parse_expression(text)


def test_xor_arcs():
    function = logic.read_function(os.path.join(ROOT, "cells", "sg13dp_xor2_1.func.v"), "sg13dp_xor2_1")
    found = [(arc.pin, arc.sense, arc.when) for arc in logic.arcs(function)]
    assert found == [("A", "positive_unate", "!B"), ("A", "negative_unate", "B"),
                     ("B", "positive_unate", "!A"), ("B", "negative_unate", "A")]


def test_several_states_share_one_when():
    function = logic.Function("case", ["A", "B", "C", "X"], ["A", "B", "C"],
                              {"X": logic.parse_expression("A & (B | C)")})
    arcs = [arc for arc in logic.arcs(function) if arc.pin == "A"]
    assert len(arcs) == 1
    assert arcs[0].sense == "positive_unate"
    assert arcs[0].when == "(!B&C)|(B&!C)|(B&C)"
    assert liberty.sdf_condition(arcs[0].when) == \
        "((B == 1'b0) && (C == 1'b1)) || ((B == 1'b1) && (C == 1'b0)) || ((B == 1'b1) && (C == 1'b1))"


def test_function_reading_an_unknown_pin_fails(tmp_path):
    path = tmp_path / "case.func.v"
    path.write_text("module case (A, X);\n  input A;\n  output X;\n  assign X = A & Q;\nendmodule\n")
    with pytest.raises(CharError, match="Q"):
        logic.read_function(str(path), "case")


def test_output_without_assign_fails(tmp_path):
    path = tmp_path / "case.func.v"
    path.write_text("module case (A, X);\n  input A;\n  output X;\nendmodule\n")
    with pytest.raises(CharError, match="assign"):
        logic.read_function(str(path), "case")


# ========================================================================
# Corners and decks
# ========================================================================
def test_corners_of_the_specification():
    found = corners.load(os.path.join(ROOT, corners.LIMITS))
    assert [c.name for c in found] == ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]
    slow = corners.find(found, "slow_1p08V_125C")
    text = corners.header(slow, "case")
    assert "cornerMOSlv.lib mos_ss" in text and "res_wcs" in text and "cap_wcs" in text
    assert "dio_ss" in text and ".temp 125" in text and ".param vdd=1.08" in text


def test_missing_limits_fail(tmp_path):
    with pytest.raises(CharError, match="cannot read"):
        corners.load(str(tmp_path / "none.toml"))


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kit = "ihp-sg13g2"\n[[corner]\nname = "x"\n')
    with pytest.raises(CharError):
        corners.load(str(path))


def test_limits_of_another_kit_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kit = "nokit"\n[[corner]]\nname = "t"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
    with pytest.raises(CharError, match="nokit"):
        corners.load(str(path))


def test_corner_without_supply_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kit = "ihp-sg13g2"\n[[corner]]\nname = "t"\nprocess = "tt"\ntemp = 25\n')
    with pytest.raises(CharError, match="vdd"):
        corners.load(str(path))


def test_unknown_corner_fails():
    with pytest.raises(CharError, match="nocorner"):
        corners.find([TYP], "nocorner")


def test_grid_holds_the_kit_grid():
    path = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib",
                        "sg13g2_stdcell_typ_1p20V_25C.lib")
    template = libread.read(path).one("lu_table_template", "TIMING_DELAY_7x7ds1")
    assert tuple(libread.floats(template.complex_args("index_1")[0])) == grid.SLEWS_NS
    kit_loads = tuple(libread.floats(template.complex_args("index_2")[0]))
    assert kit_loads == grid.KIT_LOADS_PF
    assert set(kit_loads) < set(grid.LOADS_PF)
    assert list(grid.LOADS_PF) == sorted(set(grid.LOADS_PF))
    assert set(grid.ADDED_LOADS_PF) == set(grid.LOADS_PF) - set(kit_loads)
    slew, load = grid.CAPACITANCE_POINT
    assert slew in grid.SLEWS_NS and load in grid.LOADS_PF


def test_ramp_is_the_slew_over_sixty_percent():
    assert deck.ramp_s(0.3) == pytest.approx(0.5e-9)
    assert deck.window_s(0.3, 0.1) == pytest.approx((0.5 + deck.SETTLE_NS + 6.0) * 1e-9)


def test_timeline_chains_every_slew_after_one_lead_edge():
    slews = (0.0186, 0.3, 1.263)
    starts, wave, stop = deck.timeline(slews, 0.1)
    first = deck.START_NS * 1e-9 + deck.window_s(slews[0], 0.1)
    assert starts[(0, 1)] == pytest.approx(first)
    assert starts[(0, 2)] == pytest.approx(first + deck.window_s(slews[0], 0.1))
    assert starts[(1, 1)] == pytest.approx(first + 2 * deck.window_s(slews[0], 0.1))
    assert starts[(2, 2)] + deck.window_s(slews[2], 0.1) == pytest.approx(stop)
    # the input is high at the start, low before each rise and high before each fall
    assert wave[0] == (0, 1)
    for (position, edge), start in starts.items():
        ramp = deck.ramp_s(slews[position])
        before, after = (0, 1) if edge == 1 else (1, 0)
        assert (start, before) in wave and (pytest.approx(start + ramp), after) in wave
    assert [time for time, _ in wave] == sorted(time for time, _ in wave)


def test_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other A X VDD VSS\n.ends\n")
    with pytest.raises(CharError, match="no .subckt"):
        deck.subckt_ports(str(path), "sg13dp_xor2_1")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharError, match="cannot read"):
        deck.subckt_ports(str(tmp_path / "none.spice"), "sg13dp_xor2_1")


def test_transient_deck_measures_both_edges():
    cell = characterise.Cell("sg13dp_xor2_1", logic.read_function(
        os.path.join(ROOT, "cells", "sg13dp_xor2_1.func.v"), "sg13dp_xor2_1"),
        "/none/x.spice", ["A", "B", "X", "VDD", "VSS"], 0)
    state = (("B", 1),)
    sweep = deck.Sweep("B1.all", state, logic.switching(cell.function, "A", state),
                       ((2, grid.SLEWS_NS[2]), (5, grid.SLEWS_NS[5])), ((0, 0.001), (6, 0.108)))
    job = characterise.transient_job(cell, TYP, "A", [sweep], "case")
    assert job.runs == 2
    assert "alter vb dc = 1.2" in job.deck
    assert job.deck.count("\ntran ") == 2 and "alter clx = 1.08e-13" in job.deck
    found = {item.name: item for item in job.measures}
    # negative sense: the output falls at edge 1, where the input rises
    delay = found["B1.all/dlyo0_1_5_6"]
    assert delay.kind == "delay" and delay.args[:6] == ("v(a)", 0.6, "rise", "v(x)", 0.6, "fall")
    assert delay.raw == "typ_1p20V_25C.sg13dp_xor2_1.case.A.B1.all.6.raw"
    slew = found["B1.all/slo0_2_2_0"]
    assert slew.args[:6] == ("v(x)", pytest.approx(0.24), "rise", "v(x)", pytest.approx(0.96), "rise")
    assert found["B1.all/qdd2_2_0"].args[0] == "i(vvdd)"
    assert len(found) == 2 * 2 * 2 * 8


# ========================================================================
# Liberty
# ========================================================================
def _case_model():
    """Every table differs: cell_rise is 10 x slew index + load index, the other
    tables add 100, 200 and 300, and each arc adds 1000 x its place (its
    place alone to the energies)."""
    function = logic.read_function(os.path.join(ROOT, "cells", "sg13dp_xor2_1.func.v"), "sg13dp_xor2_1")

    slews, loads = len(grid.SLEWS_NS), len(grid.LOADS_PF)

    def table(offset):
        return Table([[offset + 10 * s + l for l in range(loads)] for s in range(slews)])

    groups = []
    for place, arc in enumerate(logic.arcs(function)):
        base = 1000 * place
        groups.append(TimingGroup("X", arc.pin, arc.sense, arc.when, table(base), table(base + 100),
                                  table(base + 200), table(base + 300),
                                  Table([[0.001 * (s + 1) + place for _ in range(loads)]
                                         for s in range(slews)]),
                                  Table([[0.002 * (s + 1) + place for _ in range(loads)]
                                         for s in range(slews)]),
                                  arc.states))
    inputs = [InputPin("A", [0.004, 0.006], [0.005, 0.005]), InputPin("B", [0.004, 0.004], [0.004, 0.004])]
    leakage = [("!A&!B", 100.0), ("!A&B", 200.0), ("A&!B", 300.0), ("A&B", 400.0)]
    return CellModel("sg13dp_xor2_1", 14.5152, function, inputs, leakage, groups)


def test_tables_and_units_match_the_written_case():
    corner = corners.Corner("case_corner", "tt", 1.2, 25)
    text = liberty.library(corner, [_case_model()])
    case = open(os.path.join(CASES, "char_tables.lib")).read()
    expected = [line.strip() for line in case.split("*/", 1)[1].splitlines() if line.strip()]
    written = iter(line.strip() for line in text.splitlines())
    for line in expected:
        assert any(line == other for other in written), f"missing or out of order: {line}"


def test_written_liberty_reads_back_by_grid_point(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(liberty.library(TYP, [_case_model()]))
    cell = libread.read(str(path)).one("cell", "sg13dp_xor2_1")
    output = cell.one("pin", "X")
    timing = [g for g in output.each("timing") if g.get("when") == "B"][0]
    assert timing.get("related_pin") == "A"
    assert timing.get("timing_sense") == "negative_unate"
    assert libread.lookup(timing.one("cell_rise"), 1.263, 0.0648) == 1055
    assert libread.lookup(timing.one("rise_transition"), 1.263, 0.0648) == 1155
    assert libread.lookup(timing.one("cell_fall"), 0.0186, 0.3) == 1208
    assert libread.lookup(timing.one("fall_transition"), 0.0186, 0.004) == 1301
    power = [g for g in output.each("internal_power") if g.get("when") == "!A"][0]
    assert power.get("related_pin") == "B"
    assert libread.lookup(power.one("rise_power"), 0.0966, 0.3) == pytest.approx(2.002)
    assert libread.lookup(power.one("fall_power"), 0.0966, 0.3) == pytest.approx(2.004)
    pin = cell.one("pin", "A")
    assert pin.number("rise_capacitance") == pytest.approx(0.005)
    assert pin.number("capacitance") == pytest.approx(0.005)
    assert pin.complex_args("rise_capacitance_range") == ["0.004", "0.006"]
    assert cell.number("cell_leakage_power") == pytest.approx(250.0)
    assert cell.number("area") == pytest.approx(14.5152)


def _merge_case(order):
    """X = A & (B | C): A follows X under three side states.  The two
    figure sets differ so that each state is the larger at some points,
    and delay, slew and energy each peak in different states."""
    function = logic.Function("case", ["A", "B", "C", "X"], ["A", "B", "C"],
                              {"X": logic.parse_expression("A & (B | C)")})
    cell = characterise.Cell("case", function, "", [], 0)
    states = logic.arcs(function)[0].states
    point = characterise.capacitance_point()

    def run(state_index, edge):
        figures = {}
        for slew in range(len(grid.SLEWS_NS)):
            for load in range(len(grid.LOADS_PF)):
                up = (slew + load) % 2 == state_index % 2
                figure = {"rises": edge == 1, "delay": (3e-10 if up else 2e-10) + state_index * 1e-12,
                          "slew": 2e-10 if up else 3e-10, "energy": 1e-15 * (state_index + 1)}
                figures[(slew, load, edge)] = {"capacitance": 4e-15, "outputs": {"X": figure}}
        return figures

    figures = {}
    for pin in function.inputs:
        for state in logic.side_states(function, pin):
            if logic.switching(function, pin, state):
                place = states.index(state) if pin == "A" else 0
                figures[(pin, state, None)] = {**run(place, 1), **run(place, 2)}
            else:
                figures[(pin, state, "input")] = {point + (edge,): {"capacitance": 4e-15, "outputs": {}}
                                                  for edge in (1, 2)}
    if order:
        figures = dict(reversed(list(figures.items())))
    values = {f"lk{index}": 1e-10 for index in range(8)}
    return characterise._model(cell, TYP, figures, values)


@pytest.mark.parametrize("order", [0, 1])
def test_group_takes_the_largest_of_its_states_at_each_point(order):
    group = _merge_case(order).timing[0]
    assert len(group.states) == 3
    for table in (group.cell_rise, group.cell_fall):
        # the third state adds 2 ps to the larger delay of the first
        assert table.rows[0][0] == pytest.approx(0.302)
        assert table.rows[0][1] == pytest.approx(0.301)
    for table in (group.rise_transition, group.fall_transition):
        assert all(value == pytest.approx(0.3) for row in table.rows for value in row)
    assert all(value == pytest.approx(0.003) for row in group.rise_power.rows for value in row)


def test_group_from_the_other_edge_fails():
    function = logic.Function("case", ["A", "X"], ["A"], {"X": logic.parse_expression("A")})
    cell = characterise.Cell("case", function, "", [], 0)
    figure = {"capacitance": 4e-15, "outputs": {"X": {"rises": False, "delay": 1e-10, "slew": 1e-10,
                                                       "energy": 1e-15}}}
    figures = {("A", (), None): {(slew, load, edge): figure for slew in range(len(grid.SLEWS_NS))
                                 for load in range(len(grid.LOADS_PF)) for edge in (1, 2)}}
    with pytest.raises(CharError, match="other edge"):
        characterise._model(cell, TYP, figures, {"lk0": 1e-10, "lk1": 1e-10})


def _two_output_runs():
    """Runs of A under B = 1 for the two-output case: X swept over every load,
    Y swept over all but the smallest, the other output at 1 fF in each."""
    def figure(delay, slew=2e-10, energy=1e-15):
        return {"rises": True, "delay": delay, "slew": slew, "energy": energy}

    x_run, y_run = {}, {}
    for slew in range(len(grid.SLEWS_NS)):
        for load in range(len(grid.LOADS_PF)):
            x_run[(slew, load, 1)] = {"outputs": {"X": figure(1e-10 + load * 1e-12), "Y": figure(5e-10)}}
            if load:
                y_run[(slew, load, 1)] = {"outputs": {"X": figure(3e-10, slew=4e-10, energy=9e-15),
                                                      "Y": figure(2e-10 + load * 1e-12)}}
    return {("A", (("B", 1),), "X"): x_run, ("A", (("B", 1),), "Y"): y_run}


@pytest.mark.parametrize("order", [0, 1])
def test_each_output_takes_its_own_sweep_and_the_shared_smallest_load(order):
    runs = _two_output_runs()
    if order:
        runs = dict(reversed(list(runs.items())))
    x = characterise.output_figures(runs, _two_outputs(), "A", (("B", 1),), "X")
    assert x[(2, 0, 1)]["delay"] == pytest.approx(1e-10) and x[(2, 4, 1)]["delay"] == pytest.approx(1.04e-10)
    assert x[(2, 0, 1)]["slew"] == pytest.approx(2e-10)
    # Y's own sweep has no smallest load: X's sweep, with both at 1 fF, gives it
    y = characterise.output_figures(runs, _two_outputs(), "A", (("B", 1),), "Y")
    assert y[(2, 0, 1)]["delay"] == pytest.approx(5e-10)
    assert y[(2, 3, 1)]["delay"] == pytest.approx(2.03e-10)


def test_output_without_a_run_fails():
    runs = _two_output_runs()
    del runs[("A", (("B", 1),), "Y")]
    with pytest.raises(CharError, match="loads Y"):
        characterise.output_figures(runs, _two_outputs(), "A", (("B", 1),), "Y")


def test_swept_output_without_a_fixed_load_fails():
    with pytest.raises(CharError, match="no load"):
        characterise.edge_figures({}, TYP, _two_outputs(), "A", (("B", 1),), 3, 3, 1, LEAKAGE, "X")
