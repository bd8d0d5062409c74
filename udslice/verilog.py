# ============================================================================
# verilog.py: Verilog cell models from Liberty
# ============================================================================

import argparse
import itertools
import re
import sys
from pathlib import Path

from .char.characterise import CharError, settings
from .function import IDENTIFIER, Function, FunctionError
from .liberty import LibertyError, lookup, read

# Specify delays are read at the datasheet's light point, which is a point
# of the characterisation grid in udslice/char/library.toml.
SLEW_NS = 0.04
LOAD_PF = 0.0025

SUPPLIES = {
    "primary_power":  "supply1",
    "backup_power":   "supply1",
    "nwell":          "supply1",
    "primary_ground": "supply0",
    "backup_ground":  "supply0",
    "pwell":          "supply0",
}
DIRECTIONS = ("input", "output", "inout")
POLARITIES = {"positive_unate": "+", "negative_unate": "-", "non_unate": ""}
UNWRITTEN = ("latch", "ff_bank", "latch_bank", "statetable", "bus", "bundle")


class VerilogError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Specify paths
# ----------------------------------------------------------------------------
# Paths take the form of the kit's own models. An input has one path for
# each side state in which it switches the output, written +=> with the
# positive_unate arc's delays where the output follows the input and -=>
# with the negative_unate arc's delays where it inverts it. An input with a
# single such state gets a plain path without its condition. A differential
# cell's complement rail X_N of an input X has no place in the function, so
# its paths take X's side states with the sense turned over. Of a group of
# one-hot inputs exactly one is high: such an input moves against another
# of the group, its conditions name only the other inputs, and the side
# states of every other input keep the group one-hot.

def number_text(value):
    text = f"{value:.12f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


def arc_delays(timing, point, unit_ns, what):
    delays = []
    for name in ("cell_rise", "cell_fall"):
        try:
            value = lookup(timing.table(name), *point) * unit_ns
        except LibertyError as error:
            raise VerilogError(f"{error}, for {what}") from None
        if value < 0:
            raise VerilogError(f"{timing.group.where()}: {name} of {what} is {value:g} ns, and a path delay cannot be negative")
        delays.append(number_text(value))
    return f"({delays[0]}, {delays[1]})"


def rail_of(name, support, order):
    """The true input whose complement rail name is, or None."""
    if name.endswith("_N") and name[:-2] in support and name in order:
        return name[:-2]
    return None


def onehot_senses(function, related, onehot, state):
    """Senses of the output when related moves against each other one-hot input, the rest at state."""
    senses = set()
    for partner in onehot:
        if partner == related:
            continue
        group = {name: 0 for name in onehot}
        for start in (0, 1):
            before = {**state, **group, related: start, partner: 1 - start}
            after = {**before, related: 1 - start, partner: start}
            low, high = function.evaluate(before), function.evaluate(after)
            if low != high:
                senses.add("positive_unate" if (high > low) == (start == 0) else "negative_unate")
    return senses


