# ============================================================================
# test_bal_dcvs_second_sim.py: DCVS balance bench against a second transient
# ============================================================================

import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import size_sweep as plain  # noqa: E402

BENCH = ROOT / "benches" / "bal_csa_dcvs.sp"
CELLS = ("udslice_csa_dcvs_sum_x1", "udslice_csa_dcvs_carry_x1")
# UDSLICE_DCVS_NETLISTS points the test at another folder of netlists, such as sized schematics.
FOLDER = Path(os.environ.get("UDSLICE_DCVS_NETLISTS", ROOT / "build" / "extracted"))
CORNER = "tt"
RAMP = 0.1          # ns rail to rail, as in the bench
TOLERANCE = 0.05

ARC = re.compile(r"(s|sn|co|con)_([abc])([rf])_([01])([01])$")
NODES = {"s": "s", "sn": "s_n", "co": "co", "con": "co_n"}


# ----------------------------------------------------------------------------
# Balance bench, once
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    try:
        return plain.joined(FOLDER, CELLS, tmp_path_factory.mktemp("netlists") / "dcvs.spice", "UDSLICE_DCVS_NETLISTS")
    except plain.BenchError as error:
        pytest.fail(str(error))


@pytest.fixture(scope="module")
def bench(netlist, tmp_path_factory):
    return plain.run(plain.deck(BENCH, netlist, CORNER), tmp_path_factory.mktemp("bal_csa_dcvs"))


def arcs(text, prefix):
    return sorted(name for name in re.findall(r"(?m)^\s*(\w+)\s*=", text) if ARC.match(name)
                  and ARC.match(name)[1] == prefix)


def edges(text, true, complement):
    """{edge: (true delay, complement delay)} in s, for every edge that the bench measured on both."""
    values = plain.figures(text, arcs(text, true) + arcs(text, complement))
    pairs = {}
    for name in arcs(text, true):
        edge = name.removeprefix(f"{true}_")
        if f"{complement}_{edge}" in values:
            pairs[edge] = (values[name], values[f"{complement}_{edge}"])
    return pairs


# ----------------------------------------------------------------------------
# Second transient of one edge
# ----------------------------------------------------------------------------

def second_deck(netlist, edge):
    """The edge alone, reached from the opposite input state, with each complement from its own source."""
    moving, direction, *others = re.match(r"([abc])([rf])_([01])([01])$", edge).groups()
    start = dict(zip([line for line in "abc" if line != moving], map(int, others)))
    start[moving] = 0 if direction == "r" else 1
    level = {0: "0", 1: "{vdd}"}
    sources = []
    for order, line in enumerate("abc"):
        for suffix, flip in (("", 0), ("_n", 1)):
            first, then = start[line] ^ 1 ^ flip, start[line] ^ flip
            settle = 0.2 + 0.3 * order
            points = f"0 {level[first]} {settle:.2f}n {level[first]} {settle + RAMP:.2f}n {level[then]}"
            if line == moving:
                points += f" 2.00n {level[then]} {2 + RAMP:.2f}n {level[first]}"
            sources.append(f"v{line}{suffix} {line}{suffix} 0 pwl({points})")
    trigger = "rise" if direction == "r" else "fall"
    measures = []
    for name, node in NODES.items():
        measures += [f".meas tran {name}_delay trig v({moving}) val={{vdd/2}} td=2n {trigger}=1 "
                     f"targ v({node}) val={{vdd/2}} td=2n cross=1",
                     f".meas tran {name}_before find v({node}) at=1.95n",
                     f".meas tran {name}_after find v({node}) at=3n"]
    return "\n".join([
        f"second edge {edge}",
        ".param vdd = 1.8",
        "vdd vdd 0 {vdd}",
        *sources,
        "xsum   a a_n b b_n c c_n s  s_n  vdd 0 vdd 0 udslice_csa_dcvs_sum_x1",
        "xcarry a a_n b b_n c c_n co co_n vdd 0 vdd 0 udslice_csa_dcvs_carry_x1",
        "xls vdd 0 0 vdd s s_n s1 s1_n vdd 0 vdd 0 udslice_csa_dcvs_sum_x1",
        "xlc vdd 0 0 vdd s s_n s2 s2_n vdd 0 vdd 0 udslice_csa_dcvs_carry_x1",
        "cws s 0 0.42f",
        "cwsn s_n 0 0.42f",
        "xcs co co_n vdd 0 0 vdd c1 c1_n vdd 0 vdd 0 udslice_csa_dcvs_sum_x1",
        "xcc co co_n vdd 0 0 vdd c2 c2_n vdd 0 vdd 0 udslice_csa_dcvs_carry_x1",
        "cwc co 0 0.67f",
        "cwcn co_n 0 0.67f",
        ".tran 2p 3.2n 0 2p",
        *measures,
        ".end",
    ])


