# ------------------------------------------------------------------------
# mos_stack.py  primitive MOS stack, the only device generator
# ------------------------------------------------------------------------
"""One MOS stack with straight vertical gates and shared strips.

The stack origin is the lower left corner of its Activ.  Strip i lies left
of gate i, so a stack of nf gates has nf + 1 strips, each carrying one net.
KLayout turns an exception in produce_impl into an empty cell and a printed
message, so callers build a Stack first, which raises StackError.
"""

import math

import klayout.db as db

from sg13dp import tech
from sg13dp.tech import RULES

TYPES = ("nmos", "pmos", "nmos_iso")
TAPS = ("none", "bottom", "top")
GATE_CONTACTS = ("none", "above", "below")
WELL_TAPS = ("left", "right")
SIDES = ("bottom", "top", "left", "right")

# least gap between the device Activ and its tap Activ: an nmos tap's pSD
# (pSD.c1 past its Activ) keeps pSD.j from the gates, and a pmos stack's
# pSD (pSD.i past the gates) keeps pSD.d1 from the N+ tap
TAP_GAP = max(RULES["pSD.c1"] + RULES["pSD.j"], RULES["pSD.i"] + RULES["pSD.d1"])

# isolated tub of nmos_iso: P+ well tap strip, N+ ring tap in the NWell ring
WELL_TAP_W = RULES["Cnt.a"] + 2 * RULES["Cnt.c"]
WELL_TAP_GAP = max(RULES["Act.b"], RULES["pSD.c1"] + RULES["pSD.d"])
# least tap height whose pSD, Cnt.c past the Activ, reaches pSD.k's area
WELL_TAP_MIN_H = math.ceil(round((RULES["pSD.k"] / (WELL_TAP_W + 2 * RULES["pSD.c1"])
                                  - 2 * RULES["pSD.c1"]) / tech.GRID, 6)) * tech.GRID
RING_TAP_W = WELL_TAP_W
RING_OUT = 0.40                 # NWell past nBuLay, as the kit's isolbox
# side contacts start Cnt.b clear of the corner contacts of the top and bottom
CORNER = RULES["Cnt.b"] - 2 * RULES["Cnt.c"]


class StackError(ValueError):
    """A parameter set that cannot be drawn legally."""


def _grid(value):
    return round(value / tech.GRID) * tech.GRID


def _list(value, count, default, name):
    if value is None or value == [] or value == "":
        return [default] * count
    if isinstance(value, str):
        value = value.split()
    value = list(value)
    if len(value) != count:
        raise StackError(f"{name} needs {count} entries, got {len(value)}")
    return value


def _grow(box, d):
    x0, y0, x1, y1 = box
    return (round(x0 - d, 4), round(y0 - d, 4), round(x1 + d, 4), round(y1 + d, 4))


def _contact_run(low, high):
    """Contact origins along a strip from low to high, Cnt.c inside each end."""
    size, pitch = RULES["Cnt.a"], RULES["Cnt.a"] + RULES["Cnt.b"]
    low, high = low + RULES["Cnt.c"], high - RULES["Cnt.c"]
    count = int(math.floor((high - low - size) / pitch + 1e-9)) + 1
    used = size + (count - 1) * pitch
    start = _grid(low + (high - low - used) / 2)
    return [round(start + k * pitch, 4) for k in range(count)]


def _number(text, name):
    try:
        return float(text)
    except (TypeError, ValueError):
        raise StackError(f"{name} entry {text!r} is not a number") from None


