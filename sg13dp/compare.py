# ------------------------------------------------------------------------
# compare.py  sg13dp cells beside the kit's nearest cells
# ------------------------------------------------------------------------
"""Writes the kit comparison from the Liberty files of both libraries.

Every figure is read at a grid point that both libraries share.  Where a
cell has several timing or internal_power groups for one input, the
largest value of them is taken, with or without a when condition.
"""

import argparse
import math
import os
import re
import sys
import textwrap
from dataclasses import dataclass

from sg13dp import libread
from sg13dp.char import grid
from sg13dp.libread import LibertyError

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
OUR_LIBRARY = "sg13dp_{corner}.lib"
KIT_LIBRARY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"



@dataclass
class Composition:
    """Kit cells joined by nets, standing for one sg13dp cell."""
    cells: dict          # instance -> (kit cell, {pin: net})
    inputs: tuple
    outputs: tuple

    def names(self):
        return [kit_cell for kit_cell, _ in self.cells.values()]


# the kit has no full adder; CI takes the fast inputs, as in the block
FULL_ADDER = Composition(
    cells={"sum1":     ("sg13g2_xor2_1", {"A": "A", "B": "B", "X": "t"}),
           "sum2":     ("sg13g2_xor2_1", {"A": "t", "B": "CI", "X": "S"}),
           "generate": ("sg13g2_and2_1", {"A": "A", "B": "B", "X": "g"}),
           "carry":    ("sg13g2_a21o_1", {"A1": "t", "A2": "CI", "B1": "g", "X": "CO"})},
    inputs=("A", "B", "CI"),
    outputs=("CO", "S"))

CARRY = Composition(
    cells={"aoi":    ("sg13g2_a22oi_1", {"A1": "G1", "A2": "G2", "B1": "P", "B2": "CI", "Y": "con"}),
           "invert": ("sg13g2_inv_1",   {"A": "con", "Y": "CO"})},
    inputs=("G1", "G2", "P", "CI"),
    outputs=("CO",))

STROBE = Composition(
    cells={"enable": ("sg13g2_inv_1",   {"A": "EN", "Y": "enb"}),
           "up":     ("sg13g2_nor2_2",  {"A": "SB", "B": "enb", "Y": "UP"}),
           "down":   ("sg13g2_nand2_2", {"A": "SB", "B": "EN", "Y": "DN"})},
    inputs=("SB", "EN"),
    outputs=("UP", "DN"))

# kit pins named otherwise than the sg13dp cell's
KIT_PINS = {
    "sg13g2_xnor2_1": {"Y": "X"},
}

# sg13dp cell and the kit cells it stands for
PAIRS = {
    "sg13dp_xor2_1":  ["sg13g2_xor2_1"],
    "sg13dp_xnor2_1": ["sg13g2_xnor2_1"],
    "sg13dp_fa_1":    FULL_ADDER,
    "sg13dp_gp_1":    CARRY,
    "sg13dp_updn_1":  STROBE,
}

SLEW = grid.SLEWS_NS[1]
LOADS = (grid.KIT_LOADS_PF[0], grid.KIT_LOADS_PF[3], grid.KIT_LOADS_PF[-1])
ENERGY_LOAD = grid.KIT_LOADS_PF[3]

# the ps, fJ and pW of the document assume these units
UNITS = {
    "time_unit":            "1ns",
    "voltage_unit":         "1V",
    "capacitive_load_unit": "1pf",
    "leakage_power_unit":   "1pW",
}

# both libraries of a corner must measure alike
MATCHED = ("nom_voltage", "nom_temperature",
           "input_threshold_pct_rise", "input_threshold_pct_fall",
           "output_threshold_pct_rise", "output_threshold_pct_fall",
           "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
           "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")

SLEW_AXES = ("input_net_transition", "input_transition_time")
LOAD_AXIS = "total_output_net_capacitance"

EDGES = ("rise", "fall")
TIMING = {"delay": {"rise": "cell_rise", "fall": "cell_fall"},
          "slew":  {"rise": "rise_transition", "fall": "fall_transition"}}