def output_paths(cell, pin, function, order, point, unit_ns, onehot=()):
    """[(condition, path, delays)] of one output, in input order then side state."""
    what = f"{cell.name} pin {pin.name}"
    support = [name for name in order if name in function.support(order) or name in onehot]
    rails = {name: rail_of(name, support, order) for name in order if rail_of(name, support, order)}

    # arcs by related pin and sense
    arcs = {}
    for timing in pin.timing:
        where = timing.group.where()
        if timing.type != "combinational":
            raise VerilogError(f"{where}: {what} has a {timing.type} arc, and only combinational arcs are written")
        if timing.when is not None:
            raise VerilogError(f"{where}: {what} has an arc with when {timing.when!r}, and state-dependent arcs are not written")
        if timing.sense not in POLARITIES:
            raise VerilogError(f"{where}: {what} has an arc with timing_sense {timing.sense!r}, none of {', '.join(POLARITIES)}")
        related_pins = (timing.related_pin or "").split()
        if not related_pins:
            raise VerilogError(f"{where}: {what} has an arc with no related_pin")
        for related in related_pins:
            if related not in support and related not in rails:
                raise VerilogError(f"{where}: {what} has an arc from {related}, on which its function does not depend")
            if (related, timing.sense) in arcs:
                raise VerilogError(f"{where}: {what} has two {timing.sense} arcs from {related}")
            arcs[related, timing.sense] = timing

    # one path per sensitising side state, timed by the arc of its sense
    paths, used = [], set()
    turned = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}
    drivers = [name for name in order if name in support or (name in rails and any(key[0] == name for key in arcs))]
    for related in drivers:
        true = rails.get(related, related)
        others = [name for name in support if name != true and not (true in onehot and name in onehot)]
        states = []
        for levels in itertools.product((0, 1), repeat=len(others)):
            state = dict(zip(others, levels))
            if true in onehot:
                # with the side state fixed, the output's level after the pin rises is its own, so one sense
                senses = onehot_senses(function, true, onehot, state)
                if not senses:
                    continue
                sense = senses.pop()
            else:
                if onehot and sum(state[name] for name in onehot) != 1:
                    continue
                low, high = function.evaluate({**state, true: 0}), function.evaluate({**state, true: 1})
                if low == high:
                    continue
                sense = "positive_unate" if high else "negative_unate"
            if related in rails:
                sense = turned[sense]
            key = (related, sense) if (related, sense) in arcs else (related, "non_unate")
            if key not in arcs:
                shown = " ".join(f"{name}={level}" for name, level in state.items())
                raise VerilogError(f"{pin.group.where()}: {what} has no {sense} arc from {related}, which it needs at {shown}")
            used.add(key)
            condition = " & ".join(name if level else f"!{name}" for name, level in state.items())
            states.append((condition, key))

        # a single sensitising state needs no condition
        if len(states) == 1:
            states = [("", states[0][1])]
        for condition, key in states:
            timing = arcs[key]
            path = f"({related} {POLARITIES[key[1]]}=> {pin.name})"
            paths.append((condition, path, arc_delays(timing, point, unit_ns, f"{what} from {related}")))

    unused = sorted(set(arcs) - used)
    if unused:
        related, sense = unused[0]
        raise VerilogError(f"{arcs[related, sense].group.where()}: {what} has a {sense} arc from {related}, which its function never takes")
    return paths


# ----------------------------------------------------------------------------
# Module text
# ----------------------------------------------------------------------------

def check_name(name, what, where):
    if not IDENTIFIER.match(name):
        raise VerilogError(f"{where}: {what} {name!r} is not a plain Verilog identifier")


def port_lines(names, width):
    return [f"    {name:<{width}}," for name in names[:-1]] + [f"    {names[-1]}"]


