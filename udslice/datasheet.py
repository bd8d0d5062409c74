# ============================================================================
# datasheet.py: one-page datasheets of the library cells
# ============================================================================

import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
import textwrap
import tomllib
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from . import lef, liberty, sizes
from .char import characterise, spice
from .char.characterise import SETTLE, CharError
from .char.spice import SpiceError
from .frame import ROOT, FrameError, frame
from .lef import LefError
from .liberty import LibertyError
from .margin import CORNER as MARGIN_CORNER, SKEWED, WRITES
from .sizes import SizesError

KIT_CELL = "sky130_fd_sc_hd__fa_1"
KIT_LEF = Path("sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")
KIT_CDL = Path("sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl")
PAPER = ('"A 110 GOPS/W 16-bit Multiplier and Reconfigurable PLA Loop in 90-nm CMOS" '
         "(IEEE JSSC, 2006), Section IV-C")
WIDTH = 78
LEAKAGE_UNITS_NW = {"1pw": 1e-3, "1nw": 1.0, "1uw": 1e3}

# a result's point must sit on library.toml's point to this share
POINT_TOLERANCE = 1e-6


class DatasheetError(RuntimeError):
    pass


@dataclass
class Sources:
    lib: Path
    points: Path
    report: Path
    layout_paths: Path
    lef: Path
    cells: Path
    config: Path
    kit_lef: Path
    kit_cdl: Path
    margin: Path = ROOT / "build" / "margin" / "margin.json"
    energy: Path = ROOT / "build" / "energy" / "wpff_energy.json"


def shown(path):
    """A path as the page prints it, relative to the project or the kit where it can be."""
    path = Path(path).resolve()
    bases = [(ROOT, "")]
    if "PDK_ROOT" in os.environ:
        bases.append((Path(os.environ["PDK_ROOT"]).resolve(), "$PDK_ROOT/"))
    for base, prefix in bases:
        if path.is_relative_to(base):
            return f"``{prefix}{path.relative_to(base)}``"
    return f"``{path}``"


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def checked(value, what, where):
    """value as a float, failing on anything that would print blank, zero or negative."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise DatasheetError(f"{where}: {what} is {value!r}, not a figure greater than zero")
    return float(value)


def number(value):
    """Three significant figures, and whole numbers from 100 up."""
    if value >= 99.5:
        return f"{value:.0f}"
    rounded = float(f"{value:.3g}")
    return f"{rounded:.{2 - math.floor(math.log10(rounded))}f}"


def worst(values, what, where):
    found = list(values)
    if not found:
        raise DatasheetError(f"{where}: no {what}")
    return max(found)


def spread(values):
    """(mean, least, greatest)"""
    return sum(values) / len(values), min(values), max(values)


def greatest_pin(capacitance, pins):
    """The pin of greatest capacitance, the first of equals."""
    return max(pins, key=lambda pin: capacitance[pin])


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

def liberty_path(folder, corner):
    return Path(folder) / f"udslice_{corner.label}.lib"


def read_libraries(folder, corners):
    libraries = {}
    for name, corner in corners.items():
        try:
            libraries[name] = liberty.read(liberty_path(folder, corner))
        except LibertyError as error:
            raise DatasheetError(str(error)) from None
    return libraries


def library_cell(library, name):
    try:
        return library.cell(name)
    except LibertyError as error:
        raise DatasheetError(str(error)) from None


def units(library):
    """(ns per time unit, pF per load unit) of a library."""
    try:
        return library.time_unit_ns(), library.load_unit_pf()
    except LibertyError as error:
        raise DatasheetError(str(error)) from None


def at_point(table, library, slew_ns, load_pf):
    time_ns, load_unit = units(library)
    try:
        return liberty.lookup(table, slew_ns / time_ns, load_pf / load_unit)
    except LibertyError as error:
        raise DatasheetError(str(error)) from None


def table_of(owner, name):
    try:
        return owner.table(name)
    except LibertyError as error:
        raise DatasheetError(str(error)) from None


def liberty_arc(library, cell, pin, output, slew_ns, load_pf):
    """Delay and output slew in ns, each the worse of rise and fall over every sense, and energy in pJ."""
    where = f"{library.path}: {cell.name}"
    try:
        output_pin = cell.pin(output)
    except LibertyError as error:
        raise DatasheetError(str(error)) from None
    timings = [timing for timing in output_pin.timing if timing.related_pin == pin]
    if not timings:
        raise DatasheetError(f"{where} has no timing arc from {pin} to {output}")
    time_ns = units(library)[0]

    figures = {}
    for key, names in (("delay", ("cell_rise", "cell_fall")), ("slew", ("rise_transition", "fall_transition"))):
        values = [at_point(table_of(timing, name), library, slew_ns, load_pf) * time_ns
                  for timing in timings for name in names]
        figures[key] = checked(max(values), f"{key} from {pin} to {output}", where)

    # internal energy, the mean of the rising and falling output
    powers = [power for power in output_pin.power if power.related_pin == pin]
    if len(powers) != 1:
        raise DatasheetError(f"{where} has {len(powers)} internal_power groups of {output} related to {pin}, not one")
    rise, fall = (at_point(table_of(powers[0], name), library, slew_ns, load_pf)
                  for name in ("rise_power", "fall_power"))
    figures["energy"] = checked((rise + fall) / 2, f"internal energy from {pin} to {output}", where)
    return figures


def pin_capacitance(library, cell, pin):
    where = f"{library.path}: {cell.name}"
    try:
        value = cell.pin(pin).group.number("capacitance")
    except LibertyError as error:
        raise DatasheetError(str(error)) from None
    return checked(value * units(library)[1], f"capacitance of {pin}", where)


def liberty_leakage(library, cell):
    """Leakage of every input state, in nW."""
    where = f"{library.path}: {cell.name}"
    unit = library.group.text("leakage_power_unit", "1nW").lower()
    if unit not in LEAKAGE_UNITS_NW:
        raise DatasheetError(f"{library.path}: leakage_power_unit {unit!r} is none of 1pW, 1nW, 1uW")
    if not cell.leakage_states:
        raise DatasheetError(f"{where} has no leakage_power per input state")
    return [checked(state.value * LEAKAGE_UNITS_NW[unit], f"leakage when {state.when}", where)
            for state in cell.leakage_states]


# ----------------------------------------------------------------------------
# Characterisation at the datasheet points
# ----------------------------------------------------------------------------

def read_json(path, what):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read {what} ({error.strerror})") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: not valid JSON ({error})") from None


def read_result(folder, corner, cell, points, inputs, outputs):
    """A result.json of the points run, checked against the points and the cell's pins."""
    path = Path(folder) / corner / cell / "result.json"
    result = read_json(path, "the characterisation result")

    try:
        if result["cell"] != cell or result["corner"] != corner:
            raise DatasheetError(f"{path}: holds {result['cell']} at {result['corner']}, not {cell} at {corner}")
        for k, (name, slew, load) in enumerate(points):
            stated = (result["slews_ns"][k], result["loads_pf"][k])
            if any(abs(value - wanted) > POINT_TOLERANCE * wanted for value, wanted in zip(stated, (slew, load))):
                raise DatasheetError(f"{path}: point {k} is slew {stated[0]} ns, load {stated[1]} pF, "
                                     f"where the {name} point is {slew} ns, {load} pF")

        arcs = []
        for arc in result["arcs"]:
            entry = {"pin": arc["pin"], "output": arc["output"], "sense": arc["sense"], "edge": arc["output_edge"]}
            # a pass-gate output's supply energy can be negative, so energy need only be a number
            for key in ("delay_ns", "slew_ns", "energy_pj"):
                test = finite if key == "energy_pj" else checked
                entry[key] = [test(arc[key][k][0], f"{key} of {arc['pin']} to {arc['output']} "
                                   f"({arc['sense']}, output {arc['output_edge']}) at point {k}", path)
                              for k in range(len(points))]
            arcs.append(entry)

        capacitance = {pin: checked(result["capacitance_pf"][pin]["mean"], f"capacitance of {pin}", path)
                       for pin in inputs}
        leakage = [checked(state["nw"], f"leakage when {state['when']}", path) for state in result["leakage"]]
    except (KeyError, IndexError, TypeError, AttributeError) as error:
        raise DatasheetError(f"{path}: garbled, {type(error).__name__} {error}") from None
    if not leakage:
        raise DatasheetError(f"{path}: no leakage state")

    # every input must move every output both ways
    for pin in inputs:
        for output in outputs:
            edges = {arc["edge"] for arc in arcs if arc["pin"] == pin and arc["output"] == output}
            if edges != {"rise", "fall"}:
                raise DatasheetError(f"{path}: no rising and falling arc from {pin} to {output}")
    return {"path": path, "arcs": arcs, "capacitance": capacitance, "leakage": leakage}


def result_arc(result, pin, output, k):
    """Delay and slew at point k, each the worst over edges and senses, and energy as in the Liberty."""
    arcs = [arc for arc in result["arcs"] if arc["pin"] == pin and arc["output"] == output]
    where = result["path"]
    energy = {}
    for edge in ("rise", "fall"):
        values = [arc["energy_pj"][k] for arc in arcs if arc["edge"] == edge]
        if not values:
            raise DatasheetError(f"{where}: no arc from {pin} to {output} with the output {edge}")
        energy[edge] = sum(values) / len(values)
    return {"delay": worst((arc["delay_ns"][k] for arc in arcs), f"delay from {pin} to {output}", where),
            "slew": worst((arc["slew_ns"][k] for arc in arcs), f"slew from {pin} to {output}", where),
            "energy": (energy["rise"] + energy["fall"]) / 2}


def energy_per_transition(result, inputs, outputs, k):
    pairs = [result_arc(result, pin, output, k)["energy"] for pin in inputs for output in outputs]
    return sum(pairs) / len(pairs)


# ----------------------------------------------------------------------------
# Sign-off report and specification rows
# ----------------------------------------------------------------------------

def read_config_rows(path):
    """{row name: row} of every [[spec]] of a signoff configuration and its includes."""
    path = Path(path)
    rows, pending = {}, [path]
    while pending:
        current = pending.pop()
        try:
            data = tomllib.loads(current.read_text())
        except OSError as error:
            raise DatasheetError(f"{current}: cannot read the signoff configuration ({error.strerror})") from None
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{current}: not valid TOML ({error})") from None
        for row in data.get("spec", []):
            rows[row.get("name")] = row
        if "include" in data:
            included = data["include"] if isinstance(data["include"], list) else [data["include"]]
            pending += [ROOT / item if not Path(item).is_absolute() else Path(item) for item in included]
    return rows


def read_report(path):
    path = Path(path)
    report = read_json(path, "the signoff report")
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise DatasheetError(f"{path}: no checks section")
    return report


