# ------------------------------------------------------------------------
# test_jdriver.py  drawn J-driver against its schematic and datasheet
# ------------------------------------------------------------------------
import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

import rowcells
from sg13dp import pcells, tech

sys.path.insert(0, os.path.join(rowcells.ROOT, "tests", "cases"))
from sg13dp.pcells import jdriver

CELL = "sg13dp_jdriver"
DOC = os.path.join(rowcells.ROOT, "doc", "jdriver.rst")
PITCH_NM = 7560


@pytest.fixture(scope="module")
def driver_gds(tmp_path_factory):
    return rowcells.write_gds(tmp_path_factory, CELL)


@pytest.fixture(scope="module")
def plan():
    pcells.library()
    layout = db.Layout()
    layout.dbu = 0.001
    return jdriver.build(layout, layout.create_cell("plan")).plan


# ========================================================================
# Sizes: generator, schematic and datasheet
# ========================================================================
def generator_sizes():
    """{device: (fingers, finger width um, total um, length um)} of the generator."""
    sizes = {}
    for name, (nf, wp, wn) in jdriver.INVERTERS.items():
        prefix = {"X1": ("MNX1", "MPX1"), "X2": ("MNX2", "MPX2")}.get(
            name, (f"M{name}N", f"M{name}P"))
        sizes[prefix[0]] = (nf, wn, round(nf * wn, 3), 0.13)
        sizes[prefix[1]] = (nf, wp, round(nf * wp, 3), 0.13)
    for group, (nf, w) in jdriver.STACKS.items():
        for name in group.split():
            fingers = 2 * nf if name in ("M0", "M1") else 1 if name == "M13" else nf
            key = {"NX3": "MNX3", "NX4": "MNX4", "PX3": "MPX3", "PX4": "MPX4"}.get(name, name)
            sizes[key] = (fingers, w, round(fingers * w, 3), 0.13)
    nf, w, length = jdriver.CB
    sizes["MCB"] = (nf, w, round(nf * w, 3), length)
    return sizes


def schematic_devices():
    """{device: (type, drain, gate, source, body, fingers, total um, length um)}."""
    found = {}
    for line in open(os.path.join(rowcells.ROOT, "cells", f"{CELL}.spice")):
        if line.startswith("M"):
            fields = line.split()
            keys = dict(f.split("=") for f in fields[6:])
            kind = fields[5].split("_")[-1]
            found[fields[0]] = (kind, *fields[1:5], int(keys["ng"]),
                                round(float(keys["w"].rstrip("u")), 3),
                                round(float(keys["l"].rstrip("u")), 3))
    return found


def doc_table(title):
    """Rows of the first simple table after a section title."""
    text = open(DOC).read()
    start = text.index(title)
    borders = [m.start() for m in re.finditer(r"^=+( +=+)+$", text[start:], re.M)][:3]
    if len(borders) < 3:
        raise AssertionError(f"no table under {title!r} in {DOC}")
    body = text[start + borders[1]:start + borders[2]].splitlines()[1:]
    return [line.split() for line in body if line and not line.startswith(" ")]


def test_schematic_holds_the_generator_sizes():
    generated = generator_sizes()
    drawn = {name: (nf, total, length) for name, (nf, _, total, length) in generated.items()}
    assert {name: device[5:] for name, device in schematic_devices().items()} == drawn


def test_schematic_holds_the_generators_resistor():
    lines = [line.split() for line in open(os.path.join(rowcells.ROOT, "cells", f"{CELL}.spice"))
             if line.startswith("X")]
    assert len(lines) == 1
    keys = dict(field.split("=") for field in lines[0][5:])
    assert lines[0][1:5] == ["n9", "cbg", "n9", "rppd"]
    assert (float(keys["w"].rstrip("u")), float(keys["l"].rstrip("u"))) == jdriver.RB


def test_datasheet_devices_equal_the_generator_and_schematic():
    generated = generator_sizes()
    rows = doc_table("1.2 Devices")
    listed = {row[0]: (int(row[6]), float(row[7]), float(row[8])) for row in rows}
    assert listed == {name: (nf, w, total) for name, (nf, w, total, _) in generated.items()}
    terminals = {row[0]: tuple(row[1:6]) for row in rows}
    assert terminals == {name: device[:5] for name, device in schematic_devices().items()}


def test_datasheet_floorplan_equals_the_generator(plan):
    rows = doc_table("1.4 Floorplan")
    listed = {row[0]: (float(row[1]), float(row[3])) for row in rows}
    assert listed == {name: span for name, span in plan["regions"].items()}
    text = open(DOC).read()
    assert f"{plan['width']:g} um x 7.56 um" in text


