# ============================================================================
# layout.py: udslice_csa_dcvs_sum_x1 recipe, DCVS XOR3 sum slice
# ============================================================================
# The tree is one diffusion strip (a0 to a1 through VSS), the loads and the
# output inverters sit in the block on the right (udslice/layout/dcvs.py).
#
#   a0 |A_N| VSS |A| a1 |B| x0 |B_N| a0 |B| x1 |C| SB_N |C_N| x0 |C| SB |C_N| x1 |B_N| a1
#
# x0 joins on L1, a0 on L2. x1 runs on U0 and a1 on met3 y = 1.02. SB, next
# to the block, runs on L2 and SB_N on met3 y = 1.70. B and C join on U1,
# B_N on U2. The two C_N gates are two apart with C between, so a poly arch
# over the C pad joins them and keeps a met1 landing off the U0 via at x1.

from udslice.layout import dcvs

NAME = "udslice_csa_dcvs_sum_x1"
PINS = ("A:input,A_N:input,B:input,B_N:input,C:input,C_N:input,"
        "S:output,S_N:output,VDD:inout,VSS:inout,VPB:inout,VNB:inout")
SITES = dcvs.SITES
GROUPS = dcvs.GROUPS

PLAN = dcvs.Plan(
    name=NAME,
    gates=("A_N", "A", "B", "B_N", "B", "C", "C_N", "C", "C_N", "B_N"),
    regions=(
        ("a0", "l2"), ("VSS", "vss"), ("a1", "rise"), ("x0", "l1"), ("a0", "l2"), ("x1", "l2up"),
        ("SB_N", "l2rise"), ("x0", "l1"), ("SB", "l2"), ("x1", "rise"), ("a1", "rise"),
    ),
    targets={"a1": "m3a", "x1": "u0", "SB_N": "m3b"},
    rows={"u1": ("B", "C"), "u2": ("B_N",)},
    arches=(("C_N", 6, 8),),
    tabs={"A_N": 0, "A": 1, "B": 4, "B_N": 3, "C": 5, "C_N": 6},
    nodes=("SB", "SB_N"),
    outputs=("S", "S_N"),
)


def widths(sizes):
    return dcvs.widths(NAME, sizes)


def draw(sizes):
    return dcvs.draw(PLAN, sizes)
