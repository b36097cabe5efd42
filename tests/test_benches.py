# ------------------------------------------------------------------------
# test_benches.py  J-driver benches, stress finder and their cross-checks
# ------------------------------------------------------------------------
import json
import os
import re
import subprocess
from array import array
from pathlib import Path

import pytest

import spicerun
from sg13dp import benches, stress
from sg13dp.char import CharError, corners

ROOT      = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "sg13dp_jdriver.spice"
CASES     = ROOT / "tests" / "cases"
DECKS     = ("driver", "stress", "cboot")
# the datasheet's tub ring, NWell opening and n9 NWell, um
RING      = (21.32, 5.16)
HOLE      = (18.82, 2.66)
WELL      = (45.63, 5.76)
LIMIT_V   = 1.65


# ========================================================================
# Helpers
# ========================================================================
def _raw(path, vectors):
    """A binary raw file in ngspice's form, of {name: values} with time first."""
    names = list(vectors)
    count = len(vectors["time"])
    header = ["Title: * case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {count}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}"
               for index, name in enumerate(names)]
    data = array("d", [vectors[name][point] for point in range(count) for name in names])
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())
    return path


def _node(net):
    return None if net == "0" else f"v({net})"


def _corner_folder(tmp_path, monkeypatch, name="typ_1p20V_25C"):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED.relative_to(ROOT)} is missing; run make first")
    corner = corners.find(corners.load(ROOT / corners.LIMITS), name)
    (tmp_path / ".spiceinit").write_text(corners.spiceinit())
    (tmp_path / "header.spice").write_text(corners.header(corner, "test"))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    return tmp_path / "header.spice"


TWO = [stress.Device("XA", "nmos", ("nd", "0", "0", "0"), 1.0, 0.13),
       stress.Device("XB", "pmos", ("0", "pg", "ps", "pb"), 1.0, 0.13)]


def _two_waves(gate_peak=1.7):
    return {"time": [0.0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9],
            "v(nd)": [0.0, 0.0, 1.0, 0.0, 0.0, 0.0],
            "v(pg)": [1.2, 1.2, 1.2, gate_peak, 1.2, 1.2],
            "v(ps)": [1.2] * 6,
            "v(pb)": [1.2, 1.2, 1.2, 1.2, 1.2, 0.9]}


# ========================================================================
# Stress finder on written waves
# ========================================================================
def test_pair_stress_finds_the_device_pair_and_time():
    worst = stress.pair_stress(TWO, _two_waves(), _node)
    assert (worst.where, worst.time) == ("XB", 3e-9)
    assert worst.value == pytest.approx(1.7)
    assert worst.what == "0 against pg"


@pytest.mark.parametrize("order", [TWO, TWO[::-1]])
def test_pair_stress_picks_the_larger_device_in_either_order(order):
    waves = _two_waves(gate_peak=1.2)
    waves["v(nd)"] = [0.0, 0.0, 1.5, 0.0, 0.0, 0.0]
    worst = stress.pair_stress(order, waves, _node)
    assert (worst.where, worst.value, worst.time) == ("XA", 1.5, 2e-9)
    waves["v(nd)"] = [0.0, 0.0, 1.1, 0.0, 0.0, 0.0]
    assert stress.pair_stress(order, waves, _node).where == "XB"


def test_a_value_just_past_the_limit_is_reported_past_it(tmp_path):
    # M0's Y at 1.6501 V while its gate n1 sits at 0 V, every other pair at 1.2 V
    times = [0.0, 1e-9, 2e-9, 3e-9]
    waves = {"time": times, "v(up)": [0.0, 1.2, 1.2, 0.0], "v(dn)": [1.2] * 4,
             "v(y)": [0.0, 1.2, LIMIT_V + 1e-4, 1.2], "v(vdd)": [1.2] * 4,
             "v(n5)": [0.0] * 4, "v(n9)": [1.2] * 4, "v(xdut.upi)": [0.0, 1.2, 1.2, 0.0],
             "v(xdut.a)": [0.0] * 4, "v(xdut.n1)": [0.0] * 4, "v(xdut.cbg)": [1.2] * 4}
    deck = "* case\nxdut up dn y vdd 0 n5 n9 sg13dp_jdriver\n"
    values, where = benches.stress_figures(deck, benches.read_raw(_raw(tmp_path / "case.raw", waves)),
                                           CASE, 1.2)
    assert float(f"{values['vmax_v']:.6g}") > LIMIT_V
    assert (where["vmax_v"]["schematic"], where["vmax_v"]["what"]) == ("M0", "Y against n1")
    assert (where["vmax_v"]["edge"], where["vmax_v"]["after_ns"]) == ("UP rise 1", 1.5)


