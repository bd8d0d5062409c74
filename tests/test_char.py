# ============================================================================
# test_char.py: characteriser, its figures and its failures
# ============================================================================

import json
import re
from pathlib import Path

import pytest

from udslice.char import characterise, logic, spice, writer
from udslice.char.characterise import CharError
from udslice.char.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "char"
TABLE = characterise.settings(CASES / "settings.toml")
TT = spice.corners()["tt"]


def run(tmp_path, cell, points=None, reverse_states=False, models=None):
    return characterise.characterise(cell, TT, tmp_path, netlist=CASES / f"{cell.removeprefix('test_')}.spice",
                                     points=points, table=TABLE, models=models, reverse_states=reverse_states)


def point(result, arc_index, k=0):
    arc = result["arcs"][arc_index]
    return arc["delay_ns"][k][0], arc["energy_pj"][k][0]


# ----------------------------------------------------------------------------
# Functions and arcs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, pins, truth", [
    ("A^B^C", "ABC", [0, 1, 1, 0, 1, 0, 0, 1]),
    ("(A&B) | (A&C) | (B&C)", "ABC", [0, 0, 0, 1, 0, 1, 1, 1]),
    ("!(A&(B|C))", "ABC", [1, 1, 1, 1, 1, 0, 0, 0]),
    ("A' B + C", "ABC", [0, 1, 1, 1, 0, 1, 0, 1]),
    ("A & B ^ C", "ABC", [0, 0, 0, 0, 0, 1, 1, 0]),
])
def test_function_truth_table(text, pins, truth):
    function = logic.Function(text)
    assert [function(state) for state in logic.states(list(pins))] == truth


@pytest.mark.parametrize("text", ["", "A &", "(A | B", "A | B)", "A % B", "A | | B"])
def test_function_refuses_garbled(text):
    with pytest.raises(logic.LogicError):
        logic.Function(text)


def test_compressor_arcs():
    arcs = logic.arcs(["A", "B", "C"], {"S": "A^B^C", "CO": "(A&B) | (A&C) | (B&C)"})
    assert len(arcs) == 18
    carry = [arc for arc in arcs if arc.output == "CO" and arc.pin == "A"]
    assert {arc.sense for arc in carry} == {"positive_unate"}
    assert all(state in ({"B": 0, "C": 1}, {"B": 1, "C": 0}) for arc in carry for state in arc.states)
    falling = [arc for arc in arcs if arc.output == "S" and arc.pin == "B" and arc.sense == "negative_unate"
               and arc.output_edge == "fall"]
    assert falling[0].input_edge == "rise"


def test_function_of_unknown_pin_fails():
    with pytest.raises(logic.LogicError, match="names D"):
        logic.arcs(["A", "B"], {"Y": "A&D"})


# ----------------------------------------------------------------------------
# Worst side state
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_worst_picks_greatest_delay_in_any_order(order):
    results = [{"state": 0, "delay": 1e-10}, {"state": 1, "delay": 3e-10}, {"state": 2, "delay": 2e-10}]
    assert characterise.worst([results[k] for k in order], "delay")["state"] == 1


def test_worst_of_nothing_fails():
    with pytest.raises(CharError):
        characterise.worst([], "delay")


def test_screened_side_state_does_not_depend_on_order(tmp_path):
    forward = run(tmp_path / "forward", "test_oai21")
    backward = run(tmp_path / "backward", "test_oai21", reverse_states=True)
    for one, other in zip(forward["arcs"], backward["arcs"]):
        assert one["worst_states"] == other["worst_states"]
        assert one["delay_ns"] == other["delay_ns"]

    # A falling turns Y on through A's PMOS alone, and A rising pulls down through B or C alone or both
    rising = next(arc for arc in forward["arcs"] if arc["pin"] == "A" and arc["output_edge"] == "fall")
    assert set(rising["states"]) == {"B0C1", "B1C0", "B1C1"}
    assert all(state in ("B0C1", "B1C0") for row in rising["worst_states"] for state in row)


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_edge_that_never_crosses_fails(tmp_path):
    with pytest.raises(CharError, match=r"A_Y_negative_rise.*(did not cross|ends at)"):
        run(tmp_path, "test_stuck")


