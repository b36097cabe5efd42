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
from iso_case import pin, shape                       # noqa: E402

NAME = "case_rppd"
RESISTOR = rppd.Rppd(w=0.5, l=3.66)
TAP = (-2.0, -0.5, -1.2, 4.5)        # substrate tap, clear of the resistor's pSD


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(NAME)
    low, high = rppd.draw(top, RESISTOR, 0.0, 0.0)
    pin(top, "A", low)
    pin(top, "B", high)

    # P+ substrate tap, contacted along its length
    shape(top, tech.ACTIV, TAP)
    shape(top, tech.PSD, (TAP[0] - 0.03, TAP[1] - 0.03, TAP[2] + 0.03, TAP[3] + 0.03))
    shape(top, tech.METAL1, TAP)
    cx, y = (TAP[0] + TAP[2]) / 2, TAP[1] + 0.12
    while y + 0.16 <= TAP[3] - 0.07:
        shape(top, tech.CONT, (cx - 0.08, y, cx + 0.08, y + 0.16))
        y += 0.36
    pin(top, "VSS", TAP)
    layout.write(path)
    return path


if __name__ == "__main__":
    build(sys.argv[1])
