# ============================================================================
# test_liberty.py: Liberty reader and grid look-up
# ============================================================================

import os
from pathlib import Path

import pytest

from udslice import liberty
from udslice.liberty import GRID_TOLERANCE, LibertyError, lookup

CASES = Path(__file__).parent / "cases" / "liberty"


@pytest.fixture(scope="module")
def two_cells():
    return liberty.read(CASES / "two_cells.lib")


def arc(cell, pin, related, sense):
    found = [timing for timing in cell.pin(pin).timing if timing.related_pin == related and timing.sense == sense]
    assert len(found) == 1
    return found[0]


# ----------------------------------------------------------------------------
# Library structure
# ----------------------------------------------------------------------------

def test_library_and_units(two_cells):
    assert two_cells.name == "udslice_tt_025C_1v80"
    assert list(two_cells.cells) == ["udslice_tap", "udslice_csa_static_x1"]
    assert two_cells.time_unit_ns() == 1.0
    assert two_cells.load_unit_pf() == 1.0
    assert two_cells.group.text("delay_model") == "table_lookup"
    assert two_cells.group.find("operating_conditions")[0].number("voltage") == 1.8


def test_tap_has_only_supplies(two_cells):
    tap = two_cells.cell("udslice_tap")
    assert tap.pins == []
    assert [(pin.name, pin.type) for pin in tap.pg_pins] == [("VDD", "primary_power"), ("VSS", "primary_ground")]
    assert tap.area == pytest.approx(2.5024)


def test_compressor_pins(two_cells):
    cell = two_cells.cell("udslice_csa_static_x1")
    assert [(pin.name, pin.direction) for pin in cell.pins] == [
        ("A", "input"), ("B", "input"), ("C", "input"), ("S", "output"), ("CO", "output")]
    assert [(pin.name, pin.type) for pin in cell.pg_pins] == [
        ("VDD", "primary_power"), ("VSS", "primary_ground"), ("VPB", "nwell"), ("VNB", "pwell")]
    assert cell.pin("A").group.number("rise_capacitance") == pytest.approx(0.0053)
    assert cell.pin("S").function == "A^B^C"
    assert cell.pin("CO").group.number("max_capacitance") == pytest.approx(0.03)
    assert cell.area == pytest.approx(21.2704)

    # leakage states
    assert cell.leakage == pytest.approx(0.0104)
    assert len(cell.leakage_states) == 8
    assert (cell.leakage_states[0].when, cell.leakage_states[0].value) == ("!A&!B&!C", pytest.approx(0.008))
    assert (cell.leakage_states[7].when, cell.leakage_states[7].value) == ("A&B&C", pytest.approx(0.015))


def test_compressor_arcs(two_cells):
    cell = two_cells.cell("udslice_csa_static_x1")
    senses = [(timing.related_pin, timing.sense, timing.type) for timing in cell.pin("S").timing]
    assert senses == [(pin, sense, "combinational") for pin in "ABC" for sense in ("positive_unate", "negative_unate")]
    assert [timing.sense for timing in cell.pin("CO").timing] == ["positive_unate"] * 3

    timing = arc(cell, "S", "B", "negative_unate")
    assert sorted(timing.tables) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    table = timing.table("cell_rise")
    assert table.variables == ("input_net_transition", "total_output_net_capacitance")
    assert table.index_1 == [0.01, 0.04, 0.15]
    assert table.index_2 == [0.0005, 0.0025, 0.005]
    assert table.values[2] == [0.46, 0.66, 0.86]

    power = cell.pin("CO").power
    assert [entry.related_pin for entry in power] == ["A", "B", "C"]
    assert power[1].table("fall_power").values[0][0] == pytest.approx(0.003)


# ----------------------------------------------------------------------------
# Look-up
# ----------------------------------------------------------------------------

def test_lookup_axes(two_cells):
    # a slew step and a load step of unequal size tell the axes apart
    table = arc(two_cells.cell("udslice_csa_static_x1"), "S", "A", "positive_unate").table("cell_rise")
    assert lookup(table, 0.04, 0.0025) == pytest.approx(0.55)
    assert lookup(table, 0.04, 0.005) == pytest.approx(0.75)
    assert lookup(table, 0.15, 0.0025) == pytest.approx(0.60)
    assert lookup(table, 0.01, 0.0005) == pytest.approx(0.30)