class CompareError(ValueError):
    """The libraries cannot give a true comparison."""


# ========================================================================
# Reading
# ========================================================================
def kit_path(corner, pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise CompareError("PDK_ROOT is not set, so the kit's Liberty cannot be found")
    return os.path.join(root, KIT_LIBRARY.format(corner=corner))


def read_library(path):
    """The library group of path, refused unless its units are UNITS."""
    library = libread.read(path)
    if library.kind != "library":
        raise CompareError(f"{path} holds a {library.kind} group, not a library")
    for key, wanted in UNITS.items():
        if key == "capacitive_load_unit":
            args = library.complex_args(key)
            found = None
            if args and len(args) == 2:
                try:
                    found = f"{float(args[0]):g}{args[1].lower()}"
                except ValueError:
                    found = ",".join(args)
        else:
            found = library.get(key)
        if found is None:
            raise CompareError(f"{path} gives no {key}")
        if found.replace(" ", "") != wanted:
            raise CompareError(f"{path}: {key} is {found}, not {wanted}")
    return library


def revision(library):
    text = library.get("revision")
    if not text:
        raise CompareError(f"library {library.name} has no revision")
    match = re.fullmatch(r"\$Revision:\s*(\S+)\s*\$", text.strip())
    return match.group(1) if match else text.strip()


def match_corner(ours, kit):
    for key in MATCHED:
        if abs(ours.number(key) - kit.number(key)) > 1e-9:
            raise CompareError(f"{key} of {ours.name} is {ours.get(key)}, "
                               f"but {kit.get(key)} in {kit.name}")


def _templates(library):
    return {group.name: group
            for kind in ("lu_table_template", "power_lut_template")
            for group in library.each(kind)}


def _value(templates, table, load):
    """The value of table at SLEW and load, after checking its axes."""
    template = templates.get(table.name)
    if template is None:
        raise CompareError(f"{table.kind} (line {table.line}) uses template "
                           f"{table.name!r}, which the library does not define")
    if (template.get("variable_1") not in SLEW_AXES
            or template.get("variable_2") != LOAD_AXIS):
        raise CompareError(f"template {template.name} is not input slew by load")
    return libread.lookup(table, SLEW, load)


def _table(group, kind):
    found = group.each(kind)
    if len(found) != 1:
        raise CompareError(f"{group.kind} group of related pin {group.get('related_pin')} "
                           f"(line {group.line}) has {len(found)} {kind} tables, not one")
    return found[0]


def _related(group):
    pins = group.get("related_pin", "").split()
    if not pins:
        raise CompareError(f"{group.kind} group (line {group.line}) has no related_pin")
    return pins


def cell_figures(library, name):
    """Area, leakage and the worst timing and energy of cell name.

    delay and slew are keyed (output, input, edge, load), energy
    (output, input).
    """
    cells = library.each("cell", name)
    if len(cells) != 1:
        raise CompareError(f"library {library.name} has {len(cells)} cells {name}, not one")
    cell = cells[0]
    templates = _templates(library)
    figures = {"area": cell.number("area"),
               "leakage": cell.number("cell_leakage_power"),
               "delay": {}, "slew": {}, "energy": {}}

    outputs = [pin for pin in cell.each("pin") if pin.get("direction") == "output"]
    if not outputs:
        raise CompareError(f"cell {name} has no output pin")

    for pin in outputs:
        timings = pin.each("timing")
        powers = pin.each("internal_power")
        if not timings:
            raise CompareError(f"pin {pin.name} of {name} has no timing groups")
        if not powers:
            raise CompareError(f"pin {pin.name} of {name} has no internal_power groups")

        for group in timings:
            for related in _related(group):
                for quantity, kinds in TIMING.items():
                    for edge in EDGES:
                        table = _table(group, kinds[edge])
                        for load in LOADS:
                            key = (pin.name, related, edge, load)
                            value = _value(templates, table, load)
                            worst = figures[quantity].get(key, value)
                            figures[quantity][key] = max(worst, value)

        for group in powers:
            energy = sum(_value(templates, _table(group, kind), ENERGY_LOAD)
                         for kind in ("rise_power", "fall_power"))
            for related in _related(group):
                key = (pin.name, related)
                figures["energy"][key] = max(figures["energy"].get(key, energy), energy)

    arcs = {(output, related) for (output, related, _, _) in figures["delay"]}
    if set(figures["energy"]) != arcs:
        raise CompareError(f"cell {name} has timing and internal_power for different inputs")
    return figures


def kit_figures(library, kit):
    if isinstance(kit, Composition):
        return composition_figures(library, kit)
    if len(kit) != 1:
        raise CompareError(f"the kit side {' + '.join(kit) or 'of a pair'} must be one cell "
                           "or a composition")
    return renamed(cell_figures(library, kit[0]), KIT_PINS.get(kit[0], {}))


def renamed(figures, pins):
    """figures with the pin names of their keys mapped through pins."""
    names = {name for key in figures["delay"] for name in key[:2]}
    clash = (set(pins.values()) & names) - set(pins)
    if clash:
        raise CompareError(f"renaming pins onto {', '.join(sorted(clash))}, which the cell has")
    result = dict(figures)
    for quantity in ("delay", "slew", "energy"):
        result[quantity] = {(pins.get(key[0], key[0]), pins.get(key[1], key[1])) + key[2:]: value
                            for key, value in figures[quantity].items()}
    return result


def kit_name(kit):
    return " + ".join(kit.names() if isinstance(kit, Composition) else kit)


# ========================================================================
# Kit compositions
# ========================================================================
OPPOSITE = {"rise": "fall", "fall": "rise"}
INPUT_EDGES = {"positive_unate": lambda edge: [edge],
               "negative_unate": lambda edge: [OPPOSITE[edge]],
               "non_unate":      lambda edge: ["rise", "fall"]}


def _one_cell(library, name):
    cells = library.each("cell", name)
    if len(cells) != 1:
        raise CompareError(f"library {library.name} has {len(cells)} cells {name}, not one")
    return cells[0]


def _instances(library, composition):
    """Instances in signal order, each with its cell group, pins and nets."""
    placed, driven, pending = [], set(composition.inputs), dict(composition.cells)
    drivers = {net: "an input" for net in composition.inputs}
    while pending:
        ready = []
        for instance, (name, nets) in pending.items():
            cell = _one_cell(library, name)
            pins = {pin.name: pin for pin in cell.each("pin")}
            unknown = set(nets) - set(pins)
            if unknown:
                raise CompareError(f"{name} has no pin {', '.join(sorted(unknown))}")
            inputs = [pin for pin, group in pins.items() if group.get("direction") == "input"]
            loose = [pin for pin in inputs if pin not in nets]
            if loose:
                raise CompareError(f"{instance} leaves input {', '.join(loose)} of {name} unconnected")
            if all(nets[pin] in driven for pin in inputs):
                ready.append((instance, cell, pins, nets))
        if not ready:
            raise CompareError(f"instances {', '.join(sorted(pending))} wait on nets that "
                               "nothing drives")
        for instance, cell, pins, nets in ready:
            del pending[instance]
            placed.append((instance, cell, pins, nets))
            for pin, net in nets.items():
                if pins[pin].get("direction") != "output":
                    continue
                if net in drivers:
                    raise CompareError(f"net {net} is driven by {drivers[net]} and by {instance}")
                drivers[net] = instance
                driven.add(net)
    missing = [net for net in composition.outputs if net not in drivers]
    if missing:
        raise CompareError(f"outputs {', '.join(missing)} are driven by no instance")
    return placed


def _pin_load(pin, edge):
    """Largest capacitance of an input pin on one edge, which a timer
    takes for late paths."""
    try:
        args = pin.complex_args(f"{edge}_capacitance_range")
        if args:
            return max(float(value) for value in args)
        if pin.get(f"{edge}_capacitance") is not None:
            return pin.number(f"{edge}_capacitance")
        return pin.number("capacitance")
    except ValueError as error:
        raise CompareError(f"pin {pin.name}: {error}") from None


def _loads(instances, outputs, load):
    """Capacitance of every net on each edge: its pins, and load on the outputs."""
    loads = {}
    for _, _, pins, nets in instances:
        for pin, net in nets.items():
            if pins[pin].get("direction") == "input":
                for edge in EDGES:
                    loads[(net, edge)] = loads.get((net, edge), 0.0) + _pin_load(pins[pin], edge)
    for net in outputs:
        for edge in EDGES:
            loads[(net, edge)] = loads.get((net, edge), 0.0) + load
    return loads


def _arcs(instances):
    """(cell, group, related net, net, output edge, input edge) of every arc, in signal order."""
    for _, cell, pins, nets in instances:
        for pin, net in nets.items():
            if pins[pin].get("direction") != "output":
                continue
            for group in pins[pin].each("timing"):
                sense = group.get("timing_sense")
                if sense not in INPUT_EDGES:
                    raise CompareError(f"{cell.name}/{pin} has timing_sense {sense}")
                for related in _related(group):
                    if related in nets:
                        for out_edge in EDGES:
                            for in_edge in INPUT_EDGES[sense](out_edge):
                                yield cell, group, nets[related], net, out_edge, in_edge


def _stage(group, out_edge, slew, load):
    delay = libread.interpolate(_table(group, TIMING["delay"][out_edge]), slew, load)
    after = libread.interpolate(_table(group, TIMING["slew"][out_edge]), slew, load)
    return delay, after


def _slews(instances, inputs, loads):
    """Largest slew of every net and edge, with every input switching at SLEW,
    as a timer keeps one slew for each pin whatever path reaches it."""
    slews = {(net, edge): SLEW for net in inputs for edge in EDGES}
    for _, group, source, net, out_edge, in_edge in _arcs(instances):
        if (source, in_edge) in slews:
            _, after = _stage(group, out_edge, slews[(source, in_edge)], loads.get((net, out_edge), 0.0))
            slews[(net, out_edge)] = max(slews.get((net, out_edge), after), after)
    return slews


def _arrivals(instances, source, edge, slews, loads):
    """Latest arrival at every net and edge after one edge of source."""
    arrived = {(source, edge): 0.0}
    for _, group, related, net, out_edge, in_edge in _arcs(instances):
        start = arrived.get((related, in_edge))
        if start is not None:
            delay, _ = _stage(group, out_edge, slews[(related, in_edge)], loads.get((net, out_edge), 0.0))
            arrived[(net, out_edge)] = max(arrived.get((net, out_edge), start + delay), start + delay)
    return arrived


def composition_figures(library, composition):
    """Area, leakage, delay and slew of kit cells joined as composition.

    Each path is timed stage by stage, every stage at the largest slew of
    its input net and at the sum of the largest capacitance of each pin on
    its output net on that edge, and the latest arrival over all paths and
    groups is kept. Energy is not summed, so it is None.
    """
    instances = _instances(library, composition)
    templates = _templates(library)
    for _, cell, _, _ in instances:
        for pin in cell.each("pin"):
            for group in pin.each("timing"):
                for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    table = _table(group, kind)
                    template = templates.get(table.name)
                    if template is None or (template.get("variable_1") not in SLEW_AXES
                                            or template.get("variable_2") != LOAD_AXIS):
                        raise CompareError(f"{cell.name}: table {kind} is not input slew by load")

    figures = {"area": sum(cell.number("area") for _, cell, _, _ in instances),
               "leakage": sum(cell.number("cell_leakage_power") for _, cell, _, _ in instances),
               "delay": {}, "slew": {}, "energy": None}
    for load in LOADS:
        loads = _loads(instances, composition.outputs, load)
        slews = _slews(instances, composition.inputs, loads)
        for source in composition.inputs:
            for in_edge in EDGES:
                arrived = _arrivals(instances, source, in_edge, slews, loads)
                for output in composition.outputs:
                    for out_edge in EDGES:
                        if (output, out_edge) not in arrived:
                            continue
                        time = arrived[(output, out_edge)]
                        key = (output, source, out_edge, load)
                        figures["delay"][key] = max(figures["delay"].get(key, time), time)
                        figures["slew"][key] = slews[(output, out_edge)]
    return figures


def _same_arcs(ours, kit, our_name, kit_name):
    for quantity in ("delay", "energy"):
        if kit[quantity] is None:
            continue
        for key in ours[quantity]:
            if key not in kit[quantity]:
                raise CompareError(f"{kit_name} has no {quantity} from {key[1]} to {key[0]}")
        for key in kit[quantity]:
            if key not in ours[quantity]:
                raise CompareError(f"{our_name} has no {quantity} from {key[1]} to {key[0]}")


def compare(lib_dir, pairs=None, corners=CORNERS, pdk_root=None):
    """Per pair, per corner: (corner, kit file, kit revision, ours, kit)."""
    pairs = PAIRS if pairs is None else pairs
    results = {name: [] for name in pairs}
    for corner in corners:
        ours = read_library(os.path.join(lib_dir, OUR_LIBRARY.format(corner=corner)))
        path = kit_path(corner, pdk_root)
        kit = read_library(path)
        match_corner(ours, kit)
        for name, kit_names in pairs.items():
            mine = cell_figures(ours, name)
            theirs = kit_figures(kit, kit_names)
            _same_arcs(mine, theirs, name, kit_name(kit_names))
            results[name].append((corner, os.path.basename(path), revision(kit), mine, theirs))
    return results


# ========================================================================
# Document
# ========================================================================
def _fixed(value, places):
    """value to places decimals, or more to keep three significant digits"""
    if value != 0:
        places = max(places, 2 - math.floor(math.log10(abs(value))))
    return f"{value:.{places}f}"


def _scaled(value):
    """ns in ps or pF in fF"""
    return f"{value * 1000:g}"


def _rst_table(header, rows):
    widths = [max(len(str(line[column])) for line in [header] + rows)
              for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(f"{text:<{width}}" for text, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append(" ".join(f"{text:<{width}}" for text, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return lines


def _paragraph(text):
    return textwrap.wrap(text, 78, break_on_hyphens=False) + [""]


def _heading(text, mark, over=False):
    rule = mark * (len(text) + (1 if over else 0))
    return [rule, text, rule] if over else [text, rule]


def _corner_section(number, corner, kit_file, kit_revision, ours, kit, run):
    lines = _heading(f"{number} {corner}", "-") + [""]
    lines += _paragraph(f"The sg13dp figures are from {run}. The kit figures are "
                        f"from ``{kit_file}``, revision {kit_revision}.")
    lines += _paragraph("Area and leakage are given below.")
    lines += _rst_table(["Figure", "sg13dp", "kit"],
                        [["Area (um2)", f"{ours['area']:.4f}", f"{kit['area']:.4f}"],
                         ["Leakage (pW)", _fixed(ours["leakage"], 1), _fixed(kit["leakage"], 1)]])

    lines += [""] + _paragraph(f"Delay and output slew at an input slew of {_scaled(SLEW)} "
                               "ps are given below, in ps.")
    rows = []
    for (output, related, edge, load), delay in ours["delay"].items():
        key = (output, related, edge, load)
        rows.append([f"{related} to {output}", edge, _scaled(load),
                     _fixed(delay * 1000, 1), _fixed(kit["delay"][key] * 1000, 1),
                     _fixed(ours["slew"][key] * 1000, 1), _fixed(kit["slew"][key] * 1000, 1)])
    lines += _rst_table(["Arc", "Output edge", "Load (fF)", "sg13dp delay", "kit delay",
                         "sg13dp slew", "kit slew"], rows)

    if kit["energy"] is None:
        return lines + [""] + _paragraph("The kit side is a composition, whose energy is "
                                         "not summed, so energy is not compared.")
    lines += [""] + _paragraph("The internal energy of one rising and one falling output "
                               f"edge at {_scaled(ENERGY_LOAD)} fF is given below, in fJ.")
    rows = [[f"{related} to {output}", _fixed(energy * 1000, 2),
             _fixed(kit["energy"][(output, related)] * 1000, 2)]
            for (output, related), energy in ours["energy"].items()]
    lines += _rst_table(["Arc", "sg13dp", "kit"], rows)
    return lines + [""]


def _composition_text(composition):
    joins = []
    for instance, (name, nets) in composition.cells.items():
        pins = ", ".join(f"{pin} = {net}" for pin, net in nets.items())
        joins.append(f"{instance} ({name}: {pins})")
    return ("The kit cells are joined as " + "; ".join(joins) + ". Each path is "
            "timed stage by stage through the kit's tables, as a timer does: every stage "
            "at the largest slew that reaches its input net from any input and at the "
            "sum of the largest capacitance of each pin on its output net on that edge "
            "(the upper end of the kit's capacitance range), with "
            "bilinear interpolation between the index points. The latest arrival over "
            "all paths and timing groups is given, so an "
            "sg13dp arc is set beside the kit's slowest path between the same pins. "
            "Area and leakage are the sums over the cells.")


def document(results, run, pairs=None):
    pairs = PAIRS if pairs is None else pairs
    run = " ".join(run.split())
    if not run:
        raise CompareError("the run that made the sg13dp figures is not named")
    loads = ", ".join(_scaled(load) for load in LOADS[:-1]) + f" and {_scaled(LOADS[-1])}"
    lines = [".. " + "-" * 72,
             ".. comparison.rst  sg13dp cells beside the kit's cells",
             ".. " + "-" * 72,
             ".. Generated by sg13dp/compare.py from the Liberty files; do not edit.",
             ""]
    lines += _heading("1. Kit comparison", "=", over=True)
    lines += [""]
    lines += _paragraph("Each sg13dp cell below is set beside the sg13g2_stdcell cells "
                        "that do the same job, at the corners " + ", ".join(CORNERS[:-1])
                        + f" and {CORNERS[-1]}. This document is generated by "
                        "sg13dp/compare.py from the Liberty files of both libraries and "
                        "must not be edited by hand.")
    lines += _paragraph(f"Timing is read at an input slew of {_scaled(SLEW)} ps and at "
                        f"loads of {loads} fF, which are the smallest, middle and largest "
                        "points of the kit's load index. Delay and output slew are given "
                        "for every input and output edge as the largest over all timing "
                        "groups of that input, conditional or not. Energy is the "
                        "rise_power plus fall_power of the output pin, the largest sum "
                        "over the internal_power groups of the input. Leakage is the "
                        "cell_leakage_power of the cell.")
    for number, (name, corners) in enumerate(results.items(), start=2):
        lines += _heading(f"{number}. {name}", "=", over=True)
        lines += [""] + _paragraph(f"{name} is compared with {kit_name(pairs[name])} of the kit.")
        if isinstance(pairs[name], Composition):
            lines += _paragraph(_composition_text(pairs[name]))
        for index, (corner, kit_file, kit_revision, ours, kit) in enumerate(corners, start=1):
            lines += _corner_section(f"{number}.{index}", corner, kit_file, kit_revision,
                                     ours, kit, run)
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare sg13dp cells with the kit's")
    parser.add_argument("--lib-dir", default="build/lib")
    parser.add_argument("--run", required=True,
                        help="the run that made the sg13dp Liberty, for the document")
    parser.add_argument("--out", default="doc/comparison.rst")
    args = parser.parse_args(argv)
    try:
        text = document(compare(args.lib_dir), args.run)
    except (CompareError, LibertyError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    with open(args.out, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
