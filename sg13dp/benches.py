# ------------------------------------------------------------------------
# benches.py  J-driver benches with the tub junctions
# ------------------------------------------------------------------------
"""Runs one of the driver's benches as signoff's command for it.

    python -m sg13dp.benches driver|stress

Bench driver runs the decks driver.sp and cboot.sp, bench stress stress.sp.

The extracted driver has no device for its tub's junctions, and a deck
cannot place one on the inner nets n5 and n9.  So the driver's subcircuit
is copied with those two labelled nets added to its ports, and each deck
joins them with the kit's isolbox at the tub's drawn size.
"""
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from sg13dp import junctions, stress
from sg13dp.char import CharError
from sg13dp.char.measure import crossings, read_raw

CELL = "sg13dp_jdriver"
PROBES = ("n5", "n9")
ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / f"{CELL}.spice"
TIMEOUT_S = 1800                      # a guard against a hung run only
PROBLEM = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                     r"singular matrix|undefined parameter|unable to open|"
                     r"too (few|many) parameters|could not find|unknown subckt", re.I | re.M)

BENCHES = {"driver": ("driver", "cboot"), "stress": ("stress",)}

# figures each deck prints, in the order of the report
FIGURES = {
    "driver": ["tplh_ps", "tphl_ps", "mismatch_ps", "tplh_far_ps", "tphl_far_ps",
               "far_mismatch_ps", "boost_v", "cin_up_ff", "cin_dn_ff"],
    "stress": ["y_set_ok", "y_clear_ok"],
    "cboot":  ["cboot_ff", "n5_held_v", "n9_held_v", "cbg_held_v", "y_held_v"],
}
# load on Y where signoff gives none; the stress bench always takes its own
FIXED_LOAD = {"driver": "1p", "cboot": "1p", "stress": None}
RESTORE_BAND = 0.01                   # of VDD, on the voltage across Cb

# the driver's own well junctions, p side and n side
WELLS = (stress.Junction("tub", "n5", "n9"),
         stress.Junction("n9-well", "VSS", "n9"),
         stress.Junction("VDD-well", "VSS", "VDD"))


# ========================================================================
# Netlist and deck
# ========================================================================
def tub_geometry():
    """isolbox parameters of the drawn tub, from the generator, in SPICE units.

    w and l are the ring's outer box, as the kit's isolbox reads them. Its
    area and perimeter formulas assume a 1.05 um ring, so the iso-PWell
    opening (aw, pw) is passed as drawn. The n9 NWell spans M0 and the right
    region too, so its junction to the substrate (ab, pb) takes that whole
    box, with the tub's nBuLay under the opening.
    """
    import klayout.db as db
    from sg13dp import pcells
    from sg13dp.pcells import jdriver

    pcells.library()
    layout = db.Layout()
    layout.dbu = 0.001
    plan = jdriver.build(layout, layout.create_cell("tub")).plan
    size = lambda box: (box[2] - box[0], box[3] - box[1])
    ring, hole, well = size(plan["ring"]), size(plan["hole"]), size(plan["n9_nwell"])
    return {"tub_w": f"{ring[0]:.3f}u", "tub_l": f"{ring[1]:.3f}u",
            "tub_aw": f"{hole[0] * hole[1]:.4f}p", "tub_pw": f"{2 * sum(hole):.3f}u",
            "well_ab": f"{well[0] * well[1]:.4f}p", "well_pb": f"{2 * sum(well):.3f}u"}


def with_probes(text, cell=CELL):
    """The netlist with n5 and n9 added to the ports of the driver."""
    if re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\b[^\n]*\n\+", text):
        raise CharError(f"the ports of {cell} continue onto a second line")
    ports, body = stress.subcircuit(text, cell)
    inner = set(re.findall(r"\S+", " ".join(body)))
    if pieces := sorted(net for net in inner if re.match(r"(n5|n9)__", net)):
        raise CharError(f"{cell} is extracted with resistance ({pieces[0]}), "
                        "so n5 and n9 are not single nodes")
    for net in PROBES:
        if net in ports:
            raise CharError(f"{net} is already a port of {cell}")
        if net not in inner:
            raise CharError(f"{cell} has no net {net}: its text label is missing")
    line = re.compile(rf"(?im)^(\.subckt\s+{re.escape(cell)}\s+[^\n]*?)\s*$")
    return line.sub(lambda match: f"{match[1]} {' '.join(PROBES)}", text, count=1)


