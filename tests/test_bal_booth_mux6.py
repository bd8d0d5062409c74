# ============================================================================
# test_bal_booth_mux6.py: Booth mux balance bench and a second transient
# ============================================================================

import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bal_booth_mux6 as generator  # noqa: E402
import size_sweep as plain  # noqa: E402

from udslice.char import spice  # noqa: E402

BENCH = ROOT / "benches" / "bal_booth_mux6.sp"
CELLS = ("udslice_booth_mux6_x1", "udslice_csa_static_x1")
# UDSLICE_BOOTH_NETLISTS points the test at another folder of netlists, such as sized schematics.
FOLDER = Path(os.environ.get("UDSLICE_BOOTH_NETLISTS", ROOT / "build" / "extracted"))
CORNER = "tt"
TOLERANCE = 0.05


# ----------------------------------------------------------------------------
# Generated deck
# ----------------------------------------------------------------------------

def test_committed_deck_is_the_generators():
    assert BENCH.read_text() == generator.deck()


def test_walk_takes_every_ordered_pair_once():
    pairs = generator.circuit()
    assert len(pairs) == 30 and len(set(pairs)) == 30
    assert all(now != then for now, then in pairs)
    assert all(pairs[k][1] == pairs[k + 1][0] for k in range(len(pairs) - 1))


def test_every_select_change_moves_pp():
    names = re.findall(r"(?m)^\.meas tran (sel_(?:rise|fall)_\d+) ", BENCH.read_text())
    assert len(names) == 30
    data = re.findall(r"(?m)^\.meas tran (data_(?:rise|fall)_\d+) ", BENCH.read_text())
    assert {name.split("_")[1] for name in data} == {"rise", "fall"}


def test_data_for_refuses_selects_that_always_agree():
    assert generator.data_for(1, 4, 0, 0) == (0, 0)
    with pytest.raises(ValueError):
        generator.data_for(2, 2, 0, 0)


# ----------------------------------------------------------------------------
# Second transient of the worst select rise
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    try:
        return plain.joined(FOLDER, CELLS, tmp_path_factory.mktemp("netlists") / "booth.spice", "UDSLICE_BOOTH_NETLISTS")
    except plain.BenchError as error:
        pytest.fail(str(error))


def state_before(step_number):
    """(selected, y, yp) just before a step of the generated walk."""
    selected, y, yp = 0, 0, 0
    for step in generator.events()[:step_number]:
        if step[0].startswith("sel"):
            selected = int(step[2][3:])
        elif step[0] == "y":
            y = step[1]
        else:
            yp = step[1]
    return selected, y, yp


def second_deck(netlist, step_number):
    """The one select change alone: the old select high from the start, the swap at 1 ns."""
    selected, y, yp = state_before(step_number)
    step = generator.events()[step_number]
    new = int(step[2][3:])
    assert int(step[0][3:]) == selected
    process, vdd, temp = plain.CORNERS[CORNER]
    lines = [f"second transient of step {step_number}", *spice.models(process), f".temp {temp}",
             f'.include "{netlist}"', f".param vdd = {vdd}", "vdd vdd 0 {vdd}"]
    for k in range(generator.SELECTS):
        start = 1 if k == selected else 0
        end = 1 if k == new else 0
        lines.append(f"vsel{k} sel{k} 0 pwl(0 {{vdd*{start}}} 1n {{vdd*{start}}} 1.1n {{vdd*{end}}})")
    lines += [f"vy y 0 {{vdd*{y}}}", f"vy_n y_n 0 {{vdd*{1 - y}}}", f"vyp yp 0 {{vdd*{yp}}}",
              f"vyp_n yp_n 0 {{vdd*{1 - yp}}}",
              "xmux sel0 sel1 sel2 sel3 sel4 sel5 y y_n yp yp_n pp vdd 0 vdd 0 udslice_booth_mux6_x1",
              "xload pp 0 0 load_s load_co vdd 0 vdd 0 udslice_csa_static_x1", "cwire pp 0 0.21f",
              ".tran 5p 4n",
              f".meas tran second trig v(sel{new}) val={{vdd/2}} rise=1 targ v(pp) val={{vdd/2}} rise=1", ".end", ""]
    return "\n".join(lines)


def test_worst_select_rise_against_second_transient(netlist, tmp_path):
    output = plain.run(plain.deck(BENCH, netlist, CORNER), tmp_path / "bench")
    found = dict((name.lower(), float(value)) for name, value in
                 re.findall(r"(?m)^\s*(sel_rise_\d+|sel_rise_ps|pp_rise_ps|pp_fall_ps)\s*=\s*(\S+)", output))
    steps = {name: value for name, value in found.items() if re.match(r"sel_rise_\d+$", name)}
    worst = max(steps, key=steps.get)
    assert found["sel_rise_ps"] == pytest.approx(steps[worst] * 1e12, rel=1e-4)
    assert found["pp_rise_ps"] >= found["sel_rise_ps"] * (1 - 1e-6)

    second = plain.run(second_deck(netlist, int(worst.rsplit("_", 1)[1])), tmp_path / "second")
    value = float(re.search(r"(?m)^\s*second\s*=\s*(\S+)", second)[1])
    assert abs(value - steps[worst]) <= TOLERANCE * value, f"bench {steps[worst]:.4g} s, second {value:.4g} s"
