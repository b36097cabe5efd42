# ------------------------------------------------------------------------
# deck.py  ngspice decks of the characteriser
# ------------------------------------------------------------------------
"""Transient decks that toggle one input under a fixed side state, and
the DC deck of the leakage states.

One transient runs every input slew at one load.  The input starts high
and drops once at the first slew to give the cell its history, and then
rises (edge 1) and falls (edge 2) once at each slew in turn, every edge
followed by a window in which every node settles.
"""

import math
import re
from dataclasses import dataclass, replace

from sg13dp.char import CharError, grid
from sg13dp.char.corners import TRAN_OPTIONS, header
from sg13dp.char.measure import Measure

# settling time after a ramp, per pF of load and fixed; the slow corner
# at 0.3 pF needs about 13 ns to come within 2 % of a rail
SETTLE_NS_PER_PF = 60.0
SETTLE_NS = 0.5
START_NS = 0.05
EDGES = (1, 2)

# Each input ramp is drawn in straight pieces of at most this length.
# ngspice steps onto every corner of a source, so a slow ramp is followed
# closely while the window after it is left to the truncation error
# control; with the ramp in one piece the energy of the largest slew came
# out up to 0.65 fJ off a tight reference.
RAMP_SEGMENT_NS = 0.5


def subckt_ports(netlist, cell):
    """Port order of cell's .subckt line in a SPICE netlist."""
    try:
        text = open(netlist).read()
    except OSError as error:
        raise CharError(f"cannot read {netlist}: {error.strerror}") from None
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.M | re.I)
    if match is None:
        raise CharError(f"{netlist} has no .subckt {cell}")
    return [port for port in match.group(1).split() if "=" not in port]


def node(port):
    return port.lower()


def ramp_s(slew_ns):
    return slew_ns * grid.RAMP_PER_SLEW * 1e-9


def window_s(slew_ns, load_pf):
    """Time from the start of an edge's ramp to the end of its window."""
    return ramp_s(slew_ns) + (SETTLE_NS + SETTLE_NS_PER_PF * load_pf) * 1e-9


def ramp_points(start, ramp, level):
    """Corners of one input ramp to level, at most RAMP_SEGMENT_NS apart."""
    count = max(1, math.ceil(ramp / (RAMP_SEGMENT_NS * 1e-9) - 1e-9))
    return [(start + ramp * step / count, level if step == count else
             (1 - level) + (2 * level - 1) * step / count) for step in range(count + 1)]


def timeline(slews_ns, load_pf):
    """({(slew position, edge): start}, input wave in shares of VDD, stop) in s."""
    start = START_NS * 1e-9
    wave = [(0, 1)] + ramp_points(start, ramp_s(slews_ns[0]), 0)
    time = start + window_s(slews_ns[0], load_pf)
    starts = {}
    for position, slew in enumerate(slews_ns):
        for edge, level in ((1, 1), (2, 0)):
            starts[(position, edge)] = time
            wave += ramp_points(time, ramp_s(slew), level)
            time += window_s(slew, load_pf)
    return starts, wave, time


def _pwl(points, vdd):
    return "[ " + " ".join(f"{t:.6g} {v * vdd:.6g}" for t, v in points) + " ]"


def tag(edge, slew_index, load_index):
    return f"{edge}_{slew_index}_{load_index}"


def measures(name, edge, label, raw, output, pin, vdd, sense, t0, window):
    """Measures of one output at one edge.

    The first and last 50 % crossings of the output in the window are
    both taken, so that an output that crosses more than once is found.
    """
    rising_in = edge == 1
    rising_out = rising_in if sense == "positive_unate" else not rising_in
    into = "rise" if rising_in else "fall"
    out = "rise" if rising_out else "fall"
    low, high = vdd * grid.SLEW_LOW_PCT / 100, vdd * grid.SLEW_HIGH_PCT / 100
    half = vdd * grid.DELAY_PCT / 100
    first, second = (low, high) if rising_out else (high, low)
    end = t0 + window * 0.999
    pin_wave, out_wave = f"v({node(pin)})", f"v({node(output)})"
    key = f"{name}{label}"
    curved = (out_wave,)
    return [
        Measure(f"dly{key}", raw, "delay", (pin_wave, half, into, out_wave, half, out, t0), curved),
        Measure(f"sl{key}", raw, "delay", (out_wave, first, out, out_wave, second, out, t0), curved),
        Measure(f"xf{key}", raw, "first", (out_wave, half, t0), curved),
        Measure(f"xl{key}", raw, "last", (out_wave, half, t0, end), curved),
        Measure(f"vs{key}", raw, "find", (out_wave, t0)),
        Measure(f"ve{key}", raw, "find", (out_wave, end)),
    ]


@dataclass(frozen=True)
class Sweep:
    """Runs of one side state over slews and loads, (grid index, value) each.

    outputs is {output: sense} of the outputs that switch, and every one
    of them is measured.  swept carries the load of each run and the
    other switching outputs carry fixed_pf; without swept every switching
    output carries the run's load.  Outputs that do not switch carry the
    smallest load of the grid.
    """
    code: str            # prefix of its figures and raw files
    state: tuple
    outputs: dict
    slews: tuple
    loads: tuple
    swept: str = None
    fixed_pf: float = None


