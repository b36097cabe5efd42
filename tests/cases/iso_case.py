# ------------------------------------------------------------------------
# iso_case.py  test cell of one nmos_iso stack beside a substrate NMOS
# ------------------------------------------------------------------------
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from sg13dp import tech                              # noqa: E402
from sg13dp.pcells.mos_stack import Stack, draw      # noqa: E402

NAME = "case_nmos_iso"
PLAIN_X = 3.5        # substrate NMOS, NBL.e clear of the tub's nBuLay


def shape(cell, spec, box):
    cell.shapes(cell.layout().layer(*spec)).insert(
        db.Box(*(tech.to_dbu(v) for v in box)))


def _shift(box, dx):
    return (box[0] + dx, box[1], box[2] + dx, box[3])


def pin(cell, net, box):
    shape(cell, tech.METAL1_PIN, box)
    x, y = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
    cell.shapes(cell.layout().layer(*tech.METAL1_TEXT)).insert(
        db.Text(net, db.Trans(db.Vector(tech.to_dbu(x), tech.to_dbu(y)))))


def _pad(box):
    """Metal1 over a gate contact, widened to M1.d's area."""
    return (box[0] - 0.25, box[1], box[2] + 0.25, box[3])


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(NAME)
    iso = Stack(type="nmos_iso", w=1.0, nf=1, nets="S1 D1", gate_contacts="above",
                gate_contact_gap=0.20, ring_net="RING", well_net="WELL")
    plain = Stack(type="nmos", w=1.0, nf=1, nets="VSS D2", gate_contacts="above",
                  gate_contact_gap=0.20, tap="bottom", tap_gap=0.33)
    draw(layout, top, iso)
    shifted = layout.create_cell("plain")
    draw(layout, shifted, plain)
    top.insert(db.CellInstArray(shifted.cell_index(),
                                db.Trans(db.Vector(tech.to_dbu(PLAIN_X), 0))))
    top.flatten(-1, True)

    # substrate tap strap and the source down to it
    tap = (PLAIN_X, -0.33 - tech.TAP_H, PLAIN_X + plain.length, -0.33)
    shape(top, tech.METAL1, tap)
    source = _shift(plain.column_box(0), PLAIN_X)
    shape(top, tech.METAL1, (source[0], tap[1], source[2], source[3]))

    pin(top, "D1", iso.column_box(1))
    shape(top, tech.METAL1, _pad(iso.gate_contact_box(0)))
    shape(top, tech.METAL1, _pad(_shift(plain.gate_contact_box(0), PLAIN_X)))
    pin(top, "G1", _pad(iso.gate_contact_box(0)))
    pin(top, "S1", iso.column_box(0))
    pin(top, "WELL", iso.well_tap_column())
    pin(top, "RING", iso.ring_metal()[0])
    pin(top, "D2", _shift(plain.column_box(1), PLAIN_X))
    pin(top, "G2", _pad(_shift(plain.gate_contact_box(0), PLAIN_X)))
    pin(top, "VSS", tap)
    layout.write(path)
    return path


if __name__ == "__main__":
    build(sys.argv[1])