@pytest.mark.parametrize("order", [TWO, TWO[::-1]])
def test_forward_takes_the_sense_of_each_junction(order):
    worst = stress.forward(stress.junctions(order, []), _two_waves(), _node)
    # PMOS source 1.2 V over its body at 0.9 V; the NMOS drain is only reverse biased
    assert (worst.where, worst.what, worst.time) == ("XB", "ps over pb", 5e-9)
    assert worst.value == pytest.approx(0.3)


def test_forward_of_a_well_junction_in_either_order():
    waves = _two_waves()
    wells = [stress.Junction("tub", "nd", "ps"), stress.Junction("ring", "pb", "nd")]
    for order in (wells, wells[::-1]):
        worst = stress.forward(order, waves, _node)
        # pb - nd is 1.2 V at 0 ns, nd - ps never above -0.2 V
        assert (worst.where, worst.value, worst.time) == ("ring", 1.2, 0.0)


def test_peaks_of_n9_and_n5():
    waves = {"time": [0.0, 1e-9, 2e-9], "v(n9)": [1.2, 1.5, 1.1], "v(n5)": [0.0, -0.4, -0.2]}
    assert stress.peak(waves, "v(n9)").value == 1.5
    low = stress.peak(waves, "v(n5)", lowest=True)
    assert (low.value, low.time) == (-0.4, 1e-9)


def test_a_missing_vector_fails():
    waves = _two_waves()
    del waves["v(pb)"]
    with pytest.raises(CharError, match="no vector v\\(pb\\)"):
        stress.pair_stress(TWO, waves, _node)


def test_a_missing_or_garbled_raw_file_fails(tmp_path):
    deck = "* case\nxdut up dn y vdd 0 n5 n9 sg13dp_jdriver\n"
    with pytest.raises(CharError, match="cannot read"):
        benches.stress_figures(deck, benches.read_raw(tmp_path / "none.raw"), CASE, 1.2)
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: x\nFlags: real\nNo. Variables: 2\nNo. Points: 9\nVariables:\n"
                        b"\t0\ttime\ttime\n\t1\tv(y)\tvoltage\nBinary:\n" + b"\x00" * 40)
    with pytest.raises(CharError, match="holds 40 bytes"):
        benches.stress_figures(deck, benches.read_raw(garbled), CASE, 1.2)


# ========================================================================
# Netlist reading
# ========================================================================
CASE = """* case
.subckt sg13dp_jdriver UP DN Y VDD VSS
X1 n5 upi a n5 sg13_lv_nmos w=1u l=0.13u
X2 Y n1 VDD n9 sg13_lv_pmos ad=1p w=2.145u l=0.13u
C1 n5 VSS 1f
.ends
"""


def test_devices_and_names_of_extracted_and_schematic():
    found = stress.devices(CASE, "sg13dp_jdriver")
    assert [(d.name, d.kind, d.nets, d.w) for d in found] == [
        ("X1", "nmos", ("n5", "upi", "a", "n5"), 1.0), ("X2", "pmos", ("Y", "n1", "VDD", "n9"), 2.145)]
    schematic = stress.devices(benches.SCHEMATIC.read_text(), "sg13dp_jdriver")
    assert stress.names(found, schematic) == {"X2": "M0"}


def test_a_device_line_without_its_width_fails():
    with pytest.raises(CharError, match="no w"):
        stress.devices(CASE.replace("w=1u ", ""), "sg13dp_jdriver")


def test_with_probes_adds_n5_and_n9_to_the_ports():
    probed = benches.with_probes(CASE)
    assert ".subckt sg13dp_jdriver UP DN Y VDD VSS n5 n9\n" in probed
    assert probed.count("\n") == CASE.count("\n")


