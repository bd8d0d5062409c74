# ============================================================================
# margin.py: write margin of the flip-flop's storage nodes
# ============================================================================

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .char import spice
from .frame import ROOT

CELL                = "udslice_wpff_x1"
CORNER              = "ss"
SKEWED              = "fs"      # the kit's section, run at the supply and temperature of ss
WRITE_MARGIN_FLOOR  = 0.15      # V, written node under its reader's trip, the specification's floor
SWEEP_STEP          = 10e-3     # V
PORTS               = ("D", "CLK", "Q", "Q_N", "VDD", "VSS", "VPB", "VNB")
SUPPLY              = {"vdd": "vdd", "vss": "0", "vpb": "vdd", "vnb": "0"}
NODE_COUNT          = {"m": 4, "c": 2, "r": 2, "l": 2, "d": 2}
NUMBER              = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class MarginError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Writes
# ----------------------------------------------------------------------------
# Each node is written low from high. Its partner is held at its old level
# (0 V), so the partner's keeper PMOS fights the stack with full gate drive.
# The slave's stack gates are the master's nodes, which sources hold.

@dataclass(frozen=True)
class Write:
    node: str
    partner: str
    clock: int                  # CLK level that turns the stack on
    data: int
    held: dict = field(default_factory=dict)

    @property
    def idle_clock(self):
        """CLK level that turns both stacks of the node's latch off, for the trip sweep."""
        return 1 - self.clock


WRITES = (Write("M",   "M_N", clock=0, data=0),
          Write("M_N", "M",   clock=0, data=1),
          Write("S",   "S_N", clock=1, data=0, held={"M": 0, "M_N": 1}),
          Write("S_N", "S",   clock=1, data=1, held={"M": 1, "M_N": 0}))

# The other latch is held while a reader's input is swept. Left free, it
# flips during the sweep and the DC solution crawls through its hysteresis.
OTHER_LATCH = {"M": {"S": 0, "S_N": 1}, "M_N": {"S": 0, "S_N": 1},
               "S": {"M": 0, "M_N": 1}, "S_N": {"M": 0, "M_N": 1}}


@dataclass(frozen=True)
class Result:
    node: str
    written: float
    trip: float

    @property
    def margin(self):
        return self.trip - self.written

    @property
    def passed(self):
        return self.margin >= WRITE_MARGIN_FLOOR


def worst(results):
    """The write with the least margin."""
    if not results:
        raise MarginError("no write was measured")
    return min(results, key=lambda result: result.margin)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.split("\n"):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MarginError(f"continuation with nothing to continue: {raw.strip()!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def element_nodes(line):
    """Positions of the nodes among the tokens of one element line of the cell's body."""
    tokens = line.split()
    kind = tokens[0][0].lower()
    if kind == "x":
        plain = [token for token in tokens if "=" not in token]
        if any("=" in token for token in tokens[:len(plain)]) or len(plain) < 3:
            raise MarginError(f"cannot read the instance line {line!r}")
        return range(1, len(plain) - 1)
    if kind in NODE_COUNT and len(tokens) > NODE_COUNT[kind] + 1:
        return range(1, NODE_COUNT[kind] + 1)
    raise MarginError(f"cannot read the line {line!r} in the body of {CELL}")


@dataclass
class Body:
    lines: list
    nets: set


def body(netlist, cell=CELL):
    """The flat body of the cell's .subckt, with its ports and nets in lower case."""
    netlist = Path(netlist)
    try:
        text = netlist.read_text()
    except OSError as error:
        raise MarginError(f"{netlist}: cannot read the netlist ({error.strerror})") from None
    except UnicodeDecodeError:
        raise MarginError(f"{netlist}: not a text netlist") from None

    lines = logical_lines(text.lower())
    heads = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}(\s|$)", line)]
    if len(heads) != 1:
        raise MarginError(f"{netlist}: {len(heads)} .subckt {cell}, expected exactly one")
    start = heads[0]
    end = next((index for index in range(start + 1, len(lines)) if lines[index].startswith(".ends")), None)
    if end is None:
        raise MarginError(f"{netlist}: .subckt {cell} has no .ends")

    ports = lines[start].split()[2:]
    missing = [port for port in PORTS if port.lower() not in ports]
    if missing or len(ports) != len(PORTS):
        raise MarginError(f"{netlist}: {cell} has ports {' '.join(ports).upper()}, expected {' '.join(PORTS)}")

    elements, nets = [], set()
    for line in lines[start + 1:end]:
        if line.startswith("."):
            raise MarginError(f"{netlist}: {line.split()[0]} inside .subckt {cell}, which should be flat")
        tokens = line.split()
        for position in element_nodes(line):
            nets.add(tokens[position])
        elements.append(tokens)
    if not any(tokens[0][0] in "xm" for tokens in elements):
        raise MarginError(f"{netlist}: .subckt {cell} holds no transistor")
    return Body(elements, nets)


