# ------------------------------------------------------------------------
# rowcells.py  shared checks of drawn row cells
# ------------------------------------------------------------------------
import os

import klayout.db as db

from sg13dp import tech

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ROW_NM = 3780
SITE_NM = 480


def write_gds(tmp_path_factory, name):
    from sg13dp.layout import write_cell
    path = tmp_path_factory.mktemp("gds") / f"{name}.gds"
    write_cell(name, str(path))
    return str(path)


def regions(gds, name):
    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(name)
    return lambda spec: db.Region(cell.begin_shapes_rec(layout.layer(*spec)))


def devices(name):
    """(model, drain, gate, source, width in nm) of each schematic device."""
    found = []
    for line in open(os.path.join(ROOT, "cells", f"{name}.spice")):
        if line.startswith("M"):
            fields = line.split()
            width = round(float(fields[6].split("=")[1].rstrip("u")) * 1000)
            found.append((fields[5], fields[1], fields[2], fields[3], width))
    return found


def fingers(name):
    """Finger widths in nm of the schematic, each device's w split over its ng, smallest first."""
    found = []
    for line in open(os.path.join(ROOT, "cells", f"{name}.spice")):
        if line.startswith("M"):
            fields = dict(f.split("=") for f in line.split()[6:] if "=" in f)
            count = int(fields.get("ng", "1"))
            width = round(float(fields["w"].rstrip("u")) * 1000)
            found += [width // count] * count
    return sorted(found)


def gate_heights(gds, name):
    """Drawn gate widths in nm, smallest first."""
    region = regions(gds, name)
    gates = (region(tech.GATPOLY) & region(tech.ACTIV)).merged()
    return sorted(p.bbox().height() for p in gates.each())


def schematic_widths(name):
    """{model: widths in nm, smallest first} of the schematic."""
    sizes = {}
    for model, _, _, _, width in devices(name):
        sizes[model] = sorted(sizes.get(model, []) + [width])
    return sizes


def check_frame(gds, name, sites):
    """Outline, one NWell and taps across the whole width."""
    width = sites * SITE_NM
    region = regions(gds, name)
    outline = region(tech.PR_BOUNDARY).bbox()
    assert (outline.width(), outline.height()) == (width, ROW_NM)
    nwell = region(tech.NWELL).merged()
    assert nwell.count() == 1 and nwell.bbox() == db.Box(-240, 1750, width + 240, 4170)
    activ = region(tech.ACTIV)
    for y in (0, ROW_NM):
        tap = activ & db.Region(db.Box(-1, y - 1, width + 1, y + 1))
        assert tap.bbox().left == 0 and tap.bbox().right == width
