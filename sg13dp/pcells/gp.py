# ------------------------------------------------------------------------
# gp.py  sg13dp_gp_1, CO = G1 G2 + P CI
# ------------------------------------------------------------------------
"""AOI22 into an inverter, laid out for the ripple path from CI to CO.

Gate columns, left to right: G1, G2, CI, P, con (the inverter).  Every
gate column has its own stack, so that each device takes its own width,
and stacks of one diffusion share their common strip:

    NMOS  VSS | G1 | a   | G2 | con | CI | b   | P | VSS  .  VSS | con | CO
    PMOS  m   | G1 | VDD | G2 | m   | CI | con | P | m    .  VDD | con | CO

CI sits at con in both networks.  The NMOS con strip lies left of the CI
gate and the PMOS con strip right of it, so con crosses CI once, on a jog
along the bottom of the NMOS, and rises beside the CI gate to the PMOS.
G1, G2 and CI take the three lanes left of that rise, and P, con and CO
the three lanes right of it.  m joins its three strips with one bar along
the bottom of the G1 and G2 PMOS and one along the top of the CI and P
PMOS.
"""

import klayout.db as db

from sg13dp import tech
from sg13dp.pcells.row import RowCell, gap_above, one_contact_row
from sg13dp.tech import RULES

SITES = 8

# ========================================================================
# Devices, um
# ========================================================================
WIDTH = {
    "G_N":   0.40,     # G1 and G2
    "CI_N":  0.50,
    "P_N":   0.74,
    "INV_N": 0.60,
    "G_P":   1.00,
    "CI_P":  0.70,
    "P_P":   0.50,
    "INV_P": 0.90,
}

# ========================================================================
# Placement, um
# ========================================================================
STACK_X = 0.17
NMOS_Y = 0.48
PMOS_TOP = 3.30

END = tech.END_CONTACTED
G_STRIP = 0.38                   # a under VDD
CON_N_STRIP = 0.40               # keeps the shifted CI pad at Gat.b from G2
CON_P_STRIP = 0.41               # CI PMOS contact plus the step to the P PMOS
RAIL_STRIP = END + RULES["Act.b"] + END
SHIFT = 0.135                    # gate contact moved away from a metal column
STEP = RULES["Gat.d"]            # a wider stack stops this short of a narrower gate

LANE_H = 0.21
LANE_PITCH = LANE_H + RULES["M1.b"]
WIRE = RULES["M1.a"]
CAP = RULES["M1.c1"]

# pin bars on Metal2 tracks, with a Via1 landing past each end
TRACK = tech.M2_PITCH
REACH = RULES["V1.a"] / 2 + RULES["V1.c1"]


def bar(first):
    """x span of a pin bar over Metal2 tracks first and first + 1."""
    return (round(first * TRACK - REACH, 3), round((first + 1) * TRACK + REACH, 3))


def columns():
    """Left edges of the five gate columns, relative to STACK_X."""
    x, edges = 0.0, []
    for width in (END, G_STRIP, CON_N_STRIP, CON_P_STRIP, RAIL_STRIP):
        x += width
        edges.append(round(x, 3))
        x += tech.L_MIN
    return edges


def lanes(width):
    """Four lanes (bottom, top), the lowest just clear of the CI NMOS."""
    first = max(1.10, NMOS_Y + width["CI_N"] + RULES["Cnt.e"] - (LANE_H - RULES["Cnt.a"]) / 2)
    return [(round(first + k * LANE_PITCH, 3), round(first + k * LANE_PITCH + LANE_H, 3))
            for k in range(4)]


