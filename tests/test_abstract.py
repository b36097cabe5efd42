# ------------------------------------------------------------------------
# test_abstract.py  LEF abstract writer
# ------------------------------------------------------------------------
import klayout.db as db
import pytest

from cases.layouts import row_cell
from sg13dp import tech
from sg13dp.abstract import AbstractError, abstract, main, read_ports

PORTS = [("A", "INPUT"), ("Y", "OUTPUT"), ("VDD", "INOUT"), ("VSS", "INOUT")]


def test_good_cell_gives_pins_and_obstruction(tmp_path):
    gds = row_cell(tmp_path / "ok.gds", metal=[(1.3, 0.6, 1.46, 1.2)])
    lef = abstract(gds, "case_buf", PORTS)
    assert "SIZE 1.92 BY 3.78 ;" in lef
    assert "SITE CoreSite ;" in lef
    pin_a = lef[lef.index("PIN A"):lef.index("END A")]
    assert "DIRECTION INPUT ;" in pin_a and "LAYER Metal1 ;" in pin_a
    assert "RECT 0.335 1.345 1.105 1.555 ;" in pin_a
    assert "USE GROUND ;" in lef[lef.index("PIN VSS"):]
    obs = lef[lef.index("OBS"):]
    assert "RECT 1.3 0.6 1.46 1.2 ;" in obs
    assert [line.split()[1] for line in lef.splitlines() if line.startswith("  PIN")] == \
        ["A", "Y", "VDD", "VSS"]


def test_pin_on_wrong_metal_fails(tmp_path):
    pins = {"A": (tech.METAL2_PIN, (0.335, 1.345, 1.105, 1.555)),
            "Y": (tech.METAL1_PIN, (0.335, 2.155, 1.585, 2.365)),
            "VSS": (tech.METAL1_PIN, (0, -0.22, 1.92, 0.22)),
            "VDD": (tech.METAL1_PIN, (0, 3.56, 1.92, 4.0))}
    texts = {net: ((spec[0], 25), ((b[0] + b[2]) / 2, (b[1] + b[3]) / 2))
             for net, (spec, b) in pins.items()}
    gds = row_cell(tmp_path / "m2.gds", pins=pins, texts=texts)
    with pytest.raises(AbstractError, match="not on Metal1"):
        abstract(gds, "case_buf", PORTS)


def _edit(gds, spec, box, clear=False):
    """Add box on layer spec of the case cell, after clearing it if asked."""
    layout = db.Layout()
    layout.read(gds)
    shapes = layout.cell("case_buf").shapes(layout.layer(*spec))
    if clear:
        shapes.clear()
    shapes.insert(box)
    layout.write(gds)


def test_pin_shape_without_drawn_metal_fails(tmp_path):
    gds = row_cell(tmp_path / "bare.gds")
    _edit(gds, tech.METAL1_PIN, db.Box(1105, 1345, 1300, 1555))
    with pytest.raises(AbstractError, match="not covered by drawn Metal1"):
        abstract(gds, "case_buf", PORTS)


def test_missing_label_fails(tmp_path):
    gds = row_cell(tmp_path / "nolabel.gds",
                   texts={"Y": (tech.METAL1_TEXT, (1.0, 2.26)),
                          "VSS": (tech.METAL1_TEXT, (0.9, 0.0)),
                          "VDD": (tech.METAL1_TEXT, (0.9, 3.78))})
    with pytest.raises(AbstractError, match="port A has no label"):
        abstract(gds, "case_buf", PORTS)


def test_label_off_its_pin_fails(tmp_path):
    gds = row_cell(tmp_path / "offpin.gds",
                   texts={"A": (tech.METAL1_TEXT, (1.7, 1.45)),
                          "Y": (tech.METAL1_TEXT, (1.0, 2.26)),
                          "VSS": (tech.METAL1_TEXT, (0.9, 0.0)),
                          "VDD": (tech.METAL1_TEXT, (0.9, 3.78))})
    with pytest.raises(AbstractError, match="label A has no Metal1 pin shape"):
        abstract(gds, "case_buf", PORTS)


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    with pytest.raises(AbstractError, match="cannot read"):
        abstract(str(path), "case_buf", PORTS)


