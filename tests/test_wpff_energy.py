# ============================================================================
# test_wpff_energy.py: flip-flop energy against the clock pin
# ============================================================================

import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import wpff_energy as energy  # noqa: E402

KIT_FLOP = "sky130_fd_sc_hd__dfxtp_1"
FLOP = "udslice_wpff_x1"
OWN_LIBERTY = ROOT / "lib" / "udslice_tt_025C_1v80.lib"
# UDSLICE_ENERGY_NETLISTS points the test at another folder of netlists.
FOLDER = Path(os.environ.get("UDSLICE_ENERGY_NETLISTS", ROOT / "build" / "extracted"))
LIBERTY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" \
    / "sky130_fd_sc_hd__tt_025C_1v80.lib"
VDD = 1.80
SLEW = 0.6 * energy.RAMP        # ns, 20 % to 80 % of the ramp, the Liberty's slew
TOLERANCE = 0.30


# ----------------------------------------------------------------------------
# Hand calculation from the kit's Liberty
# ----------------------------------------------------------------------------
# The clock source charges the CLK pin once a cycle, C_clk x VDD^2. With D
# held, the supply's share is the energy that the kit's characterisation
# books as internal power of CLK, the rise and the fall, both read at the
# bench's slew. That covers the cell's own clock inverters and the latch
# nodes that the clock disturbs.

def clock_pin():
    """(capacitance in fF, [(slew ns, rise + fall internal energy in fJ)]) of the kit flop's CLK."""
    if not LIBERTY.is_file():
        pytest.fail(f"the kit's Liberty is missing at {LIBERTY}")
    text = LIBERTY.read_text()
    cell = text.index(f'cell ("{KIT_FLOP}")')
    pin = text.index('pin ("CLK")', cell)
    block = text[pin:text.index("timing ()", pin)]
    capacitance = float(re.search(r"\bcapacitance : ([\d.]+);", block)[1]) * 1e3

    tables = {}
    for edge in ("rise", "fall"):
        table = re.search(rf'{edge}_power \("power_inputs_1"\) \{{\s*index_1\("([^"]+)"\);\s*values\("([^"]+)"\)', block)
        tables[edge] = list(zip(map(float, table[1].split(",")), (float(value) * 1e3 for value in table[2].split(","))))
    return capacitance, [(slew, rise + fall) for (slew, rise), (_, fall) in zip(tables["rise"], tables["fall"])]


def at(table, slew):
    for (low, low_value), (high, high_value) in zip(table, table[1:]):
        if low <= slew <= high:
            return low_value + (high_value - low_value) * (slew - low) / (high - low)
    pytest.fail(f"slew {slew} ns is outside the Liberty's table")


def test_idle_energy_matches_liberty(tmp_path):
    capacitance, internal = clock_pin()
    clock, supply = capacitance * VDD ** 2, at(internal, SLEW)

    measured = energy.measure(energy.Run(KIT_FLOP, "tt", 0.0, cycles=10), FOLDER, tmp_path)

    assert abs(measured["clock"] / clock - 1) < TOLERANCE, \
        f"clock share {measured['clock']:.2f} fJ, C_clk x VDD^2 = {capacitance:.3f} fF x {VDD} V^2 = {clock:.2f} fJ"
    assert abs(measured["supply"] / supply - 1) < TOLERANCE, \
        f"supply share {measured['supply']:.2f} fJ, the Liberty's CLK internal energy {supply:.2f} fJ"
    assert abs(measured["total"] / (clock + supply) - 1) < TOLERANCE
    assert abs(measured["data"]) < 0.05


def test_own_idle_clock_share_matches_pin_capacitance(tmp_path):
    text = OWN_LIBERTY.read_text()
    pin = text.index('pin ("CLK")', text.index(f'cell ("{FLOP}")'))
    capacitance = float(re.search(r"\bcapacitance : ([\d.]+);", text[pin:])[1]) * 1e3
    clock = capacitance * VDD ** 2

    measured = energy.measure(energy.Run(FLOP, "tt", 0.0, cycles=10), FOLDER, tmp_path)

    # 15 % holds the difference between the bench's 60 ps edge and the
    # Liberty's capacitance at the least slew, and still catches a factor of 2.
    assert abs(measured["clock"] / clock - 1) < 0.15, \
        f"clock share {measured['clock']:.2f} fJ, C_clk x VDD^2 = {capacitance:.3f} fF x {VDD} V^2 = {clock:.2f} fJ"


# ----------------------------------------------------------------------------
# Data pattern
# ----------------------------------------------------------------------------

def test_pattern_meets_activity_exactly():
    cycles = energy.toggles(0.1, 40)
    assert len(cycles) == 4 and cycles == energy.toggles(0.1, 40)
    assert len(energy.toggles(0.5, 40)) == 20 and energy.toggles(0.0, 40) == []

    text = energy.deck(energy.Run(KIT_FLOP, "tt", 0.5, cycles=40), ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"])
    source = text[text.index("vd d 0"):text.index("vd_on")]
    assert source.count("n {vdd*") == 2 * 20
    assert "xdut clk d 0 0 vflop vflop q sky130_fd_sc_hd__dfxtp_1" in text


@pytest.mark.parametrize("activity", [0.33, -0.1, 1.5])
def test_activity_out_of_reach_fails(tmp_path, activity):
    with pytest.raises(energy.EnergyError):
        energy.toggles(activity, 40)
    assert energy.main(["--activities", str(activity), "--netlists", str(FOLDER), "--work", str(tmp_path),
                        "--json", str(tmp_path / "energy.json")]) == 1
    assert not (tmp_path / "energy.json").exists()


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(energy.EnergyError, match="missing"):
        energy.measure(energy.Run(KIT_FLOP, "tt", 0.0), tmp_path, tmp_path / "work")
    assert energy.main(["--netlists", str(tmp_path), "--work", str(tmp_path / "work"),
                        "--json", str(tmp_path / "energy.json")]) == 1


def test_wrong_ports_fail():
    with pytest.raises(energy.EnergyError):
        energy.instance(KIT_FLOP, ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q_N"])


@pytest.mark.parametrize("output", ["", "charge_clock = 1e-15\ncharge_data = 0\n",
                                    "charge_clock = failed\ncharge_data = 0\ncharge_supply = 1e-14\n"])
def test_garbled_output_fails(output):
    with pytest.raises(energy.EnergyError):
        energy.shares(output, VDD, 10)
