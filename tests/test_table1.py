# ============================================================================
# test_table1.py: the Table I check of encoder and mux
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from udslice import table1
from udslice.char import spice
from udslice.table1 import Table1Error, Vector

ROOT = Path(__file__).resolve().parent.parent
TT = spice.corners()["tt"]
VDD = TT.vdd


def swapped(vector):
    """A hand-written wrong table: SEL0 and SEL1 exchanged, so 000 passes Y and 001, 010 pass 0."""
    right = table1.expected(vector)
    triplet = (vector.m2, vector.m1, vector.m0)
    if triplet == (0, 0, 0):
        return {**right, "PP": vector.y}
    if triplet in ((0, 0, 1), (0, 1, 0)):
        return {**right, "PP": 0}
    return right


def ideal(chosen, table=table1.expected, vdd=VDD):
    return {number: {output: table(vector)[output] * vdd for output in table1.OUTPUTS}
            for number, vector in enumerate(chosen)}


# ----------------------------------------------------------------------------
# Vectors and judgement
# ----------------------------------------------------------------------------

def test_sixty_four_distinct_vectors():
    chosen = table1.vectors()
    assert len(chosen) == 64 and len(set(chosen)) == 64


@pytest.mark.parametrize("vector, pp, neg, e", [
    (Vector(0, 0, 0, 1, 1, 1), 0, 0, 1),      # +0: E = 1 whatever the sign
    (Vector(1, 1, 1, 0, 0, 0), 1, 1, 0),      # -0: all ones, E = 0
    (Vector(0, 1, 1, 0, 0, 1), 1, 0, 1),      # +2M passes YP
    (Vector(1, 0, 1, 1, 1, 0), 0, 1, 1),      # -M passes Y_N, negative multiplicand
])
def test_expected_rows(vector, pp, neg, e):
    assert table1.expected(vector) == {"PP": pp, "NEG": neg, "E": e}


def test_ideal_levels_match():
    chosen = table1.vectors()
    lines, misses = table1.judge("tt", VDD, chosen, ideal(chosen))
    assert misses == 0 and len(lines) == 64 and all(line.endswith(" ok") for line in lines)


def test_wrong_table_fails():
    chosen = table1.vectors()
    _, misses = table1.judge("tt", VDD, chosen, ideal(chosen), table=swapped)
    assert misses == 12     # 000 with Y = 1 (4 vectors), 001 and 010 with Y = 1 (8)


@pytest.mark.parametrize("share, settled", [(0.099, True), (0.101, False), (0.5, False), (0.901, True),
                                            (0.899, False)])
def test_level_within_ten_percent_of_a_rail(share, settled):
    chosen = table1.vectors()[:1]
    measured = ideal(chosen)
    measured[0]["PP"] = share * VDD
    lines, misses = table1.judge("tt", VDD, chosen, measured)
    if settled:
        assert "not settled" not in lines[0]
    else:
        assert misses == 1 and "PP not settled" in lines[0]


def test_missing_or_garbled_samples_fail():
    output = "SAMPLE 0 0.0 0.0 1.8\nSAMPLE 1 0.0 0.0 1.8\n"
    assert len(table1.samples(output, 2)) == 2
    with pytest.raises(Table1Error, match="no levels for 1 of 3"):
        table1.samples(output, 3)
    with pytest.raises(Table1Error, match="no level"):
        table1.samples("SAMPLE 0 0.0 nan? 1.8\n", 1)
    with pytest.raises(Table1Error, match="2 levels"):
        table1.samples("SAMPLE 0 0.0 1.8\n", 1)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(Table1Error, match="no extracted netlist"):
        table1.check(tmp_path, [TT], [tmp_path / "absent.spice", tmp_path / "absent_too.spice"])
    done = subprocess.run([sys.executable, "-m", "udslice.table1", "--netlists", str(tmp_path), "--out",
                           str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and "no extracted netlist" in done.stderr


# ----------------------------------------------------------------------------
# Simulated schematics
# ----------------------------------------------------------------------------

def test_schematics_against_the_right_and_a_wrong_table(tmp_path):
    """The sized schematics at tt pass Table I and fail the swapped table on PP only."""
    netlists = []
    for cell in (table1.ENCODER, table1.MUX):
        sized = tmp_path / f"{cell}.cdl"
        subprocess.run([sys.executable, "-m", "udslice.sizes", cell, str(sized)], cwd=ROOT, check=True)
        netlists.append(sized)
    chosen = table1.vectors()
    measured = table1.simulate(tmp_path / "spice", TT, netlists, chosen)
    assert table1.judge("tt", VDD, chosen, measured)[1] == 0
    lines, misses = table1.judge("tt", VDD, chosen, measured, table=swapped)
    assert misses == 12
    assert all("NEG" not in line.split("MISS")[-1] and "E should" not in line for line in lines if "MISS" in line)
