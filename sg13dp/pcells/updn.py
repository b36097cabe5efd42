# ------------------------------------------------------------------------
# updn.py  sg13dp_updn_1, strobe gate of the bus driver
# ------------------------------------------------------------------------
"""Inverter, NOR2 and NAND2 giving UP = !SB EN and DN = !(SB EN).

Three stacks side by side, each with its own finger widths:

    NAND2  NMOS  VSS | SB | y   | EN | DN
           PMOS  VDD | SB | DN  | EN | VDD
    INV    NMOS  VSS | EN | enb | EN | VSS
           PMOS  VDD | EN | enb | EN | VDD
    NOR2   NMOS  VSS | SB | UP  | enb | VSS | enb | UP | SB | VSS
           PMOS  VDD | SB | x1  | enb | UP  | enb | x2 | SB | VDD

The NOR2 pull-up is two chains with the enb device at UP.  SB joins its
three columns with a GatPoly bridge above the PMOS, while EN and enb join
theirs with GatPoly between the rows.  Metal1 carries the rest on two lanes
between the rows and on the UP bar just above the NOR2 NMOS.
"""

import klayout.db as db

from sg13dp import tech
from sg13dp.pcells.row import RowCell, one_contact_row
from sg13dp.tech import RULES

SITES = 13

# ========================================================================
# Placement, um
# ========================================================================
NMOS_Y = 0.48
PMOS_Y = 2.06

# the INV and NOR2 origins put the EN and SB bars over two Metal2 tracks each
NAND_X = 0.15
INV_X = 2.145
NOR_X = 3.675

NAND_N_W, NAND_P_W = 0.61, 0.63
INV_N_W, INV_P_W = 0.75, 0.625
NOR_N_W, NOR_P_W = 0.50, 1.00

NAND_STRIPS = "0.34 0.38 0.34"
INV_STRIPS = "0.34 0.38 0.34"
NOR_STRIPS = "0.34 0.38 0.44 0.38 0.34"

EN_DX = -0.35        # EN contact in the gap left of the INV
ENB_DX = -0.115      # enb contact as far from the UP column as Gat.b to SB allows
VDD_LIFT = 0.34      # last NOR2 VDD strip, clear of the SB bar

# ========================================================================
# Lanes (bottom, top), um
# ========================================================================
LANE_LOW = (1.345, 1.555)
LANE_HIGH = (1.735, 1.945)
UP_BAR = (0.94, 1.15)
JOIN = (1.30, 1.60)
BRIDGE = (3.43, 3.56)

DN_LEFT = 0.15
UP_INSET = 0.12      # UP bar ends inside the outer NOR2 strips
EDGE = 0.12          # SB bar end from the cell's right side