def test_with_probes_refuses_a_driver_without_its_labels():
    with pytest.raises(CharError, match="no net n9"):
        benches.with_probes(CASE.replace("n9", "n7"))
    with pytest.raises(CharError, match="no subcircuit"):
        benches.with_probes(CASE.replace("sg13dp_jdriver", "other"))


def test_with_probes_refuses_ports_on_two_lines_and_resistive_nets():
    with pytest.raises(CharError, match="second line"):
        benches.with_probes(CASE.replace("UP DN Y VDD VSS", "UP DN Y\n+ VDD VSS"))
    with pytest.raises(CharError, match="n9__1"):
        benches.with_probes(CASE.replace("C1 n5 VSS 1f", "R1 n9 n9__1 10\nC1 n9__1 VSS 1f"))


def test_figures_are_read_once_each():
    assert benches.figures("a_ps = 1.5e+02\nb_v = 3\n", ["a_ps", "b_v"]) == {"a_ps": 150.0, "b_v": 3.0}
    for log, message in (("a_ps = 1\na_ps = 2\n", "2 times"), ("", "0 times"),
                         ("a_ps = failed\n", "as 'failed'")):
        with pytest.raises(CharError, match=message):
            benches.figures(log, ["a_ps"])


# ========================================================================
# Restore of Cb
# ========================================================================
def _across(values):
    return {"time": [0.0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9], "v(cbg)": values, "v(n5)": [0.0] * 6}


@pytest.mark.parametrize("flip", [False, True])
def test_restore_takes_the_longer_window_in_either_order(flip):
    windows = [(0.0, 2.5e-9), (2.5e-9, 5e-9)]
    windows = windows[::-1] if flip else windows
    # the band is 12 mV: 0.6 V at 1 ns enters it at 1 + 0.588 / 0.6 ns, and
    # the second window never leaves it
    waves = _across([0.5, 0.6, 1.2, 1.2, 1.2, 1.2])
    assert benches.restore(waves, _node, 1.2, windows) == pytest.approx(1.98e-9)
    # 0.5 V at 0 ns enters at 0.983 ns; 0.7 V at 4 ns enters at 4 + 0.488 / 0.5
    # ns, 2.476 ns into the second window
    waves = _across([0.5, 1.2, 1.2, 0.6, 0.7, 1.2])
    assert benches.restore(waves, _node, 1.2, windows) == pytest.approx(2.476e-9)


def test_a_cb_not_restored_by_the_end_of_its_window_fails():
    with pytest.raises(CharError, match="not restored"):
        benches.restore(_across([0.5, 1.0, 1.2, 0.6, 1.1, 1.17]), _node, 1.2, [(3e-9, 5e-9)])


# ========================================================================
# Decks and the tub's isolbox
# ========================================================================
def test_the_tub_geometry_is_the_generators_and_the_datasheets():
    assert benches.tub_geometry() == {
        "tub_w": f"{RING[0]:.3f}u", "tub_l": f"{RING[1]:.3f}u",
        "tub_aw": f"{HOLE[0] * HOLE[1]:.4f}p", "tub_pw": f"{2 * sum(HOLE):.3f}u",
        "well_ab": f"{WELL[0] * WELL[1]:.4f}p", "well_pb": f"{2 * sum(WELL):.3f}u"}


@pytest.mark.parametrize("name", DECKS)
def test_every_driver_of_every_deck_has_its_isolbox(name):
    template = (ROOT / "benches" / f"{name}.sp").read_text()
    deck = benches.compose(template, "header.spice", "driver.spice",
                           {"cload": "1p"} | benches.tub_geometry(), raw="x.raw")
    benches.check_tubs(deck)
    drivers = benches.instances(deck)
    tubs = benches.tub_lines(deck)
    assert len(tubs) == len(drivers) >= 1
    for nodes in drivers.values():
        assert (nodes[-2], nodes[-1], "0") in [joined for joined, _ in tubs]
    assert ".param cload=1p tub_w=21.320u tub_l=5.160u tub_aw=50.0612p" in deck


