#!/usr/bin/env python3
# ============================================================================
# wpff_energy.py: flip-flop energy per cycle against data activity
# ============================================================================

import argparse
import json
import math
import random
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from udslice.char import spice  # noqa: E402

LOAD = "udslice_csa_static_x1"
SUPPLY_PINS = {"vdd": "vflop", "vpwr": "vflop", "vpb": "vflop", "vss": "0", "vgnd": "0", "vnb": "0"}

# Only Q is loaded, as in bal_wpff.sp (input A of a compressor and 0.21 fF
# of met2), so both flops carry one loaded output.
#                         cell                         output pins
FLOPS = {"udslice_wpff_x1":          ("q", "q_n"),
         "sky130_fd_sc_hd__dfxtp_1": ("q",)}

ACTIVITIES = (0.0, 0.1, 0.5)
CORNERS    = ("tt", "ss")
CYCLES     = 40
WARM_UP    = 2          # cycles before the count, D held low
SEED       = 7

# one cycle, ns
PERIOD     = 4.0
DATA_AT    = 0.5        # D moves while the master is open, 1 ns of setup
CLOCK_UP   = 1.5
CLOCK_DOWN = 3.5
RAMP       = 0.1        # rail to rail, as in bal_wpff.sp
STEP       = 0.01


class EnergyError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Data pattern
# ----------------------------------------------------------------------------

def toggles(activity, cycles=CYCLES, seed=SEED):
    """Sorted cycles in which D toggles, exactly activity x cycles of them, drawn with a fixed seed."""
    if not 0 <= activity <= 1:
        raise EnergyError(f"activity {activity} is outside 0 to 1 toggles a cycle")
    count = round(activity * cycles)
    if abs(count - activity * cycles) > 1e-9:
        raise EnergyError(f"activity {activity} over {cycles} cycles is {activity * cycles:g} toggles, "
                          f"not a whole number")
    return sorted(random.Random(seed).sample(range(cycles), count))


def conducting(name, node, changes):
    """A 0/1 source that is 1 from the start of each rise in changes to the start of the next fall."""
    return pwl(name, node, [(time - 0.001, value) for time, value in changes], ramp=0.001, scale="")


def pwl(name, node, changes, start=0, ramp=RAMP, scale="vdd*"):
    """A PWL source from 'start' that ramps to each (time ns, level) in turn."""
    level, points = start, [f"0 {{{scale}{start}}}"]
    for time, value in changes:
        points.append(f"{time:.3f}n {{{scale}{level}}} {time + ramp:.3f}n {{{scale}{value}}}")
        level = value
    lines = [f"{name} {node} 0 pwl({points[0]}"]
    lines += [f"+ {point}" for point in points[1:]]
    lines[-1] += " )"
    return lines


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    cell: str
    corner: str
    activity: float
    cycles: int = CYCLES
    seed: int = SEED

    @property
    def window(self):
        """Start and end of the counted cycles, ns."""
        return WARM_UP * PERIOD, (WARM_UP + self.cycles) * PERIOD


def instance(cell, ports):
    """The flop's instance line, pins mapped by name."""
    nets = {"d": "d", "clk": "clk"} | {pin: pin for pin in FLOPS[cell]} | SUPPLY_PINS
    unknown = [port for port in ports if port.lower() not in nets]
    absent = [pin for pin in ("d", "clk", *FLOPS[cell]) if pin not in [port.lower() for port in ports]]
    if unknown or absent:
        raise EnergyError(f"{cell} has ports {' '.join(ports)}: "
                          f"{'unknown ' + ' '.join(unknown) if unknown else 'no ' + ' '.join(absent).upper()}")
    return f"xdut {' '.join(nets[port.lower()] for port in ports)} {cell}"


def deck(run, ports):
    total = WARM_UP + run.cycles
    clock = []
    for cycle in range(total):
        clock += [(cycle * PERIOD + CLOCK_UP, 1), (cycle * PERIOD + CLOCK_DOWN, 0)]
    data, level = [], 0
    for cycle in toggles(run.activity, run.cycles, run.seed):
        level = 1 - level
        data.append(((WARM_UP + cycle) * PERIOD + DATA_AT, level))
    # The clock and data sources stand for CMOS drivers, which draw from their
    # supply only while the PMOS conducts, from the start of each rise to the
    # start of the next fall. A source's share is VDD times the charge into
    # the pin over those spans (C x VDD^2 a cycle for a linear clock pin), and
    # coupled charge that returns while the pin is low is not credited. The
    # supply's share is the net charge from the flop's VDD, the loads having
    # a supply of their own.
    start, end = run.window
    measures = []
    for share, source in (("clock", "vclk"), ("data", "vd")):
        measures.append(f".meas tran charge_{share} integ par('-i({source}) * v({source}_on)') "
                        f"from={start:g}n to={end:g}n")
    measures.append(f".meas tran charge_supply integ par('-i(vflop)') from={start:g}n to={end:g}n")

    return "\n".join([
        f"{run.cell} energy at activity {run.activity:g}, {run.corner}",
        "vflop  vflop  0  {vdd}",
        "vload  vload  0  {vdd}",
        *pwl("vclk", "clk", clock),
        *conducting("vclk_on", "vclk_on", clock),
        *pwl("vd", "d", data),
        *conducting("vd_on", "vd_on", data),
        instance(run.cell, ports),
        f"xload_q q 0 vload load_s load_co vload 0 vload 0 {LOAD}",
        "cwire_q q 0 0.21f",
        f".tran {STEP}n {end + 0.5:g}n",
        *measures,
        ".end",
        "",
    ])


