# ------------------------------------------------------------------------
# test_fa.py  drawn sg13dp_fa_1 against its schematic and the row conventions
# ------------------------------------------------------------------------
import os

import klayout.db as db
import pytest

from sg13dp import tech
from sg13dp.conventions import check

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = "sg13dp_fa_1"
WIDTH = 18 * 480


@pytest.fixture(scope="module")
def fa_gds(tmp_path_factory):
    from sg13dp.layout import write_cell
    path = tmp_path_factory.mktemp("gds") / f"{CELL}.gds"
    write_cell(CELL, str(path))
    return str(path)


def _regions(gds):
    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(CELL)
    return lambda spec: db.Region(cell.begin_shapes_rec(layout.layer(*spec)))


def _devices():
    """(model, drain, gate, source, width in nm) of each schematic device."""
    devices = []
    for line in open(os.path.join(ROOT, "cells", f"{CELL}.spice")):
        if line.startswith("M"):
            fields = line.split()
            width = round(float(fields[6].split("=")[1].rstrip("u")) * 1000)
            devices.append((fields[5], fields[1], fields[2], fields[3], width))
    return devices


def test_devices_match_the_schematic(fa_gds):
    region = _regions(fa_gds)
    gates = (region(tech.GATPOLY) & region(tech.ACTIV)).merged()
    heights = sorted(p.bbox().height() for p in gates.each())
    assert heights == sorted(d[4] for d in _devices())

    sizes = {}
    for model, _, _, _, width in _devices():
        sizes[model] = sorted(sizes.get(model, []) + [width])
    assert sizes == {"sg13_lv_nmos": sorted([550] * 7 + [300] * 7),
                     "sg13_lv_pmos": sorted([700] * 5 + [300] * 7 + [1000] * 2)}


def test_ci_devices_sit_at_the_outputs():
    stacked = [d for d in _devices() if d[2] == "CI" and d[3] not in ("VDD", "VSS")]
    assert len(stacked) == 4
    assert all(d[1] in ("cob", "sb") for d in stacked)


def test_outline_wells_and_taps(fa_gds):
    region = _regions(fa_gds)
    outline = region(tech.PR_BOUNDARY).bbox()
    assert (outline.width(), outline.height()) == (WIDTH, 3780)
    nwell = region(tech.NWELL).merged()
    assert nwell.count() == 1 and nwell.bbox() == db.Box(-240, 1750, WIDTH + 240, 4170)
    activ = region(tech.ACTIV)
    for y in (0, 3780):
        tap = activ & db.Region(db.Box(-1, y - 1, WIDTH + 1, y + 1))
        assert tap.bbox().left == 0 and tap.bbox().right == WIDTH


def test_pin_access_and_rail_tracks(fa_gds):
    assert check(fa_gds, CELL) == []
