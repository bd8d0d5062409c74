# ============================================================================
# test_recipes_enc.py: gate rows the encoder's table must refuse
# ============================================================================

import dataclasses

import pytest

from udslice import draw
from udslice.layout import gates
from udslice.layout.shapes import LayoutError

CELL = "udslice_booth_enc_x1"


def committed():
    return dict(draw.cell_sizes(CELL))


# ----------------------------------------------------------------------------
# Rows the gate table cannot take
# ----------------------------------------------------------------------------

def _row(**changes):
    return dataclasses.replace(draw.recipe(CELL).ROW, **changes)


def _widths():
    return draw.recipe(CELL).widths(committed())


@pytest.mark.parametrize("stretch, fits", [(0.335, True), (0.34, False)])
def test_last_unit_at_the_cell_edge(stretch, fits):
    row = _row()
    last = row.units[-1]
    pitches = last.pitches[:-1] + (round(last.pitches[-1] + stretch, 3),)
    row = _row(units=row.units[:-1] + (dataclasses.replace(last, pitches=pitches, align=None),))
    if fits:
        assert gates.draw(row, _widths()).rects
    else:
        with pytest.raises(LayoutError, match="past the cell width 23.460 um"):
            gates.draw(row, _widths())


def test_output_on_far_regions_fails():
    row = _row()
    first = dataclasses.replace(row.units[0], n=("M2_N", "VSS", "NEG"), p=("NEG", "VDD", "M2_N"))
    with pytest.raises(LayoutError, match="output M2_N at N 0 and P 2 cannot be joined"):
        gates.draw(_row(units=(first,) + row.units[1:]), _widths())


def test_lone_hook_fails():
    row = _row()
    hooks = tuple(hook for hook in row.hooks if not (hook[0] == "T0" and hook[1][0] == "pad"))
    with pytest.raises(LayoutError, match="T0 has one hook"):
        gates.draw(_row(hooks=hooks), _widths())
