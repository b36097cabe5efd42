# ------------------------------------------------------------------------
# test_char.py  characteriser parts against written cases
# ------------------------------------------------------------------------
import os
import re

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


def test_real_run_with_a_failing_measure_fails(tmp_path):
    cell = characterise.prepare("sg13dp_xor2_1", os.path.join(ROOT, "build", "extracted"),
                                os.path.join(ROOT, "cells"), os.path.join(ROOT, "build", "gds"))
    job = characterise.transient_job(cell, TYP, "A", (("B", 0),), 0, [0], "case")
    # a crossing that never comes
    text = job.deck.replace("quit", "meas tran never trig v(a) val=0.6 rise=9 targ v(x) val=0.6 rise=9\nquit")
    folder = tmp_path / "worker"
    folder.mkdir()
    (folder / ".spiceinit").write_text(corners.spiceinit())
    with pytest.raises(CharError, match="never"):
        simulate(Job("case", text, job.names + ["never"], 1), str(folder))


# ========================================================================
# Side states and edges
# ========================================================================
@pytest.mark.parametrize("order", [0, 1])
def test_slowest_state_in_both_orders(order):
    candidates = [(("B", 0),), 2.0e-10], [(("B", 1),), 3.0e-10]
    pairs = [tuple(candidates[0]), tuple(candidates[1])]
    if order:
        pairs.reverse()
    assert characterise.slowest(pairs) == (("B", 1),)


def test_slowest_of_equals_is_the_first():
    assert characterise.slowest([("first", 1.0), ("second", 1.0)]) == "first"


def test_slowest_of_nothing_fails():
    with pytest.raises(CharError):
        characterise.slowest([])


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
    tag = f"{edge}_{load}"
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
    _, window, _, _ = deck.timeline(grid.SLEWS_NS[3], grid.LOADS_PF[3])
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


def test_two_outputs_on_one_edge_are_both_loaded_and_measured():
    job = characterise.transient_job(_two_outputs(), TYP, "A", (("B", 1),), 0, [2], "case")
    assert "alter clx" in job.deck and "alter cly" in job.deck
    assert {"dlyo0_1_2", "dlyo1_1_2", "dlyo0_2_2", "dlyo1_2_2"} <= set(job.names)


def test_two_rising_outputs_each_take_off_their_load():
    # under B = 1, A rising raises both X = A & B and Y = A
    function = logic.Function("case", ["A", "B", "X", "Y"], ["A", "B"],
                              {"X": logic.parse_expression("A & B"), "Y": logic.parse_expression("A")})
    cell = characterise.Cell("case", function, "/none/case.spice", ["A", "B", "X", "Y", "VDD", "VSS"], 0)
    load, tag = 3, "1_3"
    values = {f"qdd{tag}": -2e-13, f"qin{tag}": -5e-15}
    for position in (0, 1):
        values.update({f"dlyo{position}_{tag}": 2e-10, f"slo{position}_{tag}": 3e-10,
                       f"xfo{position}_{tag}": 2e-10, f"xlo{position}_{tag}": 2e-10,
                       f"vso{position}_{tag}": 0.0, f"veo{position}_{tag}": TYP.vdd})
    figures = characterise.edge_figures(values, TYP, cell, "A", (("B", 1),), 3, load, 1, LEAKAGE)
    _, window, _, _ = deck.timeline(grid.SLEWS_NS[3], grid.LOADS_PF[load])
    leak = (LEAKAGE[(("A", 0), ("B", 1))] + LEAKAGE[(("A", 1), ("B", 1))]) / 2 * window
    internal = 2e-13 * TYP.vdd - leak - 2 * grid.LOADS_PF[load] * 1e-12 * TYP.vdd ** 2
    for output in ("X", "Y"):
        assert figures["outputs"][output]["energy"] == pytest.approx(internal / 2)


@pytest.mark.parametrize("edge", [1, 2])
def test_two_outputs_share_the_internal_energy(edge):
    # under B = 1, A rising raises X and lowers Y, and A falling the reverse
    load, tag = 3, f"{edge}_3"
    values = {f"qdd{tag}": -2e-14, f"qin{tag}": -5e-15}
    for position, rises in enumerate((edge == 1, edge == 2)):
        values.update({f"dlyo{position}_{tag}": 2e-10, f"slo{position}_{tag}": 3e-10,
                       f"xfo{position}_{tag}": 2e-10, f"xlo{position}_{tag}": 2e-10,
                       f"vso{position}_{tag}": 0.0 if rises else TYP.vdd,
                       f"veo{position}_{tag}": TYP.vdd if rises else 0.0})
    figures = characterise.edge_figures(values, TYP, _two_outputs(), "A", (("B", 1),), 3, load,
                                        edge, LEAKAGE)
    _, window, _, _ = deck.timeline(grid.SLEWS_NS[3], grid.LOADS_PF[load])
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


