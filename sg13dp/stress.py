# ------------------------------------------------------------------------
# stress.py  terminal-pair and junction extremes of the J-driver
# ------------------------------------------------------------------------
import re
from dataclasses import dataclass

from sg13dp.char import CharError

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
TERMINALS = "dgsb"
PAIRS = ("dg", "ds", "db", "gs", "gb", "sb")


@dataclass(frozen=True)
class Device:
    name: str
    kind: str            # nmos or pmos
    nets: tuple          # drain, gate, source, body
    w: float             # um, one finger
    l: float             # um


@dataclass(frozen=True)
class Junction:
    """A p-n junction named by its p and n sides, not a device."""
    name: str
    p: str
    n: str


@dataclass(frozen=True)
class Extreme:
    value: float
    where: str           # device or node
    what: str            # terminal pair or junction
    time: float


# ========================================================================
# Netlist
# ========================================================================
def _number(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", word)
    if not match:
        raise CharError(f"{word!r} is not a number")
    return float(match[1]) * scale.get(match[2], 1.0)


def subcircuit(text, cell):
    """(ports, body lines) of one subcircuit of a netlist."""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not match:
        raise CharError(f"the netlist has no subcircuit {cell}")
    body = re.sub(r"\n\+", " ", match[2]).split("\n")
    return match[1].split(), [line for line in body if line.strip() and line[0] != "*"]


def devices(text, cell):
    """Every thin-oxide MOS of a subcircuit, as Device with widths in um."""
    found = []
    for line in subcircuit(text, cell)[1]:
        words = line.split()
        if words[0][0].upper() not in "XM":
            continue
        model = next((word for word in words[5:6] if word.lower() in MODELS), None)
        if model is None:
            if any(word.lower() in MODELS for word in words):
                raise CharError(f"cannot read the device line {line!r}")
            continue
        values = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        try:
            w, l = _number(values["w"]) * 1e6, _number(values["l"]) * 1e6
        except KeyError as error:
            raise CharError(f"{words[0]} has no {error.args[0]}") from None
        fingers = int(float(values.get("ng", values.get("nf", "1"))))
        found.append(Device(words[0], MODELS[model.lower()], tuple(words[1:5]), round(w / fingers, 6),
                            round(l, 6)))
    if not found:
        raise CharError(f"{cell} holds no sg13_lv device")
    return found


def names(extracted, schematic):
    """{extracted device: schematic device} where the nets and size single one out."""
    def key(device):
        d, g, s, b = device.nets
        return device.kind, g, b, frozenset((d, s)), round(device.w, 3), round(device.l, 3)

    by_key = {}
    for device in schematic:
        by_key.setdefault(key(device), []).append(device.name)
    return {device.name: by_key[key(device)][0] for device in extracted
            if len(by_key.get(key(device), [])) == 1}


# ========================================================================
# Extremes
# ========================================================================
def _wave(waves, node):
    if node is None:
        return None
    try:
        return waves[node]
    except KeyError:
        raise CharError(f"the raw file has no vector {node}") from None


def difference(waves, high, low, count):
    one, two = _wave(waves, high), _wave(waves, low)
    if one is None and two is None:
        return [0.0] * count
    if two is None:
        return list(one)
    if one is None:
        return [-value for value in two]
    return [a - b for a, b in zip(one, two)]


def _largest(values):
    index = max(range(len(values)), key=values.__getitem__)
    return values[index], index


def _worst(candidates, waves, node):
    """Extreme of the largest value over (where, what, high net, low net, magnitude)."""
    time, worst = waves["time"], None
    for where, what, high, low, magnitude in candidates:
        values = difference(waves, node(high), node(low), len(time))
        value, index = _largest([abs(v) for v in values] if magnitude else values)
        if worst is None or value > worst.value:
            worst = Extreme(value, where, what, time[index])
    return worst


def pair_stress(devices, waves, node):
    """Largest |V| between two terminals of any device.

    node maps a net to its vector in waves, or to None for ground.
    """
    candidates = []
    for device in devices:
        for pair in PAIRS:
            one, two = (device.nets[TERMINALS.index(letter)] for letter in pair)
            if one != two:
                candidates.append((device.name, f"{one} against {two}", one, two, True))
    worst = _worst(candidates, waves, node)
    if worst is None:
        raise CharError("no device has two terminals on different nets")
    return worst


def junctions(devices, wells):
    """Every source, drain and well junction as Junction(p side, n side)."""
    found = list(wells)
    for device in devices:
        d, _, s, b = device.nets
        for net in dict.fromkeys((d, s)):
            if net == b:
                continue
            p, n = (b, net) if device.kind == "nmos" else (net, b)
            found.append(Junction(device.name, p, n))
    return found


def forward(junctions, waves, node):
    """Largest forward bias, p side above n side, of any junction."""
    worst = _worst([(junction.name, f"{junction.p} over {junction.n}", junction.p, junction.n, False)
                    for junction in junctions], waves, node)
    if worst is None:
        raise CharError("no junction to judge")
    return worst


def peak(waves, vector, lowest=False):
    """Highest (or lowest) value of one vector and its time."""
    values = _wave(waves, vector)
    if values is None:
        raise CharError("a ground node has no peak")
    signed = [-v for v in values] if lowest else list(values)
    value, index = _largest(signed)
    return Extreme(-value if lowest else value, vector, "lowest" if lowest else "highest",
                   waves["time"][index])
