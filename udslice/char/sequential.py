# ============================================================================
# sequential.py: one flip-flop at one corner in one ngspice run
# ============================================================================

import json
import math
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..frame import ROOT
from . import logic, spice
from .characterise import SETTINGS, CharError, description, settings, thresholds

PRIME_AT      = 50e-12           # s, the first clock pulse, which sets the stored level
FAST          = 30e-12           # s, full ramp of every edge that is not measured
QUIET         = 0.6e-9           # s, after an edge that is not measured
SETTLE        = (1.5e-9, 60e-9)  # s, and s per pF, after a measured ramp
MARGIN        = 0.6e-9           # s, the early end of a search's bracket beyond the two half ramps
NEAR          = 0.3e-9           # s, the late end, where the data moves after the clock's ramp
SEARCH_SETTLE = 1e-9             # s, a search's window after the latest data edge
STEP          = 5e-12            # s, largest step of the table runs at light loads
STEP_SLOW     = 20e-12           # s, of the table runs at the heaviest loads
EDGE_POINTS   = 20               # steps at least over the load's share of an output edge
LOAD_TIME     = 10e-9            # s per pF, the load's share of an output edge
PROBE         = 10e-12           # s, a level or current is read this long before its window ends
RESULT        = re.compile(r"^(SEQ|SEARCH|LEAK)\s+(\d+)\s+(.*)$")

# The searches keep a 10 ps step, because 20 ps moved a hold figure by 5 ps.
STEP_OTHER = 10e-12

# Each leakage state is held for 100 us, with the step growing to 1 us. The
# nodes between series devices settle over microseconds, and a few
# nanoseconds read 10 to 100 times the operating point's leakage. These runs
# integrate by Gear's method, because the trapezoidal rule rings at such
# steps, reads microamps and can flip the stored level.
LEAK_HOLD = 100e-6

FUNCTIONS = {"IQ": 1, "IQ_N": 0}


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

@dataclass
class Flop:
    name: str
    netlist: Path
    clock: str
    data: str
    outputs: dict      # pin: 1 where it follows the stored level, 0 for its complement
    supplies: dict

    @classmethod
    def read(cls, name, netlist, table):
        entry = description(name, table)
        ff = entry.get("ff")
        if not isinstance(ff, dict):
            raise CharError(f"{name}: no ff table in {SETTINGS.name}")
        clock, data = ff.get("clocked_on"), ff.get("next_state")
        inputs = list(entry.get("inputs", []))
        if not clock or not data or sorted(inputs) != sorted([clock, data]) or clock == data:
            raise CharError(f"{name}: ff clocked_on {clock} and next_state {data} must be its two inputs "
                            f"({' '.join(inputs)})")
        if entry.get("complements") or entry.get("onehot") or entry.get("passed"):
            raise CharError(f"{name}: a flip-flop takes no complements, onehot or passed")
        outputs = {}
        for pin, text in dict(entry.get("outputs", {})).items():
            if text not in FUNCTIONS:
                raise CharError(f"{name}: output {pin} is {text!r}, and a flip-flop's output is IQ or IQ_N")
            outputs[pin] = FUNCTIONS[text]
        if not outputs:
            raise CharError(f"{name}: a flip-flop needs an output")
        return cls(name, Path(netlist), clock, data, outputs, dict(entry["supplies"]))

    def level(self, output, stored):
        return stored if self.outputs[output] else 1 - stored

    @property
    def state_pin(self):
        """The output named in leakage conditions, the first that follows the stored level."""
        return next((pin for pin, follows in self.outputs.items() if follows), next(iter(self.outputs)))


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------
# A time is a number or a control-language expression of the searched
# vector trial. An expression is evaluated into a let vector just before
# the line that uses it, because ngspice substitutes only vectors ($&name).

def number(value):
    return f"{value:.6e}"


def text(time):
    return number(time) if not isinstance(time, str) else f"({time})"


def plus(time, offset):
    if isinstance(time, str):
        return f"{time} + {number(offset)}" if offset else time
    return time + offset


class Wave:
    def __init__(self, level):
        self.points = [(0.0, level)]
        self.level = level

    def edge(self, start, ramp, level):
        self.points += [(start, self.level), (plus(start, ramp), level)]
        self.level = level

    def pulse(self, start, ramp, width="trial"):
        """A pulse away from the present level and back, width trial at 50%. A pulse narrower than its ramp
        turns back at the same slope before it reaches the far rail."""
        ramp_text = number(ramp)
        top = f"({width} - ({width} - {ramp_text}) * ({width} gt {ramp_text}))"
        share = f"(({top} + {ramp_text}) / {number(2 * ramp)})"
        peak = share if self.level == 0 else f"(1 - {share})"
        start = text(start)

        # 0.1 ps between the turning points, because ngspice echoes a vector to six digits
        turn = f"{start} + ({top} + {ramp_text}) / 2"
        back = f"{start} + {width} + {ramp_text} - ({top} + {ramp_text}) / 2 + 1e-13"
        self.points += [(start, self.level), (turn, peak), (back, peak),
                        (f"{start} + {width} + {ramp_text}", self.level)]


