# ============================================================================
# test_datasheet.py: datasheet pages from small inputs
# ============================================================================

import json
import math
import shutil
import subprocess
from pathlib import Path

import pytest

from udslice import datasheet, liberty
from udslice.datasheet import DatasheetError

CASES = Path(__file__).parent / "cases" / "datasheet"
TT_LIB = Path("lib") / "udslice_tt_025C_1v80.lib"
SS_LIB = Path("lib") / "udslice_ss_100C_1v60.lib"
OURS_TT = Path("points") / "tt" / "udslice_csa_static_x1" / "result.json"
KIT_SS = Path("points") / "ss" / "sky130_fd_sc_hd__fa_1" / "result.json"
REPORT = Path("signoff") / "report.json"
VALUES = Path("signoff") / "spec" / "values.csv"
# the case holds these cells only; the DCVS page is written from the build in every CI run
CELLS = ["udslice_tap", "udslice_csa_static_x1"]


def arguments(folder, out):
    return ["--out", str(out), "--lib", str(folder / "lib"), "--points", str(folder / "points"),
            "--report", str(folder / REPORT), "--layout-paths", str(folder / "layout_paths.csv"),
            "--lef", str(folder / "lef"), "--cells-folder", str(folder / "cells"),
            "--config", str(folder / "signoff.toml"), "--kit-lef", str(folder / "kit" / "kit.lef"),
            "--kit-cdl", str(folder / "kit" / "kit.cdl"), *CELLS]


def generate(folder, out, capsys):
    code = datasheet.main(arguments(folder, out))
    return code, capsys.readouterr().err


@pytest.fixture
def tree(tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(CASES, folder)
    return folder


def row(page, *first):
    """The columns of the table row that starts with the given cells."""
    for line in page.splitlines():
        cells = line.split("  ")
        cells = [cell.strip() for cell in cells if cell.strip()]
        if cells[:len(first)] == list(first):
            return cells
    raise AssertionError(f"no row {first}")


# ----------------------------------------------------------------------------
# Whole pages
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def pages(tmp_path_factory):
    out = tmp_path_factory.mktemp("pages")
    assert datasheet.main(arguments(CASES, out)) == 0
    return {path.stem: path.read_text() for path in out.glob("*.rst")}


def test_every_named_cell_has_a_page(pages):
    assert set(pages) == {"udslice_tap", "udslice_csa_static_x1"}
    for page in pages.values():
        words = " ".join(page.split())
        assert "The page was written by ``python -m udslice.datasheet`` from " in words
        assert "``make lib``" in words and "``signoff run signoff/udslice.toml``" in words


def test_energy_of_an_arc_by_hand(pages):
    # tt Liberty, C to S at the heavy point: rise_power 0.023 and fall_power 0.017 pJ
    cells = row(pages["udslice_csa_static_x1"], "C to S", "heavy")
    assert cells[4] == "20.0"


def test_energy_per_transition_by_hand(pages):
    # tt result of the compressor at the light point, per input-to-output pair:
    # S from A, B, C: 0.015, 0.017, 0.019 pJ; CO from A, B, C: 0.017, 0.019, 0.021 pJ
    expected = (0.015 + 0.017 + 0.019 + 0.017 + 0.019 + 0.021) / 6 * 1e3
    cells = row(pages["udslice_csa_static_x1"], "Energy per transition, light (fJ)")
    assert float(cells[1]) == pytest.approx(expected)


def test_delays_leakage_and_balance(pages):
    page = pages["udslice_csa_static_x1"]

    # worst of the Liberty's C to S tables at the light point is the negative fall
    assert row(page, "C to S", "light")[2] == "348"

    # states 0.11, 0.31, 0.21 and 0.41 nW
    assert row(page, "tt")[1:4] == ["260", "110", "410"]

    assert row(page, "rise/fall mismatch of CO (%)")[1:] == ["6.25", "2.75", "at most 10", "pass with ideal ramps"]
    assert row(page, "rise/fall mismatch of S (%)")[-1] == "pass"
    assert ("With every input driven by a compressor output as in the column, the CO mismatch misses the 10 % "
            "target at tt and ss") in " ".join(page.split())
    assert row(page, "Greatest input capacitance (fF)")[1:3] == ["8.00 (B)", "7.00 (A)"]
    assert "5 transistors (2 nfet_01v8, 3 pfet_01v8_hvt)" in " ".join(page.split())
    assert row(pages["udslice_tap"], "nwell drop at 100 uA drawn midway between tap columns (mV)")[1:3] == \
        ["232", "231"]


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def remove(path):
    path.unlink()


def edit(old, new):
    def change(path):
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new))
    return change


