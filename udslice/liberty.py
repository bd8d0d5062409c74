# ============================================================================
# liberty.py: Liberty reader and table look-up
# ============================================================================

import re
from dataclasses import dataclass, field
from pathlib import Path

# A point matches a grid value within this share of it. The kit writes the
# same index rounded differently in its delay and power tables (0.1224740
# against 0.1224745), and neighbouring grid values are far further apart.
GRID_TOLERANCE = 1e-5

SLEW_VARIABLES = ("input_net_transition", "input_transition_time", "related_pin_transition")
LOAD_VARIABLES = ("total_output_net_capacitance",)
CONSTRAINED_VARIABLES = ("constrained_pin_transition",)
TEMPLATE_KINDS = ("lu_table_template", "power_lut_template")
TIME_UNITS_NS = {"1ps": 1e-3, "10ps": 1e-2, "100ps": 1e-1, "1ns": 1.0}
LOAD_UNITS_PF = {"ff": 1e-3, "pf": 1.0}


class LibertyError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Tokens
# ----------------------------------------------------------------------------

TOKEN = re.compile(r"""
      (?P<space>   (?: [ \t\r\f\n] | \\[ \t\r]*\n )+ )
    | (?P<comment> /\*.*?\*/ )
    | (?P<string>  " (?: [^"\\\n] | \\[ \t\r]*\n | \\[^\n] )* " )
    | (?P<word>    (?: [A-Za-z0-9_.+\-!$'] | \[[^\]\s"]*\] )+ )
    | (?P<punct>   [{}():;,] )
""", re.VERBOSE | re.DOTALL)

ESCAPE = re.compile(r"\\(?:[ \t\r]*\n|(.))")


def tokens(text, path):
    """[(kind, text, line)] with spaces, comments and line continuations taken out."""
    found, position, line = [], 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            rest = text[position:position + 2]
            if rest.startswith("/*"):
                raise LibertyError(f"{path}:{line}: comment is never closed")
            if rest.startswith('"'):
                raise LibertyError(f"{path}:{line}: string is not closed on its line")
            raise LibertyError(f"{path}:{line}: unexpected character {text[position]!r}")
        kind, value = match.lastgroup, match.group()
        if kind == "string":
            found.append(("string", ESCAPE.sub(lambda escape: escape.group(1) or "", value[1:-1]), line))
        elif kind in ("word", "punct"):
            found.append((kind, value, line))
        line += value.count("\n")
        position = match.end()
    found.append(("end", "", line))
    return found


# ----------------------------------------------------------------------------
# Generic groups
# ----------------------------------------------------------------------------

