# ============================================================================
# writer.py: Liberty library from characterisation results
# ============================================================================

from pathlib import Path

from ..lef import LefError
from ..lef import size as lef_size
from .characterise import CharError, description, driven

BIAS = {"primary_power": "nwell", "primary_ground": "pwell"}


# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

def number(value):
    return f"{value:.10f}"


def index(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def values(rows, indent):
    lines = [f'{indent}values("' + ", ".join(number(value) for value in rows[0]) + '"']
    for row in rows[1:]:
        lines[-1] += ", \\"
        lines.append(f'{indent}    "' + ", ".join(number(value) for value in row) + '"')
    lines[-1] += ");"
    return lines


def table(name, template, slews, loads, rows, indent):
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise CharError(f"table {name} is {len(rows)} by {len(rows[0]) if rows else 0}, "
                        f"not {len(slews)} by {len(loads)}")
    return [f'{indent}{name} ("{template}") {{', f"{indent}    index_1({index(slews)});",
            f"{indent}    index_2({index(loads)});", *values(rows, indent + "    "), f"{indent}}}"]


def area(lef, cell):
    """Width times height of the cell's LEF SIZE, in um2."""
    try:
        width, height = lef_size(Path(lef) / f"{cell}.lef", cell)
    except LefError as error:
        raise CharError(str(error)) from None
    return width * height


# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------

def header(name, corner, slews, loads, supplies, constraint_slews=None):
    label = corner.label
    lines = [
        f'library ("{name}") {{',
        '    technology("cmos");',
        '    delay_model : "table_lookup";',
        '    time_unit : "1ns";',
        '    voltage_unit : "1V";',
        '    current_unit : "1mA";',
        '    leakage_power_unit : "1nW";',
        '    pulling_resistance_unit : "1kohm";',
        '    capacitive_load_unit(1.0000000000, "pf");',
        "    default_cell_leakage_power : 0.0000000000;",
        "    default_fanout_load : 1.0000000000;",
        "    default_inout_pin_cap : 0.0000000000;",
        "    default_input_pin_cap : 0.0000000000;",
        "    default_output_pin_cap : 0.0000000000;",
        f"    default_max_transition : {number(slews[-1])};",
        f'    default_operating_conditions : "{label}";',
        f'    operating_conditions ("{label}") {{',
        f"        voltage : {number(corner.vdd)};",
        "        process : 1.0000000000;",
        f"        temperature : {number(corner.temp)};",
        '        tree_type : "balanced_tree";',
        "    }",
        f"    nom_process : 1.0000000000;",
        f"    nom_temperature : {number(corner.temp)};",
        f"    nom_voltage : {number(corner.vdd)};",
        "    input_threshold_pct_fall : 50.0000000000;",
        "    input_threshold_pct_rise : 50.0000000000;",
        "    output_threshold_pct_fall : 50.0000000000;",
        "    output_threshold_pct_rise : 50.0000000000;",
        "    slew_lower_threshold_pct_fall : 20.0000000000;",
        "    slew_lower_threshold_pct_rise : 20.0000000000;",
        "    slew_upper_threshold_pct_fall : 80.0000000000;",
        "    slew_upper_threshold_pct_rise : 80.0000000000;",
        "    slew_derate_from_library : 1.0000000000;",
        '    driver_model : "ramp";',
        f'    lu_table_template ("delay_{len(slews)}x{len(loads)}") {{',
        '        variable_1 : "input_net_transition";',
        '        variable_2 : "total_output_net_capacitance";',
        f"        index_1({index(slews)});",
        f"        index_2({index(loads)});",
        "    }",
        f'    power_lut_template ("energy_{len(slews)}x{len(loads)}") {{',
        '        variable_1 : "input_transition_time";',
        '        variable_2 : "total_output_net_capacitance";',
        f"        index_1({index(slews)});",
        f"        index_2({index(loads)});",
        "    }",
    ]
    if constraint_slews:
        size = len(constraint_slews)
        lines += [
            f'    lu_table_template ("constraint_{size}x{size}") {{',
            '        variable_1 : "related_pin_transition";',
            '        variable_2 : "constrained_pin_transition";',
            f"        index_1({index(constraint_slews)});",
            f"        index_2({index(constraint_slews)});",
            "    }",
            f'    lu_table_template ("pulse_{size}") {{',
            '        variable_1 : "related_pin_transition";',
            f"        index_1({index(constraint_slews)});",
            "    }",
            f'    power_lut_template ("energy_{len(slews)}") {{',
            '        variable_1 : "input_transition_time";',
            f"        index_1({index(slews)});",
            "    }",
        ]
    for pin, kind in supplies:
        level = corner.vdd if kind in ("primary_power", "nwell") else 0.0
        lines.append(f'    voltage_map("{pin}", {number(level)});')
    return lines


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

def leakage_lines(leakage):
    lines = [f"        cell_leakage_power : {number(sum(item['nw'] for item in leakage) / len(leakage))};"]
    for item in leakage:
        lines += ["        leakage_power () {", f"            value : {number(item['nw'])};",
                  f'            when : "{item["when"]}";', "        }"]
    return lines


def supply_lines(supplies):
    """pg_pin groups, and the related supply lines of a signal pin."""
    lines = []
    bias = {kind: pin for pin, kind in supplies.items()}
    for pin, kind in sorted(supplies.items()):
        lines += [f'        pg_pin ("{pin}") {{', f'            pg_type : "{kind}";']
        if kind in BIAS and BIAS[kind] in bias:
            lines.append(f'            related_bias_pin : "{bias[BIAS[kind]]}";')
        if kind in ("nwell", "pwell"):
            lines.append('            physical_connection : "device_layer";')
        lines += [f'            voltage_name : "{pin}";', "        }"]
    power = bias.get("primary_power")
    ground = bias.get("primary_ground")
    return lines, [f'            related_ground_pin : "{ground}";', f'            related_power_pin : "{power}";']


def cell_lines(name, entry, result, cell_area, templates):
    delay_template, energy_template = templates
    supplies = entry["supplies"]
    lines = [f'    cell ("{name}") {{', f"        area : {number(cell_area)};"]

    # leakage
    if result:
        lines += leakage_lines(result["leakage"])

    # supplies
    supply, related = supply_lines(supplies)
    lines += supply

    if not entry.get("inputs"):
        return lines + ["    }"]
    if result is None:
        raise CharError(f"{name}: has inputs but no characterisation result")
    slews, loads = result["slews_ns"], result["loads_pf"]

    # inputs, each complement rail after its true pin
    drivers = driven(entry["inputs"], entry.get("complements", {}))
    for pin, _ in drivers:
        capacitance = result["capacitance_pf"][pin]
        lines += [f'        pin ("{pin}") {{', f"            capacitance : {number(capacitance['mean'])};",
                  '            direction : "input";',
                  f"            fall_capacitance : {number(capacitance['fall'])};",
                  f"            max_transition : {number(slews[-1])};", *related,
                  f"            rise_capacitance : {number(capacitance['rise'])};", "        }"]

    # outputs
    for output, function in entry["outputs"].items():
        arcs = [arc for arc in result["arcs"] if arc["output"] == output]
        lines += [f'        pin ("{output}") {{', '            direction : "output";',
                  f'            function : "{function}";']
        for pin in entry["inputs"]:
            energy = {edge: [arc["energy_pj"] for arc in arcs if arc["pin"] == pin and arc["output_edge"] == edge]
                      for edge in ("rise", "fall")}
            if not energy["rise"] and not energy["fall"]:
                continue
            lines.append("            internal_power () {")
            for edge in ("fall", "rise"):
                if not energy[edge]:
                    raise CharError(f"{name}: {pin} moves {output} one way only")
                lines += table(f"{edge}_power", energy_template, slews, loads, mean(energy[edge]), "                ")
                if edge == "fall":
                    lines.append(f'                related_pin : "{pin}";')
            lines.append("            }")
        lines += [f"            max_capacitance : {number(loads[-1])};", *related]

        # A complement rail switches with its true pin, so its arcs are the true pin's tables with the
        # sense turned over. It gets no internal_power of its own, which would count the edge twice.
        for pin, true in drivers:
            turned = pin != true
            for sense in ("positive_unate", "negative_unate"):
                pair = {arc["output_edge"]: arc for arc in arcs if arc["pin"] == true and arc["sense"] == sense}
                if not pair:
                    continue
                if set(pair) != {"rise", "fall"}:
                    raise CharError(f"{name}: the {sense} arc from {true} to {output} lacks an edge")
                if turned:
                    sense = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}[sense]
                lines.append("            timing () {")
                lines += table("cell_fall", delay_template, slews, loads, pair["fall"]["delay_ns"], "                ")
                lines += table("cell_rise", delay_template, slews, loads, pair["rise"]["delay_ns"], "                ")
                lines += table("fall_transition", delay_template, slews, loads, pair["fall"]["slew_ns"],
                               "                ")
                lines.append(f'                related_pin : "{pin}";')
                lines += table("rise_transition", delay_template, slews, loads, pair["rise"]["slew_ns"],
                               "                ")
                lines += [f'                timing_sense : "{sense}";', '                timing_type : "combinational";',
                          "            }"]
        lines.append("        }")
    return lines + ["    }"]