def module(cell, source, point_text, point, unit_ns, onehot=()):
    """Verilog text of one cell. onehot names its inputs of which exactly one is high."""
    where = cell.group.where()
    check_name(cell.name, "cell name", where)
    for kind in UNWRITTEN:
        if cell.group.find(kind):
            raise VerilogError(f"{where}: {cell.name} has a {kind} group, which udslice/verilog.py does not write")
    if cell.ff:
        return flop_module(cell, source, point_text, point, unit_ns)

    # ports
    for pin in cell.pins:
        check_name(pin.name, f"{cell.name} pin", pin.group.where())
        if pin.direction not in DIRECTIONS:
            raise VerilogError(f"{pin.group.where()}: {cell.name} pin {pin.name} has direction {pin.direction!r}, none of {', '.join(DIRECTIONS)}")
    for pg_pin in cell.pg_pins:
        check_name(pg_pin.name, f"{cell.name} pg_pin", pg_pin.group.where())
        if pg_pin.type not in SUPPLIES:
            raise VerilogError(f"{pg_pin.group.where()}: {cell.name} pg_pin {pg_pin.name} has pg_type {pg_pin.type!r}, none of {', '.join(SUPPLIES)}")
    signals = [pin.name for pin in cell.pins]
    supplies = [pg_pin.name for pg_pin in cell.pg_pins]
    width = max(map(len, signals + supplies), default=0)

    # logic and paths
    inputs = [pin.name for pin in cell.pins if pin.direction in ("input", "inout")]
    assigns, paths = [], []
    outputs = [pin for pin in cell.pins if pin.direction == "output" or (pin.direction == "inout" and pin.function)]
    for pin in outputs:
        if "three_state" in pin.group.attributes:
            raise VerilogError(f"{pin.group.where()}: {cell.name} output {pin.name} is three-state, and only driven outputs are written")
        if pin.function is None:
            raise VerilogError(f"{pin.group.where()}: {cell.name} output {pin.name} has no function")
        try:
            function = Function(pin.function, inputs, f"{pin.group.where()}: {cell.name} pin {pin.name}")
        except FunctionError as error:
            raise VerilogError(str(error)) from None
        assigns.append((pin.name, function.verilog()))
        unknown = [name for name in onehot if name not in inputs]
        if unknown:
            raise VerilogError(f"{where}: {cell.name} has no input {unknown[0]} of its one-hot group")
        paths += output_paths(cell, pin, function, inputs, point, unit_ns, onehot)

    guard, lines = module_head(cell, source, point_text, signals, supplies, width)

    # logic
    if assigns:
        name_width = max(len(name) for name, _ in assigns)
        lines += ["    // logic"]
        lines += [f"    assign {name:<{name_width}} = {expression};" for name, expression in assigns]
        lines += [""]

    # specify block
    if paths:
        lines += ["    // path delays in ns, output rise then fall"]
        if any(condition for condition, _, _ in paths):
            lines += ["    // An input that reaches an output in several side states has one",
                      "    // path for each, timed by the arc (positive or negative) of that state."]
        prefix_width = max((len(condition) + 6 for condition, _, _ in paths if condition), default=0)
        path_width = max(len(path) for _, path, _ in paths)
        lines += ["    specify"]
        for condition, path, delays in paths:
            prefix = f"if ({condition}) " if condition else ""
            lines += [f"        {prefix:<{prefix_width}}{path:<{path_width}} = {delays};"]
        lines += ["    endspecify", ""]

    lines += ["endmodule", "`endcelldefine", "", "`default_nettype wire", f"`endif  // {guard}"]
    return "\n".join(lines) + "\n"


def module_head(cell, source, point_text, signals, supplies, width):
    """The include guard and the lines of a model from its banner to its declarations."""
    guard = f"{cell.name.upper()}_V"
    lines = [
        "// " + "=" * 76,
        f"// {cell.name}.v: generated cell model, do not edit",
        f"// Generated by udslice/verilog.py from {source}.",
        f"// Specify delays are read at {point_text}.",
        "// " + "=" * 76,
        "",
        f"`ifndef {guard}",
        f"`define {guard}",
        "",
        "`timescale 1ns / 1ps",
        "`default_nettype none",
        "",
        "`celldefine",
        f"module {cell.name} (",
    ]
    if signals:
        lines += port_lines(signals, width)
    if supplies:
        lines += ["`ifdef USE_POWER_PINS"]
        if signals:
            lines += ["    ,"]
        lines += port_lines(supplies, width) + ["`endif"]
    lines += [");", ""]

    # declarations
    if signals:
        lines += ["    // ports"]
        lines += [f"    {pin.direction:<6} {pin.name:<{width}};" for pin in cell.pins]
        lines += [""]
    if supplies:
        lines += ["    // supplies", "`ifdef USE_POWER_PINS"]
        lines += [f"    input  {name:<{width}};" for name in supplies]
        lines += ["`else"]
        lines += [f"    {SUPPLIES[pg_pin.type]} {pg_pin.name:<{width}};" for pg_pin in cell.pg_pins]
        lines += ["`endif", ""]
    return guard, lines


# ----------------------------------------------------------------------------
# Flip-flops
# ----------------------------------------------------------------------------
# A flip-flop stores next_state on its clock's rising edge. Its paths are
# edge-sensitive, from the clock to each output with the polarity of the
# output to the data, and take the rising_edge tables. Setup, hold and
# pulse width are read at the same slew on clock and data. Yosys has no
# $width rule, so those lines are hidden from it.