def test_missing_table_point_fails(tmp_path):
    cell = characterise.Cell.read("test_inverter", CASES / "inverter.spice", TABLE)
    plan = characterise.Plan(cell, TT, TABLE)
    output = spice.run(plan.deck(spice.models(TT.process)), tmp_path)
    assert plan.read(output)["transients"] > 0

    last = max(run.index for run in plan.sweep_runs)
    cut = re.sub(rf"(?m)^RUN {last} .*\n", "", output)
    with pytest.raises(CharError, match="has no figure at slew"):
        plan.read(cut)


def test_garbled_figure_fails(tmp_path):
    cell = characterise.Cell.read("test_inverter", CASES / "inverter.spice", TABLE)
    plan = characterise.Plan(cell, TT, TABLE, points=[(0.02, 0.001)])
    output = spice.run(plan.deck(spice.models(TT.process)), tmp_path)
    garbled = re.sub(r"(?m)^(RUN 0 \S+) \S+", r"\1 failed", output)
    with pytest.raises(CharError, match="gave no figure"):
        plan.read(garbled)


def test_garbled_netlist_fails(tmp_path):
    with pytest.raises(SpiceError, match="no .ends"):
        characterise.characterise("test_inverter", TT, tmp_path, netlist=CASES / "garbled.spice", table=TABLE)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SpiceError, match="cannot read the netlist"):
        characterise.characterise("test_inverter", TT, tmp_path, netlist=tmp_path / "none.spice", table=TABLE)


def test_missing_model_file_fails(tmp_path):
    library = tmp_path / "sky130.lib.spice"
    library.write_text(".lib tt\n.param mc_mm_switch=0\n.include continuous/models_fet.spice\n.endl\n")
    with pytest.raises(SpiceError, match="is missing"):
        spice.models("tt", library)
    with pytest.raises(SpiceError, match="no section"):
        spice.models("ss", library)


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(CharError, match="not described"):
        characterise.characterise("nokit_inv_1", TT, tmp_path, netlist=CASES / "inverter.spice", table=TABLE)


# ----------------------------------------------------------------------------
# Figures against a hand calculation and a second simulation
# ----------------------------------------------------------------------------

def test_energy_and_capacitance_against_hand_calculation(tmp_path):
    """The test inverter holds 20 fF on Y and 10 fF on A inside the cell."""
    result = run(tmp_path, "test_inverter", points=[(0.02, 0.001)])
    energy = sum(arc["energy_pj"][0][0] for arc in result["arcs"]) * 1e-12
    hand = 20e-15 * TT.vdd ** 2
    assert 0.9 * hand < energy < 1.25 * hand, f"rise plus fall {energy * 1e15:.1f} fJ, C vdd^2 {hand * 1e15:.1f} fJ"

    capacitance = result["capacitance_pf"]["A"]["mean"] * 1e-12
    assert 10e-15 < capacitance < 13e-15


def test_energy_of_an_edge_that_moves_two_outputs_counts_once(tmp_path):
    """Both test inverters switch on every edge of A: 30 fF inside the cell in all."""
    result = run(tmp_path, "test_pair", points=[(0.02, 0.001)])
    energy = sum(arc["energy_pj"][0][0] for arc in result["arcs"]) * 1e-12
    hand = 30e-15 * TT.vdd ** 2
    assert 0.9 * hand < energy < 1.25 * hand, f"every arc together {energy * 1e15:.1f} fJ, C vdd^2 {hand * 1e15:.1f} fJ"