# ----------------------------------------------------------------------------
# Flip-flops
# ----------------------------------------------------------------------------

def row_lines(name, template, index_values, row, indent):
    if len(row) != len(index_values):
        raise CharError(f"table {name} has {len(row)} values, not {len(index_values)}")
    return [f'{indent}{name} ("{template}") {{', f"{indent}    index_1({index(index_values)});",
            *values([row], indent + "    "), f"{indent}}}"]


def flop_lines(name, entry, result, cell_area, templates):
    """A flip-flop as the kit's hd flops are written: an ff group, the clock's pulse widths, setup and
    hold on the data pin, and rising_edge arcs to each output."""
    delay_template, energy_template, constraint_template, pulse_template, input_template = templates
    ff = entry["ff"]
    clock, data = ff["clocked_on"], ff["next_state"]
    slews, loads = result["slews_ns"], result["loads_pf"]
    constraint_slews = result["constraint_slews_ns"]
    constraints = result["constraints"]
    indent = "                "

    lines = [f'    cell ("{name}") {{', f"        area : {number(cell_area)};", *leakage_lines(result["leakage"]),
             '        ff ("IQ","IQ_N") {', f'            clocked_on : "{clock}";', f'            next_state : "{data}";',
             "        }"]
    supply, related = supply_lines(entry["supplies"])
    lines += supply

    # inputs
    for pin in entry["inputs"]:
        capacitance = result["capacitance_pf"][pin]
        energy = result["internal_pj"][pin]
        lines += [f'        pin ("{pin}") {{', f"            capacitance : {number(capacitance['mean'])};",
                  f'            clock : "{"true" if pin == clock else "false"}";', '            direction : "input";',
                  f"            fall_capacitance : {number(capacitance['fall'])};",
                  "            internal_power () {",
                  *row_lines("fall_power", input_template, slews, energy["fall"], indent),
                  *row_lines("rise_power", input_template, slews, energy["rise"], indent),
                  "            }",
                  f"            max_transition : {number(slews[-1])};", *related,
                  f"            rise_capacitance : {number(capacitance['rise'])};"]
        if pin == clock:
            lines += ["            timing () {",
                      *row_lines("fall_constraint", pulse_template, constraint_slews, constraints["pulse_low"], indent),
                      f'                related_pin : "{clock}";',
                      *row_lines("rise_constraint", pulse_template, constraint_slews, constraints["pulse_high"], indent),
                      '                timing_type : "min_pulse_width";', "            }"]
        else:
            for kind in ("setup", "hold"):
                lines += ["            timing () {",
                          *table("fall_constraint", constraint_template, constraint_slews, constraint_slews,
                                 constraints[f"{kind}_fall"], indent),
                          f'                related_pin : "{clock}";',
                          *table("rise_constraint", constraint_template, constraint_slews, constraint_slews,
                                 constraints[f"{kind}_rise"], indent),
                          f'                timing_type : "{kind}_rising";', "            }"]
        lines.append("        }")

    # outputs
    for output, function in entry["outputs"].items():
        arcs = {arc["output_edge"]: arc for arc in result["arcs"] if arc["output"] == output}
        if set(arcs) != {"rise", "fall"}:
            raise CharError(f"{name}: the arc from {clock} to {output} lacks an edge")
        lines += [f'        pin ("{output}") {{', '            direction : "output";',
                  f'            function : "{function}";', "            internal_power () {",
                  *table("fall_power", energy_template, slews, loads, arcs["fall"]["energy_pj"], indent),
                  f'                related_pin : "{clock}";',
                  *table("rise_power", energy_template, slews, loads, arcs["rise"]["energy_pj"], indent),
                  "            }",
                  f"            max_capacitance : {number(loads[-1])};", *related,
                  "            timing () {",
                  *table("cell_fall", delay_template, slews, loads, arcs["fall"]["delay_ns"], indent),
                  *table("cell_rise", delay_template, slews, loads, arcs["rise"]["delay_ns"], indent),
                  *table("fall_transition", delay_template, slews, loads, arcs["fall"]["slew_ns"], indent),
                  f'                related_pin : "{clock}";',
                  *table("rise_transition", delay_template, slews, loads, arcs["rise"]["slew_ns"], indent),
                  '                timing_sense : "non_unate";', '                timing_type : "rising_edge";',
                  "            }", "        }"]
    return lines + ["    }"]


