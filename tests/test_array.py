# ============================================================================
# test_array.py: row cells stacked into a block
# ============================================================================

from pathlib import Path

import gdstk
import pytest

from udslice import array, draw, lef
from udslice.layout import backend_gdstk
from udslice.layout.shapes import LayoutError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "array"
HEIGHT = 2.72


@pytest.fixture(scope="module")
def members(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    for cell in ("udslice_tap", "udslice_csa_static_x1"):
        backend_gdstk.write(draw.draw(cell), folder / f"{cell}.gds")
    return folder


def labels(path, cell, text):
    top = next(top for top in gdstk.read_gds(str(path)).top_level() if top.name == cell)
    return sorted(tuple(round(value, 4) for value in label.origin) for label in top.labels if label.text == text)


def test_two_rows_stack_with_the_upper_row_flipped(members):
    path, _ = array.compose("two_rows", members, cells=CASES)

    # the static cell labels S at y = 1.16, so the flipped copy has it at 2 x 2.72 - 1.16
    s = labels(path, "two_rows", "S")
    assert [y for _, y in s] == [1.16, round(2 * HEIGHT - 1.16, 4)]
    assert s[0][0] == s[1][0] > 0.92
    assert sorted({y for _, y in labels(path, "two_rows", "VSS")}) == [0.0, 2 * HEIGHT]


def test_lef_of_the_block(members, tmp_path):
    path, pins = array.compose("two_rows", members, cells=CASES)
    text = lef.macro(path, "two_rows", pins, block=True)
    assert "CLASS BLOCK ;" in text and "SITE" not in text
    assert "SIZE 8.740 BY 5.440 ;" in text


@pytest.mark.parametrize("case, message", [
    ("uneven", "not all equal"),
    ("garbled", "not valid TOML"),
    ("no_rows", "rows must be a list"),
    ("none", "cannot read"),
])
def test_bad_arrays_fail(members, case, message):
    with pytest.raises(LayoutError, match=message):
        array.compose(case, members, cells=CASES)


def test_missing_member_fails(tmp_path):
    with pytest.raises(LayoutError, match="is not drawn"):
        array.compose("two_rows", tmp_path, cells=CASES)


# ----------------------------------------------------------------------------
# Renamed, single and bridged pins
# ----------------------------------------------------------------------------

def shapes(path, cell, layer, datatype):
    top = next(top for top in gdstk.read_gds(str(path)).top_level() if top.name == cell)
    return [tuple(tuple(round(value, 4) for value in corner) for corner in polygon.bounding_box())
            for polygon in top.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]


def test_renamed_pins_and_a_single_label(members):
    path, _ = array.compose("bridged", members, cells=CASES)
    assert len(labels(path, "bridged", "A")) == 1
    assert len(labels(path, "bridged", "S0")) == 1 and len(labels(path, "bridged", "S1")) == 1
    assert labels(path, "bridged", "S0")[0][0] < 0.92 + 7.82 < labels(path, "bridged", "S1")[0][0]
    assert not labels(path, "bridged", "S") and not labels(path, "bridged", "B")


def test_bridge_spans_the_middle_tap_only(members):
    """A is a met3 pin (70/20 drawn) at y = 1.02 in each compressor; the bridge covers the middle tap."""
    path, _ = array.compose("bridged", members, cells=CASES)
    bridges = shapes(path, "bridged", 70, 20)
    middle = (0.92 + 7.82, 0.92 + 7.82 + 0.92)
    assert [box for box in bridges if box[0][0] == round(middle[0], 4)] == [((round(middle[0], 4), 0.87),
                                                                             (round(middle[1], 4), 1.17))]
    assert not [box for box in bridges if box[0][0] in (0.0, round(2 * 0.92 + 2 * 7.82, 4))]


def test_rename_of_a_missing_member_fails(members):
    with pytest.raises(LayoutError, match="not in rows"):
        array.compose("bad_rename", members, cells=CASES)
