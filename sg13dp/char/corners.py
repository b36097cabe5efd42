# ------------------------------------------------------------------------
# corners.py  specification corners and their ngspice headers
# ------------------------------------------------------------------------
import os
import tomllib
from dataclasses import dataclass

from sg13dp.char import CharError

LIMITS = "signoff/sg13dp.limits.toml"
KIT = "ihp-sg13g2"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# Trapezoidal integration, whose steps the supply charge is summed over
# as the solver integrates it, with abstol at VDD x 1e-9 as in signoff's
# own decks.  The truncation error bounds, looser than those decks' gear
# settings (trtol 0.15, chgtol 1e-16), cut a quarter of the iterations and
# kept every table value within 1 % and 0.5 fJ of a run at reltol 1e-5
# at all three corners.
TRAN_OPTIONS = "noinit klu method=trap reltol=1e-3 chgtol=3e-16 trtol=0.25"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

    @property
    def abstol(self):
        return self.vdd * 1e-9


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not os.path.isdir(os.path.join(root, KIT)):
        raise CharError(f"PDK_ROOT does not hold {KIT}")
    return os.path.join(root, KIT)


def load(path=LIMITS):
    """The corners of the specification, in file order."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise CharError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CharError(f"{path}: {error}") from None
    if data.get("kit") != KIT:
        raise CharError(f"{path} is for kit {data.get('kit')!r}, not {KIT}")
    corners = []
    for entry in data.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                  float(entry["temp"]), entry.get("res", "typ"),
                                  entry.get("cap", "typ")))
        except KeyError as error:
            raise CharError(f"{path}: corner {entry.get('name', '?')} has no {error.args[0]}") from None
    if not corners:
        raise CharError(f"{path} has no corner")
    return corners


def find(corners, name):
    for corner in corners:
        if corner.name == name:
            return corner
    raise CharError(f"no corner {name}; the specification has {', '.join(c.name for c in corners)}")


def header(corner, title):
    """Title, models, temperature and supply of a deck at one corner."""
    if corner.process not in ("tt", "ss", "ff"):
        raise CharError(f"corner {corner.name}: process {corner.process} has no diode corner")
    models = os.path.join(kit_root(), "libs.tech", "ngspice", "models")
    lines = [f"* {title} at {corner.name}",
             f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
             f".lib {models}/cornerMOShv.lib mos_{corner.process}",
             f".lib {models}/cornerRES.lib res_{corner.res}",
             f".lib {models}/cornerCAP.lib cap_{corner.cap}",
             f".lib {models}/cornerHBT.lib hbt_typ",
             f".lib {models}/cornerDIO.lib dio_{corner.process}",
             f".include {models}/sg13g2_bondpad.lib",
             ".option seed=1",
             f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


def spiceinit():
    """Start-up file of a run folder: one thread and the kit's compact models."""
    osdi = os.path.join(kit_root(), "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {os.path.join(osdi, name)}" for name in OSDI]
    return "\n".join(lines) + "\n"