def mean(tables):
    rows = len(tables[0])
    return [[sum(each[i][j] for each in tables) / len(tables) for j in range(len(tables[0][i]))] for i in range(rows)]


def library(name, corner, cells, results, table, lef):
    """Liberty text of a whole library. results maps each characterised cell to its result."""
    grid = table["grid"]
    slews, loads = grid["slew_ns"], grid["load_pf"]
    supplies = {}
    for cell in cells:
        supplies.update(description(cell, table)["supplies"])
    flops = [cell for cell in cells if "ff" in description(cell, table)]
    constraint_slews = table["sequential"]["constraint_slew_ns"] if flops else None
    for cell, result in results.items():
        if result["slews_ns"] != slews or result["loads_pf"] != loads:
            raise CharError(f"{cell}: characterised on another grid than the library's")
        if result["corner"] != corner.name:
            raise CharError(f"{cell}: characterised at {result['corner']}, not {corner.name}")
        if cell in flops and result.get("constraint_slews_ns") != constraint_slews:
            raise CharError(f"{cell}: constraints characterised at other slews than the library's")

    templates = (f"delay_{len(slews)}x{len(loads)}", f"energy_{len(slews)}x{len(loads)}")
    if flops:
        size = len(constraint_slews)
        flop_templates = (*templates, f"constraint_{size}x{size}", f"pulse_{size}", f"energy_{len(slews)}")
    lines = [f"/* Generated by udslice/char from the signoff extract netlists. Do not edit. */",
             *header(name, corner, slews, loads, sorted(supplies.items()), constraint_slews)]
    for cell in cells:
        entry = description(cell, table)
        if cell in flops:
            if cell not in results:
                raise CharError(f"{cell}: has inputs but no characterisation result")
            lines += [""] + flop_lines(cell, entry, results[cell], area(lef, cell), flop_templates)
        else:
            lines += [""] + cell_lines(cell, entry, results.get(cell), area(lef, cell), templates)
    lines.append("}")
    return "\n".join(lines) + "\n"
