# ============================================================================
# layout.py: udslice_csa_dcvs_carry_x1 recipe, DCVS majority carry slice
# ============================================================================
# The tree is one diffusion strip, the loads and the output inverters sit
# in the block right of it (udslice/layout/dcvs.py).
#
#   a0 |A_N| VSS |A| a1 |B_N| m |B| a0 |B_N| COB_N |C_N| m |C| COB |B| a1
#
# m joins on L1, a0 on L2 and a1 on met3 y = 1.02. COB, next to the block,
# runs on L2 and COB_N on met1 y = 1.87 above the input row. B joins on U1,
# the two B_N gates by a poly arch over the B pad between them.

from udslice.layout import dcvs

NAME = "udslice_csa_dcvs_carry_x1"
PINS = ("A:input,A_N:input,B:input,B_N:input,C:input,C_N:input,"
        "CO:output,CO_N:output,VDD:inout,VSS:inout,VPB:inout,VNB:inout")
SITES = dcvs.SITES
GROUPS = dcvs.GROUPS

PLAN = dcvs.Plan(
    name=NAME,
    gates=("A_N", "A", "B_N", "B", "B_N", "C_N", "C", "B"),
    regions=(
        ("a0", "l2"), ("VSS", "vss"), ("a1", "rise"), ("m", "l1"), ("a0", "l2"),
        ("COB_N", "l2rise"), ("m", "l1"), ("COB", "l2"), ("a1", "rise"),
    ),
    targets={"a1": "m3a", "COB_N": "top"},
    rows={"u1": ("B",)},
    arches=(("B_N", 2, 4),),
    tabs={"A_N": 0, "A": 1, "B_N": 2, "B": 3, "C_N": 5, "C": 6},
    nodes=("COB", "COB_N"),
    outputs=("CO", "CO_N"),
)


def widths(sizes):
    return dcvs.widths(NAME, sizes)


def draw(sizes):
    return dcvs.draw(PLAN, sizes)
