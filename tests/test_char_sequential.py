# ============================================================================
# test_char_sequential.py: flip-flop characterisation and its Liberty
# ============================================================================

import json
import re
from pathlib import Path

import pytest

from udslice import liberty, sizes
from udslice.char import sequential, spice, writer
from udslice.char.characterise import CharError, settings

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "char"
TABLE = settings(CASES / "sequential.toml")
TT = spice.corners()["tt"]
FLOP = "udslice_wpff_x1"


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return sizes.write(FLOP, tmp_path_factory.mktemp("cdl") / f"{FLOP}.cdl")


def plan_of(netlist, table=TABLE, reverse_ends=False):
    return sequential.Plan(sequential.Flop.read(FLOP, netlist, table), TT, table, reverse_ends=reverse_ends)


def run_plan(plan, folder):
    return spice.run(plan.deck(spice.models(TT.process)), folder)


@pytest.fixture(scope="module")
def whole(netlist, tmp_path_factory):
    """The plan of the one-point grid, ngspice's output and the result read from it."""
    plan = plan_of(netlist)
    output = run_plan(plan, tmp_path_factory.mktemp("whole"))
    return plan, output, plan.read(output)


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def only(plan, kind, edge):
    """The plan cut to its reference run and one search."""
    plan.runs = [run for run in plan.runs if run.kind == "reference"]
    plan.searches = [search for search in plan.searches if (search.kind, search.edge) == (kind, edge)]
    return plan


def test_search_gives_one_value_for_either_order_of_its_ends(netlist, tmp_path):
    values = []
    for reverse in (False, True):
        plan = only(plan_of(netlist, reverse_ends=reverse), "setup", "rise")
        output = run_plan(plan, tmp_path / str(reverse))
        values.append(plan.constraints({0: parse_search(output, 0)})["setup_rise"])
    assert plan.searches[0].ends[0] > 0 > plan.searches[0].ends[1]
    assert values[0] == values[1]


def parse_search(output, index):
    words = re.search(rf"(?m)^SEARCH {index} (.*)$", output)[1].split()
    return [float(word) for word in words], words


@pytest.mark.parametrize("ends, message", [
    ((0.5e-9, 0.6e-9), "neither end passes"),
    ((-0.6e-9, -0.5e-9), "both ends pass"),
])
def test_search_without_a_passing_and_a_failing_end_fails(netlist, tmp_path, ends, message):
    plan = only(plan_of(netlist), "setup", "rise")
    plan.searches[0].ends = ends
    output = run_plan(plan, tmp_path)
    with pytest.raises(CharError, match=rf"setup_rising of data rise at clock slew 0.04 ns.*{message}"):
        plan.constraints({0: parse_search(output, 0)})


# ----------------------------------------------------------------------------
# Missing and garbled figures
# ----------------------------------------------------------------------------

def test_whole_run_reads(whole):
    _, _, result = whole
    assert [arc["output_edge"] for arc in result["arcs"]] == ["rise", "fall", "fall", "rise"]
    assert len(result["leakage"]) == 8 and result["leakage"][0]["when"] == "!CLK&!D&!Q"
    constraints = result["constraints"]
    assert constraints["setup_rise"][0][0] > constraints["hold_rise"][0][0]
    assert 0 < constraints["pulse_high"][0] < 1


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"(?m)^SEQ 0 .*\n", "", r"arc CLK to Q at slew 0.04 ns, load 0.0025 pF gave no figure"),
    (r"(?m)^(SEQ 0) \S+", r"\1 failed", r"arc CLK to Q at slew 0.04 ns, load 0.0025 pF gave no figure"),
    (r"(?m)^(SEQ 0( \S+){5}) \S+", r"\1", r"arc CLK to Q at slew 0.04 ns, load 0.0025 pF gave no figure"),
    (r"(?m)^(LEAK \d+) \S+", r"\1 nan", r"leakage with Q storing 0 gave no figure"),
    (r"(?m)^SEARCH 0 .*\n", "", r"search of setup_rising of data rise .* gave no figure"),
    (r"(?m)^(SEARCH 1( \S+){3}) \S+", r"\1 &good", r"search of setup_rising of data fall .* gave no figure"),
])
def test_missing_or_garbled_figure_fails_naming_the_arc(whole, pattern, replacement, message):
    plan, output, _ = whole
    changed = re.sub(pattern, replacement, output, count=1)
    assert changed != output
    with pytest.raises(CharError, match=message):
        plan.read(changed)


# ----------------------------------------------------------------------------
# Against a second, plain ngspice run
# ----------------------------------------------------------------------------

SECOND = """\
second CLK to Q delay of the flip-flop, Q rising and falling
{models}
.temp {temp:g}
.include "{netlist}"
vsupply vdd 0 {vdd:g}
vclk clk 0 pwl(0 0 0.2n 0 0.22n {vdd:g} 0.8n {vdd:g} 0.82n 0 2n 0 {edge_end} {vdd:g} 5n {vdd:g} 5.02n 0
+ 7n 0 {late_end} {vdd:g})
vd d 0 pwl(0 0 1n 0 1.02n {vdd:g} 5.5n {vdd:g} 5.52n 0)
cq q 0 2.5f
cqn qn 0 2.5f
xflop d clk q qn vdd 0 vdd 0 udslice_wpff_x1
.control
tran 2p 9n
meas tran rise trig v(clk) val={middle:g} rise=2 targ v(q) val={middle:g} rise=1 td=2n
meas tran fall trig v(clk) val={middle:g} rise=3 targ v(q) val={middle:g} fall=1 td=7n
echo SECOND $&rise $&fall
.endc
.end
"""


