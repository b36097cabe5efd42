# ------------------------------------------------------------------------
# layout.py  write each cell's GDS from its PCell
# ------------------------------------------------------------------------
import argparse
import os
import sys

import klayout.db as db

from sg13dp import pcells


def write_cell(name, path):
    pcells.library()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name, "sg13dp", {})
    if top is None:
        raise SystemExit(f"no cell {name} in library sg13dp")
    # a plain top cell, flat, with no PCell context in the file
    static = layout.cell(layout.convert_cell_to_static(top.cell_index()))
    layout.delete_cell(top.cell_index())
    static.name = name
    static.flatten(-1, True)
    if static.bbox().empty():
        raise SystemExit(f"{name} came out empty; its PCell raised an error")
    for index in [c.cell_index() for c in layout.each_cell() if c.cell_index() != static.cell_index()]:
        if layout.is_valid_cell_index(index):
            layout.delete_cell(index)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path, options)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write sg13dp cell GDS")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)
    for name in args.cells:
        write_cell(name, os.path.join(args.out, f"{name}.gds"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
