# ------------------------------------------------------------------------
# test_fa.py  drawn sg13dp_fa_1 against its schematic and the row conventions
# ------------------------------------------------------------------------
import pytest

import rowcells
from sg13dp.conventions import check

CELL = "sg13dp_fa_1"


@pytest.fixture(scope="module")
def fa_gds(tmp_path_factory):
    return rowcells.write_gds(tmp_path_factory, CELL)


def test_devices_match_the_schematic(fa_gds):
    assert rowcells.gate_heights(fa_gds, CELL) == sorted(d[4] for d in rowcells.devices(CELL))
    assert rowcells.schematic_widths(CELL) == {
        "sg13_lv_nmos": sorted([550] * 7 + [300] * 7),
        "sg13_lv_pmos": sorted([700] * 5 + [300] * 7 + [1000] * 2)}


def test_ci_devices_sit_at_the_outputs():
    stacked = [d for d in rowcells.devices(CELL) if d[2] == "CI" and d[3] not in ("VDD", "VSS")]
    assert len(stacked) == 4
    assert all(d[1] in ("cob", "sb") for d in stacked)


def test_outline_wells_and_taps(fa_gds):
    rowcells.check_frame(fa_gds, CELL, 18)


def test_pin_access_and_rail_tracks(fa_gds):
    assert check(fa_gds, CELL) == []
