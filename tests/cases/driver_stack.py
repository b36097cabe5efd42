# ------------------------------------------------------------------------
# driver_stack.py  three drivers at the bit pitch between row cells
# ------------------------------------------------------------------------
import sys

import klayout.db as db

NAME = "case_driver_stack"
PITCH = 7560                # nm, two rows
BITS = 3


def build(driver_gds, row_gds, path):
    """Drivers stacked as a slice's bits, each with a row cell on either side
    in both of its rows, the upper row mirrored as the slice places it."""
    layout = db.Layout()
    layout.read(driver_gds)
    driver = layout.top_cell()
    layout.read(row_gds)
    row = [c for c in layout.top_cells() if c.cell_index() != driver.cell_index()][0]
    top = layout.create_cell(NAME)
    width = driver.bbox_per_layer(layout.layer(189, 4)).width()
    row_width = row.bbox_per_layer(layout.layer(189, 4)).width()
    for bit in range(BITS):
        y = bit * PITCH
        top.insert(db.CellInstArray(driver.cell_index(), db.Trans(db.Vector(0, y))))
        for x in (-row_width, width):
            top.insert(db.CellInstArray(row.cell_index(), db.Trans(db.Vector(x, y))))
            top.insert(db.CellInstArray(row.cell_index(),
                                        db.Trans(db.Trans.M0, db.Vector(x, y + PITCH))))
    layout.write(path)
    return path


if __name__ == "__main__":
    build(*sys.argv[1:4])