def test_leakage_against_second_simulation(tmp_path):
    result = run(tmp_path / "char", "test_inverter", points=[(0.02, 0.001)])
    deck = "\n".join([
        "second leakage of the test inverter with A high",
        *spice.models(TT.process),
        f".temp {TT.temp:g}",
        f'.include "{CASES / "inverter.spice"}"',
        f"vsupply vdd 0 {TT.vdd:g}",
        f"va a 0 {TT.vdd:g}",
        "xcell a y vdd 0 vdd 0 test_inverter",
        ".op",
        ".control",
        "op",
        "print -vsupply#branch",
        ".endc",
        ".end", ""])
    output = spice.run(deck, tmp_path / "second")
    current = float(re.search(r"(?m)^-vsupply#branch\s*=\s*(\S+)", output)[1])
    second = current * TT.vdd * 1e9
    figure = next(item["nw"] for item in result["leakage"] if item["when"] == "A")
    assert abs(figure - second) <= 0.02 * second, f"characteriser {figure:.4g} nW, second run {second:.4g} nW"


def test_fet_sections_match_whole_library(tmp_path):
    """DR-01: the FET sections give the delay of the whole combined library at one point."""
    subset = run(tmp_path / "subset", "test_inverter", points=[(0.02, 0.001)])
    whole = run(tmp_path / "whole", "test_inverter", points=[(0.02, 0.001)], models=spice.whole_models(TT.process))
    for one, other in zip(subset["arcs"], whole["arcs"]):
        assert abs(one["delay_ns"][0][0] - other["delay_ns"][0][0]) <= 0.002 * other["delay_ns"][0][0]


# ----------------------------------------------------------------------------
# Liberty writer
# ----------------------------------------------------------------------------

def test_liberty_refuses_a_short_table():
    with pytest.raises(CharError, match="not 2 by 2"):
        writer.table("cell_rise", "delay_2x2", [0.02, 0.3], [0.001, 0.01], [[0.1, 0.2]], "")


def test_liberty_refuses_missing_lef(tmp_path):
    with pytest.raises(CharError, match="cannot read the LEF"):
        writer.area(tmp_path, "test_inverter")


def test_liberty_of_a_characterised_cell(tmp_path):
    result = json.loads(json.dumps(run(tmp_path, "test_inverter")))
    (tmp_path / "test_inverter.lef").write_text("MACRO test_inverter\n  SIZE 1.380 BY 2.720 ;\nEND test_inverter\n")
    text = writer.library("test_tt", TT, ["test_inverter"], {"test_inverter": result}, TABLE, tmp_path)
    assert 'function : "!A";' in text and 'timing_sense : "negative_unate";' in text
    assert "area : 3.7536000000;" in text

    result["corner"] = "ss"
    with pytest.raises(CharError, match="not tt"):
        writer.library("test_tt", TT, ["test_inverter"], {"test_inverter": result}, TABLE, tmp_path)


# ----------------------------------------------------------------------------
# Settling limit and the control loop's picks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("share, settled", [(0.899, False), (0.901, True)])
def test_output_must_end_within_ten_percent_of_its_rail(share, settled):
    cell = characterise.Cell.read("test_inverter", CASES / "inverter.spice", TABLE)
    plan = characterise.Plan(cell, TT, TABLE, points=[(0.02, 0.001)])
    rising = next(run for run in plan.sweep_runs if plan.arcs[run.arc].output_edge == "rise")
    values = [1e-10, 5e-11, -1e-14, -1e-14, 0.0, share * TT.vdd, -1e-12, -1e-12]
    if settled:
        assert plan.figures(rising, values)["delay"] == 1e-10
    else:
        with pytest.raises(CharError, match="not within 10%"):
            plan.figures(rising, values)


