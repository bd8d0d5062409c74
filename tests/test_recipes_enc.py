# ============================================================================
# test_recipes_enc.py: width limits and frame rules of the encoder recipe
# ============================================================================

import dataclasses
import shutil
from pathlib import Path

import pytest

from udslice import draw
from udslice.frame import frame
from udslice.layout import gates, parts
from udslice.layout.shapes import LayoutError
from udslice.sizes import SizesError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sizes"
CELL = "udslice_booth_enc_x1"
GROUPS = ["wsn", "wsp", "wln", "wlp"]


def committed():
    return dict(draw.cell_sizes(CELL))


def widest(group):
    low, high = parts.band(group[-1])
    return round(high - low, 3)


def diffusion_widths(drawing):
    return {round(rect.y1 - rect.y0, 3) for rect in drawing.rects if rect.layer == "diff"}


def at_top():
    return {group: widest(group) for group in GROUPS}


def at_least():
    return {group: 0.42 for group in GROUPS}


# ----------------------------------------------------------------------------
# Inside the bands
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("group", GROUPS)
@pytest.mark.parametrize("edge", ["top", "least"])
def test_group_at_band_edge_draws(group, edge):
    sizes = committed()
    sizes[group] = widest(group) if edge == "top" else 0.42
    drawing = draw.draw(CELL, sizes)
    assert sizes[group] in diffusion_widths(drawing)


def test_every_group_at_band_top_draws():
    assert diffusion_widths(draw.draw(CELL, at_top())) == {0.65, 0.865}


def test_every_group_at_least_draws():
    assert diffusion_widths(draw.draw(CELL, at_least())) == {0.42}


def test_committed_sizes_draw():
    drawing = draw.draw(CELL)
    assert drawing.width == pytest.approx(51 * 0.46)


# ----------------------------------------------------------------------------
# Frame rules at both extremes
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sizes", [at_top(), at_least()], ids=["top", "least"])
def test_met2_and_met3_keep_off_the_rails(sizes):
    drawing = draw.draw(CELL, sizes)
    keepout = frame()["keepout"]
    height = frame()["frame"].number("height")
    allowed = frame()["tracks"].numbers("met3_in_slice_y")
    for rect in drawing.rects:
        if rect.layer == "met2":
            assert rect.y0 >= keepout.number("met2") - 1e-9 and rect.y1 <= height - keepout.number("met2") + 1e-9, rect
        if rect.layer == "met3":
            assert any(abs((rect.y0 + rect.y1) / 2 - y) < 1e-6 for y in allowed), rect


@pytest.mark.parametrize("sizes", [at_top(), at_least()], ids=["top", "least"])
def test_poly_contacts_in_the_contact_row(sizes):
    drawing = draw.draw(CELL, sizes)
    bands = frame()["bands"]
    row = (bands.number("poly_contact_y0"), bands.number("poly_contact_y1"))
    half = parts.rule("licon.1") / 2
    n_top = parts.band("n")[0] + max(sizes["wsn"], sizes["wln"])
    p_bottom = parts.band("p")[1] - max(sizes["wsp"], sizes["wlp"])
    for cut in drawing.cuts:
        if cut.kind == "licon" and n_top < cut.y < p_bottom:
            assert cut.y - half == pytest.approx(row[0]) and cut.y + half == pytest.approx(row[1])


def test_every_pin_is_labelled_on_metal():
    drawing = draw.draw(CELL)
    module = draw.recipe(CELL)
    labelled = {label.text for label in drawing.labels if label.pin}
    ports = [word.split(":")[0] for word in module.PINS.split(",")]
    assert set(ports) - {"VPB", "VNB"} <= labelled


# ----------------------------------------------------------------------------
# Outside the bands, off the grid, wrong groups
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("group", GROUPS)
def test_past_band_fails_naming_group_and_widest(group):
    sizes = committed()
    sizes[group] = round(widest(group) + 0.005, 3)
    with pytest.raises(LayoutError) as error:
        draw.draw(CELL, sizes)
    assert group in str(error.value)
    assert f"largest that fits is {widest(group)}" in str(error.value)


@pytest.mark.parametrize("group", GROUPS)
def test_under_least_width_fails(group):
    sizes = committed()
    sizes[group] = 0.415
    with pytest.raises(LayoutError, match=f"{group} .*least width 0.42"):
        draw.draw(CELL, sizes)


@pytest.mark.parametrize("group", GROUPS)
def test_off_grid_fails(group):
    sizes = committed()
    sizes[group] = 0.5025
    with pytest.raises(LayoutError, match=f"{group} .*off the 0.005 um grid"):
        draw.draw(CELL, sizes)


def test_unknown_group_fails():
    sizes = committed()
    sizes["wxn"] = 0.5
    with pytest.raises(LayoutError, match="unknown size group wxn"):
        draw.draw(CELL, sizes)


@pytest.mark.parametrize("group", GROUPS)
def test_missing_group_fails(group):
    sizes = committed()
    sizes.pop(group)
    with pytest.raises(LayoutError, match=f"no width for size group {group}"):
        draw.draw(CELL, sizes)


# ----------------------------------------------------------------------------
# Garbled sizes files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["garbled.toml", "not_number.toml", "no_groups.toml"])
def test_garbled_sizes_file_fails(tmp_path, case):
    folder = tmp_path / CELL
    shutil.copytree(ROOT / "cells" / CELL, folder)
    shutil.copy(CASES / case, folder / "sizes.toml")
    with pytest.raises(SizesError):
        draw.draw(CELL, cells=tmp_path)


def test_static_sizes_file_fails_as_missing_groups(tmp_path):
    folder = tmp_path / CELL
    shutil.copytree(ROOT / "cells" / CELL, folder)
    shutil.copy(CASES / "good.toml", folder / "sizes.toml")
    with pytest.raises(LayoutError, match="no width for size group wln"):
        draw.draw(CELL, cells=tmp_path)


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
