# ------------------------------------------------------------------------
# row.py  shared frame of sg13dp row cells
# ------------------------------------------------------------------------
"""Rails, wells, implants, outline and pins common to every row cell.

A row cell places mos_stack instances, draws its own Metal1 and GatPoly
routing through RowCell, and calls finish() once.  Every Metal1 box is
recorded with its net so that the pin shapes cover the whole port net.
"""

import klayout.db as db

from sg13dp import tech
from sg13dp.pcells.mos_stack import PARAMS, stack_from_params
from sg13dp.tech import RULES

LIBRARY = "sg13dp"


def one_contact_row(w):
    """Contact margin that leaves one contact row at the far side of a finger."""
    return round(w - RULES["Cnt.c"] - RULES["Cnt.a"], 3)


def gap_above(top, lane):
    """Gate contact gap from a stack's top to a contact centred in lane."""
    return round((lane[0] + lane[1] - RULES["Cnt.a"]) / 2 - top, 3)


def gap_below(bottom, lane):
    """Gate contact gap from a stack's bottom to a contact centred in lane."""
    return round(bottom - (lane[0] + lane[1] + RULES["Cnt.a"]) / 2, 3)


class Placed:
    """A stack's geometry shifted to its place in the cell."""

    def __init__(self, stack, x, y):
        self.stack, self.x, self.y = stack, x, y

    def gate(self, i):
        """Gate i as (x0, x1) in cell coordinates."""
        x0 = self.x + self.stack.gate_x[i]
        return (x0, x0 + self.stack.l)

    def top(self):
        return self.y + self.stack.w

    def bottom(self):
        return self.y

    def shift(self, box):
        x0, y0, x1, y1 = box
        return (self.x + x0, self.y + y0, self.x + x1, self.y + y1)

    def column(self, i):
        return self.shift(self.stack.column_box(i))

    def gate_contact(self, i):
        box = self.stack.gate_contact_box(i)
        if box is None:
            return None
        x0, y0, x1, y1 = box
        return (self.x + x0, self.y + y0, self.x + x1, self.y + y1)


class RowCell:
    def __init__(self, layout, cell, sites):
        self.layout, self.cell = layout, cell
        self.width = sites * tech.SITE_W
        self.metal = []           # (net, box)
        self.layer = {name: layout.layer(*getattr(tech, name)) for name in
                      ("ACTIV", "GATPOLY", "METAL1", "METAL1_PIN", "METAL1_TEXT",
                       "PSD", "NWELL", "PR_BOUNDARY")}

    # --------------------------------------------------------------------
    # Placement and routing
    # --------------------------------------------------------------------
    def stack(self, x, y, gates=(), **params):
        """Place a mos_stack at (x, y); gates names the net of each gate."""
        values = {"l": tech.L_MIN, "contact_bottom": 0.07, "contact_top": 0.07,
                  "gate_contact_gap": 0.14, "tap": "none", "tap_gap": 0.33}
        values.update(params)
        for key in ("nets", "contacts", "strips", "contact_dx", "contact_lift", "gate_contacts",
                    "gate_contact_dx", "gate_contact_gaps", "tap_span", "tub", "ring_contacts"):
            value = values.get(key, "")
            values[key] = value if isinstance(value, str) else " ".join(str(v) for v in value)
        stack = stack_from_params(values)
        variant = self.layout.create_cell("mos_stack", LIBRARY,
                                          {k: values[k] for k in PARAMS if k in values})
        if variant is None:
            raise RuntimeError("library sg13dp with mos_stack is not registered")
        trans = db.Trans(db.Vector(tech.to_dbu(x), tech.to_dbu(y)))
        self.cell.insert(db.CellInstArray(variant.cell_index(), trans))

        placed = Placed(stack, x, y)
        for i, net in enumerate(stack.nets):
            if stack.contacts[i]:
                self.metal.append((net, placed.column(i)))
        if stack.type == "nmos_iso":
            self.metal.append((stack.well_net, placed.shift(stack.well_tap_column())))
            for box in stack.ring_metal():
                self.metal.append((stack.ring_net, placed.shift(box)))
        for i, net in enumerate(gates):
            box = placed.gate_contact(i)
            if box is not None:
                x0, y0, x1, y1 = box
                self.metal.append((net, (x0 - 0.05, y0, x1 + 0.05, y1)))
        return placed

    def to_rails(self, placed, strips):
        """Strip columns of an NMOS stack down to VSS, of a PMOS stack up to VDD."""
        for i in strips:
            x0, y0, x1, y1 = placed.column(i)
            if placed.stack.type == "pmos":
                self.m1("VDD", x0, y0, x1, tech.ROW_H)
            else:
                self.m1("VSS", x0, 0, x1, y1)

    def m1(self, net, x0, y0, x1, y1):
        box = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.metal.append((net, box))
        self._box("METAL1", *box)

    def poly(self, x0, y0, x1, y1):
        self._box("GATPOLY", min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    def _box(self, name, x0, y0, x1, y1):
        self.cell.shapes(self.layer[name]).insert(
            db.Box(tech.to_dbu(x0), tech.to_dbu(y0), tech.to_dbu(x1), tech.to_dbu(y1)))

    # --------------------------------------------------------------------
    # Frame
    # --------------------------------------------------------------------
    def finish(self, labels):
        """Rails, wells, implants, outline, pin shapes and port labels.

        labels maps each signal port to the (x, y) of its text.
        """
        w, h, half = self.width, tech.ROW_H, tech.RAIL_W / 2
        self.m1("VSS", 0, -half, w, half)
        self.m1("VDD", 0, h - half, w, h + half)
        self._box("NWELL", -tech.NWELL_EXT, tech.NWELL_Y0, w + tech.NWELL_EXT, tech.NWELL_Y1)
        self._box("PSD", -tech.PSD_EXT, tech.NWELL_Y0, w + tech.PSD_EXT, tech.PSD_Y1)
        self._box("PR_BOUNDARY", 0, 0, w, h)

        points = dict(labels)
        points["VSS"] = (w / 2, 0.0)
        points["VDD"] = (w / 2, h)
        for net, (x, y) in points.items():
            shapes = db.Region()
            for name, box in self.metal:
                if name == net:
                    shapes.insert(db.Box(*(tech.to_dbu(v) for v in box)))
            if shapes.is_empty():
                raise ValueError(f"port {net} has no Metal1")
            if not shapes.merged().interacting(db.Region(db.Box(
                    tech.to_dbu(x) - 1, tech.to_dbu(y) - 1,
                    tech.to_dbu(x) + 1, tech.to_dbu(y) + 1))).count():
                raise ValueError(f"label of {net} lies off its Metal1")
            self.cell.shapes(self.layer["METAL1_PIN"]).insert(shapes.merged())
            text = db.Text(net, db.Trans(db.Vector(tech.to_dbu(x), tech.to_dbu(y))))
            self.cell.shapes(self.layer["METAL1_TEXT"]).insert(text)

