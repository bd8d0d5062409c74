# ============================================================================
# test_recipes_dcvs.py: width limits and plans of the DCVS recipes
# ============================================================================

import dataclasses
import shutil
from pathlib import Path

import pytest

from udslice import draw
from udslice.layout import dcvs, parts
from udslice.layout.shapes import LayoutError
from udslice.sizes import SizesError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sizes"
CELLS = ["udslice_csa_dcvs_sum_x1", "udslice_csa_dcvs_carry_x1"]
GROUPS = ["wtn", "wlp", "won", "wop"]


def committed(cell):
    return dict(draw.cell_sizes(cell))


def widest(group):
    low, high = parts.band(group[-1])
    return round(high - low, 3)


def diffusion_widths(drawing):
    return {round(rect.y1 - rect.y0, 3) for rect in drawing.rects if rect.layer == "diff"}


def sum_plan(uses=None, **changes):
    plan = draw.recipe("udslice_csa_dcvs_sum_x1").PLAN
    regions = tuple((net, (uses or {}).get(net, use)) for net, use in plan.regions)
    return dataclasses.replace(plan, regions=regions, **changes)


# ----------------------------------------------------------------------------
# Inside the bands
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("group", GROUPS)
@pytest.mark.parametrize("edge", ["top", "least"])
def test_group_at_band_edge_draws(cell, group, edge):
    sizes = committed(cell)
    sizes[group] = widest(group) if edge == "top" else 0.42
    drawing = draw.draw(cell, sizes)
    assert sizes[group] in diffusion_widths(drawing)


@pytest.mark.parametrize("cell", CELLS)
def test_every_group_at_band_draws(cell):
    sizes = {group: widest(group) for group in GROUPS}
    assert diffusion_widths(draw.draw(cell, sizes)) == {0.65, 0.865}


@pytest.mark.parametrize("cell", CELLS)
def test_committed_sizes_draw(cell):
    assert draw.draw(cell).rects


# ----------------------------------------------------------------------------
# Outside the bands, off the grid, wrong groups
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("group", GROUPS)
def test_past_band_fails_naming_group_and_widest(cell, group):
    sizes = committed(cell)
    sizes[group] = round(widest(group) + 0.005, 3)
    with pytest.raises(LayoutError) as error:
        draw.draw(cell, sizes)
    assert group in str(error.value)
    assert f"largest that fits is {widest(group)}" in str(error.value)


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("group", GROUPS)
def test_under_least_width_fails(cell, group):
    sizes = committed(cell)
    sizes[group] = 0.415
    with pytest.raises(LayoutError, match=f"{group} .*least width 0.42"):
        draw.draw(cell, sizes)


@pytest.mark.parametrize("cell", CELLS)
def test_off_grid_fails(cell):
    sizes = committed(cell)
    sizes["wlp"] = 0.5025
    with pytest.raises(LayoutError, match="wlp .*off the 0.005 um grid"):
        draw.draw(cell, sizes)


@pytest.mark.parametrize("cell", CELLS)
def test_unknown_group_fails(cell):
    sizes = committed(cell)
    sizes["wxn"] = 0.5
    with pytest.raises(LayoutError, match="unknown size group wxn"):
        draw.draw(cell, sizes)


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("group", GROUPS)
def test_missing_group_fails(cell, group):
    sizes = committed(cell)
    sizes.pop(group)
    with pytest.raises(LayoutError, match=f"no width for size group {group}"):
        draw.draw(cell, sizes)


# ----------------------------------------------------------------------------
# Garbled sizes files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("case", ["garbled.toml", "not_number.toml", "no_groups.toml"])
def test_garbled_sizes_file_fails(tmp_path, cell, case):
    folder = tmp_path / cell
    shutil.copytree(ROOT / "cells" / cell, folder)
    shutil.copy(CASES / case, folder / "sizes.toml")
    with pytest.raises(SizesError):
        draw.draw(cell, cells=tmp_path)


@pytest.mark.parametrize("cell", CELLS)
def test_static_sizes_file_fails_as_unknown_groups(tmp_path, cell):
    folder = tmp_path / cell
    shutil.copytree(ROOT / "cells" / cell, folder)
    shutil.copy(CASES / "good.toml", folder / "sizes.toml")
    with pytest.raises(LayoutError, match="no width for size group wtn"):
        draw.draw(cell, cells=tmp_path)


# ----------------------------------------------------------------------------
# Plans the block cannot take
# ----------------------------------------------------------------------------

def test_no_node_on_l2_fails():
    with pytest.raises(LayoutError, match="one node must run on L2, found none"):
        dcvs.draw(sum_plan({"SB": "l1"}), committed("udslice_csa_dcvs_sum_x1"))


def test_both_nodes_on_l2_fail():
    with pytest.raises(LayoutError, match="one node must run on L2, found .*SB_N.*SB"):
        dcvs.draw(sum_plan({"SB_N": "l2"}), committed("udslice_csa_dcvs_sum_x1"))


@pytest.mark.parametrize("target", ["m3a", "u0", None])
def test_high_node_off_its_rows_fails(target):
    targets = {"a1": "m3a", "x1": "u0"}
    if target:
        targets["SB_N"] = target
    with pytest.raises(LayoutError, match="one node must rise to m3b or top"):
        dcvs.draw(sum_plan(targets=targets), committed("udslice_csa_dcvs_sum_x1"))


def test_high_node_on_met1_over_u2_inputs_fails():
    targets = {"a1": "m3a", "x1": "u0", "SB_N": "top"}
    with pytest.raises(LayoutError, match="SB_N on met1 y = 1.87 would run into the U2 inputs"):
        dcvs.draw(sum_plan(targets=targets), committed("udslice_csa_dcvs_sum_x1"))


@pytest.mark.parametrize("gap, fits", [(0.505, True), (0.51, False)])
def test_block_at_the_cell_edge(monkeypatch, gap, fits):
    monkeypatch.setattr(dcvs, "BLOCK_GAP", gap)
    if fits:
        assert dcvs.draw(sum_plan(), committed("udslice_csa_dcvs_sum_x1")).rects
    else:
        with pytest.raises(LayoutError, match="the block ends at 7.690 um, past the cell"):
            dcvs.draw(sum_plan(), committed("udslice_csa_dcvs_sum_x1"))
