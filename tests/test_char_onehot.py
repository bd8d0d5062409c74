# ============================================================================
# test_char_onehot.py: one-hot selects in the characteriser
# ============================================================================

import json
from pathlib import Path

import pytest

from udslice.char import characterise, logic, spice
from udslice.char.characterise import CharError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "char"
TABLE = characterise.settings(CASES / "settings.toml")
TT = spice.corners()["tt"]
SELECT = {"inputs": ["S0", "S1", "S2", "D"], "outputs": {"Y": "(S1&D) | S2"}}


def run(tmp_path, points=None, reverse_states=False, table=TABLE):
    return characterise.characterise("test_select3", TT, tmp_path, netlist=CASES / "select3.spice",
                                     points=points, table=table, reverse_states=reverse_states)


# ----------------------------------------------------------------------------
# Moves and arcs
# ----------------------------------------------------------------------------

def test_select_moves_against_each_other_select():
    state = {"S0": 1, "S2": 0, "D": 1}
    assert logic.moves("S1", state, ["S0", "S1", "S2"]) == [(0, "S0")]
    state = {"S0": 0, "S2": 0, "D": 1}
    assert logic.moves("S1", state, ["S0", "S1", "S2"]) == [(1, "S0"), (1, "S2")]
    assert logic.moves("D", {"S0": 0, "S1": 1, "S2": 0}, ["S0", "S1", "S2"]) == [(0, None), (1, None)]


def test_no_move_starts_from_an_illegal_state():
    assert logic.moves("D", {"S0": 1, "S1": 1, "S2": 0}, ["S0", "S1", "S2"]) == []
    assert logic.moves("S1", {"S0": 0, "S2": 0, "D": 0}, ["S0", "S1", "S2"])[0] == (1, "S0")


def test_every_arc_keeps_one_select_high():
    onehot = ["S0", "S1", "S2"]
    for arc in logic.arcs(SELECT["inputs"], SELECT["outputs"], onehot):
        start = 0 if arc.input_edge == "rise" else 1
        for number, state in enumerate(arc.states):
            before = {**state, arc.pin: start}
            after = {**before, arc.pin: 1 - start}
            partner = arc.partner(number)
            if partner:
                assert before[partner] == 1 - start
                after[partner] = start
            assert sum(before[pin] for pin in onehot) == 1 and sum(after[pin] for pin in onehot) == 1


def test_select_arcs_of_both_senses():
    arcs = logic.arcs(SELECT["inputs"], SELECT["outputs"], ["S0", "S1", "S2"])
    senses = {(arc.pin, arc.sense) for arc in arcs}
    assert ("S1", "positive_unate") in senses and ("S1", "negative_unate") in senses
    assert ("S0", "negative_unate") in senses and ("S0", "positive_unate") not in senses
    assert ("S2", "positive_unate") in senses and ("S2", "negative_unate") not in senses
    rising = next(arc for arc in arcs if arc.pin == "S1" and arc.sense == "positive_unate" and arc.output_edge == "rise")
    assert [arc_side for arc_side in map(rising.side, range(len(rising.states)))] == ["S01S20D1 against S0"]


