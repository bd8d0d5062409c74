#!/usr/bin/env python3
# ============================================================================
# dcvs_sweep.py: DCVS width sets drawn, extracted and benched
# ============================================================================
# Each set is drawn into its own folder, extracted with signoff extract and
# run through bal_csa_dcvs at both corners, one ngspice run per core.

import argparse
import concurrent.futures
import os
import subprocess
import sys
from pathlib import Path

from udslice import draw, sizes
from udslice.layout import backend_gdstk

import size_sweep as plain

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "bal_csa_dcvs.sp"
CELLS = ("udslice_csa_dcvs_sum_x1", "udslice_csa_dcvs_carry_x1")
FIGURES = ("s_rise_ps", "s_fall_ps", "s_mismatch_pct", "s_skew_pct",
           "co_rise_ps", "co_fall_ps", "co_mismatch_pct", "co_skew_pct")
GROUPS = ("wtn", "wlp", "won", "wop")

# The tree must overpower the load it fights at ss, so the loads stay near the
# minimum and the tree near the band.
#              wtn    wlp    won    wop
CANDIDATES = [(0.65,  0.42,  0.65,  0.42),
              (0.65,  0.42,  0.42,  0.42),
              (0.65,  0.46,  0.65,  0.42),
              (0.65,  0.50,  0.65,  0.42),
              (0.65,  0.55,  0.65,  0.42),
              (0.65,  0.60,  0.65,  0.42),
              (0.60,  0.42,  0.65,  0.42),
              (0.55,  0.42,  0.65,  0.42)]

CONFIG = """include = "signoff/udslice.limits.toml"

[library]
cells     = ["udslice_csa_dcvs_sum_x1", "udslice_csa_dcvs_carry_x1"]
layout    = "{folder}/{{cell}}.gds"
schematic = "{folder}/{{cell}}.cdl"
bias      = {{VPB = "vdd", VNB = "0"}}

[[cell]]
name   = "udslice_csa_dcvs_sum_x1"
ports  = "A A_N B B_N C C_N S S_N VDD VSS VPB VNB"
joined = ["VDD", "VSS"]

[[cell]]
name   = "udslice_csa_dcvs_carry_x1"
ports  = "A A_N B B_N C C_N CO CO_N VDD VSS VPB VNB"
joined = ["VDD", "VSS"]
"""


def extract(widths, folder):
    """Draw and extract both slices at one width set. Returns the joined netlist."""
    folder.mkdir(parents=True, exist_ok=True)
    relative = folder.relative_to(ROOT)
    for cell in CELLS:
        backend_gdstk.write(draw.draw(cell, dict(widths)), folder / f"{cell}.gds")
        group_file = folder / f"{cell}.toml"
        group_file.write_text("[groups]\n" + "".join(f"{group} = {value}\n" for group, value in widths.items()))
        sizes.fill(ROOT / "cells" / cell / f"{cell}.cdl", group_file, folder / f"{cell}.cdl")
    config = folder / "sweep.toml"
    config.write_text(CONFIG.format(folder=relative))
    done = subprocess.run(["signoff", "extract", str(config.relative_to(ROOT)), *CELLS, "-j", "1",
                           "--to", str(relative / "extracted"), "--out", str(relative / "log")],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise plain.BenchError(f"signoff extract failed in {folder}: {(done.stdout + done.stderr).strip()[-400:]}")
    netlist = folder / "both.spice"
    netlist.write_text("\n".join((folder / "extracted" / f"{cell}.spice").read_text() for cell in CELLS))
    return netlist


def evaluate(number, sizes_, corners, out):
    widths = dict(zip(GROUPS, sizes_))
    folder = out / f"{number:02d}"
    netlist = extract(widths, folder)
    rows = []
    for corner in corners:
        # a set whose tree cannot overpower its loads never switches, which is a result, not an error
        try:
            values = plain.figures(plain.run(plain.deck(BENCH, netlist, corner), folder / corner), FIGURES)
        except plain.BenchError as error:
            values = {"failed": str(error)}
        rows.append((sizes_, corner, values))
    return rows


def main():
    parser = argparse.ArgumentParser(description="Run the DCVS balance bench on extracted width sets.")
    parser.add_argument("--corners", nargs="+", default=list(plain.CORNERS), choices=list(plain.CORNERS))
    parser.add_argument("--out", default=ROOT / "build" / "sweep" / "dcvs", type=Path)
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args()

    heads = [*GROUPS, "corner", "S rise", "S fall", "S mism. %", "S skew %", "CO rise", "CO fall", "CO mism. %",
             "CO skew %"]
    spans = [max(len(head), 5) for head in heads]
    print("| " + " | ".join(head.ljust(span) for head, span in zip(heads, spans)) + " |")
    print("|" + "|".join("-" * (span + 2) for span in spans) + "|")
    out = arguments.out.resolve()
    with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        jobs = [pool.submit(evaluate, number, candidate, arguments.corners, out)
                for number, candidate in enumerate(CANDIDATES)]
        for job in jobs:
            for sizes_, corner, values in job.result():
                figures = [f"{values[name]:.1f}" if "failed" not in values else "fails" for name in FIGURES]
                cells = [*(f"{width:.3f}" for width in sizes_), corner, *figures]
                print("| " + " | ".join(cell.rjust(span) for cell, span in zip(cells, spans)) + " |", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