def rewrite_json(change):
    def rewrite(path):
        data = json.loads(path.read_text())
        change(data)
        path.write_text(json.dumps(data))
    return rewrite


def set_item(keys, value):
    def change(data):
        for key in keys[:-1]:
            data = data[key]
        data[keys[-1]] = value
    return change


FAULTS = {
    "liberty missing":          (TT_LIB, remove, "udslice_tt_025C_1v80.lib"),
    "cell missing":             (SS_LIB, edit('cell ("udslice_csa_static_x1")', 'cell ("udslice_other")'),
                                 ("udslice_ss_100C_1v60.lib", "no cell udslice_csa_static_x1")),
    "point off the grid":       (TT_LIB, edit('index_1 ("0.04, 0.15")', 'index_1 ("0.04, 0.5")'),
                                 ("udslice_tt_025C_1v80.lib", "0.15 is not on the grid")),
    "result missing":           (KIT_SS, remove, str(KIT_SS)),
    "result garbled":           (OURS_TT, edit('"arcs": [', '"arcs": [[['), str(OURS_TT)),
    "result at another point":  (OURS_TT, rewrite_json(set_item(["slews_ns", 1], 0.5)), str(OURS_TT)),
    "result with a zero delay": (OURS_TT, rewrite_json(set_item(["arcs", 0, "delay_ns", 1, 0], 0.0)), str(OURS_TT)),
    "result lacks an arc":      (KIT_SS, rewrite_json(lambda data: data["arcs"].pop()), str(KIT_SS)),
    "result lacks a pin":       (OURS_TT, rewrite_json(lambda data: data["capacitance_pf"].pop("B")), str(OURS_TT)),
    "report missing":           (REPORT, remove, str(REPORT)),
    "report lacks spec":        (REPORT, rewrite_json(lambda data: data["checks"].pop("spec")), str(REPORT)),
    "report lacks a row":       (REPORT, rewrite_json(lambda data: data["checks"]["spec"]["items"].pop()),
                                 (str(REPORT), "no row tap_well_drop")),
    "report from another run":  (REPORT, rewrite_json(set_item(
                                     ["checks", "spec", "figures", "spec.csa_static_s_mismatch", "value"], 4.75)),
                                 str(REPORT)),
    "bench figures missing":    (VALUES, remove, str(VALUES)),
    "bench figure at ss gone":  (VALUES, edit("csa_static_co_mismatch,ss,2.75,%,layout\n", ""), str(VALUES)),
    "layout report missing":    (Path("layout_paths.csv"), remove, "layout_paths.csv"),
    "layout report lacks cell": (Path("layout_paths.csv"), edit("udslice_tap,", "udslice_other,"),
                                 "layout_paths.csv"),
    "LEF missing":              (Path("lef") / "udslice_tap.lef", remove, "udslice_tap.lef"),
    "kit LEF lacks the cell":   (Path("kit") / "kit.lef", edit("sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hd__fa_4"),
                                 "kit.lef"),
    "schematic missing":        (Path("cells") / "udslice_csa_static_x1" / "udslice_csa_static_x1.cdl", remove,
                                 "udslice_csa_static_x1.cdl"),
    "sizes missing":            (Path("cells") / "udslice_csa_static_x1" / "sizes.toml", remove, "sizes.toml"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_a_bad_input_fails_and_writes_nothing(fault, tree, tmp_path, capsys):
    target, change, named = FAULTS[fault]
    change(tree / target)
    out = tmp_path / "out"
    code, error = generate(tree, out, capsys)
    assert code == 1
    for fragment in (named,) if isinstance(named, str) else named:
        assert fragment in error
    assert not list(out.glob("*.rst"))


def test_unchanged_copy_passes(tree, tmp_path, capsys):
    code, error = generate(tree, tmp_path / "out", capsys)
    assert code == 0, error


def test_a_failed_balance_row_keeps_its_bare_status(tree, tmp_path, capsys):
    def fail_co(data):
        for item in data["checks"]["spec"]["items"]:
            if item["name"] == "csa_static_co_mismatch":
                item["status"] = "fail"
    rewrite_json(fail_co)(tree / REPORT)
    code, error = generate(tree, tmp_path / "out", capsys)
    assert code == 0, error
    page = (tmp_path / "out" / "udslice_csa_static_x1.rst").read_text()
    assert row(page, "rise/fall mismatch of CO (%)")[-1] == "fail"


# ----------------------------------------------------------------------------
# Worst of rise and fall and of both senses
# ----------------------------------------------------------------------------

ARCS = [("positive_unate", "rise"), ("positive_unate", "fall"), ("negative_unate", "rise"),
        ("negative_unate", "fall")]


def probe_library(delays, slews):
    """One cell with C to S in both senses, on a grid of one point."""
    def timing(sense):
        tables = []
        for name, source, edge in (("cell_rise", delays, "rise"), ("cell_fall", delays, "fall"),
                                   ("rise_transition", slews, "rise"), ("fall_transition", slews, "fall")):
            tables.append(f'{name} ("t1") {{ values ("{source[(sense, edge)]}"); }}')
        return f'timing () {{ related_pin : "C"; timing_sense : "{sense}"; {" ".join(tables)} }}'

    text = f"""library ("probe") {{
        time_unit : "1ns";
        capacitive_load_unit (1, "pf");
        lu_table_template ("t1") {{ variable_1 : "input_net_transition";
            variable_2 : "total_output_net_capacitance"; index_1 ("0.04"); index_2 ("0.0025"); }}
        cell ("probe") {{
            pin ("C") {{ direction : "input"; capacitance : 0.004; }}
            pin ("S") {{ direction : "output";
                internal_power () {{ related_pin : "C";
                    rise_power ("t1") {{ values ("0.03"); }}
                    fall_power ("t1") {{ values ("0.01"); }} }}
                {timing("positive_unate")}
                {timing("negative_unate")}
            }}
        }}
    }}"""
    library = liberty.parse(text)
    return library, library.cell("probe")


@pytest.mark.parametrize("slowest", range(len(ARCS)))
def test_liberty_arc_takes_the_worst_edge_and_sense(slowest):
    delays = {arc: 0.1 + 0.01 * number for number, arc in enumerate(ARCS)}
    delays[ARCS[slowest]] = 0.5
    slews = {arc: 0.05 for arc in ARCS}
    slews[ARCS[len(ARCS) - 1 - slowest]] = 0.2
    library, cell = probe_library(delays, slews)
    figures = datasheet.liberty_arc(library, cell, "C", "S", 0.04, 0.0025)
    assert figures["delay"] == pytest.approx(0.5)
    assert figures["slew"] == pytest.approx(0.2)
    assert figures["energy"] == pytest.approx(0.02)


def test_liberty_arc_needs_the_point_on_the_grid():
    library, cell = probe_library({arc: 0.1 for arc in ARCS}, {arc: 0.05 for arc in ARCS})
    with pytest.raises(DatasheetError, match="not on the grid"):
        datasheet.liberty_arc(library, cell, "C", "S", 0.15, 0.0025)


@pytest.mark.parametrize("slowest", range(len(ARCS)))
def test_result_arc_takes_the_worst_edge_and_sense(slowest):
    arcs = []
    for number, (sense, edge) in enumerate(ARCS):
        delay = 0.5 if number == slowest else 0.1 + 0.01 * number
        slew = 0.2 if number == len(ARCS) - 1 - slowest else 0.05
        energy = {"rise": 0.01, "fall": 0.03}[edge] + (0.004 if sense == "negative_unate" else 0.0)
        arcs.append({"pin": "C", "output": "S", "sense": sense, "edge": edge, "delay_ns": [delay],
                     "slew_ns": [slew], "energy_pj": [energy]})
    figures = datasheet.result_arc({"path": "probe", "arcs": arcs}, "C", "S", 0)
    assert figures["delay"] == 0.5
    assert figures["slew"] == 0.2
    assert figures["energy"] == pytest.approx((0.012 + 0.032) / 2)


@pytest.mark.parametrize("order", [1, -1])
def test_spread_and_greatest_pin_in_both_orders(order):
    assert datasheet.spread([0.2, 0.6, 0.4][::order]) == (pytest.approx(0.4), 0.2, 0.6)
    capacitance = {"A": 0.004, "B": 0.009, "C": 0.006}
    assert datasheet.greatest_pin(capacitance, ["A", "B", "C"][::order]) == "B"


# ----------------------------------------------------------------------------
# Figures and the tree state
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("value", [0, 0.0, -1e-3, math.nan, math.inf, None, True, "1"])
def test_no_blank_or_zero_figure(value):
    with pytest.raises(DatasheetError, match="not a figure greater than zero"):
        datasheet.checked(value, "probe", "here")


@pytest.mark.parametrize("value, text", [(354.089, "354"), (64.36, "64.4"), (3.124, "3.12"), (0.07486, "0.0749")])
def test_number(value, text):
    assert datasheet.number(value) == text


def runner(head, status):
    def run(command, **options):
        output = head if "rev-parse" in command else status
        return subprocess.CompletedProcess(command, 0, stdout=output, stderr="")
    return run


def test_tree_state():
    assert datasheet.tree_state(runner("abc1234\n", "")) == "commit abc1234"
    assert datasheet.tree_state(runner("abc1234\n", " M udslice/lef.py\n")) == \
        "commit abc1234 plus uncommitted changes"

    def missing(command, **options):
        raise FileNotFoundError("git")
    assert "git was not available" in datasheet.tree_state(missing)


# ----------------------------------------------------------------------------
# Differential pairs
# ----------------------------------------------------------------------------

def pair_result(energies, delays):
    """A points result with one rising and one falling arc per pin and rail at one point."""
    arcs = []
    for (pin, rail), energy in energies.items():
        for edge, share in (("rise", 1.0), ("fall", 3.0)):
            arcs.append({"pin": pin, "output": rail, "sense": "positive_unate", "edge": edge,
                         "delay_ns": [delays[(pin, rail)]], "slew_ns": [0.05], "energy_pj": [energy * share / 2]})
    return {"path": "probe", "arcs": arcs}


def test_pair_energy_by_hand():
    # each rail's share is the mean of rise and fall: energy * (1 + 3) / 2 / 2 = energy
    sums = pair_result({("A", "S"): 0.010, ("A", "S_N"): 0.012, ("C", "S"): 0.004, ("C", "S_N"): 0.006},
                       {key: 0.1 for key in [("A", "S"), ("A", "S_N"), ("C", "S"), ("C", "S_N")]})
    carries = pair_result({("A", "CO"): 0.020, ("A", "CO_N"): 0.022, ("C", "CO"): 0.008, ("C", "CO_N"): 0.010},
                          {key: 0.1 for key in [("A", "CO"), ("A", "CO_N"), ("C", "CO"), ("C", "CO_N")]})
    outputs = {"S": (sums, ("S", "S_N")), "CO": (carries, ("CO", "CO_N"))}
    expected = ((0.010 + 0.012) + (0.020 + 0.022) + (0.004 + 0.006) + (0.008 + 0.010)) / 4
    assert datasheet.pair_energy(outputs, ("A", "C"), 0) == pytest.approx(expected)


@pytest.mark.parametrize("slow", ["S", "S_N"])
def test_pair_delay_takes_the_slower_rail_in_either_order(slow):
    delays = {("C", "S"): 0.1, ("C", "S_N"): 0.1}
    delays[("C", slow)] = 0.3
    result = pair_result({("C", "S"): 0.01, ("C", "S_N"): 0.01}, delays)
    assert datasheet.pair_delay(result, "C", ("S", "S_N"), 0) == 0.3
    assert datasheet.pair_delay(result, "C", ("S_N", "S"), 0) == 0.3


def test_pair_with_a_missing_rail_fails():
    result = pair_result({("C", "S"): 0.01}, {("C", "S"): 0.1})
    with pytest.raises(DatasheetError, match="no arc from C to S_N"):
        datasheet.pair_delay(result, "C", ("S", "S_N"), 0)


# ----------------------------------------------------------------------------
# Booth pages
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("M2", "M1", "M0"), ("M0", "M1", "M2")])
def test_slowest_pin_in_both_orders(order):
    delays = {"M2": 0.21, "M1": 0.34, "M0": 0.18}
    assert datasheet.slowest_pin({pin: delays[pin] for pin in order}) == ("M1", 0.34)