def test_pick_that_disagrees_with_the_figures_fails(tmp_path):
    cell = characterise.Cell.read("test_oai21", CASES / "oai21.spice", TABLE)
    plan = characterise.Plan(cell, TT, TABLE)
    output = spice.run(plan.deck(spice.models(TT.process)), tmp_path)
    arc = next(number for number, arc in enumerate(plan.arcs) if len(arc.states) > 1)
    picked = re.search(rf"(?m)^PICK {arc} (\S+) (\S+)", output)
    other = next(state for state in range(len(plan.arcs[arc].states)) if state != int(float(picked[1])))
    changed = output.replace(picked[0], f"PICK {arc} {other} {picked[2]}")
    with pytest.raises(CharError, match="ngspice picked side state"):
        plan.read(changed)
    with pytest.raises(CharError, match="no side state was picked"):
        plan.read(output.replace(picked[0], ""))


@pytest.mark.parametrize("delays, pick, agreed", [
    ((1.0e-10, 1.0e-10 * (1 + 2e-6)), 0, True),
    ((1.0e-10 * (1 + 2e-6), 1.0e-10), 1, True),
    ((1.0e-10, 1.0e-10 * (1 + 2e-5)), 0, False),
    ((1.0e-10 * (1 + 2e-5), 1.0e-10), 1, False),
    ((1.0e-10, 2.0e-10), 1, True),
    ((1.0e-10, 2.0e-10), 2, False),
])
def test_pick_that_ties_the_slowest_within_echo_precision_agrees(delays, pick, agreed):
    screened = [{"choice": choice, "delay": delay} for choice, delay in enumerate(delays)]
    assert characterise.agrees(pick, screened) is agreed


# ----------------------------------------------------------------------------
# Complementary input pairs
# ----------------------------------------------------------------------------

def test_pair_cell_picks_slowest_legal_state_in_either_order(tmp_path):
    """A rising pulls YB down through C (three high) with B = 0 and past it with B = 1, and A falling
    pulls YB_N down through C_N with B = 1: the slow state is the other one for each edge."""
    forward = run(tmp_path / "forward", "test_dcvs_maj")
    backward = run(tmp_path / "backward", "test_dcvs_maj", reverse_states=True)
    for one, other in zip(forward["arcs"], backward["arcs"]):
        assert one["worst_states"] == other["worst_states"]
        assert one["delay_ns"] == other["delay_ns"]
    slow = {("Y", "rise"): "B0C1", ("Y", "fall"): "B1C0", ("Y_N", "fall"): "B0C1", ("Y_N", "rise"): "B1C0"}
    from_a = [arc for arc in forward["arcs"] if arc["pin"] == "A"]
    assert len(from_a) == 4
    for arc in from_a:
        assert set(arc["states"]) == {"B0C1", "B1C0"}
        expected = slow[(arc["output"], arc["output_edge"])]
        assert all(state == expected for row in arc["worst_states"] for state in row), arc


def test_pair_cell_rails_and_leakage_states(tmp_path):
    result = run(tmp_path, "test_dcvs_maj", points=[(0.02, 0.001)])
    assert all(arc["pin"] in ("A", "B", "C") for arc in result["arcs"])
    whens = [item["when"] for item in result["leakage"]]
    assert len(whens) == 8 and whens[0] == "!A&A_N&!B&B_N&!C&C_N" and whens[5] == "A&!A_N&!B&B_N&C&!C_N"
    capacitance = result["capacitance_pf"]
    assert 10e-3 < capacitance["A_N"]["mean"] < 14e-3
    assert capacitance["A"]["mean"] < 5e-3 and capacitance["B_N"]["mean"] < 5e-3


def test_pair_cell_inverts_each_rail(tmp_path):
    cell = characterise.Cell.read("test_dcvs_maj", CASES / "dcvs_maj.spice", TABLE)
    plan = characterise.Plan(cell, TT, TABLE, points=[(0.02, 0.001)])
    assert plan.nodes()["A_N"] == "in_A_N"
    run_ = plan.sweep_runs[0]
    lines = plan.transient(run_)
    levels = plan.levels(run_)
    for pin, rail in (("A", "A_N"), ("B", "B_N"), ("C", "C_N")):
        before, after = levels[pin]
        assert f"alterparam lo_{rail} = {(1 - before) * TT.vdd:g}" in lines
        assert f"alterparam hi_{rail} = {(1 - after) * TT.vdd:g}" in lines