@pytest.mark.parametrize("onehot, message", [(["S0"], "two or more"), (["S0", "X"], "two or more")])
def test_bad_onehot_fails(onehot, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.arcs(SELECT["inputs"], SELECT["outputs"], onehot)


@pytest.mark.parametrize("change, message", [
    ({"onehot": ["S0", "S9"]}, "not an input"),
    ({"passed": {"Q": "S1"}}, "not an output"),
    ({"passed": {"Y": "S1 &"}}, "function"),
])
def test_bad_cell_entries_fail(change, message):
    table = json.loads(json.dumps(TABLE))
    table["cell"]["test_select3"].update(change)
    with pytest.raises(CharError, match=message):
        characterise.Cell.read("test_select3", CASES / "select3.spice", table)


def test_subckt_ports_stop_at_the_line_end(tmp_path):
    netlist = tmp_path / "wrapper.spice"
    netlist.write_text(".subckt wrapper A Y VDD VSS\nxone A Y VDD VSS inner\n.ends wrapper\n")
    assert spice.ports(netlist, "wrapper") == ["A", "Y", "VDD", "VSS"]


# ----------------------------------------------------------------------------
# Characterised figures
# ----------------------------------------------------------------------------

def test_leakage_only_in_legal_states(tmp_path):
    result = run(tmp_path, points=[(0.02, 0.001)])
    whens = [item["when"] for item in result["leakage"]]
    assert len(whens) == 6
    assert all(when.count("!S") == 2 for when in whens)


def test_slowest_partner_in_either_order(tmp_path):
    forward = run(tmp_path / "forward")
    backward = run(tmp_path / "backward", reverse_states=True)
    for one, other in zip(forward["arcs"], backward["arcs"]):
        assert one["worst_states"] == other["worst_states"]
        assert one["delay_ns"] == other["delay_ns"]
    falling = next(arc for arc in forward["arcs"] if arc["pin"] == "S1" and arc["sense"] == "negative_unate"
                   and arc["output_edge"] == "rise")
    assert set(falling["states"]) == {"S00S20D0 against S2"}


def test_passed_output_energy_keeps_the_load(tmp_path):
    """Y rising through S1's gate is charged by D's driver, so the supply's energy keeps the load's
    C vdd^2; without the passed entry it is taken off. The supply's own share is small and negative,
    because the drains' junctions to the well give charge back as Y rises."""
    points = [(0.02, 0.01)]
    kept = run(tmp_path / "kept", points=points)
    table = json.loads(json.dumps(TABLE))
    del table["cell"]["test_select3"]["passed"]
    taken = run(tmp_path / "taken", points=points, table=table)

    def energy(result):
        return next(arc["energy_pj"][0][0] for arc in result["arcs"]
                    if arc["pin"] == "D" and arc["output_edge"] == "rise")

    load = 0.01e-12 * TT.vdd ** 2 * 1e12
    assert abs(energy(kept)) < 0.5 * load
    assert abs((energy(kept) - energy(taken)) - load) < 0.01 * load


# ----------------------------------------------------------------------------
# Liberty and Verilog of a one-hot cell
# ----------------------------------------------------------------------------

def test_verilog_paths_of_one_hot_selects(tmp_path):
    from udslice import verilog
    from udslice.char import writer
    from udslice.function import Function

    result = run(tmp_path / "char", points=None)
    (tmp_path / "test_select3.lef").write_text("MACRO test_select3\n  SIZE 3.680 BY 2.720 ;\nEND test_select3\n")
    text = writer.library("test_tt", TT, ["test_select3"], {"test_select3": result}, TABLE, tmp_path)
    liberty = tmp_path / "test_tt.lib"
    liberty.write_text(text)

    model = verilog.generate(liberty, 0.02, 0.001, {"test_select3": ["S0", "S1", "S2"]})["test_select3"]
    paths = [line.strip() for line in model.split("\n") if "=>" in line]
    assert any(path.startswith("if (D)") and "(S1 +=> Y)" in path for path in paths)
    assert any(path.startswith("if (!D)") and "(S1 -=> Y)" in path for path in paths)
    # D moves Y in one one-hot state only, so its path needs no condition
    assert any(path.startswith("(D +=> Y)") for path in paths)
    assert not any("S0 +=>" in path or "S2 -=>" in path for path in paths)

    # without the group, S0 reaches no path of the function, which the generator refuses
    with pytest.raises(verilog.VerilogError, match="does not depend"):
        verilog.generate(liberty, 0.02, 0.001)

    # a select's sense follows its own data level, whichever select it replaces
    function = Function("(S1&D) | S2", ["S0", "S1", "S2", "D"])
    assert verilog.onehot_senses(function, "S1", ["S0", "S1", "S2"], {"D": 1}) == {"positive_unate"}
    assert verilog.onehot_senses(function, "S1", ["S0", "S1", "S2"], {"D": 0}) == {"negative_unate"}
    assert verilog.onehot_senses(function, "S0", ["S0", "S1", "S2"], {"D": 0}) == {"negative_unate"}
