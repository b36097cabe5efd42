# ------------------------------------------------------------------------
# jdriver.py  sg13dp_jdriver, direct-bootstrap latched bus driver
# ------------------------------------------------------------------------
"""Layout generator of the J-driver, two rows with one isolated tub.

Nets between stacks run on Metal3 tracks, which a stack reaches by Metal2
stubs.  Gate stubs leave on the side of the gate pads and strip stubs on the
other side, because a gate stub beside a strip stub would be 0.255 um from
it, under M2.b.
"""

import math

import klayout.db as db

from sg13dp import tech
from sg13dp.pcells import rppd
from sg13dp.pcells.mos_stack import RING_TAP_W, WELL_TAP_GAP, WELL_TAP_W, Stack
from sg13dp.pcells.row import RowCell
from sg13dp.tech import RULES

HEIGHT = 2 * tech.ROW_H
MID = tech.ROW_H

# ========================================================================
# Device sizes, um
# ========================================================================
# fingers, PMOS finger and NMOS finger of each inverter
INVERTERS = {
    "BU1": (4,  0.50,  0.825),
    "BU2": (16, 1.16,  0.30),
    "BD1": (4,  1.14,  0.36),
    "BD2": (12, 0.36,  0.84),
    "X1":  (20, 0.53,  0.925),
    "X2":  (26, 1.22,  0.305),
}

# fingers of each device and finger width of each stack; M0 and M1 count
# gate columns, which hold one finger in either row, and M12 M13 counts
# M12's fingers, beside one of M13
STACKS = {
    "M1":       (10, 3.00),
    "M0":       (24, 2.145),
    "M5":       (1, 0.80),
    "M6":       (8, 0.75),
    "M12 M13":  (3, 0.80),
    "M3 M2":    (1, 1.55),
    "M4":       (6, 1.335),
    "NX3":      (1, 0.50),
    "NX4":      (1, 0.50),
    "M8":       (11, 1.50),
    "M7":       (4, 1.00),
    "M10 M9":   (1, 1.00),
    "M11":      (2, 1.00),
    "PX4 PX3":  (1, 0.80),
}

# width and length of the rppd between n9 and Cb's gate cbg, um, and the
# height of its GatPoly's lower end
RB = (0.50, 3.66)
RB_Y = 1.70

# fingers, finger width and gate length of the bootstrap capacitor
CB = (4, 1.00, 0.50)

# ========================================================================
# Heights, um
# ========================================================================
N0_TOP, P0_BOT = 1.44, 2.06             # row 0 NMOS top, PMOS bottom
P1_TOP, N1_BOT = HEIGHT - P0_BOT, HEIGHT - N0_TOP
GAP0, GAP1 = 1.80, HEIGHT - 1.80        # gate pads and Metal2 lanes of the rows
NWELL_A = (tech.NWELL_Y0, HEIGHT - tech.NWELL_Y0)

M1_BOT, M1_W = 0.48, STACKS["M1"][1]
P0_MISC = 2.50                          # M12 and M13, pSD.i under the VDD tap
M0_BOT = 1.21                           # NW.c inside the n9 NWell at 0.90
NWELL_C = (0.90, HEIGHT - 0.90)
ZONE = (2.84, 4.72)                     # iso-PWell Activ, 1.24 inside a 4.36 nBuLay

# Metal3 track centres; Y2 and b_low share a height over separate spans
TRACK = {"Y2":  0.48, "b_low": 0.48, "upi": 0.92, "n1": 1.36, "n9_low": 1.80, "n3": 2.24,
         "cbg": 2.68, "n3b": 3.12,
         "VDD": MID,  "n2":    4.44, "Y":   4.88, "n5": 5.32, "n9": 5.76, "d":   6.20,
         "dni": 6.64, "b":     7.08}

V = RULES["V1.a"]                       # Via1 and Via2 size
PAD_LONG = V + 2 * 0.05                 # metal past a via at its ends
PAD_SHORT = V + 2 * 0.01
STACK_GAP = 0.30
FLAT_GROW = 0.11                        # gate pad Metal1 to 0.29 x 0.32 um, M1.d
M2_RUN = 0.70                           # a stub alone reaches M2.d
RING_STEP = 5.0                         # ring tap contacts along the bottom, LU.d
RING_CLEAR = 0.55                       # from a gate pad or a passing stub