def test_lookup_tolerance(two_cells):
    table = arc(two_cells.cell("udslice_csa_static_x1"), "CO", "A", "positive_unate").table("cell_fall")
    inside, outside = 0.8 * GRID_TOLERANCE, 1.2 * GRID_TOLERANCE
    assert lookup(table, 0.04 * (1 + inside), 0.0025 * (1 - inside)) == pytest.approx(0.46)
    with pytest.raises(LibertyError, match=r"two_cells\.lib:\d+: input_net_transition .* not on the grid"):
        lookup(table, 0.04 * (1 + outside), 0.0025)
    with pytest.raises(LibertyError, match=r"total_output_net_capacitance .* not on the grid"):
        lookup(table, 0.04, 0.0025 * (1 - outside))


def test_lookup_off_grid(two_cells):
    table = arc(two_cells.cell("udslice_csa_static_x1"), "S", "C", "negative_unate").table("cell_fall")
    with pytest.raises(LibertyError, match=r"0\.05 is not on the grid of cell_fall \(0\.01 0\.04 0\.15\)"):
        lookup(table, 0.05, 0.0025)
    with pytest.raises(LibertyError, match=r"0\.003 is not on the grid"):
        lookup(table, 0.04, 0.003)


# ----------------------------------------------------------------------------
# Syntax and other groups
# ----------------------------------------------------------------------------

def test_syntax_cases():
    library = liberty.read(CASES / "syntax.lib")
    assert library.name == "syntax_probe"
    assert library.group.text("comment") == "a string that goes on past its line"
    assert library.group.text("default_wire_load_mode") == "top"
    assert library.group.complex["define"][0][0] == ["custom_flag", "pin", "boolean"]
    assert library.time_unit_ns() == pytest.approx(1e-3)
    assert library.load_unit_pf() == pytest.approx(1e-3)

    # unknown groups kept as they are
    cell = library.cell("probe_dff")
    assert [group.kind for group in cell.group.groups] == ["ff", "test_cell", "bus", "pin", "pin"]
    assert cell.group.find("ff")[0].names == ["IQ", "IQ_N"]
    assert cell.group.find("ff")[0].text("next_state") == "D"

    # one pin group naming two pins
    assert [pin.name for pin in cell.pins] == ["D", "CLK", "Q"]
    assert cell.pin("CLK").group.text("custom_flag") == "true"


def test_syntax_tables():
    cell = liberty.read(CASES / "syntax.lib").cell("probe_dff")

    # template with load as variable_1
    clock, setup = cell.pin("Q").timing
    assert (clock.type, clock.sense) == ("rising_edge", None)
    assert lookup(clock.table("cell_rise"), 150, 2.5) == 310
    assert lookup(clock.table("cell_rise"), 40, 12) == 400
    assert setup.type == "setup_rising"
    assert lookup(setup.table("rise_constraint"), None, None) == 50

    # 1-D and scalar tables
    power = cell.pin("D").power[0]
    assert lookup(power.table("rise_power"), 40, None) == pytest.approx(0.002)
    assert lookup(power.table("fall_power"), 0.04, 0.0025) == pytest.approx(0.004)
    with pytest.raises(LibertyError, match="needs a value of input_transition_time"):
        lookup(power.table("rise_power"), None, 0.0025)


# ----------------------------------------------------------------------------
# Files that must fail
# ----------------------------------------------------------------------------

def test_garbled():
    with pytest.raises(LibertyError, match=r"garbled\.lib:24: expected : or \( after direction, found 'input'"):
        liberty.read(CASES / "garbled.lib")


def test_unclosed_group():
    with pytest.raises(LibertyError, match=r"unclosed\.lib:11: group cell \(probe_nand2\) is never closed"):
        liberty.read(CASES / "unclosed.lib")


def test_missing_file(tmp_path):
    with pytest.raises(LibertyError, match=r"absent\.lib: cannot read the Liberty file"):
        liberty.read(tmp_path / "absent.lib")


def test_missing_table():
    timing = liberty.read(CASES / "missing_table.lib").cell("probe_nand2").pin("Y").timing[1]
    assert list(timing.tables) == ["cell_fall"]
    with pytest.raises(LibertyError, match=r"missing_table\.lib:44: timing group of Y \(related pin B, negative_unate\) has no cell_rise table"):
        timing.table("cell_rise")


