# ------------------------------------------------------------------------
# deck.py  ngspice decks of the characteriser
# ------------------------------------------------------------------------
"""Transient decks that toggle one input under a fixed side state, and
the DC deck of the leakage states.

A transient starts with the input high, drops it once to give the cell
its history, and then measures edge 1 (input rising) and edge 2 (input
falling), each followed by a window in which every node settles.
"""

import re

from sg13dp.char import CharError, grid
from sg13dp.char.corners import TRAN_OPTIONS, header

# settling time after a ramp, per pF of load and fixed; the slow corner
# at 0.3 pF needs about 13 ns to come within 2 % of a rail
SETTLE_NS_PER_PF = 60.0
SETTLE_NS = 0.5
START_NS = 0.05
EDGES = (1, 2)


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


def timeline(slew_ns, load_pf):
    """(ramp, window, edge starts, stop time) in s for one load."""
    ramp = slew_ns * grid.RAMP_PER_SLEW * 1e-9
    window = ramp + (SETTLE_NS + SETTLE_NS_PER_PF * load_pf) * 1e-9
    start = START_NS * 1e-9
    first = start + window
    second = first + window
    return ramp, window, {1: first, 2: second}, second + window


def _pwl(points):
    return "[ " + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + " ]"


def measures(name, edge, load, output, pin, vdd, sense, t0, window):
    """Measure lines of one output at one edge, and the names they set.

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
    tag = f"{name}{edge}_{load}"
    lines = [
        f"meas tran dly{tag} trig v({node(pin)}) val={half:g} {into}=1 td={t0:.6g} "
        f"targ v({node(output)}) val={half:g} {out}=1 td={t0:.6g}",
        f"meas tran sl{tag} trig v({node(output)}) val={first:g} {out}=1 td={t0:.6g} "
        f"targ v({node(output)}) val={second:g} {out}=1 td={t0:.6g}",
        f"meas tran xf{tag} when v({node(output)})={half:g} cross=1 td={t0:.6g}",
        f"meas tran xl{tag} when v({node(output)})={half:g} cross=last from={t0:.6g} to={end:.6g}",
        f"meas tran vs{tag} find v({node(output)}) at={t0:.6g}",
        f"meas tran ve{tag} find v({node(output)}) at={end:.6g}",
    ]
    return lines, [f"{kind}{tag}" for kind in ("dly", "sl", "xf", "xl", "vs", "ve")]


def transient(cell, netlist, ports, corner, function, pin, state, slew_ns, loads_pf, outputs):
    """Deck for one input, side state and slew over several loads.

    outputs is {output: sense} of the outputs that switch in this state.
    Returns (deck text, names of every printed figure).
    """
    vdd = corner.vdd
    side = dict(state)
    lines = [header(corner, f"{cell} {pin} under {state_text(state)}, slew {slew_ns} ns"),
             f'.include "{netlist}"',
             f"xdut {' '.join(node(p) for p in ports)} {cell}",
             f"vvdd vdd 0 {vdd:g}",
             "vvss vss 0 0"]
    for name in function.inputs:
        if name == pin:
            lines.append(f"v{node(name)} {node(name)} 0 pwl(0 {vdd:g} 1 {vdd:g})")
        else:
            lines.append(f"v{node(name)} {node(name)} 0 {vdd * side[name]:g}")
    for name in function.outputs:
        lines.append(f"cl{node(name)} {node(name)} 0 {grid.LOADS_PF[0]}p")
    lines.append(f".option {TRAN_OPTIONS} abstol={corner.abstol:.3g}")
    lines.append(".control")

    names = []
    for index, load in loads_pf:
        ramp, window, starts, stop = timeline(slew_ns, load)
        first, second = starts[1], starts[2]
        wave = [(0, vdd), (START_NS * 1e-9, vdd), (START_NS * 1e-9 + ramp, 0),
                (first, 0), (first + ramp, vdd), (second, vdd), (second + ramp, 0),
                (1000, 0)]
        tmax = max(min(ramp / 4, stop / 50), 1e-12)
        for name in outputs:
            lines.append(f"alter cl{node(name)} = {load * 1e-12:.6g}")
        lines.append(f"alter @v{node(pin)}[pwl] = {_pwl(wave)}")
        lines.append(f"tran {stop / 1000:.6g} {stop:.6g} 0 {tmax:.6g}")
        for edge in EDGES:
            t0 = starts[edge]
            tag = f"{edge}_{index}"
            lines += [f"meas tran qdd{tag} integ i(vvdd) from={t0:.6g} to={t0 + window:.6g}",
                      f"meas tran qin{tag} integ i(v{node(pin)}) from={t0:.6g} to={t0 + window:.6g}"]
            names += [f"qdd{tag}", f"qin{tag}"]
            for position, (output, sense) in enumerate(outputs.items()):
                more, printed = measures(f"o{position}_", edge, index, output, pin, vdd,
                                         sense, t0, window)
                lines += more
                names += printed
        for name in function.outputs:
            lines.append(f"alter cl{node(name)} = {grid.LOADS_PF[0] * 1e-12:.6g}")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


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