def copy(cell_body, prefix, forced):
    """The body with nets of its own, the supplies shared, and the forced nets on sources.

    Prefixes of copies must differ in a way that no net name can make up,
    such as a letter and one digit, or two copies could share a net.
    """
    def net(name):
        if name in SUPPLY:
            return SUPPLY[name]
        return "0" if name in ("0", "gnd") else f"{prefix}_{name}"

    lines = []
    for tokens in cell_body.lines:
        positions = set(element_nodes(" ".join(tokens)))
        renamed = [f"{tokens[0]}_{prefix}"]
        renamed += [net(token) if index in positions else token for index, token in enumerate(tokens) if index]
        lines.append(" ".join(renamed))
    for name, value in forced.items():
        lines.append(f"v{prefix}_{name} {net(name)} 0 {value}")
    return lines


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck(cell_body, corner, models):
    """Write and trip copies of the body in one deck, an op and a DC sweep in one session."""
    for name in {write.node for write in WRITES} | {write.partner for write in WRITES}:
        if name.lower() not in cell_body.nets:
            raise MarginError(f"the netlist of {CELL} has no net {name}")

    vdd = corner.vdd
    level = {0: "0", 1: f"{vdd}"}
    lines = [f"write margin of {CELL} at {corner.name}", *models, f".temp {corner.temp}",
             f"vdd vdd 0 {vdd}", "vsweep sweep 0 0"]
    reads = []
    for index, write in enumerate(WRITES):
        key = write.node.lower()

        # written node against its keeper
        prefix = f"w{index}"
        forced = {write.partner.lower(): 0} | {name.lower(): level[value] for name, value in write.held.items()}
        forced |= {"clk": level[write.clock], "d": level[write.data]}
        lines += [f"* write {write.node}", *copy(cell_body, prefix, forced)]
        reads.append(f"let written_{key} = v({prefix}_{key})")

        # reader's trip, its input swept and its output free
        prefix = f"t{index}"
        forced = {name.lower(): level[value] for name, value in OTHER_LATCH[write.node].items()}
        forced |= {"clk": level[write.idle_clock], "d": "0"}
        lines += [f"* reader of {write.node}", *copy(cell_body, prefix, forced),
                  f"e{prefix} {prefix}_{key} 0 sweep 0 1"]
    # The trip is interpolated between sweep points, so 10 mV steps agree with
    # 1 mV steps within 0.3 mV and run in a sixth of the time.
    lines += [".control", "op", *reads, *(f"print written_{write.node.lower()}" for write in WRITES),
              f"dc vsweep 0 {vdd} {SWEEP_STEP}"]
    for index, write in enumerate(WRITES):
        key, partner = write.node.lower(), write.partner.lower()
        lines.append(f"meas dc trip_{key} when v(t{index}_{partner})=v(sweep)")
    lines += [*(f"print trip_{write.node.lower()}" for write in WRITES), ".endc", ".end", ""]
    return "\n".join(lines)


def values(output, names):
    """{name: value} from 'name = number' lines. A name missing or not a finite number fails."""
    found = {}
    for match in re.finditer(r"(?m)^\s*(\w+)\s*=\s*(\S+)", output):
        found[match[1].lower()] = match[2]
    read = {}
    for name in names:
        if name not in found:
            raise MarginError(f"ngspice printed no {name}")
        if not NUMBER.match(found[name]):
            raise MarginError(f"ngspice printed {name} = {found[name]!r}, which is not a number")
        read[name] = float(found[name])
        if not math.isfinite(read[name]):
            raise MarginError(f"ngspice printed {name} = {found[name]}")
    return read