class Lines:
    """Control lines, with a let vector for each expression."""

    def __init__(self):
        self.lines = []
        self.count = 0

    def value(self, item):
        if not isinstance(item, str):
            return number(item)
        self.count += 1
        self.lines.append(f"let at_{self.count} = {item}")
        return f"$&at_{self.count}"

    def alter(self, source, wave, vdd):
        words = []
        for time, level in wave.points:
            words.append(self.value(time))
            words.append(self.value(f"{level} * {vdd:g}") if isinstance(level, str) else f"{level * vdd:g}")
        self.lines.append(f"alter @{source}[pwl] = [ {' '.join(words)} ]")


# ----------------------------------------------------------------------------
# Runs and searches
# ----------------------------------------------------------------------------

@dataclass
class Run:
    index: int
    kind: str              # table, reference, clock, data or leakage
    slew: float = 0.0      # s, 20% to 80%, of the measured input
    load: float = 0.0      # F on the measured output
    output: str = ""
    point: tuple = ()
    stored: int = 0
    fields: list = field(default_factory=list)


@dataclass
class Search:
    index: int
    kind: str              # setup, hold or pulse
    edge: str              # setup and hold: the data edge; pulse: high or low
    point: tuple           # (clock slew index, data slew index)
    clock_slew: float
    data_slew: float
    ends: tuple            # trial values, one passing and one failing, in either order

    @property
    def arc(self):
        if self.kind == "pulse":
            return f"min_pulse_width {self.edge} at clock slew {self.clock_slew * 1e9:g} ns"
        return (f"{self.kind}_rising of data {self.edge} at clock slew {self.clock_slew * 1e9:g} ns, "
                f"data slew {self.data_slew * 1e9:g} ns")


