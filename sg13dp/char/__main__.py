# ------------------------------------------------------------------------
# __main__.py  characterise cells into Liberty at every corner
# ------------------------------------------------------------------------
import argparse
import os
import shutil
import sys
import time

from sg13dp.char import CharError, corners, liberty
from sg13dp.char.characterise import characterise, prepare
from sg13dp.char.run import cores


def main(argv=None):
    parser = argparse.ArgumentParser(description="characterise sg13dp cells into Liberty")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", action="append", help="default: every corner of the specification")
    parser.add_argument("--limits", default=corners.LIMITS)
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--functions", default="cells")
    parser.add_argument("--layouts", default="build/gds")
    parser.add_argument("--work", default="build/char")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("-j", "--jobs", type=int, default=cores())
    args = parser.parse_args(argv)

    try:
        known = corners.load(args.limits)
        chosen = [corners.find(known, name) for name in args.corner] if args.corner else known
        cells = [prepare(name, args.netlists, args.functions, args.layouts) for name in args.cells]
        os.makedirs(args.out, exist_ok=True)
        summary = ["corner                transients  edges  decks  cpu_s   wall_s"]
        totals = [0, 0, 0, 0.0, 0.0]
        for corner in chosen:
            work = os.path.join(args.work, corner.name)
            shutil.rmtree(work, ignore_errors=True)
            start = time.monotonic()
            models, counts = characterise(cells, corner, work, args.jobs)
            wall = time.monotonic() - start
            path = os.path.join(args.out, f"sg13dp_{corner.name}.lib")
            with open(path, "w") as handle:
                handle.write(liberty.library(corner, models))
            figures = (counts["transients"], counts["edges"], counts["decks"], counts["cpu_s"], wall)
            summary.append(f"{corner.name:<21} {figures[0]:>10}  {figures[1]:>5}  {figures[2]:>5}  "
                           f"{figures[3]:>6.1f}  {figures[4]:>6.1f}")
            for position, value in enumerate(figures):
                totals[position] += value
            print(f"char: wrote {path}", flush=True)
        summary.append(f"{'total':<21} {totals[0]:>10}  {totals[1]:>5}  {totals[2]:>5}  "
                       f"{totals[3]:>6.1f}  {totals[4]:>6.1f}")
        summary.append(f"cells: {' '.join(args.cells)}; workers: {args.jobs}")
        with open(os.path.join(args.work, "summary.txt"), "w") as handle:
            handle.write("\n".join(summary) + "\n")
        print("\n".join(summary))
    except CharError as error:
        print(f"char: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