@dataclass
class Group:
    """One Liberty group with its attributes as written, in text."""

    kind: str
    names: list
    path: str
    line: int
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def where(self, line=None):
        return f"{self.path}:{self.line if line is None else line}"

    def find(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def text(self, name, default=None):
        return self.attributes.get(name, default)

    def number(self, name):
        value = self.attributes.get(name)
        if value is None:
            raise LibertyError(f"{self.where()}: {self.kind} {' '.join(self.names)} has no {name}")
        return to_number(value, f"{name} of {self.kind} {' '.join(self.names)}", self.where())


def to_number(text, what, where):
    try:
        return float(text)
    except ValueError:
        raise LibertyError(f"{where}: {what} is {text!r}, not a number") from None


class Parser:
    def __init__(self, text, path):
        self.path = path
        self.tokens = tokens(text, path)
        self.position = 0

    def at(self, mark):
        kind, value, _ = self.tokens[self.position]
        return kind == "punct" and value == mark

    def fail(self, expected):
        kind, value, line = self.tokens[self.position]
        shown = "end of file" if kind == "end" else repr(value)
        raise LibertyError(f"{self.path}:{line}: expected {expected}, found {shown}")

    def take(self, mark):
        if not self.at(mark):
            self.fail(mark)
        self.position += 1

    def value(self):
        kind, value, _ = self.tokens[self.position]
        if kind not in ("word", "string"):
            self.fail("a value")
        self.position += 1
        return value

    def library(self):
        kind, value, line = self.tokens[self.position]
        if kind == "end":
            raise LibertyError(f"{self.path}:{line}: no library group")
        if value != "library":
            self.fail("a library group")
        top = self.statement(None)
        if self.tokens[self.position][0] != "end":
            self.fail("end of file after the library group")
        return top

    def statement(self, parent):
        kind, name, line = self.tokens[self.position]
        if kind != "word":
            self.fail("an attribute or group name")
        self.position += 1

        # simple attribute
        if self.at(":") and parent is not None:
            self.take(":")
            value = self.value()
            self.take(";")
            if parent.attributes.get(name, value) != value:
                raise LibertyError(f"{self.path}:{line}: {name} is given twice, as {parent.attributes[name]!r} "
                                   f"and {value!r}, in {parent.kind} {' '.join(parent.names)}")
            parent.attributes[name] = value
            return None

        # complex attribute or group
        if not self.at("("):
            self.fail(f": or ( after {name}")
        self.take("(")
        arguments = []
        if not self.at(")"):
            arguments.append(self.value())
            while self.at(","):
                self.take(",")
                arguments.append(self.value())
        self.take(")")
        if self.at("{"):
            self.take("{")
            group = Group(name, arguments, self.path, line)
            while not self.at("}"):
                if self.tokens[self.position][0] == "end":
                    raise LibertyError(f"{self.path}:{line}: group {name} ({', '.join(arguments)}) is never closed")
                self.statement(group)
            self.take("}")
            if parent is not None:
                parent.groups.append(group)
            return group
        if parent is None:
            self.fail("{ of the library group")
        self.take(";")
        parent.complex.setdefault(name, []).append((arguments, line))
        return None


# ----------------------------------------------------------------------------
# Library structure
# ----------------------------------------------------------------------------

@dataclass
class Table:
    """Index lists and the value rows as the file writes them.

    A 2-D table has one row per index_1 value. A 1-D table has one row over
    index_1, and a scalar table one row of one value.
    """

    name: str
    template: str
    variables: tuple
    index_1: list
    index_2: list
    values: list
    where: str


@dataclass
class Timing:
    pin: str
    related_pin: str
    sense: str
    type: str
    when: str
    tables: dict
    group: Group

    def table(self, name):
        return pick_table(self, name, f"timing group of {self.pin} (related pin {self.related_pin}, {self.sense})")


@dataclass
class InternalPower:
    pin: str
    related_pin: str
    when: str
    tables: dict
    group: Group

    def table(self, name):
        return pick_table(self, name, f"internal_power group of {self.pin} (related pin {self.related_pin})")


@dataclass
class Leakage:
    value: float
    when: str
    group: Group


@dataclass
class PgPin:
    name: str
    type: str
    group: Group


@dataclass
class Pin:
    name: str
    direction: str
    function: str
    timing: list
    power: list
    group: Group


@dataclass
class Ff:
    state: list           # the two state variables, such as IQ and IQ_N
    clocked_on: str
    next_state: str
    group: Group


@dataclass
class Cell:
    name: str
    area: float
    leakage: float
    leakage_states: list
    pg_pins: list
    pins: list
    group: Group
    ff: list = field(default_factory=list)

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise LibertyError(f"{self.group.where()}: cell {self.name} has no pin {name}")


@dataclass
class Library:
    name: str
    path: str
    cells: dict
    templates: dict
    group: Group

    def cell(self, name):
        if name not in self.cells:
            raise LibertyError(f"{self.path}: library {self.name} has no cell {name}")
        return self.cells[name]

    def time_unit_ns(self):
        unit = self.group.text("time_unit", "1ns")
        if unit.lower() not in TIME_UNITS_NS:
            raise LibertyError(f"{self.group.where()}: time_unit {unit!r} is none of {', '.join(TIME_UNITS_NS)}")
        return TIME_UNITS_NS[unit.lower()]

    def load_unit_pf(self):
        stated = self.group.complex.get("capacitive_load_unit")
        if not stated:
            raise LibertyError(f"{self.group.where()}: library {self.name} states no capacitive_load_unit")
        arguments, line = stated[-1]
        if len(arguments) != 2 or arguments[1].lower() not in LOAD_UNITS_PF:
            raise LibertyError(f"{self.path}:{line}: capacitive_load_unit ({', '.join(arguments)}) is not a number and ff or pf")
        return to_number(arguments[0], "capacitive_load_unit", f"{self.path}:{line}") * LOAD_UNITS_PF[arguments[1].lower()]


def pick_table(owner, name, what):
    if name not in owner.tables:
        raise LibertyError(f"{owner.group.where()}: {what} has no {name} table")
    return owner.tables[name]


def numbers(arguments, what, where):
    found = []
    for argument in arguments:
        for item in argument.split(","):
            found.append(to_number(item.strip(), what, where))
    return found


def read_table(group, templates, where_of):
    template = group.names[0] if group.names else "scalar"
    where = where_of(group.line)
    if template == "scalar":
        variables, default_index = (), {}
    elif template in templates:
        variables, default_index = templates[template]
    else:
        raise LibertyError(f"{where}: table {group.kind} uses template {template!r}, which the library does not define")
    # 3-D tables stay generic groups
    if len(variables) > 2 or "index_3" in group.complex:
        return None

    # indices, the table's own ahead of the template's
    indices = []
    for number_of, variable in enumerate(variables, start=1):
        key = f"index_{number_of}"
        if key in group.complex:
            arguments, line = group.complex[key][-1]
            index = numbers(arguments, f"{key} of {group.kind}", where_of(line))
        elif key in default_index:
            index = default_index[key]
        else:
            raise LibertyError(f"{where}: table {group.kind} has no {key} for {variable}")
        if any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise LibertyError(f"{where}: {key} of {group.kind} does not increase ({', '.join(f'{value:g}' for value in index)})")
        indices.append(index)

    # values
    if "values" not in group.complex:
        raise LibertyError(f"{where}: table {group.kind} has no values")
    arguments, line = group.complex["values"][-1]
    rows = [numbers([argument], f"a value of {group.kind}", where_of(line)) for argument in arguments]
    if len(indices) == 2:
        shape = (len(indices[0]), len(indices[1]))
    elif len(indices) == 1:
        shape = (1, len(indices[0]))
    else:
        shape = (1, 1)
    if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
        sizes = ", ".join(str(len(row)) for row in rows)
        raise LibertyError(f"{where_of(line)}: values of {group.kind} have rows of {sizes} numbers, "
                           f"where the index needs {shape[0]} rows of {shape[1]}")

    index_1 = indices[0] if indices else []
    index_2 = indices[1] if len(indices) == 2 else []
    return Table(group.kind, template, tuple(variables), index_1, index_2, rows, where)


def read_tables(group, templates):
    tables = {}
    for child in group.groups:
        if "values" not in child.complex:
            continue
        table = read_table(child, templates, group.where)
        if table is None:
            continue
        if child.kind in tables:
            raise LibertyError(f"{group.where(child.line)}: {group.kind} group has two {child.kind} tables")
        tables[child.kind] = table
    return tables


def read_templates(top):
    templates = {}
    for kind in TEMPLATE_KINDS:
        for group in top.find(kind):
            if len(group.names) != 1:
                raise LibertyError(f"{group.where()}: {kind} needs exactly one name")
            variables = []
            for number_of in (1, 2, 3):
                variable = group.text(f"variable_{number_of}")
                if variable is None:
                    break
                variables.append(variable)
            index = {}
            for key, entries in group.complex.items():
                if key.startswith("index_"):
                    arguments, line = entries[-1]
                    index[key] = numbers(arguments, f"{key} of template {group.names[0]}", group.where(line))
            templates[group.names[0]] = (variables, index)
    return templates


def read_pin(group, name, templates):
    timing, power = [], []
    for child in group.groups:
        if child.kind == "timing":
            timing.append(Timing(name, child.text("related_pin"), child.text("timing_sense"),
                                 child.text("timing_type", "combinational"), child.text("when"),
                                 read_tables(child, templates), child))
        elif child.kind == "internal_power":
            power.append(InternalPower(name, child.text("related_pin"), child.text("when"),
                                       read_tables(child, templates), child))
    return Pin(name, group.text("direction"), group.text("function"), timing, power, group)


def read_cell(group, templates):
    if len(group.names) != 1:
        raise LibertyError(f"{group.where()}: cell needs exactly one name")
    name = group.names[0]

    leakage_states = []
    for child in group.find("leakage_power"):
        leakage_states.append(Leakage(child.number("value"), child.text("when"), child))

    for child in group.find("pg_pin") + group.find("pin"):
        if not child.names:
            raise LibertyError(f"{child.where()}: {child.kind} of cell {name} has no name")
    pg_pins = [PgPin(child.names[0], child.text("pg_type"), child) for child in group.find("pg_pin")]
    pins = [read_pin(child, pin_name, templates) for child in group.find("pin") for pin_name in child.names]

    seen = set()
    for port in [pin.name for pin in pg_pins] + [pin.name for pin in pins]:
        if port in seen:
            raise LibertyError(f"{group.where()}: cell {name} names pin {port} twice")
        seen.add(port)

    flops = []
    for child in group.find("ff"):
        if len(child.names) != 2:
            raise LibertyError(f"{child.where()}: ff of cell {name} needs two state names, not {len(child.names)}")
        for key in ("clocked_on", "next_state"):
            if not child.text(key):
                raise LibertyError(f"{child.where()}: ff of cell {name} has no {key}")
        flops.append(Ff(list(child.names), child.text("clocked_on"), child.text("next_state"), child))

    area = group.number("area") if "area" in group.attributes else None
    leakage = group.number("cell_leakage_power") if "cell_leakage_power" in group.attributes else None
    return Cell(name, area, leakage, leakage_states, pg_pins, pins, group, flops)


def parse(text, path="<text>"):
    """The Library held in Liberty text."""
    top = Parser(text, str(path)).library()
    name = top.names[0] if top.names else ""
    templates = read_templates(top)
    cells = {}
    for group in top.find("cell"):
        cell = read_cell(group, templates)
        if cell.name in cells:
            raise LibertyError(f"{group.where()}: cell {cell.name} is defined twice")
        cells[cell.name] = cell
    return Library(name, str(path), cells, templates, top)


def read(path):
    """The Library of a Liberty file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"{path}: cannot read the Liberty file ({error.strerror})") from None
    except UnicodeDecodeError as error:
        raise LibertyError(f"{path}: not text ({error.reason} at byte {error.start})") from None
    return parse(text, path)


# ----------------------------------------------------------------------------
# Look-up at a grid point
# ----------------------------------------------------------------------------

def grid_position(index, point, variable, table):
    for position, value in enumerate(index):
        if abs(point - value) <= GRID_TOLERANCE * abs(value):
            return position
    grid = " ".join(f"{value:g}" for value in index)
    raise LibertyError(f"{table.where}: {variable} {point:g} is not on the grid of {table.name} ({grid})")


def lookup(table, slew, load, constrained=None):
    """The table's value at a stated slew and load, in the library's units.

    The point must be on the table's grid. An argument for a variable the
    table does not have is not used. In a constraint table slew is the
    related pin's and constrained the constrained pin's.
    """
    positions = []
    for variable, index in zip(table.variables, (table.index_1, table.index_2)):
        if variable in SLEW_VARIABLES:
            point = slew
        elif variable in LOAD_VARIABLES:
            point = load
        elif variable in CONSTRAINED_VARIABLES:
            point = constrained
        else:
            raise LibertyError(f"{table.where}: {table.name} is indexed by {variable}, not by slew and load")
        if point is None:
            raise LibertyError(f"{table.where}: {table.name} needs a value of {variable}")
        positions.append(grid_position(index, point, variable, table))

    if len(positions) == 2:
        return table.values[positions[0]][positions[1]]
    if len(positions) == 1:
        return table.values[0][positions[0]]
    return table.values[0][0]