def test_binary_file(tmp_path):
    path = tmp_path / "binary.lib"
    path.write_bytes(b"library (x) {\xff\xfe}")
    with pytest.raises(LibertyError, match="not text"):
        liberty.read(path)


@pytest.mark.parametrize("case, message", [
    ("open_comment", r"open_comment\.lib:1: comment is never closed"),
    ("open_string", r"open_string\.lib:2: string is not closed on its line"),
    ("stray_character", r"stray_character\.lib:3: unexpected character '@'"),
    ("after_library", r"after_library\.lib:3: expected end of file after the library group, found 'cell'"),
    ("empty", r"empty\.lib:2: no library group"),
    ("twice", r"twice\.lib:3: time_unit is given twice, as '1ns' and '1ps'"),
    ("shape", r"shape\.lib:14: values of cell_rise have rows of 2, 1 numbers, where the index needs 2 rows of 2"),
    ("template", r"template\.lib:11: table cell_rise uses template 'del_2_2', which the library does not define"),
    ("not_number", r"not_number\.lib:14: a value of cell_rise is '0\.1l2', not a number"),
    ("order", r"order\.lib:11: index_1 of cell_rise does not increase"),
])
def test_bad_text(case, message):
    with pytest.raises(LibertyError, match=message):
        liberty.read(CASES / "bad" / f"{case}.lib")


# ----------------------------------------------------------------------------
# The kit's own Liberty
# ----------------------------------------------------------------------------

def test_kit_full_adder():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    library = liberty.read(Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
    assert len(library.cells) == 428

    cell = library.cell("sky130_fd_sc_hd__fa_1")
    assert [pin.name for pin in cell.pins] == ["A", "B", "CIN", "COUT", "SUM"]
    assert [pin.name for pin in cell.pg_pins] == ["VGND", "VNB", "VPB", "VPWR"]
    assert [(timing.related_pin, timing.sense) for timing in cell.pin("SUM").timing] == [
        (pin, sense) for pin in ("A", "B", "CIN") for sense in ("positive_unate", "negative_unate")]

    # the first entry of COUT from A, and a power table whose index is rounded differently
    cout = cell.pin("COUT")
    assert lookup(cout.timing[0].table("cell_rise"), 0.01, 0.0005) == pytest.approx(0.123358)
    assert lookup(cout.power[0].table("rise_power"), 0.122474, 0.0005) == pytest.approx(0.0000678094)


# ----------------------------------------------------------------------------
# Flip-flops
# ----------------------------------------------------------------------------

def test_flop_groups_and_constraints():
    cell = liberty.read(CASES / "flop.lib").cell("probe_dff")
    assert [(ff.state, ff.clocked_on, ff.next_state) for ff in cell.ff] == [(["IQ", "IQ_N"], "CLK", "D")]

    # clock slew first, data slew second, told apart by unequal steps
    setup, hold = cell.pin("D").timing
    assert (setup.type, hold.type) == ("setup_rising", "hold_rising")
    table = setup.table("rise_constraint")
    assert table.variables == ("related_pin_transition", "constrained_pin_transition")
    assert lookup(table, 0.04, None, 0.15) == pytest.approx(0.122)
    assert lookup(table, 0.15, None, 0.04) == pytest.approx(0.123)
    assert lookup(hold.table("fall_constraint"), 0.15, None, 0.15) == pytest.approx(-0.034)
    with pytest.raises(LibertyError, match="needs a value of constrained_pin_transition"):
        lookup(table, 0.04, None)

    width = cell.pin("CLK").timing[0]
    assert width.type == "min_pulse_width"
    assert lookup(width.table("rise_constraint"), 0.15, None) == pytest.approx(0.142)


@pytest.mark.parametrize("old, new, message", [
    ('ff ("IQ","IQ_N") {', 'ff ("IQ") {', r"flop\.lib:\d+: ff of cell probe_dff needs two state names, not 1"),
    ('            next_state : "D";\n', '', r"ff of cell probe_dff has no next_state"),
])
def test_flop_group_that_must_fail(tmp_path, old, new, message):
    text = (CASES / "flop.lib").read_text()
    assert old in text
    path = tmp_path / "flop.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(LibertyError, match=message):
        liberty.read(path)