def compose(template, header, netlist, params, raw=None):
    """Deck text: the template's title, the includes, the parameters, its body."""
    lines = template.rstrip().split("\n")
    if not lines or lines[0].startswith("."):
        raise CharError("a bench deck must start with a title line")
    body = lines[1:]
    if body and body[-1].strip().lower() == ".end":
        body = body[:-1]
    settings = " ".join(f"{name}={value}" for name, value in params.items())
    # ngspice measures nothing in batch mode with -r, so a deck without a
    # control section gets one that runs its analysis and writes the raw file
    if raw and not any(line.strip().lower() == ".control" for line in body):
        body += [".control", "set filetype=binary", "run", f"write {raw}", "quit", ".endc"]
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"',
                      f".param {settings}", *body, ".end"]) + "\n"


def _cards(deck):
    """Element lines of a deck, continuations joined, control section left out."""
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", deck)
    return [line.split() for line in re.sub(r"\n\+", " ", text).split("\n") if line.strip()]


def instances(deck, cell=CELL):
    """{instance: [nodes]} of every driver in a deck."""
    found = {}
    for words in _cards(deck):
        if words[0][0].lower() != "x" or cell not in (word.lower() for word in words):
            continue
        if words[-1].lower() != cell:
            raise CharError(f"{words[0]} must end with {cell}, with no parameters after it")
        found[words[0].lower()] = [word.lower() for word in words[1:-1]]
    return found


def tub_lines(deck):
    """[((n5, n9, substrate), {parameter: value})] of the deck's isolbox lines."""
    found = []
    for words in _cards(deck):
        if len(words) >= 5 and words[0][0].lower() == "x" and words[4].lower() == "isolbox":
            values = dict(word.lower().split("=", 1) for word in words[5:] if "=" in word)
            found.append((tuple(word.lower() for word in words[1:4]), values))
    return found


TUB_PARAMETERS = {"w": "{tub_w}", "l": "{tub_l}", "aw": "{tub_aw}", "pw": "{tub_pw}",
                  "ab": "{well_ab}", "pb": "{well_pb}"}


def check_tubs(deck):
    """Every driver of the deck has one isolbox on its n5 and n9, at the drawn size."""
    drivers = instances(deck)
    if not drivers:
        raise CharError("the deck holds no driver")
    tubs = tub_lines(deck)
    for instance, nodes in drivers.items():
        mine = [values for joined, values in tubs if joined == (nodes[-2], nodes[-1], "0")]
        if len(mine) != 1:
            raise CharError(f"the deck joins {len(mine)} isolbox lines, not one, to n5 and n9 of {instance}")
        if mine[0] != TUB_PARAMETERS:
            raise CharError(f"the isolbox of {instance} is not at the drawn size: {mine[0]}")
    if len(tubs) != len(drivers):
        raise CharError(f"the deck has {len(tubs)} isolbox lines for {len(drivers)} drivers")


