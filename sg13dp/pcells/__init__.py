# ------------------------------------------------------------------------
# __init__.py  the sg13dp PCell library
# ------------------------------------------------------------------------
import klayout.db as db

from sg13dp.pcells import fa, gp, jdriver, updn, xnor2, xor2
from sg13dp.pcells.fa import FullAdder
from sg13dp.pcells.gp import CarryCell
from sg13dp.pcells.jdriver import JDriver
from sg13dp.pcells.mos_stack import MosStack
from sg13dp.pcells.updn import StrobeGate
from sg13dp.pcells.xnor2 import Xnor2
from sg13dp.pcells.xor2 import Xor2

CELLS = {"sg13dp_xor2_1": Xor2, "sg13dp_xnor2_1": Xnor2, "sg13dp_fa_1": FullAdder,
         "sg13dp_gp_1": CarryCell, "sg13dp_updn_1": StrobeGate, "sg13dp_jdriver": JDriver}

# Generators called directly, so that an error reaches the caller; a PCell's
# produce_impl reports it only as a printed message and keeps what it drew.
BUILDERS = {"sg13dp_xor2_1": xor2.build, "sg13dp_xnor2_1": xnor2.build,
            "sg13dp_fa_1": fa.build, "sg13dp_gp_1": gp.build,
            "sg13dp_updn_1": updn.build, "sg13dp_jdriver": jdriver.build}

_library = None


class Sg13dpLibrary(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "sg13dp datapath cells"
        self.layout().register_pcell("mos_stack", MosStack())
        for name, pcell in CELLS.items():
            self.layout().register_pcell(name, pcell())
        self.register("sg13dp")


def library():
    """Register the library once per process."""
    global _library
    if _library is None:
        _library = Sg13dpLibrary()
    return _library