CHECKS = {"setup_rising": "setup", "hold_rising": "hold"}
EDGES = {"rise_constraint": "posedge", "fall_constraint": "negedge"}


def constraint(timing, name, point, unit_ns, what):
    try:
        value = lookup(timing.table(name), point[0], None, point[0]) * unit_ns
    except LibertyError as error:
        raise VerilogError(f"{error}, for {what}") from None
    return number_text(value)


def flop_lines(cell, point, unit_ns):
    """(state and logic lines, specify lines) of a flip-flop."""
    where = cell.group.where()
    if len(cell.ff) != 1:
        raise VerilogError(f"{where}: {cell.name} has {len(cell.ff)} ff groups, and only one is written")
    ff = cell.ff[0]
    inputs = [pin.name for pin in cell.pins if pin.direction == "input"]
    for name in ff.state:
        check_name(name, f"{cell.name} ff state", ff.group.where())
    if ff.clocked_on not in inputs:
        raise VerilogError(f"{ff.group.where()}: {cell.name} ff clocked_on {ff.clocked_on!r} is not one input pin")
    try:
        data = Function(ff.next_state, inputs, f"{ff.group.where()}: {cell.name} ff next_state")
    except FunctionError as error:
        raise VerilogError(str(error)) from None
    stored, inverted = ff.state
    clock = ff.clocked_on
    lines = [f"    reg  {stored};", f"    wire {inverted};", "",
             f"    always @(posedge {clock}) {stored} <= {data.verilog()};",
             f"    assign {inverted} = ~{stored};"]

    # outputs and their paths
    paths, checks, widths = [], [], []
    outputs = [pin for pin in cell.pins if pin.direction == "output"]
    if not outputs or len(outputs) + len(inputs) != len(cell.pins):
        raise VerilogError(f"{where}: {cell.name} is a flip-flop, so its pins are inputs and at least one output")
    assigns = []
    for pin in outputs:
        what = f"{cell.name} pin {pin.name}"
        if pin.function not in ff.state:
            raise VerilogError(f"{pin.group.where()}: {what} has function {pin.function!r}, not {stored} or {inverted}")
        assigns.append((pin.name, pin.function))
        arcs = [timing for timing in pin.timing if timing.type == "rising_edge"]
        others = [timing for timing in pin.timing if timing.type != "rising_edge"]
        if others:
            raise VerilogError(f"{others[0].group.where()}: {what} has a {others[0].type} arc, and a flip-flop's "
                               "outputs take rising_edge arcs only")
        if len(arcs) != 1 or arcs[0].related_pin != clock:
            raise VerilogError(f"{pin.group.where()}: {what} needs one rising_edge arc from {clock}")
        polarity = "+" if pin.function == stored else "-"
        paths.append((f"(posedge {clock} => ({pin.name} {polarity}: {data.verilog()}))",
                      arc_delays(arcs[0], point, unit_ns, f"{what} from {clock}")))

    # constraints
    for pin in cell.pins:
        for timing in pin.timing:
            if pin.direction != "input":
                continue
            what = f"{cell.name} pin {pin.name}"
            if timing.related_pin != clock:
                raise VerilogError(f"{timing.group.where()}: {what} has a {timing.type} check against "
                                   f"{timing.related_pin}, not {clock}")
            if timing.type in CHECKS:
                for name, edge in EDGES.items():
                    value = constraint(timing, name, point, unit_ns, f"{timing.type} of {what}")
                    if CHECKS[timing.type] == "setup":
                        checks.append(f"$setup({edge} {pin.name}, posedge {clock}, {value});")
                    else:
                        checks.append(f"$hold(posedge {clock}, {edge} {pin.name}, {value});")
            elif timing.type == "min_pulse_width" and pin.name == clock:
                for name, edge in EDGES.items():
                    value = constraint(timing, name, point, unit_ns, f"min_pulse_width of {what}")
                    widths.append(f"$width({edge} {clock}, {value});")
            else:
                raise VerilogError(f"{timing.group.where()}: {what} has a {timing.type} check, which is not written")
    kinds = {line.split("(")[0] for line in checks}
    if kinds != {"$setup", "$hold"} or len(widths) != 2:
        raise VerilogError(f"{where}: {cell.name} needs setup_rising and hold_rising on its data pin and "
                           f"min_pulse_width on {clock}")

    name_width = max(len(name) for name, _ in assigns)
    lines += [f"    assign {name:<{name_width}} = {function};" for name, function in assigns]
    path_width = max(len(path) for path, _ in paths)
    specify = [f"        {path:<{path_width}} = {delays};" for path, delays in paths]
    specify += [f"        {line}" for line in checks]
    specify += ["`ifndef YOSYS", *(f"        {line}" for line in widths), "`endif"]
    return lines, specify