def test_grid_is_the_kit_grid():
    path = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib",
                        "sg13g2_stdcell_typ_1p20V_25C.lib")
    template = libread.read(path).one("lu_table_template", "TIMING_DELAY_7x7ds1")
    assert tuple(libread.floats(template.complex_args("index_1")[0])) == grid.SLEWS_NS
    assert tuple(libread.floats(template.complex_args("index_2")[0])) == grid.LOADS_PF


def test_ramp_is_the_slew_over_sixty_percent():
    ramp, window, starts, stop = deck.timeline(0.3, 0.1)
    assert ramp == pytest.approx(0.5e-9)
    assert starts[2] - starts[1] == pytest.approx(window)
    assert stop == pytest.approx(starts[2] + window)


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
    job = characterise.transient_job(cell, TYP, "A", (("B", 1),), 2, [0, 6], "case")
    assert job.runs == 2
    assert "vb b 0 1.2" in job.deck
    # negative sense: the output falls at edge 1, where the input rises
    assert re.search(r"meas tran dlyo0_1_6 trig v\(a\) val=0.6 rise=1 .* targ v\(x\) val=0.6 fall=1", job.deck)
    assert re.search(r"meas tran slo0_2_0 trig v\(x\) val=0.24 rise=1 .* targ v\(x\) val=0.96 rise=1", job.deck)
    assert "alter clx = 3e-13" in job.deck


# ========================================================================
# Liberty
# ========================================================================
def _case_model():
    """Every table differs: cell_rise is 10 x slew index + load index, the other
    tables add 100, 200 and 300, and each arc adds 1000 x its place (its
    place alone to the energies)."""
    function = logic.read_function(os.path.join(ROOT, "cells", "sg13dp_xor2_1.func.v"), "sg13dp_xor2_1")

    def table(offset):
        return Table([[offset + 10 * s + l for l in range(7)] for s in range(7)])

    groups = []
    for place, arc in enumerate(logic.arcs(function)):
        base = 1000 * place
        groups.append(TimingGroup("X", arc.pin, arc.sense, arc.when, table(base), table(base + 100),
                                  table(base + 200), table(base + 300),
                                  Table([[0.001 * (s + 1) + place for _ in range(7)] for s in range(7)]),
                                  Table([[0.002 * (s + 1) + place for _ in range(7)] for s in range(7)]),
                                  arc.states[0], arc.states[0]))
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
    assert libread.lookup(timing.one("cell_rise"), 1.263, 0.0648) == 1053
    assert libread.lookup(timing.one("rise_transition"), 1.263, 0.0648) == 1153
    assert libread.lookup(timing.one("cell_fall"), 0.0186, 0.3) == 1206
    assert libread.lookup(timing.one("fall_transition"), 0.0186, 0.3) == 1306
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


@pytest.mark.parametrize("slower", [0, 1])
def test_each_edge_takes_its_own_slowest_state(slower):
    # X = A & (B | C): A follows under three side states, all positive
    function = logic.Function("case", ["A", "B", "C", "X"], ["A", "B", "C"],
                              {"X": logic.parse_expression("A & (B | C)")})
    cell = characterise.Cell("case", function, "", [], 0)
    states = [(("B", 0), ("C", 1)), (("B", 1), ("C", 0))]
    rise = {states[0]: 2e-10, states[1]: 3e-10} if slower else {states[0]: 3e-10, states[1]: 2e-10}
    fall = {states[0]: 5e-10, states[1]: 4e-10} if slower else {states[0]: 4e-10, states[1]: 5e-10}
    screen = {}
    for pin in function.inputs:
        for state in logic.side_states(function, pin):
            delays = {1: rise.get(state, 1e-10), 2: fall.get(state, 1e-10)} if pin == "A" else {1: 1e-10, 2: 1e-10}
            screen[("case", pin, state)] = {edge: {"outputs": {"X": {"delay": delays[edge]}}} for edge in (1, 2)}
    chosen = characterise.choose([cell], screen)
    assert chosen[("case", "X", "A", "positive_unate", True)] == states[slower]
    assert chosen[("case", "X", "A", "positive_unate", False)] == states[1 - slower]
