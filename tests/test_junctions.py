# ------------------------------------------------------------------------
# test_junctions.py  quasi-static junction currents and their cross-check
# ------------------------------------------------------------------------
import math
import os
import subprocess
from pathlib import Path

import pytest

from sg13dp import junctions
from sg13dp.char import CharError, corners
from sg13dp.char.measure import read_raw

ROOT = Path(__file__).resolve().parent.parent
CURVE = ([0.0, 0.1, 0.2, 0.3], [0.0, 1e-10, 1e-8, 1e-6])


def _node(net):
    return None if net == "0" else f"v({net})"


# ========================================================================
# Interpolation and grouping on written waves
# ========================================================================
def test_current_is_log_interpolated_and_zero_in_reverse():
    # halfway between 1e-10 and 1e-8 on a log scale is 1e-9
    assert junctions.current(CURVE, 0.15) == pytest.approx(1e-9, rel=1e-9)
    assert junctions.current(CURVE, 0.3) == pytest.approx(1e-6, rel=1e-9)
    assert junctions.current(CURVE, -0.2) == 0.0
    assert junctions.current(CURVE, 0.0) == 0.0


def test_a_bias_just_past_the_sweep_fails():
    with pytest.raises(CharError, match="past the sweep"):
        junctions.current(CURVE, 0.301)


def test_junction_sides_follow_the_device_kind():
    lines = [("X1", "nmos", ("a", "g", "VSS", "n5"), "w=1u l=0.13u"),
             ("X2", "pmos", ("Y", "g", "VDD", "n9"), "w=1u l=0.13u"),
             ("X3", "pmos", ("c", "g", "n9", "n9"), "w=1u l=0.13u"),
             ("X4", "nmos", ("e", "g", "e", "VSS"), "w=1u l=0.13u")]
    found = junctions.junctions(lines)
    # X4's source and drain share a net but are two junctions of their own
    assert [(j.device, j.terminal, j.p, j.n) for j in found] == [
        ("X1", "d", "n5", "a"), ("X1", "s", "n5", "VSS"),
        ("X2", "d", "Y", "n9"), ("X2", "s", "VDD", "n9"), ("X3", "d", "c", "n9"),
        ("X4", "d", "VSS", "e"), ("X4", "s", "VSS", "e")]


def _waves():
    # a conducts 0.3 V in the second span, b 0.2 V in the first and the second
    return {"time": [0.0, 1e-9, 2e-9, 3e-9, 4e-9],
            "v(a)": [0.0, 0.0, 0.0, 0.3, 0.3],
            "v(b)": [0.0, 0.2, 0.2, 0.2, 0.0]}


@pytest.mark.parametrize("flip", [False, True])
def test_groups_pick_the_larger_peak_and_span_in_either_order(flip):
    found = [junctions.Junction("XA", "s", "a", "0", "pmos"),
             junctions.Junction("XB", "s", "b", "0", "pmos")]
    found = found[::-1] if flip else found
    curves = {index: CURVE for index in range(2)}
    named = {"XA": "MA", "XB": "MB"}
    waves = _waves()
    amps = junctions.conduction(waves, _node, found, curves)
    table = junctions.groups(waves["time"], found, amps, named, [2.5e-9])
    assert [g.name for g in table] == ["MA a>0", "MB b>0"]
    a, b = table
    assert a.peak == pytest.approx(1e-6) and a.peak_time == pytest.approx(3e-9)
    # a: 0.5 ns at 1e-6 / 2 from 2 to 2.5 ns is in the first span; after the
    # edge, 1.5 ns of it: (0.5 + 1) uA ns / 2 + 1 uA ns, as a trapezoid on the
    # solver's points, the second span's charge wins
    assert a.charge_start == pytest.approx(2.5e-9)
    assert b.peak == pytest.approx(1e-8)
    assert b.charge_start == 0.0


def test_groups_sum_the_fingers_of_one_device():
    found = [junctions.Junction("XA", "s", "a", "0", "pmos"),
             junctions.Junction("XB", "s", "a", "0", "pmos")]
    waves = _waves()
    amps = junctions.conduction(waves, _node, found, {0: CURVE, 1: CURVE})
    table = junctions.groups(waves["time"], found, amps, {"XA": "M0", "XB": "M0"}, [])
    assert len(table) == 1 and table[0].peak == pytest.approx(2e-6)


def test_groups_fail_when_nothing_conducts():
    waves = {"time": [0.0, 1e-9], "v(a)": [0.0, -0.5]}
    found = [junctions.Junction("XA", "s", "a", "0", "pmos")]
    amps = junctions.conduction(waves, _node, found, {0: CURVE})
    with pytest.raises(CharError, match="conducts at all"):
        junctions.groups(waves["time"], found, amps, {}, [])