def test_datasheet_tub_equals_the_generator(plan):
    rows = doc_table("1.3 Tub and wells")
    listed = {}
    for row in rows:
        numbers = [float(v) for v in row if re.fullmatch(r"-?\d+(\.\d+)?", v)]
        label = " ".join(v for v in row if not re.fullmatch(r"-?\d+(\.\d+)?", v))
        listed[label] = numbers
    expect = {"iso-PWell Activ area": plan["zone"], "NWell opening": plan["hole"],
              "tub nBuLay": plan["nbulay"], "tub NWell ring, outer": plan["ring"],
              "n9 NWell": plan["n9_nwell"], "n9 nBuLay": plan["n9_nbulay"]}
    assert set(listed) == set(expect)
    for label, box in expect.items():
        size = [round(box[2] - box[0], 3), round(box[3] - box[1], 3)]
        assert listed[label] == pytest.approx(list(box) + size, abs=1e-6), label


def test_doc_table_reader_refuses_a_missing_table(tmp_path, monkeypatch):
    page = tmp_path / "page.rst"
    page.write_text("1.2 Devices\n-----------\n\nNo table here.\n")
    monkeypatch.setattr(sys.modules[__name__], "DOC", str(page))
    with pytest.raises(AssertionError, match="no table"):
        doc_table("1.2 Devices")


# ========================================================================
# Layout
# ========================================================================
def test_outline_is_two_rows_of_whole_sites(driver_gds):
    region = rowcells.regions(driver_gds, CELL)
    outline = region(tech.PR_BOUNDARY).bbox()
    assert outline.left == 0 and outline.bottom == 0
    assert outline.height() == PITCH_NM and outline.width() % rowcells.SITE_NM == 0


def test_tub_leaves_nbl_c_to_the_next_bit(driver_gds):
    region = rowcells.regions(driver_gds, CELL)
    nbulay = region(tech.NBULAY).merged().bbox()
    assert nbulay.height() <= 4360
    assert PITCH_NM - nbulay.height() >= tech.to_dbu(tech.RULES["NBL.c"])
    nwell = region(tech.NWELL).merged()
    for well in nwell.each():
        assert PITCH_NM - well.bbox().height() >= tech.to_dbu(tech.RULES["NW.b1"])


def test_inner_labels_carry_no_pin(driver_gds):
    layout = db.Layout()
    layout.read(driver_gds)
    cell = layout.cell(CELL)
    pins = db.Region(cell.begin_shapes_rec(layout.layer(*tech.METAL1_PIN)))
    found = {}
    for shape in cell.shapes(layout.layer(*tech.METAL1_TEXT)).each():
        if shape.is_text():
            found.setdefault(shape.text_string, []).append(shape.text.position())
    assert set(found) == {"UP", "DN", "Y", "VDD", "VSS", "n5", "n9", "cbg"}
    assert len(found["VSS"]) == 2
    for name in ("n5", "n9", "cbg"):
        point = found[name][0]
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert pins.interacting(probe).is_empty(), name


def test_gate_widths_match_the_schematic(driver_gds):
    assert rowcells.gate_heights(driver_gds, CELL) == rowcells.fingers(CELL)


def test_right_edge_keeps_the_well_rules_to_a_row_cell(plan):
    nwell, nbulay = plan["n9_nwell"], plan["n9_nbulay"]
    neighbour = plan["width"] - tech.NWELL_EXT
    assert neighbour - nwell[2] >= tech.RULES["NW.b1"] - 1e-9
    assert neighbour - nbulay[2] >= tech.RULES["NBL.d"] - 1e-9


def test_stacked_bits_pass_the_kit_drc_between_row_cells():
    import driver_stack
    gds = os.path.join(rowcells.ROOT, "build", "gds")
    for name in (CELL, "sg13dp_xor2_1"):
        if not os.path.isfile(os.path.join(gds, f"{name}.gds")):
            raise AssertionError(f"build/gds/{name}.gds is missing; run make first")
    path = os.path.join(rowcells.ROOT, "build", "cases", f"{driver_stack.NAME}.gds")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    driver_stack.build(os.path.join(gds, f"{CELL}.gds"),
                       os.path.join(gds, "sg13dp_xor2_1.gds"), path)
    result = subprocess.run(["signoff", "run", "tests/cases/driver_stack.toml", "--only", "drc"],
                            cwd=rowcells.ROOT, capture_output=True, text=True, timeout=600)
    assert re.search(r"^PASS\s+drc\b", result.stdout, re.M), result.stdout + result.stderr