def test_truncated_gds_fails(tmp_path):
    good = row_cell(tmp_path / "whole.gds")
    data = open(good, "rb").read()
    path = tmp_path / "cut.gds"
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(AbstractError):
        abstract(str(path), "case_buf", PORTS)


def test_missing_gds_and_cell_fail(tmp_path):
    with pytest.raises(AbstractError, match="cannot read"):
        abstract(str(tmp_path / "none.gds"), "case_buf", PORTS)
    gds = row_cell(tmp_path / "ok.gds")
    with pytest.raises(AbstractError, match="has no cell"):
        abstract(gds, "other", PORTS)


def test_off_site_width_fails(tmp_path):
    gds = row_cell(tmp_path / "wide.gds")
    _edit(gds, tech.PR_BOUNDARY, db.Box(0, 0, 1930, 3780), clear=True)
    with pytest.raises(AbstractError, match="whole number of sites"):
        abstract(gds, "case_buf", PORTS)


def test_read_ports(tmp_path):
    good = tmp_path / "good.v"
    good.write_text("module c (A, B, X);\n  input A, B;\n  output X;\nendmodule\n")
    assert read_ports(str(good)) == ("c", [("A", "INPUT"), ("B", "INPUT"), ("X", "OUTPUT")])
    bad = tmp_path / "bad.v"
    bad.write_text("module c (A, X);\n  input A;\nendmodule\n")
    with pytest.raises(AbstractError, match="no direction for X"):
        read_ports(str(bad))
    with pytest.raises(AbstractError, match="cannot read"):
        read_ports(str(tmp_path / "none.v"))


def test_label_given_twice_fails(tmp_path):
    gds = row_cell(tmp_path / "twice.gds")
    layout = db.Layout()
    layout.read(gds)
    layout.cell("case_buf").shapes(layout.layer(*tech.METAL1_TEXT)).insert(
        db.Text("A", db.Trans(db.Vector(900, 1450))))
    layout.write(gds)
    with pytest.raises(AbstractError, match="labelled twice"):
        abstract(gds, "case_buf", PORTS)


def test_two_ports_on_one_pin_shape_fail(tmp_path):
    gds = row_cell(tmp_path / "short.gds")
    _edit(gds, tech.METAL1_PIN, db.Box(335, 1345, 545, 2365))
    _edit(gds, tech.METAL1, db.Box(335, 1345, 545, 2365))
    with pytest.raises(AbstractError, match="shared with another port"):
        abstract(gds, "case_buf", PORTS)


# ========================================================================
# Two-row blocks
# ========================================================================
BLOCK_W = 2.88
BLOCK_PORTS = [("UP", "INPUT"), ("Y", "OUTPUT"), ("VDD", "INOUT"), ("VSS", "INOUT")]
BLOCK_PINS = [("VSS", (0, -0.22, BLOCK_W, 0.22)),
              ("VDD", (0, 3.56, BLOCK_W, 4.0)),
              ("VSS", (0, 7.34, BLOCK_W, 7.78)),
              ("UP", (0.335, 1.345, 1.105, 1.555)),
              ("Y", (0.335, 5.965, 1.585, 6.175))]
PROBE = (1.38, 0.9)


