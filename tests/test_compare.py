# ------------------------------------------------------------------------
# test_compare.py  kit comparison
# ------------------------------------------------------------------------
import os
import shutil
import subprocess

import pytest

from cases.liberty import cell, library, power, timing, write
from sg13dp import compare, libread
from sg13dp.compare import CompareError, cell_figures, kit_figures, read_library
from sg13dp.libread import LibertyError

FIXTURES = os.path.join(os.path.dirname(__file__), "fixtures")
CASES = os.path.join(os.path.dirname(__file__), "cases")
SLEW = 0.0966


def _read(tmp_path, text, name="case.lib"):
    return read_library(write(tmp_path / name, text))


def _figures(tmp_path, groups):
    return cell_figures(_read(tmp_path, library([cell("case_xor2", groups)])), "case_xor2")


# ========================================================================
# Kit Liberty
# ========================================================================
def test_kit_cell_rise_matches_fixture():
    lines = open(os.path.join(FIXTURES, "sg13g2_xor2_1_cell_rise.txt")).read().splitlines()
    expected = float([line for line in lines if not line.startswith("#")][0])
    kit = read_library(compare.kit_path("typ_1p20V_25C"))
    figures = kit_figures(kit, ["sg13g2_xor2_1"])
    assert figures["delay"][("X", "A", "rise", 0.0648)] == expected
    assert compare.revision(kit)


def test_kit_path_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CompareError, match="PDK_ROOT"):
        compare.kit_path("typ_1p20V_25C")


# ========================================================================
# Worst of several groups
# ========================================================================
@pytest.mark.parametrize("first_wins_rise", [True, False])
def test_worst_delay_and_slew_either_order(tmp_path, first_wins_rise):
    # one group is slower rising, the other slower falling
    late_rise = timing("A", 0.3, 0.1, when="B")
    late_fall = timing("A", 0.2, 0.4, when="!B")
    groups = [late_rise, late_fall] if first_wins_rise else [late_fall, late_rise]
    groups += [timing("B", 0.1, 0.1), power("A", 0.001, 0.001), power("B", 0.001, 0.001)]
    figures = _figures(tmp_path, groups)
    for load in compare.LOADS:
        assert figures["delay"][("X", "A", "rise", load)] == pytest.approx(0.3 + SLEW + load)
        assert figures["delay"][("X", "A", "fall", load)] == pytest.approx(0.4 + SLEW + load)
        assert figures["slew"][("X", "A", "rise", load)] == pytest.approx(0.15 + SLEW + load)
        assert figures["slew"][("X", "A", "fall", load)] == pytest.approx(0.2 + SLEW + load)
        assert figures["delay"][("X", "B", "rise", load)] == pytest.approx(0.1 + SLEW + load)


@pytest.mark.parametrize("first_wins", [True, False])
def test_worst_energy_is_the_largest_sum_either_order(tmp_path, first_wins):
    # the larger sum has the smaller fall energy, so the worst is taken per group
    large_sum = power("A", 0.005, 0.001, when="B")
    large_fall = power("A", 0.002, 0.003, when="!B")
    groups = [large_sum, large_fall] if first_wins else [large_fall, large_sum]
    groups += [timing("A", 0.1, 0.1), timing("B", 0.1, 0.1), power("B", 0.001, 0.001)]
    figures = _figures(tmp_path, groups)
    each_edge = SLEW + compare.ENERGY_LOAD
    assert figures["energy"][("X", "A")] == pytest.approx(0.006 + 2 * each_edge)


def test_area_and_leakage(tmp_path):
    figures = cell_figures(_read(tmp_path, library([cell("c", area=9.9792, leakage=12.5)])), "c")
    assert (figures["area"], figures["leakage"]) == (9.9792, 12.5)


# ========================================================================
# Refused inputs
# ========================================================================
def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="cannot read"):
        read_library(str(tmp_path / "none.lib"))


def test_truncated_file_fails(tmp_path):
    text = library([cell("case_xor2")])
    with pytest.raises(LibertyError, match="ends inside"):
        _read(tmp_path, text[: text.index('0.3")') + len('0.3"')])