@pytest.mark.parametrize("complements, message", [
    ({"D": "D_N"}, "not an input"),
    ({"A": "B"}, "already another pin"),
    ({"A": "X_N", "B": "X_N"}, "already another pin"),
    ({"A": "Y"}, "already another pin"),
])
def test_pair_cell_refuses_bad_complements(complements, message):
    table = json.loads(json.dumps(TABLE))
    table["cell"]["test_dcvs_maj"]["complements"] = complements
    with pytest.raises(CharError, match=message):
        characterise.Cell.read("test_dcvs_maj", CASES / "dcvs_maj.spice", table)


def test_liberty_of_a_pair_cell_lists_both_rails(tmp_path):
    result = json.loads(json.dumps(run(tmp_path, "test_dcvs_maj", points=None)))
    (tmp_path / "test_dcvs_maj.lef").write_text("MACRO test_dcvs_maj\n  SIZE 3.680 BY 2.720 ;\nEND test_dcvs_maj\n")
    text = writer.library("test_tt", TT, ["test_dcvs_maj"], {"test_dcvs_maj": result}, TABLE, tmp_path)
    pins = re.findall(r'(?m)^\s+pin \("(\w+)"\)', text)
    assert pins == ["A", "A_N", "B", "B_N", "C", "C_N", "Y", "Y_N"]

    # A has a timing and an internal_power group for each output, A_N a timing group with the sense turned
    assert text.count('related_pin : "A"') == 4 and text.count('related_pin : "A_N"') == 2
    y = text[text.index('pin ("Y")'):text.index('pin ("Y_N")')]
    timing = {}
    for group in y.split("timing () {")[1:]:
        timing[re.search(r'related_pin : "(\w+)"', group)[1]] = re.search(r'timing_sense : "(\w+)"', group)[1]
    assert timing["A"] == "positive_unate" and timing["A_N"] == "negative_unate"


# ----------------------------------------------------------------------------
# Input history
# ----------------------------------------------------------------------------
# In the test XOR2 an edge of B with A = 0 charges a1 through the tree. A
# few ns after A fell, a1 still sits well below its level at an operating
# point, so the arc is slower.

POINT = [(0.02, 0.001)]


def without_history():
    table = json.loads(json.dumps(TABLE))
    table["cell"]["test_dcvs_xor2"]["history"] = False
    return table


def arc_of(result, pin, output, sense, edge):
    return next(arc for arc in result["arcs"] if (arc["pin"], arc["output"], arc["sense"], arc["output_edge"])
                == (pin, output, sense, edge))


@pytest.fixture(scope="module")
def xor2_point(tmp_path_factory):
    folder = tmp_path_factory.mktemp("xor2")
    netlist = CASES / "dcvs_xor2.spice"
    history = characterise.characterise("test_dcvs_xor2", TT, folder / "history", netlist=netlist, points=POINT,
                                        table=TABLE)
    settled = characterise.characterise("test_dcvs_xor2", TT, folder / "settled", netlist=netlist, points=POINT,
                                        table=without_history())
    return history, settled


def test_history_table_is_never_faster_than_the_operating_point(xor2_point):
    history, settled = xor2_point
    for one, other in zip(history["arcs"], settled["arcs"]):
        assert one["delay_ns"][0][0] >= other["delay_ns"][0][0], one

    slow = arc_of(history, "B", "Y", "positive_unate", "fall")
    fast = arc_of(settled, "B", "Y", "positive_unate", "fall")
    assert slow["delay_ns"][0][0] > 1.1 * fast["delay_ns"][0][0]
    assert slow["worst_situations"] == [["A0 after A fell"]]


