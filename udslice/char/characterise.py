# ============================================================================
# characterise.py: one cell at one corner in one ngspice run
# ============================================================================

import json
import math
import re
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ..frame import ROOT
from . import logic, spice

SETTINGS = Path(__file__).resolve().parent / "library.toml"
EDGE_AT = 0.1e-9            # s, input edge start
STEP = 5e-12                # s, largest transient step at the light loads
STEP_SLOW = 20e-12          # s, largest step at the heaviest loads
EDGE_POINTS = 20            # steps at least over the load's share of an output edge
LOAD_TIME = 10e-9           # s per pF, the load's share of an output edge
STEPS = 2000                # transient points at most, for the longest windows
SETTLE = (2e-9, 60e-9)      # s, and s per pF: window after the input ramp
TIE = 1e-5                  # relative, the precision of ngspice's echo of a delay
RESULT = re.compile(r"^(RUN|PICK|LEAK)\s+(\d+)\s+(.*)$")


class CharError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

def settings(path=SETTINGS):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"{path}: cannot read the characterisation settings ({error})") from None


def description(cell, table):
    """The entry of cell under [cell] or [kit]."""
    for key in ("cell", "kit"):
        if cell in table.get(key, {}):
            return table[key][cell]
    raise CharError(f"{cell}: not described in {SETTINGS.name}")


@dataclass
class Cell:
    name: str
    netlist: Path
    inputs: list
    outputs: dict
    supplies: dict
    complements: dict = field(default_factory=dict)   # true input: its complement rail
    onehot: list = field(default_factory=list)        # inputs of which exactly one is high
    passed: dict = field(default_factory=dict)        # output: Function, true where an input drives it
    history: bool = False                             # each arc also timed after an edge of every input

    @classmethod
    def read(cls, name, netlist, table):
        entry = description(name, table)
        cell = cls(name, Path(netlist), list(entry.get("inputs", [])), dict(entry.get("outputs", {})),
                   dict(entry["supplies"]), dict(entry.get("complements", {})), list(entry.get("onehot", [])),
                   history=entry.get("history", False))
        for pin in cell.onehot:
            if pin not in cell.inputs or pin in cell.complements:
                raise CharError(f"{name}: one-hot pin {pin} is not an input without a complement rail")
        if not isinstance(cell.history, bool):
            raise CharError(f"{name}: history is {cell.history!r}, not true or false")
        if cell.history and cell.onehot:
            raise CharError(f"{name}: history is not run for cells with one-hot pins, whose inputs never move alone")
        for output, text in dict(entry.get("passed", {})).items():
            if output not in cell.outputs:
                raise CharError(f"{name}: passed names {output}, which is not an output")
            try:
                cell.passed[output] = logic.Function(text, cell.inputs, f"{name} passed {output}")
            except logic.LogicError as error:
                raise CharError(str(error)) from None
        rails = list(cell.complements.values())
        for pin, rail in cell.complements.items():
            if pin not in cell.inputs:
                raise CharError(f"{name}: complement {rail} is given for {pin}, which is not an input")
            if rail in cell.inputs or rail in cell.outputs or rail in cell.supplies or rails.count(rail) > 1:
                raise CharError(f"{name}: complement rail {rail} of {pin} is already another pin")
        return cell

    def rails(self, levels):
        """Levels of the true inputs with each complement rail set opposite, after its true pin."""
        both = {}
        for pin, level in levels.items():
            both[pin] = level
            if pin in self.complements:
                both[self.complements[pin]] = _opposite(level)
        return both


def driven(inputs, complements):
    """(pin, its true pin) of every driven input, each complement rail after its true pin."""
    pairs = []
    for true in inputs:
        pairs += [(true, true)] + ([(complements[true], true)] if true in complements else [])
    return pairs


def _opposite(level):
    return tuple(1 - value for value in level) if isinstance(level, tuple) else 1 - level


def thresholds(table):
    """(delay level, (slew low, slew high), settled) as shares of the swing."""
    found = table["thresholds"]
    return (float(found["delay"]), (float(found["slew_low"]), float(found["slew_high"])),
            float(found["settled"]))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclass
class Run:
    index: int
    arc: int
    state: int
    point: tuple          # (slew index, load index)
    slew: float           # s, 20% to 80%
    load: float           # F
    screen: str = ""      # "low" or "high" for a screening run
    history: str = ""     # the input whose edge comes before the timed one, "" for an operating point
    choice: int = 0       # side state and history together, the number that the screening picks