# ========================================================================
# Running
# ========================================================================
def simulate(folder, deck, name):
    """Runs ngspice on the deck in folder, returns its log and raw file."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    raw = folder / f"{name}.raw"
    raw.unlink(missing_ok=True)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                              capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise CharError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise CharError(f"ngspice ran past {TIMEOUT_S} s on {path}") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    problems = [line.strip() for line in log.split("\n") if PROBLEM.search(line)]
    failed = re.findall(r"(?im)^\s*\.?meas\w*\s+\w+\s+(\S+).*failed!|^\s*error: measure\s+(\S+)", log)
    if done.returncode or problems:
        raise CharError(f"ngspice failed on {path}: {(problems or [f'exit {done.returncode}'])[0]}")
    if failed:
        raise CharError(f"measure {''.join(failed[0])} failed in {path}")
    return log, raw


def figures(log, names):
    """{name: value} of the lines 'name = number' that the deck printed once each."""
    found = {}
    for name in names:
        values = re.findall(rf"(?im)^{name}\s*=\s*(\S+)", log)
        if len(values) != 1:
            raise CharError(f"the deck printed {name} {len(values)} times, not once")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise CharError(f"the deck printed {name} as {values[0]!r}") from None
    return found


def node_map(deck, waves, instance):
    """Function from a driver net to its raw vector, None for ground."""
    nodes = instances(deck).get(instance)
    if nodes is None:
        raise CharError(f"the deck has no driver {instance}")
    ports, _ = stress.subcircuit(with_probes(SCHEMATIC.read_text()), CELL)
    if len(nodes) != len(ports):
        raise CharError(f"{instance} has {len(nodes)} nodes, not {len(ports)}")
    outer = dict(zip(ports, nodes))

    def node(net):
        name = outer.get(net, f"{instance}.{net.lower()}")
        if name in ("0", "gnd"):
            return None
        for vector in (name, f"v({name})"):
            if vector in waves:
                return vector
        raise CharError(f"the raw file has no vector for {net} of {instance}")
    return node


def restore(waves, node, vdd, windows):
    """Longest time, over the held windows, until Cb is back within the band of VDD.

    windows holds (start, end) of held states. The time is taken on the
    voltage across Cb, from its gate cbg to n5, which trails n9 behind Rb,
    where it last enters the band, between solver points. A window that
    ends outside the band raises, since Cb was not restored within it.
    """
    time = waves["time"]
    across = stress.difference(waves, node("cbg"), node("n5"), len(time))
    band = RESTORE_BAND * vdd
    longest = 0.0
    for start, end in windows:
        inside = [i for i, t in enumerate(time) if start <= t <= end]
        if len(inside) < 2:
            raise CharError(f"the held window from {start * 1e9:.3f} ns holds no solver points")
        off = [abs(across[i] - vdd) - band for i in inside]
        if off[-1] > 0:
            raise CharError(f"Cb is not restored to within {RESTORE_BAND:.0%} of VDD "
                            f"by {end * 1e9:.3f} ns")
        last = max((k for k, value in enumerate(off) if value > 0), default=None)
        if last is None:
            continue
        a, b = inside[last], inside[last + 1]
        share = off[last] / (off[last] - off[last + 1])
        longest = max(longest, time[a] + share * (time[b] - time[a]) - start)
    return longest


def edges(waves, node, vdd):
    """[(time, name)] of every 50 % crossing of UP and DN, in time order."""
    time, found = waves["time"], []
    for pin in ("UP", "DN"):
        for sense in ("rise", "fall"):
            moments = crossings(time, waves[node(pin)], vdd / 2, sense, time[0], time[-1])
            found += [(at, f"{pin} {sense} {count}") for count, at in enumerate(moments, 1)]
    return sorted(found)


def stress_figures(deck, waves, netlist_text, vdd, instance="xdut"):
    """Stress figures of one driver and where each binds, from the raw file's waves."""
    node = node_map(deck, waves, instance)
    extracted = stress.devices(netlist_text, CELL)
    named = stress.names(extracted, stress.devices(SCHEMATIC.read_text(), CELL))
    pair = stress.pair_stress(extracted, waves, node)
    bias = stress.forward(stress.junctions(extracted, WELLS), waves, node)
    high = stress.peak(waves, node("n9"))
    gate = stress.peak(waves, node("cbg"))
    low = stress.peak(waves, node("n5"), lowest=True)
    tub = stress.forward([WELLS[0]], waves, node)
    values = {"vmax_v": pair.value, "n9_peak_v": high.value, "cbg_peak_v": gate.value,
              "n5_trough_v": low.value, "n5_n9_v": tub.value, "forward_v": bias.value}
    moments = edges(waves, node, vdd)

    def label(extreme):
        before = [(t, name) for t, name in moments if t <= extreme.time]
        edge, since = (before[-1][1], extreme.time - before[-1][0]) if before else ("start", extreme.time)
        return {"device": extreme.where, "schematic": named.get(extreme.where, ""),
                "what": extreme.what, "time_ns": round(extreme.time * 1e9, 4),
                "edge": edge, "after_ns": round(since * 1e9, 4), "value": round(extreme.value, 5)}
    where = {"vmax_v": label(pair), "n9_peak_v": label(high), "cbg_peak_v": label(gate),
             "n5_trough_v": label(low),
             "n5_n9_v": label(tub), "forward_v": label(bias)}
    return values, where


