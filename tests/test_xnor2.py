# ------------------------------------------------------------------------
# test_xnor2.py  drawn sg13dp_xnor2_1 against the row conventions
# ------------------------------------------------------------------------
import pytest

import rowcells
from sg13dp.conventions import check

CELL = "sg13dp_xnor2_1"


@pytest.fixture(scope="module")
def xnor2_gds(tmp_path_factory):
    return rowcells.write_gds(tmp_path_factory, CELL)


def test_devices_match_the_schematic(xnor2_gds):
    assert rowcells.gate_heights(xnor2_gds, CELL) == [750] * 5 + [1010] * 5
    assert rowcells.schematic_widths(CELL) == {"sg13_lv_nmos": [750] * 5, "sg13_lv_pmos": [1010] * 5}


def test_outline_wells_and_taps(xnor2_gds):
    rowcells.check_frame(xnor2_gds, CELL, 8)


def test_pin_access_and_rail_tracks(xnor2_gds):
    assert check(xnor2_gds, CELL) == []
