# ------------------------------------------------------------------------
# junctions.py  conduction of the J-driver's source and drain junctions
# ------------------------------------------------------------------------
"""Forward current of every source and drain junction of the driver.

The compact model keeps each junction inside its device, so a body
terminal's current in a transient is the junction's conduction plus the
charge that its depletion and diffusion capacitances move, and the two
cannot be told apart there.  The conduction is taken quasi-statically
instead.  One DC sweep at the bench's corner biases each source and drain
junction of the extracted netlist alone, as a copy of its own device line,
and reads its current from a source on the body; the bench's raw file gives
each junction's voltage, and its current at each moment is read off its
sweep.  The fingers of one schematic device whose junctions join the same
two nets are summed, and charge is the integral of that sum between two
input edges.  Reverse bias counts as no current, and a forward bias past
the sweep fails, since the curve is not extrapolated.
"""
import math
from dataclasses import dataclass
from pathlib import Path

from sg13dp import stress
from sg13dp.char import CharError
from sg13dp.char.measure import read_raw

SWEEP_TOP = 1.30        # V of forward bias, past the 1.32 V supply's junctions
SWEEP_STEP = 0.01
FLOOR = 1e-18           # A, the smallest current the interpolation takes a log of


@dataclass(frozen=True)
class Junction:
    """One source or drain junction of one extracted device."""
    device: str
    terminal: str        # "d" or "s"
    p: str               # net on its p side
    n: str               # net on its n side
    kind: str            # nmos or pmos


@dataclass(frozen=True)
class Group:
    """Figures of one schematic device's junctions between two nets."""
    name: str            # "M0 VDD>n9": schematic device, p net > n net
    peak: float          # A
    peak_time: float     # s
    charge: float        # C, the largest over the spans between input edges
    charge_start: float  # s, the start of that span


# ========================================================================
# Netlist
# ========================================================================
def device_lines(text, cell):
    """[(name, kind, (d, g, s, b), parameters)] of every thin-oxide device."""
    found = []
    for line in stress.subcircuit(text, cell)[1]:
        words = line.split()
        if len(words) < 6 or words[0][0].upper() not in "XM":
            continue
        model = words[5].lower()
        if model not in stress.MODELS:
            if any(word.lower() in stress.MODELS for word in words):
                raise CharError(f"cannot read the device line {line!r}")
            continue
        found.append((words[0], stress.MODELS[model], tuple(words[1:5]),
                      " ".join(word for word in words[6:] if "=" in word)))
    if not found:
        raise CharError(f"{cell} holds no sg13_lv device")
    return found


def junctions(lines):
    """Every source and drain junction whose net is not the device's body."""
    found = []
    for name, kind, (d, _, s, b), _ in lines:
        for terminal, net in (("d", d), ("s", s)):
            if net == b:
                continue
            p, n = (b, net) if kind == "nmos" else (net, b)
            found.append(Junction(name, terminal, p, n, kind))
    return found


def sweep_deck(title, header, lines, found):
    """Deck of one DC sweep that biases each junction alone, forward.

    The swept node f is the junction's p side and 0 its n side. The
    device's other source or drain sits at its body's potential, and its
    gate at the potential of its source side, so that the channel stays off
    and the body source carries only the junction's current.
    """
    params = {name: (kind, text) for name, kind, _, text in lines}
    cards = [f"* {title}", f'.include "{header}"', "vf f 0 0"]
    for index, junction in enumerate(found):
        kind, text = params[junction.device]
        body = f"b{index}"
        if kind == "nmos":
            # body (p) forward from f, the junction's n+ terminal at 0
            cards.append(f"vs{index} f {body} 0")
            here, other, gate = "0", "f", "0"
        else:
            # the junction's p+ terminal at f, body (n) at 0 through the source
            cards.append(f"vs{index} {body} 0 0")
            here, other, gate = "f", "0", "f"
        d, s = (here, other) if junction.terminal == "d" else (other, here)
        cards.append(f"xj{index} {d} {gate} {s} {body} sg13_lv_{kind} {text}")
    cards += [f".dc vf 0 {SWEEP_TOP} {SWEEP_STEP}", ".control", "set filetype=binary", "run",
              "write sweep.raw", "quit", ".endc", ".end"]
    return "\n".join(cards) + "\n"


