# ------------------------------------------------------------------------
# fa.py  sg13dp_fa_1, mirror full adder
# ------------------------------------------------------------------------
"""28-transistor mirror adder with an output inverter at each end.

Gate columns, left to right, with one diffusion break after the carry:

    cob  B  A  CI  A  B  |  CI  A  B  cob  CI  B  A  sb

    NMOS  CO VSS x1 cob x2 VSS x2 | VSS y3 VSS y3 sb y2 y1 VSS S
    PMOS  the same strips, with VDD for VSS

Every strip contact sits at the rail side of its finger, which leaves six
Metal1 lanes between the diffusions.  x2 and y3 jump a rail strip on the
lane next to their own diffusion.  The cob and sb strip columns stop on
the outer lanes and turn towards the inverter gate they drive, whose
GatPoly closes the loop, and A, B and CI pass between them on the middle
lanes.  The sum stage's CI columns are joined by a GatPoly bridge above
the lowered sum PMOS, and the carry's CI column reaches them on one lane.

The CI pin is the bar at the sum stage's series CI column.  The lane to
the carry's CI column joins it only through GatPoly, so the LEF shows that
lane as OBS.
"""

import klayout.db as db

from sg13dp import tech
from sg13dp.pcells.row import RowCell, gap_above, gap_below, one_contact_row
from sg13dp.tech import RULES

SITES = 18
HALF_WIRE = RULES["M1.a"] / 2
LANDING = RULES["Cnt.a"] / 2 + RULES["M1.c1"]    # half width of a gate contact's Metal1

# ========================================================================
# Placement, um
# ========================================================================
CARRY_X = 0.25
BREAK = 0.21
NMOS_Y = 0.48
PMOS_TOP = 3.30

CARRY_N_W, CARRY_P_W = 0.55, 0.70
SUM_N_W, SUM_P_W = 0.30, 0.30
INV_N_W, INV_P_W = 0.55, 1.00
SUM_P_Y = 2.77                   # low enough for the CI bridge above it

CARRY_STRIPS = "0.475 0.435 0.18 0.38 0.38 0.38 0.34"
SUM_STRIPS = "0.34 0.38 0.38 0.38 0.38 0.38 0.18 0.435"
CO_STRIPS = "0.475 0.365"        # output strip, rail strip of the CO inverter
S_STRIPS = "0.365 0.475"
OUT_SHIFT = 0.135                # output contact away from the inverter gate
# gate pad moved so that its edge meets the gate's edge beside a plain strip
FLUSH = round((RULES["Cnt.a"] + 2 * RULES["Cnt.d"] - tech.L_MIN) / 2, 3)

# ========================================================================
# Lanes (bottom, top), um
# ========================================================================
LANE = ((0.94, 1.10), (1.28, 1.44), (1.62, 1.78), (1.96, 2.12), (2.30, 2.46), (2.64, 2.80))
Y3_P = (2.40, 2.56)
A_PIN = (1.62, 1.83)
B_PIN = (2.01, 2.22)
CI_PIN = (1.28, 1.49)
A_RING = (1.67, 1.83)
SB_P = (2.45, 2.61)
OUT_BAR = (1.51, 1.72)
BRIDGE = (3.43, 3.56)

# lane ends and pin spans along x
B_STEP = (4.40, 4.56)            # B moves up once CI has ended at its sum column
A_PIN_X = (5.135, 5.97)
CI_PIN_X = (6.095, 6.865)
CO_BAR_X = (0.335, 1.105)
S_BAR_X = (7.535, 8.305)


def _centre(placed, i):
    x0, x1 = placed.gate(i)
    return (x0 + x1) / 2


def _above(top, lanes):
    """Gaps from a stack's top to contacts centred in lanes; None takes Cnt.e."""
    return [RULES["Cnt.e"] if lane is None else gap_above(top, lane) for lane in lanes]


def _below(bottom, lanes):
    return [RULES["Cnt.e"] if lane is None else gap_below(bottom, lane) for lane in lanes]


