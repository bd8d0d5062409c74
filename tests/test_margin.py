# ============================================================================
# test_margin.py: flip-flop write margin and its floor
# ============================================================================

import json
import re
import shutil
from pathlib import Path

import pytest

from udslice import margin, sizes
from udslice.char import spice
from udslice.margin import WRITE_MARGIN_FLOOR, MarginError, Result

CASES = Path(__file__).parent / "cases" / "margin"
CELL = margin.CELL
SCHEMATIC = sizes.CELLS / CELL / f"{CELL}.cdl"
AGREEMENT = 0.005       # V, margin module against the hand-written deck


@pytest.fixture(scope="module")
def simulator():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")


@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    return sizes.write(CELL, tmp_path_factory.mktemp("committed") / f"{CELL}.cdl")


def table_rows(text):
    return {match[1]: match[2] for match in re.finditer(r"(?m)^\| (\S+)\s*\|.*\| (passes|FAILS)\s*\|$", text)}


# ----------------------------------------------------------------------------
# DR-06: a 0.90 um keeper against a 0.65 um stack at ss
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("latch, nodes", [("master", {"M", "M_N"}), ("slave", {"S", "S_N"})])
def test_wide_keeper_is_a_write_failure(simulator, tmp_path, latch, nodes):
    schematic = sizes.fill(SCHEMATIC, CASES / f"dr06_{latch}.toml", tmp_path / f"{CELL}.cdl")
    corner = spice.corners()["ss"]

    _, results = margin.measure(schematic, tmp_path / "run", corner)
    assert {result.node for result in results if not result.passed} == nodes
    assert margin.main([str(schematic), "--work", str(tmp_path / "main")]) == 1


# ----------------------------------------------------------------------------
# DR-36: a 0.75 um slave keeper passes at ss and fails in the fs section
# ----------------------------------------------------------------------------

def test_skewed_section_is_the_worse_write(simulator, tmp_path):
    schematic = sizes.fill(SCHEMATIC, CASES / "dr36_slave.toml", tmp_path / f"{CELL}.cdl")
    slow, skewed = margin.corners()
    assert (skewed.vdd, skewed.temp, skewed.process) == (slow.vdd, slow.temp, "fs")

    _, at_slow = margin.measure(schematic, tmp_path / "ss", slow)
    _, at_skewed = margin.measure(schematic, tmp_path / "fs", skewed)
    assert all(result.passed for result in at_slow)
    assert {result.node for result in at_skewed if not result.passed} == {"S", "S_N"}
    assert margin.main([str(schematic), "--work", str(tmp_path / "main")]) == 1


# ----------------------------------------------------------------------------
# Committed sizes against a hand-written deck
# ----------------------------------------------------------------------------
# One stack, one keeper PMOS and one reader inverter, written apart from the
# module's copies of the flat body.

def hand_deck(corner, stack, keeper_n, keeper_p):
    vdd = corner.vdd
    return "\n".join([
        "stack against keeper, second deck",
        *spice.models(corner.process),
        f".temp {corner.temp}",
        f"vdd vdd 0 {vdd}",
        f"xtop node vdd mid 0 sky130_fd_pr__nfet_01v8 w={stack} l=0.15",
        f"xbottom mid vdd 0 0 sky130_fd_pr__nfet_01v8 w={stack} l=0.15",
        f"xkeeper node 0 vdd vdd sky130_fd_pr__pfet_01v8 w={keeper_p} l=0.15",
        f"xkeeper_n node 0 0 0 sky130_fd_pr__nfet_01v8 w={keeper_n} l=0.15",
        "vin in 0 0",
        f"xreader_n out in 0 0 sky130_fd_pr__nfet_01v8 w={keeper_n} l=0.15",
        f"xreader_p out in vdd vdd sky130_fd_pr__pfet_01v8 w={keeper_p} l=0.15",
        ".control",
        "op",
        "let node = v(node)",
        "print node",
        f"dc vin 0 {vdd} 1m",
        "meas dc trip when v(out)=v(in)",
        "print trip",
        ".endc",
        ".end",
        "",
    ])