def test_slowest_pin_of_equals_is_the_first_and_of_nothing_fails():
    assert datasheet.slowest_pin({"M2": 0.2, "M1": 0.2}) == ("M2", 0.2)
    with pytest.raises(DatasheetError):
        datasheet.slowest_pin({})


@pytest.mark.parametrize("value, text", [(-0.00347, "-0.00347"), (0.0, "0"), (12.34, "12.3"), (-123.4, "-123")])
def test_signed_number(value, text):
    assert datasheet.signed(value) == text


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, True, "1"])
def test_finite_refuses_what_would_print_blank(value):
    with pytest.raises(DatasheetError):
        datasheet.finite(value, "energy", "here")
    assert datasheet.finite(-1.5, "energy", "here") == -1.5


# ----------------------------------------------------------------------------
# Flip-flop page
# ----------------------------------------------------------------------------

FLOP = "udslice_wpff_x1"
FLOP_CASE = CASES / "wpff"
FLOP_TT_LIB = Path("lib") / "udslice_tt_025C_1v80.lib"
FLOP_TT = Path("points") / "tt" / FLOP / "result.json"
DFXTP_SS = Path("points") / "ss" / "sky130_fd_sc_hd__dfxtp_1" / "result.json"


def flop_arguments(folder, out):
    return ["--out", str(out), "--lib", str(folder / "lib"), "--points", str(folder / "points"),
            "--report", str(folder / REPORT), "--layout-paths", str(folder / "layout_paths.csv"),
            "--lef", str(folder / "lef"), "--cells-folder", str(folder / "cells"),
            "--config", str(folder / "signoff.toml"), "--kit-lef", str(folder / "kit" / "kit.lef"),
            "--kit-cdl", str(folder / "kit" / "kit.cdl"), "--margin", str(folder / "margin.json"),
            "--energy", str(folder / "energy.json"), FLOP]