def sweep(folder, header, lines, found):
    """{index: (volts, amps)} of each junction, from one ngspice run in folder."""
    from sg13dp.benches import simulate          # benches imports this module

    _, raw = simulate(Path(folder), sweep_deck("junction sweep", header, lines, found), "sweep")
    waves = read_raw(raw, axis="v(v-sweep)")
    raw.unlink()
    curves = {}
    for index in range(len(found)):
        amps = waves.get(f"i(vs{index})")
        if amps is None:
            raise CharError(f"the junction sweep has no current of junction {index}")
        curves[index] = (list(waves["v(v-sweep)"]), list(amps))
    return curves


# ========================================================================
# Currents over the bench's waves
# ========================================================================
def current(curve, volts):
    """Current of one junction at a forward bias, log-interpolated on its sweep."""
    xs, ys = curve
    if volts <= 0:
        return 0.0
    if volts > xs[-1] + 1e-12:
        raise CharError(f"a junction is forward-biased by {volts:.3f} V, past the sweep's "
                        f"{xs[-1]:.2f} V")
    step = xs[1] - xs[0]
    k = min(int(volts / step), len(xs) - 2)
    a, b = (math.log(max(abs(y), FLOOR)) for y in (ys[k], ys[k + 1]))
    share = (volts - xs[k]) / (xs[k + 1] - xs[k])
    return math.exp(a + share * (b - a))


def conduction(waves, node, found, curves):
    """Current of each junction at each solver point of the waves."""
    time = waves["time"]
    amps = []
    for index, junction in enumerate(found):
        across = stress.difference(waves, node(junction.p), node(junction.n), len(time))
        amps.append([current(curves[index], volts) for volts in across])
    return amps


def groups(time, found, amps, named, edges):
    """Group figures, largest peak first, of every device that conducts at all.

    amps holds each junction's current over time, named maps an extracted
    device to its schematic name, and edges holds the times of the input
    edges, which bound the spans of the charge.
    """
    sums = {}
    for junction, wave in zip(found, amps):
        key = f"{named.get(junction.device) or junction.device} {junction.p}>{junction.n}"
        total = sums.setdefault(key, [0.0] * len(time))
        for i, value in enumerate(wave):
            total[i] += value
    bounds = [time[0]] + sorted(t for t in edges if time[0] < t < time[-1]) + [time[-1]]
    found_groups = []
    for key, total in sums.items():
        peak = max(range(len(total)), key=total.__getitem__)
        if total[peak] <= 0:
            continue
        charge, start = 0.0, bounds[0]
        for low, high in zip(bounds, bounds[1:]):
            inside = [i for i, t in enumerate(time) if low <= t <= high]
            q = sum((time[j] - time[i]) * (total[i] + total[j]) / 2 for i, j in zip(inside, inside[1:]))
            if q > charge:
                charge, start = q, low
        found_groups.append(Group(key, total[peak], time[peak], charge, start))
    if not found_groups:
        raise CharError("no junction of the driver conducts at all, which the sweep cannot give")
    return sorted(found_groups, key=lambda group: -group.peak)


def coincident(time, found, amps, well="n9", tub="n5"):
    """Largest current that both emitters of the tub's PNPN carry at one moment.

    The p emitters are every P+ junction into the n9 NWell and the n
    emitters every N+ junction out of the n5 PWell. The thyristor needs
    both to conduct at once, so the figure at each moment is the smaller
    of the two sums. Returns (current, time).
    """
    holes = [wave for junction, wave in zip(found, amps) if junction.n == well]
    electrons = [wave for junction, wave in zip(found, amps) if junction.p == tub]
    if not holes or not electrons:
        raise CharError(f"the driver has no junction into {well} or none out of {tub}")
    both = [min(sum(wave[i] for wave in holes), sum(wave[i] for wave in electrons))
            for i in range(len(time))]
    peak = max(range(len(both)), key=both.__getitem__)
    return both[peak], time[peak]
