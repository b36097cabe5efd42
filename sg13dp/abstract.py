# ------------------------------------------------------------------------
# abstract.py  LEF abstract of a row cell or block, from GDS
# ------------------------------------------------------------------------
"""Writes a LEF MACRO from the drawn cell.

The size comes from prBoundary.  A port's pin is the Metal1 pin shape
(8/2) under its text (8/25), which must lie on drawn Metal1 (8/0); every
other Metal1, and all Metal2 and Metal3, goes under OBS.  Directions come from the
cell's Verilog function.

A block spans whole rows and may label a port on several pin shapes, such
as one VSS rail at the bottom and one at the top.  Texts on 8/25 that name
no port are probe points of inner nets and are left out.
"""

import argparse
import os
import re
import sys

import klayout.db as db

from sg13dp import tech

POWER = {"VDD": "POWER", "VSS": "GROUND"}


class AbstractError(ValueError):
    """The GDS cannot give a true abstract."""


def read_ports(func_v):
    """Port names in order, with their directions, from a Verilog function."""
    try:
        text = open(func_v).read()
    except OSError as error:
        raise AbstractError(f"cannot read {func_v}: {error.strerror}") from None
    header = re.search(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;", text)
    if not header:
        raise AbstractError(f"{func_v} has no module header")
    order = [p.strip() for p in header.group(2).split(",") if p.strip()]
    direction = {}
    for kind, names in re.findall(r"\b(input|output|inout)\b([^;]*);", text):
        for name in names.replace("wire", "").split(","):
            direction[name.strip()] = kind.upper()
    missing = [p for p in order if p not in direction]
    if missing:
        raise AbstractError(f"{func_v} gives no direction for {', '.join(missing)}")
    return header.group(1), [(p, direction[p]) for p in order]


def _layer(layout, spec):
    return layout.find_layer(*spec)


def _region(layout, cell, spec):
    index = _layer(layout, spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def label_points(layout, cell):
    """Every position of each text on Metal1's text layer, in dbu."""
    texts = {}
    index = _layer(layout, tech.METAL1_TEXT)
    if index is None:
        return texts
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            point = shape.text.transformed(iterator.trans()).position()
            texts.setdefault(shape.text_string, []).append(point)
        iterator.next()
    return texts


def labels(layout, cell):
    """Position of each port text on Metal1's text layer, in dbu."""
    texts = {}
    for name, points in label_points(layout, cell).items():
        if len(points) > 1:
            raise AbstractError(f"port {name} is labelled twice")
        texts[name] = points[0]
    return texts


def pin_under(pins, point):
    """The merged pin shapes of region pins that hold point."""
    return pins.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))


def _rects(region, dbu):
    """Rectangles covering a Manhattan region, in um."""
    out = []
    for poly in region.merged().decompose_trapezoids_to_region().each():
        box = poly.bbox()
        if not poly.is_box():
            raise AbstractError(f"shape at {box} is not Manhattan")
        out.append(tuple(round(v * dbu, 4) for v in (box.left, box.bottom, box.right, box.top)))
    return sorted(out, key=lambda r: (r[1], r[0]))