class Plan:
    """The arcs of a cell and the transients that measure them."""

    def __init__(self, cell, corner, table, points=None, reverse_states=False):
        self.cell, self.corner = cell, corner
        self.delay_level, self.slew_levels, self.settled = thresholds(table)

        try:
            self.arcs = logic.arcs(cell.inputs, cell.outputs, cell.onehot)
        except logic.LogicError as error:
            raise CharError(f"{cell.name}: {error}") from None
        if reverse_states:
            for arc in self.arcs:
                arc.states.reverse()
                arc.partners.reverse()
        self.functions = {output: logic.Function(text) for output, text in cell.outputs.items()}

        # Where the tree's inner nodes remember the inputs, each arc also starts
        # a window after an edge of every input, which leaves those nodes at a
        # level the operating point never shows.
        self.histories = [""] + list(cell.inputs) if cell.history else [""]
        if reverse_states:
            self.histories.reverse()

        # table points
        if points is None:
            self.slews_ns, self.loads_pf = list(table["grid"]["slew_ns"]), list(table["grid"]["load_pf"])
            self.points = [(i, j) for i in range(len(self.slews_ns)) for j in range(len(self.loads_pf))]
            self.screened = True
        else:
            self.slews_ns, self.loads_pf = [value for value, _ in points], [value for _, value in points]
            self.points = [(k, k) for k in range(len(points))]
            self.screened = False
        self.slews = [value * 1e-9 for value in self.slews_ns]
        self.loads = [value * 1e-12 for value in self.loads_pf]

        self.screen_runs, self.sweep_runs = [], []
        for number, arc in enumerate(self.arcs):
            for state in range(len(arc.states)):
                for history in self.histories:
                    if self.screened:
                        for label, point in (("low", (0, 0)), ("high", (len(self.slews) - 1, len(self.loads) - 1))):
                            self.screen_runs.append(self.new_run(number, state, point, label, history))
                    for point in self.points:
                        self.sweep_runs.append(self.new_run(number, state, point, history=history))
        allowed = logic.legal(cell.onehot)
        self.leakage_states = [state for state in logic.states(cell.inputs) if allowed(state)]

    def new_run(self, arc, state, point, screen="", history=""):
        count = len(self.screen_runs) + len(self.sweep_runs)
        choice = state * len(self.histories) + self.histories.index(history)
        return Run(count, arc, state, point, self.slews[point[0]], self.loads[point[1]], screen, history, choice)

    # ------------------------------------------------------------------
    # Deck
    # ------------------------------------------------------------------

    def nodes(self):
        """The deck's node for each port: the wells sit on their rails, so the supply gives their current too."""
        supplies = {pin: "supply" if kind in ("primary_power", "nwell") else "0"
                    for pin, kind in self.cell.supplies.items()}
        return supplies | {pin: f"in_{pin}" for pin in self.driven()} | \
            {pin: f"out_{pin}" for pin in self.cell.outputs}

    def driven(self):
        return [pin for pin, _ in driven(self.cell.inputs, self.cell.complements)]

    def header(self, models):
        cell, corner = self.cell, self.corner
        order = spice.ports(cell.netlist, cell.name)
        nodes = self.nodes()
        missing = [port for port in order if port not in nodes]
        if missing or set(nodes) - set(order):
            raise CharError(f"{cell.netlist}: ports {' '.join(order)} of {cell.name} do not match the described "
                            f"pins {' '.join(nodes)}")
        lines = [f"* {cell.name} at {corner.name}", *models, f".temp {corner.temp:g}",
                 f'.include "{cell.netlist.resolve()}"', f".param vdd = {corner.vdd:g}",
                 f".param ramp = 100p", f".param edge_at = {EDGE_AT:g}",
                 "vsupply supply 0 {vdd}"]
        if cell.history:
            lines.append(".param start = 1n")
        for pin in self.driven():
            if cell.history:
                lines.append(f".param pre_{pin} = 0 lo_{pin} = 0 hi_{pin} = 0")
                lines.append(f"vin_{pin} in_{pin} 0 pwl(0 {{pre_{pin}}} {{edge_at}} {{pre_{pin}}} "
                             f"{{edge_at + ramp}} {{lo_{pin}}} {{start}} {{lo_{pin}}} {{start + ramp}} {{hi_{pin}}})")
                continue
            lines.append(f".param lo_{pin} = 0 hi_{pin} = 0")
            lines.append(f"vin_{pin} in_{pin} 0 pwl(0 {{lo_{pin}}} {{edge_at}} {{lo_{pin}}} "
                         f"{{edge_at + ramp}} {{hi_{pin}}})")
        for pin in cell.outputs:
            lines.append(f".param load_{pin} = 1f")
            lines.append(f"cload_{pin} out_{pin} 0 {{load_{pin}}}")
        lines.append(f"xdut {' '.join(nodes[port] for port in order)} {cell.name}")
        return lines

    def window(self, run):
        """(ramp, stop, step) of a run. The step grows with the load, up to STEP_SLOW, because the long
        windows of the heavy loads cost most of the time and their output edges are slow."""
        begin = self.begin(run)
        stop = self.settled_by(begin, run)
        edge = LOAD_TIME * run.load * 1e12 / EDGE_POINTS
        timed = stop - begin + EDGE_AT if self.cell.history else stop
        return self.ramp(run), stop, max(STEP, min(STEP_SLOW, edge), timed / STEPS)

    def ramp(self, run):
        return run.slew / (self.slew_levels[1] - self.slew_levels[0])

    def settled_by(self, start, run):
        """End of the window of an edge that starts at start: its ramp, then the load's settling time."""
        return start + self.ramp(run) + SETTLE[0] + SETTLE[1] * run.load * 1e12

    def begin(self, run):
        """Start of the timed edge. In a cell with history the edge before it gets the same window to
        settle as the timed edge, so it is over by the characteriser's own test."""
        return self.settled_by(EDGE_AT, run) if self.cell.history else EDGE_AT

    def levels(self, run):
        """{pin: (before, after)} as logic levels, for the run's arc and side state. A one-hot partner
        moves against the arc's pin."""
        arc = self.arcs[run.arc]
        side = arc.states[run.state]
        partner = arc.partner(run.state)
        start = 0 if arc.input_edge == "rise" else 1
        levels = {}
        for pin in self.cell.inputs:
            if pin == arc.pin:
                levels[pin] = (start, 1 - start)
            elif pin == partner:
                levels[pin] = (1 - start, start)
            else:
                levels[pin] = (side[pin], side[pin])
        return levels

    def previous(self, run):
        """{pin: level} before the run's history edge: the side state with that input the other way."""
        levels = {pin: level[0] for pin, level in self.levels(run).items()}
        if run.history:
            levels[run.history] = 1 - levels[run.history]
        return levels

    def origin(self, run):
        """Start of the run's charge integrals, as far before the timed edge as EDGE_AT."""
        return self.begin(run) - EDGE_AT if self.cell.history else 0

    def situation(self, run):
        arc = self.arcs[run.arc]
        if not run.history:
            return arc.side(run.state)
        moved = "rose" if self.levels(run)[run.history][0] else "fell"
        return f"{arc.side(run.state)} after {run.history} {moved}"

    def transient(self, run):
        arc, vdd = self.arcs[run.arc], self.corner.vdd
        ramp, stop, step = self.window(run)
        begin, origin = self.begin(run), self.origin(run)
        lines = [f"alterparam ramp = {ramp:.6g}"]
        if self.cell.history:
            lines.append(f"alterparam start = {begin:.6g}")
            for pin, level in self.cell.rails(self.previous(run)).items():
                lines.append(f"alterparam pre_{pin} = {level * vdd:g}")
        for pin, (before, after) in self.cell.rails(self.levels(run)).items():
            lines.append(f"alterparam lo_{pin} = {before * vdd:g}")
            lines.append(f"alterparam hi_{pin} = {after * vdd:g}")
        for output in self.cell.outputs:
            load = run.load if output == arc.output else self.loads[0]
            lines.append(f"alterparam load_{output} = {load:.6g}")

        middle = self.delay_level * vdd
        low, high = (level * vdd for level in self.slew_levels)
        out, edge = f"v(out_{arc.output})", arc.output_edge
        rail = self.cell.complements.get(arc.pin)
        first, last = (low, high) if edge == "rise" else (high, low)
        after = f" td={begin:.6g}" if self.cell.history else ""
        lines += [
            "reset",
            f"tran {step:.4g} {stop:.6g}",
            f"meas tran delay trig v(in_{arc.pin}) val={middle:g}{after} {arc.input_edge}=1 "
            f"targ {out} val={middle:g}{after} {edge}=1",
            f"meas tran slew trig {out} val={first:g}{after} {edge}=1 targ {out} val={last:g}{after} {edge}=1",
            f"meas tran charge integ i(vsupply) from={origin:.6g} to={stop:.6g}",
            f"meas tran input_charge integ i(vin_{arc.pin}) from={origin:.6g} to={stop:.6g}",
            f"meas tran rail_charge integ i(vin_{rail}) from={origin:.6g} to={stop:.6g}" if rail else "let rail_charge = 0",
            f"meas tran final find {out} at={stop * 0.999:.6g}",
            f"meas tran leak_before find i(vsupply) at={origin + EDGE_AT / 2:g}",
            f"meas tran leak_after find i(vsupply) at={stop * 0.999:.6g}",
        ]
        if self.cell.history:
            lines += [f"meas tran ready_{output} find v(out_{output}) at={begin:.6g}" for output in self.cell.outputs]
        lines += [self.echo(run), "destroy all"]
        return lines

    def echo(self, run):
        ready = "".join(f" $&ready_{output}" for output in self.cell.outputs) if self.cell.history else ""
        return (f"echo RUN {run.index} $&delay $&slew $&charge $&input_charge $&rail_charge $&final $&leak_before "
                f"$&leak_after{ready}")

    def control(self):
        lines = [".control", "set noaskquit"]

        # picks live in the constant plot, made before any analysis
        for number in range(len(self.arcs)):
            lines += [f"let pick_low_{number} = -1", f"let worst_low_{number} = -1",
                      f"let pick_high_{number} = -1", f"let worst_high_{number} = -1"]

        # leakage per input state
        for number, state in enumerate(self.leakage_states):
            for pin, value in self.cell.rails(state).items():
                if self.cell.history:
                    lines.append(f"alterparam pre_{pin} = {value * self.corner.vdd:g}")
                lines += [f"alterparam lo_{pin} = {value * self.corner.vdd:g}",
                          f"alterparam hi_{pin} = {value * self.corner.vdd:g}"]
            lines += ["reset", "op", "let leak = vsupply#branch", f"echo LEAK {number} $&leak", "destroy all"]

        # screening at the least and greatest point
        for run in self.screen_runs:
            lines += self.transient(run)[:-2]
            lines += [self.echo(run),
                      f"if delay > worst_{run.screen}_{run.arc}",
                      f"  let worst_{run.screen}_{run.arc} = delay",
                      f"  let pick_{run.screen}_{run.arc} = {run.choice}",
                      "end", "destroy all"]
        if self.screened:
            for number in range(len(self.arcs)):
                lines.append(f"echo PICK {number} $&pick_low_{number} $&pick_high_{number}")

        # sweep of the slowest side states
        for run in self.sweep_runs:
            body = self.transient(run)
            if self.screened:
                lines += [f"if (pick_low_{run.arc} = {run.choice}) | (pick_high_{run.arc} = {run.choice})",
                          *(f"  {line}" for line in body), "end"]
            else:
                lines += body
        lines += ["quit", ".endc"]
        return lines

    def deck(self, models):
        return "\n".join([*self.header(models), *self.control(), ".end", ""])

    # ------------------------------------------------------------------
    # Results
    # ------------------------------------------------------------------

    def read(self, output):
        """Tables from ngspice's output, failing on any missing or unreadable figure."""
        runs, picks, leaks = {}, {}, {}
        for line in output.split("\n"):
            match = RESULT.match(line.strip())
            if not match:
                continue
            kind, number, rest = match[1], int(match[2]), match[3].split()
            try:
                values = [float(word) for word in rest]
            except ValueError:
                values = None
            target = {"RUN": runs, "PICK": picks, "LEAK": leaks}[kind]
            target[number] = (values, rest)

        every = {run.index: run for run in self.screen_runs + self.sweep_runs}
        results = {}
        for number, (values, words) in runs.items():
            run = every.get(number)
            if run is None:
                raise CharError(f"{self.cell.name}: ngspice reported run {number}, which was never planned")
            if values is None or len(values) != self.figure_count() or not all(map(math.isfinite, values)):
                arc = self.arcs[run.arc]
                raise CharError(f"{self.cell.name} at {self.corner.name}: arc {arc.name} under "
                                f"{self.situation(run)} at slew {run.slew * 1e9:g} ns, load "
                                f"{run.load * 1e12:g} pF gave no figure ({' '.join(words)}): an edge did not "
                                "cross its threshold")
            results[number] = self.figures(run, values)

        # screening picks against the control loop's own
        if self.screened:
            for number, arc in enumerate(self.arcs):
                if number not in picks or picks[number][0] is None or len(picks[number][0]) != 2:
                    raise CharError(f"{self.cell.name}: no side state was picked for arc {arc.name}")
                for label, pick in zip(("low", "high"), picks[number][0]):
                    screened = [results.get(run.index) for run in self.screen_runs
                                if run.arc == number and run.screen == label]
                    if any(result is None for result in screened):
                        raise CharError(f"{self.cell.name}: a screening run of arc {arc.name} is missing")
                    if not agrees(int(pick), screened):
                        raise CharError(f"{self.cell.name}: ngspice picked side state {int(pick)} for arc {arc.name} "
                                        f"at the {label} point, the results give {worst(screened, 'delay')['choice']}")

        tables = []
        for number, arc in enumerate(self.arcs):
            chosen = {}
            for run in self.sweep_runs:
                if run.arc == number and run.index in results:
                    chosen.setdefault(run.point, []).append(results[run.index])
            missing = [point for point in self.points if point not in chosen]
            if missing:
                slew, load = self.slews[missing[0][0]], self.loads[missing[0][1]]
                raise CharError(f"{self.cell.name} at {self.corner.name}: arc {arc.name} has no figure at slew "
                                f"{slew * 1e9:g} ns, load {load * 1e12:g} pF")
            tables.append(self.table(arc, chosen))

        leakage = []
        for number, state in enumerate(self.leakage_states):
            values = leaks.get(number, (None, []))[0]
            if not values or len(values) != 1 or not math.isfinite(values[0]):
                raise CharError(f"{self.cell.name}: no leakage figure for state {logic.when(self.cell.rails(state))}")
            leakage.append({"when": logic.when(self.cell.rails(state)), "nw": -values[0] * self.corner.vdd * 1e9})

        return {"cell": self.cell.name, "corner": self.corner.name, "vdd": self.corner.vdd,
                "temp": self.corner.temp, "slews_ns": self.slews_ns, "loads_pf": self.loads_pf, "points": self.points, "arcs": tables,
                "capacitance_pf": self.capacitance(results), "leakage": leakage,
                "transients": len(results)}

    def figure_count(self):
        return 8 + (len(self.cell.outputs) if self.cell.history else 0)

    def figures(self, run, values):
        delay, slew, charge, input_charge, rail_charge, final, leak_before, leak_after = values[:8]
        arc, vdd = self.arcs[run.arc], self.corner.vdd
        target = vdd if arc.output_edge == "rise" else 0.0
        if abs(final - target) > self.settled * vdd:
            raise CharError(f"{self.cell.name} at {self.corner.name}: arc {arc.name} under "
                            f"{self.situation(run)} ends at {final:.3f} V, not within "
                            f"{self.settled:.0%} of {target:g} V")

        # every output at its rail when the timed edge starts
        start = {pin: level[0] for pin, level in self.levels(run).items()}
        for output, ready in zip(self.cell.outputs, values[8:]):
            level = vdd * self.functions[output](start)
            if abs(ready - level) > self.settled * vdd:
                raise CharError(f"{self.cell.name} at {self.corner.name}: arc {arc.name} under "
                                f"{self.situation(run)} finds {output} at {ready:.3f} V when it starts, not within "
                                f"{self.settled:.0%} of {level:g} V, so the edge before it had not settled")
        _, stop, _ = self.window(run)
        length = stop - self.origin(run)

        # Supply energy less leakage and the loads that the supply charged. An
        # output that a pass gate joins to an input is charged by that input's
        # driver, not the supply. An edge that moves several outputs shares its
        # energy among them, so a power tool that adds every output's arc counts
        # it once.
        levels = self.levels(run)
        before = {pin: level[0] for pin, level in levels.items()}
        after = {pin: level[1] for pin, level in levels.items()}
        charged, moved = 0.0, 0
        for output, function in self.functions.items():
            if function(after) != function(before):
                moved += 1
            driven_by_input = output in self.cell.passed and self.cell.passed[output](after)
            if function(after) > function(before) and not driven_by_input:
                charged += (run.load if output == arc.output else self.loads[0]) * vdd * vdd
        supplied = -charge * vdd
        leaking = -0.5 * (leak_before + leak_after) * vdd * length
        energy = (supplied - leaking - charged) / moved
        return {"state": run.state, "history": run.history, "choice": run.choice, "situation": self.situation(run),
                "delay": delay, "slew": slew, "energy": energy,
                "input_charge": abs(input_charge), "rail_charge": abs(rail_charge),
                "input_edge": arc.input_edge, "pin": arc.pin,
                "screen": run.screen}

    def table(self, arc, chosen):
        delay, slew, energy, states, situations = [], [], [], [], []
        for i in range(len(self.slews)):
            rows = [[], [], [], [], []]
            for j in range(len(self.loads)):
                if (i, j) not in chosen:
                    continue
                result = worst(chosen[(i, j)], "delay")
                for row, key in zip(rows, ("delay", "slew", "energy", "state", "situation")):
                    row.append(result[key])
            for whole, row in zip((delay, slew, energy, states, situations), rows):
                if row:
                    whole.append(row)
        return {"pin": arc.pin, "output": arc.output, "sense": arc.sense, "output_edge": arc.output_edge,
                "states": [arc.side(number) for number in range(len(arc.states))],
                "worst_states": [[arc.side(k) for k in row] for row in states],
                "worst_situations": situations,
                "delay_ns": scaled(delay, 1e9), "slew_ns": scaled(slew, 1e9), "energy_pj": scaled(energy, 1e12)}

    def capacitance(self, results):
        """Input charge over swing, the mean of the screening runs at the least point (all runs without screening)."""
        found = {}
        for result in results.values():
            if self.screened and result["screen"] != "low":
                continue
            found.setdefault(result["pin"], {}).setdefault(result["input_edge"], []).append(result["input_charge"])
            rail = self.cell.complements.get(result["pin"])
            if rail:
                edge = {"rise": "fall", "fall": "rise"}[result["input_edge"]]
                found.setdefault(rail, {}).setdefault(edge, []).append(result["rail_charge"])
        capacitance = {}
        for pin in self.driven():
            edges = found.get(pin, {})
            if "rise" not in edges or "fall" not in edges:
                raise CharError(f"{self.cell.name}: no run moves input {pin} both ways, so its capacitance is unknown")
            rise, fall = (sum(edges[edge]) / len(edges[edge]) / self.corner.vdd * 1e12 for edge in ("rise", "fall"))
            capacitance[pin] = {"rise": rise, "fall": fall, "mean": (rise + fall) / 2}
        return capacitance


