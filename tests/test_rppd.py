# ------------------------------------------------------------------------
# test_rppd.py  the rppd test cell through Magic and the kit, alone
# ------------------------------------------------------------------------
import os
import re
import sys

import pytest

from conftest import ROOT, run_signoff
from sg13dp.pcells import rppd

sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))
import rppd_case  # noqa: E402

CONFIG = "tests/cases/rppd_case.toml"
NETLIST = os.path.join(ROOT, "build", "extracted", f"{rppd_case.NAME}.spice")


@pytest.fixture(scope="module")
def case_gds():
    path = os.path.join(ROOT, "build", "cases", f"{rppd_case.NAME}.gds")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    if os.path.exists(NETLIST):
        os.remove(NETLIST)
    return rppd_case.build(path)


def test_magic_extracts_one_rppd_at_the_drawn_size(case_gds):
    result = run_signoff("extract", CONFIG, rppd_case.NAME, "--out", "build/cases/extract")
    assert result.returncode == 0, result.stdout + result.stderr
    found = [line.split() for line in open(NETLIST) if line[:1] in "XR" and "rppd" in line]
    assert len(found) == 1
    words = found[0]
    keys = dict(word.split("=") for word in words if "=" in word)
    assert sorted(words[1:3]) == ["A", "B"] and words[3] == "VSS" and words[4] == "rppd"
    assert (keys["w"], keys["l"]) == ("0.5u", "3.66u")


def test_resistor_passes_the_kit_drc_and_lvs(case_gds):
    result = run_signoff("run", CONFIG, "--only", "drc,lvs")
    found = re.findall(r"^(PASS|FAIL)\s+(drc|lvs)\b", result.stdout, re.M)
    assert dict((check, verdict) for verdict, check in found) == {"drc": "PASS", "lvs": "PASS"}, \
        result.stdout + result.stderr


@pytest.mark.parametrize("w, l, message", [
    (0.495, 3.66, "under Rppd.a"), (0.5, 0.495, "under Rppd.e"), (0.5, 3.663, "off the")])
def test_an_illegal_resistor_is_refused(w, l, message):
    with pytest.raises(rppd.ResistorError, match=message):
        rppd.Rppd(w=w, l=l)


def test_salblock_keeps_rppd_c_from_each_contact():
    r = rppd.Rppd(w=0.5, l=3.66)
    body = r.body()
    assert body[3] - body[1] == pytest.approx(3.66)
    assert body[1] - r.contact(0)[3] == pytest.approx(0.20)
    assert r.contact(1)[1] - body[3] == pytest.approx(0.20)
