# ============================================================================
# test_hist_csa_dcvs_sum.py: post script of the sum slice history bench
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import hist_csa_dcvs_sum as history  # noqa: E402

CASES = ROOT / "tests" / "cases" / "hist"
LIBERTY = CASES / "sum.lib"      # S from C positive cell_fall: 200 ps at 40 ps and 2.5 fF


def log(delay_ps=200.0, level_pct=100.0):
    return (f"rise_before         =  1.42850e-10\ns_before_pct        =  {level_pct:.5e}\n"
            f"delay_ps            =  {delay_ps:.5e}\n")


# ----------------------------------------------------------------------------
# Figure against the table
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("delay, error", [(210.02, 5.01), (209.98, 4.99), (189.98, -5.01), (190.02, -4.99)])
def test_error_on_both_sides_of_the_limit(delay, error):
    found = history.figures(log(delay), LIBERTY)
    assert found["table_ps"] == pytest.approx(200.0)
    assert found["error_pct"] == pytest.approx(error, abs=1e-9)


def test_table_is_the_positive_fall_at_the_bench_point():
    assert history.table_ps(LIBERTY) == pytest.approx(200.0)


@pytest.mark.parametrize("level, passes", [(89.9, False), (90.1, True)])
def test_s_must_be_high_before_c_falls(level, passes):
    if passes:
        assert history.figures(log(200.0, level), LIBERTY)["error_pct"] == pytest.approx(0.0)
    else:
        with pytest.raises(history.HistoryError, match="did not finish"):
            history.figures(log(200.0, level), LIBERTY)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    "",
    "s_before_pct = 100\n",
    "s_before_pct = 100\ndelay_ps = failed\n",
    "s_before_pct = 100\ndelay_ps = 200\ndelay_ps = 201\n",
])
def test_garbled_log_fails(text):
    with pytest.raises(history.HistoryError):
        history.figures(text, LIBERTY)


@pytest.mark.parametrize("name, message", [
    ("missing.lib", "cannot read"),
    ("two_positive.lib", "not one"),
    ("off_grid.lib", "not on the grid"),
    ("cut.lib", "never closed"),
])
def test_bad_liberty_fails(name, message):
    with pytest.raises(history.HistoryError, match=message):
        history.figures(log(), CASES / name)


def test_liberty_without_the_cell_fails():
    with pytest.raises(history.HistoryError, match="no cell"):
        history.table_ps(ROOT / "tests" / "cases" / "liberty" / "nand2.lib")


def test_unknown_corner_fails():
    with pytest.raises(history.HistoryError, match="no corner"):
        history.liberty_of("nokit")


def test_main_fails_without_its_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert history.main() == 1
    assert "cannot read the bench's log" in capsys.readouterr().err

    monkeypatch.delenv("SIGNOFF_CORNER")
    assert history.main() == 1


def test_main_prints_both_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(log(200.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert history.main() == 0
    printed = capsys.readouterr().out.split("\n")
    assert printed[0].startswith("table_ps = ") and printed[1].startswith("error_pct = ")