def test_missing_cell_fails(tmp_path):
    with pytest.raises(CompareError, match="0 cells sg13dp_none"):
        cell_figures(_read(tmp_path, library([cell("case_xor2")])), "sg13dp_none")


def test_missing_table_fails(tmp_path):
    text = library([cell("case_xor2")]).replace("fall_transition (", "fall_slope (", 1)
    with pytest.raises(CompareError, match="0 fall_transition tables"):
        cell_figures(_read(tmp_path, text), "case_xor2")


def test_missing_leakage_fails(tmp_path):
    text = library([cell("case_xor2")]).replace("cell_leakage_power", "leakage_sum")
    with pytest.raises(LibertyError, match="no cell_leakage_power"):
        cell_figures(_read(tmp_path, text), "case_xor2")


@pytest.mark.parametrize("slew,accepted", [("0.0966000005", True), ("0.096602", False)])
def test_grid_point_just_off_the_index_fails(tmp_path, slew, accepted):
    text = library([cell("case_xor2")]).replace('"0.0186, 0.0966,', f'"0.0186, {slew},')
    lib = _read(tmp_path, text)
    if accepted:
        assert cell_figures(lib, "case_xor2")["delay"]
    else:
        with pytest.raises(LibertyError, match="not a grid point"):
            cell_figures(lib, "case_xor2")


def test_load_missing_from_the_index_fails(tmp_path):
    text = library([cell("case_xor2")]).replace(', 0.3"', ', 0.31"')
    with pytest.raises(LibertyError, match="load 0.3 is not a grid point"):
        cell_figures(_read(tmp_path, text), "case_xor2")


def test_swapped_table_axes_fail(tmp_path):
    text = library([cell("case_xor2")]).replace(
        "variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;",
        "variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;")
    with pytest.raises(CompareError, match="not input slew by load"):
        cell_figures(_read(tmp_path, text), "case_xor2")


@pytest.mark.parametrize("unit", ["1nW", "1uW"])
def test_other_leakage_unit_fails(tmp_path, unit):
    with pytest.raises(CompareError, match=f"leakage_power_unit is {unit}, not 1pW"):
        _read(tmp_path, library([cell("case_xor2")], leakage_unit=unit))


def test_other_load_unit_fails(tmp_path):
    text = library([cell("case_xor2")]).replace("capacitive_load_unit (1,pf)",
                                                "capacitive_load_unit (1,ff)")
    with pytest.raises(CompareError, match="capacitive_load_unit is 1ff"):
        _read(tmp_path, text)


def test_corners_that_differ_fail(tmp_path):
    ours = _read(tmp_path, library([cell("case_xor2")], nom_voltage=1.32), "ours.lib")
    kit = _read(tmp_path, library([cell("case_xor2")]), "kit.lib")
    with pytest.raises(CompareError, match="nom_voltage"):
        compare.match_corner(ours, kit)


def test_arc_missing_from_one_side_fails(tmp_path):
    full = cell("sg13dp_xor2_1")
    half = cell("kit_xor2", [timing("A", 0.3, 0.2), power("A", 0.005, 0.004)])
    lib = _read(tmp_path, library([full, half]))
    with pytest.raises(CompareError, match="kit_xor2 has no delay from B to X"):
        compare._same_arcs(cell_figures(lib, "sg13dp_xor2_1"), cell_figures(lib, "kit_xor2"),
                           "sg13dp_xor2_1", "kit_xor2")


def test_kit_side_of_two_loose_cells_is_refused(tmp_path):
    lib = _read(tmp_path, library([cell("case_xor2")]))
    with pytest.raises(CompareError, match="one cell or a composition"):
        kit_figures(lib, ["case_xor2", "case_xor2"])


# ========================================================================
# Document and command line
# ========================================================================
XOR2_ONLY = {"sg13dp_xor2_1": ["sg13g2_xor2_1"]}