class Plan:
    """The runs and searches that measure one flip-flop."""

    def __init__(self, cell, corner, table, points=None, reverse_ends=False):
        self.cell, self.corner = cell, corner
        self.delay_level, self.slew_levels, self.settled = thresholds(table)
        sequential = table["sequential"]
        self.constraint_load = float(sequential["load_pf"]) * 1e-12
        self.steps = int(sequential["steps"])
        self.push_out = float(sequential["push_out"])
        self.move = float(sequential["move"])

        # table points, and the slews of the constraints
        if points is None:
            self.slews_ns, self.loads_pf = list(table["grid"]["slew_ns"]), list(table["grid"]["load_pf"])
            self.points = [(i, j) for i in range(len(self.slews_ns)) for j in range(len(self.loads_pf))]
            self.constraint_slews_ns = list(sequential["constraint_slew_ns"])
            self.constraint_points = [(i, j) for i in range(len(self.constraint_slews_ns))
                                      for j in range(len(self.constraint_slews_ns))]
        else:
            self.slews_ns, self.loads_pf = [value for value, _ in points], [value for _, value in points]
            self.points = [(k, k) for k in range(len(points))]
            self.constraint_slews_ns = list(self.slews_ns)
            self.constraint_points = [(k, k) for k in range(len(points))]
        self.gridded = points is None
        self.slews = [value * 1e-9 for value in self.slews_ns]
        self.loads = [value * 1e-12 for value in self.loads_pf]
        self.constraint_slews = [value * 1e-9 for value in self.constraint_slews_ns]

        # runs first, because the searches compare with the reference delays
        self.runs, self.searches = [], []
        for output in cell.outputs:
            for point in self.points:
                self.add_run("table", slew=self.slews[point[0]], load=self.loads[point[1]], output=output,
                             point=point)
        for k, slew in enumerate(self.constraint_slews):
            self.add_run("reference", slew=slew, load=self.constraint_load, point=(k,))
        for k, slew in enumerate(self.slews):
            self.add_run("clock", slew=slew, load=self.constraint_load, point=(k,))
            self.add_run("data", slew=slew, load=self.constraint_load, point=(k,))
        for stored in (0, 1):
            self.add_run("leakage", load=self.constraint_load, stored=stored)

        for kind in ("setup", "hold"):
            for edge in ("rise", "fall"):
                for point in self.constraint_points:
                    self.add_search(kind, edge, point, reverse_ends)
        for edge in ("high", "low"):
            for k in sorted({i for i, _ in self.constraint_points}):
                self.add_search("pulse", edge, (k, k), reverse_ends)

    def add_run(self, kind, **values):
        self.runs.append(Run(len(self.runs), kind, **values))

    def add_search(self, kind, edge, point, reverse):
        clock, data = self.constraint_slews[point[0]], self.constraint_slews[point[1]]
        if kind == "pulse":
            ramp = self.ramp(clock)
            ends = (ramp + 2 * MARGIN, ramp / 10)
        else:
            early, late = self.bracket(clock, data)
            ends = (early, late) if kind == "setup" else (late, early)
        self.searches.append(Search(len(self.searches), kind, edge, point, clock, data,
                                    ends[::-1] if reverse else ends))

    def ramp(self, slew):
        return slew / (self.slew_levels[1] - self.slew_levels[0])

    def bracket(self, clock_slew, data_slew):
        """Ends of a setup or hold search, from the clock's 50% point to the data's. At the early end the data
        edge is over well before the clock's ramp starts, at the late end it starts after the ramp is over."""
        half = (self.ramp(clock_slew) + self.ramp(data_slew)) / 2
        return -(MARGIN + half), NEAR + half

    def settle(self, load):
        return SETTLE[0] + SETTLE[1] * load * 1e12

    # ------------------------------------------------------------------
    # Layouts
    # ------------------------------------------------------------------

    def prime(self, stored, hold_high=False):
        """Clock and data waves that start with a clock pulse storing stored, and the time it is over.
        With hold_high the clock stays high after it."""
        clock, data = Wave(0), Wave(stored)
        clock.edge(PRIME_AT, FAST, 1)
        if hold_high:
            return clock, data, PRIME_AT + FAST + QUIET
        clock.edge(PRIME_AT + FAST + QUIET, FAST, 0)
        return clock, data, PRIME_AT + 2 * FAST + 2 * QUIET

    def table_layout(self, run):
        """The clock rises at the run's slew twice, storing 1 and then 0. Windows: {stored: (start, end)}."""
        ramp, settle = self.ramp(run.slew), self.settle(run.load)
        clock, data, at = self.prime(0)
        windows = {}
        for stored in (1, 0):
            data.edge(at, FAST, stored)
            at += FAST + QUIET
            clock.edge(at, ramp, 1)
            windows[stored] = (at, at + ramp + settle)
            at += ramp + settle
            clock.edge(at, FAST, 0)
            at += FAST + QUIET / 2
        return clock, data, windows, windows[0][1]

    def input_layout(self, run):
        """The clock or data pin moves alone at the run's slew, each way. Windows: [(name, start, end, stored,
        level)], the clock's with each level stored in turn and data equal to it."""
        ramp, settle = self.ramp(run.slew), SETTLE[0]
        clock, data, at = self.prime(0)
        windows = []
        if run.kind == "clock":
            for stored in (0, 1):
                if stored:
                    data.edge(at, FAST, 1)
                    clock.edge(at + FAST + QUIET, FAST, 1)
                    clock.edge(at + 2 * FAST + 2 * QUIET, FAST, 0)
                    at += 3 * FAST + 3 * QUIET
                for level in (1, 0):
                    clock.edge(at, ramp, level)
                    windows.append((f"clock_{stored}_{level}", at, at + ramp + settle, stored, level))
                    at += ramp + settle
        else:
            for level in (1, 0):
                data.edge(at, ramp, level)
                windows.append((f"data_{level}", at, at + ramp + settle, 0, level))
                at += ramp + settle
        return clock, data, windows, at

    def leakage_states(self, stored):
        """(clock, data) in the order that the leakage run holds them, stored kept throughout."""
        return [(1, stored), (1, 1 - stored), (0, 1 - stored), (0, stored)]

    def leakage_layout(self, run):
        clock, data, at = self.prime(run.stored, hold_high=True)
        ends = []
        for clock_level, data_level in self.leakage_states(run.stored):
            if clock_level != clock.level:
                clock.edge(at, FAST, clock_level)
            if data_level != data.level:
                data.edge(at, FAST, data_level)
            at += FAST + LEAK_HOLD
            ends.append(at)
        return clock, data, ends, at

    def constraint_layout(self, search):
        """A setup or hold trial: a clock edge that changes the stored level, then one that keeps it, the
        data edge at trial from the clock's 50% point each time. Windows: [(changes, start, end)]."""
        clock_ramp, data_ramp = self.ramp(search.clock_slew), self.ramp(search.data_slew)
        new = 1 if search.edge == "rise" else 0
        old = 1 - new
        captured = new if search.kind == "setup" else old

        clock, data, at = self.prime(1 - captured)
        if data.level != old:
            data.edge(at, FAST, old)
            at += FAST + QUIET

        # the earliest data edge of the bracket starts at `at`, the latest ends before the window does
        windows = []
        for changes in (True, False):
            start = at + MARGIN + data_ramp
            clock.edge(start, clock_ramp, 1)
            data.edge(plus("trial", start + clock_ramp / 2 - data_ramp / 2), data_ramp, new)
            end = start + clock_ramp + data_ramp + NEAR + SEARCH_SETTLE
            windows.append((changes, start, end))
            data.edge(end, FAST, old)
            clock.edge(end + FAST + QUIET / 3, FAST, 0)
            at = end + 2 * FAST + QUIET / 3 + QUIET
        return clock, data, windows, windows[-1][2], captured

    def pulse_layout(self, search):
        """A pulse trial: a clock pulse of width trial stores 1, a second one stores 0. Windows:
        [(stored, start, end)]."""
        ramp, settle = self.ramp(search.clock_slew), self.settle(self.constraint_load)
        clock, data, at = self.prime(0, hold_high=search.edge == "low")
        windows = []
        for stored in (1, 0):
            data.edge(at, FAST, stored)
            at = plus(at, FAST + QUIET)
            clock.pulse(at, ramp)
            end = plus(f"{text(at)} + trial", ramp + settle)
            windows.append((stored, at, end))
            at = end
        return clock, data, windows, windows[-1][2]

    # ------------------------------------------------------------------
    # Deck
    # ------------------------------------------------------------------

    def header(self, models):
        cell, corner = self.cell, self.corner
        order = spice.ports(cell.netlist, cell.name)
        supplies = {pin: "supply" if kind in ("primary_power", "nwell") else "0"
                    for pin, kind in cell.supplies.items()}
        nodes = supplies | {pin: f"in_{pin}" for pin in (cell.data, cell.clock)} | \
            {pin: f"out_{pin}" for pin in cell.outputs}
        if sorted(order) != sorted(nodes):
            raise CharError(f"{cell.netlist}: ports {' '.join(order)} of {cell.name} do not match the described "
                            f"pins {' '.join(nodes)}")
        lines = [f"* {cell.name} at {corner.name}", *models, f".temp {corner.temp:g}",
                 f'.include "{cell.netlist.resolve()}"', f"vsupply supply 0 {corner.vdd:g}"]
        lines += [f"vin_{pin} in_{pin} 0 pwl(0 0 1 0)" for pin in (cell.data, cell.clock)]
        lines += [f"cload_{pin} out_{pin} 0 1f" for pin in cell.outputs]
        lines.append(f"xdut {' '.join(nodes[port] for port in order)} {cell.name}")
        return lines

    def sources(self, clock, data, loads):
        lines = Lines()
        for pin, wave in ((self.cell.clock, clock), (self.cell.data, data)):
            lines.alter(f"vin_{pin}", wave, self.corner.vdd)
        for output in self.cell.outputs:
            lines.lines.append(f"alter cload_{output} = {loads[output]:.6g}")
        return lines

    def edge_lines(self, name, output, rise, start, end):
        """Delay, slew and final level of one output edge after the clock rises at start."""
        vdd, edge = self.corner.vdd, "rise" if rise else "fall"
        low, high = (level * vdd for level in self.slew_levels)
        first, last = (low, high) if rise else (high, low)
        middle = self.delay_level * vdd
        clock = self.cell.clock
        return [f"meas tran {name}_delay trig v(in_{clock}) val={middle:g} rise=1 td={number(start)} "
                f"targ v(out_{output}) val={middle:g} {edge}=1 td={number(start)}",
                f"meas tran {name}_slew trig v(out_{output}) val={first:g} {edge}=1 td={number(start)} "
                f"targ v(out_{output}) val={last:g} {edge}=1 td={number(start)}",
                f"meas tran {name}_final find v(out_{output}) at={number(end - PROBE)}"]

    def window_lines(self, name, start, end, pin=None):
        """Supply charge over a window, the supply current at both ends and, for pin, its source's charge."""
        lines = [f"meas tran {name}_charge integ i(vsupply) from={number(start)} to={number(end)}",
                 f"meas tran {name}_leak0 find i(vsupply) at={number(start - PROBE)}",
                 f"meas tran {name}_leak1 find i(vsupply) at={number(end - PROBE)}"]
        if pin:
            lines.append(f"meas tran {name}_input integ i(vin_{pin}) from={number(start)} to={number(end)}")
        return lines

    def echo(self, run, names, word="SEQ"):
        run.fields = names
        return f"echo {word} {run.index} " + " ".join(f"$&{name}" for name in names)

    def table_run(self, run):
        cell = self.cell
        clock, data, windows, stop = self.table_layout(run)
        if run.kind == "table":
            loads = {output: run.load if output == run.output else self.loads[0] for output in cell.outputs}
            measured = [run.output]
            step = max(STEP, min(STEP_SLOW, LOAD_TIME * run.load * 1e12 / EDGE_POINTS))
        else:
            loads = {output: run.load for output in cell.outputs}
            measured = list(cell.outputs)
            step = STEP_OTHER
        lines = self.sources(clock, data, loads).lines + [f"tran {step:.4g} {number(stop)}"]
        names = []
        for stored, (start, end) in windows.items():
            for output in measured:
                name = f"{output.lower()}_{stored}"
                lines += self.edge_lines(name, output, cell.level(output, stored) == 1, start, end)
                names += [f"{name}_delay", f"{name}_slew", f"{name}_final"]
            lines += self.window_lines(f"edge_{stored}", start, end)
            names += [f"edge_{stored}_charge", f"edge_{stored}_leak0", f"edge_{stored}_leak1"]
        lines.append(self.echo(run, names))
        if run.kind == "reference":
            lines += [f"let {self.reference(run.point[0], output, stored)} = {output.lower()}_{stored}_delay"
                      for stored in windows for output in measured]
        return lines + ["destroy all"]

    def reference(self, k, output, stored):
        return f"reference_{k}_{output.lower()}_{stored}"

    def input_run(self, run):
        cell = self.cell
        pin = cell.clock if run.kind == "clock" else cell.data
        clock, data, windows, stop = self.input_layout(run)
        lines = self.sources(clock, data, {output: run.load for output in cell.outputs}).lines
        lines.append(f"tran {STEP_OTHER:.4g} {number(stop)}")
        names = []
        for name, start, end, _, _ in windows:
            lines += self.window_lines(name, start, end, pin)
            names += [f"{name}_charge", f"{name}_leak0", f"{name}_leak1", f"{name}_input"]
            for output in cell.outputs:
                lines.append(f"meas tran {name}_{output.lower()} find v(out_{output}) at={number(end - PROBE)}")
                names.append(f"{name}_{output.lower()}")
        return lines + [self.echo(run, names), "destroy all"]

    def leakage_run(self, run):
        cell = self.cell
        clock, data, ends, stop = self.leakage_layout(run)
        lines = self.sources(clock, data, {output: run.load for output in cell.outputs}).lines
        lines += ["option method=gear", f"tran {STEP_OTHER:.4g} {number(stop)} 0 {LEAK_HOLD / 100:.4g}",
                  "option method=trap"]
        names = []
        for number_of, end in enumerate(ends):
            lines.append(f"meas tran leak_{number_of} avg i(vsupply) from={number(end - LEAK_HOLD / 4)} "
                         f"to={number(end)}")
            names.append(f"leak_{number_of}")
        for output in cell.outputs:
            lines.append(f"meas tran leak_{output.lower()} find v(out_{output}) at={number(stop - PROBE)}")
            names.append(f"leak_{output.lower()}")
        return lines + [self.echo(run, names, "LEAK"), "destroy all"]

    # pass tests of one trial, each multiplying ok by 0 where it fails

    def change_checks(self, stored, start, end, k):
        """A clock edge that must store stored: each output's delay within the push-out of its reference,
        and, from where the output first reaches 10% of the swing from its new rail, no move back past it."""
        vdd, lines = self.corner.vdd, []
        middle = self.delay_level * vdd
        for output in self.cell.outputs:
            level = self.cell.level(output, stored)
            edge, extreme, compare = ("rise", "min", "ge") if level else ("fall", "max", "le")
            near = (1 - self.move) * vdd if level else self.move * vdd
            lines += [
                "let check_delay = 1",
                f"meas tran check_delay trig v(in_{self.cell.clock}) val={middle:g} rise=1 td={start} "
                f"targ v(out_{output}) val={middle:g} {edge}=1 td={start}",
                "let check_reach = -1",
                f"meas tran check_reach when v(out_{output})={near:g} {edge}=1 td={start}",
                f"let check_level = {(1 - level) * vdd:g}",
                f"meas tran check_level {extreme} v(out_{output}) from=$&check_reach to={end}",
                f"let ok = ok * (check_delay le {1 + self.push_out:g} * {self.reference(k, output, stored)}) "
                f"* (check_reach gt 0) * (check_level {compare} {near:g})",
            ]
        return lines

    def keep_checks(self, stored, start, end):
        """A clock edge after which every output keeps its level within the allowed move."""
        vdd, lines = self.corner.vdd, []
        for output in self.cell.outputs:
            level = self.cell.level(output, stored)
            extreme, compare = ("min", "ge") if level else ("max", "le")
            near = (1 - self.move) * vdd if level else self.move * vdd
            lines += [f"let check_level = {(1 - level) * vdd:g}",
                      f"meas tran check_level {extreme} v(out_{output}) from={start} to={end}",
                      f"let ok = ok * (check_level {compare} {near:g})"]
        return lines

    def trial(self, search):
        """Control lines of one trial at the vector trial, leaving ok at 1 where it passes."""
        loads = {output: self.constraint_load for output in self.cell.outputs}
        k = search.point[0]
        if search.kind == "pulse":
            clock, data, windows, stop = self.pulse_layout(search)
            lines = self.sources(clock, data, loads)
            lines.lines += [f"tran {STEP_OTHER:.4g} {lines.value(stop)}", "let ok = 1"]
            for stored, start, end in windows:
                lines.lines += self.change_checks(stored, lines.value(start), lines.value(end), k)
        else:
            clock, data, windows, stop, captured = self.constraint_layout(search)
            lines = self.sources(clock, data, loads)
            lines.lines += [f"tran {STEP_OTHER:.4g} {number(stop)}", "let ok = 1"]
            for changes, start, end in windows:
                if changes:
                    lines.lines += self.change_checks(captured, number(start), number(end), k)
                else:
                    lines.lines += self.keep_checks(captured, number(start), number(end))
        self.expressions = max(self.expressions, lines.count)
        return lines.lines + ["destroy all"]

    def search_lines(self, search):
        """Both ends, then a fixed number of bisection steps between the passing and the failing end. The
        ends are told apart by the trials, not by their order, so either order gives the same steps."""
        body = self.trial(search)
        first, second = (number(end) for end in search.ends)
        inner = [f"    {line}" for line in body]
        return [f"* search {search.index}: {search.arc}",
                f"let trial = {first}", *body, "let pass_first = ok",
                f"let trial = {second}", *body, "let pass_second = ok",
                "let found = 0",
                "if (pass_first gt 0.5) & (pass_second lt 0.5)",
                f"  let good = {first}", f"  let bad = {second}", "  let found = 1",
                "end",
                "if (pass_second gt 0.5) & (pass_first lt 0.5)",
                f"  let good = {second}", f"  let bad = {first}", "  let found = 1",
                "end",
                "if found gt 0.5",
                "  let count = 0",
                f"  while count lt {self.steps}",
                "    let trial = (good + bad) / 2",
                *inner,
                "    if ok gt 0.5",
                "      let good = trial",
                "    else",
                "      let bad = trial",
                "    end",
                "    let count = count + 1",
                "  end",
                "end",
                f"echo SEARCH {search.index} $&found $&pass_first $&pass_second $&good $&bad"]

    def control(self):
        body = []
        for run in self.runs:
            if run.kind in ("table", "reference"):
                body += self.table_run(run)
            elif run.kind in ("clock", "data"):
                body += self.input_run(run)
            else:
                body += self.leakage_run(run)
        self.expressions = 0
        for search in self.searches:
            body += self.search_lines(search)

        # vectors that outlive a run live in the constant plot, made before any analysis
        names = ["trial", "ok", "good", "bad", "found", "count", "pass_first", "pass_second",
                 "check_delay", "check_reach", "check_level"]
        names += [self.reference(run.point[0], output, stored) for run in self.runs if run.kind == "reference"
                  for output in self.cell.outputs for stored in (0, 1)]
        names += [f"at_{k}" for k in range(1, self.expressions + 1)]
        return [".control", "set noaskquit", *(f"let {name} = -1" for name in names), *body, "quit", ".endc"]

    def deck(self, models):
        return "\n".join([*self.header(models), *self.control(), ".end", ""])

    # ------------------------------------------------------------------
    # Results
    # ------------------------------------------------------------------

    def read(self, output):
        """Tables from ngspice's output, failing on any missing or unreadable figure."""
        found = {"SEQ": {}, "SEARCH": {}, "LEAK": {}}
        for line in output.split("\n"):
            match = RESULT.match(line.strip())
            if match:
                words = match[3].split()
                try:
                    values = [float(word) for word in words]
                except ValueError:
                    values = None
                found[match[1]][int(match[2])] = (values, words)

        figures = {}
        for run in self.runs:
            values, words = found["LEAK" if run.kind == "leakage" else "SEQ"].get(run.index, (None, []))
            if values is None or len(values) != len(run.fields) or not all(map(math.isfinite, values)):
                raise CharError(f"{self.cell.name} at {self.corner.name}: {self.run_text(run)} gave no figure "
                                f"({' '.join(words) or 'nothing'}): an edge did not cross its threshold")
            figures[run.index] = dict(zip(run.fields, values))

        capacitance, internal = self.inputs(figures)
        return {"cell": self.cell.name, "corner": self.corner.name, "vdd": self.corner.vdd,
                "temp": self.corner.temp, "clock": self.cell.clock, "data": self.cell.data,
                "slews_ns": self.slews_ns, "loads_pf": self.loads_pf, "points": self.points,
                "constraint_slews_ns": self.constraint_slews_ns, "constraint_points": self.constraint_points,
                "constraint_load_pf": self.constraint_load * 1e12,
                "arcs": self.tables(figures), "references_ns": self.references(figures),
                "constraints": self.constraints(found["SEARCH"]),
                "capacitance_pf": capacitance, "internal_pj": internal, "leakage": self.leakage(figures),
                "transients": len(self.runs) + len(self.searches) * (2 + self.steps)}

    def arc_name(self, output, edge):
        return f"{self.cell.clock}_{output}_rising_edge_{edge}"

    def run_text(self, run):
        if run.kind == "table":
            return f"arc {self.cell.clock} to {run.output} at slew {run.slew * 1e9:g} ns, load {run.load * 1e12:g} pF"
        if run.kind == "reference":
            return f"reference arcs {self.cell.clock} to every output at clock slew {run.slew * 1e9:g} ns"
        if run.kind == "leakage":
            return f"leakage with {self.cell.state_pin} storing {run.stored}"
        return f"{run.kind} pin energy at slew {run.slew * 1e9:g} ns"

    def settled_at(self, value, level, what):
        target = level * self.corner.vdd
        if abs(value - target) > self.settled * self.corner.vdd:
            raise CharError(f"{self.cell.name} at {self.corner.name}: {what} ends at {value:.3f} V, not within "
                            f"{self.settled:.0%} of {target:g} V")

    def energy(self, values, name, start, end, charged=0.0):
        """Supply energy over a window less leakage and the charged loads."""
        vdd = self.corner.vdd
        charge, leak0, leak1 = (values[f"{name}_{key}"] for key in ("charge", "leak0", "leak1"))
        return -charge * vdd + 0.5 * (leak0 + leak1) * vdd * (end - start) - charged

    def tables(self, figures):
        cell, vdd = self.cell, self.corner.vdd
        tables = []
        for output in cell.outputs:
            for stored in (1, 0):
                level = cell.level(output, stored)
                edge = "rise" if level else "fall"
                arc = self.arc_name(output, edge)
                grid = {key: [[None] * len(self.loads) for _ in self.slews] for key in ("delay", "slew", "energy")}
                for run in self.runs:
                    if run.kind != "table" or run.output != output:
                        continue
                    values = figures[run.index]
                    name = f"{output.lower()}_{stored}"
                    self.settled_at(values[f"{name}_final"], level,
                                    f"arc {arc} at slew {run.slew * 1e9:g} ns, load {run.load * 1e12:g} pF")

                    # An edge moves every output, so its energy is shared among them.
                    start, end = self.table_layout(run)[2][stored]
                    charged = sum((run.load if other == output else self.loads[0]) * vdd * vdd
                                  for other in cell.outputs if cell.level(other, stored) == 1)
                    i, j = run.point
                    grid["delay"][i][j] = values[f"{name}_delay"] * 1e9
                    grid["slew"][i][j] = values[f"{name}_slew"] * 1e9
                    grid["energy"][i][j] = self.energy(values, f"edge_{stored}", start, end, charged) \
                        / len(cell.outputs) * 1e12
                if not self.gridded:
                    grid = {key: [[rows[k][k]] for k in range(len(self.slews))] for key, rows in grid.items()}
                tables.append({"pin": cell.clock, "output": output, "timing_type": "rising_edge",
                               "sense": "non_unate", "output_edge": edge, "stored": stored,
                               "delay_ns": grid["delay"], "slew_ns": grid["slew"], "energy_pj": grid["energy"]})
        return tables

    def references(self, figures):
        found = {}
        for run in self.runs:
            if run.kind != "reference":
                continue
            values = figures[run.index]
            entry = {}
            for output in self.cell.outputs:
                for stored in (1, 0):
                    level = self.cell.level(output, stored)
                    name = f"{output.lower()}_{stored}"
                    self.settled_at(values[f"{name}_final"], level, f"{self.run_text(run)}, {output}")
                    entry[f"{output}_{'rise' if level else 'fall'}"] = values[f"{name}_delay"] * 1e9
            found[f"{run.slew * 1e9:g}"] = entry
        return found

    def constraints(self, searches):
        """{setup_rise, setup_fall, hold_rise, hold_fall: rows over clock slew of values over data slew;
        pulse_high, pulse_low: values over clock slew}, in ns, and the widest final bracket."""
        size = len(self.constraint_slews)
        tables = {"resolution_ns": 0.0}
        for search in self.searches:
            values, words = searches.get(search.index, (None, []))
            if values is None or len(values) != 5 or not all(map(math.isfinite, values)):
                raise CharError(f"{self.cell.name} at {self.corner.name}: search of {search.arc} gave no figure "
                                f"({' '.join(words) or 'nothing'})")
            found, first, second, good, bad = values
            if found < 0.5:
                which = "neither end passes" if first < 0.5 and second < 0.5 else "both ends pass"
                ends = " and ".join(f"{value * 1e9:.4g} ns" for value in search.ends)
                raise CharError(f"{self.cell.name} at {self.corner.name}: search of {search.arc} failed, "
                                f"{which} ({ends})")
            value = (-good if search.kind == "setup" else good) * 1e9
            key = f"{search.kind}_{search.edge}"
            i, j = search.point
            if search.kind == "pulse":
                tables.setdefault(key, [None] * size)[i] = value
            elif self.gridded:
                tables.setdefault(key, [[None] * size for _ in range(size)])[i][j] = value
            else:
                tables.setdefault(key, [[None] for _ in range(size)])[i][0] = value
            tables["resolution_ns"] = max(tables["resolution_ns"], abs(good - bad) * 1e9)
        return tables

    def inputs(self, figures):
        """Pin capacitance at the least slew, and each pin's energy per edge over slew with the outputs still
        (the clock's the mean over both stored levels)."""
        cell, vdd = self.cell, self.corner.vdd
        capacitance, internal = {}, {}
        for kind, pin in (("clock", cell.clock), ("data", cell.data)):
            energy = {"rise": [None] * len(self.slews), "fall": [None] * len(self.slews)}
            for run in self.runs:
                if run.kind != kind:
                    continue
                values = figures[run.index]
                shares, charges = {"rise": [], "fall": []}, {"rise": [], "fall": []}
                for name, start, end, stored, level in self.input_layout(run)[2]:
                    for output in cell.outputs:
                        self.settled_at(values[f"{name}_{output.lower()}"], cell.level(output, stored),
                                        f"{output} with {pin} moving alone at slew {run.slew * 1e9:g} ns")
                    edge = "rise" if level else "fall"
                    shares[edge].append(self.energy(values, name, start, end))
                    charges[edge].append(abs(values[f"{name}_input"]))
                for edge in ("rise", "fall"):
                    energy[edge][run.point[0]] = sum(shares[edge]) / len(shares[edge]) * 1e12
                if run.point == (0,):
                    rise, fall = (sum(charges[edge]) / len(charges[edge]) / vdd * 1e12 for edge in ("rise", "fall"))
                    capacitance[pin] = {"rise": rise, "fall": fall, "mean": (rise + fall) / 2}
            internal[pin] = {"rise": energy["rise"], "fall": energy["fall"]}
        return capacitance, internal

    def leakage(self, figures):
        cell, vdd = self.cell, self.corner.vdd
        found = {}
        for run in self.runs:
            if run.kind != "leakage":
                continue
            values = figures[run.index]
            for output in cell.outputs:
                self.settled_at(values[f"leak_{output.lower()}"], cell.level(output, run.stored),
                                f"{output} through the leakage run storing {run.stored}")
            stored = cell.level(cell.state_pin, run.stored)
            for number_of, (clock, data) in enumerate(self.leakage_states(run.stored)):
                state = {cell.clock: clock, cell.data: data, cell.state_pin: stored}
                found[(clock, data, stored)] = {"when": logic.when(state),
                                                "nw": -values[f"leak_{number_of}"] * vdd * 1e9}
        return [found[key] for key in sorted(found)]


# ----------------------------------------------------------------------------
# Whole job
# ----------------------------------------------------------------------------

def characterise(cell_name, corner, folder, netlist=None, points=None, table=None, models=None,
                 reverse_ends=False):
    """Characterise one flip-flop at one corner in folder. Writes and returns the result."""
    table = table or settings()
    netlist = Path(netlist) if netlist else ROOT / "build" / "extracted" / f"{cell_name}.spice"
    cell = Flop.read(cell_name, netlist, table)
    plan = Plan(cell, corner, table, points, reverse_ends)
    if models is None:
        models = spice.models(corner.process) + spice.special_models(corner.process, netlist)

    start = time.monotonic()
    output = spice.run(plan.deck(models), folder)
    result = plan.read(output)
    result["seconds"] = round(time.monotonic() - start, 1)
    (Path(folder) / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result