@pytest.fixture(scope="module")
def flop_page(tmp_path_factory):
    out = tmp_path_factory.mktemp("flop")
    assert datasheet.main(flop_arguments(FLOP_CASE, out)) == 0
    return (out / f"{FLOP}.rst").read_text()


@pytest.fixture
def flop_tree(tmp_path):
    folder = tmp_path / "wpff"
    shutil.copytree(FLOP_CASE, folder)
    return folder


def test_flop_page_has_every_section(flop_page):
    for title in ("1. Design", "2. Pins", "3. Frame and area", "4. Timing", "5. Write margin", "6. Leakage",
                  "7. Balance", "8. Comparison with sky130_fd_sc_hd__dfxtp_1", "9. Source of the figures"):
        assert f"\n{title}\n" in flop_page
    words = " ".join(flop_page.split())
    assert "``make margin``" in words and "``make wpff_energy``" in words
    assert "4 (2 nfet_01v8, 1 pfet_01v8_hvt, 1 special_nfet_01v8)" in words


def test_flop_area_by_hand(flop_page):
    # 15.64 x 2.72 um against the kit's 7.36 x 2.72 um
    words = " ".join(flop_page.split())
    assert f"takes {15.64 * 2.72:.2f} um2 and 24 transistors" in words
    assert f"the kit's {7.36 * 2.72:.2f} um2" in words
    assert "(42.54 um2)" in words