def test_committed_margin_matches_hand_deck(simulator, committed, tmp_path):
    corner, results = margin.measure(committed, tmp_path / "module", spice.corners()["ss"])
    found = {result.node: result for result in results}
    widths = sizes.read(sizes.CELLS / CELL / "sizes.toml")

    for node, (stack, keeper_n, keeper_p) in {"M": ("wmw", "wmn", "wmp"), "S": ("wsw", "wsn", "wsp")}.items():
        output = spice.run(hand_deck(corner, widths[stack], widths[keeper_n], widths[keeper_p]), tmp_path / node)
        hand = margin.values(output, ("node", "trip"))
        assert abs(found[node].written - hand["node"]) < AGREEMENT, \
            f"{node} written at {found[node].written:.3f} V, hand deck {hand['node']:.3f} V"
        assert abs(found[node].trip - hand["trip"]) < AGREEMENT, \
            f"{node} reader trips at {found[node].trip:.3f} V, hand deck {hand['trip']:.3f} V"
    assert all(result.passed for result in results)


# ----------------------------------------------------------------------------
# Floor and worst write
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("past, code", [(+0.001, 0), (-0.001, 1)])
def test_floor_decides_exit(monkeypatch, capsys, tmp_path, past, code):
    corner = spice.corners()["ss"]
    edge = Result("S", 0.60, 0.60 + WRITE_MARGIN_FLOOR + past)
    results = [Result("M", 0.25, 0.79), edge, Result("M_N", 0.25, 0.79), Result("S_N", 0.60, 0.84)]
    monkeypatch.setattr(margin, "measure", lambda *arguments: (corner, results))

    assert margin.main(["unused.spice", "--work", str(tmp_path)]) == code
    assert table_rows(capsys.readouterr().out)["S"] == ("passes" if code == 0 else "FAILS")


def test_json_holds_every_write(monkeypatch, tmp_path):
    slow, skewed = margin.corners()
    written = {"ss": [Result("M", 0.25, 0.79), Result("M_N", 0.25, 0.79), Result("S", 0.41, 0.82),
                      Result("S_N", 0.41, 0.82)],
               "fs": [Result("M", 0.42, 0.90), Result("M_N", 0.42, 0.90), Result("S", 0.80, 0.92),
                      Result("S_N", 0.73, 0.92)]}
    monkeypatch.setattr(margin, "measure", lambda netlist, folder, corner: (corner, written[corner.name]))

    # a write under the floor still leaves its file
    path = tmp_path / "margin.json"
    assert margin.main(["flop.spice", "--work", str(tmp_path / "run"), "--json", str(path)]) == 1
    data = json.loads(path.read_text())
    assert data["cell"] == CELL and data["floor"] == WRITE_MARGIN_FLOOR
    assert [corner["corner"] for corner in data["corners"]] == [slow.name, skewed.name]
    writes = {write["node"]: write for write in data["corners"][1]["writes"]}
    assert set(writes) == {"M", "M_N", "S", "S_N"}
    assert writes["S"]["margin"] == pytest.approx(0.92 - 0.80)
    assert (writes["S"]["written"], writes["S"]["trip"], writes["S"]["passed"]) == (0.80, 0.92, False)

    # the work folder holds it by default
    assert margin.main(["flop.spice", "--work", str(tmp_path / "run")]) == 1
    assert (tmp_path / "run" / "margin.json").is_file()

    # a run that stops on an error leaves none
    def broken(*arguments):
        raise MarginError("no netlist")
    monkeypatch.setattr(margin, "measure", broken)
    assert margin.main(["flop.spice", "--work", str(tmp_path / "run"), "--json", str(path)]) == 2
    assert not path.exists()


def test_worst_write_in_either_order():
    narrow, wide = Result("S", 0.61, 0.84), Result("M", 0.25, 0.79)
    assert margin.worst([narrow, wide]) is narrow
    assert margin.worst([wide, narrow]) is narrow
    with pytest.raises(MarginError):
        margin.worst([])


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["missing.spice", "garbled.spice", "no_ends.spice"])
def test_bad_netlist_fails(tmp_path, case):
    with pytest.raises(MarginError):
        margin.measure(CASES / case, tmp_path, spice.corners()["ss"])
    assert margin.main([str(CASES / case), "--work", str(tmp_path)]) == 2


def test_netlist_without_storage_node_fails(committed, tmp_path):
    renamed = tmp_path / f"{CELL}.cdl"
    renamed.write_text(re.sub(r"\bM_N\b", "MB", committed.read_text()))
    with pytest.raises(MarginError, match="no net M_N"):
        margin.measure(renamed, tmp_path / "run", spice.corners()["ss"])


def test_missing_simulator_fails(committed, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert margin.main([str(committed), "--work", str(tmp_path / "run")]) == 2


def test_garbled_output_fails():
    with pytest.raises(MarginError):
        margin.values("written_m = 2.5e-01\ntrip_m = failed\n", ("written_m", "trip_m"))
    with pytest.raises(MarginError):
        margin.values("written_m = 2.5e-01\n", ("written_m", "trip_m"))
