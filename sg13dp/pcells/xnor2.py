# ------------------------------------------------------------------------
# xnor2.py  sg13dp_xnor2_1, X = !(A ^ B)
# ------------------------------------------------------------------------
"""NAND2 into an OAI21 whose pull-down has the NAND output at the rail side.

Gate columns, left to right: B, A, n1, A, B.  Both diffusions run unbroken:

    NMOS  p   | B | X | A | p | n1 | VSS | A | m  | B | n1
    PMOS  VDD | B | k | A | X | n1 | VDD | A | n1 | B | VDD

The two p strips meet on Metal1 along the bottom of the NMOS, under the X
strip, whose contact is lifted clear of it.  A joins its gates on the lower
lane, B joins its outer gates with a GatPoly bridge above the PMOS, and the
upper lane carries X and n1.
"""

import klayout.db as db

from sg13dp.pcells.row import RowCell
from sg13dp.pcells.xor2 import (LANE_HIGH, LANE_LOW, NMOS_W, NMOS_Y, PMOS_W, PMOS_Y, STACK_X,
                                STRIPS, join_gates)

SITES = 8

# p bridge along the bottom of the NMOS, um
P_BRIDGE = (0.50, 0.66)


def build(layout, cell):
    row = RowCell(layout, cell, SITES)
    span = f"{-STACK_X} {row.width - STACK_X}"

    # the X contact sits 0.34 um up so that the p bridge passes under it at M1.b
    nmos = row.stack(
        STACK_X, NMOS_Y, type="nmos", w=NMOS_W, nf=5,
        nets="p X p VSS m n1", contacts="1 1 1 1 0 1", strips=STRIPS,
        contact_dx="0 0.0425 0 0 0 0", contact_lift="0 0.34 0 0 0 0",
        contact_top=0.115, gate_contacts="above above none above none",
        gate_contact_gap=0.14, gate_contact_dx="-0.05 0.135 0 0.07 0",
        gates=("B", "A", "n1", "A", "B"),
        tap="bottom", tap_gap=0.33, tap_span=span)
    pmos = row.stack(
        STACK_X, PMOS_Y, type="pmos", w=PMOS_W, nf=5,
        nets="VDD k X VDD n1 VDD", contacts="1 0 1 1 1 1", strips=STRIPS,
        contact_bottom=0.115, gate_contacts="none none below none none",
        gate_contact_gap=0.14, gate_contact_dx="0 0 0.135 0 0",
        gates=("B", "A", "n1", "A", "B"),
        tap="top", tap_gap=0.56, tap_span=span)

    join_gates(row, nmos, pmos)

    # lanes
    low0, low1 = LANE_LOW
    high0, high1 = LANE_HIGH
    row.m1("B", 0.335, low0, 1.105, low1)
    row.m1("A", 1.625, low0, 2.97, low1)
    row.m1("X", 1.285, high0, 2.065, high1)
    row.m1("n1", 2.245, high0, 3.615, high1)

    # strips to lanes and rails
    row.to_rails(nmos, (3,))
    for i, net in ((1, "X"), (5, "n1")):
        x0, y0, x1, y1 = nmos.column(i)
        row.m1(net, x0, y0, x1, high0 + 0.1)
    for i, net in ((2, "X"), (4, "n1")):
        x0, y0, x1, y1 = pmos.column(i)
        row.m1(net, x0, high1 - 0.1, x1, y1)
    row.to_rails(pmos, (0, 3, 5))

    # p joins strips 0 and 2 under the X strip
    left, right = nmos.column(0), nmos.column(2)
    for box in (left, right):
        row.m1("p", box[0], P_BRIDGE[0], box[2], box[3])
    row.m1("p", left[0], P_BRIDGE[0], right[2], P_BRIDGE[1])

    row.finish({"A": (2.2, 1.45), "B": (0.7, 1.45), "X": (1.6, 1.84)})


class Xnor2(db.PCellDeclarationHelper):
    def display_text_impl(self):
        return "sg13dp_xnor2_1"

    def produce_impl(self):
        build(self.layout, self.cell)