class Stack:
    """Checked parameters and derived positions of one stack, in um."""

    def __init__(self, type="nmos", w=0.5, l=tech.L_MIN, nf=1, nets=None,
                 contacts=None, strips=None, contact_dx=None,
                 contact_margin=(RULES["Cnt.c"], RULES["Cnt.c"]), contact_lift=None,
                 gate_contacts=None, gate_contact_gap=RULES["Cnt.e"],
                 gate_contact_dx=None, tap="none", tap_gap=0.33,
                 tap_span=None, gate_contact_gaps=None, ring_net="", well_net="",
                 tub=None, well_tap="left", ring_out=RING_OUT, ring_contacts=None):
        if type not in TYPES:
            raise StackError(f"type {type!r} is not one of {', '.join(TYPES)}")
        if tap not in TAPS:
            raise StackError(f"tap {tap!r} is not one of {', '.join(TAPS)}")
        if isinstance(nf, float) and not nf.is_integer():
            raise StackError(f"nf {nf} is not a whole number")
        nf = int(nf)
        if nf < 1:
            raise StackError(f"nf {nf}: a stack needs at least one finger")
        if w < RULES["Act.a"] - 1e-9:
            raise StackError(f"finger width {w} um is under Act.a ({RULES['Act.a']} um)")
        if not tech.on_grid(w):
            raise StackError(f"finger width {w} um is off the {tech.GRID} um grid")
        if l < tech.L_MIN - 1e-9:
            raise StackError(f"gate length {l} um is under Gat.a ({tech.L_MIN} um)")
        if not tech.on_grid(l):
            raise StackError(f"gate length {l} um is off the {tech.GRID} um grid")

        self.type, self.w, self.l, self.nf, self.tap = type, w, l, nf, tap
        self.nets = [str(n) for n in _list(nets, nf + 1, "", "nets")]
        flags = _list(contacts, nf + 1, "1", "contacts")
        self.contacts = [str(f).lower() in ("1", "true", "yes") for f in flags]

        # strip widths, gate edge to gate edge or gate edge to Activ edge
        self.strips = []
        for i, width in enumerate(_list(strips, nf + 1, "", "strips")):
            end = i in (0, nf)
            least = (tech.END_CONTACTED if end else tech.STRIP_CONTACTED) \
                if self.contacts[i] else (tech.END_PLAIN if end else tech.STRIP_PLAIN)
            width = least if width in ("", None) else _number(width, "strips")
            if width < least - 1e-9:
                raise StackError(f"strip {i} is {width} um wide, under the {least:.2f} um it needs")
            if not tech.on_grid(width):
                raise StackError(f"strip {i} width {width} um is off the grid")
            self.strips.append(width)
        self.contact_dx = [_number(d, "contact_dx") for d in
                           _list(contact_dx, nf + 1, 0.0, "contact_dx")]

        self.contact_margin = tuple(contact_margin)
        if min(self.contact_margin) < RULES["Cnt.c"] - 1e-9:
            raise StackError(f"contact margin under Cnt.c ({RULES['Cnt.c']} um)")
        span = w - sum(self.contact_margin)
        if any(self.contacts) and span < RULES["Cnt.a"] - 1e-9:
            raise StackError(f"finger width {w} um leaves no room for a contact")
        self.contact_lift = [_number(d, "contact_lift") for d in
                             _list(contact_lift, nf + 1, 0.0, "contact_lift")]
        for i, lift in enumerate(self.contact_lift):
            if lift < -1e-9 or not tech.on_grid(lift):
                raise StackError(f"contact lift {lift} um of strip {i} is negative or off the grid")
            if self.contacts[i] and span - lift < RULES["Cnt.a"] - 1e-9:
                raise StackError(f"contact lift {lift} um leaves strip {i} no room for a contact")

        self.gate_contacts = [str(g) for g in _list(gate_contacts, nf, "none", "gate_contacts")]
        for g in self.gate_contacts:
            if g not in GATE_CONTACTS:
                raise StackError(f"gate contact {g!r} is not one of {', '.join(GATE_CONTACTS)}")
        if gate_contact_gap < RULES["Cnt.e"] - 1e-9:
            raise StackError(f"gate contact gap under Cnt.e ({RULES['Cnt.e']} um)")
        self.gate_contact_gap = gate_contact_gap
        self.gate_contact_gaps = [_number(g, "gate_contact_gaps") for g in
                                  _list(gate_contact_gaps, nf, gate_contact_gap, "gate_contact_gaps")]
        if min(self.gate_contact_gaps) < RULES["Cnt.e"] - 1e-9:
            raise StackError(f"gate contact gap under Cnt.e ({RULES['Cnt.e']} um)")
        self.gate_contact_dx = [_number(d, "gate_contact_dx") for d in
                                _list(gate_contact_dx, nf, 0.0, "gate_contact_dx")]
        self.tap_gap = tap_gap
        self.tap_span = tuple(tap_span) if tap_span else None
        if tap != "none" and tap_gap < TAP_GAP - 1e-9:
            raise StackError(f"tap gap {tap_gap} um is under {TAP_GAP} um "
                             "(pSD.j for nmos, pSD.i + pSD.d1 for pmos)")
        self._place()
        for i in range(nf + 1):
            if self.contacts[i]:
                self.contact_x(i)
        self._check_gate_pads()
        if type == "nmos_iso":
            self._check_tub(ring_net, well_net, tub, well_tap, ring_out, ring_contacts)

    # --------------------------------------------------------------------
    # Isolated tub
    # --------------------------------------------------------------------
    def _check_tub(self, ring_net, well_net, tub, well_tap, ring_out, ring_contacts):
        self.ring_net, self.well_net = str(ring_net or ""), str(well_net or "")
        if not self.ring_net or not self.well_net:
            raise StackError("nmos_iso needs a ring net and a well net")
        if self.ring_net == self.well_net:
            raise StackError(f"ring and well are both {self.ring_net!r}; they must be separate nets")
        if self.tap != "none":
            raise StackError("nmos_iso draws its own well tap; tap must be none")
        if well_tap not in WELL_TAPS:
            raise StackError(f"well tap {well_tap!r} is not one of {', '.join(WELL_TAPS)}")
        self.well_tap = well_tap
        if ring_out < -1e-9 or not tech.on_grid(ring_out):
            raise StackError(f"ring_out {ring_out} um is negative or off the grid")
        self.ring_out = ring_out
        if ring_contacts in (None, "", []):
            self.ring_contacts = list(SIDES)
        else:
            self.ring_contacts = ring_contacts.split() if isinstance(ring_contacts, str) \
                else list(ring_contacts)
        for side in self.ring_contacts:
            if side not in SIDES:
                raise StackError(f"ring contact side {side!r} is not one of {', '.join(SIDES)}")

        reach = WELL_TAP_W + WELL_TAP_GAP
        if tub in (None, "", []):
            x0 = -reach if well_tap == "left" else 0.0
            x1 = self.length + (reach if well_tap == "right" else 0.0)
            tub = (x0, 0.0, x1, max(self.w, WELL_TAP_MIN_H))
        if isinstance(tub, str):
            tub = tub.split()
        tub = [_number(v, "tub") for v in tub]
        if len(tub) != 4:
            raise StackError(f"tub needs four numbers x0 y0 x1 y1, got {len(tub)}")
        if any(not tech.on_grid(v) for v in tub):
            raise StackError("tub corner off the grid")
        x0, y0, x1, y1 = tub
        if x0 > -reach + 1e-9 and well_tap == "left" or \
           x1 < self.length + reach - 1e-9 and well_tap == "right":
            raise StackError(f"tub leaves the well tap under {reach:.2f} um from the stack "
                             "(Act.b, pSD.d)")
        if x0 > 1e-9 or x1 < self.length - 1e-9 or y0 > 1e-9 or y1 < self.w - 1e-9:
            raise StackError("tub does not hold the stack's Activ")
        if y1 - y0 < WELL_TAP_MIN_H - 1e-9:
            raise StackError(f"tub is {y1 - y0:.3f} um tall, under the {WELL_TAP_MIN_H} um "
                             "a well tap needs (pSD.k)")
        self.tub = (x0, y0, x1, y1)

        # gate ends and pads keep Gat.d from the ring tap
        ring = self.ring_tap_inner()
        for i in range(self.nf):
            pad = self.gate_pad(i)
            low = min(-RULES["Gat.c"], pad[1] if pad else 0.0)
            high = max(self.w + RULES["Gat.c"], pad[3] if pad else 0.0)
            if low < ring[1] + RULES["Gat.d"] - 1e-9 or high > ring[3] - RULES["Gat.d"] + 1e-9:
                raise StackError(f"GatPoly of gate {i} lies under Gat.d ({RULES['Gat.d']} um) "
                                 "from the ring tap")

    def well_tap_box(self):
        x0, y0, x1, y1 = self.tub
        if self.well_tap == "left":
            return (x0, y0, x0 + WELL_TAP_W, y1)
        return (x1 - WELL_TAP_W, y0, x1, y1)

    def well_tap_column(self):
        """Metal1 over the well tap, its full height to keep M1.d on one contact."""
        x0, y0, x1, y1 = self.well_tap_box()
        return (x0 + RULES["Cnt.c"], y0, x1 - RULES["Cnt.c"], y1)

    def hole(self):
        """The NWell ring's opening, the isolated PWell."""
        return _grow(self.tub, RULES["nmosi.c"])

    def nbulay(self):
        return _grow(self.tub, RULES["nmosi.b"])

    def nwell_outer(self):
        return _grow(self.nbulay(), self.ring_out)

    def ring_tap_inner(self):
        """Inner edge of the N+ ring tap, NW.e inside the hole's edge."""
        return _grow(self.hole(), RULES["NW.e"])

    def ring_tap_outer(self):
        return _grow(self.ring_tap_inner(), RING_TAP_W)

    def ring_metal(self):
        """Metal1 over the ring tap on each contacted side."""
        ox0, oy0, ox1, oy1 = self.ring_tap_outer()
        ix0, iy0, ix1, iy1 = self.ring_tap_inner()
        boxes = {"bottom": (ox0, oy0, ox1, iy0), "top": (ox0, iy1, ox1, oy1),
                 "left": (ox0, oy0, ix0, oy1), "right": (ix1, oy0, ox1, oy1)}
        return [boxes[side] for side in self.ring_contacts]

    def _check_gate_pads(self):
        space = RULES["Gat.b"]
        for i in range(self.nf):
            pad = self.gate_pad(i)
            if pad is None:
                continue
            for j in (i - 1, i + 1):
                if not 0 <= j < self.nf:
                    continue
                other = self.gate_pad(j) if self.gate_contacts[j] == self.gate_contacts[i] else None
                # a pad at another height meets only the neighbouring gate
                if other and (other[1] - pad[3] >= space - 1e-9 or pad[1] - other[3] >= space - 1e-9):
                    other = None
                left, right = (other[0], other[2]) if other else (self.gate_x[j], self.gate_x[j] + self.l)
                gap = left - pad[2] if j > i else pad[0] - right
                if gap < space - 1e-9:
                    raise StackError(f"contact pad of gate {i} lies {gap:.3f} um from gate {j}, "
                                     f"under Gat.b ({space} um)")

    # --------------------------------------------------------------------
    # Positions
    # --------------------------------------------------------------------
    def _place(self):
        x = 0.0
        self.gate_x = []        # gate left edges
        self.strip_x = []       # strip (left, right)
        for i in range(self.nf + 1):
            self.strip_x.append((x, x + self.strips[i]))
            x += self.strips[i]
            if i < self.nf:
                self.gate_x.append(x)
                x += self.l
        self.length = x

    def gate_center(self, i):
        return self.gate_x[i] + self.l / 2

    def contact_x(self, i):
        """Left edge of strip i's contact column."""
        left, right = self.strip_x[i]
        half = RULES["Cnt.a"] / 2
        if i == 0 and self.nf > 0:
            centre = self.gate_x[0] - RULES["Cnt.f"] - half
        elif i == self.nf:
            centre = self.gate_x[-1] + self.l + RULES["Cnt.f"] + half
        else:
            centre = (left + right) / 2
        x0 = _grid(centre - half + self.contact_dx[i])
        if x0 < left + (RULES["Cnt.c"] if i == 0 else RULES["Cnt.f"]) - 1e-9 or \
           x0 + RULES["Cnt.a"] > right - (RULES["Cnt.c"] if i == self.nf else RULES["Cnt.f"]) + 1e-9:
            raise StackError(f"contact of strip {i} does not fit its strip")
        return x0

    def contact_y(self, i=None):
        """Bottom edges of the contacts in strip i's column, or in an unlifted one."""
        bottom, top = self.contact_margin[0], self.w - self.contact_margin[1]
        if i is not None:
            bottom += self.contact_lift[i]
        size, pitch = RULES["Cnt.a"], RULES["Cnt.a"] + RULES["Cnt.b"]
        count = int(math.floor((top - bottom - size) / pitch + 1e-9)) + 1
        used = size + (count - 1) * pitch
        start = _grid(bottom + (top - bottom - used) / 2)
        return [start + k * pitch for k in range(count)]

    def column_box(self, i):
        """Metal1 over strip i's contacts, (x0, y0, x1, y1)."""
        x0 = self.contact_x(i)
        ys = self.contact_y(i)
        cap = RULES["M1.c1"]
        return (x0, ys[0] - cap, x0 + RULES["Cnt.a"], ys[-1] + RULES["Cnt.a"] + cap)

    def gate_contact_box(self, i):
        """Contact on gate i, (x0, y0, x1, y1), or None."""
        side = self.gate_contacts[i]
        if side == "none":
            return None
        size = RULES["Cnt.a"]
        x0 = _grid(self.gate_center(i) - size / 2 + self.gate_contact_dx[i])
        gap = self.gate_contact_gaps[i]
        y0 = self.w + gap if side == "above" else -gap - size
        return (x0, y0, x0 + size, y0 + size)

    def gate_pad(self, i):
        """GatPoly pad around gate i's contact, joined to the gate, or None."""
        box = self.gate_contact_box(i)
        if box is None:
            return None
        x0, y0, x1, y1 = box
        enc = RULES["Cnt.d"]
        return (min(x0 - enc, self.gate_x[i]), y0 - enc,
                max(x1 + enc, self.gate_x[i] + self.l), y1 + enc)


