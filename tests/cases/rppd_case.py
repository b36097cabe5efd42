# ------------------------------------------------------------------------
# rppd_case.py  test cell of one rppd resistor over the substrate
# ------------------------------------------------------------------------
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from sg13dp import tech                              # noqa: E402
from sg13dp.pcells import rppd                       # noqa: E402

NAME = "case_rppd"
RESISTOR = rppd.Rppd(w=0.5, l=3.66)
TAP = (-2.0, -0.5, -1.2, 4.5)        # substrate tap, clear of the resistor's pSD


def _box(cell, spec, box):
    cell.shapes(cell.layout().layer(*spec)).insert(db.Box(*(tech.to_dbu(v) for v in box)))


def _port(cell, net, box):
    _box(cell, tech.METAL1_PIN, box)
    x, y = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
    cell.shapes(cell.layout().layer(*tech.METAL1_TEXT)).insert(
        db.Text(net, db.Trans(db.Vector(tech.to_dbu(x), tech.to_dbu(y)))))


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(NAME)
    low, high = rppd.draw(top, RESISTOR, 0.0, 0.0)
    _port(top, "A", low)
    _port(top, "B", high)

    # P+ substrate tap, contacted along its length
    _box(top, tech.ACTIV, TAP)
    _box(top, tech.PSD, (TAP[0] - 0.03, TAP[1] - 0.03, TAP[2] + 0.03, TAP[3] + 0.03))
    _box(top, tech.METAL1, TAP)
    cx, y = (TAP[0] + TAP[2]) / 2, TAP[1] + 0.12
    while y + 0.16 <= TAP[3] - 0.07:
        _box(top, tech.CONT, (cx - 0.08, y, cx + 0.08, y + 0.16))
        y += 0.36
    _port(top, "VSS", TAP)
    layout.write(path)
    return path


if __name__ == "__main__":
    build(sys.argv[1])