def test_clock_to_q_against_second_simulation(whole, netlist, tmp_path):
    _, _, result = whole
    ramp = 0.04e-9 / 0.6
    deck = SECOND.format(models="\n".join(spice.models(TT.process)), temp=TT.temp, netlist=netlist, vdd=TT.vdd,
                         middle=TT.vdd / 2, edge_end=f"{2e-9 + ramp:.6g}", late_end=f"{7e-9 + ramp:.6g}")
    output = spice.run(deck, tmp_path)
    rise, fall = (float(word) * 1e9 for word in re.search(r"(?m)^SECOND (\S+) (\S+)", output).groups())
    figures = {arc["output_edge"]: arc["delay_ns"][0][0] for arc in result["arcs"] if arc["output"] == "Q"}

    # the two edges differ by more than the tolerance, so a swapped edge fails
    assert abs(rise - fall) > 0.05 * min(rise, fall)
    assert figures["rise"] == pytest.approx(rise, rel=0.02)
    assert figures["fall"] == pytest.approx(fall, rel=0.02)


LEAK = """\
second leakage of the flip-flop storing 0, clock high and data low
{models}
.temp {temp:g}
.include "{netlist}"
vsupply vdd 0 {vdd:g}
vclk clk 0 {vdd:g}
vd d 0 0
xflop d clk q qn vdd 0 vdd 0 udslice_wpff_x1
.nodeset v(xflop.m)=0 v(xflop.m_n)={vdd:g} v(xflop.s)=0 v(xflop.s_n)={vdd:g}
.control
op
echo SECOND $&v(q) $&vsupply#branch
.endc
.end
"""


def test_leakage_against_operating_point(whole, netlist, tmp_path):
    _, _, result = whole
    deck = LEAK.format(models="\n".join(spice.models(TT.process)), temp=TT.temp, netlist=netlist, vdd=TT.vdd)
    output = spice.run(deck, tmp_path)
    level, current = (float(word) for word in re.search(r"(?m)^SECOND (\S+) (\S+)", output).groups())
    assert level < 0.1 * TT.vdd
    figure = next(item["nw"] for item in result["leakage"] if item["when"] == "CLK&!D&!Q")
    assert figure == pytest.approx(-current * TT.vdd * 1e9, rel=0.03)


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

def test_liberty_of_a_flip_flop(whole, tmp_path):
    _, _, result = whole
    result = json.loads(json.dumps(result))
    (tmp_path / f"{FLOP}.lef").write_text(f"MACRO {FLOP}\n  SIZE 5.520 BY 2.720 ;\nEND {FLOP}\n")
    text = writer.library("test_tt", TT, [FLOP], {FLOP: result}, TABLE, tmp_path)
    for line in ('ff ("IQ","IQ_N") {', 'clocked_on : "CLK";', 'next_state : "D";', 'clock : "true";',
                 'function : "IQ_N";', 'timing_type : "rising_edge";', 'timing_type : "min_pulse_width";',
                 'lu_table_template ("constraint_1x1") {', 'variable_2 : "constrained_pin_transition";'):
        assert line in text, line

    # read back
    cell = liberty.parse(text, "flop.lib").cell(FLOP)
    assert [(ff.state, ff.clocked_on, ff.next_state) for ff in cell.ff] == [(["IQ", "IQ_N"], "CLK", "D")]
    assert [pin.name for pin in cell.pins] == ["D", "CLK", "Q", "Q_N"]
    checks = {timing.type: timing for timing in cell.pin("D").timing}
    assert list(checks) == ["setup_rising", "hold_rising"]
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            table = checks[f"{kind}_rising"].table(f"{edge}_constraint")
            assert liberty.lookup(table, 0.04, None, 0.04) == pytest.approx(result["constraints"][f"{kind}_{edge}"][0][0])
    width = cell.pin("CLK").timing[0]
    assert liberty.lookup(width.table("fall_constraint"), 0.04, None) == pytest.approx(result["constraints"]["pulse_low"][0])
    arc = cell.pin("Q_N").timing[0]
    assert (arc.related_pin, arc.type) == ("CLK", "rising_edge")
    falling = next(item for item in result["arcs"] if item["output"] == "Q_N" and item["output_edge"] == "fall")
    assert liberty.lookup(arc.table("cell_fall"), 0.04, 0.0025) == pytest.approx(falling["delay_ns"][0][0])

    # constraints on other slews than the library's fail
    result["constraint_slews_ns"] = [0.01]
    with pytest.raises(CharError, match="constraints characterised at other slews"):
        writer.library("test_tt", TT, [FLOP], {FLOP: result}, TABLE, tmp_path)


def test_header_without_flip_flops_has_no_constraint_templates():
    plain = writer.header("test_tt", TT, [0.04], [0.0025], [("VDD", "primary_power")])
    flops = writer.header("test_tt", TT, [0.04], [0.0025], [("VDD", "primary_power")], [0.04])
    assert not any("constraint" in line or "pulse" in line for line in plain)
    assert flops[:len(plain) - 1] == plain[:-1] and flops[-1] == plain[-1]
