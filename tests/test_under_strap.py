# ============================================================================
# test_under_strap.py: strap check of the routed block on small DEF cases
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block"
LEF = CASES / "cell.lef"

spec = importlib.util.spec_from_file_location("under_strap", ROOT / "block" / "under_strap.py")
under_strap = importlib.util.module_from_spec(spec)
spec.loader.exec_module(under_strap)


def run(capsys, case, lef=LEF):
    status = under_strap.main([str(CASES / case), str(lef)])
    return status, capsys.readouterr().out


# ----------------------------------------------------------------------------
# Strap edges
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["strap_inside_left.def", "strap_inside_right.def"])
def test_strap_one_dbu_inside_passes(capsys, case):
    status, out = run(capsys, case)
    assert status == 0
    assert "slice at" in out and "PASS" in out


@pytest.mark.parametrize("case", ["strap_short_left.def", "strap_short_right.def"])
def test_strap_one_dbu_short_fails(capsys, case):
    status, out = run(capsys, case)
    assert status == 1
    assert "FAIL: none of 1" in out


def test_strap_ending_inside_the_cell_fails(capsys):
    status, out = run(capsys, "strap_ends_in_cell.def")
    assert status == 1
    assert "FAIL" in out


def test_strap_in_two_pieces_passes(capsys):
    status, out = run(capsys, "strap_split.def")
    assert status == 0


def test_strap_as_rect_passes(capsys):
    status, out = run(capsys, "strap_rect.def")
    assert status == 0


def test_other_net_or_layer_fails(capsys):
    status, out = run(capsys, "strap_wrong_net_layer.def")
    assert status == 1
    assert "FAIL" in out


# ----------------------------------------------------------------------------
# Two compressors
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["two_near_first.def", "two_near_last.def"])
def test_two_slices_either_order(capsys, case):
    status, out = run(capsys, case)
    assert status == 0
    assert "near at (20.000, 5.440) under the VDD strap x = 23.110 to 24.710" in out
    assert "far at" not in out
    assert "PASS: 1 of 2" in out


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["garbled_coordinate.def", "garbled_truncated.def", "no_such_file.def"])
def test_bad_def_fails(capsys, case):
    status, out = run(capsys, case)
    assert status == 1
    assert "FAIL" in out and "PASS" not in out


@pytest.mark.parametrize("lef", ["cell_no_size.lef", "no_such_file.lef"])
def test_bad_lef_fails(capsys, lef):
    status, out = run(capsys, "strap_inside_left.def", CASES / lef)
    assert status == 1
    assert "FAIL" in out


# ----------------------------------------------------------------------------
# Cell to look for
# ----------------------------------------------------------------------------

def test_only_the_named_cell_counts(capsys):
    lef = str(CASES / "two_kinds.lef")
    assert under_strap.main([str(CASES / "two_kinds.def"), lef, "--cell", "udslice_csa_dcvs_sum_x1"]) == 0
    assert "sum_near at (20.000, 8.160)" in capsys.readouterr().out
    assert under_strap.main([str(CASES / "two_kinds.def"), lef]) == 1
    assert "FAIL: none of 1 udslice_csa_static_x1" in capsys.readouterr().out


def test_cell_missing_from_the_lef_fails(capsys):
    status = under_strap.main([str(CASES / "two_kinds.def"), str(LEF), "--cell", "udslice_csa_dcvs_sum_x1"])
    assert status == 1
    assert "no MACRO udslice_csa_dcvs_sum_x1" in capsys.readouterr().out