# ========================================================================
# Drawing
# ========================================================================
def _box(cell, layer, x0, y0, x1, y1):
    cell.shapes(layer).insert(db.Box(tech.to_dbu(x0), tech.to_dbu(y0),
                                     tech.to_dbu(x1), tech.to_dbu(y1)))


def draw(layout, cell, stack):
    """Draw one stack into cell with its Activ origin at (0, 0)."""
    layer = {name: layout.layer(*getattr(tech, name)) for name in
             ("ACTIV", "GATPOLY", "CONT", "METAL1", "PSD", "NWELL", "NBULAY")}
    s = stack
    _box(cell, layer["ACTIV"], 0, 0, s.length, s.w)

    cap = RULES["Gat.c"]
    for i in range(s.nf):
        _box(cell, layer["GATPOLY"], s.gate_x[i], -cap, s.gate_x[i] + s.l, s.w + cap)

    # source and drain contacts
    for i in range(s.nf + 1):
        if not s.contacts[i]:
            continue
        x0 = s.contact_x(i)
        for y0 in s.contact_y(i):
            _box(cell, layer["CONT"], x0, y0, x0 + RULES["Cnt.a"], y0 + RULES["Cnt.a"])
        _box(cell, layer["METAL1"], *s.column_box(i))

    # gate contacts with their poly pads
    cnt_cap = RULES["M1.c1"]
    for i in range(s.nf):
        box = s.gate_contact_box(i)
        if box is None:
            continue
        x0, y0, x1, y1 = box
        _box(cell, layer["CONT"], x0, y0, x1, y1)
        pad = s.gate_pad(i)
        _box(cell, layer["GATPOLY"], *pad)
        if s.gate_contacts[i] == "above":
            _box(cell, layer["GATPOLY"], s.gate_x[i], s.w, s.gate_x[i] + s.l, pad[3])
        else:
            _box(cell, layer["GATPOLY"], s.gate_x[i], pad[1], s.gate_x[i] + s.l, 0)
        _box(cell, layer["METAL1"], x0 - cnt_cap, y0, x1 + cnt_cap, y1)

    # implants and wells
    if s.type == "pmos":
        _box(cell, layer["PSD"], -RULES["pSD.c"], -RULES["pSD.i"],
             s.length + RULES["pSD.c"], s.w + RULES["pSD.i"])
        _box(cell, layer["NWELL"], -RULES["NW.c"], -RULES["NW.c"],
             s.length + RULES["NW.c"], s.w + RULES["NW.c"])

    if s.tap != "none":
        _draw_tap(layout, cell, s, layer)
    if s.type == "nmos_iso":
        _draw_tub(cell, s, layer)


