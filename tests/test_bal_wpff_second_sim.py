# ============================================================================
# test_bal_wpff_second_sim.py: flip-flop balance bench against a second transient
# ============================================================================

import os
import re
import sys
from pathlib import Path

import pytest

from udslice import sizes

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import size_sweep as plain  # noqa: E402

BENCH = ROOT / "benches" / "bal_wpff.sp"
CELLS = ("udslice_wpff_x1", "udslice_csa_static_x1")
# UDSLICE_WPFF_NETLISTS points the test at another folder of netlists, such as sized schematics.
FOLDER = Path(os.environ.get("UDSLICE_WPFF_NETLISTS", ROOT / "build" / "extracted"))
CORNER = "tt"
RAMP = 0.1          # ns rail to rail, as in the bench
TOLERANCE = 0.05

# capture: (Q edge name, Q_N edge name) in the bench
CAPTURES = {1: ("q_rise_d1", "qn_fall_d1"), 0: ("q_fall_d0", "qn_rise_d0")}


# ----------------------------------------------------------------------------
# Balance bench, once
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    try:
        return plain.joined(FOLDER, CELLS, tmp_path_factory.mktemp("netlists") / "wpff.spice", "UDSLICE_WPFF_NETLISTS")
    except plain.BenchError as error:
        pytest.fail(str(error))


@pytest.fixture(scope="module")
def bench(netlist, tmp_path_factory):
    return plain.run(plain.deck(BENCH, netlist, CORNER), tmp_path_factory.mktemp("bal_wpff"))


def delays(text):
    """{(output, level captured): delay in s} from the bench's figures."""
    values = plain.figures(text, ("q_rise_ps", "q_fall_ps", "qn_rise_ps", "qn_fall_ps"))
    return {("q", 1): values["q_rise_ps"] * 1e-12, ("q", 0): values["q_fall_ps"] * 1e-12,
            ("q_n", 1): values["qn_fall_ps"] * 1e-12, ("q_n", 0): values["qn_rise_ps"] * 1e-12}


# ----------------------------------------------------------------------------
# Second transient of one capture
# ----------------------------------------------------------------------------

def second_deck(level):
    """One capture of level at 2 ns, after a capture of the other level at 0.3 ns, on a finer time step."""
    high, low = "{vdd}", "0"
    start, then = (low, high) if level else (high, low)
    measures = []
    for output in ("q", "q_n"):
        measures += [f".meas tran {output}_delay trig v(clk) val={{vdd/2}} td=1.9n rise=1 "
                     f"targ v({output}) val={{vdd/2}} td=1.9n cross=1",
                     f".meas tran {output}_before find v({output}) at=1.95n",
                     f".meas tran {output}_after find v({output}) at=3.4n"]
    return "\n".join([
        f"second capture of D = {level}",
        ".param vdd = 1.8",
        "vdd vdd 0 {vdd}",
        f"vclk clk 0 pwl(0 0 0.30n 0 {0.3 + RAMP:.2f}n {{vdd}} 1.00n {{vdd}} {1 + RAMP:.2f}n 0 "
        f"2.00n 0 {2 + RAMP:.2f}n {{vdd}})",
        f"vd d 0 pwl(0 {start} 1.20n {start} {1.2 + RAMP:.2f}n {then})",
        "xdut d clk q q_n vdd 0 vdd 0 udslice_wpff_x1",
        "xlq q 0 vdd lq_s lq_co vdd 0 vdd 0 udslice_csa_static_x1",
        "cwq q 0 0.21f",
        "xlqn q_n 0 vdd lqn_s lqn_co vdd 0 vdd 0 udslice_csa_static_x1",
        "cwqn q_n 0 0.21f",
        ".tran 2p 3.5n 0 2p",
        *measures,
        ".end",
    ])


def second(netlist, level, folder):
    deck = folder / "second.sp"
    deck.write_text(second_deck(level))
    wanted = [f"{output}_{what}" for output in ("q", "q_n") for what in ("delay", "before", "after")]
    return plain.figures(plain.run(plain.deck(deck, netlist, CORNER), folder), wanted)


def moved(values, output, rising):
    vdd = plain.CORNERS[CORNER][1]
    before, after = values[f"{output}_before"], values[f"{output}_after"]
    return before < vdd / 2 < after if rising else after < vdd / 2 < before


# ----------------------------------------------------------------------------
# One delay and the skew
# ----------------------------------------------------------------------------

def test_slower_q_delay_matches_second_transient(netlist, bench, tmp_path):
    found = delays(bench)
    level = max((1, 0), key=lambda captured: found[("q", captured)])
    figure = found[("q", level)]

    result = second(netlist, level, tmp_path)
    assert moved(result, "q", rising=bool(level)), f"Q does not follow D = {level} in the second transient"
    assert abs(result["q_delay"] - figure) <= TOLERANCE * figure, \
        f"CLK to Q capturing {level}: bench {figure * 1e12:.1f} ps, second transient {result['q_delay'] * 1e12:.1f} ps"


def test_skew_matches_second_transient(netlist, bench, tmp_path):
    figures = plain.figures(bench, ("q_skew_ps", "q_skew_pct"))
    found = delays(bench)
    skews = {level: found[("q", level)] - found[("q_n", level)] for level in (1, 0)}
    level = max(skews, key=lambda captured: abs(skews[captured]))
    assert abs(abs(skews[level]) * 1e12 - figures["q_skew_ps"]) < 0.01

    result = second(netlist, level, tmp_path)
    assert moved(result, "q", bool(level)) and moved(result, "q_n", not level), \
        f"Q and Q_N do not move apart capturing {level} in the second transient"
    mean = sum(found.values()) / 4
    skew = result["q_delay"] - result["q_n_delay"]
    assert abs(skew - skews[level]) <= TOLERANCE * mean, \
        f"Q minus Q_N capturing {level}: bench {skews[level] * 1e12:.1f} ps, second transient {skew * 1e12:.1f} ps"
    assert abs(100 * abs(skew) / mean - figures["q_skew_pct"]) <= 100 * TOLERANCE, \
        f"q_skew_pct {figures['q_skew_pct']:.1f}, second transient {100 * abs(skew) / mean:.1f}"


# ----------------------------------------------------------------------------
# A slave that never writes
# ----------------------------------------------------------------------------
# A 4 um keeper against a minimum stack holds the slave, so Q never moves.

def test_missed_output_fails_naming_the_arc(netlist, tmp_path):
    widths = sizes.read(sizes.CELLS / CELLS[0] / "sizes.toml") | {"wsw": 0.42, "wsp": 4.0}
    table = tmp_path / "stuck.toml"
    table.write_text("[groups]\n" + "".join(f"{name} = {value}\n" for name, value in widths.items()))
    stuck = sizes.fill(sizes.CELLS / CELLS[0] / f"{CELLS[0]}.cdl", table, tmp_path / "stuck.cdl")
    load = re.search(r"(?ims)^\.subckt\s+udslice_csa_static_x1\b.*?^\.ends\b[^\n]*", netlist.read_text())
    assert load, f"{netlist} has no udslice_csa_static_x1"
    joined = tmp_path / "stuck.spice"
    joined.write_text(stuck.read_text() + "\n" + load[0] + "\n")

    output = plain.run(plain.deck(BENCH, joined, CORNER), tmp_path / "run")
    assert re.search(r"measure\s+q_rise_d1\b.*out of interval", output), "the bench does not name the missed arc"
    with pytest.raises(plain.BenchError):
        plain.figures(output, ("q_mismatch_pct", "q_skew_pct"))