def agrees(pick, screened):
    """Whether ngspice's pick is the slowest screened choice. ngspice compares full-precision delays and
    echoes six digits, so a pick that ties the slowest within that precision agrees too."""
    picked = [result for result in screened if result["choice"] == pick]
    if not picked:
        return False
    slowest = worst(screened, "delay")["delay"]
    return picked[0]["delay"] >= slowest - TIE * abs(slowest)


def worst(results, key):
    """The result with the greatest key; the first of equals."""
    best = None
    for result in results:
        if best is None or result[key] > best[key]:
            best = result
    if best is None:
        raise CharError("no result to pick the worst from")
    return best


def scaled(rows, factor):
    return [[value * factor for value in row] for row in rows]


# ----------------------------------------------------------------------------
# Whole job
# ----------------------------------------------------------------------------

def characterise(cell_name, corner, folder, netlist=None, points=None, table=None, models=None,
                 reverse_states=False):
    """Characterise one cell at one corner in folder. Writes and returns the result."""
    table = table or settings()
    netlist = Path(netlist) if netlist else ROOT / "build" / "extracted" / f"{cell_name}.spice"
    cell = Cell.read(cell_name, netlist, table)
    plan = Plan(cell, corner, table, points, reverse_states)
    models = models if models is not None else spice.models(corner.process)

    start = time.monotonic()
    output = spice.run(plan.deck(models), folder)
    result = plan.read(output)
    result["seconds"] = round(time.monotonic() - start, 1)
    (Path(folder) / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result