def _region(*boxes):
    region = db.Region()
    for x0, y0, x1, y1 in boxes:
        region.insert(db.Box(tech.to_dbu(x0), tech.to_dbu(y0), tech.to_dbu(x1), tech.to_dbu(y1)))
    return region


def _draw_tub(cell, s, layer):
    size = RULES["Cnt.a"]

    # P+ tap of the isolated PWell
    tap = s.well_tap_box()
    _box(cell, layer["ACTIV"], *tap)
    enc = RULES["pSD.c1"]
    _box(cell, layer["PSD"], tap[0] - enc, tap[1] - enc, tap[2] + enc, tap[3] + enc)
    x0 = tap[0] + RULES["Cnt.c"]
    for y0 in _contact_run(tap[1], tap[3]):
        _box(cell, layer["CONT"], x0, y0, x0 + size, y0 + size)
    _box(cell, layer["METAL1"], *s.well_tap_column())

    # nBuLay, and the NWell ring around the hole
    _box(cell, layer["NBULAY"], *s.nbulay())
    cell.shapes(layer["NWELL"]).insert(_region(s.nwell_outer()) - _region(s.hole()))

    # N+ ring tap, contacted on the chosen sides
    cell.shapes(layer["ACTIV"]).insert(_region(s.ring_tap_outer()) - _region(s.ring_tap_inner()))
    ox0, oy0, ox1, oy1 = s.ring_tap_outer()
    ix0, iy0, ix1, iy1 = s.ring_tap_inner()
    runs = {"bottom": [(x, oy0 + RULES["Cnt.c"]) for x in _contact_run(ox0, ox1)],
            "top": [(x, iy1 + RULES["Cnt.c"]) for x in _contact_run(ox0, ox1)],
            "left": [(ox0 + RULES["Cnt.c"], y) for y in _contact_run(iy0 + CORNER, iy1 - CORNER)],
            "right": [(ix1 + RULES["Cnt.c"], y) for y in _contact_run(iy0 + CORNER, iy1 - CORNER)]}
    for side in s.ring_contacts:
        for x, y in runs[side]:
            _box(cell, layer["CONT"], x, y, x + size, y + size)
        _box(cell, layer["METAL1"], *dict(zip(s.ring_contacts, s.ring_metal()))[side])