def test_history_leaves_the_leakage_states_alone(xor2_point):
    """Leakage is read at DC, where the inputs sit at the state itself, not at the level before an edge."""
    history, settled = xor2_point
    assert [item["when"] for item in history["leakage"]] == [item["when"] for item in settled["leakage"]]
    for one, other in zip(history["leakage"], settled["leakage"]):
        assert one["nw"] == pytest.approx(other["nw"], rel=1e-6), one["when"]


def test_history_delay_against_second_simulation(xor2_point, tmp_path):
    """B falls with A = 0, after A fell one window earlier: 0.1 ns, plus the full ramp of 20 ps / 0.6,
    2 ns and 60 ps per fF of the 1 fF load, puts the B edge at 2.19333 ns."""
    history, _ = xor2_point
    figure = arc_of(history, "B", "Y", "positive_unate", "fall")["delay_ns"][0][0] * 1e-9
    vdd, ramp, start = TT.vdd, 0.02e-9 / 0.6, 2.19333e-9
    deck = "\n".join([
        "second simulation of the test XOR2 after A fell",
        *spice.models(TT.process),
        f".temp {TT.temp:g}",
        f'.include "{CASES / "dcvs_xor2.spice"}"',
        f"vsupply vdd 0 {vdd:g}",
        f"va a 0 pwl(0 {vdd:g} 0.1n {vdd:g} {0.1e-9 + ramp:.6g} 0)",
        f"vb b 0 pwl(0 {vdd:g} {start:.6g} {vdd:g} {start + ramp:.6g} 0)",
        f"ba_n a_n 0 v = {vdd:g} - v(a)",
        f"bb_n b_n 0 v = {vdd:g} - v(b)",
        "xcell a a_n b b_n y y_n vdd 0 vdd 0 test_dcvs_xor2",
        "cy y 0 1f",
        "cy_n y_n 0 1f",
        ".control",
        "tran 1p 4.5n",
        f"meas tran delay trig v(b) val={vdd / 2:g} td={start:.6g} fall=1 targ v(y) val={vdd / 2:g} td={start:.6g} fall=1",
        "echo SECOND $&delay",
        ".endc",
        ".end", ""])
    output = spice.run(deck, tmp_path)
    second = float(re.search(r"(?m)^SECOND (\S+)", output)[1])
    assert abs(figure - second) <= 0.01 * second, f"characteriser {figure * 1e12:.2f} ps, second run {second * 1e12:.2f} ps"


def test_history_edge_is_outside_the_energy_and_capacitance(xor2_point):
    """The A edge before costs some 15 fJ. Counted in, it would about triple the B arc's energy."""
    history, settled = xor2_point
    slow = arc_of(history, "B", "Y", "positive_unate", "fall")["energy_pj"][0][0]
    fast = arc_of(settled, "B", "Y", "positive_unate", "fall")["energy_pj"][0][0]
    assert 0.8 * fast < slow < 1.5 * fast
    for pin in ("A", "A_N", "B", "B_N"):
        ratio = history["capacitance_pf"][pin]["mean"] / settled["capacitance_pf"][pin]["mean"]
        assert 0.95 < ratio < 1.05, pin


def test_history_pick_does_not_depend_on_order(tmp_path):
    forward = run(tmp_path / "forward", "test_dcvs_xor2")
    backward = run(tmp_path / "backward", "test_dcvs_xor2", reverse_states=True)
    for one, other in zip(forward["arcs"], backward["arcs"]):
        assert one["worst_situations"] == other["worst_situations"]
        assert one["delay_ns"] == other["delay_ns"]
    slow = arc_of(forward, "B", "Y", "positive_unate", "fall")
    assert all(situation == "A0 after A fell" for row in slow["worst_situations"] for situation in row)