def spec_figures(report_path, report, config_rows, names, corners):
    """{row: {"status", "limit", "unit", "about", corner: value}} from report.json and its spec/values.csv."""
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise DatasheetError(f"{report_path}: no spec section, so the bench figures are missing "
                             "(run signoff run with the spec check)")
    items = {item.get("name"): item for item in spec["items"] if isinstance(item, dict)}
    figures = spec.get("figures") or {}

    values_path = Path(report_path).parent / "spec" / "values.csv"
    try:
        with values_path.open(newline="") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        raise DatasheetError(f"{values_path}: cannot read the bench figures ({error.strerror})") from None

    found = {}
    for name in names:
        if name not in items or "status" not in items[name]:
            raise DatasheetError(f"{report_path}: the spec section has no row {name}")
        if name not in config_rows:
            raise DatasheetError(f"no [[spec]] row {name} in the signoff configuration")
        row = config_rows[name]
        limits = [f"at most {row['max']:g}" if "max" in row else "", f"at least {row['min']:g}" if "min" in row else ""]
        # a miss that the pending list holds is printed as such, not as a bare fail
        status = items[name]["status"]
        if status == "fail" and items[name].get("pending"):
            status = "fail, pending"
        entry = {"status": status, "limit": ", ".join(text for text in limits if text),
                 "unit": row.get("unit", ""), "about": row.get("about", name), "figure": row.get("figure", "")}
        if not entry["limit"]:
            raise DatasheetError(f"the [[spec]] row {name} has no limit")

        for corner in corners:
            measured = [line for line in lines if line.get("row") == name and line.get("where") == corner
                        and line.get("netlist") == "layout"]
            if len(measured) != 1:
                raise DatasheetError(f"{values_path}: {len(measured)} figures of row {name} at {corner} "
                                     "on the layout netlist, not one")
            try:
                value = float(measured[0]["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{values_path}: row {name} at {corner} is {measured[0]['value']!r}, "
                                     "not a number") from None
            entry[corner] = checked(value, f"row {name} at {corner}", values_path)

        # the report's worst figure must be one of the corners', or the two files are from different runs
        stated = figures.get(f"spec.{name}", {})
        stated = stated.get("value") if isinstance(stated, dict) else None
        if stated is not None and not any(abs(entry[corner] - stated) <= 1e-6 * abs(stated) for corner in corners):
            raise DatasheetError(f"{report_path}: row {name} is {stated}, which no corner of {values_path} gives")
        found[name] = entry
    return found


def report_files(report_path):
    return [Path(report_path), Path(report_path).parent / "spec" / "values.csv"]


def report_run(report):
    """How the report was made, for the page."""
    ran = ", ".join(report["checks"])
    left = report.get("not_run") or []
    verdict = report.get("verdict", "unknown")
    scope = f"only {ran} run" if left else "every check run"
    return f"``signoff run signoff/{report.get('name', 'udslice')}.toml`` ({scope}, verdict {verdict})"


# ----------------------------------------------------------------------------
# Layout, size and schematic
# ----------------------------------------------------------------------------

def layout_backend(path, cell):
    path = Path(path)
    try:
        with path.open(newline="") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read the layout report ({error.strerror})") from None
    matches = [line for line in lines if line.get("cell") == cell]
    if len(matches) != 1:
        raise DatasheetError(f"{path}: {len(matches)} rows for {cell}, not one")
    backend, reason = ((matches[0].get(key) or "").strip() for key in ("backend", "reason"))
    if not backend or not reason:
        raise DatasheetError(f"{path}: the row of {cell} has no backend or no reason")
    return backend, reason


def lef_size(path, macro):
    """(width, height) in um of a macro's SIZE."""
    try:
        width, height = lef.size(path, macro)
    except LefError as error:
        raise DatasheetError(str(error)) from None
    return checked(width, f"width of {macro}", path), checked(height, f"height of {macro}", path)


def transistors(path, cell):
    """Counter of device models in a subcircuit of a CDL or SPICE file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read the schematic ({error.strerror})") from None
    block = re.search(rf"^\.subckt\s+{re.escape(cell)}\s(.*?)^\.ends", text, re.I | re.M | re.S)
    if block is None:
        raise DatasheetError(f"{path}: no subcircuit {cell}")
    models = Counter()
    for line in block[1].splitlines()[1:]:
        if line[:1].upper() in ("M", "X"):
            model = re.search(r"\b(?:sky130_fd_pr__)?((?:special_)?[np]fet_\w+)", line)
            if model is None:
                raise DatasheetError(f"{path}: device of {cell} with no fet model: {line.strip()}")
            models[model[1]] += 1
    return models


def device_text(models):
    return ", ".join(f"{count} {model}" for model, count in sorted(models.items()))


# ----------------------------------------------------------------------------
# Tree state
# ----------------------------------------------------------------------------

def tree_state(run=subprocess.run):
    """The commit of the tree, as the page states it."""
    try:
        head = run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
        status = run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                     capture_output=True, text=True)
    except OSError:
        return "a tree whose commit is not known, because git was not available"
    if head.returncode != 0 or status.returncode != 0 or not head.stdout.strip():
        return "a tree whose commit is not known, because git could not read it"
    changed = " plus uncommitted changes" if status.stdout.strip() else ""
    return f"commit {head.stdout.strip()}{changed}"


# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------

def heading(text, mark, over=False):
    rule = mark * len(text)
    return [rule, text, rule, ""] if over else [text, rule, ""]


def paragraph(text):
    text = textwrap.fill(" ".join(text.split()), WIDTH, break_on_hyphens=False, break_long_words=False)
    return text.split("\n") + [""]


def table(header, rows):
    """A simple reStructuredText table. Every cell must hold text."""
    for row in rows:
        if len(row) != len(header) or any(not str(cell).strip() for cell in row):
            raise DatasheetError(f"table {' / '.join(header)} has a blank cell in row {' / '.join(map(str, row))}")
    widths = [max(len(str(row[i])) for row in [header, *rows]) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()

    return [rule, line(header), rule, *(line(row) for row in rows), rule, ""]


def points_text(points):
    parts = [f"{name} (input slew {slew * 1e3:g} ps, load {load * 1e3:g} fF)" for name, slew, load in points]
    return ", ".join(parts[:-1]) + " and " + parts[-1]


def bullet(text):
    return textwrap.fill(" ".join(text.split()), WIDTH, initial_indent="- ", subsequent_indent="  ",
                         break_on_hyphens=False, break_long_words=False).split("\n")


def listed(paths):
    names = [shown(path) for path in list(paths)]
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


# ----------------------------------------------------------------------------
# Pages
# ----------------------------------------------------------------------------

COMPRESSOR_PINS = {
    "A":   ("input", "addend bit"),
    "B":   ("input", "addend bit"),
    "C":   ("input", "addend bit"),
    "S":   ("output", "sum, A ^ B ^ C"),
    "CO":  ("output", "carry, majority of A, B and C"),
    "VDD": ("supply", "power rail, top edge"),
    "VSS": ("supply", "ground rail, bottom edge"),
    "VPB": ("body", "nwell, tied by udslice_tap"),
    "VNB": ("body", "substrate, tied by udslice_tap"),
}
COMPRESSOR_GROUPS = {"carry stage": ("wcn", "wcp"), "sum stage": ("wsn", "wsp"), "output inverters": ("won", "wop")}
KIT_PINS = {"A": "A", "B": "B", "C": "CIN", "S": "SUM", "CO": "COUT"}
STATIC_CELL = "udslice_csa_static_x1"
DCVS_SUM, DCVS_CARRY = "udslice_csa_dcvs_sum_x1", "udslice_csa_dcvs_carry_x1"
DCVS_HISTORY = (
    " The tree's inner nodes charge slowly through NMOS followers, so each arc is the slowest over its side "
    "states and over the input history, from an operating point and after an edge of each input. The two edges "
    f"are as far apart as the window after the timed one, the ramp plus {SETTLE[0] * 1e9:g} ns and "
    f"{SETTLE[1] * 1e9:g} ps per fF of load, and the figures hold for input edges at least that far apart.")
DCVS_INPUTS = ("A", "A_N", "B", "B_N", "C", "C_N")
DCVS_RAILS = {
    "A":   ("input", "addend bit, true rail"),
    "A_N": ("input", "addend bit, complement rail"),
    "B":   ("input", "addend bit, true rail"),
    "B_N": ("input", "addend bit, complement rail"),
    "C":   ("input", "addend bit, true rail, fast input"),
    "C_N": ("input", "addend bit, complement rail, fast input"),
    "VDD": ("supply", "power rail, top edge"),
    "VSS": ("supply", "ground rail, bottom edge"),
    "VPB": ("body", "nwell, tied by udslice_tap"),
    "VNB": ("body", "substrate, tied by udslice_tap"),
}
DCVS_SLICES = {
    DCVS_SUM: {"outputs": {"S": ("output", "sum, A ^ B ^ C"), "S_N": ("output", "complement of S")},
               "tree": "a differential XOR3 tree",
               "rows": {"csa_dcvs_s_mismatch": "rise/fall mismatch of S and S_N",
                        "csa_dcvs_s_skew": "skew of S against S_N"}},
    DCVS_CARRY: {"outputs": {"CO": ("output", "carry, majority of A, B and C"),
                             "CO_N": ("output", "complement of CO")},
                 "tree": "a differential majority tree",
                 "rows": {"csa_dcvs_co_mismatch": "rise/fall mismatch of CO and CO_N",
                          "csa_dcvs_co_skew": "skew of CO against CO_N"}},
}
DCVS_GROUPS = {"wtn": "NMOS tree", "wlp": "cross-coupled PMOS loads", "won": "output NMOS", "wop": "output PMOS"}
TAP_PINS = {"VDD": ("supply", "power rail, tied to the nwell"), "VSS": ("supply", "ground rail, tied to the substrate")}
SUPPLY_PINS = {pin: COMPRESSOR_PINS[pin] for pin in ("VDD", "VSS", "VPB", "VNB")}
BOOTH_SECTION = ('"A 110 GOPS/W 16-bit Multiplier and Reconfigurable PLA Loop in 90-nm CMOS" '
                 "(IEEE JSSC, 2006), Section IV-A and Table I")
MUX_CELL, ENCODER_CELL = "udslice_booth_mux6_x1", "udslice_booth_enc_x1"
MUX2_CELL, MUX2_TREE = "sky130_fd_sc_hd__mux2_1", "mux2_1_tree"
SELECTS = tuple(f"SEL{k}" for k in range(6))
MUX_PINS = {
    **{select: ("input", f"select {k}, one-hot, passes {passed}")
       for k, (select, passed) in enumerate(zip(SELECTS, ("0", "Y", "YP", "YP_N", "Y_N", "1")))},
    "Y":    ("input", "multiplicand bit j, true rail"),
    "Y_N":  ("input", "multiplicand bit j, complement rail"),
    "YP":   ("input", "multiplicand bit j-1, true rail"),
    "YP_N": ("input", "multiplicand bit j-1, complement rail"),
    "PP":   ("output", "partial-product bit j"),
    **SUPPLY_PINS,
}
MUX_GROUPS = {"wtn": "transmission gate NMOS", "wtp": "transmission gate PMOS", "win": "select inverter NMOS",
              "wip": "select inverter PMOS"}
ENCODER_PINS = {
    "M2":   ("input", "multiplier bit 2i+1"),
    "M1":   ("input", "multiplier bit 2i"),
    "M0":   ("input", "multiplier bit 2i-1"),
    "Y15":  ("input", "multiplicand sign"),
    **{select: ("output", f"one-hot select {k} of Table I") for k, select in enumerate(SELECTS)},
    "NEG":  ("output", "S column of Table I, the row is negative"),
    "E":    ("output", "E column of Table I, sign extension"),
    **SUPPLY_PINS,
}
ENCODER_GROUPS = {"wsn": "select NOR2 NMOS", "wsp": "select NOR2 PMOS", "wln": "other NMOS", "wlp": "other PMOS"}
ENCODER_OUTPUTS = {"SEL0": ("M2", "M1", "M0"), "SEL1": ("M2", "M1", "M0"), "SEL2": ("M2", "M1", "M0"),
                   "SEL3": ("M2", "M1", "M0"), "SEL4": ("M2", "M1", "M0"), "SEL5": ("M2", "M1", "M0"),
                   "NEG": ("M2",), "E": ("M2", "M1", "M0", "Y15")}


def widths_text(widths, where):
    parts = []
    for stage, (nmos, pmos) in COMPRESSOR_GROUPS.items():
        values = [sizes.width_text(checked(widths[group], f"width {group}", where)) for group in (nmos, pmos)]
        parts.append(f"{values[0]} and {values[1]} um in the {stage}")
    return ", ".join(parts[:-1]) + " and " + parts[-1]


class Inputs:
    """Everything the pages read, loaded once."""

    def __init__(self, sources):
        self.sources = sources
        try:
            self.settings = characterise.settings()
            self.corners = spice.corners()
            self.frame = frame()
        except (CharError, SpiceError, FrameError) as error:
            raise DatasheetError(str(error)) from None
        self.points = [(name, float(point["slew_ns"]), float(point["load_pf"]))
                       for name, point in self.settings.get("points", {}).items()]
        if not self.points:
            raise DatasheetError(f"{characterise.SETTINGS}: no datasheet [points]")
        self.libraries = read_libraries(sources.lib, self.corners)
        self.report = read_report(sources.report)
        self.config_rows = read_config_rows(sources.config)
        self.commit = tree_state()

    def cells(self, name):
        """The cell of each corner's Liberty."""
        return {corner: library_cell(library, name) for corner, library in self.libraries.items()}

    def liberty_files(self):
        return [Path(library.path) for library in self.libraries.values()]


def pin_rows(inputs, name, uses):
    if "tt" not in inputs.libraries:
        raise DatasheetError(f"{spice.LIMITS}: no corner tt, whose Liberty gives the pin capacitance")
    cell, library = inputs.cells(name)["tt"], inputs.libraries["tt"]
    present = [pin.name for pin in cell.pins] + [pin.name for pin in cell.pg_pins]
    if set(present) != set(uses):
        raise DatasheetError(f"{library.path}: {name} has pins {' '.join(present)}, the page describes "
                             f"{' '.join(uses)}")
    rows = []
    for pin, (direction, use) in uses.items():
        capacitance = number(pin_capacitance(library, cell, pin) * 1e3) if direction == "input" else "n/a"
        rows.append((pin, direction, use, capacitance))
    return rows


def source_section(inputs, number_of, items):
    lines = heading(f"{number_of}. Source of the figures", "=")
    lines += paragraph("The figures come from the runs and files below.")
    for item in items:
        lines += bullet(item)
    lines.append("")
    lines += paragraph(f"The page was written by ``python -m udslice.datasheet`` from {inputs.commit}.")
    return lines


def timing_section(inputs, name, pins, outputs, history=""):
    corners = list(inputs.corners)
    cells = inputs.cells(name)
    lines = heading("4. Timing and energy", "=")
    lines += paragraph(
        f"The figures below are read from the Liberty at two of its grid points: {points_text(inputs.points)}. "
        "Delay and output slew are the worse of the rising and falling output over both senses of an arc, and "
        "energy is the mean internal energy of the rising and falling output. Delays and slews are in ps and "
        f"energies in fJ.{history}")
    header = ["Arc", "Point"] + [f"{corner} {figure}" for corner in corners for figure in ("delay", "slew", "energy")]
    rows = []
    for output in outputs:
        for pin in pins:
            for point_name, slew, load in inputs.points:
                row = [f"{pin} to {output}", point_name]
                for corner in corners:
                    figures = liberty_arc(inputs.libraries[corner], cells[corner], pin, output, slew, load)
                    row += [number(figures["delay"] * 1e3), number(figures["slew"] * 1e3),
                            number(figures["energy"] * 1e3)]
                rows.append(row)
    return lines + table(header, rows)


def leakage_section(inputs, name, number_of=5):
    cells = inputs.cells(name)
    rows, count_of = [], set()
    for corner in inputs.corners:
        states = liberty_leakage(inputs.libraries[corner], cells[corner])
        count_of.add(len(states))
        rows.append((corner, *(number(value * 1e3) for value in spread(states))))
    lines = heading(f"{number_of}. Leakage", "=")
    lines += paragraph(f"Leakage over all {' or '.join(map(str, sorted(count_of)))} input states of the Liberty "
                       "is given below in pW.")
    return lines + table(("Corner", "Mean", "Least", "Greatest"), rows)


def balance_section(inputs, rows_wanted, loads_and_figures, labels=None, walk="every edge of the input cube",
                    number_of=6, passes_only=None, note=""):
    """passes_only names the condition under which a row's pass holds, printed after the pass only."""
    corners = list(inputs.corners)
    balance = spec_figures(inputs.sources.report, inputs.report, inputs.config_rows, rows_wanted, corners)
    bench = balance[rows_wanted[0]]["figure"].split(".")[0]
    lines = heading(f"{number_of}. Balance", "=")
    lines += paragraph(
        f"The independent bench ``benches/{bench}.sp`` walks {walk} on the ``signoff extract`` netlist, "
        f"{loads_and_figures} The rows are those of the specification.")
    labels, passes_only = labels or {}, passes_only or {}

    def status(name, entry):
        if entry["status"] == "pass" and name in passes_only:
            return f"pass {passes_only[name]}"
        return entry["status"]
    rows = [(f"{labels.get(name, entry['about'].split(',')[0])} ({entry['unit']})",
             *(number(entry[corner]) for corner in corners), entry["limit"], status(name, entry))
            for name, entry in balance.items()]
    lines += table(("Figure", *corners, "Limit", "Status"), rows)
    return lines + (paragraph(note) if note else [])


def compressor_page(inputs, name):
    sources = inputs.sources
    corners = list(inputs.corners)
    cells = inputs.cells(name)
    ours = ("A", "B", "C")
    outputs = ("S", "CO")
    lines = heading(name, "=", over=True)

    # design
    try:
        widths = sizes.read(Path(sources.cells) / name / "sizes.toml")
    except SizesError as error:
        raise DatasheetError(str(error)) from None
    described = [group for pair in COMPRESSOR_GROUPS.values() for group in pair]
    if set(widths) != set(described):
        raise DatasheetError(f"{Path(sources.cells) / name / 'sizes.toml'}: groups {', '.join(sorted(widths))}, "
                             f"the page describes {', '.join(described)}")
    devices = transistors(Path(sources.cells) / name / f"{name}.cdl", name)
    count = sum(devices.values())
    lines += heading("1. Design", "=")
    lines += paragraph(
        f"{name} is the {count}-transistor static mirror compressor of {PAPER}. It reduces three bits of "
        "equal weight (A, B and C) to a sum S and a carry CO. A mirror carry stage forms the inverted carry, a "
        "mirror sum stage forms the inverted sum from it and the inputs, and an inverter drives each output. "
        "Every device has one finger of L = 0.15 um. The NMOS and PMOS widths are "
        f"{widths_text(widths, Path(sources.cells) / name / 'sizes.toml')}.")

    # pins
    lines += heading("2. Pins", "=")
    lines += paragraph("The cell has the pins below. Capacitance is the tt Liberty's mean of the rising and "
                       "falling input.")
    lines += table(("Pin", "Direction", "Function or use", "Capacitance (fF)"),
                   pin_rows(inputs, name, COMPRESSOR_PINS))

    # frame
    width, height = lef_size(Path(sources.lef) / f"{name}.lef", name)
    backend, reason = layout_backend(sources.layout_paths, name)
    pitch, row = inputs.frame["frame"].number("bit_pitch"), inputs.frame["frame"].number("height")
    if abs(width - pitch) > 1e-6 or abs(height - row) > 1e-6:
        raise DatasheetError(f"{Path(sources.lef) / f'{name}.lef'}: {name} is {width:g} by {height:g} um, "
                             f"not the frame's {pitch:g} by {row:g} um")
    lines += heading("3. Frame and area", "=")
    lines += paragraph(
        f"The cell is one bit pitch wide and one unithd row tall, {width:.2f} by {height:.2f} um "
        f"({width * height:.2f} um2), so it abuts sky130_fd_sc_hd cells. It contains {count} transistors "
        f"({device_text(devices)}). The layout was drawn by {backend}, for the reason that the draw step "
        f'recorded: "{reason}".')

    lines += timing_section(inputs, name, ours, outputs)
    lines += leakage_section(inputs, name)
    lines += balance_section(
        inputs, ("csa_static_s_mismatch", "csa_static_co_mismatch"),
        "with every input an ideal 60 ps ramp (20 % to 80 %), S into input C of a second compressor with 0.21 fF "
        "of met2 and CO into input A of another with 0.67 fF of met3. Mismatch is the difference of the worst "
        "rising and worst falling delay over their mean.",
        passes_only={"csa_static_co_mismatch": "with ideal ramps"},
        note="With every input driven by a compressor output as in the column, the CO mismatch misses the 10 % "
             "target at tt and ss, because the output inverters raise an output more slowly than they lower it.")

    # comparison with the kit
    kit_inputs = [KIT_PINS[pin] for pin in ours]
    kit_outputs = [KIT_PINS[pin] for pin in outputs]
    results = {}
    for corner in corners:
        results[(corner, name)] = read_result(sources.points, corner, name, inputs.points, ours, outputs)
        results[(corner, KIT_CELL)] = read_result(sources.points, corner, KIT_CELL, inputs.points, kit_inputs,
                                                  kit_outputs)
    kit_width, kit_height = lef_size(sources.kit_lef, KIT_CELL)
    kit_devices = transistors(sources.kit_cdl, KIT_CELL)

    def both(figure):
        row = []
        for corner in corners:
            row += [figure(results[(corner, name)], False), figure(results[(corner, KIT_CELL)], True)]
        return row

    def delay(pin, output, k):
        def figure(result, kit):
            mapped = (KIT_PINS[pin], KIT_PINS[output]) if kit else (pin, output)
            return number(result_arc(result, *mapped, k)["delay"] * 1e3)
        return figure

    def energy(k):
        def figure(result, kit):
            pins, outs = (kit_inputs, kit_outputs) if kit else (ours, outputs)
            return number(energy_per_transition(result, pins, outs, k) * 1e3)
        return figure

    def capacitance(result, kit):
        pins = kit_inputs if kit else ours
        pin = greatest_pin(result["capacitance"], pins)
        return f"{number(result['capacitance'][pin] * 1e3)} ({pin})"

    def leakage(result, kit):
        return number(spread(result["leakage"])[0] * 1e3)

    rows = []
    for k, (point_name, _, _) in enumerate(inputs.points):
        rows.append((f"C to S delay, {point_name} (ps)", *both(delay("C", "S", k))))
    for k, (point_name, _, _) in enumerate(inputs.points):
        rows.append((f"A to CO delay, {point_name} (ps)", *both(delay("A", "CO", k))))
    for k, (point_name, _, _) in enumerate(inputs.points):
        rows.append((f"Energy per transition, {point_name} (fJ)", *both(energy(k))))
    rows.append(("Greatest input capacitance (fF)", *both(capacitance)))
    rows.append(("Mean leakage (pW)", *both(leakage)))
    lines += heading(f"7. Comparison with {KIT_CELL}", "=")
    lines += paragraph(
        "Both cells were measured by the same characteriser at the datasheet points, each on its own "
        "``signoff extract`` netlist, with the kit's CIN, SUM and COUT taken as C, S and CO. Delays are the "
        "worst over edges and senses. Energy per transition is the energy of section 4 averaged over the six "
        "input-to-output pairs. The Liberty comes from a separate run over the whole grid, so it can differ "
        "slightly from the udslice columns.")
    lines += table(("Figure", *(f"{label} {corner}" for corner in corners for label in ("udslice", "fa_1"))), rows)
    lines += paragraph(
        f"The kit's cell is {kit_width:.2f} by {kit_height:.2f} um ({kit_width * kit_height:.2f} um2) with "
        f"{sum(kit_devices.values())} transistors ({device_text(kit_devices)}). Its PMOS are pfet_01v8_hvt and "
        "ours plain pfet_01v8, so the leakage is not like for like. The pfet_01v8_hvt variant of this cell is "
        "not built yet.")

    # source
    folder = Path(sources.cells) / name
    lines += source_section(inputs, 8, [
        f"Timing, energy, leakage, capacitance: ``make lib``, {listed(inputs.liberty_files())}.",
        f"Comparison: ``make compare``, {shown(Path(sources.points) / 'CORNER' / 'CELL' / 'result.json')} "
        f"for {' and '.join(corners)} and both cells.",
        f"Balance: {report_run(inputs.report)}, {listed(report_files(sources.report))}.",
        f"Size: ``make lef``, {listed([Path(sources.lef) / f'{name}.lef'])}.",
        f"Transistors and widths: {listed([folder / f'{name}.cdl', folder / 'sizes.toml'])}.",
        f"The kit's size and transistors: {listed([sources.kit_lef, sources.kit_cdl])}.",
        f"Layout backend: ``make gds``, {listed([sources.layout_paths])}.",
    ])
    return lines


def dcvs_page(inputs, name):
    sources = inputs.sources
    corners = list(inputs.corners)
    slice_ = DCVS_SLICES[name]
    outputs = list(slice_["outputs"])
    other = DCVS_CARRY if name == DCVS_SUM else DCVS_SUM
    lines = heading(name, "=", over=True)

    # design
    folder = Path(sources.cells) / name
    try:
        widths = sizes.read(folder / "sizes.toml")
    except SizesError as error:
        raise DatasheetError(str(error)) from None
    if set(widths) != set(DCVS_GROUPS):
        raise DatasheetError(f"{folder / 'sizes.toml'}: groups {', '.join(sorted(widths))}, "
                             f"the page describes {', '.join(DCVS_GROUPS)}")
    devices = transistors(folder / f"{name}.cdl", name)
    count = sum(devices.values())
    width_text = ", ".join(f"{sizes.width_text(checked(widths[group], f'width {group}', folder / 'sizes.toml'))} um "
                           f"for the {use}" for group, use in DCVS_GROUPS.items())
    lines += heading("1. Design", "=")
    lines += paragraph(
        f"{name} is one of the two slices of the differential cascode voltage switch (DCVS) compressor, the "
        f"rival of {STATIC_CELL} and of the compressor of {PAPER}. It takes A, B and C on both rails and holds "
        f"{slice_['tree']} of {devices.get('nfet_01v8', 0) - 2} NMOS with C at the top, next to the outputs. "
        "The tree pulls one of two nodes low against a pair of cross-coupled PMOS loads, and an inverter on each "
        f"node drives {' and '.join(outputs)}. The slice is stacked with {other}, which takes the same inputs. "
        f"Every device has one finger of L = 0.15 um. The widths are {width_text}.")

    # pins
    lines += heading("2. Pins", "=")
    lines += paragraph("The cell has the pins below. Capacitance is the tt Liberty's mean of the rising and "
                       "falling input. Each pair of rails must be driven complementary, and the two rails of a "
                       "pair switch together.")
    lines += table(("Pin", "Direction", "Function or use", "Capacitance (fF)"),
                   pin_rows(inputs, name, {**{pin: DCVS_RAILS[pin] for pin in DCVS_INPUTS}, **slice_["outputs"],
                                           **{pin: DCVS_RAILS[pin] for pin in ("VDD", "VSS", "VPB", "VNB")}}))

    # frame
    sizes_of = {cell: lef_size(Path(sources.lef) / f"{cell}.lef", cell) for cell in (DCVS_SUM, DCVS_CARRY)}
    width, height = sizes_of[name]
    pair_area = sum(w * h for w, h in sizes_of.values())
    backend, reason = layout_backend(sources.layout_paths, name)
    pitch, row = inputs.frame["frame"].number("bit_pitch"), inputs.frame["frame"].number("height")
    if abs(width - pitch) > 1e-6 or abs(height - row) > 1e-6:
        raise DatasheetError(f"{Path(sources.lef) / f'{name}.lef'}: {name} is {width:g} by {height:g} um, "
                             f"not the frame's {pitch:g} by {row:g} um")
    pair_devices = transistors(Path(sources.cells) / other / f"{other}.cdl", other) + devices
    lines += heading("3. Frame and area", "=")
    lines += paragraph(
        f"The cell is one bit pitch wide and one unithd row tall, {width:.2f} by {height:.2f} um "
        f"({width * height:.2f} um2), so it abuts sky130_fd_sc_hd cells. It contains {count} transistors "
        f"({device_text(devices)}). The whole compressor takes both slices, {pair_area:.2f} um2 and "
        f"{sum(pair_devices.values())} transistors, with the sum slice flipped over the carry slice so that "
        f"they share the VDD rail. The layout was drawn by {backend}, for the reason that the draw step "
        f'recorded: "{reason}".')

    lines += timing_section(inputs, name, ("A", "B", "C"), outputs, DCVS_HISTORY)
    lines += leakage_section(inputs, name)
    lines += balance_section(
        inputs, tuple(slice_["rows"]),
        "with both slices driven together and each output rail loaded by one input rail of a second "
        "compressor (both of its slices) and its wire. Mismatch is the difference of the worst rising and worst "
        "falling delay over their mean, the worse of the true and complement output. Skew is the largest "
        "difference between the true and complement output's delay over the edges that switch them, over the "
        "mean of their worst rising and falling delays.", slice_["rows"])
    lines += dcvs_comparison(inputs)

    lines += source_section(inputs, 8, [
        f"Timing, energy, leakage, capacitance: ``make lib``, {listed(inputs.liberty_files())}.",
        f"Comparison: ``make compare``, {shown(Path(sources.points) / 'CORNER' / 'CELL' / 'result.json')} "
        f"for {' and '.join(corners)} and all four cells.",
        f"Balance and skew: {report_run(inputs.report)}, {listed(report_files(sources.report))}.",
        f"Size: ``make lef``, {listed([Path(sources.lef) / f'{cell}.lef' for cell in (DCVS_SUM, DCVS_CARRY)])}.",
        f"Transistors and widths: {listed([folder / f'{name}.cdl', folder / 'sizes.toml'])}.",
        f"The kit's size and transistors: {listed([sources.kit_lef, sources.kit_cdl])}.",
        f"Layout backend: ``make gds``, {listed([sources.layout_paths])}.",
    ])
    return lines


def pair_delay(result, pin, rails, k):
    """The worse of a differential output's two rails, from pin at point k."""
    return max(result_arc(result, pin, rail, k)["delay"] for rail in rails)


def pair_energy(outputs, pins, k):
    """Energy per transition of a differential cell, each pair of rails counted as one output.

    outputs maps each output to (result, its two rails). An edge's energy is shared among the rails it
    moves, so the two shares of a pair add up to what the edge costs that output.
    """
    shares = [sum(result_arc(result, pin, rail, k)["energy"] for rail in rails)
              for pin in pins for result, rails in outputs.values()]
    return sum(shares) / len(shares)


def dcvs_comparison(inputs):
    """Section 7: the DCVS compressor (both slices) beside the static one and the kit's full adder."""
    sources = inputs.sources
    corners = list(inputs.corners)
    static_pins, static_outputs = ("A", "B", "C"), ("S", "CO")
    kit_inputs = [KIT_PINS[pin] for pin in static_pins]
    kit_outputs = [KIT_PINS[pin] for pin in static_outputs]
    results = {}
    for corner in corners:
        for cell, outputs in ((DCVS_SUM, ("S", "S_N")), (DCVS_CARRY, ("CO", "CO_N"))):
            results[(corner, cell)] = read_result(sources.points, corner, cell, inputs.points, DCVS_INPUTS, ())
            for output in outputs:
                for pin in static_pins:
                    result_arc(results[(corner, cell)], pin, output, 0)
        results[(corner, STATIC_CELL)] = read_result(sources.points, corner, STATIC_CELL, inputs.points,
                                                     static_pins, static_outputs)
        results[(corner, KIT_CELL)] = read_result(sources.points, corner, KIT_CELL, inputs.points, kit_inputs,
                                                  kit_outputs)
    rails = {"S": (DCVS_SUM, ("S", "S_N")), "CO": (DCVS_CARRY, ("CO", "CO_N"))}

    def delay(pin, output, k):
        def figure(corner, kind):
            if kind == "dcvs":
                cell, pair = rails[output]
                return pair_delay(results[(corner, cell)], pin, pair, k)
            if kind == "static":
                return result_arc(results[(corner, STATIC_CELL)], pin, output, k)["delay"]
            return result_arc(results[(corner, KIT_CELL)], KIT_PINS[pin], KIT_PINS[output], k)["delay"]
        return lambda corner, kind: number(figure(corner, kind) * 1e3)

    def energy(k):
        def figure(corner, kind):
            if kind == "dcvs":
                return pair_energy({output: (results[(corner, cell)], pair) for output, (cell, pair) in rails.items()},
                                   static_pins, k)
            if kind == "static":
                return energy_per_transition(results[(corner, STATIC_CELL)], static_pins, static_outputs, k)
            return energy_per_transition(results[(corner, KIT_CELL)], kit_inputs, kit_outputs, k)
        return lambda corner, kind: number(figure(corner, kind) * 1e3)

    def capacitance(corner, kind):
        if kind == "dcvs":
            both = {pin: sum(results[(corner, cell)]["capacitance"][pin] for cell in (DCVS_SUM, DCVS_CARRY))
                    for pin in DCVS_INPUTS}
            pin = greatest_pin(both, DCVS_INPUTS)
            return f"{number(both[pin] * 1e3)} ({pin})"
        cell, pins = (STATIC_CELL, static_pins) if kind == "static" else (KIT_CELL, kit_inputs)
        pin = greatest_pin(results[(corner, cell)]["capacitance"], pins)
        return f"{number(results[(corner, cell)]['capacitance'][pin] * 1e3)} ({pin})"

    def leakage(corner, kind):
        cells = {"dcvs": (DCVS_SUM, DCVS_CARRY), "static": (STATIC_CELL,), "kit": (KIT_CELL,)}[kind]
        return number(sum(spread(results[(corner, cell)]["leakage"])[0] for cell in cells) * 1e3)

    kinds = ("dcvs", "static", "kit")

    def row(label, figure):
        return (label, *(figure(corner, kind) for corner in corners for kind in kinds))

    rows = []
    for pin, output in (("C", "S"), ("A", "CO")):
        for k, (point_name, _, _) in enumerate(inputs.points):
            rows.append(row(f"{pin} to {output} delay, {point_name} (ps)", delay(pin, output, k)))
    for k, (point_name, _, _) in enumerate(inputs.points):
        rows.append(row(f"Energy per transition, {point_name} (fJ)", energy(k)))
    rows.append(row("Greatest input capacitance (fF)", capacitance))
    rows.append(row("Mean leakage (pW)", leakage))

    areas = {STATIC_CELL: lef_size(Path(sources.lef) / f"{STATIC_CELL}.lef", STATIC_CELL),
             KIT_CELL: lef_size(sources.kit_lef, KIT_CELL)}
    pair = sum(w * h for w, h in (lef_size(Path(sources.lef) / f"{cell}.lef", cell) for cell in (DCVS_SUM, DCVS_CARRY)))
    def count(path, cell):
        return sum(transistors(path, cell).values())

    devices = {"dcvs": sum(count(Path(sources.cells) / cell / f"{cell}.cdl", cell) for cell in (DCVS_SUM, DCVS_CARRY)),
               "static": count(Path(sources.cells) / STATIC_CELL / f"{STATIC_CELL}.cdl", STATIC_CELL),
               "kit": count(sources.kit_cdl, KIT_CELL)}
    lines = heading(f"7. Comparison with {STATIC_CELL} and {KIT_CELL}", "=")
    lines += paragraph(
        "The DCVS compressor (both slices), the static compressor and the kit's full adder were measured by the "
        "same characteriser at the datasheet points, each on its own ``signoff extract`` netlist, with the kit's "
        "CIN, SUM and COUT taken as C, S and CO. Delays are the worst over edges and senses, and for the DCVS "
        "compressor the worse of the true and complement output. Energy per transition is the internal energy "
        "of section 4 averaged over the six input-to-output pairs, where the two rails of a DCVS output count as "
        "one output, so that their shares of an edge add up. Capacitance and leakage of the DCVS compressor add "
        "both slices. The DCVS slices are timed over their input history as in section 4, the static compressor "
        "and fa_1 from an operating point. The Liberty comes from a separate run over the whole grid, so it can "
        "differ slightly from these columns.")
    lines += table(("Figure", *(f"{label} {corner}" for corner in corners for label in ("DCVS", "static", "fa_1"))),
                   rows)
    lines += paragraph(
        f"The DCVS compressor takes {pair:.2f} um2 and {devices['dcvs']} transistors, the static compressor "
        f"{areas[STATIC_CELL][0] * areas[STATIC_CELL][1]:.2f} um2 and {devices['static']}, and the kit's cell "
        f"{areas[KIT_CELL][0] * areas[KIT_CELL][1]:.2f} um2 and {devices['kit']}. The kit's PMOS are "
        "pfet_01v8_hvt and ours plain pfet_01v8, so the leakage is not like for like. The pfet_01v8_hvt variants "
        "are not built yet.")
    return lines


def cell_parts(sources, name):
    """(cell folder, transistors by model, their count) from the cell's schematic."""
    folder = Path(sources.cells) / name
    devices = transistors(folder / f"{name}.cdl", name)
    return folder, devices, sum(devices.values())


def cell_items(sources, name):
    """Source bullets of a cell's size, transistors and widths."""
    folder = Path(sources.cells) / name
    return [f"Size: ``make lef``, {listed([Path(sources.lef) / f'{name}.lef'])}.",
            f"Transistors and widths: {listed([folder / f'{name}.cdl', folder / 'sizes.toml'])}."]


def backend_item(sources):
    return f"Layout backend: ``make gds``, {listed([sources.layout_paths])}."


def finite(value, what, where):
    """value as a float, failing on anything that would print blank; energies may be negative."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{where}: {what} is {value!r}, not a number")
    return float(value)


def signed(value):
    """number() for figures that may be negative."""
    return "0" if value == 0 else ("-" if value < 0 else "") + number(abs(value))


def read_widths(folder, described):
    try:
        widths = sizes.read(Path(folder) / "sizes.toml")
    except SizesError as error:
        raise DatasheetError(str(error)) from None
    if set(widths) != set(described):
        raise DatasheetError(f"{Path(folder) / 'sizes.toml'}: groups {', '.join(sorted(widths))}, the page "
                             f"describes {', '.join(described)}")
    return ", ".join(f"{sizes.width_text(checked(widths[group], f'width {group}', Path(folder) / 'sizes.toml'))} um "
                     f"for the {use}" for group, use in described.items())


def slowest_pin(delays):
    """(pin, delay) of the greatest delay in {pin: delay}, the first of equals."""
    if not delays:
        raise DatasheetError("no delay to take the slowest of")
    pin = max(delays, key=lambda name: delays[name])
    return pin, delays[pin]


def arc_worst(library, cell, pins, output, slew_ns, load_pf):
    """(pin, delay in ns) of the slowest of pins to output at one point."""
    return slowest_pin({pin: liberty_arc_delay(library, cell, pin, output, slew_ns, load_pf) for pin in pins})


def liberty_arc_delay(library, cell, pin, output, slew_ns, load_pf):
    """The worse of rise and fall delay over every sense of one arc, in ns."""
    where = f"{library.path}: {cell.name}"
    try:
        output_pin = cell.pin(output)
    except LibertyError as error:
        raise DatasheetError(str(error)) from None
    timings = [timing for timing in output_pin.timing if timing.related_pin == pin]
    if not timings:
        raise DatasheetError(f"{where} has no timing arc from {pin} to {output}")
    time_ns = units(library)[0]
    values = [at_point(table_of(timing, name), library, slew_ns, load_pf) * time_ns
              for timing in timings for name in ("cell_rise", "cell_fall")]
    return checked(max(values), f"delay from {pin} to {output}", where)


def liberty_energy(library, cell, pin, output, slew_ns, load_pf):
    """Mean of the rising and falling output's internal energy of one arc, in pJ, of either sign."""
    where = f"{library.path}: {cell.name}"
    try:
        output_pin = cell.pin(output)
    except LibertyError as error:
        raise DatasheetError(str(error)) from None
    powers = [power for power in output_pin.power if power.related_pin == pin]
    if len(powers) != 1:
        raise DatasheetError(f"{where} has {len(powers)} internal_power groups of {output} related to {pin}, not one")
    values = [at_point(table_of(powers[0], name), library, slew_ns, load_pf) for name in ("rise_power", "fall_power")]
    return finite(sum(values) / 2, f"internal energy from {pin} to {output}", where)


def frame_text(inputs, sources, name, pitches):
    """Size and backend sentence of a cell that is pitches bit pitches wide."""
    width, height = lef_size(Path(sources.lef) / f"{name}.lef", name)
    pitch, row = inputs.frame["frame"].number("bit_pitch"), inputs.frame["frame"].number("height")
    if abs(width - pitches * pitch) > 1e-6 or abs(height - row) > 1e-6:
        raise DatasheetError(f"{Path(sources.lef) / f'{name}.lef'}: {name} is {width:g} by {height:g} um, "
                             f"not {pitches} bit pitches by one row ({pitches * pitch:g} by {row:g} um)")
    backend, reason = layout_backend(sources.layout_paths, name)
    return width, height, backend, reason


def mux_page(inputs, name):
    sources = inputs.sources
    corners = list(inputs.corners)
    cells = inputs.cells(name)
    folder, devices, count = cell_parts(sources, name)
    lines = heading(name, "=", over=True)

    lines += heading("1. Design", "=")
    lines += paragraph(
        f"{name} is the one-hot 6:1 transmission-gate select of {BOOTH_SECTION}. Exactly one of SEL0 to SEL5 "
        "is high, and it passes 0, Y, YP, YP_N, Y_N or 1 onto PP, where Y is multiplicand bit j and YP bit j-1, "
        "each on both rails. Only the selects cross a row, so each mux inverts them for the PMOS of its gates. "
        "From a select edge to PP the path is two gate stages, the select inverter and the gate. Every device "
        f"has one finger of L = 0.15 um. The widths are {read_widths(folder, MUX_GROUPS)}.")

    lines += heading("2. Pins", "=")
    lines += paragraph(
        "The cell has the pins below. Capacitance is the tt Liberty's mean of the rising and falling input. "
        "Exactly one select must be high and each pair of data rails complementary. A select edge is always "
        "one select rising as another falls. A data pin's capacitance is taken with its gate on and the least "
        "load of the grid on PP, so a data rail also carries PP's load through every open gate, which the "
        "Liberty does not hold (finding DR-19).")
    lines += table(("Pin", "Direction", "Function or use", "Capacitance (fF)"), pin_rows(inputs, name, MUX_PINS))

    width, height, backend, reason = frame_text(inputs, sources, name, 2)
    lines += heading("3. Frame and area", "=")
    lines += paragraph(
        f"The cell is two bit pitches wide and one unithd row tall, {width:.2f} by {height:.2f} um "
        f"({width * height:.2f} um2), because its 24 devices need six diffusion strips per band (finding "
        "DR-17). A partial-product row therefore takes two rows of muxes, even and odd bits, with a tap after "
        "every mux. The selects run on met1 and met3 across the whole cell, so abutted muxes share them, and "
        "two muxes of different select groups must never abut. The data pins and PP are met2 shapes inside "
        f"the cell. It contains {count} transistors ({device_text(devices)}). The layout was drawn by {backend}, "
        f'for the reason that the draw step recorded: "{reason}".')

    lines += heading("4. Timing and energy", "=")
    lines += paragraph(
        f"The figures below are read from the Liberty at two of its grid points: {points_text(inputs.points)}. "
        "Delay is the worse of the rising and falling PP over both senses of an arc, and energy the mean "
        "internal energy of the rising and falling PP. Energy counts the supply only. Where a gate joins PP "
        "to a data rail, that rail's driver charges PP and the supply's share can be negative (finding DR-20). "
        "Delays are in ps and energies in fJ.")
    rows = []
    for pin in (*SELECTS, "Y", "YP"):
        for point_name, slew, load in inputs.points:
            row = [f"{pin} to PP", point_name]
            for corner in corners:
                library, cell = inputs.libraries[corner], cells[corner]
                row += [number(liberty_arc_delay(library, cell, pin, "PP", slew, load) * 1e3),
                        signed(liberty_energy(library, cell, pin, "PP", slew, load) * 1e3)]
            rows.append(row)
    lines += table(["Arc", "Point"] + [f"{corner} {figure}" for corner in corners for figure in ("delay", "energy")],
                   rows)

    lines += leakage_section(inputs, name)
    lines += balance_section(
        inputs, ("booth_mux6_pp_mismatch",),
        "with the selects and data rails ideal 60 ps ramps (20 % to 80 %) and PP into input A of a compressor "
        "with 0.21 fF of met2. Mismatch is the difference of the worst rising and worst falling delay over their "
        "mean.",
        walk="every ordered pair of selects and two data edges under each data select",
        passes_only={"booth_mux6_pp_mismatch": "with ideal rails"},
        note="With each data rail driven by a sky130_fd_sc_hd__inv_1, as in the routed block, the PP mismatch "
             "misses the 10 % target at tt and ss, because PP rises through the driver's PMOS and falls through "
             "its NMOS.")
    lines += mux_comparison(inputs, name)

    lines += source_section(inputs, 8, [
        f"Timing, energy, leakage, capacitance: ``make lib``, {listed(inputs.liberty_files())}.",
        f"Comparison: ``make compare``, {shown(Path(sources.points) / 'CORNER' / 'CELL' / 'result.json')} "
        f"for {' and '.join(corners)} and all three circuits, and ``benches/mux2_1_tree.sp``.",
        f"Balance: {report_run(inputs.report)}, {listed(report_files(sources.report))}.",
        *cell_items(sources, name),
        f"The kit's size and transistors: {listed([sources.kit_lef, sources.kit_cdl])}.",
        backend_item(sources),
    ])
    return lines


def mux_comparison(inputs, name):
    """Section 7: the mux beside mux2_1 and the two-level mux2_1 tree."""
    sources = inputs.sources
    corners = list(inputs.corners)
    data = {name: ("Y", "YP"), MUX2_CELL: ("A0", "A1"), MUX2_TREE: ("Y", "YP")}
    selects = {name: SELECTS, MUX2_CELL: ("S",), MUX2_TREE: ("TWO", "NEG")}
    outputs = {name: "PP", MUX2_CELL: "X", MUX2_TREE: "PP"}
    pins = {name: (*SELECTS, "Y", "Y_N", "YP", "YP_N"), MUX2_CELL: ("A0", "A1", "S"),
            MUX2_TREE: ("Y", "Y_N", "YP", "YP_N", "TWO", "NEG")}
    kinds = (name, MUX2_CELL, MUX2_TREE)
    results = {}
    for corner in corners:
        for kind in kinds:
            results[(corner, kind)] = read_result(sources.points, corner, kind, inputs.points,
                                                  pins[kind], ())

    def slowest(corner, kind, group, k):
        return max(result_arc(results[(corner, kind)], pin, outputs[kind], k)["delay"] for pin in group[kind])

    def row(label, figure):
        return (label, *(figure(corner, kind) for corner in corners for kind in kinds))

    rows = []
    for k, (point_name, _, _) in enumerate(inputs.points):
        rows.append(row(f"Data to output delay, {point_name} (ps)",
                        lambda corner, kind, k=k: number(slowest(corner, kind, data, k) * 1e3)))
    for k, (point_name, _, _) in enumerate(inputs.points):
        rows.append(row(f"Select to output delay, {point_name} (ps)",
                        lambda corner, kind, k=k: number(slowest(corner, kind, selects, k) * 1e3)))

    def capacitance(corner, kind):
        pin = greatest_pin(results[(corner, kind)]["capacitance"], pins[kind])
        return f"{number(results[(corner, kind)]['capacitance'][pin] * 1e3)} ({pin})"

    rows.append(row("Greatest input capacitance (fF)", capacitance))
    rows.append(row("Mean leakage (pW)", lambda corner, kind: number(spread(results[(corner, kind)]["leakage"])[0] * 1e3)))

    kit_width, kit_height = lef_size(sources.kit_lef, MUX2_CELL)
    kit_devices = sum(transistors(sources.kit_cdl, MUX2_CELL).values())
    width, height = lef_size(Path(sources.lef) / f"{name}.lef", name)
    devices = sum(transistors(Path(sources.cells) / name / f"{name}.cdl", name).values())
    lines = heading(f"7. Comparison with {MUX2_CELL} and a two-level mux2_1 tree", "=")
    lines += paragraph(
        f"The mux, the kit's {MUX2_CELL} and a tree of three mux2_1 in two levels "
        "(``benches/mux2_1_tree.sp``: TWO picks Y or YP on both rails, NEG the true or the complement result) "
        "were measured by the same characteriser at the datasheet points, each on its own ``signoff extract`` "
        "netlist. The tree selects +-Y and +-YP as the conventional scheme does, and the +0 and -0 rows would "
        "need one gate more, which is not counted. Delays are the worst over the data inputs or over the select "
        "inputs, edges and senses. The mux's select edges move two selects at once. Every input is an ideal "
        "ramp, so the mux's data delay leaves out its driver, which also carries PP's load through the open "
        "gate (finding DR-19), where mux2_1 drives its output from its own stage. Energy is not compared, "
        "because the mux's data path draws its energy from the data rails, which the supply figure of section 4 "
        "does not hold.")
    lines += table(("Figure", *(f"{label} {corner}" for corner in corners for label in ("mux6", "mux2_1", "tree"))),
                   rows)
    lines += paragraph(
        f"The mux takes {width * height:.2f} um2 and {devices} transistors, mux2_1 "
        f"{kit_width * kit_height:.2f} um2 and {kit_devices}, and the tree three times that, "
        f"{3 * kit_width * kit_height:.2f} um2 and {3 * kit_devices}. The kit's PMOS are pfet_01v8_hvt and ours "
        "plain pfet_01v8, so the leakage is not like for like.")
    return lines


def encoder_page(inputs, name):
    sources = inputs.sources
    corners = list(inputs.corners)
    cells = inputs.cells(name)
    folder, devices, count = cell_parts(sources, name)
    lines = heading(name, "=", over=True)

    lines += heading("1. Design", "=")
    lines += paragraph(
        f"{name} is the encoder of {BOOTH_SECTION}. It reads the multiplier triplet M2 M1 M0 and the "
        "multiplicand sign Y15 and drives the one-hot selects SEL0 to SEL5 (+0, +M, +2M, -2M, -M, -0), NEG (the "
        "S column) and E (the E column). M1 and M0 are predecoded once into Q (00), P_N (not 11) and X_N "
        "(M1 = M0), and each select is a NOR2 of one of them with M2 or M2_N. E is the inverted sign of the "
        "selected 17-bit row, P_N & Y15 when M2 is high and Q | !Y15 when it is low. The cell has 16 gates: "
        "four inverters, eight NOR2, three NAND2 and one AOI22. Every device has one finger of L = 0.15 um. "
        f"The widths are {read_widths(folder, ENCODER_GROUPS)}.")

    lines += heading("2. Pins", "=")
    lines += paragraph("The cell has the pins below. Capacitance is the tt Liberty's mean of the rising and "
                       "falling input.")
    lines += table(("Pin", "Direction", "Function or use", "Capacitance (fF)"), pin_rows(inputs, name, ENCODER_PINS))

    width, height, backend, reason = frame_text(inputs, sources, name, 3)
    lines += heading("3. Frame and area", "=")
    lines += paragraph(
        f"The cell is three bit pitches wide and one unithd row tall, {width:.2f} by {height:.2f} um "
        f"({width * height:.2f} um2), because its PMOS network needs six diffusion strips (finding DR-18). One "
        f"encoder starts each partial-product row. It contains {count} transistors ({device_text(devices)}), "
        f"{width * height / count:.2f} um2 each. The layout was drawn by {backend}, for the reason that the "
        f'draw step recorded: "{reason}".')

    lines += heading("4. Timing and energy", "=")
    lines += paragraph(
        f"The figures below are read from the Liberty at two of its grid points: {points_text(inputs.points)}. "
        "For each output the slowest input is given, with the worse of the rising and falling output over both "
        "senses. A select line of a whole partial-product row is longer than the Liberty's 30 fF, so the flow "
        "buffers it (finding DR-21). Delays are in ps.")
    rows = []
    for output, pins in ENCODER_OUTPUTS.items():
        for point_name, slew, load in inputs.points:
            row = [output, point_name]
            for corner in corners:
                pin, delay = arc_worst(inputs.libraries[corner], cells[corner], pins, output, slew, load)
                row += [pin, number(delay * 1e3)]
            rows.append(row)
    lines += table(["Output", "Point"] + [f"{corner} {figure}" for corner in corners for figure in ("from", "delay")],
                   rows)

    lines += leakage_section(inputs, name)
    lines += source_section(inputs, 6, [
        f"Timing, leakage, capacitance: ``make lib``, {listed(inputs.liberty_files())}.",
        *cell_items(sources, name),
        backend_item(sources),
    ])
    return lines


def tap_page(inputs, name):
    sources = inputs.sources
    corners = list(inputs.corners)

    # the cell must be in every corner's Liberty, though the page quotes no table of it
    inputs.cells(name)
    taps = inputs.frame["taps"]
    pitch = inputs.frame["frame"].number("bit_pitch")
    distance, every = taps.number("max_distance"), int(taps.number("column_every"))
    lines = heading(name, "=", over=True)

    lines += heading("1. Design", "=")
    lines += paragraph(
        f"{name} ties the nwell to VDD and the substrate to VSS. The udslice slices are tapless like the kit's "
        "hd cells, so a tap closes both ends of every row of slices, and a wide array adds a tap column at the "
        f"same x in every row. The kit's latch-up rule (LU.2, LU.3) needs every diffusion within "
        f"{distance:g} um of a tap. A tap column after every {'second' if every == 2 else f'{every}th'} bit "
        f"column meets it, because the farthest diffusion is then {pitch * every / 2:.2f} um away. The cell "
        "keeps met1 between the rails, met2 and met3 free, so the wires between slices pass over it, and it "
        "carries the kit's full hvtp extent, so it abuts the kit's cells.")

    lines += heading("2. Pins", "=")
    lines += paragraph("The cell has the pins below. Its bodies are tied inside it, so they are not pins.")
    lines += table(("Pin", "Direction", "Function or use", "Capacitance (fF)"), pin_rows(inputs, name, TAP_PINS))

    width, height = lef_size(Path(sources.lef) / f"{name}.lef", name)
    site = inputs.frame["frame"].number("site_width")
    sites = width / site
    backend, reason = layout_backend(sources.layout_paths, name)
    lines += heading("3. Size and layout", "=")
    lines += paragraph(
        f"The cell is {sites:.0f} unithd sites wide and one row tall, {width:.2f} by {height:.2f} um "
        f"({width * height:.2f} um2). The layout was drawn by {backend}, for the reason that the draw step "
        f'recorded: "{reason}".')

    rows_wanted = ("tap_well_drop",)
    drop = spec_figures(sources.report, inputs.report, inputs.config_rows, rows_wanted, corners)["tap_well_drop"]
    bench = drop["figure"].split(".")[0]
    lines += heading("4. Well tie bench", "=")
    lines += paragraph(
        f"The bench ``benches/{bench}.sp`` places a compressor midway between two tap columns and draws current "
        "out of its nwell. Magic extracts the tap's ntap as a wire with no well node, so the bench models the "
        "well path from the kit's nwell sheet resistance, and a tie missing from the layout would not change "
        "the figure. The row below is that of the specification.")
    lines += table(("Figure", *corners, "Limit", "Status"),
                   [(f"{drop['about'].split(',')[0]} ({drop['unit']})", *(number(drop[corner]) for corner in corners),
                     drop["limit"], drop["status"])])

    lines += source_section(inputs, 5, [
        f"Pins: ``make lib``, {listed(inputs.liberty_files())}.",
        f"Well tie bench: {report_run(inputs.report)}, {listed(report_files(sources.report))}.",
        f"Size: ``make lef``, {listed([Path(sources.lef) / f'{name}.lef'])}.",
        f"Layout backend: ``make gds``, {listed([sources.layout_paths])}.",
    ])
    return lines


# ----------------------------------------------------------------------------
# Flip-flop
# ----------------------------------------------------------------------------

FLOP_CELL, KIT_FLOP = "udslice_wpff_x1", "sky130_fd_sc_hd__dfxtp_1"
FLOP_SECTION = ('"A 110 GOPS/W 16-bit Multiplier and Reconfigurable PLA Loop in 90-nm CMOS" '
                "(IEEE JSSC, 2006), Section V and Fig. 12")
FLOP_PINS = {
    "D":   ("input", "data, captured on the rising edge of CLK"),
    "CLK": ("input", "clock, rising edge"),
    "Q":   ("output", "stored bit"),
    "Q_N": ("output", "complement of Q"),
    **SUPPLY_PINS,
}
FLOP_GROUPS = {"wcn": "clock inverter NMOS", "wcp": "clock inverter PMOS", "wdn": "data inverter NMOS",
               "wdp": "data inverter PMOS", "wmw": "master stacks", "wmn": "master keeper NMOS",
               "wmp": "master keeper PMOS", "wsw": "slave stacks", "wsn": "slave keeper NMOS",
               "wsp": "slave keeper PMOS", "won": "output NMOS", "wop": "output PMOS"}
FLOP_OUTPUTS = ("Q", "Q_N")
ACTIVITIES = (0.0, 0.1, 0.5)

# shares of one energy entry may each be rounded to 1e-3 fJ
ENERGY_TOLERANCE_FJ = 0.01
# the margin file rounds each voltage to 0.1 mV
MARGIN_TOLERANCE_V = 1e-3


def flop_cells(inputs, name):
    """The cell of each corner's Liberty, checked to be a flop clocked on CLK."""
    cells = inputs.cells(name)
    for corner, cell in cells.items():
        if len(cell.ff) != 1 or cell.ff[0].clocked_on != "CLK" or cell.ff[0].next_state != "D":
            raise DatasheetError(f"{inputs.libraries[corner].path}: {name} has no ff group clocked on CLK "
                                 "with next_state D")
    return cells


def flop_arc(library, cell, clock, output, slew_ns, load_pf):
    """Delay and output slew in ns of the rising_edge arc, each the worse of rise and fall."""
    where = f"{library.path}: {cell.name}"
    try:
        output_pin = cell.pin(output)
    except LibertyError as error:
        raise DatasheetError(str(error)) from None
    timings = [timing for timing in output_pin.timing if timing.related_pin == clock and timing.type == "rising_edge"]
    if not timings:
        raise DatasheetError(f"{where} has no rising_edge arc from {clock} to {output}")
    time_ns = units(library)[0]
    figures = {}
    for key, names in (("delay", ("cell_rise", "cell_fall")), ("slew", ("rise_transition", "fall_transition"))):
        values = [at_point(table_of(timing, table_name), library, slew_ns, load_pf) * time_ns
                  for timing in timings for table_name in names]
        figures[key] = checked(max(values), f"{key} from {clock} to {output}", where)
    return figures


def constraint(library, cell, pin, clock, kind, slew_ns):
    """{"rise", "fall"} in ns of a setup_rising, hold_rising or min_pulse_width group, with the clock and
    the constrained pin at one slew. Setup and hold may be negative."""
    where = f"{library.path}: {cell.name}"
    try:
        owner = cell.pin(pin)
    except LibertyError as error:
        raise DatasheetError(str(error)) from None
    timings = [timing for timing in owner.timing if timing.related_pin == clock and timing.type == kind]
    if len(timings) != 1:
        raise DatasheetError(f"{where} has {len(timings)} {kind} groups on {pin} related to {clock}, not one")
    time_ns = units(library)[0]
    test = checked if kind == "min_pulse_width" else finite
    found = {}
    for edge in ("rise", "fall"):
        table = table_of(timings[0], f"{edge}_constraint")
        try:
            value = liberty.lookup(table, slew_ns / time_ns, None, constrained=slew_ns / time_ns)
        except LibertyError as error:
            raise DatasheetError(str(error)) from None
        found[edge] = test(value * time_ns, f"{kind} {edge}_constraint of {pin}", where)
    return found


def read_flop_result(folder, corner, cell, points, outputs):
    """A flop's result.json of the points run, with its setup and hold at each point."""
    result = read_result(folder, corner, cell, points, ("CLK", "D"), ())
    path = result["path"]
    raw = read_json(path, "the characterisation result")
    try:
        if raw["clock"] != "CLK" or raw["data"] != "D":
            raise DatasheetError(f"{path}: clocked on {raw['clock']} with data {raw['data']}, not CLK and D")
        for k, (name, slew, _) in enumerate(points):
            stated = raw["constraint_slews_ns"][k]
            if abs(stated - slew) > POINT_TOLERANCE * slew:
                raise DatasheetError(f"{path}: constraint point {k} is at slew {stated} ns, where the {name} "
                                     f"point is {slew} ns")
        result["constraints"] = {
            key: [finite(raw["constraints"][key][k][0], f"{key} at point {k}", path) for k in range(len(points))]
            for key in ("setup_rise", "setup_fall", "hold_rise", "hold_fall")}
    except (KeyError, IndexError, TypeError, AttributeError) as error:
        raise DatasheetError(f"{path}: garbled, {type(error).__name__} {error}") from None

    for output in outputs:
        edges = {arc["edge"] for arc in result["arcs"] if arc["pin"] == "CLK" and arc["output"] == output}
        if edges != {"rise", "fall"}:
            raise DatasheetError(f"{path}: no rising and falling arc from CLK to {output}")
    return result


def read_margin(path, name):
    """{"floor", "netlist", "corners": {corner: {"vdd", "temp", "writes": {node: figures}}}} of make margin."""
    path = Path(path)
    data = read_json(path, "the write margin")
    try:
        if data["cell"] != name:
            raise DatasheetError(f"{path}: holds the margin of {data['cell']}, not of {name}")
        if not isinstance(data["netlist"], str) or not data["netlist"].strip():
            raise DatasheetError(f"{path}: names no netlist")
        found = {"floor": checked(data["floor"], "floor", path), "netlist": data["netlist"], "corners": {}}
        for entry in data["corners"]:
            corner = entry["corner"]
            writes = {}
            for write in entry["writes"]:
                node = write["node"]
                what = f"write of {node} at {corner}"
                figures = {"written": finite(write["written"], f"written level, {what}", path),
                           "trip": checked(write["trip"], f"trip, {what}", path),
                           "margin": finite(write["margin"], f"margin, {what}", path)}
                if abs(figures["margin"] - (figures["trip"] - figures["written"])) > MARGIN_TOLERANCE_V:
                    raise DatasheetError(f"{path}: margin of the {what} is {figures['margin']} V, not its trip "
                                         f"less its written level")
                writes[node] = figures
            found["corners"][corner] = {"vdd": checked(entry["vdd"], f"supply at {corner}", path),
                                        "temp": finite(entry["temp"], f"temperature at {corner}", path),
                                        "writes": writes}
    except (KeyError, TypeError, AttributeError) as error:
        raise DatasheetError(f"{path}: garbled, {type(error).__name__} {error}") from None

    nodes = [write.node for write in WRITES]
    for corner in (MARGIN_CORNER, SKEWED):
        if corner not in found["corners"]:
            raise DatasheetError(f"{path}: no writes at {corner}")
        if sorted(found["corners"][corner]["writes"]) != sorted(nodes):
            raise DatasheetError(f"{path}: writes of {', '.join(found['corners'][corner]['writes']) or 'no node'} "
                                 f"at {corner}, not of {', '.join(nodes)}")
    return found


def read_energy(path, cells, corners):
    """({(cell, corner, activity): fJ per cycle}, bench settings) of the energy bench."""
    path = Path(path)
    data = read_json(path, "the flip-flop energy")
    found = {}
    try:
        if data["unit"] != "fJ per cycle":
            raise DatasheetError(f"{path}: energy in {data['unit']!r}, not fJ per cycle")
        for cell in cells:
            for corner in corners:
                for activity in ACTIVITIES:
                    what = f"energy of {cell} at {corner}, activity {activity:g}"
                    entry = data["flops"][cell][corner][f"{activity:g}"]
                    total = checked(entry["total"], what, path)
                    shares = sum(finite(entry[share], f"{share} share, {what}", path)
                                 for share in ("clock", "data", "supply"))
                    if abs(shares - total) > ENERGY_TOLERANCE_FJ:
                        raise DatasheetError(f"{path}: {what} is {total} fJ, but its shares add up to {shares:.3f}")
                    found[(cell, corner, activity)] = total
        setup = {"cycles": checked(data["cycles"], "cycles", path),
                 "period_ns": checked(data["period_ns"], "period", path), "load": data["load"]}
        if not isinstance(setup["load"], str) or not setup["load"].strip():
            raise DatasheetError(f"{path}: names no load")
    except (KeyError, TypeError, AttributeError) as error:
        raise DatasheetError(f"{path}: garbled, {type(error).__name__} {error}") from None
    return found, setup


def reduction(ours, kit):
    """How much less ours draws than the kit's, in % of the kit's."""
    return (kit - ours) / kit * 100


def break_even(activities, ours, kit):
    """The activity at which both draw the same, by straight interpolation between the first two measured
    activities where the difference changes sign, or None."""
    differences = [mine - theirs for mine, theirs in zip(ours, kit)]
    for k in range(len(activities) - 1):
        low, high = differences[k], differences[k + 1]
        if low == 0:
            return activities[k]
        if low * high < 0:
            return activities[k] + (activities[k + 1] - activities[k]) * low / (low - high)
    return activities[-1] if differences[-1] == 0 else None


def percent(value):
    """A signed percentage to one decimal."""
    return f"{value:.1f}"


def flop_page(inputs, name):
    sources = inputs.sources
    corners = list(inputs.corners)
    cells = flop_cells(inputs, name)
    folder, devices, count = cell_parts(sources, name)
    try:
        widths = sizes.read(folder / "sizes.toml")
    except SizesError as error:
        raise DatasheetError(str(error)) from None
    lines = heading(name, "=", over=True)

    # design
    stack = sizes.width_text(checked(widths.get("wsw"), "width wsw", folder / "sizes.toml"))
    keeper = sizes.width_text(checked(widths.get("wsp"), "width wsp", folder / "sizes.toml"))
    lines += heading("1. Design", "=")
    lines += paragraph(
        f"{name} is the rising-edge write-port master-slave flip-flop of {FLOP_SECTION}. Master and slave are "
        "each a pair of cross-coupled inverters, written from both sides by a stack of two NMOS, as the write "
        "port of a register file is. The clock device of each stack sits next to the storage node and the data "
        "device on VSS. The master's stacks take D and D_N from a local inverter and are clocked by CLK_N from "
        "a second local inverter, so M follows D while CLK is low. The slave's stacks take M and M_N and are "
        "clocked by CLK, so S follows M while CLK is high. Output inverters on S_N and S drive Q and Q_N, so "
        "the outputs' load never sits on a storage node (finding DR-13). "
        "No storage loop is opened by the clock, so the clock drives six gates only: the local inverter and "
        "the four NMOS of the stacks.")
    lines += paragraph(
        "A write is a fight. The stack pulls one storage node down while that node's keeper PMOS, still driven "
        "by the other node at its old level, holds it up. The write takes hold once the node falls below the "
        "trip of the inverter that reads it, which then flips the other node and releases the keeper. The "
        f"stack must therefore win against the keeper by a margin (section 5). The slave's stacks are {stack} "
        f"um against a keeper PMOS of {keeper} um. A wider keeper evens the rise and fall of Q but eats the "
        "margin. Every device has one finger of L = 0.15 um. The widths are "
        f"{read_widths(folder, FLOP_GROUPS)}.")

    # pins
    lines += heading("2. Pins", "=")
    lines += paragraph("The cell has the pins below. Capacitance is the tt Liberty's mean of the rising and "
                       "falling input.")
    lines += table(("Pin", "Direction", "Function or use", "Capacitance (fF)"), pin_rows(inputs, name, FLOP_PINS))

    # frame
    width, height, backend, reason = frame_text(inputs, sources, name, 2)
    nmos = devices.get("nfet_01v8", 0)
    lines += heading("3. Frame and area", "=")
    lines += paragraph(
        f"The cell is two bit pitches wide and one unithd row tall, {width:.2f} by {height:.2f} um "
        f"({width * height:.2f} um2), because its {nmos} NMOS gates need as many poly pads in the frame's one "
        "contact row (finding DR-35). Six diffusion strips run left to right: the clock and data inverters, "
        "the master stacks (NMOS only), the master keepers, the slave stacks (NMOS only), the slave keepers "
        "and the output inverters. A register row therefore takes two rows of flops, odd and even bits, with "
        "a tap after every flop. CLK and D are met2 pins, and Q and Q_N li1 bars on met2 tracks. The cell "
        f"contains {count} transistors ({device_text(devices)}). The layout was drawn by {backend}, for the "
        f'reason that the draw step recorded: "{reason}".')

    # timing
    try:
        sequential = inputs.settings["sequential"]
        constraint_load = checked(sequential["load_pf"], "constraint load", characterise.SETTINGS)
        push_out = checked(sequential["push_out"], "push_out", characterise.SETTINGS)
    except (KeyError, TypeError):
        raise DatasheetError(f"{characterise.SETTINGS}: no [sequential] load_pf and push_out") from None
    lines += heading("4. Timing", "=")
    lines += paragraph(
        f"The figures below are read from the Liberty at two of its grid points: {points_text(inputs.points)}. "
        "Delay and output slew are the worse of the rising and falling output. Delays and slews are in ps.")
    rows = []
    for output in FLOP_OUTPUTS:
        for point_name, slew, load in inputs.points:
            row = [f"CLK to {output}", point_name]
            for corner in corners:
                figures = flop_arc(inputs.libraries[corner], cells[corner], "CLK", output, slew, load)
                row += [number(figures["delay"] * 1e3), number(figures["slew"] * 1e3)]
            rows.append(row)
    lines += table(["Arc", "Point"] + [f"{corner} {figure}" for corner in corners for figure in ("delay", "slew")],
                   rows)

    lines += paragraph(
        "Setup, hold and minimum pulse width are read at the same points' input slew, which both CLK and D "
        f"take, with each output at {constraint_load * 1e3:g} fF. Setup and hold are the bounds at which the "
        f"flop still captures with every output's delay from CLK at most {push_out:.0%} over its delay with "
        "the data long settled. A negative hold lets D change before the clock edge. Figures are in ps.")
    rows = []
    groups = (("Setup, D rising", "D", "setup_rising", "rise"), ("Setup, D falling", "D", "setup_rising", "fall"),
              ("Hold, D rising", "D", "hold_rising", "rise"), ("Hold, D falling", "D", "hold_rising", "fall"),
              ("Pulse width, CLK high", "CLK", "min_pulse_width", "rise"),
              ("Pulse width, CLK low", "CLK", "min_pulse_width", "fall"))
    for label, pin, kind, edge in groups:
        for point_name, slew, _ in inputs.points:
            row = [label, point_name]
            for corner in corners:
                value = constraint(inputs.libraries[corner], cells[corner], pin, "CLK", kind, slew)[edge]
                row.append(signed(value * 1e3))
            rows.append(row)
    lines += table(["Constraint", "Point", *corners], rows)

    # write margin
    margin = read_margin(sources.margin, name)
    slow, skewed = (margin["corners"][corner] for corner in (MARGIN_CORNER, SKEWED))
    lines += heading("5. Write margin", "=")
    lines += paragraph(
        f"``make margin`` holds each storage node written against its keeper at DC, with the other node at its "
        "old level and the latch's clock device on, and sweeps the input of the inverter that reads it for "
        "its trip. The margin is the trip less the written level and must be at least "
        f"{margin['floor']:.2f} V. It is taken at {MARGIN_CORNER} ({slow['vdd']:.2f} V, {slow['temp']:g} C) "
        f"and in the kit's {SKEWED} section at {skewed['vdd']:.2f} V and {skewed['temp']:g} C, whose NMOS is "
        "slower and PMOS faster than at tt, so the stack is weakest against its keeper there (finding DR-36). "
        "The writes below are of the netlist named in section 9. Levels are in V.")
    rows = []
    for corner in (MARGIN_CORNER, SKEWED):
        for write in WRITES:
            figures = margin["corners"][corner]["writes"][write.node]
            rows.append((write.node, corner, f"{figures['written']:.3f}", f"{figures['trip']:.3f}",
                         f"{figures['margin']:.3f}", "pass" if figures["margin"] >= margin["floor"] else "fail"))
    lines += table(("Node", "Corner", "Written", "Trip", "Margin", "Status"), rows)

    lines += leakage_section(inputs, name, 6)
    lines += balance_section(
        inputs, ("wpff_q_mismatch", "wpff_q_skew"),
        "with each output loaded by input A of a static compressor and one slice height of met2. Mismatch is "
        "the difference of the rising and falling delay from CLK over their mean, the worse of Q and Q_N. Skew "
        "is the larger difference between Q and Q_N over the two captures, over the mean of the four delays.",
        {"wpff_q_mismatch": "CLK to Q rise/fall mismatch, worse of Q and Q_N",
         "wpff_q_skew": "skew between Q and Q_N"},
        walk="a capture of each level", number_of=7)
    lines += flop_comparison(inputs, name)

    lines += source_section(inputs, 9, [
        f"Timing, constraints, leakage, capacitance: ``make lib``, {listed(inputs.liberty_files())}.",
        f"Write margin: ``make margin``, {listed([sources.margin])}, of {shown(margin['netlist'])}.",
        f"Comparison: ``make compare``, {shown(Path(sources.points) / 'CORNER' / 'CELL' / 'result.json')} "
        f"for {' and '.join(corners)} and both flops.",
        f"Energy per cycle: ``make wpff_energy`` (``benches/wpff_energy.py``), {listed([sources.energy])}.",
        f"Balance: {report_run(inputs.report)}, {listed(report_files(sources.report))}.",
        *cell_items(sources, name),
        f"The kit's size and transistors: {listed([sources.kit_lef, sources.kit_cdl])}.",
        backend_item(sources),
    ])
    return lines


def flop_comparison(inputs, name):
    """Section 8: the flop beside dfxtp_1, and their energy per cycle against data activity."""
    sources = inputs.sources
    corners = list(inputs.corners)
    kinds = (name, KIT_FLOP)
    results = {}
    for corner in corners:
        results[(corner, name)] = read_flop_result(sources.points, corner, name, inputs.points, FLOP_OUTPUTS)
        results[(corner, KIT_FLOP)] = read_flop_result(sources.points, corner, KIT_FLOP, inputs.points, ("Q",))

    def row(label, figure):
        return (label, *(figure(results[(corner, kind)]) for corner in corners for kind in kinds))

    def delay(k):
        return lambda result: number(result_arc(result, "CLK", "Q", k)["delay"] * 1e3)

    def worse(kind, k):
        return lambda result: signed(max(result["constraints"][f"{kind}_{edge}"][k] for edge in ("rise", "fall"))
                                     * 1e3)

    rows = []
    for k, (point_name, _, _) in enumerate(inputs.points):
        rows.append(row(f"CLK to Q delay, {point_name} (ps)", delay(k)))
    for kind in ("setup", "hold"):
        for k, (point_name, _, _) in enumerate(inputs.points):
            rows.append(row(f"{kind.capitalize()}, worse D edge, {point_name} (ps)", worse(kind, k)))
    rows.append(row("CLK capacitance (fF)", lambda result: number(result["capacitance"]["CLK"] * 1e3)))
    rows.append(row("Mean leakage (pW)", lambda result: number(spread(result["leakage"])[0] * 1e3)))

    width, height = lef_size(Path(sources.lef) / f"{name}.lef", name)
    kit_width, kit_height = lef_size(sources.kit_lef, KIT_FLOP)
    devices = sum(transistors(Path(sources.cells) / name / f"{name}.cdl", name).values())
    kit_devices = transistors(sources.kit_cdl, KIT_FLOP)
    lines = heading(f"8. Comparison with {KIT_FLOP}", "=")
    lines += paragraph(
        f"{KIT_FLOP} is the kit's transmission-gate master-slave flip-flop. Both flops were measured by the "
        "same characteriser at the datasheet points, each on its own ``signoff extract`` netlist, with only Q "
        "compared, because the kit's flop has no Q_N. Delays are the worse of the rising and falling Q, and "
        "setup and hold the worse of the two D edges. The Liberty comes from a separate run over the whole "
        "grid, so it can differ slightly from the udslice columns.")
    lines += table(("Figure", *(f"{label} {corner}" for corner in corners for label in ("udslice", "dfxtp_1"))),
                   rows)
    lines += paragraph(
        f"The flop takes {width * height:.2f} um2 and {devices} transistors, and the kit's "
        f"{kit_width * kit_height:.2f} um2 and {sum(kit_devices.values())} ({device_text(kit_devices)}), so "
        f"ours is {width * height / (kit_width * kit_height):.2f} times as large. The kit's PMOS are "
        "pfet_01v8_hvt and ours plain pfet_01v8, so the leakage is not like for like.")

    energy, setup = read_energy(sources.energy, kinds, corners)
    rows = []
    for activity in ACTIVITIES:
        row_ = [f"{activity:g}"]
        for corner in corners:
            ours, kit = energy[(name, corner, activity)], energy[(KIT_FLOP, corner, activity)]
            row_ += [number(ours), number(kit), percent(reduction(ours, kit))]
        rows.append(row_)
    lines += paragraph(
        "The energy bench ``benches/wpff_energy.py`` clocks each flop on its own ``signoff extract`` netlist "
        f"for {setup['cycles']:g} cycles of {setup['period_ns']:g} ns, with D toggled in a fixed random choice of "
        f"cycles at each data activity (toggles per cycle). The load is {setup['load']}. Energy per cycle is "
        "the flop's own supply plus what ideal CMOS drivers of CLK and D would draw to charge their pins, so a "
        "heavier clock pin counts against its flop. Energies are in fJ per cycle. The reduction is how much "
        "less ours draws in % of dfxtp_1's, and a negative reduction means that ours draws more.")
    lines += table(["Activity"] + [f"{corner} {label}" for corner in corners
                                   for label in ("udslice", "dfxtp_1", "reduction")], rows)
    # break-even by corner
    crossings, never = [], []
    for corner in corners:
        crossing = break_even(ACTIVITIES, [energy[(name, corner, activity)] for activity in ACTIVITIES],
                              [energy[(KIT_FLOP, corner, activity)] for activity in ACTIVITIES])
        if crossing is None:
            lower = energy[(name, corner, ACTIVITIES[0])] < energy[(KIT_FLOP, corner, ACTIVITIES[0])]
            never.append(f"At {corner} ours draws {'less' if lower else 'more'} at every measured activity.")
        else:
            crossings.append(f"{crossing:.2f} at {corner}")
    sentences = never
    if crossings:
        sentences = [f"By straight interpolation between the measured activities, both flops draw the same at "
                     f"an activity of {' and '.join(crossings)}."] + never
    lines += paragraph(" ".join(sentences))
    return lines


PAGES = {"udslice_tap": tap_page, "udslice_csa_static_x1": compressor_page, DCVS_SUM: dcvs_page,
         DCVS_CARRY: dcvs_page, MUX_CELL: mux_page, ENCODER_CELL: encoder_page, FLOP_CELL: flop_page}


def pages(sources, names=None):
    """{cell: page text} for the named library cells, every one by default."""
    inputs = Inputs(sources)
    names = names or list(inputs.settings.get("cell", {}))
    written = {}
    for name in names:
        if name not in PAGES:
            raise DatasheetError(f"{name}: no datasheet is written for this cell")
        lines = PAGES[name](inputs, name)
        while lines and lines[-1] == "":
            lines.pop()
        written[name] = "\n".join(lines) + "\n"
    return written


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def kit_file(given, relative, parser):
    if given:
        return Path(given)
    if "PDK_ROOT" not in os.environ:
        parser.error(f"PDK_ROOT is not set, so the kit's {relative.name} cannot be found")
    return Path(os.environ["PDK_ROOT"]) / relative


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m udslice.datasheet")
    parser.add_argument("cells", nargs="*", help="default: every cell of the library")
    parser.add_argument("--out", required=True, help="folder of the pages")
    parser.add_argument("--lib", default=ROOT / "lib", help="folder of the Liberty files")
    parser.add_argument("--points", default=ROOT / "build" / "char" / "points",
                        help="folder of the datasheet point results")
    parser.add_argument("--report", default=ROOT / "build" / "signoff" / "udslice" / "report.json")
    parser.add_argument("--layout-paths", default=ROOT / "build" / "report" / "layout_paths.csv")
    parser.add_argument("--lef", default=ROOT / "lef", help="folder of the LEF files")
    parser.add_argument("--cells-folder", default=ROOT / "cells", help="folder of the cell sources")
    parser.add_argument("--config", default=ROOT / "signoff" / "udslice.toml", help="signoff configuration")
    parser.add_argument("--kit-lef", help="default: the kit's hd LEF under $PDK_ROOT")
    parser.add_argument("--kit-cdl", help="default: the kit's hd CDL under $PDK_ROOT")
    parser.add_argument("--margin", default=ROOT / "build" / "margin" / "margin.json",
                        help="write margin of the flip-flop, from make margin")
    parser.add_argument("--energy", default=ROOT / "build" / "energy" / "wpff_energy.json",
                        help="energy per cycle of the flip-flops, from make wpff_energy")
    args = parser.parse_args(argv)

    sources = Sources(Path(args.lib), Path(args.points), Path(args.report), Path(args.layout_paths), Path(args.lef),
                      Path(args.cells_folder), Path(args.config), kit_file(args.kit_lef, KIT_LEF, parser),
                      kit_file(args.kit_cdl, KIT_CDL, parser), Path(args.margin), Path(args.energy))
    try:
        written = pages(sources, args.cells or None)
    except DatasheetError as error:
        print(f"udslice.datasheet: {error}", file=sys.stderr)
        return 1

    # pages are written only once every one of them is complete
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in written.items():
        (out / f"{name}.rst").write_text(text)
        print(f"udslice.datasheet: wrote {out / f'{name}.rst'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
