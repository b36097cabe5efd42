# ------------------------------------------------------------------------
# layout.py  write each cell's GDS from its generator
# ------------------------------------------------------------------------
import argparse
import os
import sys

import klayout.db as db

from sg13dp import pcells


def write_cell(name, path):
    pcells.library()
    if name not in pcells.BUILDERS:
        raise SystemExit(f"no cell {name} in library sg13dp")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    pcells.BUILDERS[name](layout, top)

    # a plain top cell, flat, with no PCell context in the file
    top.flatten(-1, True)
    if top.bbox().empty():
        raise SystemExit(f"{name} came out empty")
    for index in [c.cell_index() for c in layout.each_cell() if c.cell_index() != top.cell_index()]:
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