def second(netlist, edge, folder, names):
    deck = folder / "second.sp"
    deck.write_text(second_deck(netlist, edge))
    wanted = [f"{name}_{what}" for name in names for what in ("delay", "before", "after")]
    return plain.figures(plain.run(plain.deck(deck, netlist, CORNER), folder), wanted)


def moved(values, name, rising):
    vdd = plain.CORNERS[CORNER][1]
    before, after = values[f"{name}_before"], values[f"{name}_after"]
    return before < vdd / 2 < after if rising else after < vdd / 2 < before


# ----------------------------------------------------------------------------
# One delay and one skew
# ----------------------------------------------------------------------------

def test_slow_fall_of_s_matches_second_transient(netlist, bench, tmp_path):
    figure = plain.figures(bench, ("s_fall_ps",))["s_fall_ps"]
    values = plain.figures(bench, arcs(bench, "s"))
    name = next((name for name, value in values.items() if abs(value * 1e12 - figure) < 0.01), None)
    assert name, f"no arc of the bench gives s_fall_ps = {figure}"

    edge = name.removeprefix("s_")
    result = second(netlist, edge, tmp_path, ["s"])
    assert moved(result, "s", rising=False), f"S does not fall on edge {edge} in the second transient"
    assert abs(result["s_delay"] * 1e12 - figure) <= TOLERANCE * figure, \
        f"s_fall_ps: bench {figure:.1f} ps on {edge}, second transient {result['s_delay'] * 1e12:.1f} ps"


def test_largest_carry_skew_matches_second_transient(netlist, bench, tmp_path):
    figures = plain.figures(bench, ("co_skew_ps", "co_skew_pct", "co_rise_ps", "co_fall_ps",
                                    "con_rise_ps", "con_fall_ps"))
    pairs = edges(bench, "co", "con")
    assert len(pairs) == 12
    edge = max(pairs, key=lambda key: abs(pairs[key][0] - pairs[key][1]))
    true_delay, complement_delay = pairs[edge]
    assert abs(abs(true_delay - complement_delay) * 1e12 - figures["co_skew_ps"]) < 0.01

    result = second(netlist, edge, tmp_path, ["co", "con"])
    rising = edge[1] == "r"
    assert moved(result, "co", rising) and moved(result, "con", not rising), \
        f"CO and CO_N do not move apart on edge {edge} in the second transient"
    mean = sum(figures[name] for name in ("co_rise_ps", "co_fall_ps", "con_rise_ps", "con_fall_ps")) / 4
    skew = (result["co_delay"] - result["con_delay"]) * 1e12
    bench_skew = (true_delay - complement_delay) * 1e12
    assert abs(skew - bench_skew) <= TOLERANCE * mean, \
        f"CO minus CO_N on {edge}: bench {bench_skew:.1f} ps, second transient {skew:.1f} ps"
    assert abs(100 * abs(skew) / mean - figures["co_skew_pct"]) <= 100 * TOLERANCE, \
        f"co_skew_pct {figures['co_skew_pct']:.1f}, second transient {100 * abs(skew) / mean:.1f}"


# ----------------------------------------------------------------------------
# Edge table of the bench
# ----------------------------------------------------------------------------

def test_edge_pairs_refuse_garbled_output():
    with pytest.raises(plain.BenchError):
        edges("co_ar_10 = 1.2e-10\ncon_ar_10 = failed\n", "co", "con")