def _draw_tap(layout, cell, s, layer):
    x0, x1 = s.tap_span if s.tap_span else (0.0, s.length)
    h = tech.TAP_H
    y0 = -s.tap_gap - h if s.tap == "bottom" else s.w + s.tap_gap
    _box(cell, layer["ACTIV"], x0, y0, x1, y0 + h)
    size = RULES["Cnt.a"]
    yc = y0 + (h - size) / 2
    # one contact per site from the span's left end, as abutting cells repeat it
    cx = x0 + tech.SITE_W / 2
    while cx + size / 2 <= x1 - RULES["Cnt.c"] + 1e-9:
        _box(cell, layer["CONT"], cx - size / 2, yc, cx + size / 2, yc + size)
        cx += tech.SITE_W
    # substrate tap is P+ in PWell, well tap N+ in NWell
    if s.type == "nmos":
        enc = RULES["pSD.c1"]
        _box(cell, layer["PSD"], x0 - tech.PSD_EXT, y0 - enc, x1 + tech.PSD_EXT, y0 + h + enc)
    else:
        enc = RULES["NW.e"]
        _box(cell, layer["NWELL"], x0 - enc, y0 - enc, x1 + enc, y0 + h + enc)


# ========================================================================
# PCell
# ========================================================================
class MosStack(db.PCellDeclarationHelper):
    """PCell wrapper of Stack; list parameters are space-separated strings."""

    def __init__(self):
        super().__init__()
        self.param("type", self.TypeString, "Type", default="nmos",
                   choices=[(t, t) for t in TYPES])
        self.param("w", self.TypeDouble, "Finger width (um)", default=0.5)
        self.param("l", self.TypeDouble, "Gate length (um)", default=tech.L_MIN)
        self.param("nf", self.TypeInt, "Fingers", default=1)
        self.param("nets", self.TypeString, "Strip nets", default="")
        self.param("contacts", self.TypeString, "Contacted strips (1/0)", default="")
        self.param("strips", self.TypeString, "Strip widths (um)", default="")
        self.param("contact_dx", self.TypeString, "Contact shifts (um)", default="")
        self.param("contact_bottom", self.TypeDouble, "Contact margin, bottom", default=RULES["Cnt.c"])
        self.param("contact_top", self.TypeDouble, "Contact margin, top", default=RULES["Cnt.c"])
        self.param("contact_lift", self.TypeString, "Contact lifts (um)", default="")
        self.param("gate_contacts", self.TypeString, "Gate contacts", default="")
        self.param("gate_contact_gap", self.TypeDouble, "Gate contact gap", default=RULES["Cnt.e"])
        self.param("gate_contact_dx", self.TypeString, "Gate contact shifts", default="")
        self.param("gate_contact_gaps", self.TypeString, "Gate contact gaps, one per gate",
                   default="")
        self.param("tap", self.TypeString, "Tap", default="none",
                   choices=[(t, t) for t in TAPS])
        self.param("tap_gap", self.TypeDouble, "Tap gap", default=0.33)
        self.param("tap_span", self.TypeString, "Tap span x0 x1", default="")
        self.param("ring_net", self.TypeString, "Ring net (nmos_iso)", default="")
        self.param("well_net", self.TypeString, "Isolated PWell net (nmos_iso)", default="")
        self.param("tub", self.TypeString, "Tub device area x0 y0 x1 y1 (nmos_iso)", default="")
        self.param("well_tap", self.TypeString, "Well tap side (nmos_iso)", default="left",
                   choices=[(t, t) for t in WELL_TAPS])
        self.param("ring_out", self.TypeDouble, "NWell past nBuLay (nmos_iso)", default=RING_OUT)
        self.param("ring_contacts", self.TypeString, "Contacted ring sides (nmos_iso)", default="")

    def display_text_impl(self):
        return f"mos_stack {self.type} nf={self.nf} w={self.w}"

    def stack(self):
        return stack_from_params({name: getattr(self, name) for name in PARAMS})

    def produce_impl(self):
        draw(self.layout, self.cell, self.stack())