def _corners(tmp_path, revision="$Revision: 0.1.4 $"):
    """A project library directory and a kit tree for every corner."""
    lib_dir = tmp_path / "lib"
    lib_dir.mkdir()
    for corner in compare.CORNERS:
        write(lib_dir / f"sg13dp_{corner}.lib", library([cell("sg13dp_xor2_1")]))
        kit = tmp_path / "pdk" / compare.KIT_LIBRARY.format(corner=corner)
        kit.parent.mkdir(parents=True, exist_ok=True)
        write(kit, library([cell("sg13g2_xor2_1")], revision=revision))
    return str(lib_dir), str(tmp_path / "pdk")


def test_document_names_run_and_kit_revision(tmp_path):
    lib_dir, pdk = _corners(tmp_path, revision="$Revision: 9.8.7 $")
    text = compare.document(compare.compare(lib_dir, XOR2_ONLY, pdk_root=pdk), "run Z, commit 0000000",
                            XOR2_ONLY)
    assert text.count("run Z, commit 0000000") == len(compare.CORNERS)
    assert text.count("revision 9.8.7") == len(compare.CORNERS)
    assert "``sg13g2_stdcell_slow_1p08V_125C.lib``" in text
    assert "generated by sg13dp/compare.py" in text


def test_document_needs_a_run(tmp_path):
    lib_dir, pdk = _corners(tmp_path)
    with pytest.raises(CompareError, match="not named"):
        compare.document(compare.compare(lib_dir, XOR2_ONLY, pdk_root=pdk), "  ", XOR2_ONLY)


def test_main_writes_and_fails(tmp_path, monkeypatch, capsys):
    lib_dir, pdk = _corners(tmp_path)
    monkeypatch.setenv("PDK_ROOT", pdk)
    monkeypatch.setattr(compare, "PAIRS", XOR2_ONLY)
    out = tmp_path / "comparison.rst"
    assert compare.main(["--lib-dir", lib_dir, "--run", "run Z", "--out", str(out)]) == 0
    assert "run Z" in out.read_text()

    os.remove(os.path.join(lib_dir, "sg13dp_fast_1p32V_m40C.lib"))
    again = tmp_path / "again.rst"
    assert compare.main(["--lib-dir", lib_dir, "--run", "run Z", "--out", str(again)]) == 1
    assert capsys.readouterr().err.startswith("compare: cannot read")
    assert not again.exists()


# ========================================================================
# Interpolation
# ========================================================================
TABLE = """library (case) {
  cell (c) {
    pin (X) {
      timing () {
        cell_rise (t) {
          index_1 ("1, 2, 4");
          index_2 ("10, 20");
          values ("1, 2", "3, 5", "7, 11");
        }
      }
    }
  }
}
"""


def _rise_table(tmp_path, text=TABLE):
    library_group = libread.read(write(tmp_path / "table.lib", text))
    return library_group.one("cell", "c").one("pin", "X").each("timing")[0].each("cell_rise")[0]


@pytest.mark.parametrize("slew,load,value", [
    (4, 10, 7),          # on the grid
    (1.5, 15, 2.75),     # 1.5 at slew 1 and 4.0 at slew 2, halfway
    (3, 20, 8.0),        # halfway along the last slew segment
    (5, 20, 14),         # past the end, along the last segment
    (0, 10, -1),         # before the start, along the first segment
    (2, 25, 6),          # past the load index
])
def test_interpolation_by_hand(tmp_path, slew, load, value):
    assert libread.interpolate(_rise_table(tmp_path), slew, load) == pytest.approx(value)


def test_interpolation_of_a_falling_index_fails(tmp_path):
    with pytest.raises(LibertyError, match="does not rise"):
        libread.interpolate(_rise_table(tmp_path, TABLE.replace('"1, 2, 4"', '"1, 2, 2"')), 3, 10)


# ========================================================================
# Kit compositions
# ========================================================================
POSITIVE = "positive_unate"


def _composition_library(tmp_path, cells):
    return _read(tmp_path, library(cells), "composition.lib")


