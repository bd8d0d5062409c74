# ============================================================================
# table1.py: extracted encoder and mux against Table I
# ============================================================================

import argparse
import itertools
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import booth
from .char import spice
from .frame import ROOT

ENCODER = "udslice_booth_enc_x1"
MUX = "udslice_booth_mux6_x1"
STEP_NS = 5.0           # each vector, long enough for the slow corner
RAMP_NS = 0.1
LOAD_FF = 5.0           # on PP, NEG and E
SETTLED = 0.1           # share of the supply an output may sit from its rail
OUTPUTS = ("PP", "NEG", "E")
SAMPLE = re.compile(r"^SAMPLE\s+(\d+)\s+(.*)$")


class Table1Error(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Vectors and the expected table
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Vector:
    m2: int
    m1: int
    m0: int
    y15: int
    y: int
    yp: int

    @property
    def text(self):
        return f"M={self.m2}{self.m1}{self.m0} Y15={self.y15} Y={self.y} YP={self.yp}"


def vectors():
    """Every triplet, both values of Y15 and every Y, YP pair: 64 vectors."""
    return [Vector(*bits) for bits in itertools.product((0, 1), repeat=6)]


def expected(vector):
    """PP, NEG and E of Table I for one vector, from the Booth model."""
    triplet = (vector.m2, vector.m1, vector.m0)
    return {"PP": booth.pp_bit(booth.select(*triplet), vector.y, vector.yp),
            "NEG": booth.neg(*triplet), "E": booth.extension(*triplet, vector.y15)}


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def pwl(levels, vdd):
    """Piecewise-linear source text that holds each level for one vector."""
    points = [f"0 {levels[0] * vdd:g}"]
    for number in range(1, len(levels)):
        start = number * STEP_NS
        points += [f"{start:g}n {levels[number - 1] * vdd:g}", f"{start + RAMP_NS:g}n {levels[number] * vdd:g}"]
    return "pwl(" + " ".join(points) + ")"


def deck(corner, netlists, chosen, models):
    drive = {"M2": [v.m2 for v in chosen], "M1": [v.m1 for v in chosen], "M0": [v.m0 for v in chosen],
             "Y15": [v.y15 for v in chosen], "Y": [v.y for v in chosen], "Y_N": [1 - v.y for v in chosen],
             "YP": [v.yp for v in chosen], "YP_N": [1 - v.yp for v in chosen]}
    stop = len(chosen) * STEP_NS
    lines = [f"* Table I check at {corner.name}", *models, f".temp {corner.temp:g}"]
    lines += [f'.include "{Path(netlist).resolve()}"' for netlist in netlists]
    lines += ["vsupply vdd 0 {:g}".format(corner.vdd)]
    lines += [f"v{pin.lower()} {pin.lower()} 0 {pwl(levels, corner.vdd)}" for pin, levels in drive.items()]
    lines += [f"xencoder m2 m1 m0 y15 sel0 sel1 sel2 sel3 sel4 sel5 neg e vdd 0 vdd 0 {ENCODER}",
              f"xmux sel0 sel1 sel2 sel3 sel4 sel5 y y_n yp yp_n pp vdd 0 vdd 0 {MUX}"]
    lines += [f"c{output.lower()} {output.lower()} 0 {LOAD_FF:g}f" for output in OUTPUTS]
    lines += [".control", "set noaskquit", f"tran 10p {stop:g}n"]
    for number in range(len(chosen)):
        at = (number + 1) * STEP_NS - 0.05
        lines += [f"meas tran s{number}_{output.lower()} find v({output.lower()}) at={at:g}n" for output in OUTPUTS]
        lines.append(f"echo SAMPLE {number} " + " ".join(f"$&s{number}_{output.lower()}" for output in OUTPUTS))
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def samples(output, count):
    """{vector number: {output: volts}} from ngspice's output, failing on any missing or unread sample."""
    found = {}
    for line in output.split("\n"):
        match = SAMPLE.match(line.strip())
        if not match:
            continue
        words = match[2].split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise Table1Error(f"vector {match[1]}: ngspice gave no level ({match[2].strip()})") from None
        if len(values) != len(OUTPUTS):
            raise Table1Error(f"vector {match[1]}: {len(values)} levels, not {len(OUTPUTS)}")
        found[int(match[1])] = dict(zip(OUTPUTS, values))
    missing = [number for number in range(count) if number not in found]
    if missing:
        raise Table1Error(f"ngspice gave no levels for {len(missing)} of {count} vectors (first {missing[0]})")
    return found


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

def level(volts, vdd):
    """0 or 1 for a level within SETTLED of a rail, else None."""
    if abs(volts) <= SETTLED * vdd:
        return 0
    if abs(volts - vdd) <= SETTLED * vdd:
        return 1
    return None


def judge(corner_name, vdd, chosen, measured, table=expected):
    """(lines, misses): one line per vector, and the number of vectors that differ from table."""
    lines, misses = [], 0
    for number, vector in enumerate(chosen):
        want = table(vector)
        words, bad = [], []
        for output in OUTPUTS:
            volts = measured[number][output]
            got = level(volts, vdd)
            words.append(f"{output} {'?' if got is None else got} ({volts:.3f} V)")
            if got is None:
                bad.append(f"{output} not settled")
            elif got != want[output]:
                bad.append(f"{output} should be {want[output]}")
        misses += bool(bad)
        verdict = "ok" if not bad else "MISS " + ", ".join(bad)
        lines.append(f"table1 {corner_name} {vector.text}: {' '.join(words)} {verdict}")
    return lines, misses


def simulate(folder, corner, netlists, chosen, models=None):
    """{vector number: {output: volts}} of one corner."""
    for netlist in netlists:
        if not Path(netlist).is_file():
            raise Table1Error(f"no extracted netlist {netlist}")
    text = deck(corner, netlists, chosen, models if models is not None else spice.models(corner.process))
    return samples(spice.run(text, Path(folder) / corner.name), len(chosen))


def check(folder, corners, netlists, table=expected, models=None):
    """Run every corner and return (lines, misses over all corners)."""
    chosen = vectors()
    lines, misses = [], 0
    for corner in corners:
        measured = simulate(folder, corner, netlists, chosen, models)
        corner_lines, corner_misses = judge(corner.name, corner.vdd, chosen, measured, table)
        lines += corner_lines
        lines.append(f"table1 {corner.name}: {len(chosen) - corner_misses} of {len(chosen)} vectors match Table I")
        misses += corner_misses
    return lines, misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m udslice.table1")
    parser.add_argument("--netlists", default=ROOT / "build" / "table1" / "extracted", type=Path,
                        help="folder of the extracted encoder and mux")
    parser.add_argument("--out", default=ROOT / "build" / "table1" / "spice", type=Path)
    args = parser.parse_args(argv)
    try:
        corners = list(spice.corners().values())
        netlists = [args.netlists / f"{cell}.spice" for cell in (ENCODER, MUX)]
        lines, misses = check(args.out, corners, netlists)
    except (Table1Error, spice.SpiceError) as error:
        print(f"table1: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    total = len(vectors()) * len(corners)
    if misses:
        print(f"table1: {misses} of {total} vectors differ from Table I")
        return 1
    print(f"table1: all {total} vectors match Table I")
    return 0


if __name__ == "__main__":
    sys.exit(main())