def full_deck(text, netlists, corner):
    """The deck with the corner's models, temperature and supply, and the netlists included."""
    body = [line for line in text.split("\n")[1:] if line.strip().lower() != ".end"]
    includes = [f'.include "{Path(path).resolve()}"' for path in netlists]
    special = [line for path in netlists for line in spice.special_models(corner.process, path)]
    return "\n".join([f"* {text.split(chr(10))[0]}", *spice.models(corner.process), *special,
                      f".temp {corner.temp:g}", *includes, *body, f".param vdd = {corner.vdd}", ".end", ""])


# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------

def netlist_of(folder, cell):
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise EnergyError(f"{path} is missing: signoff extract signoff/udslice.toml {cell} writes it")
    return path


def measure(run, folder, work):
    """{share: fJ per cycle} of one run."""
    flop, load = netlist_of(folder, run.cell), netlist_of(folder, LOAD)
    try:
        corners = spice.corners()
        if run.corner not in corners:
            raise EnergyError(f"no corner {run.corner} in {spice.LIMITS}")
        corner = corners[run.corner]
        ports = spice.ports(flop, run.cell)
        text = full_deck(deck(run, ports), (flop, load), corner)
        output = spice.run(text, Path(work) / f"{run.cell}_{run.corner}_{run.activity:g}", name="energy.sp")
    except spice.SpiceError as error:
        raise EnergyError(str(error)) from None

    return shares(output, corner.vdd, run.cycles)


def shares(output, vdd, cycles):
    """{share: fJ per cycle} from the charges that ngspice printed."""
    found = {}
    for share in ("clock", "data", "supply"):
        match = re.search(rf"(?m)^charge_{share}\s*=\s*(\S+)", output)
        try:
            charge = float(match[1])
        except (TypeError, ValueError):
            raise EnergyError(f"ngspice gave no number for charge_{share}") from None
        if not math.isfinite(charge):
            raise EnergyError(f"ngspice gave charge_{share} = {charge}")
        found[share] = charge * vdd / cycles * 1e15
    found["total"] = found["clock"] + found["data"] + found["supply"]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Energy per cycle of a flip-flop against data activity.")
    parser.add_argument("--flops", nargs="+", default=list(FLOPS), choices=list(FLOPS))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--activities", nargs="+", type=float, default=list(ACTIVITIES))
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--netlists", type=Path, default=ROOT / "build" / "extracted",
                        help="folder of CELL.spice for the flops and the load")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "energy")
    parser.add_argument("--json", type=Path, default=ROOT / "build" / "energy" / "wpff_energy.json")
    arguments = parser.parse_args(argv)

    print("| flop                     | corner | activity | clock fJ | data fJ | supply fJ | total fJ |")
    print("|--------------------------|--------|----------|----------|---------|-----------|----------|")
    results = {}
    try:
        for activity in arguments.activities:
            toggles(activity, arguments.cycles, arguments.seed)
        for cell in arguments.flops:
            for corner in arguments.corners:
                for activity in arguments.activities:
                    run = Run(cell, corner, activity, arguments.cycles, arguments.seed)
                    energy = measure(run, arguments.netlists, arguments.work)
                    results.setdefault(cell, {}).setdefault(corner, {})[f"{activity:g}"] = \
                        {name: round(value, 3) for name, value in energy.items()}
                    print(f"| {cell:<24} | {corner:<6} | {activity:8.2f} | {energy['clock']:8.2f} | "
                          f"{energy['data']:7.2f} | {energy['supply']:9.2f} | {energy['total']:8.2f} |", flush=True)
    except EnergyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    arguments.json.parent.mkdir(parents=True, exist_ok=True)
    arguments.json.write_text(json.dumps({"unit": "fJ per cycle", "cycles": arguments.cycles, "seed": arguments.seed,
                                          "period_ns": PERIOD, "load": f"{LOAD} input A and 0.21 fF of met2 on Q",
                                          "flops": results}, indent=2) + "\n")
    print(f"wrote {arguments.json}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
