# ============================================================================
# __main__.py: characterise the library, write Liberty
# ============================================================================

import argparse
import concurrent.futures
import json
import os
import re
import sys
import time
from pathlib import Path

from ..frame import ROOT
from . import characterise, sequential, spice, writer
from .characterise import CharError
from .spice import SpiceError

NETLISTS = ROOT / "build" / "extracted"


def job(cell, corner, folder, points):
    kind = sequential if "ff" in characterise.description(cell, characterise.settings()) else characterise
    return kind.characterise(cell, corner, folder, points=points)


def largest_first(cells, folder=NETLISTS):
    """Cells by transistor count, greatest first and otherwise in the order given. A missing netlist counts
    none here, and its job fails with the reason."""
    def count(cell):
        try:
            return len(re.findall(r"(?m)^[XxMm]\S*\s", (Path(folder) / f"{cell}.spice").read_text()))
        except OSError:
            return 0
    return sorted(cells, key=lambda cell: -count(cell))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m udslice.char")
    parser.add_argument("cells", nargs="*", help="default: every cell of the library")
    parser.add_argument("--corners", nargs="+", help="default: every corner of the specification")
    parser.add_argument("--out", default="build/char")
    parser.add_argument("--lib", default="build/lib", help="folder of the Liberty files")
    parser.add_argument("--lef", default="build/lef", help="folder of the LEF files, for the areas")
    parser.add_argument("--points", action="store_true",
                        help="measure the named cells at the datasheet points only, and write no Liberty")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)

    try:
        table = characterise.settings()
        every = spice.corners()
        names = args.corners or list(every)
        unknown = [name for name in names if name not in every]
        if unknown:
            raise CharError(f"no corner {', '.join(unknown)} in {spice.LIMITS.name}")
        cells = args.cells or list(table["cell"])
        for cell in cells:
            characterise.description(cell, table)
        points = None
        if args.points:
            points = [(point["slew_ns"], point["load_pf"]) for point in table["points"].values()]

        # one worker per core, one folder per cell and corner
        out = Path(args.out) / ("points" if args.points else "grid")
        tasks, results = {}, {}
        start = time.monotonic()
        # The largest cells go first, so that the encoder never runs alone at
        # the end while the other workers stand idle.
        with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            for cell in largest_first(cells):
                for name in names:
                    if not characterise.description(cell, table).get("inputs"):
                        continue
                    folder = out / name / cell
                    tasks[pool.submit(job, cell, every[name], folder, points)] = (cell, name)
            for future in concurrent.futures.as_completed(tasks):
                cell, name = tasks[future]
                result = future.result()
                results[(cell, name)] = result
                print(f"udslice.char: {cell} at {name}: {result['transients']} transients, {result['seconds']:.0f} s",
                      flush=True)
        print(f"udslice.char: {len(results)} jobs on {args.jobs} workers in {time.monotonic() - start:.0f} s")

        if args.points:
            return 0
        for name in names:
            corner = every[name]
            library = f"udslice_{corner.label}"
            text = writer.library(library, corner, cells, {cell: result for (cell, at), result in results.items()
                                                           if at == name}, table, args.lef)
            path = Path(args.lib) / f"{library}.lib"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
            print(f"udslice.char: wrote {path}")
    except (CharError, SpiceError) as error:
        print(f"udslice.char: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