def _block(path, width=BLOCK_W, height=2 * tech.ROW_H, texts=None):
    """Two rows with VSS at both edges, a probe text n5 on plain Metal1 and a
    Metal2 strap; texts replaces the labels, as [(net, (x, y))]."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case_driver")
    layer = lambda spec: layout.layer(*spec)
    box = lambda x0, y0, x1, y1: db.Box(*(tech.to_dbu(v) for v in (x0, y0, x1, y1)))

    cell.shapes(layer(tech.PR_BOUNDARY)).insert(box(0, 0, width, height))
    for net, pin in BLOCK_PINS:
        cell.shapes(layer(tech.METAL1_PIN)).insert(box(*pin))
        cell.shapes(layer(tech.METAL1)).insert(box(*pin))
    cell.shapes(layer(tech.METAL1)).insert(box(1.3, 0.6, 1.46, 1.2))
    cell.shapes(layer(tech.METAL2)).insert(box(1.82, 0.5, 2.02, 6.0))

    if texts is None:
        texts = [(net, ((b[0] + b[2]) / 2, (b[1] + b[3]) / 2)) for net, b in BLOCK_PINS]
        texts.append(("n5", PROBE))
    for net, (x, y) in texts:
        cell.shapes(layer(tech.METAL1_TEXT)).insert(
            db.Text(net, db.Trans(db.Vector(tech.to_dbu(x), tech.to_dbu(y)))))
    layout.write(str(path))
    return str(path)


def test_block_gives_both_rails_and_metal2_obstruction(tmp_path):
    lef = abstract(_block(tmp_path / "block.gds"), "case_driver", BLOCK_PORTS, block=True)
    assert "CLASS BLOCK ;" in lef and "SIZE 2.88 BY 7.56 ;" in lef
    assert "SITE" not in lef and "n5" not in lef and "ABUTMENT" not in lef
    pin_vss = lef[lef.index("PIN VSS"):lef.index("END VSS")]
    assert "USE GROUND ;" in pin_vss
    assert "RECT 0 -0.22 2.88 0.22 ;" in pin_vss and "RECT 0 7.34 2.88 7.78 ;" in pin_vss
    obs = lef[lef.index("OBS"):]
    assert obs.index("LAYER Metal1 ;") < obs.index("RECT 1.3 0.6 1.46 1.2 ;") < \
        obs.index("LAYER Metal2 ;") < obs.index("RECT 1.82 0.5 2.02 6 ;")


def test_block_flag_of_the_command(tmp_path):
    func = tmp_path / "case_driver.func.v"
    func.write_text("module case_driver (UP, Y);\n  input UP;\n  output Y;\nendmodule\n")
    out = tmp_path / "case_driver.lef"
    assert main(["case_driver", "--gds", _block(tmp_path / "block.gds"),
                 "--func", str(func), "--out", str(out), "--block"]) == 0
    assert "CLASS BLOCK ;" in out.read_text()
    assert main(["case_driver", "--gds", _block(tmp_path / "block.gds"),
                 "--func", str(func), "--out", str(out)]) == 1


@pytest.mark.parametrize("width,height,message", [
    (BLOCK_W, 2 * tech.ROW_H + 0.005, "whole number of 3.78 um rows"),
    (BLOCK_W + 0.005, 2 * tech.ROW_H, "whole number of sites"),
])
def test_block_off_the_grid_fails(tmp_path, width, height, message):
    gds = _block(tmp_path / "off.gds", width=width, height=height)
    with pytest.raises(AbstractError, match=message):
        abstract(gds, "case_driver", BLOCK_PORTS, block=True)


@pytest.mark.parametrize("extra,message", [
    (("VSS", PROBE), "label VSS has no Metal1 pin shape"),
    (("VSS", (1.0, 3.78)), "pin shape of VSS is shared with another port"),
    (("UP", (0.5, 6.07)), "signal port UP is labelled 2 times"),
])
def test_block_port_label_off_its_own_pin_fails(tmp_path, extra, message):
    texts = [(net, ((b[0] + b[2]) / 2, (b[1] + b[3]) / 2)) for net, b in BLOCK_PINS]
    gds = _block(tmp_path / "bad.gds", texts=texts + [extra])
    with pytest.raises(AbstractError, match=message):
        abstract(gds, "case_driver", BLOCK_PORTS, block=True)