PARAMS = ("type", "w", "l", "nf", "nets", "contacts", "strips", "contact_dx",
          "contact_bottom", "contact_top", "contact_lift", "gate_contacts", "gate_contact_gap",
          "gate_contact_dx", "tap", "tap_gap", "tap_span", "gate_contact_gaps",
          "ring_net", "well_net", "tub", "well_tap", "ring_out", "ring_contacts")


def stack_from_params(p):
    """Stack from the PCell's string-valued parameters."""
    span = p.get("tap_span") or ""
    return Stack(type=p["type"], w=p["w"], l=p["l"], nf=p["nf"],
                 nets=p.get("nets") or None, contacts=p.get("contacts") or None,
                 strips=p.get("strips") or None, contact_dx=p.get("contact_dx") or None,
                 contact_margin=(p.get("contact_bottom", RULES["Cnt.c"]),
                                 p.get("contact_top", RULES["Cnt.c"])),
                 contact_lift=p.get("contact_lift") or None,
                 gate_contacts=p.get("gate_contacts") or None,
                 gate_contact_gap=p.get("gate_contact_gap", RULES["Cnt.e"]),
                 gate_contact_dx=p.get("gate_contact_dx") or None,
                 gate_contact_gaps=p.get("gate_contact_gaps") or None,
                 tap=p.get("tap", "none"), tap_gap=p.get("tap_gap", 0.33),
                 tap_span=[_number(v, "tap_span") for v in span.split()] or None,
                 ring_net=p.get("ring_net", ""), well_net=p.get("well_net", ""),
                 tub=p.get("tub") or None, well_tap=p.get("well_tap", "left"),
                 ring_out=p.get("ring_out", RING_OUT), ring_contacts=p.get("ring_contacts") or None)