def build(layout, cell):
    row = RowCell(layout, cell, SITES)
    w = row.width

    # --------------------------------------------------------------------
    # Carry and CO inverter
    # --------------------------------------------------------------------
    carry_n = row.stack(
        CARRY_X, NMOS_Y, type="nmos", w=CARRY_N_W, nf=6,
        nets="CO VSS x1 cob x2 VSS x2", contacts="1 1 0 1 1 1 1", strips=CARRY_STRIPS,
        contact_dx=f"{-OUT_SHIFT} 0 0 0 0 0 0", contact_top=one_contact_row(CARRY_N_W),
        gate_contacts="above above above none above above",
        gate_contact_gaps=_above(NMOS_Y + CARRY_N_W,
                                 (None, LANE[3], LANE[2], None, LANE[2], LANE[3])),
        gate_contact_dx=f"0 {-FLUSH} {FLUSH} 0 0 0",
        gates=("cob", "B", "A", "CI", "A", "B"),
        tap="bottom", tap_gap=0.33, tap_span=f"{-CARRY_X} {w - CARRY_X}")
    co_p = row.stack(
        CARRY_X, PMOS_TOP - INV_P_W, type="pmos", w=INV_P_W, nf=1,
        nets="CO VDD", contacts="1 0", strips=CO_STRIPS,
        contact_dx=f"{-OUT_SHIFT} 0", gate_contacts="below", gates=("cob",))
    carry_x = carry_n.gate(0)[1]
    carry_p = row.stack(
        carry_x, PMOS_TOP - CARRY_P_W, type="pmos", w=CARRY_P_W, nf=5,
        nets="VDD x1p cob x2p VDD x2p", contacts="1 0 1 1 1 1",
        strips=" ".join(CARRY_STRIPS.split()[1:]), contact_bottom=one_contact_row(CARRY_P_W),
        gate_contacts="none none below none none",
        gate_contact_gaps=_below(PMOS_TOP - CARRY_P_W, (None, None, LANE[4], None, None)),
        gates=("B", "A", "CI", "A", "B"),
        tap="top", tap_gap=0.33, tap_span=f"{-carry_x} {w - carry_x}")

    # --------------------------------------------------------------------
    # Sum and S inverter
    # --------------------------------------------------------------------
    sum_x = CARRY_X + sum(float(s) for s in CARRY_STRIPS.split()) + 6 * tech.L_MIN + BREAK
    sum_n = row.stack(
        sum_x, NMOS_Y, type="nmos", w=SUM_N_W, nf=7,
        nets="VSS y3 VSS y3 sb y2 y1 VSS", contacts="1 1 1 1 1 0 0 1", strips=SUM_STRIPS,
        gate_contacts="none above above above above above above",
        gate_contact_gaps=_above(NMOS_Y + SUM_N_W,
                                 (None, LANE[2], B_PIN, LANE[1], CI_PIN, B_PIN, A_RING)),
        gate_contact_dx=f"0 0 0 0 0 {-FLUSH} {FLUSH}",
        gates=("CI", "A", "B", "cob", "CI", "B", "A"))
    sum_p = row.stack(
        sum_x, SUM_P_Y, type="pmos", w=SUM_P_W, nf=7,
        nets="VDD y3p VDD y3p sb y2p y1p VDD", contacts="1 1 1 1 1 0 0 1", strips=SUM_STRIPS,
        gate_contacts="below none none none none none none",
        gate_contact_gaps=_below(SUM_P_Y, (LANE[4],) + (None,) * 6),
        gate_contact_dx=f"{-OUT_SHIFT} 0 0 0 0 0 0",
        gates=("CI", "A", "B", "cob", "CI", "B", "A"))
    inv_x = sum_n.gate(6)[1] + float(SUM_STRIPS.split()[-1]) - float(S_STRIPS.split()[0])
    s_n = row.stack(
        inv_x, NMOS_Y, type="nmos", w=INV_N_W, nf=1, nets="VSS S", contacts="0 1",
        strips=S_STRIPS, contact_dx=f"0 {OUT_SHIFT}", contact_top=one_contact_row(INV_N_W),
        gate_contacts="above", gates=("sb",))
    s_p = row.stack(
        inv_x, PMOS_TOP - INV_P_W, type="pmos", w=INV_P_W, nf=1, nets="VDD S", contacts="0 1",
        strips=S_STRIPS, contact_dx=f"0 {OUT_SHIFT}", gate_contacts="below", gates=("sb",))

    # --------------------------------------------------------------------
    # GatPoly
    # --------------------------------------------------------------------
    for i in range(6):
        top = co_p if i == 0 else carry_p
        x0, x1 = carry_n.gate(i)
        row.poly(x0, carry_n.top(), x1, top.bottom())
    for i in range(7):
        x0, x1 = sum_n.gate(i)
        row.poly(x0, sum_n.top(), x1, sum_p.bottom())
    x0, x1 = s_n.gate(0)
    row.poly(x0, s_n.top(), x1, s_p.bottom())

    for i in (0, 4):
        x0, x1 = sum_p.gate(i)
        row.poly(x0, sum_p.top(), x1, BRIDGE[1])
    row.poly(sum_p.gate(0)[0], BRIDGE[0], sum_p.gate(4)[1], BRIDGE[1])

    # --------------------------------------------------------------------
    # Rails
    # --------------------------------------------------------------------
    for placed, strips in ((carry_n, (1, 5)), (sum_n, (0, 2, 7)), (carry_p, (0, 4)), (sum_p, (0, 2, 7))):
        row.to_rails(placed, strips)

    # --------------------------------------------------------------------
    # Outputs
    # --------------------------------------------------------------------
    low, high = carry_n.column(0), co_p.column(0)
    row.m1("CO", low[0], low[1], low[2], high[3])
    row.m1("CO", CO_BAR_X[0], OUT_BAR[0], CO_BAR_X[1], OUT_BAR[1])
    low, high = s_n.column(1), s_p.column(1)
    row.m1("S", low[0], low[1], low[2], high[3])
    row.m1("S", S_BAR_X[0], OUT_BAR[0], S_BAR_X[1], OUT_BAR[1])

    # --------------------------------------------------------------------
    # cob, closed through the CO inverter's gate
    # --------------------------------------------------------------------
    co_gate = _centre(carry_n, 0)
    low, high = carry_n.column(3), carry_p.column(2)
    row.m1("cob", low[0], low[1], low[2], LANE[1][1])
    row.m1("cob", co_gate - HALF_WIRE, LANE[0][0], low[2], LANE[0][1])
    row.m1("cob", co_gate - LANDING, LANE[0][0], co_gate + LANDING, carry_n.gate_contact(0)[3])
    row.m1("cob", high[0], LANE[5][0], high[2], high[3])
    row.m1("cob", co_gate - HALF_WIRE, LANE[5][0], high[2], LANE[5][1])
    row.m1("cob", co_gate - LANDING, co_p.gate_contact(0)[1], co_gate + LANDING, LANE[5][1])
    row.m1("cob", low[0], LANE[1][0], sum_n.gate_contact(3)[2] + RULES["M1.c1"], LANE[1][1])

    # --------------------------------------------------------------------
    # sb, closed through the S inverter's gate
    # --------------------------------------------------------------------
    s_gate = _centre(s_n, 0)
    low, high = sum_n.column(4), sum_p.column(4)
    row.m1("sb", low[0], low[1], low[2], LANE[0][1])
    row.m1("sb", low[0], LANE[0][0], s_gate + HALF_WIRE, LANE[0][1])
    row.m1("sb", s_gate - LANDING, LANE[0][0], s_gate + LANDING, s_n.gate_contact(0)[3])
    row.m1("sb", high[0], SB_P[0], high[2], high[3])
    row.m1("sb", high[0], SB_P[0], s_gate + HALF_WIRE, SB_P[1])
    row.m1("sb", s_gate - LANDING, s_p.gate_contact(0)[1], s_gate + LANDING, SB_P[1])

    # --------------------------------------------------------------------
    # Jumpers over the rail strips
    # --------------------------------------------------------------------
    for net, placed, first, last, lane in (("x2", carry_n, 4, 6, LANE[0]),
                                           ("y3", sum_n, 1, 3, LANE[0])):
        left, right = placed.column(first), placed.column(last)
        for box in (left, right):
            row.m1(net, box[0], box[1], box[2], lane[1])
        row.m1(net, left[0], lane[0], right[2], lane[1])
    for net, placed, first, last, lane in (("x2p", carry_p, 3, 5, LANE[5]),
                                           ("y3p", sum_p, 1, 3, Y3_P)):
        left, right = placed.column(first), placed.column(last)
        for box in (left, right):
            row.m1(net, box[0], lane[0], box[2], box[3])
        row.m1(net, left[0], lane[0], right[2], lane[1])

    # --------------------------------------------------------------------
    # Inputs
    # --------------------------------------------------------------------
    a_start = carry_n.gate_contact(2)[0] - RULES["M1.c1"]
    a_end = sum_n.gate_contact(6)[2] + RULES["M1.c1"]
    row.m1("A", a_start, LANE[2][0], A_PIN_X[1], LANE[2][1])
    row.m1("A", A_PIN_X[0], A_PIN[0], A_PIN_X[1], A_PIN[1])
    row.m1("A", A_PIN_X[0], A_RING[0], a_end, A_RING[1])

    b_start = carry_n.gate_contact(1)[0] - RULES["M1.c1"]
    b_end = sum_n.gate_contact(5)[2] + RULES["M1.c1"]
    row.m1("B", b_start, LANE[3][0], B_STEP[1], LANE[3][1])
    row.m1("B", B_STEP[0], B_PIN[0], b_end, B_PIN[1])

    row.m1("CI", carry_p.gate_contact(2)[0] - RULES["M1.c1"], LANE[4][0],
           sum_p.gate_contact(0)[2] + RULES["M1.c1"], LANE[4][1])
    row.m1("CI", CI_PIN_X[0], CI_PIN[0], CI_PIN_X[1], CI_PIN[1])

    row.finish({"A": (5.52, 1.72), "B": (5.04, 2.11), "CI": (6.48, 1.385),
                "CO": (0.72, 1.615), "S": (7.92, 1.615)})


class FullAdder(db.PCellDeclarationHelper):
    def display_text_impl(self):
        return "sg13dp_fa_1"

    def produce_impl(self):
        build(self.layout, self.cell)
