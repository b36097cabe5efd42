# ------------------------------------------------------------------------
# xor2.py  sg13dp_xor2_1, X = A ^ B
# ------------------------------------------------------------------------
"""NOR2 into an AOI21 whose pull-up has the NOR output at the rail side.

Gate columns, left to right: B, A, n1, A, B.  Both diffusions run unbroken:

    NMOS  VSS | B | k | A | X | n1 | VSS | A | n1 | B | VSS
    PMOS  p   | B | X | A | p | n1 | VDD | A | m  | B | n1

A joins its two gates on Metal1 (upper lane), B joins its outer gates with
a GatPoly bridge above the PMOS, and the lower lane carries B, X and n1.
"""

import klayout.db as db

from sg13dp.pcells.row import RowCell

SITES = 8

# gate centres and lane heights, um
GATES = (1.025, 1.62, 2.24, 2.77, 3.28)
NMOS_Y, NMOS_W = 0.48, 0.75
PMOS_Y, PMOS_W = 2.06, 1.01
LANE_LOW = (1.345, 1.555)
LANE_HIGH = (1.735, 1.945)
BRIDGE = (3.43, 3.56)
P_BRIDGE = (3.02, 3.18)

STACK_X = 0.62
STRIPS = "0.34 0.465 0.49 0.40 0.38 0.34"


def join_gates(row, nmos, pmos):
    """Gates through the middle band, and the B bridge above the PMOS."""
    for i in range(5):
        x0, x1 = nmos.gate(i)
        row.poly(x0, nmos.top() + 0.18, x1, pmos.bottom() - 0.18)
    for i in (0, 4):
        x0, x1 = pmos.gate(i)
        row.poly(x0, pmos.top(), x1, BRIDGE[1])
    row.poly(pmos.gate(0)[0], BRIDGE[0], pmos.gate(4)[1], BRIDGE[1])


def build(layout, cell):
    row = RowCell(layout, cell, SITES)
    span = f"{-STACK_X} {row.width - STACK_X}"

    nmos = row.stack(
        STACK_X, NMOS_Y, type="nmos", w=NMOS_W, nf=5,
        nets="VSS k X VSS n1 VSS", contacts="1 0 1 1 1 1", strips=STRIPS,
        contact_top=0.115, gate_contacts="above none above none none",
        gate_contact_gap=0.14, gate_contact_dx="-0.05 0 0.135 0 0",
        gates=("B", "A", "n1", "A", "B"),
        tap="bottom", tap_gap=0.33, tap_span=span)
    pmos = row.stack(
        STACK_X, PMOS_Y, type="pmos", w=PMOS_W, nf=5,
        nets="p X p VDD m n1", contacts="1 1 1 1 0 1", strips=STRIPS,
        contact_dx="0 0.0425 0 0 0 0", contact_bottom=0.115, contact_top=0.395,
        gate_contacts="none below none below none", gate_contact_gap=0.14,
        gate_contact_dx="0 0.135 0 0.07 0", gates=("B", "A", "n1", "A", "B"),
        tap="top", tap_gap=0.56, tap_span=span)

    join_gates(row, nmos, pmos)

    # lanes
    low0, low1 = LANE_LOW
    row.m1("B", 0.335, low0, 1.105, low1)
    row.m1("X", 1.285, low0, 2.065, low1)
    row.m1("n1", 2.245, low0, 3.615, low1)
    row.m1("A", 1.625, LANE_HIGH[0], 2.97, LANE_HIGH[1])

    # strips to lanes and rails
    row.to_rails(nmos, (0, 3, 5))
    for i, net in ((2, "X"), (4, "n1")):
        x0, y0, x1, y1 = nmos.column(i)
        row.m1(net, x0, y0, x1, low0 + 0.1)
    for i, net in ((1, "X"), (5, "n1")):
        x0, y0, x1, y1 = pmos.column(i)
        row.m1(net, x0, low1 - 0.1, x1, y1)
    row.to_rails(pmos, (3,))

    # p joins strips 0 and 2 over the X strip
    left, right = pmos.column(0), pmos.column(2)
    for box in (left, right):
        row.m1("p", box[0], box[1], box[2], P_BRIDGE[1])
    row.m1("p", left[0], P_BRIDGE[0], right[2], P_BRIDGE[1])

    row.finish({"A": (2.2, 1.84), "B": (0.7, 1.45), "X": (1.6, 1.45)})


class Xor2(db.PCellDeclarationHelper):
    def display_text_impl(self):
        return "sg13dp_xor2_1"

    def produce_impl(self):
        build(self.layout, self.cell)