def test_flop_energy_reduction_by_hand(flop_page):
    # tt, activity 0: ours 30.0 fJ, dfxtp_1 48.0 fJ
    assert row(flop_page, "0")[1:4] == ["30.0", "48.0", f"{(48.0 - 30.0) / 48.0 * 100:.1f}"]
    assert row(flop_page, "0")[3] == "37.5"

    # tt differences -18, -12 and +8 fJ cross between 0.1 and 0.5
    crossing = 0.1 + (0.5 - 0.1) * 12 / (12 + 8)
    words = " ".join(flop_page.split())
    assert f"an activity of {crossing:.2f} at tt." in words
    assert "At ss ours draws less at every measured activity." in words


def test_flop_margin_timing_and_balance(flop_page):
    # S at fs: 0.92 - 0.80 V is under the 0.15 V floor
    assert row(flop_page, "S", "fs") == ["S", "fs", "0.800", "0.920", "0.120", "fail"]
    assert row(flop_page, "S_N", "fs")[-1] == "pass"

    # worse of cell_rise 0.201 and cell_fall 0.262 ns; ss tables are tt times 1.5, to four places
    assert row(flop_page, "CLK to Q", "light")[2:6] == ["262", "97.0", "393", "146"]
    assert row(flop_page, "Hold, D rising", "light")[2:4] == ["-4.70", "-7.10"]
    assert row(flop_page, "Pulse width, CLK low", "heavy")[2:4] == ["351", "526"]

    assert row(flop_page, "Hold, worse D edge, light (ps)")[1:3] == ["-5.00", "-33.0"]
    assert row(flop_page, "CLK capacitance (fF)")[1:3] == ["5.20", "2.00"]
    assert row(flop_page, "skew between Q and Q_N (%)")[1:5] == ["10.8", "6.50", "at most 10", "fail, pending"]


