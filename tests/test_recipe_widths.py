# ============================================================================
# test_recipe_widths.py: width limits and frame rules of the slice recipes
# ============================================================================

import shutil
from pathlib import Path

import pytest

from udslice import draw
from udslice.frame import frame
from udslice.layout import parts
from udslice.layout.shapes import LayoutError
from udslice.sizes import SizesError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sizes"

# cell: size groups, bit pitches, and the poly contacts between the bands where they all sit in
# the frame's contact row (the DCVS slices raise some pads, so they are not counted)
CELLS = {
    "udslice_csa_dcvs_sum_x1": (("wtn", "wlp", "won", "wop"), 1, None),
    "udslice_csa_dcvs_carry_x1": (("wtn", "wlp", "won", "wop"), 1, None),
    "udslice_booth_enc_x1": (("wsn", "wsp", "wln", "wlp"), 3, 27),
    "udslice_booth_mux6_x1": (("wtn", "wtp", "win", "wip"), 2, 18),
    "udslice_wpff_x1": (("wcn", "wcp", "wdn", "wdp", "wmw", "wmn", "wmp", "wsw", "wsn", "wsp", "won", "wop"), 2, 16),
}
GROUP_CASES = [(cell, group) for cell, (groups, _, _) in CELLS.items() for group in groups]


def committed(cell):
    return dict(draw.cell_sizes(cell))


def kind(group):
    """Band of a size group. The flop's write stacks (wmw, wsw) are NMOS."""
    return "p" if group.endswith("p") else "n"


def widest(group):
    low, high = parts.band(kind(group))
    return round(high - low, 3)


def diffusion_widths(drawing):
    return {round(rect.y1 - rect.y0, 3) for rect in drawing.rects if rect.layer == "diff"}


def at_top(cell):
    return {group: widest(group) for group in CELLS[cell][0]}


def at_least(cell):
    return {group: 0.42 for group in CELLS[cell][0]}


EXTREMES = [(cell, sizes) for cell in CELLS for sizes in (at_top(cell), at_least(cell))]
ROW_EXTREMES = [(cell, sizes) for cell, sizes in EXTREMES if CELLS[cell][2]]


# ----------------------------------------------------------------------------
# Inside the bands
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell, group", GROUP_CASES)
@pytest.mark.parametrize("edge", ["top", "least"])
def test_group_at_band_edge_draws(cell, group, edge):
    sizes = committed(cell)
    sizes[group] = widest(group) if edge == "top" else 0.42
    assert sizes[group] in diffusion_widths(draw.draw(cell, sizes))


@pytest.mark.parametrize("cell", CELLS)
def test_every_group_at_either_end_draws(cell):
    assert diffusion_widths(draw.draw(cell, at_top(cell))) == {0.65, 0.865}
    assert diffusion_widths(draw.draw(cell, at_least(cell))) == {0.42}


@pytest.mark.parametrize("cell", CELLS)
def test_committed_sizes_draw_whole_bit_pitches(cell):
    pitches = CELLS[cell][1]
    assert draw.draw(cell).width == pytest.approx(pitches * frame()["frame"].number("bit_pitch"))


# ----------------------------------------------------------------------------
# Outside the bands, off the grid, wrong groups
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell, group", GROUP_CASES)
def test_past_band_fails_naming_group_and_widest(cell, group):
    sizes = committed(cell)
    sizes[group] = round(widest(group) + 0.005, 3)
    with pytest.raises(LayoutError) as error:
        draw.draw(cell, sizes)
    assert group in str(error.value)
    assert f"largest that fits is {widest(group)}" in str(error.value)


@pytest.mark.parametrize("cell, group", GROUP_CASES)
@pytest.mark.parametrize("width, message", [(0.415, "least width 0.42"), (0.5025, "off the 0.005 um grid")])
def test_under_least_or_off_grid_fails(cell, group, width, message):
    sizes = committed(cell)
    sizes[group] = width
    with pytest.raises(LayoutError, match=f"{group} .*{message}"):
        draw.draw(cell, sizes)


@pytest.mark.parametrize("cell", CELLS)
def test_unknown_group_fails(cell):
    sizes = committed(cell)
    sizes["wxn"] = 0.5
    with pytest.raises(LayoutError, match="unknown size group wxn"):
        draw.draw(cell, sizes)


@pytest.mark.parametrize("cell, group", GROUP_CASES)
def test_missing_group_fails(cell, group):
    sizes = committed(cell)
    sizes.pop(group)
    with pytest.raises(LayoutError, match=f"no width for size group {group}"):
        draw.draw(cell, sizes)


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("case", ["garbled.toml", "not_number.toml", "no_groups.toml", "good.toml"])
def test_garbled_or_foreign_sizes_file_fails(tmp_path, cell, case):
    """good.toml holds the static compressor's groups, which are missing groups here."""
    folder = tmp_path / cell
    shutil.copytree(ROOT / "cells" / cell, folder)
    shutil.copy(CASES / case, folder / "sizes.toml")
    with pytest.raises(LayoutError if case == "good.toml" else SizesError):
        draw.draw(cell, cells=tmp_path)


# ----------------------------------------------------------------------------
# Frame rules at both extremes
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell, sizes", EXTREMES)
def test_met2_and_met3_keep_off_the_rails(cell, sizes):
    drawing = draw.draw(cell, sizes)
    keepout = frame()["keepout"]
    height = frame()["frame"].number("height")
    allowed = frame()["tracks"].numbers("met3_in_slice_y")
    for rect in drawing.rects:
        if rect.layer == "met2":
            assert rect.y0 >= keepout.number("met2") - 1e-9 and rect.y1 <= height - keepout.number("met2") + 1e-9, rect
        if rect.layer == "met3":
            assert any(abs((rect.y0 + rect.y1) / 2 - y) < 1e-6 for y in allowed), rect
            assert rect.y0 >= keepout.number("met3") - 1e-9 and rect.y1 <= height - keepout.number("met3") + 1e-9, rect


@pytest.mark.parametrize("cell, sizes", ROW_EXTREMES)
def test_poly_contacts_in_the_contact_row(cell, sizes):
    drawing = draw.draw(cell, sizes)
    bands = frame()["bands"]
    row = (bands.number("poly_contact_y0"), bands.number("poly_contact_y1"))
    half = parts.rule("licon.1") / 2
    groups = CELLS[cell][0]
    n_top = parts.band("n")[0] + max(sizes[group] for group in groups if kind(group) == "n")
    p_bottom = parts.band("p")[1] - max(sizes[group] for group in groups if kind(group) == "p")
    found = 0
    for cut in drawing.cuts:
        if cut.kind == "licon" and n_top < cut.y < p_bottom:
            assert cut.y - half == pytest.approx(row[0]) and cut.y + half == pytest.approx(row[1])
            found += 1
    assert found == CELLS[cell][2]


@pytest.mark.parametrize("cell", CELLS)
def test_every_pin_is_labelled_on_metal(cell):
    drawing = draw.draw(cell)
    module = draw.recipe(cell)
    labelled = {label.text for label in drawing.labels if label.pin}
    ports = [word.split(":")[0] for word in module.PINS.split(",")]
    assert set(ports) - {"VPB", "VNB"} <= labelled