class DriverCell(RowCell):
    """RowCell with Via1, Metal2, Via2 and Metal3 routing; width set at the end."""

    def __init__(self, layout, cell):
        super().__init__(layout, cell, 0)
        for name in ("METAL2", "METAL3", "VIA1", "VIA2", "CONT", "NBULAY"):
            self.layer[name] = layout.layer(*getattr(tech, name))
        self.tracks = {}          # track -> x of each Via2 on it

    def m2(self, x0, y0, x1, y1):
        self._box("METAL2", min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    def m3(self, x0, y0, x1, y1):
        self._box("METAL3", min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    def via1(self, net, x, y, vertical=True):
        """Via1 at (x, y) with Metal1 long in y (on a column) or in x."""
        h = V / 2
        self._box("VIA1", x - h, y - h, x + h, y + h)
        if vertical:
            self.m1(net, x - PAD_SHORT / 2, y - PAD_LONG / 2, x + PAD_SHORT / 2, y + PAD_LONG / 2)
        else:
            self.m1(net, x - PAD_LONG / 2, y - PAD_SHORT / 2, x + PAD_LONG / 2, y + PAD_SHORT / 2)
        self.m2(x - PAD_SHORT / 2, y - PAD_LONG / 2, x + PAD_SHORT / 2, y + PAD_LONG / 2)

    def via2(self, track, x, y):
        h = V / 2
        self._box("VIA2", x - h, y - h, x + h, y + h)
        self.m2(x - PAD_SHORT / 2, y - PAD_LONG / 2, x + PAD_SHORT / 2, y + PAD_LONG / 2)
        self.tracks.setdefault(track, []).append(x)

    def rail_stack(self, track, x, y):
        """Via1 and Via2 on a rail, with M2.d's Metal2 between them."""
        self.rail_via(x, y)
        self.m2(x - PAD_SHORT / 2, y - M2_RUN / 2, x + PAD_SHORT / 2, y + M2_RUN / 2)
        self.via2(track, x, y)

    def stub(self, net, x, y, track=None, via=True, flat=False, grow=True, side=None):
        """Via1 at (x, y), Metal2 to the net's track and Via2 onto it.

        flat lays the Via1's Metal1 along x, as on a gate pad, and lengthens
        it toward the track (or to side, -1 or 1) to M1.d's area.
        """
        ty = TRACK[track or net]
        toward = side or (1 if ty > y + 1e-9 else -1)
        if via:
            self.via1(net, x, y, vertical=not flat)
            if flat and grow:
                reach = FLAT_GROW * toward
                self.m1(net, x - PAD_LONG / 2, y - PAD_SHORT / 2 + min(reach, 0),
                        x + PAD_LONG / 2, y + PAD_SHORT / 2 + max(reach, 0))
        w = PAD_SHORT / 2
        low, high = min(y, ty), max(y, ty)
        if high - low < M2_RUN:
            if toward > 0:
                high = low + M2_RUN
            else:
                low = high - M2_RUN
        self.m2(x - w, low, x + w, high)
        self.via2(track or net, x, ty)

    def jog(self, x, low, high):
        """Metal2 between two tracks of one net at a free x."""
        w = PAD_SHORT / 2
        self.m2(x - w, TRACK[low], x + w, TRACK[high])
        self.via2(low, x, TRACK[low])
        self.via2(high, x, TRACK[high])

    def draw_tracks(self):
        half = 0.105
        for name, xs in self.tracks.items():
            y = TRACK[name]
            self.m3(min(xs) - PAD_LONG / 2, y - half, max(xs) + PAD_LONG / 2, y + half)

    def rail_via(self, x, y):
        """Via1 onto a rail, no extra Metal1."""
        h = V / 2
        self._box("VIA1", x - h, y - h, x + h, y + h)
        self.m2(x - PAD_SHORT / 2, y - PAD_LONG / 2, x + PAD_SHORT / 2, y + PAD_LONG / 2)


def column_centre(placed, i):
    x0, _, x1, _ = placed.column(i)
    return round((x0 + x1) / 2, 4)


def gate_centre(placed, i):
    x0, x1 = placed.gate(i)
    return round((x0 + x1) / 2, 4)


# ========================================================================
# Inverters of the logic region
# ========================================================================
def inverter(cell, x, row, name, net_out):
    """An inverter with its gates joined by a GatPoly bar in the row gap.

    The input pad sits over strip 0 in the gap.  Drains are joined through
    the gap and carried by a Metal2 lane there; returns the placed stacks,
    the input pad's centre and the drain centres.
    """
    nf, wp, wn = INVERTERS[name]
    nets_n = " ".join("VSS" if i % 2 == 0 else net_out for i in range(nf + 1))
    nets_p = " ".join("VDD" if i % 2 == 0 else net_out for i in range(nf + 1))
    if row == 0:
        n_y, p_y, lane = N0_TOP - wn, P0_BOT, GAP0
    else:
        n_y, p_y, lane = N1_BOT, P1_TOP - wp, GAP1
    nmos = cell.stack(x, n_y, type="nmos", w=wn, nf=nf, nets=nets_n)
    pmos = cell.stack(x, p_y, type="pmos", w=wp, nf=nf, nets=nets_p)

    low, high = (nmos, pmos) if row == 0 else (pmos, nmos)
    for i in range(nf):
        x0, x1 = nmos.gate(i)
        cell.poly(x0, low.top(), x1, high.bottom())
    cx0 = column_centre(nmos, 0)
    cell.poly(cx0 - 0.15, lane - 0.15, nmos.gate(nf - 1)[1], lane + 0.15)
    cell._box("CONT", cx0 - 0.08, lane - 0.08, cx0 + 0.08, lane + 0.08)

    # sources to the rails
    for i in range(0, nf + 1, 2):
        if row == 0:
            cell.to_rails(nmos, [i])
            cell.to_rails(pmos, [i])
        else:
            _up(cell, nmos, i, "VSS", HEIGHT)
            _down(cell, pmos, i, "VDD", MID)

    # drains through the gap
    drains = []
    for i in range(1, nf + 1, 2):
        a, b = nmos.column(i), pmos.column(i)
        cell.m1(net_out, a[0], min(a[1], b[1]), a[2], max(a[3], b[3]))
        cx = column_centre(nmos, i)
        cell.via1(net_out, cx, lane)
        drains.append(cx)
    cell.m2(drains[0] - PAD_LONG / 2, lane - PAD_SHORT / 2,
            drains[-1] + PAD_LONG / 2, lane + PAD_SHORT / 2)
    return nmos, pmos, cx0, drains


def _up(cell, placed, i, net, top):
    x0, y0, x1, y1 = placed.column(i)
    cell.m1(net, x0, y0, x1, top)


def _down(cell, placed, i, net, bottom):
    x0, y0, x1, y1 = placed.column(i)
    cell.m1(net, x0, bottom, x1, y1)


def input_pad(cell, net, cx, lane, via=True, left=0.35):
    """Metal1 over an inverter's gate contact, with Via1 to its lane."""
    cell.m1(net, cx - left, lane - PAD_SHORT / 2, cx + PAD_LONG / 2, lane + PAD_SHORT / 2)
    if via:
        cell.via1(net, cx, lane, vertical=False)


def build(layout, cell):
    d = DriverCell(layout, cell)

    # ====================================================================
    # Logic region
    # ====================================================================
    x = 0.60
    stages = []
    for (up_name, up_out), (dn_name, dn_out) in (
            (("BU1", "upn"), ("BD1", "dnn")), (("BU2", "upi"), ("BD2", "dni")),
            (("X1", "n1"), ("X2", "n2"))):
        stages.append((inverter(d, x, 0, up_name, up_out), inverter(d, x, 1, dn_name, dn_out)))
        x = round(stages[-1][0][0].x + stages[-1][0][0].stack.length + 0.70, 3)
    (bu1, bd1), (bu2, bd2), (x1, x2) = stages

    input_pad(d, "UP", bu1[2], GAP0, via=False, left=0.45)
    input_pad(d, "DN", bd1[2], GAP1, via=False, left=0.45)
    for source, stage, lane, net in ((bu1, bu2, GAP0, "upn"), (bd1, bd2, GAP1, "dnn"),
                                     (bu2, x1, GAP0, "upi"), (bd2, x2, GAP1, "dni")):
        input_pad(d, net, stage[2], lane)
        d.m2(source[3][0], lane - PAD_SHORT / 2, stage[2], lane + PAD_SHORT / 2)

    # long nets leave the lanes by stubs at the last drain
    d.stub("upi", bu2[3][-1], GAP0, via=False)
    d.stub("dni", bd2[3][-1], GAP1, via=False)
    d.stub("n1", x1[3][-1], GAP0, via=False)
    d.stub("n2", x2[3][-1], GAP1, via=False)

    logic_end = max(x1[0].x + x1[0].stack.length, x2[0].x + x2[0].stack.length)

    # --------------------------------------------------------------------
    # M5 and M6, gate pads above, and beside them M12 and M13, pads below
    # --------------------------------------------------------------------
    x = round(logic_end + 0.70, 3)
    w5 = STACKS["M5"][1]
    m5 = d.stack(x, N0_TOP - w5, type="nmos", w=w5, nf=1, nets="VSS b",
                 gate_contacts="above", gate_contact_gap=0.20, gates=("dni",))
    d.to_rails(m5, [0])
    pad = m5.gate_contact(0)
    d.stub("dni", gate_centre(m5, 0), (pad[1] + pad[3]) / 2, flat=True)
    d.stub("b", column_centre(m5, 1), N0_TOP - 0.30, track="b_low")

    # M6, its gate pads joined by Metal1 and one stub to n3
    nf6, w6 = STACKS["M6"]
    x = round(m5.x + m5.stack.length + STACK_GAP, 3)
    m6 = d.stack(x, N0_TOP - w6, type="nmos", w=w6, nf=nf6,
                 nets=" ".join("VSS" if i % 2 == 0 else "b" for i in range(nf6 + 1)),
                 gate_contacts=" ".join(["above"] * nf6), gate_contact_gap=0.20)
    pad = m6.gate_contact(0)
    pad6 = (pad[1] + pad[3]) / 2
    d.m1("n3", gate_centre(m6, 0) - 0.13, pad6 - 0.08, gate_centre(m6, nf6 - 1) + 0.13, pad6 + 0.08)
    d.stub("n3", gate_centre(m6, 1), pad6, flat=True)
    for i in range(nf6 + 1):
        if i % 2 == 0:
            d.to_rails(m6, [i])
        else:
            d.stub("b", column_centre(m6, i), N0_TOP - 0.30, track="b_low")

    # M12 as three fingers on upi, their pads joined, and M13 as the fourth
    x = round(m6.x + m6.stack.length + 0.60, 3)
    nf12, w12 = STACKS["M12 M13"]
    m1213 = d.stack(x, P0_MISC, type="pmos", w=w12, nf=nf12 + 1,
                    nets=" ".join("VDD" if i % 2 == 0 else "d" for i in range(nf12 + 2)),
                    gate_contacts=" ".join(["below"] * (nf12 + 1)), gate_contact_gap=0.20,
                    gates=("upi",) * nf12 + ("n3",))
    pad = m1213.gate_contact(0)
    pad12 = (pad[1] + pad[3]) / 2
    d.m1("upi", gate_centre(m1213, 0) - 0.13, pad12 - 0.08, gate_centre(m1213, nf12 - 1) + 0.13,
         pad12 + 0.08)
    d.stub("upi", gate_centre(m1213, 0), pad12, flat=True, side=-1)
    d.stub("n3", gate_centre(m1213, nf12), pad12, flat=True, side=-1)
    for i in range(nf12 + 2):
        if i % 2 == 0:
            d.to_rails(m1213, [i])
        else:
            d.stub("d", column_centre(m1213, i), P0_MISC + w12 / 2)
    misc_end = m1213.x + m1213.stack.length

    # VDD NWell and rail of the logic region, and the VDD track above it
    nwell_a = round(misc_end + 0.40, 3)
    d.m1("VDD", 0, MID - tech.RAIL_W / 2, nwell_a, MID + tech.RAIL_W / 2)
    d._box("NWELL", -tech.NWELL_EXT, NWELL_A[0], nwell_a, NWELL_A[1])
    d._box("PSD", -tech.PSD_EXT, NWELL_A[0], nwell_a - 0.18, tech.PSD_Y1)
    d._box("PSD", -tech.PSD_EXT, HEIGHT - tech.PSD_Y1, nwell_a - 0.18, NWELL_A[1])
    _tap(d, "ntap", 0.0, nwell_a - 0.30, MID)
    for xv in (1.2, column_centre(x1[1], 4)):
        d.rail_stack("VDD", xv, MID)

    # ====================================================================
    # M1, six columns of two fingers, n2 bar in the middle
    # ====================================================================
    channel = round(nwell_a + 0.45, 3)               # b jog between the tracks
    d.jog(channel, "b_low", "b")
    nf1 = STACKS["M1"][0]
    nets = " ".join("VSS" if i % 2 == 0 else "Y" for i in range(nf1 + 1))
    x = round(channel + 0.55, 3)
    m1_low = d.stack(x, M1_BOT, type="nmos", w=M1_W, nf=nf1, nets=nets)
    m1_high = d.stack(x, HEIGHT - M1_BOT - M1_W, type="nmos", w=M1_W, nf=nf1, nets=nets)
    for i in range(nf1):
        x0, x1 = m1_low.gate(i)
        d.poly(x0, m1_low.top(), x1, m1_high.bottom())
        cx = gate_centre(m1_low, i)
        d._box("CONT", cx - 0.08, MID - 0.08, cx + 0.08, MID + 0.08)
    d.poly(gate_centre(m1_low, 0) - 0.15, MID - 0.15, gate_centre(m1_low, nf1 - 1) + 0.15, MID + 0.15)
    d.m1("n2", gate_centre(m1_low, 0) - 0.13, MID - 0.105, gate_centre(m1_low, nf1 - 1) + 0.13,
         MID + 0.105)
    d.stub("n2", column_centre(m1_low, 2), MID, flat=True, grow=False)
    for i in range(nf1 + 1):
        if i % 2 == 0:
            d.to_rails(m1_low, [i])
            _up(d, m1_high, i, "VSS", HEIGHT)
        else:
            _y_column(d, m1_low, m1_high, i, (1.2, 2.4), (5.16, 6.36))
    m1_end = m1_low.x + m1_low.stack.length

    # ====================================================================
    # M0, fourteen columns of two fingers, n1 bar below, VDD rail between
    # ====================================================================
    nwell_c = round(m1_end + 0.45, 3)
    nf0, w0 = STACKS["M0"]
    nets = " ".join("VDD" if i % 2 == 0 else "Y" for i in range(nf0 + 1))
    x = round(nwell_c + 0.45, 3)
    m0_low = d.stack(x, M0_BOT, type="pmos", w=w0, nf=nf0, nets=nets)
    m0_high = d.stack(x, HEIGHT - M0_BOT - w0, type="pmos", w=w0, nf=nf0, nets=nets)
    bar = (0.78, 1.08)
    for i in range(nf0):
        x0, x1 = m0_low.gate(i)
        d.poly(x0, m0_low.top(), x1, m0_high.bottom())
        d.poly(x0, bar[1], x1, m0_low.bottom())
        cx = gate_centre(m0_low, i)
        d._box("CONT", cx - 0.08, 0.85, cx + 0.08, 1.01)
    d.poly(gate_centre(m0_low, 0) - 0.15, bar[0], gate_centre(m0_low, nf0 - 1) + 0.15, bar[1])
    d.m1("n1", gate_centre(m0_low, 0) - 0.13, 0.825, gate_centre(m0_low, nf0 - 1) + 0.13, 1.035)
    d.stub("n1", column_centre(m0_low, 2), 0.93, flat=True, grow=False)
    m0_end = m0_low.x + m0_low.stack.length
    d.m1("VDD", m0_low.x - 0.10, MID - tech.RAIL_W / 2, m0_end + 0.10, MID + tech.RAIL_W / 2)
    d._box("PSD", m0_low.x - 0.18, M0_BOT - 0.30, m0_end + 0.18, HEIGHT - M0_BOT + 0.30)
    for i in range(nf0 + 1):
        if i % 2 == 0:
            _up(d, m0_low, i, "VDD", MID)
            _down(d, m0_high, i, "VDD", MID)
            if i % 4 == 0:
                xv = column_centre(m0_low, i)
                d.rail_stack("VDD", xv, MID)
        else:
            _y_column(d, m0_low, m0_high, i, (2.0, 3.0), (5.20, 6.00))

    # ====================================================================
    # Tub: chain M3 M2, M4, NX3, NX4, Cb and M8 in one isolated PWell
    # ====================================================================
    zx = round(m0_end + 0.60 + 1.64, 3)
    zy, ztop = ZONE
    pad_y = zy - 0.20 - 0.08                  # gate contact centres below the zone

    chain = d.stack(zx, zy, type="nmos", w=STACKS["M3 M2"][1], nf=2, nets="VDD a n5",
                    contacts="1 0 1", strips="0.34 0.38 0.34",
                    gate_contacts="below below", gate_contact_gap=0.20, gates=("upi", "n3"))
    x = round(zx + chain.stack.length + STACK_GAP, 3)
    nf4, w4 = STACKS["M4"]
    m4 = d.stack(x, zy, type="nmos", w=w4, nf=nf4,
                 nets=" ".join("n5" if i % 2 == 0 else "b" for i in range(nf4 + 1)),
                 gate_contacts=" ".join(["below"] * nf4), gate_contact_gap=0.20)
    x = round(x + m4.stack.length + STACK_GAP, 3)
    nx3 = d.stack(x, zy, type="nmos", w=STACKS["NX3"][1], nf=1, nets="VSS n3",
                  gate_contacts="above", gate_contact_gap=0.20, gates=("Y",))
    x = round(x + nx3.stack.length + STACK_GAP, 3)
    nx4 = d.stack(x, zy, type="nmos", w=STACKS["NX4"][1], nf=1, nets="Y VSS",
                  gate_contacts="below", gate_contact_gap=0.20, gates=("n3",))
    x = round(x + nx4.stack.length + STACK_GAP, 3)
    nfc, wc, lc = CB
    cb = d.stack(x, zy, type="nmos", w=wc, l=lc, nf=nfc, nets=" ".join(["n5"] * (nfc + 1)),
                 gate_contacts=" ".join(["below"] * nfc), gate_contact_gap=0.20)
    x = round(x + cb.stack.length + STACK_GAP, 3)
    nf8, w8 = STACKS["M8"]
    zone_end = round(x + Stack(type="nmos", w=w8, nf=nf8).length + WELL_TAP_GAP + WELL_TAP_W, 3)
    m8 = d.stack(x, zy, type="nmos_iso", w=w8, nf=nf8,
                 nets=" ".join("n9" if i % 2 == 0 else "Y" for i in range(nf8 + 1)),
                 gate_contacts=" ".join(["below"] * nf8), gate_contact_gap=0.20,
                 ring_net="n9", well_net="n5", well_tap="right", ring_contacts="top",
                 tub=f"{round(zx - x, 3)} 0 {round(zone_end - x, 3)} {round(ztop - zy, 3)}")
    iso = m8.stack

    # chain gates down to their tracks, strips up
    for i, net in enumerate(("upi", "n3")):
        d.stub(net, gate_centre(chain, i), pad_y, flat=True)
    strip_via = 3.50
    d.stub("VDD", column_centre(chain, 0), strip_via)
    d.stub("n5", column_centre(chain, 2), strip_via)

    # M4: gates joined below to n1, strips up to n5 and b
    d.m1("n1", gate_centre(m4, 0) - 0.13, pad_y - 0.08, gate_centre(m4, nf4 - 1) + 0.13,
         pad_y + 0.08)
    d.stub("n1", gate_centre(m4, 0), pad_y, flat=True)
    for i in range(nf4 + 1):
        d.stub("n5" if i % 2 == 0 else "b", column_centre(m4, i), strip_via)

    # NX3 with its gate up and strips down, NX4 the other way round
    pad = nx3.gate_contact(0)
    d.stub("Y", gate_centre(nx3, 0), (pad[1] + pad[3]) / 2, flat=True)
    nx_via = zy + STACKS["NX3"][1] / 2
    for placed, i, net in ((nx3, 0, "VSS"), (nx3, 1, "n3"), (nx4, 0, "Y"), (nx4, 1, "VSS")):
        cx = column_centre(placed, i)
        d.m1(net, cx - PAD_SHORT / 2, nx_via - 0.22, cx + PAD_SHORT / 2, nx_via + 0.22)
    _to_rail(d, "VSS", column_centre(nx3, 0), nx_via, 0.0)
    d.stub("n3", column_centre(nx3, 1), nx_via)
    d.stub("n3", gate_centre(nx4, 0), pad_y, flat=True)
    d.stub("Y", column_centre(nx4, 0), nx_via)
    _to_rail(d, "VSS", column_centre(nx4, 1), nx_via, HEIGHT)

    # Cb: gates joined below to cbg, one stub up between the n5 strips, which
    # the long gates keep 0.44 um apart
    d.m1("cbg", gate_centre(cb, 0) - 0.13, pad_y - 0.08, gate_centre(cb, nfc - 1) + 0.13,
         pad_y + 0.08)
    d.stub("cbg", gate_centre(cb, 1), pad_y, flat=True)
    for i in range(nfc + 1):
        d.stub("n5", column_centre(cb, i), strip_via)

    # M8: gates joined below to upi, n9 strips up onto the ring, Y strips up
    d.m1("upi", gate_centre(m8, 0) - 0.13, pad_y - 0.08, gate_centre(m8, nf8 - 1) + 0.13,
         pad_y + 0.08)
    d.stub("upi", gate_centre(m8, 0), pad_y, flat=True)
    ring_high = m8.shift(iso.ring_tap_inner())[3]
    for i in range(nf8 + 1):
        x0, y0, x1, y1 = m8.column(i)
        if i % 2 == 0:
            d.m1("n9", x0, y0, x1, ring_high + 0.05)
        else:
            d.stub("Y", column_centre(m8, i), 3.60)
    tap = m8.shift(iso.well_tap_column())
    d.stub("n5", round((tap[0] + tap[2]) / 2, 3), strip_via)
    xn9 = column_centre(m8, 4)
    d.stub("n9", xn9, ring_high + 0.15)

    # Contacts on the ring tap's bottom side, tied to n9 below the tub, keep
    # LU.d. Each sits clear of the gate pads and the stubs that pass it.
    ox0, oy0, ox1, _ = m8.shift(iso.ring_tap_outer())
    busy = [gate_centre(chain, i) for i in range(2)] + [gate_centre(m4, 0)] + [
        gate_centre(nx4, 0), gate_centre(m8, 0), column_centre(nx3, 0), column_centre(nx3, 1)]
    ring_y = oy0 + RING_TAP_W / 2
    free = [round(ox0 + 0.05 * n, 2) for n in range(int((ox1 - ox0) / 0.05) + 1)]
    free = [x for x in free if ox0 + 0.3 <= x <= ox1 - 0.3 and
            all(abs(x - other) >= RING_CLEAR for other in busy)]
    placed, last = [], ox0
    while last < ox1 - RING_STEP:
        reach = [x for x in free if last < x <= last + RING_STEP]
        if not reach:
            raise ValueError(f"no room for a ring contact within {RING_STEP} um of x = {last:.2f} um")
        last = reach[-1]
        placed.append(last)
    for xc in placed:
        d._box("CONT", xc - 0.08, ring_y - 0.08, xc + 0.08, ring_y + 0.08)
        d.m1("n9", xc - 0.18, oy0, xc + 0.18, oy0 + RING_TAP_W)
        d.stub("n9", xc, ring_y, track="n9_low")
    d.jog(round(m0_end + 0.30, 3), "n9_low", "n9")

    # every tub stack inside the isolated PWell's Activ area
    for placed in (chain, m4, nx3, nx4, cb, m8):
        if placed.x < zx - 1e-6 or placed.x + placed.stack.length > zone_end + 1e-6 or \
           placed.y < zy - 1e-6 or placed.top() > ztop + 1e-6:
            raise ValueError(f"a tub stack at x = {placed.x} um leaves the isolated PWell")

    nbulay = m8.shift(iso.nbulay())
    tub_nwell = m8.shift(iso.nwell_outer())

    # ====================================================================
    # Right region: PX4 PX3, M10 M9, M11 and M7 in the n9 NWell
    # ====================================================================
    x = round(nbulay[2] + 0.50, 3)
    wx = STACKS["PX4 PX3"][1]
    x34 = d.stack(x, 2.52, type="pmos", w=wx, nf=2, nets="Y VDD n3",
                  gate_contacts="below below", gate_contact_gap=0.20, gates=("n3", "Y"))
    d.stub("n3", gate_centre(x34, 0), 2.24, flat=True)
    d.stub("Y", gate_centre(x34, 1), 2.24, track="Y2", flat=True)
    d.stub("Y", column_centre(x34, 0), 3.10)
    d.stub("VDD", column_centre(x34, 1), 3.10)
    d.stub("n3", column_centre(x34, 2), 3.10, track="n3b")

    x = round(x + x34.stack.length + 0.60, 3)
    c_chain = d.stack(x, 2.52, type="pmos", w=STACKS["M10 M9"][1], nf=2, nets="VSS c n9",
                      contacts="1 0 1", strips="0.34 0.38 0.34",
                      gate_contacts="above below", gate_contact_gap=0.20, gates=("dni", "n3"))
    pad = c_chain.gate_contact(0)
    d.stub("dni", gate_centre(c_chain, 0), (pad[1] + pad[3]) / 2, flat=True)
    d.stub("n3", gate_centre(c_chain, 1), 2.24, flat=True)
    _to_rail(d, "VSS", column_centre(c_chain, 0), 2.80, 0.0)
    d.stub("n9", column_centre(c_chain, 2), 3.20)

    x = round(x + c_chain.stack.length + 0.60, 3)
    nf11, w11 = STACKS["M11"]
    m11 = d.stack(x, 4.72, type="pmos", w=w11, nf=nf11,
                  nets=" ".join("n9" if i % 2 == 0 else "d" for i in range(nf11 + 1)),
                  gate_contacts=" ".join(["below"] * nf11), gate_contact_gap=0.20)
    pad = m11.gate_contact(0)
    pad11 = (pad[1] + pad[3]) / 2
    d.m1("n2", gate_centre(m11, 0) - 0.13, pad11 - 0.08, gate_centre(m11, nf11 - 1) + 0.13,
         pad11 + 0.08)
    d.stub("n2", gate_centre(m11, 0), 4.44, flat=True)
    for i in range(nf11 + 1):
        d.stub("n9" if i % 2 == 0 else "d", column_centre(m11, i), 5.50 if i % 2 == 0 else 5.30)

    nf7, w7 = STACKS["M7"]
    x7 = round(m11.x + m11.stack.length + 0.60, 3)
    m7 = d.stack(x7, round(5.76 - w7, 3), type="pmos", w=w7, nf=nf7,
                 nets=" ".join("n5" if i % 2 == 0 else "Y" for i in range(nf7 + 1)),
                 gate_contacts=" ".join(["above"] * nf7), gate_contact_gap=0.20)
    top = m7.gate_contact(0)
    d.m1("dni", gate_centre(m7, 0) - 0.13, top[1], gate_centre(m7, nf7 - 1) + 0.13, top[3])
    d.stub("dni", gate_centre(m7, 1), (top[1] + top[3]) / 2, flat=True)
    for i in range(nf7 + 1):
        d.stub("n5" if i % 2 == 0 else "Y", column_centre(m7, i), TRACK["n5" if i % 2 == 0 else "Y"])

    right_end = m7.x + m7.stack.length
    d._box("PSD", x34.x - 0.18, 2.22, right_end + 0.18, 6.06)

    # Rb, the rppd between n9 and Cb's gate, standing in the n9 NWell with
    # its implants EXTB.c clear of the PMOS pSD; cbg leaves from its lower
    # head, n9 from its upper one
    res = rppd.Rppd(*RB)
    rx = round(right_end + 0.18 + RULES["EXTB.c"] + rppd.MARGIN, 3)
    low, high = rppd.draw(cell, res, rx, RB_Y)
    for net, pad in (("cbg", low), ("n9", high)):
        d.metal.append((net, pad))
        d.stub(net, round((pad[0] + pad[2]) / 2, 3), round((pad[1] + pad[3]) / 2, 3))
    res_label = (round((low[0] + low[2]) / 2, 3), round((low[1] + low[3]) / 2, 3))
    jog_x = round(rx + res.w + 0.45, 3)
    d.jog(jog_x, "n3", "n3b")
    y_x = round(jog_x + 0.50, 3)
    d.jog(y_x, "Y2", "Y")
    nwell_end = round(y_x + 0.40, 3)

    # A row cell placed right of the driver has its NWell 0.24 um past its
    # side, so the outline keeps NW.b1 to the n9 NWell beyond that.
    width = round(_sites(nwell_end + RULES["NW.b1"] + tech.NWELL_EXT) * tech.SITE_W, 3)
    d.width = width

    # Y pin on Metal1 over the Y jog, reaching towards the right edge
    d.m1("Y", y_x - 0.105, 2.0, y_x + 0.105, 3.6)
    d.m1("Y", y_x - 0.105, 2.70, width - 0.12, 2.90)
    for yv in (2.3, 3.3):
        d.rail_via(y_x, yv)

    # n9 NWell of M0, the tub ring and the right region, open over the tub
    well = _region((nwell_c, NWELL_C[0], nwell_end, NWELL_C[1])) - \
        _region(m8.shift(iso.hole()))
    cell.shapes(d.layer["NWELL"]).insert(well)

    # nBuLay joined over the n9 region, as tall as the tub, so that the layer
    # generated under the wide NWell keeps NBL.b to the drawn one
    d._box("NBULAY", nwell_c + 1.0, nbulay[1], nwell_end - 1.0, nbulay[3])

    r = lambda box: tuple(round(v, 3) for v in box)
    d.plan = {
        "width": width,
        "regions": {"logic": r((0.0, nwell_a)), "m1": r((channel, m1_end)),
                    "m0": r((nwell_c, m0_end)), "tub": r((tub_nwell[0], tub_nwell[2])),
                    "right": r((x34.x, width))},
        "zone": r(m8.shift(iso.tub)), "hole": r(m8.shift(iso.hole())), "nbulay": r(nbulay),
        "ring": r(tub_nwell), "n9_nwell": r((nwell_c, NWELL_C[0], nwell_end, NWELL_C[1])),
        "n9_nbulay": r((nwell_c + 1.0, nbulay[1], nwell_end - 1.0, nbulay[3])),
    }

    d.draw_tracks()
    _frame(d, width, labels={"UP": (bu1[2] - 0.30, GAP0), "DN": (bd1[2] - 0.30, GAP1),
                             "Y": (y_x, 2.8)},
           inner={"n5": ((tap[0] + tap[2]) / 2, (tap[1] + tap[3]) / 2),
                  "n9": (xn9, ring_high + 0.15), "cbg": res_label})
    return d


# ========================================================================
# Helpers of the regions
# ========================================================================
def _sites(x):
    return math.ceil(x / tech.SITE_W - 1e-9)


def _region(box):
    return db.Region(db.Box(*(tech.to_dbu(v) for v in box)))


def _y_column(d, low, high, i, low_vias, high_vias):
    """Metal2 from a lower Y finger to the upper one, with Via2 onto the Y track."""
    cx = column_centre(low, i)
    for y in low_vias:
        d.via1("Y", cx, y)
    for y in high_vias:
        d.via1("Y", cx, y)
    w = PAD_SHORT / 2
    d.m2(cx - w, low_vias[0], cx + w, high_vias[-1])
    d.via2("Y", cx, TRACK["Y"])


def _to_rail(d, net, x, y, rail):
    """Via1 at (x, y) and Metal2 to a Via1 on a rail."""
    d.via1(net, x, y)
    w = PAD_SHORT / 2
    d.m2(x - w, min(y, rail), x + w, max(y, rail))
    d.rail_via(x, rail)


def _tap(d, kind, x0, x1, y):
    """Tap Activ under a rail, contacted once a site."""
    h = tech.TAP_H
    d._box("ACTIV", x0, y - h / 2, x1, y + h / 2)
    cx = x0 + tech.SITE_W / 2
    while cx + 0.08 <= x1 - 0.07 + 1e-9:
        d._box("CONT", cx - 0.08, y - 0.08, cx + 0.08, y + 0.08)
        cx += tech.SITE_W
    if kind == "ptap":
        d._box("PSD", x0 - tech.PSD_EXT, y - h / 2 - 0.03, x1 + tech.PSD_EXT, y + h / 2 + 0.03)


def _frame(d, width, labels, inner):
    half = tech.RAIL_W / 2
    d.m1("VSS", 0, -half, width, half)
    d.m1("VSS", 0, HEIGHT - half, width, HEIGHT + half)
    _tap(d, "ptap", 0.0, width, 0.0)
    _tap(d, "ptap", 0.0, width, HEIGHT)
    d._box("PR_BOUNDARY", 0, 0, width, HEIGHT)

    points = dict(labels)
    points["VDD"] = (0.30, MID)
    texts = [(net, p) for net, p in points.items()]
    texts += [("VSS", (width / 2, 0.0)), ("VSS", (width / 2, HEIGHT))]
    for net, (x, y) in texts:
        shapes = db.Region()
        for name, box in d.metal:
            if name == net:
                shapes.insert(db.Box(*(tech.to_dbu(v) for v in box)))
        probe = db.Region(db.Box(tech.to_dbu(x) - 1, tech.to_dbu(y) - 1,
                                 tech.to_dbu(x) + 1, tech.to_dbu(y) + 1))
        under = shapes.merged().interacting(probe)
        if under.is_empty():
            raise ValueError(f"label of {net} lies off its Metal1")
        d.cell.shapes(d.layer["METAL1_PIN"]).insert(under)
        d.cell.shapes(d.layer["METAL1_TEXT"]).insert(
            db.Text(net, db.Trans(db.Vector(tech.to_dbu(x), tech.to_dbu(y)))))
    for net, (x, y) in inner.items():
        d.cell.shapes(d.layer["METAL1_TEXT"]).insert(
            db.Text(net, db.Trans(db.Vector(tech.to_dbu(x), tech.to_dbu(y)))))


class JDriver(db.PCellDeclarationHelper):
    def display_text_impl(self):
        return "sg13dp_jdriver"

    def produce_impl(self):
        build(self.layout, self.cell)
