# ============================================================================
# test_recipes_dcvs.py: plans the DCVS drawing must refuse
# ============================================================================

import dataclasses

import pytest

from udslice import draw
from udslice.layout import dcvs
from udslice.layout.shapes import LayoutError


def committed(cell):
    return dict(draw.cell_sizes(cell))


def sum_plan(uses=None, **changes):
    plan = draw.recipe("udslice_csa_dcvs_sum_x1").PLAN
    regions = tuple((net, (uses or {}).get(net, use)) for net, use in plan.regions)
    return dataclasses.replace(plan, regions=regions, **changes)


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