FLOP_FAULTS = {
    "margin missing":          (Path("margin.json"), remove, "margin.json"),
    "margin lacks fs":         (Path("margin.json"), rewrite_json(lambda data: data["corners"].pop()),
                                "no writes at fs"),
    "margin that does not add": (Path("margin.json"), rewrite_json(set_item(["corners", 0, "writes", 0, "margin"],
                                                                            0.64)),
                                 "not its trip less its written level"),
    "energy missing":          (Path("energy.json"), remove, "energy.json"),
    "energy lacks an activity": (Path("energy.json"),
                                 rewrite_json(lambda data: data["flops"]["sky130_fd_sc_hd__dfxtp_1"]["ss"].pop("0.5")),
                                 ("energy.json", "garbled")),
    "energy of zero":          (Path("energy.json"),
                                rewrite_json(set_item(["flops", FLOP, "tt", "0.1", "total"], 0.0)),
                                "not a figure greater than zero"),
    "liberty lacks hold":      (FLOP_TT_LIB, edit('"hold_rising"', '"hold_falling"'), "0 hold_rising groups"),
    "liberty not a flop":      (FLOP_TT_LIB, edit('clocked_on : "CLK"', 'clocked_on : "D"'),
                                "no ff group clocked on CLK"),
    "result lacks a setup":    (FLOP_TT, rewrite_json(lambda data: data["constraints"].pop("setup_fall")),
                                (str(FLOP_TT), "setup_fall")),
    "kit result missing":      (DFXTP_SS, remove, str(DFXTP_SS)),
    "report lacks a row":      (REPORT, rewrite_json(lambda data: data["checks"]["spec"]["items"].pop()),
                                "no row wpff_q_skew"),
    "sizes missing":           (Path("cells") / FLOP / "sizes.toml", remove, "sizes.toml"),
}


@pytest.mark.parametrize("fault", FLOP_FAULTS)
def test_a_missing_flop_figure_fails_and_writes_nothing(fault, flop_tree, tmp_path, capsys):
    target, change, named = FLOP_FAULTS[fault]
    change(flop_tree / target)
    out = tmp_path / "out"
    code = datasheet.main(flop_arguments(flop_tree, out))
    error = capsys.readouterr().err
    assert code == 1
    for fragment in (named,) if isinstance(named, str) else named:
        assert fragment in error
    assert not list(out.glob("*.rst"))


@pytest.mark.parametrize("ours, kit, crossing", [
    ([30.0, 40.0, 80.0], [48.0, 52.0, 72.0], 0.34),
    ([50.0, 40.0, 30.0], [48.0, 52.0, 72.0], 0.1 * 2 / 14),
    ([30.0, 40.0, 60.0], [48.0, 52.0, 72.0], None),
    ([48.0, 52.0, 80.0], [48.0, 60.0, 72.0], 0.0),
])
def test_break_even(ours, kit, crossing):
    found = datasheet.break_even((0.0, 0.1, 0.5), ours, kit)
    assert found == (None if crossing is None else pytest.approx(crossing))
