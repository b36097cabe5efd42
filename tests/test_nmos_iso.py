# ------------------------------------------------------------------------
# test_nmos_iso.py  the isolated NMOS test cell through Magic and the kit
# ------------------------------------------------------------------------
import os
import re
import sys

import pytest

from conftest import ROOT, run_signoff

sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))
import iso_case  # noqa: E402

CONFIG = "tests/cases/iso_case.toml"
NETLIST = os.path.join(ROOT, "build", "extracted", f"{iso_case.NAME}.spice")


@pytest.fixture(scope="module")
def case_gds():
    path = os.path.join(ROOT, "build", "cases", f"{iso_case.NAME}.gds")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    if os.path.exists(NETLIST):
        os.remove(NETLIST)
    return iso_case.build(path)


def test_magic_puts_the_body_on_the_isolated_pwell(case_gds):
    result = run_signoff("extract", CONFIG, iso_case.NAME, "--out", "build/cases/extract")
    assert result.returncode == 0, result.stdout + result.stderr
    bodies = {}
    for line in open(NETLIST):
        fields = line.split()
        if fields and fields[0].upper().startswith(("X", "M")) and "sg13_lv_nmos" in fields:
            bodies[fields[1]] = fields[4]
    assert bodies == {"D1": "WELL", "D2": "VSS"}


def test_tub_passes_the_kit_drc_and_lvs(case_gds):
    result = run_signoff("run", CONFIG, "--only", "drc,lvs")
    found = re.findall(r"^(PASS|FAIL)\s+(drc|lvs)\b", result.stdout, re.M)
    verdicts = {check: verdict for verdict, check in found}
    assert verdicts == {"drc": "PASS", "lvs": "PASS"}, result.stdout + result.stderr
