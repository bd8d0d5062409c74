# ============================================================================
# test_recipes.py: width limits of the layout recipes
# ============================================================================

import pytest

from udslice import draw
from udslice.layout import parts
from udslice.layout.shapes import LayoutError

CELL = "udslice_csa_static_x1"


def committed():
    return dict(draw.cell_sizes(CELL))


def widest(kind):
    low, high = parts.band(kind)
    return round(high - low, 3)


# at the band and just past it

@pytest.mark.parametrize("group, kind", [("wcn", "n"), ("wsp", "p"), ("won", "n"), ("wop", "p")])
def test_band_edge_draws(group, kind):
    sizes = committed()
    sizes[group] = widest(kind)
    drawing = draw.draw(CELL, sizes)
    assert drawing.rects


@pytest.mark.parametrize("group, kind", [("wcn", "n"), ("wcp", "p"), ("wsn", "n"), ("wop", "p")])
def test_past_band_fails_naming_device_and_widest(group, kind):
    sizes = committed()
    sizes[group] = round(widest(kind) + 0.005, 3)
    with pytest.raises(LayoutError) as error:
        draw.draw(CELL, sizes)
    assert group in str(error.value)
    assert f"largest that fits is {widest(kind)}" in str(error.value)


def test_every_group_at_band_draws():
    sizes = {group: widest(group[-1]) for group in committed()}
    assert draw.draw(CELL, sizes).rects


def test_under_least_width_fails():
    sizes = committed()
    sizes["wsn"] = 0.415
    with pytest.raises(LayoutError, match="wsn .*least width 0.42"):
        draw.draw(CELL, sizes)


def test_off_grid_fails():
    sizes = committed()
    sizes["wcp"] = 0.5025
    with pytest.raises(LayoutError, match="wcp .*off the 0.005 um grid"):
        draw.draw(CELL, sizes)


# garbled and missing sizes

def test_unknown_group_fails():
    sizes = committed()
    sizes["wxn"] = 0.5
    with pytest.raises(LayoutError, match="unknown size group wxn"):
        draw.draw(CELL, sizes)


def test_missing_group_fails():
    sizes = committed()
    del sizes["won"]
    with pytest.raises(LayoutError, match="no width for size group won"):
        draw.draw(CELL, sizes)


def test_width_not_number_fails():
    sizes = committed()
    sizes["wop"] = "wide"
    with pytest.raises(LayoutError, match="wop .*not a number"):
        draw.draw(CELL, sizes)


def test_tap_takes_no_sizes():
    assert draw.draw("udslice_tap", {}).rects
    with pytest.raises(LayoutError, match="no size groups"):
        draw.draw("udslice_tap", {"wn": 0.5})


def test_missing_recipe_fails(tmp_path):
    with pytest.raises(LayoutError, match="no layout recipe"):
        draw.recipe("udslice_none", cells=tmp_path)