def flop_module(cell, source, point_text, point, unit_ns):
    for pin in cell.pins:
        check_name(pin.name, f"{cell.name} pin", pin.group.where())
        if pin.direction not in ("input", "output"):
            raise VerilogError(f"{pin.group.where()}: {cell.name} pin {pin.name} has direction {pin.direction!r}, "
                               "and a flip-flop's pins are inputs and outputs")
    for pg_pin in cell.pg_pins:
        check_name(pg_pin.name, f"{cell.name} pg_pin", pg_pin.group.where())
        if pg_pin.type not in SUPPLIES:
            raise VerilogError(f"{pg_pin.group.where()}: {cell.name} pg_pin {pg_pin.name} has pg_type {pg_pin.type!r}, none of {', '.join(SUPPLIES)}")
    logic, specify = flop_lines(cell, point, unit_ns)
    signals = [pin.name for pin in cell.pins]
    supplies = [pg_pin.name for pg_pin in cell.pg_pins]
    width = max(map(len, signals + supplies))

    guard, lines = module_head(cell, source, point_text, signals, supplies, width)
    lines += ["    // state and logic", *logic, ""]
    lines += ["    // clock to output in ns, output rise then fall; checks in ns at the same point",
              "    specify", *specify, "    endspecify", ""]
    lines += ["endmodule", "`endcelldefine", "", "`default_nettype wire", f"`endif  // {guard}"]
    return "\n".join(lines) + "\n"


def generate(liberty, slew_ns=SLEW_NS, load_pf=LOAD_PF, onehot=None):
    """{cell name: Verilog text} of every cell of a Liberty file. onehot maps a cell to its one-hot inputs."""
    library = read(liberty)
    unit_ns = library.time_unit_ns()
    point = (slew_ns / unit_ns, load_pf / library.load_unit_pf())
    point_text = f"{slew_ns:g} ns input slew and {load_pf:g} pF output load"
    source = Path(liberty).name
    onehot = onehot or {}
    return {name: module(cell, source, point_text, point, unit_ns, onehot.get(name, ()))
            for name, cell in library.cells.items()}


def onehot_groups(settings):
    """{cell: one-hot inputs} from the characteriser's cell descriptions."""
    return {name: list(entry["onehot"]) for name, entry in settings.get("cell", {}).items() if entry.get("onehot")}


def write(liberty, out, slew_ns=SLEW_NS, load_pf=LOAD_PF, onehot=None):
    """Write OUT/CELL.v for every cell, after every cell has been generated."""
    texts = generate(liberty, slew_ns, load_pf, onehot)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in texts.items():
        path = out / f"{name}.v"
        path.write_text(text)
        written.append(path)
    return written


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m udslice.verilog",
                                     description="Write a Verilog model of every cell of a Liberty file.")
    parser.add_argument("liberty", help="Liberty file")
    parser.add_argument("--out", required=True, help="folder for CELL.v")
    parser.add_argument("--slew", type=float, default=SLEW_NS, help=f"input slew of the specify delays in ns (default {SLEW_NS:g})")
    parser.add_argument("--load", type=float, default=LOAD_PF, help=f"output load of the specify delays in pF (default {LOAD_PF:g})")
    arguments = parser.parse_args(argv)
    try:
        write(arguments.liberty, arguments.out, arguments.slew, arguments.load, onehot_groups(settings()))
    except (LibertyError, VerilogError, CharError) as error:
        print(f"udslice.verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
