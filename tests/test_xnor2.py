# ------------------------------------------------------------------------
# test_xnor2.py  drawn sg13dp_xnor2_1 against the row conventions
# ------------------------------------------------------------------------
import os

import klayout.db as db
import pytest

from sg13dp import tech
from sg13dp.conventions import check

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = "sg13dp_xnor2_1"


@pytest.fixture(scope="session")
def xnor2_gds(tmp_path_factory):
    from sg13dp.layout import write_cell
    path = tmp_path_factory.mktemp("gds") / f"{CELL}.gds"
    write_cell(CELL, str(path))
    return str(path)


def _regions(gds):
    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(CELL)
    return lambda spec: db.Region(cell.begin_shapes_rec(layout.layer(*spec)))


def test_devices_match_the_schematic(xnor2_gds):
    region = _regions(xnor2_gds)
    gates = (region(tech.GATPOLY) & region(tech.ACTIV)).merged()
    heights = sorted(p.bbox().height() for p in gates.each())
    assert heights == [750] * 5 + [1010] * 5
    sizes = {}
    for line in open(os.path.join(ROOT, "cells", f"{CELL}.spice")):
        if line.startswith("M"):
            fields = line.split()
            width = fields[6].split("=")[1]
            sizes[fields[5]] = sizes.get(fields[5], []) + [width]
    assert sizes == {"sg13_lv_nmos": ["0.75u"] * 5, "sg13_lv_pmos": ["1.01u"] * 5}


def test_outline_wells_and_taps(xnor2_gds):
    region = _regions(xnor2_gds)
    outline = region(tech.PR_BOUNDARY).bbox()
    assert (outline.width(), outline.height()) == (3840, 3780)
    nwell = region(tech.NWELL).merged()
    assert nwell.count() == 1 and nwell.bbox() == db.Box(-240, 1750, 4080, 4170)
    activ = region(tech.ACTIV)
    for y in (0, 3780):
        tap = activ & db.Region(db.Box(-1, y - 1, 3841, y + 1))
        assert tap.bbox().left == 0 and tap.bbox().right == 3840


def test_pin_access_and_rail_tracks(xnor2_gds):
    assert check(xnor2_gds, CELL) == []