def corners(limits=spice.LIMITS):
    """ss, and the kit's fs section at the same supply and temperature.

    The kit's header calls fs fast NMOS and slow PMOS, but its models give
    slower NMOS and faster PMOS than tt (0.438 against 0.476 mA and 0.207
    against 0.183 mA at 1 um, 1.8 V, 27 C), the worst case for a stack
    that fights a PMOS keeper.
    """
    try:
        slow = spice.corners(limits)[CORNER]
    except KeyError:
        raise MarginError(f"{limits}: no corner {CORNER}") from None
    except spice.SpiceError as error:
        raise MarginError(str(error)) from None
    return [slow, spice.Corner(SKEWED, SKEWED, slow.vdd, slow.temp)]


def measure(netlist, folder, corner):
    """Results of the four writes of the netlist's cell at one corner."""
    cell_body = body(netlist)
    try:
        text = deck(cell_body, corner, spice.models(corner.process))
        output = spice.run(text, folder, name="margin.sp")
    except spice.SpiceError as error:
        raise MarginError(str(error)) from None

    keys = [write.node.lower() for write in WRITES]
    read = values(output, [f"written_{key}" for key in keys] + [f"trip_{key}" for key in keys])
    results = []
    for write, key in zip(WRITES, keys):
        written, trip = read[f"written_{key}"], read[f"trip_{key}"]
        if not (0 <= trip <= corner.vdd and -0.1 <= written <= corner.vdd + 0.1):
            raise MarginError(f"{write.node}: written {written:.3f} V, trip {trip:.3f} V, outside the supply")
        results.append(Result(write.node, written, trip))
    return corner, results


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def table(corner, results):
    lines = [f"write margin of {CELL} at {corner.name} ({corner.vdd:.2f} V, {corner.temp:.0f} C), "
             f"floor {WRITE_MARGIN_FLOOR:.3f} V",
             "| node | written V | trip V | margin V | write  |",
             "|------|-----------|--------|----------|--------|"]
    for result in results:
        lines.append(f"| {result.node:<4} | {result.written:9.3f} | {result.trip:6.3f} | {result.margin:8.3f} | "
                     f"{'passes' if result.passed else 'FAILS':<6} |")
    least = worst(results)
    lines.append(f"write_margin_{corner.name}_v = {least.margin:.4f} (node {least.node})")
    return "\n".join(lines)


def record(path, netlist, measured):
    """Write the writes of every corner as JSON, for the datasheet."""
    corners = []
    for corner, results in measured:
        corners.append({"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
                        "writes": [{"node": result.node, "written": round(result.written, 4),
                                    "trip": round(result.trip, 4), "margin": round(result.margin, 4),
                                    "passed": result.passed} for result in results]})
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"cell": CELL, "netlist": str(Path(netlist).resolve()), "unit": "V",
                                "floor": WRITE_MARGIN_FLOOR, "corners": corners}, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m udslice.margin",
                                     description=f"DC write margin of the four storage nodes of {CELL}.")
    parser.add_argument("netlist", help="flat netlist holding the .subckt, extracted or sized schematic")
    parser.add_argument("--limits", default=spice.LIMITS, type=Path)
    parser.add_argument("--work", default=ROOT / "build" / "margin", type=Path, help="folder of the decks and logs")
    parser.add_argument("--json", type=Path, help="the writes as JSON, default margin.json in the work folder")
    arguments = parser.parse_args(argv)
    json_path = arguments.json or arguments.work / "margin.json"

    # A run that stops on an error leaves no file, so that the datasheet cannot quote an older run.
    json_path.unlink(missing_ok=True)

    failed, measured = [], []
    try:
        for corner in corners(arguments.limits):
            corner, results = measure(arguments.netlist, arguments.work / corner.name, corner)
            print(table(corner, results))
            measured.append((corner, results))
            failed += [f"{result.node} at {corner.name}" for result in results if not result.passed]
    except MarginError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    record(json_path, arguments.netlist, measured)

    if failed:
        print(f"error: write of {', '.join(failed)} under the {WRITE_MARGIN_FLOOR:.2f} V floor", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