def junction_figures(folder, header, deck, waves, netlist_text, vdd, instance="xdut"):
    """Peak forward current and largest charge per edge of the driver's junctions.

    Every group goes to junctions.json in folder, largest peak first. The
    figures are those of the group with the largest peak, of the group with
    the largest charge, and the current that both emitters of the tub's PNPN
    carry at one moment.
    """
    node = node_map(deck, waves, instance)
    lines = junctions.device_lines(netlist_text, CELL)
    found = junctions.junctions(lines)
    curves = junctions.sweep(folder, Path(header).resolve(), lines, found)
    named = stress.names(stress.devices(netlist_text, CELL), stress.devices(SCHEMATIC.read_text(), CELL))
    moments = edges(waves, node, vdd)
    amps = junctions.conduction(waves, node, found, curves)
    table = junctions.groups(waves["time"], found, amps, named, [t for t, _ in moments])
    both, both_time = junctions.coincident(waves["time"], found, amps)
    (Path(folder) / "junctions.json").write_text(json.dumps(
        [{"group": g.name, "peak_ua": g.peak * 1e6, "peak_ns": g.peak_time * 1e9,
          "charge_fc": g.charge * 1e15, "span_ns": g.charge_start * 1e9} for g in table], indent=1))
    high = table[0]
    most = max(table, key=lambda group: group.charge)

    def label(group, value, at):
        before = [(t, name) for t, name in moments if t <= at]
        edge, since = (before[-1][1], at - before[-1][0]) if before else ("start", at)
        return {"device": group.name, "schematic": "", "what": "forward current",
                "time_ns": round(at * 1e9, 4), "edge": edge, "after_ns": round(since * 1e9, 4),
                "value": round(value, 5)}
    values = {"junction_peak_ua": high.peak * 1e6, "junction_charge_fc": most.charge * 1e15,
              "pnpn_ua": both * 1e6}
    tub = junctions.Group("n9 and n5 emitters", both, both_time, 0.0, 0.0)
    where = {"junction_peak_ua": label(high, high.peak * 1e6, high.peak_time),
             "junction_charge_fc": label(most, most.charge * 1e15, most.charge_start),
             "pnpn_ua": label(tub, both * 1e6, both_time)}
    return values, where


def run(bench, folder, netlist, header, load=None):
    """Figures of one bench at one corner, as {name: value}, and notes."""
    if bench not in BENCHES:
        raise CharError(f"no bench {bench}; the benches are {', '.join(BENCHES)}")
    values, notes = {}, {}
    for name in BENCHES[bench]:
        more, where = run_deck(name, folder, netlist, header, load)
        values |= more
        notes |= where
    return values, notes


def run_deck(name, folder, netlist, header, load=None, template=None):
    """Figures of one deck at one corner, as {name: value}, and notes."""
    folder = Path(folder)
    if name not in FIGURES:
        raise CharError(f"no deck {name}; the decks are {', '.join(FIGURES)}")
    template = Path(template or ROOT / "benches" / f"{name}.sp")
    try:
        text = Path(netlist).read_text()
        body = template.read_text()
    except OSError as error:
        raise CharError(f"cannot read {error.filename}: {error.strerror}") from None
    load = load or FIXED_LOAD[name]
    if load is None:
        raise CharError(f"the {name} deck needs a load on Y (SIGNOFF_CLOAD)")
    probed = with_probes(text)
    (folder / "driver.spice").write_text(probed)
    deck = compose(body, header, "driver.spice", {"cload": load} | tub_geometry(),
                   raw=f"{name}.raw")
    check_tubs(deck)
    log, raw = simulate(folder, deck, name)
    values = figures(log, FIGURES[name])
    notes = {}
    vdd = float(re.search(r"(?im)^\.param\s+vdd\s*=\s*(\S+)", Path(header).read_text())[1])
    if name in ("driver", "stress"):
        waves = read_raw(raw)
        values["restore_ps"] = restore(waves, node_map(deck, waves, "xdut"), vdd, _held_windows(log)) * 1e12
    if name == "cboot":
        held(values, vdd)
    if name == "stress":
        moved(values)
        more, notes = stress_figures(deck, waves, probed, vdd)
        values |= more
        more, where = junction_figures(folder, header, deck, waves, probed, vdd)
        values |= more
        notes |= where
    raw.unlink(missing_ok=True)
    return values, notes