@pytest.mark.parametrize("flip", [False, True])
def test_coincident_takes_the_smaller_emitter_at_each_moment(flip):
    # holes into n9 peak at 1 ns, electrons out of n5 at 3 ns; at 2 ns both
    # carry 1 uA, more than the smaller of the two at either peak
    time = [0.0, 1e-9, 2e-9, 3e-9]
    found = [junctions.Junction("XP", "s", "VDD", "n9", "pmos"),
             junctions.Junction("XN", "s", "n5", "VSS", "nmos"),
             junctions.Junction("XY", "d", "Y", "VSS", "nmos")]
    amps = [[0.0, 5e-6, 1e-6, 0.0], [0.0, 0.5e-6, 1e-6, 5e-6], [9e-6] * 4]
    if flip:
        found, amps = found[::-1], amps[::-1]
    assert junctions.coincident(time, found, amps) == (pytest.approx(1e-6), 2e-9)


def test_coincident_needs_both_emitters():
    found = [junctions.Junction("XP", "s", "VDD", "n9", "pmos")]
    with pytest.raises(CharError, match="none out of n5"):
        junctions.coincident([0.0, 1e-9], found, [[0.0, 1e-6]])


def test_a_garbled_device_line_fails():
    text = ".subckt d A B\nX1 A B 0 sg13_lv_nmos w=1u l=0.13u\n.ends\n"
    with pytest.raises(CharError, match="cannot read the device line"):
        junctions.device_lines(text, "d")
    with pytest.raises(CharError, match="holds no sg13_lv device"):
        junctions.device_lines(".subckt d A B\nR1 A B 1k\n.ends\n", "d")


def test_a_sweep_that_cannot_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    lines = [("X1", "pmos", ("a", "g", "VDD", "n9"), "w=1u l=0.13u")]
    with pytest.raises(CharError, match="ngspice failed on .*sweep.sp"):
        junctions.sweep(tmp_path, tmp_path / "nokit.lib", lines, junctions.junctions(lines))


# ========================================================================
# Cross-check: a held forward bias in a transient
# ========================================================================
# One finger of each kind, its two junctions of unequal size, biased on one
# side only; the other junction at zero bias and the channel off. After a
# slow ramp the bias is held, so the body source carries the conduction
# alone, which the quasi-static figure must match.
DEVICES = {
    "pmos": "ad=0.114p pd=0.98u as=0.40755p ps=2.525u w=0.6u l=0.13u",
    "nmos": "ad=0.40755p pd=2.525u as=0.114p ps=0.98u w=0.6u l=0.13u",
}
HELD_V = 0.75


def _transient(folder, header, kind):
    if kind == "pmos":
        cards = ["vf f 0 pwl(0 0 1u {0} 2u {0})".format(HELD_V), "vs bs 0 0",
                 f"x1 bs f f bs sg13_lv_pmos {DEVICES[kind]}"]
    else:
        cards = ["vf f 0 pwl(0 0 1u {0} 2u {0})".format(HELD_V), "vs f bs 0",
                 f"x1 f 0 0 bs sg13_lv_nmos {DEVICES[kind]}"]
    deck = "\n".join(["* held forward bias", f'.include "{header}"', *cards, ".tran 10n 2u",
                      ".control", "set filetype=binary", "run", "write held.raw", "quit",
                      ".endc", ".end"]) + "\n"
    (folder / "held.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "held.sp"], cwd=folder, capture_output=True, timeout=600,
                   check=True)
    return read_raw(folder / "held.raw")


@pytest.mark.parametrize("kind", ["pmos", "nmos"])
def test_quasi_static_current_against_a_held_transient(tmp_path, monkeypatch, kind):
    corner = corners.find(corners.load(ROOT / corners.LIMITS), "slow_1p08V_125C")
    (tmp_path / ".spiceinit").write_text(corners.spiceinit())
    (tmp_path / "header.spice").write_text(corners.header(corner, "test"))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    waves = _transient(tmp_path, tmp_path / "header.spice", kind)
    sensed = abs(waves["i(vs)"][-1])

    # the same device as a netlist line: pmos source on f, nmos body on f
    nets = ("0", "f", "f", "0") if kind == "pmos" else ("f", "0", "0", "f")
    lines = [("X1", kind, nets, DEVICES[kind])]
    found = [j for j in junctions.junctions(lines) if j.terminal == "s"]
    curves = junctions.sweep(tmp_path, tmp_path / "header.spice", lines, found)
    table = junctions.groups(waves["time"], found, junctions.conduction(waves, _node, found, curves), {}, [])
    # 0.75 V at 125 C: hundreds of uA, far above any leakage
    assert sensed > 1e-5
    assert table[0].peak == pytest.approx(sensed, rel=0.02)
    # the drain's junction is four times smaller or larger, so taking its
    # curve would miss by far more than the tolerance
    swapped = [("X1", kind, (nets[2], nets[1], nets[0], nets[3]), DEVICES[kind])]
    other = junctions.junctions(swapped)
    assert [j.terminal for j in other] == ["d"]
    curves = junctions.sweep(tmp_path, tmp_path / "header.spice", swapped, other)
    assert not math.isclose(junctions.current(curves[0], HELD_V), sensed, rel_tol=0.3)
