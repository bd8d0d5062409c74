#!/usr/bin/env python3
# ============================================================================
# size_sweep.py: compressor width sets through the balance bench
# ============================================================================
# The sized schematic carries no diffusion areas or wiring, so its delays run
# well short of the extracted cell's. Use it to rank width sets, not to quote.

import argparse
import re
import shutil
import tempfile
from pathlib import Path

from udslice.char import spice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "bal_csa_static.sp"
SCHEMATIC = ROOT / "cells" / "udslice_csa_static_x1" / "udslice_csa_static_x1.cdl"
FIGURES = ("s_rise_ps", "s_fall_ps", "s_mismatch_pct", "co_rise_ps", "co_fall_ps", "co_mismatch_pct")

#                 process  vdd   temp
CORNERS = {"tt": ("tt",    1.80, 25),
           "ss": ("ss",    1.60, 100)}

GROUPS = ("wcn", "wcp", "wsn", "wsp", "won", "wop")

# NMOS 0.42 to 0.65, PMOS 0.42 to 0.865 (rules/frame.toml bands)
#              wcn    wcp    wsn    wsp    won    wop
CANDIDATES = [(0.42,  0.42,  0.42,  0.42,  0.42,  0.42),    # all minimum
              (0.42,  0.55,  0.42,  0.42,  0.42,  0.42),
              (0.42,  0.60,  0.42,  0.42,  0.42,  0.42),
              (0.42,  0.62,  0.42,  0.42,  0.42,  0.42),
              (0.42,  0.61,  0.42,  0.42,  0.46,  0.42),
              (0.42,  0.63,  0.42,  0.44,  0.42,  0.42),
              (0.42,  0.70,  0.42,  0.50,  0.42,  0.50),
              (0.42,  0.78,  0.55,  0.65,  0.46,  0.60),
              (0.42,  0.865, 0.50,  0.70,  0.42,  0.70),
              (0.50,  0.865, 0.65,  0.70,  0.50,  0.60),
              (0.42,  0.865, 0.50,  0.865, 0.42,  0.84),
              (0.65,  0.865, 0.65,  0.865, 0.65,  0.865)]   # all at the limits


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def sized(widths):
    """The compressor schematic with its width parameters written out."""
    return re.sub(r"\{(\w+)\}", lambda match: f"{widths[match[1]]:g}", SCHEMATIC.read_text())


def deck(bench, netlist, corner):
    """A bench as a plain ngspice deck: models and temperature ahead, the corner's supply after."""
    process, vdd, temp = CORNERS[corner]
    body = [line for line in bench.read_text().split("\n")[1:] if line.strip().lower() != ".end"]
    return "\n".join([f"* {bench.stem} at {corner}", *spice.models(process), f".temp {temp}", f'.include "{netlist}"',
                      *body, f".param vdd = {vdd}", ".end", ""])


# ----------------------------------------------------------------------------
# Running and reading
# ----------------------------------------------------------------------------

def joined(folder, cells, out, variable):
    """One netlist at out holding every cell's extracted netlist from folder, and ngspice on the PATH."""
    paths = [Path(folder) / f"{cell}.spice" for cell in cells]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise BenchError(f"{', '.join(missing)} missing: the build writes them with signoff extract, "
                         f"or set {variable}")
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on the PATH")
    Path(out).write_text("\n".join(path.read_text() for path in paths))
    return Path(out)


def run(text, folder):
    """Run one deck in batch mode on one thread. Returns ngspice's output."""
    return spice.run(text, folder)


def figures(output, names=FIGURES):
    """{name: value} for the named lines 'name = number'. A name that is missing or not a number fails."""
    found = {}
    for match in re.finditer(r"(?m)^\s*(\w+)\s*=\s*(\S+)", output):
        found.setdefault(match[1].lower(), match[2])
    values = {}
    for name in names:
        if name not in found:
            raise BenchError(f"the bench output has no {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise BenchError(f"the bench output gives {name} = {found[name]!r}, which is not a number") from None
        if values[name] != values[name]:
            raise BenchError(f"the bench output gives {name} = nan")
    return values


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Run the balance bench on sized copies of the compressor schematic.")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    arguments = parser.parse_args()

    schematic = SCHEMATIC.read_text()
    counts = {group: schematic.count(f"{{{group}}}") for group in GROUPS}
    heads = [*GROUPS, "total W", "corner", "S rise", "S fall", "S mism. %", "CO rise", "CO fall", "CO mism. %"]
    spans = [max(len(head), 5) for head in heads]
    print("| " + " | ".join(head.ljust(span) for head, span in zip(heads, spans)) + " |")
    print("|" + "|".join("-" * (span + 2) for span in spans) + "|")

    for sizes in CANDIDATES:
        widths = dict(zip(GROUPS, sizes))
        total = sum(counts[group] * width for group, width in widths.items())
        for corner in arguments.corners:
            with tempfile.TemporaryDirectory(prefix="size_sweep.") as folder:
                netlist = Path(folder) / "cells.spice"
                netlist.write_text(sized(widths))
                values = figures(run(deck(BENCH, netlist, corner), folder))
            cells = [*(f"{width:.3f}" for width in sizes), f"{total:.3f}", corner, *(f"{values[name]:.1f}" for name in FIGURES)]
            print("| " + " | ".join(cell.rjust(span) for cell, span in zip(cells, spans)) + " |", flush=True)


if __name__ == "__main__":
    main()