def outline(gds, cell_name):
    """(layout, cell, prBoundary box) of cell_name in gds."""
    layout = db.Layout()
    try:
        layout.read(gds)
    except Exception as error:  # KLayout raises RuntimeError for any bad stream
        raise AbstractError(f"cannot read {gds}: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise AbstractError(f"{gds} has no cell {cell_name}")
    boundary = _region(layout, cell, tech.PR_BOUNDARY)
    if boundary.count() != 1:
        raise AbstractError(f"{cell_name} needs exactly one prBoundary, has {boundary.count()}")
    return layout, cell, boundary.bbox()


def abstract(gds, cell_name, ports, block=False):
    """The LEF MACRO text of cell_name in gds; ports is [(name, direction)].

    With block set, the cell may span several rows and a port may be
    labelled on more than one pin shape.
    """
    layout, cell, box = outline(gds, cell_name)
    dbu = layout.dbu
    if box.left != 0 or box.bottom != 0:
        raise AbstractError(f"{cell_name} prBoundary does not start at the origin")
    width, height = box.width() * dbu, box.height() * dbu
    if block:
        rows = height / tech.ROW_H
        if round(rows) < 1 or abs(rows - round(rows)) > 1e-6:
            raise AbstractError(f"{cell_name} is {_num(height)} um tall, "
                                f"not a whole number of {tech.ROW_H} um rows")
    elif abs(height - tech.ROW_H) > 1e-6:
        raise AbstractError(f"{cell_name} is {height} um tall, not a row of {tech.ROW_H} um")
    sites = width / tech.SITE_W
    if abs(sites - round(sites)) > 1e-6:
        raise AbstractError(f"{cell_name} is {width} um wide, not a whole number of sites")

    metal = _region(layout, cell, tech.METAL1).merged()
    upper = [("Metal2", _region(layout, cell, tech.METAL2).merged()),
             ("Metal3", _region(layout, cell, tech.METAL3).merged())]
    pins = _region(layout, cell, tech.METAL1_PIN).merged()
    if block:
        texts = label_points(layout, cell)
        for name, direction in ports:
            if POWER.get(name) is None and len(texts.get(name, [])) > 1:
                raise AbstractError(f"signal port {name} is labelled {len(texts[name])} times")
    else:
        texts = {name: [point] for name, point in labels(layout, cell).items()}

    # text on any other layer is a port drawn on the wrong metal
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) == tech.METAL1_TEXT:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text() and shape.text_string in dict(ports):
                raise AbstractError(f"port {shape.text_string} is labelled on "
                                    f"{info.layer}/{info.datatype}, not on Metal1")

    covered = db.Region()
    body = []
    for name, direction in ports:
        if name not in texts:
            raise AbstractError(f"port {name} has no label on Metal1")
        port = db.Region()
        for point in texts[name]:
            shape = pin_under(pins, point)
            if shape.is_empty():
                raise AbstractError(f"label {name} has no Metal1 pin shape under it")
            if not (shape - metal).is_empty():
                raise AbstractError(f"pin shape of {name} is not covered by drawn Metal1")
            port += shape
        if not (port & covered).is_empty():
            raise AbstractError(f"pin shape of {name} is shared with another port")
        covered += port
        body.append(_pin(name, direction, _rects(port, dbu), abutment=not block))

    rest = metal - covered
    lines = [f"MACRO {cell_name}",
             "  CLASS BLOCK ;" if block else "  CLASS CORE ;",
             "  ORIGIN 0 0 ;",
             f"  FOREIGN {cell_name} 0 0 ;",
             f"  SIZE {_num(width)} BY {_num(height)} ;",
             "  SYMMETRY X Y ;"]
    if not block:
        lines.append("  SITE CoreSite ;")
    for pin in body:
        lines.extend(pin)
    if not (rest.is_empty() and all(region.is_empty() for _, region in upper)):
        lines.append("  OBS")
        for layer, region in [("Metal1", rest)] + upper:
            if region.is_empty():
                continue
            lines.append(f"    LAYER {layer} ;")
            for r in _rects(region, dbu):
                lines.append("      RECT " + " ".join(_num(v) for v in r) + " ;")
        lines.append("  END")
    lines.append(f"END {cell_name}")
    return "\n".join(lines) + "\n"


def _pin(name, direction, rects, abutment=True):
    use = POWER.get(name, "SIGNAL")
    lines = [f"  PIN {name}",
             f"    DIRECTION {direction} ;",
             f"    USE {use} ;"]
    if use != "SIGNAL" and abutment:
        lines.append("    SHAPE ABUTMENT ;")
    lines += ["    PORT", "      LAYER Metal1 ;"]
    lines += ["        RECT " + " ".join(_num(v) for v in r) + " ;" for r in rects]
    lines += ["    END", f"  END {name}"]
    return lines


def _num(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def lef_file(macros):
    head = ["# Generated by sg13dp/abstract.py from the cell's GDS; do not edit.",
            "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    return "\n".join(head) + "\n".join(macros) + "\nEND LIBRARY\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write a LEF abstract from GDS")
    parser.add_argument("cell")
    parser.add_argument("--gds", help="default build/gds/CELL.gds")
    parser.add_argument("--func", help="default cells/CELL.func.v")
    parser.add_argument("--out", help="default build/lef/CELL.lef")
    parser.add_argument("--block", action="store_true",
                        help="CLASS BLOCK of whole rows, ports may be labelled more than once")
    args = parser.parse_args(argv)
    gds = args.gds or f"build/gds/{args.cell}.gds"
    func = args.func or f"cells/{args.cell}.func.v"
    out = args.out or f"build/lef/{args.cell}.lef"
    try:
        module, ports = read_ports(func)
        if module != args.cell:
            raise AbstractError(f"{func} defines {module}, not {args.cell}")
        ports = ports + [("VDD", "INOUT"), ("VSS", "INOUT")]
        text = lef_file([abstract(gds, args.cell, ports, block=args.block)])
    except AbstractError as error:
        print(f"abstract: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    with open(out, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