def transient(cell, netlist, ports, corner, function, pin, sweeps, stem):
    """Deck that toggles pin through every sweep, and the measures of it.

    Each run writes its waves to the raw file stem.CODE.LOAD.raw, and
    each figure is named CODE/NAME.
    """
    vdd = corner.vdd
    lines = [header(corner, f"{cell} {pin}"),
             f'.include "{netlist}"',
             f"xdut {' '.join(node(p) for p in ports)} {cell}",
             f"vvdd vdd 0 {vdd:g}",
             "vvss vss 0 0"]
    for name in function.inputs:
        if name == pin:
            lines.append(f"v{node(name)} {node(name)} 0 pwl(0 {vdd:g} 1 {vdd:g})")
        else:
            lines.append(f"v{node(name)} {node(name)} 0 0")
    for name in function.outputs:
        lines.append(f"cl{node(name)} {node(name)} 0 {grid.LOADS_PF[0]}p")
    lines.append(f".option {TRAN_OPTIONS} abstol={corner.abstol:.3g}")
    lines += [".control", "set filetype=binary"]

    found = []
    for sweep in sweeps:
        if sweep.swept is not None and (sweep.swept not in sweep.outputs or sweep.fixed_pf is None):
            raise CharError(f"{cell}: a swept output must switch and the others need a fixed load")
        lines += [f"alter v{node(name)} dc = {vdd * value:g}" for name, value in sweep.state]
        saved = [f"v({node(pin)})"] + [f"v({node(name)})" for name in sweep.outputs] \
            + ["i(vvdd)", f"i(v{node(pin)})"]
        slew_values = [value for _, value in sweep.slews]
        taken = []
        for load_index, load in sweep.loads:
            heaviest = load if sweep.swept is None else max(load, sweep.fixed_pf)
            starts, wave, stop = timeline(slew_values, heaviest)
            raw = f"{stem}.{sweep.code}.{load_index}.raw"
            for name in sweep.outputs:
                value = load if sweep.swept in (None, name) else sweep.fixed_pf
                lines.append(f"alter cl{node(name)} = {value * 1e-12:.6g}")
            lines.append(f"alter @v{node(pin)}[pwl] = {_pwl(wave, vdd)}")
            # The step is left to the truncation error control: a bound
            # over the whole run forces fine steps through every settled
            # window.
            end = stop + START_NS * 1e-9
            lines.append(f"tran {end / 1000:.6g} {end:.9g} 0 {end:.9g}")
            lines.append(f"write {raw} {' '.join(saved)}")
            for position, (slew_index, slew) in enumerate(sweep.slews):
                window = window_s(slew, heaviest)
                for edge in EDGES:
                    t0 = starts[(position, edge)]
                    label = tag(edge, slew_index, load_index)
                    taken += [Measure(f"qdd{label}", raw, "integ", ("i(vvdd)", t0, t0 + window)),
                              Measure(f"qin{label}", raw, "integ",
                                      (f"i(v{node(pin)})", t0, t0 + window))]
                    for place, (output, sense) in enumerate(sweep.outputs.items()):
                        taken += measures(f"o{place}_", edge, label, raw, output, pin, vdd,
                                          sense, t0, window)
            for name in sweep.outputs:
                lines.append(f"alter cl{node(name)} = {grid.LOADS_PF[0] * 1e-12:.6g}")
            lines.append("destroy all")
        found += [replace(item, name=f"{sweep.code}/{item.name}") for item in taken]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", found


def leakage(cell, netlist, ports, corner, function, states):
    """DC deck of every input state.

    It prints the power from all sources (lk) and from VDD alone (ls),
    the latter being what the energy of an edge is corrected by.
    """
    vdd = corner.vdd
    lines = [header(corner, f"{cell} leakage"),
             f'.include "{netlist}"',
             f"xdut {' '.join(node(p) for p in ports)} {cell}",
             f"vvdd vdd 0 {vdd:g}",
             "vvss vss 0 0"]
    lines += [f"v{node(name)} {node(name)} 0 0" for name in function.inputs]
    lines.append(".option klu abstol=1e-12 vntol=1e-6 itl1=1000")
    lines.append(".control")
    names = []
    for index, state in enumerate(states):
        for name, value in state:
            lines.append(f"alter v{node(name)} dc = {vdd * value:g}")
        lines.append("op")
        sources = [f"- {vdd:g} * i(vvdd)"]
        sources += [f"- {vdd * value:g} * i(v{node(name)})" for name, value in state]
        lines.append(f"let lk{index} = {' '.join(sources)}")
        lines.append(f"let ls{index} = - {vdd:g} * i(vvdd)")
        lines.append(f"print lk{index} ls{index}")
        names += [f"lk{index}", f"ls{index}"]
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def state_text(state):
    return " ".join(f"{name}={value}" for name, value in state) or "no side input"
