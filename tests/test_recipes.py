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


# least width, grid, and garbled or missing sizes

def _set(group, value):
    return lambda sizes: sizes.__setitem__(group, value)


@pytest.mark.parametrize("change, message", [
    (_set("wsn", 0.415), "wsn .*least width 0.42"),
    (_set("wcp", 0.5025), "wcp .*off the 0.005 um grid"),
    (_set("wxn", 0.5), "unknown size group wxn"),
    (lambda sizes: sizes.pop("won"), "no width for size group won"),
    (_set("wop", "wide"), "wop .*not a number"),
])
def test_bad_sizes_fail(change, message):
    sizes = committed()
    change(sizes)
    with pytest.raises(LayoutError, match=message):
        draw.draw(CELL, sizes)


def test_tap_takes_no_sizes():
    assert draw.draw("udslice_tap", {}).rects
    with pytest.raises(LayoutError, match="no size groups"):
        draw.draw("udslice_tap", {"wn": 0.5})


def test_missing_recipe_fails(tmp_path):
    with pytest.raises(LayoutError, match="no layout recipe"):
        draw.recipe("udslice_none", cells=tmp_path)