@pytest.mark.parametrize("change, message", [
    (lambda deck: re.sub(r"(?m)^xtub .*\n\+.*\n", "", deck), "joins 0 isolbox"),
    (lambda deck: deck.replace("l={tub_l}", "l=4.36u"), "not at the drawn size"),
    (lambda deck: deck.replace("aw={tub_aw} ", ""), "not at the drawn size"),
    (lambda deck: deck.replace(" n9 sg13dp_jdriver", " n9 sg13dp_jdriver m=2"), "no parameters after"),
])
def test_check_tubs_refuses_a_missing_or_wrong_isolbox(change, message):
    deck = change((ROOT / "benches" / "cboot.sp").read_text())
    with pytest.raises(CharError, match=message):
        benches.check_tubs(deck)


def test_a_deck_without_a_title_fails():
    with pytest.raises(CharError, match="title"):
        benches.compose(".param a=1\n", "h", "n", {})


@pytest.mark.parametrize("flags", [(1, 0), (0, 1)])
def test_a_stress_edge_that_does_not_move_y_fails(flags):
    with pytest.raises(CharError, match="did not move Y"):
        benches.moved(dict(zip(("y_set_ok", "y_clear_ok"), flags)))
    values = {"y_set_ok": 1, "y_clear_ok": 1, "vmax_v": 1.0}
    benches.moved(values)
    assert values == {"vmax_v": 1.0}


def _held(**change):
    values = {"cboot_ff": 80.0, "n5_held_v": 0.0, "n9_held_v": 1.2, "cbg_held_v": 1.2, "y_held_v": 0.0}
    return values | change


@pytest.mark.parametrize("change, message", [
    ({"n5_held_v": 0.0121}, "n5 at 0.0121"), ({"n5_held_v": -0.0121}, "n5 at -0.0121"),
    ({"n9_held_v": 1.2121}, "n9 at 1.2121"), ({"n9_held_v": 3.99}, "n9 at 3.99"),
    ({"cbg_held_v": 1.1879}, "cbg at 1.1879"), ({"y_held_v": 0.61}, "Y at 0.6100"),
])
def test_the_ac_bench_refuses_a_point_off_the_held_state(change, message):
    with pytest.raises(CharError, match=message):
        benches.held(_held(**change), 1.2)


def test_the_ac_bench_keeps_a_held_point_just_inside_the_band():
    values = _held(n5_held_v=0.0119, n9_held_v=1.1881, cbg_held_v=1.2119, y_held_v=0.119)
    benches.held(values, 1.2)
    assert values == {"cboot_ff": 80.0}
    with pytest.raises(KeyError):
        benches.held({"cboot_ff": 80.0}, 1.2)


def test_edges_are_named_in_time_order():
    waves = {"time": [0.0, 1e-9, 2e-9, 3e-9, 4e-9], "v(up)": [0.0, 1.2, 0.0, 0.0, 1.2],
             "v(dn)": [1.2, 1.2, 1.2, 0.0, 0.0]}
    found = benches.edges(waves, lambda net: f"v({net.lower()})", 1.2)
    assert [name for _, name in found] == ["UP rise 1", "UP fall 1", "DN fall 1", "UP rise 2"]
    assert [t for t, _ in found] == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9])


def test_the_runner_refuses_a_deck_without_the_isolbox(tmp_path, monkeypatch):
    header = _corner_folder(tmp_path, monkeypatch)
    template = (ROOT / "benches" / "cboot.sp").read_text()
    bare = tmp_path / "bare.sp"
    bare.write_text(re.sub(r"(?m)^xtub .*\n\+.*\n", "", template))
    with pytest.raises(CharError, match="joins 0 isolbox"):
        benches.run_deck("cboot", tmp_path, EXTRACTED, header, template=bare)


def test_the_stress_deck_without_a_load_fails(tmp_path, monkeypatch):
    header = _corner_folder(tmp_path, monkeypatch)
    with pytest.raises(CharError, match="needs a load"):
        benches.run_deck("stress", tmp_path, EXTRACTED, header)


def test_an_unknown_bench_fails(tmp_path):
    with pytest.raises(CharError, match="no bench nokit"):
        benches.run("nokit", tmp_path, EXTRACTED, tmp_path / "header.spice")