def build(layout, cell, width=WIDTH):
    row = RowCell(layout, cell, SITES)
    w = width
    ci, p, inv = (STACK_X + x for x in columns()[2:])
    low, mid, high, top = lanes(w)
    span = f"{-STACK_X} {row.width - STACK_X}"

    # --------------------------------------------------------------------
    # NMOS, every stack bottom at NMOS_Y
    # --------------------------------------------------------------------
    if not w["G_N"] <= w["CI_N"] <= w["P_N"]:
        raise ValueError("NMOS widths must not fall from G to CI to P")
    n_g = row.stack(
        STACK_X, NMOS_Y, type="nmos", w=w["G_N"], nf=2,
        nets="VSS a con", contacts="1 0 1", strips=f"{END} {G_STRIP} {CON_N_STRIP}",
        contact_top=one_contact_row(w["G_N"]), gate_contacts="above above",
        gate_contact_gaps=[gap_above(NMOS_Y + w["G_N"], mid), gap_above(NMOS_Y + w["G_N"], high)],
        gates=("G1", "G2"), tap="bottom", tap_gap=0.33, tap_span=span)
    n_ci = row.stack(
        ci - (CON_N_STRIP - STEP), NMOS_Y, type="nmos", w=w["CI_N"], nf=1,
        nets="con b", contacts="0 0", strips=f"{CON_N_STRIP - STEP} {CON_P_STRIP}",
        gate_contacts="above", gate_contact_gaps=[gap_above(NMOS_Y + w["CI_N"], low)],
        gate_contact_dx=[-SHIFT], gates=("CI",))
    n_p = row.stack(
        p - (CON_P_STRIP - STEP), NMOS_Y, type="nmos", w=w["P_N"], nf=1,
        nets="b VSS", contacts="0 1", strips=f"{CON_P_STRIP - STEP} {END}",
        gate_contacts="above", gate_contact_gaps=[gap_above(NMOS_Y + w["P_N"], mid)],
        gate_contact_dx=[SHIFT], gates=("P",))
    n_inv = row.stack(
        inv - END, NMOS_Y, type="nmos", w=w["INV_N"], nf=1, nets="VSS CO", contacts="1 1",
        strips=f"{END} {END}", gate_contacts="above",
        gate_contact_gaps=[gap_above(NMOS_Y + w["INV_N"], high)], gate_contact_dx=[-SHIFT],
        gates=("con",))

    # --------------------------------------------------------------------
    # PMOS, every stack top at PMOS_TOP
    # --------------------------------------------------------------------
    if not w["G_P"] >= w["CI_P"] >= w["P_P"]:
        raise ValueError("PMOS widths must not rise from G to CI to P")
    low_bar = round(max(PMOS_TOP - w["G_P"] + 0.02, high[1] + RULES["M1.b"]), 3)
    low_bar = (low_bar, round(low_bar + WIRE, 3))
    high_bar = (round(PMOS_TOP - 0.18, 3), round(PMOS_TOP - 0.02, 3))
    vdd_lift = round(low_bar[1] + RULES["M1.b"] + CAP - (PMOS_TOP - w["G_P"] + RULES["Cnt.c"]), 3)
    p_g = row.stack(
        STACK_X, PMOS_TOP - w["G_P"], type="pmos", w=w["G_P"], nf=2,
        nets="m VDD m", contacts="1 1 0", strips=f"{END} {G_STRIP} {CON_N_STRIP - STEP}",
        contact_lift=f"0 {vdd_lift} 0", gates=("G1", "G2"),
        tap="top", tap_gap=0.33, tap_span=span)
    p_ci = row.stack(
        ci - CON_N_STRIP, PMOS_TOP - w["CI_P"], type="pmos", w=w["CI_P"], nf=1,
        nets="m con", contacts="1 1", strips=f"{CON_N_STRIP} {END}",
        contact_top=one_contact_row(w["CI_P"]), gates=("CI",))
    p_p = row.stack(
        p - CON_P_STRIP, PMOS_TOP - w["P_P"], type="pmos", w=w["P_P"], nf=1,
        nets="con m", contacts="0 1", strips=f"{CON_P_STRIP} {END}", gates=("P",))
    inv_y = PMOS_TOP - w["INV_P"]
    co_lift = round(max(0.0, top[1] + RULES["M1.b"] + CAP - (inv_y + RULES["Cnt.c"])), 3)
    p_inv = row.stack(
        inv - END, inv_y, type="pmos", w=w["INV_P"], nf=1, nets="VDD CO", contacts="1 1",
        strips=f"{END} {END}", contact_lift=f"{co_lift} 0", gates=("con",))

    # --------------------------------------------------------------------
    # GatPoly columns between the diffusions
    # --------------------------------------------------------------------
    for lower, upper in ((n_g, p_g), (n_ci, p_ci), (n_p, p_p), (n_inv, p_inv)):
        for i in range(lower.stack.nf):
            x0, x1 = lower.gate(i)
            row.poly(x0, lower.top(), x1, upper.bottom())

    # --------------------------------------------------------------------
    # Rails
    # --------------------------------------------------------------------
    for placed, i in ((n_g, 0), (n_p, 1), (n_inv, 0), (p_g, 1), (p_inv, 0)):
        row.to_rails(placed, (i,))

    # --------------------------------------------------------------------
    # m, three strips on two bars
    # --------------------------------------------------------------------
    first, middle, last = p_g.column(0), p_ci.column(0), p_p.column(1)
    row.m1("m", first[0], low_bar[0], first[2], first[3])
    row.m1("m", first[0], low_bar[0], middle[2], low_bar[1])
    row.m1("m", middle[0], low_bar[0], middle[2], high_bar[1])
    row.m1("m", middle[0], high_bar[0], last[2], high_bar[1])
    row.m1("m", last[0], last[1], last[2], high_bar[1])

    # --------------------------------------------------------------------
    # con: jog under the CI gate, rise beside it, lane to the inverter
    # --------------------------------------------------------------------
    drain, rise = n_g.column(2), p_ci.column(1)
    row.m1("con", drain[0], drain[1], rise[2], drain[1] + WIRE)
    row.m1("con", rise[0], drain[1], rise[2], rise[3])
    row.m1("con", rise[0], high[0], n_inv.gate_contact(0)[2] + CAP, high[1])

    # --------------------------------------------------------------------
    # CO
    # --------------------------------------------------------------------
    lower, upper = n_inv.column(1), p_inv.column(1)
    row.m1("CO", lower[0], lower[1], lower[2], upper[3])
    row.m1("CO", bar(6)[0], top[0], max(bar(6)[1], lower[2]), top[1])

    # --------------------------------------------------------------------
    # Inputs
    # --------------------------------------------------------------------
    row.m1("CI", bar(2)[0], low[0], n_ci.gate_contact(0)[2] + CAP, low[1])
    row.m1("G1", bar(1)[0], mid[0], bar(1)[1], mid[1])
    row.m1("G2", bar(1)[0], high[0], max(bar(1)[1], n_g.gate_contact(1)[2] + CAP), high[1])
    row.m1("P", min(bar(5)[0], n_p.gate_contact(0)[0] - CAP), mid[0], bar(5)[1], mid[1])

    centre = lambda lane: round((lane[0] + lane[1]) / 2, 3)
    row.finish({"G1": (1.5 * TRACK, centre(mid)), "G2": (1.5 * TRACK, centre(high)),
                "CI": (2.5 * TRACK, centre(low)), "P": (5.5 * TRACK, centre(mid)),
                "CO": (6.5 * TRACK, centre(top))})


class CarryCell(db.PCellDeclarationHelper):
    def display_text_impl(self):
        return "sg13dp_gp_1"

    def produce_impl(self):
        build(self.layout, self.cell)