def held(values, vdd):
    """Takes the AC bench's operating point, and refuses one that is not the held state.

    The bench is meant for Y low with n5 at VSS and n9 and cbg at VDD. A
    node off its value by more than the restore band, or Y above a tenth of
    VDD, is another point, whose capacitance is not the row's.
    """
    held_nodes = {"n5": (values.pop("n5_held_v"), 0.0), "n9": (values.pop("n9_held_v"), vdd),
                  "cbg": (values.pop("cbg_held_v"), vdd)}
    for net, (volts, meant) in held_nodes.items():
        if abs(volts - meant) > RESTORE_BAND * vdd:
            raise CharError(f"the AC bench's operating point has {net} at {volts:.4f} V, "
                            f"not {meant} V")
    y = values.pop("y_held_v")
    if abs(y) > vdd / 10:
        raise CharError(f"the AC bench's operating point has Y at {y:.4f} V, not low")


def moved(values):
    """Takes the stress deck's checks that every edge moved Y, and refuses a miss."""
    for name in ("y_set_ok", "y_clear_ok"):
        if values.pop(name) != 1:
            raise CharError(f"{name} is not 1: an edge of the stress deck did not move Y, "
                            "so its figures miss a transition")


def _held_windows(log):
    """(start, end) of the held states, from the deck's hold_N and hold_length."""
    starts = [float(value) for _, value in
              sorted(re.findall(r"(?im)^hold_(\d+)\s*=\s*(\S+)", log), key=lambda pair: int(pair[0]))]
    length = figures(log, ["hold_length"])["hold_length"]
    if not starts:
        raise CharError("the deck prints no held window")
    return [(start, start + length) for start in starts]


# ========================================================================
# Datasheet tables
# ========================================================================
CORNER_ORDER = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
LOAD_ORDER = ("1f", "1p", "2p", "3p", "4p")


def _records(folder, bench):
    found = []
    for path in sorted(Path(folder, bench).glob(f"*/{bench}.json")):
        try:
            found.append(json.loads(path.read_text()) | {"folder": str(path.parent)})
        except (OSError, ValueError) as error:
            raise CharError(f"cannot read {path}: {error}") from None
    if not found:
        raise CharError(f"{folder}/{bench} holds no {bench}.json")
    return found


def _grid(head, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(head, *rows)]
    rule = " ".join("=" * width for width in widths)
    line = lambda cells: " ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(head), rule, *map(line, rows), rule])


def tables(folder):
    """RST tables of every driver and stress run under signoff's spec folder."""
    driver = sorted(_records(folder, "driver"), key=lambda r: CORNER_ORDER.index(r["corner"]))
    head = ["Corner", "tplh", "tphl", "Mismatch", "Far tplh", "Far tphl", "Far spread",
            "Boost", "Cin UP", "Cin DN", "Restore", "Cboot"]
    keys = ["tplh_ps", "tphl_ps", "mismatch_ps", "tplh_far_ps", "tphl_far_ps", "far_mismatch_ps",
            "boost_v", "cin_up_ff", "cin_dn_ff", "restore_ps", "cboot_ff"]
    formats = ["{:.1f}"] * 6 + ["{:.3f}"] + ["{:.2f}"] * 2 + ["{:.0f}", "{:.1f}"]
    rows = [[r["corner"], *(f.format(r["values"][k]) for f, k in zip(formats, keys))] for r in driver]
    stress_runs = sorted(_records(folder, "stress"), key=lambda r: (
        CORNER_ORDER.index(r["corner"]), float(r["vdd"]), LOAD_ORDER.index(r["cload"])))
    head2 = ["Corner", "VDD", "Load", "Pair", "Device", "After", "n9 peak", "cbg peak", "n5 trough",
             "n5 - n9", "Forward", "Junction", "After", "Restore"]
    rows2 = []
    for r in stress_runs:
        values, where = r["values"], r["where"]
        pair, bias = where["vmax_v"], where["forward_v"]
        rows2.append([r["corner"], r["vdd"], r["cload"] + "F", f"{values['vmax_v']:.3f}",
                      _place(pair), _moment(pair), f"{values['n9_peak_v']:.3f}",
                      f"{values['cbg_peak_v']:.3f}",
                      f"{values['n5_trough_v']:.3f}", f"{values['n5_n9_v']:.3f}",
                      f"{values['forward_v']:.3f}", _place(bias), _moment(bias),
                      f"{values['restore_ps']:.0f}"])
    cpu = {bench: sum(r["cpu_s"] for r in records) for bench, records in
           (("driver", driver), ("stress", stress_runs))}
    return _grid(head, rows) + "\n\n" + _grid(head2, rows2) + "\n\n" + \
        junction_tables(stress_runs) + "\n\n" + \
        f"CPU time: driver {cpu['driver']:.0f} s in {len(driver)} runs, " \
        f"stress {cpu['stress']:.0f} s in {len(stress_runs)} runs\n"


