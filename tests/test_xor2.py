# ------------------------------------------------------------------------
# test_xor2.py  drawn sg13dp_xor2_1 against the row conventions
# ------------------------------------------------------------------------
import rowcells
from sg13dp.conventions import check

CELL = "sg13dp_xor2_1"


def test_devices_match_the_schematic(xor2_gds):
    assert rowcells.gate_heights(xor2_gds, CELL) == [750] * 5 + [1010] * 5
    assert rowcells.schematic_widths(CELL) == {"sg13_lv_nmos": [750] * 5, "sg13_lv_pmos": [1010] * 5}


def test_outline_wells_and_taps(xor2_gds):
    rowcells.check_frame(xor2_gds, CELL, 8)


def test_pin_access_and_rail_tracks(xor2_gds):
    assert check(xor2_gds, CELL) == []
