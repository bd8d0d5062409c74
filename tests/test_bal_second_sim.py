# ============================================================================
# test_bal_second_sim.py: balance bench against a second transient
# ============================================================================

import os
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import size_sweep as plain  # noqa: E402

# UDSLICE_CSA_NETLIST points the test at another netlist, such as a sized schematic.
NETLIST = Path(os.environ.get("UDSLICE_CSA_NETLIST", ROOT / "build" / "extracted" / "udslice_csa_static_x1.spice"))
CORNER = "tt"
RAMP = 0.1          # ns rail to rail, as in the bench
TOLERANCE = 0.05

ARC = re.compile(r"(s|co)_([abc])([rf])_([01])([01])$")
ARCS = [f"{output}_{line}{edge}_{first}{second}" for output in ("s", "co") for line in "abc" for edge in "rf"
        for first in "01" for second in "01"]


# ----------------------------------------------------------------------------
# Balance bench, once
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def netlist():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: the build writes it with signoff extract, or set UDSLICE_CSA_NETLIST")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    return NETLIST.resolve()


@pytest.fixture(scope="module")
def bench(netlist, tmp_path_factory):
    folder = tmp_path_factory.mktemp("bal_csa_static")
    return plain.run(plain.deck(plain.BENCH, netlist, CORNER), folder)


def worst_arc(text, output, figure):
    """The arc whose delay the bench reports as the figure."""
    names = [name for name in ARCS if name.startswith(f"{output}_") and re.search(rf"(?m)^\s*{name}\s*=", text)]
    values = plain.figures(text, names + [figure])
    for name in names:
        if abs(values[name] * 1e12 - values[figure]) < 0.01:
            return name, values[name]
    pytest.fail(f"no arc of the bench gives {figure} = {values[figure]}")


# ----------------------------------------------------------------------------
# Second transient of one edge
# ----------------------------------------------------------------------------

def second_deck(netlist, arc):
    """The arc's edge alone, reached from the opposite input state, on a finer time step."""
    output, moving, edge, *others = ARC.match(arc).groups()
    start = dict(zip([line for line in "abc" if line != moving], map(int, others)))
    start[moving] = 0 if edge == "r" else 1
    level = {0: "0", 1: "{vdd}"}
    sources = []
    for order, line in enumerate("abc"):
        first, then = start[line] ^ 1, start[line]
        settle = 0.2 + 0.3 * order
        points = f"0 {level[first]} {settle:.2f}n {level[first]} {settle + RAMP:.2f}n {level[then]}"
        if line == moving:
            points += f" 2.00n {level[then]} {2 + RAMP:.2f}n {level[first]}"
        sources.append(f"v{line} {line} 0 pwl({points})")
    return "\n".join([
        f"second edge of {arc}",
        ".param vdd = 1.8",
        "vdd vdd 0 {vdd}",
        *sources,
        "xdut     a  b   c   s      co      vdd 0 vdd 0 udslice_csa_static_x1",
        "xload_s  0  vdd s   s_next co_next vdd 0 vdd 0 udslice_csa_static_x1",
        "cwire_s  s  0   0.21f",
        "xload_co co 0   vdd s_far  co_far  vdd 0 vdd 0 udslice_csa_static_x1",
        "cwire_co co 0   0.67f",
        ".tran 2p 3n 0 2p",
        f".meas tran delay  trig v({moving}) val={{vdd/2}} td=2n {'rise' if edge == 'r' else 'fall'}=1 "
        f"targ v({output}) val={{vdd/2}} td=2n cross=1",
        f".meas tran before find v({output}) at=1.95n",
        f".meas tran after  find v({output}) at=3n",
        ".end",
    ])


@pytest.mark.parametrize("output, figure, rising", [("s", "s_rise_ps", True), ("co", "co_fall_ps", False)])
def test_figure_matches_second_transient(netlist, bench, tmp_path, output, figure, rising):
    arc, delay = worst_arc(bench, output, figure)

    deck = tmp_path / "second.sp"
    deck.write_text(second_deck(netlist, arc))
    second = plain.figures(plain.run(plain.deck(deck, netlist, CORNER), tmp_path), ("delay", "before", "after"))

    vdd = plain.CORNERS[CORNER][1]
    moved_up = second["before"] < vdd / 2 < second["after"]
    moved_down = second["after"] < vdd / 2 < second["before"]
    assert (moved_up if rising else moved_down), f"{arc} does not {'rise' if rising else 'fall'} in the second transient"
    assert abs(second["delay"] - delay) <= TOLERANCE * delay, \
        f"{figure}: bench {delay * 1e12:.1f} ps on {arc}, second transient {second['delay'] * 1e12:.1f} ps"


# ----------------------------------------------------------------------------
# Output parser
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    "",
    "s_fall_ps = 1.9e+02\n",
    "s_rise_ps = failed\n",
    "s_rise_ps = 2.1e+02.5\n",
    "s_rise_ps = nan\n",
    "Error: measure s_rise_ps : no such vector\n",
])
def test_parser_refuses_missing_or_garbled(text):
    with pytest.raises(plain.BenchError):
        plain.figures(text, ("s_rise_ps",))