def _stage(name, rise, fall, sense=POSITIVE):
    return cell(name, [timing("A", rise, fall, sense=sense), timing("B", rise, fall, sense=sense),
                       power("A", 0.001, 0.001), power("B", 0.001, 0.001)], area=2.0, leakage=10.0)


@pytest.mark.parametrize("slow_first", [True, False])
def test_composition_takes_the_slower_path_either_order(tmp_path, slow_first):
    lib = _composition_library(tmp_path, [_stage("case_slow", 0.3, 0.3), _stage("case_fast", 0.1, 0.1),
                                          _stage("case_out", 0.2, 0.2)])
    branches = [("slow", ("case_slow", {"A": "A", "B": "B", "X": "n1"})),
                ("fast", ("case_fast", {"A": "A", "B": "B", "X": "n2"}))]
    if not slow_first:
        branches.reverse()
    joined = compare.Composition(
        cells=dict(branches + [("out", ("case_out", {"A": "n1", "B": "n2", "X": "Y"}))]),
        inputs=("A", "B"), outputs=("Y",))
    figures = compare.composition_figures(lib, joined)

    pin = 0.0057
    first_delay, first_slew = 0.3 + SLEW + pin, 0.15 + SLEW + pin
    load = 0.0648
    assert figures["delay"][("Y", "A", "rise", load)] == pytest.approx(first_delay + 0.2 + first_slew + load)
    assert figures["slew"][("Y", "A", "rise", load)] == pytest.approx(0.1 + first_slew + load)
    assert (figures["area"], figures["leakage"], figures["energy"]) == (6.0, 30.0, None)


def test_composition_follows_a_negative_sense(tmp_path):
    lib = _composition_library(tmp_path, [_stage("case_first", 0.3, 0.1),
                                          _stage("case_invert", 0.2, 0.05, sense="negative_unate")])
    joined = compare.Composition(
        cells={"first": ("case_first", {"A": "A", "B": "B", "X": "n"}),
               "invert": ("case_invert", {"A": "n", "B": "B", "X": "Y"})},
        inputs=("A", "B"), outputs=("Y",))
    figures = compare.composition_figures(lib, joined)
    pin, load = 0.0057, 0.0648

    # Y rises after n falls, so the first stage's fall tables are used
    fall_delay, fall_slew = 0.1 + SLEW + pin, 0.05 + SLEW + pin
    assert figures["delay"][("Y", "A", "rise", load)] == pytest.approx(fall_delay + 0.2 + fall_slew + load)


def test_composition_with_an_undriven_net_fails(tmp_path):
    lib = _composition_library(tmp_path, [_stage("case_out", 0.2, 0.2)])
    joined = compare.Composition(cells={"out": ("case_out", {"A": "A", "B": "nowhere", "X": "Y"})},
                                 inputs=("A",), outputs=("Y",))
    with pytest.raises(CompareError, match="nothing drives"):
        compare.composition_figures(lib, joined)


def test_composition_with_an_unknown_pin_fails(tmp_path):
    lib = _composition_library(tmp_path, [_stage("case_out", 0.2, 0.2)])
    joined = compare.Composition(cells={"out": ("case_out", {"A": "A", "Q": "B", "X": "Y"})},
                                 inputs=("A", "B"), outputs=("Y",))
    with pytest.raises(CompareError, match="no pin Q"):
        compare.composition_figures(lib, joined)


def test_composition_without_a_timing_sense_fails(tmp_path):
    lib = _composition_library(tmp_path, [cell("case_out")])
    joined = compare.Composition(cells={"out": ("case_out", {"A": "A", "B": "B", "X": "Y"})},
                                 inputs=("A", "B"), outputs=("Y",))
    with pytest.raises(CompareError, match="timing_sense None"):
        compare.composition_figures(lib, joined)


