# ============================================================================
# test_sizes.py: sized schematic from sizes.toml and CDL
# ============================================================================

import re
from pathlib import Path

import pytest

from udslice import sizes
from udslice.sizes import SizesError

CASES = Path(__file__).parent / "cases" / "sizes"
CELL = "udslice_csa_static_x1"
SCHEMATIC = sizes.CELLS / CELL / f"{CELL}.cdl"

DEVICE = re.compile(r"^(X\w+) .* w=(\S+) l=0\.15$")


def fill(tmp_path, case, schematic=SCHEMATIC):
    return sizes.fill(schematic, CASES / case, tmp_path / "sized.cdl")


# ----------------------------------------------------------------------------
# Good case on the static compressor
# ----------------------------------------------------------------------------

def test_compressor_sized(tmp_path):
    output = fill(tmp_path, "good.toml")
    source, sized = SCHEMATIC.read_text().splitlines(), output.read_text().splitlines()

    assert "{" not in output.read_text()
    assert len(sized) == len(source)

    widths = {}
    for line in sized:
        match = DEVICE.match(line)
        if match:
            widths[match.group(1)] = match.group(2)
    assert len(widths) == 28
    assert widths["XNC1"] == "0.65"
    assert widths["XPC5"] == "1"
    assert widths["XNS7"] == "0.42"
    assert widths["XPS1"] == "0.846"
    assert widths["XNO2"] == "0.5"
    assert widths["XPO1"] == "1"

    # untouched lines
    for before, after in zip(source, sized):
        if "{" not in before:
            assert after == before


def test_write_by_cell_name(tmp_path):
    folder = tmp_path / "cells" / CELL
    folder.mkdir(parents=True)
    (folder / f"{CELL}.cdl").write_text(SCHEMATIC.read_text())
    (folder / "sizes.toml").write_text((CASES / "good.toml").read_text())

    output = sizes.write(CELL, tmp_path / "build" / "cdl" / f"{CELL}.cdl", cells=tmp_path / "cells")
    assert output.read_text() == fill(tmp_path, "good.toml").read_text()


@pytest.mark.parametrize("value, text", [(0.5, "0.5"), (1.0, "1"), (0.4204, "0.42"), (0.8456, "0.846"), (2.0004, "2")])
def test_width_text(value, text):
    assert sizes.width_text(value) == text


# ----------------------------------------------------------------------------
# Failures name the file and the key
# ----------------------------------------------------------------------------

def test_missing_sizes_file(tmp_path):
    with pytest.raises(SizesError, match=r"absent\.toml: cannot read the sizes file"):
        sizes.fill(SCHEMATIC, tmp_path / "absent.toml", tmp_path / "sized.cdl")
    assert not (tmp_path / "sized.cdl").exists()


def test_missing_schematic(tmp_path):
    with pytest.raises(SizesError, match=r"absent\.cdl: cannot read the schematic"):
        sizes.fill(tmp_path / "absent.cdl", CASES / "good.toml", tmp_path / "sized.cdl")


def test_garbled_sizes_file(tmp_path):
    with pytest.raises(SizesError, match=r"garbled\.toml: not valid TOML .*line 3"):
        fill(tmp_path, "garbled.toml")


def test_no_groups_table(tmp_path):
    with pytest.raises(SizesError, match=r"no_groups\.toml: missing key groups"):
        fill(tmp_path, "no_groups.toml")


def test_value_not_a_number(tmp_path):
    with pytest.raises(SizesError, match=r"not_number\.toml: groups\.wsn is '0\.42u', not a number"):
        fill(tmp_path, "not_number.toml")


@pytest.mark.parametrize("value", ["true", "nan", "inf", "[0.42]"])
def test_value_of_wrong_kind(tmp_path, value):
    case = tmp_path / "sizes.toml"
    case.write_text((CASES / "good.toml").read_text().replace("won = 0.5", f"won = {value}"))
    with pytest.raises(SizesError, match=r"sizes\.toml: groups\.won is .*, not a number"):
        sizes.fill(SCHEMATIC, case, tmp_path / "sized.cdl")


def test_unknown_device_group(tmp_path):
    with pytest.raises(SizesError, match=r"unknown_group\.toml: unknown device group groups\.wkn, never used in .*udslice_csa_static_x1\.cdl"):
        fill(tmp_path, "unknown_group.toml")
    assert not (tmp_path / "sized.cdl").exists()


def test_parameter_without_width(tmp_path):
    with pytest.raises(SizesError, match=r"udslice_csa_static_x1\.cdl: no width in .*missing_group\.toml for parameter wop"):
        fill(tmp_path, "missing_group.toml")
    assert not (tmp_path / "sized.cdl").exists()
