# ------------------------------------------------------------------------
# test_updn.py  drawn sg13dp_updn_1 against its schematic and the row conventions
# ------------------------------------------------------------------------
import os

import pytest

import rowcells
from sg13dp.conventions import check

CELL = "sg13dp_updn_1"


@pytest.fixture(scope="module")
def updn_gds(tmp_path_factory):
    return rowcells.write_gds(tmp_path_factory, CELL)


def test_devices_match_the_schematic(updn_gds):
    assert rowcells.gate_heights(updn_gds, CELL) == rowcells.fingers(CELL)
    assert rowcells.schematic_widths(CELL) == {
        "sg13_lv_nmos": [610, 610, 1000, 1000, 1500],
        "sg13_lv_pmos": [630, 630, 1000, 1000, 1000, 1000, 1250]}


def test_en_and_enb_devices_sit_at_the_outputs():
    stacked = [d for d in rowcells.devices(CELL)
               if d[2] in ("EN", "enb") and d[3] not in ("VDD", "VSS")]
    assert len(stacked) == 3
    assert {(d[2], d[1]) for d in stacked} == {("EN", "DN"), ("enb", "UP")}


def test_ports_and_inner_net():
    text = open(os.path.join(rowcells.ROOT, "cells", f"{CELL}.spice")).read()
    assert f".subckt {CELL} SB EN UP DN VDD VSS" in text
    assert any(d[1] == "enb" for d in rowcells.devices(CELL))


def test_outline_wells_and_taps(updn_gds):
    rowcells.check_frame(updn_gds, CELL, 13)


def test_pin_access_and_rail_tracks(updn_gds):
    assert check(updn_gds, CELL) == []
