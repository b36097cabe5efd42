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

from sg13dp import libread
from sg13dp.char import grid
from sg13dp.libread import LibertyError

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
OUR_LIBRARY = "sg13dp_{corner}.lib"
KIT_LIBRARY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"

# sg13dp cell and the kit cells it stands for
PAIRS = {
    "sg13dp_xor2_1": ["sg13g2_xor2_1"],
}

SLEW = grid.SLEWS_NS[1]
LOADS = (grid.LOADS_PF[0], grid.LOADS_PF[3], grid.LOADS_PF[-1])
ENERGY_LOAD = grid.LOADS_PF[3]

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


def kit_figures(library, names):
    if not names:
        raise CompareError("a pair has no kit cell")
    if len(names) > 1:
        raise CompareError(f"the kit side {' + '.join(names)} is a sum of cells, "
                           "and sums are not built yet")
    return cell_figures(library, names[0])


def _same_arcs(ours, kit, our_name, kit_name):
    for quantity in ("delay", "energy"):
        for key in ours[quantity]:
            if key not in kit[quantity]:
                raise CompareError(f"{kit_name} has no {quantity} from {key[1]} to {key[0]}")
        for key in kit[quantity]:
            if key not in ours[quantity]:
                raise CompareError(f"{our_name} has no {quantity} from {key[1]} to {key[0]}")


def compare(lib_dir, pairs=PAIRS, corners=CORNERS, pdk_root=None):
    """Per pair, per corner: (corner, kit file, kit revision, ours, kit)."""
    results = {name: [] for name in pairs}
    for corner in corners:
        ours = read_library(os.path.join(lib_dir, OUR_LIBRARY.format(corner=corner)))
        path = kit_path(corner, pdk_root)
        kit = read_library(path)
        match_corner(ours, kit)
        for name, kit_names in pairs.items():
            mine = cell_figures(ours, name)
            theirs = kit_figures(kit, kit_names)
            _same_arcs(mine, theirs, name, " + ".join(kit_names))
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

    lines += [""] + _paragraph("The internal energy of one rising and one falling output "
                               f"edge at {_scaled(ENERGY_LOAD)} fF is given below, in fJ.")
    rows = [[f"{related} to {output}", _fixed(energy * 1000, 2),
             _fixed(kit["energy"][(output, related)] * 1000, 2)]
            for (output, related), energy in ours["energy"].items()]
    lines += _rst_table(["Arc", "sg13dp", "kit"], rows)
    return lines + [""]


def document(results, run, pairs=PAIRS):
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
        kit_cells = " + ".join(pairs[name])
        lines += _heading(f"{number}. {name}", "=", over=True)
        lines += [""] + _paragraph(f"{name} is compared with {kit_cells} of the kit.")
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