def build(layout, cell):
    row = RowCell(layout, cell, SITES)
    w = row.width
    space = RULES["M1.b"]

    # --------------------------------------------------------------------
    # Stacks
    # --------------------------------------------------------------------
    nand_n = row.stack(
        NAND_X, NMOS_Y, type="nmos", w=NAND_N_W, nf=2, nets="VSS y DN", contacts="1 0 1",
        strips=NAND_STRIPS, tap="bottom", tap_gap=NMOS_Y - tech.TAP_H / 2,
        tap_span=f"{-NAND_X} {w - NAND_X}")
    nand_p = row.stack(
        NAND_X, PMOS_Y, type="pmos", w=NAND_P_W, nf=2, nets="VDD DN VDD", strips=NAND_STRIPS)

    inv_n = row.stack(
        INV_X, NMOS_Y, type="nmos", w=INV_N_W, nf=2, nets="VSS enb VSS", strips=INV_STRIPS,
        gate_contacts="above none", gate_contact_dx=f"{EN_DX} 0", gates=("EN", "EN"))
    inv_p = row.stack(
        INV_X, PMOS_Y, type="pmos", w=INV_P_W, nf=2, nets="VDD enb VDD", strips=INV_STRIPS)

    enb_gap = round(JOIN[0] + RULES["Cnt.d"] - NMOS_Y - NOR_N_W, 3)
    nor_n = row.stack(
        NOR_X, NMOS_Y, type="nmos", w=NOR_N_W, nf=4, nets="VSS UP VSS UP VSS",
        strips=NOR_STRIPS, contact_top=one_contact_row(NOR_N_W),
        gate_contacts="none above none none", gate_contact_gaps=f"0.14 {enb_gap} 0.14 0.14",
        gate_contact_dx=f"0 {ENB_DX} 0 0", gates=("SB", "enb", "enb", "SB"))
    nor_top = PMOS_Y + NOR_P_W
    nor_p = row.stack(
        NOR_X, PMOS_Y, type="pmos", w=NOR_P_W, nf=4, nets="VDD x1 UP x2 VDD",
        contacts="1 0 1 0 1", strips=NOR_STRIPS, contact_lift=f"0 0 0 0 {VDD_LIFT}",
        gate_contacts="none none none below", gates=("SB", "enb", "enb", "SB"),
        tap="top", tap_gap=round(tech.ROW_H - tech.TAP_H / 2 - nor_top, 3),
        tap_span=f"{-NOR_X} {w - NOR_X}")

    # --------------------------------------------------------------------
    # GatPoly
    # --------------------------------------------------------------------
    for low, high, count in ((nand_n, nand_p, 2), (inv_n, inv_p, 2), (nor_n, nor_p, 4)):
        for i in range(count):
            x0, x1 = low.gate(i)
            row.poly(x0, low.top(), x1, high.bottom())

    row.poly(nand_n.gate(1)[0], JOIN[0], inv_n.gate(1)[1], JOIN[1])
    row.poly(nor_n.gate(1)[0], JOIN[0], nor_n.gate(2)[1], JOIN[1])

    sb_columns = ((nand_p, 0), (nor_p, 0), (nor_p, 3))
    for placed, i in sb_columns:
        x0, x1 = placed.gate(i)
        row.poly(x0, placed.top(), x1, BRIDGE[1])
    row.poly(nand_p.gate(0)[0], BRIDGE[0], nor_p.gate(3)[1], BRIDGE[1])

    # --------------------------------------------------------------------
    # Rails
    # --------------------------------------------------------------------
    for placed, strips in ((nand_n, (0,)), (inv_n, (0, 2)), (nor_n, (0, 2, 4)),
                           (nand_p, (0, 2)), (inv_p, (0, 2)), (nor_p, (0, 4))):
        row.to_rails(placed, strips)

    # --------------------------------------------------------------------
    # DN on the upper lane
    # --------------------------------------------------------------------
    dn_low, dn_high = nand_n.column(2), nand_p.column(1)
    row.m1("DN", dn_low[0], dn_low[1], dn_low[2], LANE_HIGH[1])
    row.m1("DN", dn_high[0], LANE_HIGH[0], dn_high[2], dn_high[3])
    row.m1("DN", DN_LEFT, LANE_HIGH[0], dn_low[2], LANE_HIGH[1])

    # --------------------------------------------------------------------
    # EN bar between the DN and enb columns
    # --------------------------------------------------------------------
    enb_low, enb_high = inv_n.column(1), inv_p.column(1)
    en_left, en_right = dn_low[2] + space, enb_low[0] - space
    row.m1("EN", en_left, LANE_LOW[0], en_right, LANE_LOW[1])

    # --------------------------------------------------------------------
    # enb to the NOR2
    # --------------------------------------------------------------------
    row.m1("enb", enb_low[0], enb_low[1], enb_low[2], enb_high[3])
    landing = nor_n.gate_contact(1)
    row.m1("enb", enb_low[0], LANE_LOW[0], landing[2] + RULES["M1.c1"], LANE_LOW[1])

    # --------------------------------------------------------------------
    # UP
    # --------------------------------------------------------------------
    up_left, up_right = nor_n.column(0)[0] + UP_INSET, nor_n.column(4)[2] - UP_INSET
    row.m1("UP", up_left, UP_BAR[0], up_right, UP_BAR[1])
    for i in (1, 3):
        x0, y0, x1, y1 = nor_n.column(i)
        row.m1("UP", x0, y0, x1, UP_BAR[1])
    up_high = nor_p.column(2)
    row.m1("UP", up_high[0], UP_BAR[0], up_high[2], up_high[3])

    # --------------------------------------------------------------------
    # SB bar right of the UP column
    # --------------------------------------------------------------------
    sb_left, sb_right = up_high[2] + space, w - EDGE
    row.m1("SB", sb_left, LANE_HIGH[0], sb_right, LANE_HIGH[1])

    high, low = sum(LANE_HIGH) / 2, sum(LANE_LOW) / 2
    row.finish({"DN": ((DN_LEFT + dn_low[2]) / 2, high),
                "EN": ((en_left + en_right) / 2, low),
                "UP": ((up_left + up_right) / 2, sum(UP_BAR) / 2),
                "SB": ((sb_left + sb_right) / 2, high)})


class StrobeGate(db.PCellDeclarationHelper):
    def display_text_impl(self):
        return "sg13dp_updn_1"

    def produce_impl(self):
        build(self.layout, self.cell)