def test_history_run_sets_the_level_before_each_edge():
    cell = characterise.Cell.read("test_dcvs_xor2", CASES / "dcvs_xor2.spice", TABLE)
    plan = characterise.Plan(cell, TT, TABLE, points=POINT)
    run_ = next(run for run in plan.sweep_runs if run.history == "A" and plan.arcs[run.arc].pin == "B"
                and plan.levels(run)["A"] == (0, 0))
    lines = plan.transient(run_)
    assert f"alterparam pre_A = {TT.vdd:g}" in lines and "alterparam lo_A = 0" in lines
    assert "alterparam pre_A_N = 0" in lines and f"alterparam lo_A_N = {TT.vdd:g}" in lines
    assert "alterparam start = 2.19333e-09" in lines
    assert all("td=2.19333e-09" in line for line in lines if line.startswith(("meas tran delay", "meas tran slew")))


@pytest.mark.parametrize("share, level, settled", [
    (0.899, "high", False), (0.901, "high", True), (0.101, "low", False), (0.099, "low", True)])
def test_history_edge_must_have_settled(share, level, settled):
    cell = characterise.Cell.read("test_dcvs_xor2", CASES / "dcvs_xor2.spice", TABLE)
    plan = characterise.Plan(cell, TT, TABLE, points=POINT)
    run_ = next(run for run in plan.sweep_runs if run.history == "A" and plan.arcs[run.arc].output == "Y"
                and plan.arcs[run.arc].output_edge == "fall")
    # Y falls, so it starts high and Y_N low
    ready = [share * TT.vdd, 0.0] if level == "high" else [TT.vdd, share * TT.vdd]
    values = [1e-10, 5e-11, -1e-14, -1e-14, 0.0, 0.0, -1e-12, -1e-12, *ready]
    if settled:
        assert plan.figures(run_, values)["delay"] == 1e-10
    else:
        with pytest.raises(CharError, match="had not settled"):
            plan.figures(run_, values)


def test_history_run_without_its_levels_fails(tmp_path):
    cell = characterise.Cell.read("test_dcvs_xor2", CASES / "dcvs_xor2.spice", TABLE)
    plan = characterise.Plan(cell, TT, TABLE, points=POINT)
    output = spice.run(plan.deck(spice.models(TT.process)), tmp_path)
    assert plan.read(output)["transients"] == len(plan.sweep_runs)
    number = next(run.index for run in plan.sweep_runs if run.history == "B")
    cut = re.sub(rf"(?m)^(RUN {number}( \S+){{8}})( \S+){{2}}$", r"\1", output)
    assert cut != output
    with pytest.raises(CharError, match="after B (rose|fell) at slew .* gave no figure"):
        plan.read(cut)


@pytest.mark.parametrize("change, message", [
    ({"history": "yes"}, "not true or false"),
    ({"history": True, "onehot": ["A", "B"], "complements": {}}, "one-hot"),
])
def test_history_setting_refuses_bad_values(change, message):
    table = json.loads(json.dumps(TABLE))
    table["cell"]["test_dcvs_xor2"].update(change)
    with pytest.raises(CharError, match=message):
        characterise.Cell.read("test_dcvs_xor2", CASES / "dcvs_xor2.spice", table)


# ----------------------------------------------------------------------------
# Job order
# ----------------------------------------------------------------------------

def test_largest_cells_are_submitted_first(tmp_path):
    from udslice.char.__main__ import largest_first
    for name, devices in (("small", 2), ("large", 5), ("even", 2)):
        body = "".join(f"X{k} a b c d sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n" for k in range(devices))
        (tmp_path / f"{name}.spice").write_text(f".subckt {name} a b c d\n{body}.ends\n")
    assert largest_first(["small", "large", "even"], tmp_path) == ["large", "small", "even"]
    assert largest_first(["even", "large", "small"], tmp_path) == ["large", "even", "small"]
    assert largest_first(["missing", "small"], tmp_path) == ["small", "missing"]
