# ------------------------------------------------------------------------
# rppd.py  unsalicided P+ poly resistor, the driver's only non-MOS device
# ------------------------------------------------------------------------
"""An rppd resistor drawn from the layout rules' device recognition.

The body is GatPoly under SalBlock and PolyRes, w wide and l long along y,
with a head of one contact at each end.  SalBlock stops Rppd.c from each
head's contact and passes the body's sides by Sal.c; pSD and EXTBlock are
one box around the GatPoly, Rppd.b and Rppd.d past it.  The kit's model
takes l as the SalBlock length, so that is the l given here.
"""

from dataclasses import dataclass

import klayout.db as db

from sg13dp import tech
from sg13dp.tech import RULES

CONTACT = RULES["Cnt.a"]
HEAD = RULES["Cnt.d"] + CONTACT                 # GatPoly from its end to the contact's far edge
PAD = (0.26, 0.37)                              # Metal1 over a head contact, M1.c1 and M1.d
MARGIN = max(RULES["Rppd.b"], RULES["Rppd.d"])  # pSD and EXTBlock past the GatPoly


class ResistorError(ValueError):
    """A resistor that cannot be drawn legally."""


@dataclass(frozen=True)
class Rppd:
    w: float = 0.5
    l: float = 3.66

    def __post_init__(self):
        if self.w < RULES["Rppd.a"] - 1e-9:
            raise ResistorError(f"w = {self.w} um is under Rppd.a ({RULES['Rppd.a']} um)")
        if self.l < RULES["Rppd.e"] - 1e-9:
            raise ResistorError(f"l = {self.l} um is under Rppd.e ({RULES['Rppd.e']} um)")
        for name in ("w", "l"):
            if not tech.on_grid(getattr(self, name)):
                raise ResistorError(f"{name} = {getattr(self, name)} um is off the {tech.GRID} um grid")

    # every box is relative to the lower left corner of the GatPoly
    @property
    def length(self):
        """GatPoly length along y."""
        return 2 * (HEAD + RULES["Rppd.c"]) + self.l

    def contact(self, end):
        """Contact box of head 0 (bottom) or 1 (top)."""
        x0 = (self.w - CONTACT) / 2
        y0 = RULES["Cnt.d"] if end == 0 else self.length - HEAD
        return (x0, y0, x0 + CONTACT, y0 + CONTACT)

    def pad(self, end):
        """Metal1 pad over a head's contact."""
        x0, y0, x1, y1 = self.contact(end)
        cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
        return (cx - PAD[0] / 2, cy - PAD[1] / 2, cx + PAD[0] / 2, cy + PAD[1] / 2)

    def body(self):
        y0 = HEAD + RULES["Rppd.c"]
        return (0.0, y0, self.w, y0 + self.l)

    def salblock(self):
        x0, y0, x1, y1 = self.body()
        return (x0 - RULES["Sal.c"], y0, x1 + RULES["Sal.c"], y1)

    def implant(self):
        """pSD and EXTBlock box."""
        return (-MARGIN, -MARGIN, self.w + MARGIN, self.length + MARGIN)

    def outline(self):
        """Everything the resistor draws, for spacing to its neighbours."""
        x0, y0, x1, y1 = self.implant()
        return (min(x0, self.salblock()[0]), y0, max(x1, self.salblock()[2]), y1)


def draw(cell, resistor, x, y):
    """Draws the resistor with its GatPoly's lower left corner at (x, y).

    Returns the Metal1 pads of its two heads, bottom first.
    """
    layout = cell.layout()

    def box(spec, b):
        cell.shapes(layout.layer(*spec)).insert(
            db.Box(*(tech.to_dbu(v) for v in (b[0] + x, b[1] + y, b[2] + x, b[3] + y))))

    box(tech.GATPOLY, (0.0, 0.0, resistor.w, resistor.length))
    box(tech.SALBLOCK, resistor.salblock())
    box(tech.POLYRES, resistor.body())
    box(tech.PSD, resistor.implant())
    box(tech.EXTBLOCK, resistor.implant())
    pads = []
    for end in (0, 1):
        box(tech.CONT, resistor.contact(end))
        box(tech.METAL1, resistor.pad(end))
        p = resistor.pad(end)
        pads.append((p[0] + x, p[1] + y, p[2] + x, p[3] + y))
    return pads