# ========================================================================
# Stress finder on an ngspice run, against hand values
# ========================================================================
def test_stress_finder_on_a_two_device_run(tmp_path):
    models, plugins = spicerun.kit_models()
    netlist = tmp_path / "pair.spice"
    netlist.write_text(".subckt pair nd pg ps pb\n"
                       "XA nd 0 0 0 sg13_lv_nmos w=1u l=0.13u\n"
                       "XB 0 pg ps pb sg13_lv_pmos w=1u l=0.13u\n.ends\n")
    deck = (CASES / "stress_two_devices.sp").read_text()
    deck = deck.replace("$models", models).replace("$netlist", str(netlist)).replace("$raw", "pair.raw")
    (tmp_path / "pair.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {p}\n" for p in plugins))
    done = subprocess.run(["ngspice", "-b", "pair.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)), timeout=120)
    assert done.returncode == 0, done.stdout[-2000:]
    from sg13dp.char.measure import read_raw
    waves = read_raw(tmp_path / "pair.raw")
    devices = stress.devices(netlist.read_text(), "pair")
    worst = stress.pair_stress(devices, waves, _node)
    assert (worst.where, worst.what) == ("XB", "0 against pg")
    assert worst.value == pytest.approx(1.7, abs=1e-6)
    assert worst.time == pytest.approx(3e-9, abs=1e-12)
    bias = stress.forward(stress.junctions(devices, []), waves, _node)
    assert (bias.where, bias.what, bias.value) == ("XB", "ps over pb", pytest.approx(0.3, abs=1e-6))
    assert bias.time == pytest.approx(5e-9, abs=1e-12)


# ========================================================================
# Driver bench against a hand-written deck, cboot against a hand figure
# ========================================================================
@pytest.fixture(scope="module")
def typical_driver(tmp_path_factory):
    folder = tmp_path_factory.mktemp("driver")
    with pytest.MonkeyPatch.context() as patch:
        header = _corner_folder(folder, patch)
        try:
            return benches.run_deck("driver", folder, EXTRACTED, header)[0]
        except CharError as error:
            return error


def _hand_netlist(folder, gate="cbg", tub=True):
    """The extracted driver, Cb's gate on gate, with the isolbox inside if tub."""
    text = EXTRACTED.read_text()
    if gate != "cbg":
        text, count = re.subn(r"(?m)^(X\d+ n5) cbg (n5 n5 sg13_lv_nmos .* w=1u l=0.5u)",
                              rf"\1 {gate} \2", text)
        assert count == 4, "Cb's four fingers not found in the extracted driver"
    if tub:
        line = (f"xtub n5 n9 VSS isolbox w={RING[0]}u l={RING[1]}u aw={HOLE[0] * HOLE[1]}p "
                f"pw={2 * sum(HOLE)}u ab={WELL[0] * WELL[1]}p pb={2 * sum(WELL)}u")
        text = re.sub(r"(?m)^\.ends", line + "\n.ends", text, count=1)
    path = folder / f"driver_{gate}.spice"
    path.write_text(text)
    return path


def test_rising_delay_and_dip_against_the_hand_deck(typical_driver, tmp_path):
    if isinstance(typical_driver, Exception):
        pytest.fail(str(typical_driver))
    models, _ = spicerun.kit_models()
    figures = spicerun.simulate(str(tmp_path), str(CASES / "driver_hand.sp"),
                                str(_hand_netlist(tmp_path)),
                                {"hand": {"diodes": str(Path(models).with_name("cornerDIO.lib")),
                                          "resistors": str(Path(models).with_name("cornerRES.lib"))}},
                                str(ROOT))
    hand = figures["hand"]
    # tplh and tphl of the bench lie about 7 ps apart, so 2 ps tells the edges apart
    assert typical_driver["tplh_ps"] == pytest.approx(hand["tplh"] * 1e12, abs=2.0)
    assert typical_driver["tphl_ps"] == pytest.approx(hand["tphl"] * 1e12, abs=2.0)
    assert typical_driver["boost_v"] == pytest.approx(-hand["n5_low"], abs=0.005)
    # the bench takes the larger of the two edges' charge, the hand deck the rising one
    assert typical_driver["cin_up_ff"] == pytest.approx(-hand["qup"] / 1.2 * 1e15, rel=0.03)


def _isolbox_ff(w, l, volts):
    """Kit's dpwdnw area and sidewall capacitance of a w x l opening at a reverse bias, in fF."""
    area = w * l
    side = (w + l) * 2 - 3
    return 0.9672 * area / (1 + volts / 0.7312) ** 0.3436 + 0.436 * side / (1 + volts / 0.7036) ** 0.3234


def test_cboot_against_cb_oxide_and_isolbox_junction(tmp_path, monkeypatch):
    header = _corner_folder(tmp_path, monkeypatch)
    clean = benches.run_deck("cboot", tmp_path, EXTRACTED, header)[0]["cboot_ff"]
    cut = benches.run_deck("cboot", tmp_path, _hand_netlist(tmp_path, "n5", tub=False), header)[0]["cboot_ff"]
    # Cb: four fingers of 1 x 0.5 um, toxo 2.2404 nm of sg13_lv_nmos
    oxide = 3.9 * 8.854e-12 / 2.2404e-9 * 1e15 / 1e12
    cb = oxide * 4 * 1.0 * 0.5
    junction = _isolbox_ff(*HOLE, 1.2)
    assert cb == pytest.approx(30.8, abs=0.1) and junction == pytest.approx(47.3, abs=0.1)
    # the pass devices' junctions and the wiring add a few fF; the channel
    # charge sits below the oxide, so Cb reads under its oxide figure
    assert 0.9 < clean / (cb + junction) < 1.2
    assert 0.7 < (clean - cut) / cb < 1.05
    assert 1.0 < cut / junction < 1.4


def test_cboot_does_not_see_rb_at_its_frequency(tmp_path, monkeypatch):
    # Rb (about 2 kohm) and Cb (about 25 fF) corner near 3 GHz, so at the
    # bench's 10 MHz a short in Rb's place must give the same capacitance
    header = _corner_folder(tmp_path, monkeypatch)
    clean = benches.run_deck("cboot", tmp_path, EXTRACTED, header)[0]["cboot_ff"]
    text, count = re.subn(r"(?m)^X\d+ n9 cbg n9 rppd .*$", "Rshort n9 cbg 1m", EXTRACTED.read_text())
    assert count == 1
    shorted = tmp_path / "shorted.spice"
    shorted.write_text(text)
    assert benches.run_deck("cboot", tmp_path, shorted, header)[0]["cboot_ff"] == pytest.approx(clean, rel=1e-3)


# ========================================================================
# Datasheet tables
# ========================================================================
def _record(folder, bench, corner, values, vdd="", cload="", where=None, groups=None):
    place = folder / bench / f"{corner}_{vdd}_{cload}"
    place.mkdir(parents=True)
    (place / f"{bench}.json").write_text(json.dumps(
        {"bench": bench, "corner": corner, "vdd": vdd, "cload": cload, "cpu_s": 2.0,
         "values": values, "where": where or {}}))
    if groups is not None:
        (place / "junctions.json").write_text(json.dumps(
            [{"group": name, "peak_ua": peak, "peak_ns": 1.0, "charge_fc": peak / 10, "span_ns": 0.5}
             for name, peak in groups]))


def test_tables_list_corners_supplies_and_loads_in_order(tmp_path):
    driver = dict.fromkeys(["tplh_ps", "tphl_ps", "mismatch_ps", "tplh_far_ps", "tphl_far_ps",
                            "far_mismatch_ps", "boost_v", "cin_up_ff", "cin_dn_ff", "restore_ps",
                            "cboot_ff"], 1.0)
    for corner in ("fast_1p32V_m40C", "typ_1p20V_25C"):
        _record(tmp_path, "driver", corner, driver)
    spot = {"device": "X1", "schematic": "M3", "what": "VDD against n5", "time_ns": 1.0,
            "edge": "UP rise 1", "after_ns": 0.16, "value": 1.0}
    where = dict.fromkeys(["vmax_v", "n9_peak_v", "cbg_peak_v", "n5_trough_v", "n5_n9_v"], spot)
    where["forward_v"] = {"device": "X0", "schematic": "M0", "what": "VDD over n9", "time_ns": 1.0,
                          "edge": "DN fall 2", "after_ns": 0.2, "value": 1.0}
    values = dict.fromkeys(["vmax_v", "n9_peak_v", "cbg_peak_v", "n5_trough_v", "n5_n9_v",
                            "forward_v", "restore_ps", "pnpn_ua"], 1.0)
    groups = [("M0 VDD>n9", 5.0), ("M4 n5>b", 0.5)]
    for corner in benches.CORNER_ORDER:
        for vdd, cload in (("1.32", "1f"), ("1.08", "4p"), ("1.08", "1p")):
            _record(tmp_path, "stress", corner, values, vdd, cload, where, groups)
    text = benches.tables(tmp_path)
    assert text.index("typ_1p20V_25C ") < text.index("fast_1p32V_m40C ")
    rows = [line.split()[1:3] for line in text.split("\n")
            if line.split()[:1] == ["typ_1p20V_25C"] and line.split()[2].endswith("F")]
    assert rows == [["1.08", "1pF"], ["1.08", "4pF"], ["1.32", "1fF"]]
    assert "M3 VDD-n5" in text and "UPrise1+160ps" in text
    assert "M0 VDD>n9" in text and "DNfall2+200ps" in text
    assert "driver 4 s in 2 runs, stress 18 s in 9 runs" in text


def _junction_run(folder, corner, vdd, cload, groups, pnpn=0.1):
    place = folder / f"{corner}_{vdd}_{cload}"
    place.mkdir(parents=True)
    (place / "junctions.json").write_text(json.dumps(
        [{"group": name, "peak_ua": peak, "peak_ns": 1.0, "charge_fc": charge, "span_ns": 0.5}
         for name, peak, charge in groups]))
    return {"corner": corner, "vdd": vdd, "cload": cload, "folder": str(place),
            "values": {"pnpn_ua": pnpn}}


@pytest.mark.parametrize("flip", [False, True])
def test_junction_tables_take_the_larger_peak_in_either_order(tmp_path, flip):
    runs = [_junction_run(tmp_path, corner, vdd, cload, [
                ("M0 VDD>n9", peak, peak / 10), ("M4 n5>b", peak / 100, 0.2), ("M9 c>n9", 0.001, 0.0)],
                pnpn=peak / 1000)
            for corner in benches.CORNER_ORDER
            for vdd, cload, peak in (("1.08", "1p", 10.0), ("1.32", "2p", 30.0))]
    runs = runs[::-1] if flip else runs
    text = benches.junction_tables(runs)
    slow, watched = ([line.split() for line in part.split("\n") if not line.startswith("=")][1:]
                     for part in text.split("\n\n"))
    # the slow corner's M0 peaks at 1.32 V and 2 pF; M9, under 0.01 uA, is left out
    assert slow == [["M0", "VDD>n9", "30", "1.32", "2pF", "3"], ["M4", "n5>b", "0.3", "1.32", "2pF", "0.2"]]
    assert [row[0] for row in watched] == list(benches.CORNER_ORDER)
    assert all(row[1:] == ["30", "3", "1.32", "2pF", "0.3", "0.2", "1.32", "2pF", "0.03", "1.32", "2pF"]
               for row in watched)


def test_junction_tables_refuse_a_missing_watched_junction(tmp_path):
    runs = [_junction_run(tmp_path, corner, "1.2", "1p", [("M0 VDD>n9", 1.0, 0.1)])
            for corner in benches.CORNER_ORDER]
    with pytest.raises(CharError, match="reports the junction M4 n5>b"):
        benches.junction_tables(runs)
    runs[1]["folder"] = str(tmp_path / "nowhere")
    with pytest.raises(CharError, match="cannot read"):
        benches.junction_tables(runs)


def test_tables_refuse_a_missing_or_garbled_record(tmp_path):
    with pytest.raises(CharError, match="holds no driver.json"):
        benches.tables(tmp_path)
    (tmp_path / "driver" / "x").mkdir(parents=True)
    (tmp_path / "driver" / "x" / "driver.json").write_text("{")
    with pytest.raises(CharError, match="cannot read"):
        benches.tables(tmp_path)