def _opensta_paths(tmp_path, liberty):
    """{(input, output, edge, load): (arrival, slew)} from OpenSTA's reports."""
    if shutil.which("sta") is None:
        pytest.fail("sta is not on PATH")
    env = dict(os.environ, KIT_LIBERTY=liberty, KIT_NETLIST=os.path.join(CASES, "fa_kit.v"))
    run = subprocess.run(["sta", "-no_init", "-exit", os.path.join(CASES, "fa_kit_sta.tcl")],
                         capture_output=True, text=True, env=env, cwd=str(tmp_path))
    assert run.returncode == 0, run.stderr
    paths, path, slew = {}, None, None
    for line in run.stdout.splitlines():
        fields = line.split()
        if line.startswith("path "):
            path = (fields[1], fields[2], fields[3], float(fields[4]))
        elif line.rstrip().endswith("(out)"):
            slew = float(fields[0])
        elif line.rstrip().endswith("data arrival time"):
            paths[path] = (float(fields[0]), slew)
    return paths


def test_full_adder_composition_agrees_with_opensta(tmp_path):
    liberty = compare.kit_path("typ_1p20V_25C")
    paths = _opensta_paths(tmp_path, liberty)
    assert len(paths) == 36

    figures = compare.composition_figures(read_library(liberty), compare.FULL_ADDER)
    for (source, output, edge, load), (arrival, slew) in paths.items():
        key = (output, source, edge, load)
        assert figures["delay"][key] == pytest.approx(arrival, rel=0.001), key
        assert figures["slew"][key] == pytest.approx(slew, rel=0.001), key


def test_composition_with_an_unconnected_input_fails(tmp_path):
    lib = _composition_library(tmp_path, [_stage("case_out", 0.2, 0.2)])
    joined = compare.Composition(cells={"out": ("case_out", {"A": "A", "X": "Y"})},
                                 inputs=("A",), outputs=("Y",))
    with pytest.raises(CompareError, match="leaves input B of case_out unconnected"):
        compare.composition_figures(lib, joined)


def test_composition_with_a_net_driven_twice_fails(tmp_path):
    lib = _composition_library(tmp_path, [_stage("case_out", 0.2, 0.2)])
    joined = compare.Composition(cells={"one": ("case_out", {"A": "A", "B": "B", "X": "Y"}),
                                        "two": ("case_out", {"A": "A", "B": "B", "X": "Y"})},
                                 inputs=("A", "B"), outputs=("Y",))
    with pytest.raises(CompareError, match="net Y is driven by one and by two"):
        compare.composition_figures(lib, joined)


def test_garbled_capacitance_range_fails(tmp_path):
    text = library([_stage("case_out", 0.2, 0.2)]).replace(
        "capacitance : 0.0057;", "capacitance : 0.0057;\n      rise_capacitance_range (0.004, x);", 1)
    joined = compare.Composition(cells={"out": ("case_out", {"A": "A", "B": "B", "X": "Y"})},
                                 inputs=("A", "B"), outputs=("Y",))
    with pytest.raises(CompareError, match="pin"):
        compare.composition_figures(_read(tmp_path, text), joined)


def test_table_value_that_is_not_finite_fails(tmp_path):
    with pytest.raises(LibertyError, match="finite"):
        libread.interpolate(_rise_table(tmp_path, TABLE.replace('"3, 5"', '"3, nan"')), 3, 10)


def test_kit_pins_are_renamed(tmp_path, monkeypatch):
    lib = _read(tmp_path, library([cell("kit_xnor2")]))
    monkeypatch.setitem(compare.KIT_PINS, "kit_xnor2", {"X": "Y"})
    figures = kit_figures(lib, ["kit_xnor2"])
    assert ("Y", "A", "rise", 0.0648) in figures["delay"] and ("Y", "B") in figures["energy"]
    assert not any(key[0] == "X" for key in figures["delay"])


def test_renaming_onto_an_existing_pin_fails(tmp_path, monkeypatch):
    lib = _read(tmp_path, library([cell("kit_xnor2")]))
    monkeypatch.setitem(compare.KIT_PINS, "kit_xnor2", {"X": "A"})
    with pytest.raises(CompareError, match="onto A"):
        kit_figures(lib, ["kit_xnor2"])
