# ------------------------------------------------------------------------
# conventions.py  row-cell pin access and track rules
# ------------------------------------------------------------------------
"""Checks of the row conventions that signoff does not make.

A signal pin must take a Via1 on at least two Metal2 tracks within its own
Metal1, and no signal Metal1 may lie on Metal1 tracks 1 or 8 next to the
rails.
"""

import argparse
import sys

import klayout.db as db

from sg13dp import tech
from sg13dp.abstract import AbstractError, labels, pin_under
from sg13dp.tech import RULES

POWER = ("VDD", "VSS")
EMPTY_TRACKS = (1, 8)
MIN_TRACKS = 2


def via_tracks(pin, width):
    """Metal2 track x positions (um) where a Via1 fits inside region pin.

    Via1 needs V1.c on every side and V1.c1 on at least one pair of
    opposite sides, so the landing is 0.29 x 0.21 um either way round.
    The pin is doubled in scale so that an exact fit erodes to a sliver
    one unit wide instead of vanishing.
    """
    via, side, cap = RULES["V1.a"], RULES["V1.c"], RULES["V1.c1"]
    doubled = pin.merged().transformed(db.ICplxTrans(2.0))
    landings = []
    for half_x, half_y in ((via / 2 + cap, via / 2 + side), (via / 2 + side, via / 2 + cap)):
        landings.append(doubled.sized(-(2 * tech.to_dbu(half_x) - 1), -(2 * tech.to_dbu(half_y) - 1), 2))
    found = []
    track = 0
    while track * tech.M2_PITCH <= width + 1e-9:
        x = 2 * tech.to_dbu(track * tech.M2_PITCH)
        if any(p.bbox().left <= x <= p.bbox().right
               for inner in landings for p in inner.each()):
            found.append(round(track * tech.M2_PITCH, 4))
        track += 1
    return found


def check(gds, cell_name):
    """Problems found in cell_name of gds, as a list of sentences."""
    layout = db.Layout()
    try:
        layout.read(gds)
    except Exception as error:  # KLayout raises RuntimeError for any bad stream
        return [f"cannot read {gds}: {error}"]
    cell = layout.cell(cell_name)
    if cell is None:
        return [f"{gds} has no cell {cell_name}"]

    def region(spec):
        index = layout.find_layer(*spec)
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))

    boundary = region(tech.PR_BOUNDARY)
    if boundary.is_empty():
        return [f"{cell_name} has no prBoundary"]
    width = boundary.bbox().width() * layout.dbu
    metal = region(tech.METAL1).merged()
    pins = region(tech.METAL1_PIN).merged()

    try:
        texts = labels(layout, cell)
    except AbstractError as error:
        return [str(error)]
    if not texts:
        return [f"{cell_name} has no port labels"]

    problems = []
    power = db.Region()
    for name, point in texts.items():
        shape = pin_under(pins, point)
        if shape.is_empty():
            problems.append(f"label {name} has no pin shape under it")
            continue
        net = metal.interacting(shape)
        if name in POWER:
            power += net
            continue
        tracks = via_tracks(shape, width)
        if len(tracks) < MIN_TRACKS:
            problems.append(f"pin {name} takes a Via1 on {len(tracks)} Metal2 "
                            f"track(s) {tracks}, fewer than {MIN_TRACKS}")

    signal = metal - power
    half = RULES["M1.a"] / 2
    for track in EMPTY_TRACKS:
        y = track * tech.M1_PITCH
        band = db.Region(db.Box(-10**6, tech.to_dbu(y - half), 10**6, tech.to_dbu(y + half)))
        if not (signal & band).is_empty():
            problems.append(f"signal Metal1 lies on Metal1 track {track} (y = {y:.2f} um)")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="check row-cell pin access and tracks")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default="build/gds/{cell}.gds")
    args = parser.parse_args(argv)
    failed = 0
    for name in args.cells:
        problems = check(args.gds.format(cell=name), name)
        for problem in problems:
            print(f"{name}: {problem}")
        failed += bool(problems)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