JUNCTION_FLOOR_UA = 0.01               # groups below this peak are left out of the table
WATCHED = ("M0 VDD>n9", "M4 n5>b")      # the two junctions of design review finding 21


def _junction_records(runs):
    found = []
    for r in runs:
        path = Path(r["folder"], "junctions.json")
        try:
            found.append((r, json.loads(path.read_text())))
        except (OSError, ValueError) as error:
            raise CharError(f"cannot read {path}: {error}") from None
    return found


def junction_tables(runs):
    """Slow corner's conducting junctions, and the watched two at every corner."""
    records = _junction_records(runs)
    worst = {}
    for r, table in records:
        if r["corner"] != "slow_1p08V_125C":
            continue
        for g in table:
            kept = worst.get(g["group"])
            if g["peak_ua"] >= JUNCTION_FLOOR_UA and (kept is None or g["peak_ua"] > kept[0]["peak_ua"]):
                worst[g["group"]] = (g, r)
    rows = [[name, f"{g['peak_ua']:.3g}", r["vdd"], r["cload"] + "F", f"{g['charge_fc']:.3g}"]
            for name, (g, r) in sorted(worst.items(), key=lambda item: -item[1][0]["peak_ua"])]
    if not rows:
        raise CharError("the slow corner's stress runs hold no conducting junction")
    first = _grid(["Junction", "Peak uA", "VDD", "Load", "Charge fC"], rows)
    rows = []
    for corner in CORNER_ORDER:
        row = [corner]
        for name in WATCHED:
            best = None
            for r, table in records:
                for g in table:
                    if r["corner"] == corner and g["group"] == name and \
                            (best is None or g["peak_ua"] > best[0]["peak_ua"]):
                        best = (g, r)
            if best is None:
                raise CharError(f"no stress run at {corner} reports the junction {name}")
            g, r = best
            row += [f"{g['peak_ua']:.3g}", f"{g['charge_fc']:.3g}", f"{r['vdd']} {r['cload']}F"]
        both = [(r["values"]["pnpn_ua"], r) for r, _ in records if r["corner"] == corner]
        value, r = max(both, key=lambda pair: pair[0])
        rows.append(row + [f"{value:.3g}", f"{r['vdd']} {r['cload']}F"])
    head = ["Corner"] + [f"{name} {what}" for name in WATCHED for what in ("uA", "fC", "at")] + \
        ["PNPN uA", "at"]
    return first + "\n\n" + _grid(head, rows)


def _place(where):
    """Schematic device (or extracted, or well) and the nets of a worst value."""
    nets = where["what"].replace(" against ", "-").replace(" over ", ">")
    return f"{where['schematic'] or where['device']} {nets}"


def _moment(where):
    return f"{where['edge'].replace(' ', '')}+{where['after_ns'] * 1e3:.0f}ps"


# ========================================================================
# signoff's command
# ========================================================================
def main(argv):
    if len(argv) == 2 and argv[0] == "tables":
        try:
            print(tables(argv[1]), end="")
        except CharError as error:
            print(f"benches: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 1:
        print("usage: python -m sg13dp.benches driver|stress\n"
              "       python -m sg13dp.benches tables SPEC_FOLDER", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        netlist = os.environ["SIGNOFF_NETLIST"]
        header = os.environ["SIGNOFF_HEADER"]
    except KeyError as error:
        print(f"benches: {error.args[0]} is not set; signoff runs this command", file=sys.stderr)
        return 2
    try:
        values, notes = run(argv[0], folder, netlist, header, os.environ.get("SIGNOFF_CLOAD"))
    except CharError as error:
        print(f"benches: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for name, where in notes.items():
        print(f"# {name} binds on {where['device']} {where['schematic']} ({where['what']}) "
              f"at {where['time_ns']} ns")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    record = {"bench": argv[0], "corner": os.environ.get("SIGNOFF_CORNER", ""),
              "vdd": os.environ.get("SIGNOFF_VDD", ""), "cload": os.environ.get("SIGNOFF_CLOAD", ""),
              "cpu_s": round(used.ru_utime + used.ru_stime, 2), "values": values, "where": notes}
    (folder / f"{argv[0]}.json").write_text(json.dumps(record, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
