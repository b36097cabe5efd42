# ------------------------------------------------------------------------
# test_gp.py  drawn sg13dp_gp_1 against its schematic and the row conventions
# ------------------------------------------------------------------------
import pytest

import rowcells
from sg13dp.conventions import check

CELL = "sg13dp_gp_1"


@pytest.fixture(scope="module")
def gp_gds(tmp_path_factory):
    return rowcells.write_gds(tmp_path_factory, CELL)


def test_devices_match_the_schematic(gp_gds):
    assert rowcells.gate_heights(gp_gds, CELL) == sorted(d[4] for d in rowcells.devices(CELL))
    assert rowcells.schematic_widths(CELL) == {
        "sg13_lv_nmos": sorted([400, 400, 500, 740, 600]),
        "sg13_lv_pmos": sorted([1000, 1000, 700, 500, 900])}


def test_ci_devices_sit_at_the_output():
    ci = [d for d in rowcells.devices(CELL) if d[2] == "CI"]
    assert sorted(d[0] for d in ci) == ["sg13_lv_nmos", "sg13_lv_pmos"]
    assert all(d[1] == "con" and d[3] not in ("VDD", "VSS") for d in ci)


def test_outline_wells_and_taps(gp_gds):
    rowcells.check_frame(gp_gds, CELL, 8)


def test_pin_access_and_rail_tracks(gp_gds):
    assert check(gp_gds, CELL) == []
