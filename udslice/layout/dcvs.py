# ============================================================================
# dcvs.py: shared drawing of the DCVS compressor slices
# ============================================================================
# The tree sits in one NMOS strip on the left, the loads and both output
# inverters in a block right of it. The node next to the tree's right end
# runs low on L2 into the block and meets its gates from below. The other
# node runs high, on met3 y = 1.70 or on met1 y = 1.87 where no input row
# is in the way, meets its load drain from above and its two gates through
# a poly bar, so the two nodes never share a row.
#
#   Row   Layer   y       Carries
#   L1    met1    0.495   ties of the tree
#   L2    met1    0.85    ties, the low node
#   U0    met1    1.19    a tie that rises on met2
#   U1    met1    1.515   inputs
#   U2    met1    1.84    inputs
#   top   met1    1.87    the high node, in a slice with no U2
#   m3a   met3    1.02    a rising tie
#   m3b   met3    1.70    a rising tie, the high node
#
# L2 sits at 0.85 so that an L1 via fits under it. The poly contacts beside
# an L2 contact are therefore raised to licon 1.185, with npc widened to
# match. Pins are li1 tabs on met2 tracks at y = 2.21, a band kept free of
# cell met1 so that the router can land an mcon there.
#
#   Block column   PMOS                  NMOS
#   b1             load, gate low        none
#   b2             load, gate high       none
#   b3             inverter of high      inverter of high
#   b4             inverter of low       inverter of low

import dataclasses
import math

from . import parts
from .shapes import LayoutError

SITES = 17
PITCH = 0.48
TREE_X0 = 0.55
END = 0.36                       # diffusion past an end gate, licon 0.06 from the edge
END_RIGHT = 0.375                # right end, contact pushed out so two L1 vias fit beside it

# block columns
BLOCK_GAP = 0.48                 # last tree gate to b1
BLOCK_GAP_RAISED = 0.68          # the same after a raised pad, licon.9 to a band-wide load
STRIP_BREAK = 0.99               # b2 to b3, two contacted diffusion ends and difftap.3

# ----------------------------------------------------------------------------
# Heights
# ----------------------------------------------------------------------------

N_CONTACT = (0.335, 0.505)
P_CONTACT = (2.14, 2.31)
N_STRIPE = (0.255, 0.585)
L2_STRIPE_TOP = 0.935
P_STRIPE_BOTTOM = 2.06
BAR_SPAN = (0.255, 2.39)

L1_MCON = 0.495
L1_VIA = 0.51
L1_WIRE = (0.425, 0.565)
L2_Y = 0.85
L2_WIRE = (0.78, 0.92)
ROW_Y = {"u0": 1.19, "u1": 1.515, "u2": 1.84, "top": 1.87}
M3_Y = {"m3a": 1.02, "m3b": 1.70}
TAB = (2.125, 2.295)
TAB_Y = 2.21

MCON_LAND = (0.145, 0.115)       # met1 around an mcon, half widths in x and y
VIA_LAND = (0.16, 0.13)          # met1 around a via
RISER_HALF = 0.14                # met2 of a riser, also encloses via2
VIA2_LAND = 0.165                # met3 around a via2

PAD_STANDARD = (1.075, 1.245)
PAD_RAISED = (1.185, 1.355)
NPC_RAISED_TOP = 1.455
ARCH = (1.645, 1.795)            # poly.2 above a raised pad
STUB_MCON = 0.90                 # low node's block mcons, clear of the tree's last L1 via
BAR = (0.995, 1.145)             # poly bar of the high node's gates, in the pad band
DROP_OFFSET = 0.165              # high node's met2 drop, right of its drain contact
TOP_VIA_SHIFT = -0.18            # a riser onto the top row, left of its contact
GATE_BOTTOM = 0.105
GATE_TOP = 2.48

# ----------------------------------------------------------------------------
# Cell description
# ----------------------------------------------------------------------------


@dataclasses.dataclass(frozen=True)
class Plan:
    """One DCVS slice: its tree and the names of its block's nets.

    gates    input of each tree gate, left to right
    regions  (net, use) of each diffusion region, one more than gates
             vss     source on the rail
             l1      contact joined on L1
             l2      contact joined on L2 (the low node runs on to the block)
             l2up    contact on L2 height, met1 up to U0
             rise    contact on L1, met2 up to the net's target
             l2rise  contact on L2 height, met2 up to the net's target
    targets  where a rising net runs: u0, m3a, m3b or top (the high node m3b or top)
    rows     input nets joined on each of u1 and u2
    arches   (input, first gate, last gate) joined by poly over the pads
    tabs     input and the gate whose li1 carries its pin tab
    nodes    (true node, complement node)
    outputs  (true output, complement output)
    """

    name: str
    gates: tuple
    regions: tuple
    targets: dict
    rows: dict
    arches: tuple
    tabs: dict
    nodes: tuple
    outputs: tuple

    def low(self):
        """The node that reaches the block on L2."""
        found = [net for net, use in self.regions if net in self.nodes and use == "l2"]
        if len(found) != 1:
            raise LayoutError(f"{self.name}: one node must run on L2, found {found or 'none'}")
        return found[0]

    def high(self):
        """The node that reaches the block above the input rows."""
        found = [net for net, use in self.regions if net in self.nodes and use in ("rise", "l2rise")]
        if len(found) != 1 or self.targets.get(found[0]) not in ("m3b", "top"):
            raise LayoutError(f"{self.name}: one node must rise to m3b or top, found {found or 'none'}")
        if self.targets[found[0]] == "top" and self.rows.get("u2"):
            raise LayoutError(f"{self.name}: {found[0]} on met1 y = 1.87 would run into the U2 inputs")
        return found[0]

    def output(self, node):
        return self.outputs[self.nodes.index(node)]


@dataclasses.dataclass(frozen=True)
class Block:
    """x of the block's four gate columns."""

    b1: float
    b2: float
    b3: float
    b4: float

    @property
    def high_drain(self):
        return round(self.b1 - 0.215, 4)

    @property
    def low_drain(self):
        return round(self.b2 + 0.215, 4)


GROUPS = {
    "wtn": "tree NMOS",
    "wlp": "cross-coupled PMOS loads",
    "won": "output inverter NMOS",
    "wop": "output inverter PMOS",
}


def widths(name, sizes):
    parts.check_groups(name, GROUPS, sizes)
    return dict(sizes)


# ----------------------------------------------------------------------------
# Cuts with their landings
# ----------------------------------------------------------------------------

def _mcon(drawing, x, y):
    drawing.cut("mcon", x, y)
    drawing.rect("met1", x - MCON_LAND[0], y - MCON_LAND[1], x + MCON_LAND[0], y + MCON_LAND[1])


def _via(drawing, x, y):
    drawing.cut("via", x, y)
    drawing.rect("met1", x - VIA_LAND[0], y - VIA_LAND[1], x + VIA_LAND[0], y + VIA_LAND[1])


def _riser(drawing, x, y0, y1, top_via2=False):
    """met2 from a via at y0 up to a via, or a via2, at y1."""
    top = y1 + (0.185 if top_via2 else 0.16)
    drawing.rect("met2", x - RISER_HALF, y0 - 0.16, x + RISER_HALF, top)


def _via2(drawing, x, y):
    drawing.cut("via2", x, y)
    drawing.rect("met3", x - VIA2_LAND, y - VIA2_LAND, x + VIA2_LAND, y + VIA2_LAND)


def _li(drawing, x, y0, y1):
    drawing.rect("li1", x - 0.085, y0, x + 0.085, y1)


def _track(x):
    """The first met2 track at or right of x."""
    tracks = parts.frame()["tracks"]
    x0, pitch = tracks.number("met2_x0"), tracks.number("met2_pitch")
    return round(x0 + math.ceil((x - x0) / pitch - 1e-9) * pitch, 4)


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def draw(plan, sizes):
    size = widths(plan.name, sizes)
    drawing = parts.new_slice(plan.name, SITES)
    gate_x = [round(TREE_X0 + PITCH * index, 4) for index in range(len(plan.gates))]
    region_x = _region_x(gate_x)
    raised = _raised(plan)
    block = _block_columns(plan, gate_x, raised)

    parts.rails(drawing)
    parts.wells(drawing)
    parts.hvtp_rail(drawing, block.b1 - 0.075, block.b4 + 0.075)
    parts.body_labels(drawing, 0.23)
    if raised:
        xs = [gate_x[index] for index in raised]
        drawing.rect("npc", min(xs) - 0.185, parts.frame()["wells"].number("npc_y0"), max(xs) + 0.185, NPC_RAISED_TOP)

    _diffusion(drawing, gate_x, block, size)
    _gates(drawing, plan, gate_x, raised, block)
    _regions(drawing, plan, region_x)
    _lower_rows(drawing, plan, region_x, block)
    _upper(drawing, plan, gate_x, region_x, raised, block)
    _block(drawing, plan, block)
    _pins(drawing, plan, gate_x, raised)
    return drawing


def _region_x(gate_x):
    inner = [round((left + right) / 2, 4) for left, right in zip(gate_x, gate_x[1:])]
    return [round(gate_x[0] - 0.215, 4)] + inner + [round(gate_x[-1] + END_RIGHT - 0.145, 4)]


def _raised(plan):
    """Gates next to an L2 contact get their poly contact raised clear of its li1."""
    raised = set()
    for index, (_, use) in enumerate(plan.regions):
        if use in ("l2", "l2up", "l2rise"):
            raised.update(gate for gate in (index - 1, index) if 0 <= gate < len(plan.gates))
    return sorted(raised)


def _pad_rows(gate, raised):
    return PAD_RAISED if gate in raised else PAD_STANDARD


def _block_columns(plan, gate_x, raised):
    last = len(plan.gates) - 1
    b1 = round(gate_x[last] + (BLOCK_GAP_RAISED if last in raised else BLOCK_GAP), 4)
    b2 = round(b1 + PITCH, 4)
    b3 = round(b2 + STRIP_BREAK, 4)
    block = Block(b1, b2, b3, round(b3 + PITCH, 4))
    edge = parts.frame()["rules"].number("difftap.3") / 2
    if block.b4 + END > SITES * parts.frame()["frame"].number("site_width") - edge + 1e-9:
        raise LayoutError(f"{plan.name}: the block ends at {block.b4 + END:.3f} um, past the cell")
    return block


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

def _diffusion(drawing, gate_x, block, size):
    n_low, _ = parts.band("n")
    _, p_high = parts.band("p")
    strips = [
        ("n", gate_x[0] - END, gate_x[-1] + END_RIGHT, size["wtn"]),
        ("n", block.b3 - END, block.b4 + END, size["won"]),
        ("p", block.b1 - END, block.b2 + END, size["wlp"]),
        ("p", block.b3 - END, block.b4 + END, size["wop"]),
    ]
    for side, x0, x1, width in strips:
        if side == "n":
            drawing.rect("diff", x0, n_low, x1, n_low + width)
        else:
            drawing.rect("diff", x0, p_high - width, x1, p_high)


def _pad(drawing, x, rows):
    y0, y1 = rows[0] - 0.08, rows[1] + 0.08
    drawing.rect("poly", x - 0.135, y0, x + 0.135, y1)
    drawing.cut("licon", x, sum(rows) / 2)
    drawing.rect("li1", x - 0.085, y0, x + 0.085, y1)


def _gates(drawing, plan, gate_x, raised, block):
    half = parts.rule("poly.1a") / 2
    for index, x in enumerate(gate_x):
        rows = _pad_rows(index, raised)
        drawing.rect("poly", x - half, GATE_BOTTOM, x + half, rows[1] + 0.08)
        _pad(drawing, x, rows)

    # loads: the low node's gate has a pad, the high node's gate hangs from the bar
    drawing.rect("poly", block.b1 - half, PAD_STANDARD[0] - 0.08, block.b1 + half, GATE_TOP)
    _pad(drawing, block.b1, PAD_STANDARD)
    drawing.rect("poly", block.b2 - half, BAR[0], block.b2 + half, GATE_TOP)
    for x in (block.b3, block.b4):
        drawing.rect("poly", x - half, GATE_BOTTOM, x + half, GATE_TOP)
        _pad(drawing, x, PAD_STANDARD)
    drawing.rect("poly", block.b2 - half, BAR[0], block.b3, BAR[1])

    # poly arches over the pads; a raised pad is widened up to the arch to leave no notch
    for _, first, last in plan.arches:
        x0, x1 = gate_x[first], gate_x[last]
        for index, x in ((first, x0), (last, x1)):
            pad_top = _pad_rows(index, raised)[1] + 0.08
            reach = 0.135 if ARCH[0] - pad_top < parts.rule("poly.2") else half
            drawing.rect("poly", x - reach, pad_top - 0.08, x + reach, ARCH[1])
        drawing.rect("poly", x0 - half, ARCH[0], x1 + half, ARCH[1])


def _n_contact(drawing, x, top):
    drawing.cut("licon", x, sum(N_CONTACT) / 2)
    _li(drawing, x, N_STRIPE[0], top)


def _p_contact(drawing, x, y0=P_STRIPE_BOTTOM, y1=BAR_SPAN[1]):
    drawing.cut("licon", x, sum(P_CONTACT) / 2)
    _li(drawing, x, y0, y1)


def _regions(drawing, plan, region_x):
    rail_li = parts.frame()["rails"].number("li_width") / 2
    for (net, use), x in zip(plan.regions, region_x):
        if use == "vss":
            drawing.cut("licon", x, sum(N_CONTACT) / 2)
            _li(drawing, x, -rail_li, N_STRIPE[1])
        elif use == "l1":
            _n_contact(drawing, x, N_STRIPE[1])
            _mcon(drawing, x, L1_MCON)
        elif use == "rise":
            _n_contact(drawing, x, N_STRIPE[1])
            drawing.cut("mcon", x, L1_MCON)
            _via(drawing, x, L1_VIA)
        elif use in ("l2", "l2up", "l2rise"):
            _n_contact(drawing, x, L2_STRIPE_TOP)
            _mcon(drawing, x, L2_Y)
            if use == "l2up":
                drawing.rect("met1", x - MCON_LAND[0], L2_Y - MCON_LAND[1], x + MCON_LAND[0], ROW_Y["u0"] + 0.07)
            if use == "l2rise":
                _via(drawing, x, L2_Y)
        else:
            raise LayoutError(f"{plan.name}: region {net} has unknown use {use!r}")


# ----------------------------------------------------------------------------
# Lower rows
# ----------------------------------------------------------------------------

def _lower_rows(drawing, plan, region_x, block):
    low = plan.low()
    for use, wire in (("l1", L1_WIRE), ("l2", L2_WIRE)):
        nets = {}
        for (net, kind), x in zip(plan.regions, region_x):
            if kind == use:
                nets.setdefault(net, []).append(x)
        for net, xs in nets.items():
            right = block.b4 if net == low else max(xs)
            if len(xs) > 1 or net == low:
                drawing.rect("met1", min(xs), wire[0], right, wire[1])


# ----------------------------------------------------------------------------
# Rising nets, input rows and arches
# ----------------------------------------------------------------------------

def _upper(drawing, plan, gate_x, region_x, raised, block):
    ends = {}
    for (net, use), x in zip(plan.regions, region_x):
        if use in ("rise", "l2up", "l2rise"):
            ends.setdefault(net, []).append(x)
    high = plan.high()

    for net, xs in ends.items():
        target = plan.targets.get(net)
        if target is None:
            raise LayoutError(f"{plan.name}: rising net {net} has no target")
        rising = [(x, L2_Y if use == "l2rise" else L1_VIA)
                  for (name, use), x in zip(plan.regions, region_x) if name == net and use in ("rise", "l2rise")]
        if target == "u0":
            y = ROW_Y[target]
            for x, start in rising:
                _riser(drawing, x, start, y)
                _via(drawing, x, y)
            right = block.b3 if net == high else max(xs)
            drawing.rect("met1", min(xs) - MCON_LAND[0], y - 0.07, right, y + 0.07)
        elif target == "top":
            # The riser steps left at its foot, so that neither it nor its via onto the row comes near
            # the router's via on the pin tab right of the contact.
            y = ROW_Y[target]
            for x, start in rising:
                shifted = round(x + TOP_VIA_SHIFT, 4)
                drawing.rect("met2", shifted - RISER_HALF, start - 0.16, x + RISER_HALF, start + 0.16)
                _riser(drawing, shifted, start, y)
                _via(drawing, shifted, y)
            right = block.b3 if net == high else max(xs)
            drawing.rect("met1", min(xs) + TOP_VIA_SHIFT - VIA_LAND[0], y - 0.07, right, y + 0.07)
        else:
            y = M3_Y[target]
            for x, start in rising:
                _riser(drawing, x, start, y, top_via2=True)
                _via2(drawing, x, y)
            right = block.b3 if net == high else max(xs)
            drawing.rect("met3", min(xs) - VIA2_LAND, y - 0.15, right, y + 0.15)

    # inputs on U1 and U2, li1 from each pad up to its row
    for row, nets in plan.rows.items():
        y = ROW_Y[row]
        for net in nets:
            members = [index for index, name in enumerate(plan.gates) if name == net]
            for index in members:
                x = gate_x[index]
                _li(drawing, x, _pad_rows(index, raised)[1], y + 0.085)
                _mcon(drawing, x, y)
            drawing.rect("met1", gate_x[min(members)], y - 0.07, gate_x[max(members)], y + 0.07)


# ----------------------------------------------------------------------------
# Loads and output inverters
# ----------------------------------------------------------------------------

def _block(drawing, plan, block):
    load_source = round((block.b1 + block.b2) / 2, 4)
    inverter_rail = round((block.b3 + block.b4) / 2, 4)
    rail_li = parts.frame()["rails"].number("li_width") / 2
    height = drawing.height

    # loads share the VDD contact
    drawing.cut("licon", block.high_drain, sum(P_CONTACT) / 2)
    drawing.rect("li1", block.high_drain - 0.165, P_CONTACT[0], block.high_drain + 0.165, P_CONTACT[1])
    _p_contact(drawing, load_source, P_STRIPE_BOTTOM, height + rail_li)
    _p_contact(drawing, block.low_drain, STUB_MCON - 0.085, BAR_SPAN[1])

    # inverters: rails in the middle, outputs outside
    _n_contact(drawing, inverter_rail, N_STRIPE[1])
    _li(drawing, inverter_rail, -rail_li, N_STRIPE[1])
    _p_contact(drawing, inverter_rail, P_STRIPE_BOTTOM, height + rail_li)
    _output_bars(drawing, plan, block)

    # low node: L2 under the block, li1 stubs up to its two pads and down from its drain
    for x in (block.b1, block.b4):
        _li(drawing, x, STUB_MCON - 0.085, PAD_STANDARD[0])
    for x in (block.b1, block.low_drain, block.b4):
        _mcon(drawing, x, STUB_MCON)

    if plan.targets[plan.high()] == "top":
        _high_on_met1(drawing, block)
    else:
        _high_on_met3(drawing, block)


def _high_on_met1(drawing, block):
    # drain li1 stretched down to the row, met2 down to the pad on b3
    y = ROW_Y["top"]
    _li(drawing, block.high_drain, y - 0.085, P_CONTACT[0])
    _mcon(drawing, block.high_drain, y + 0.03)
    _via(drawing, block.b3, y)
    _riser(drawing, block.b3, ROW_Y["u0"], y)
    _via(drawing, block.b3, ROW_Y["u0"])
    _mcon(drawing, block.b3, ROW_Y["u0"])


def _high_on_met3(drawing, block):
    # the drop to the drain sits right of its contact, clear of a U2 landing on the tree's last gate
    y = M3_Y["m3b"]
    drop = round(block.high_drain + DROP_OFFSET, 4)
    _via2(drawing, drop, y)
    drawing.rect("met2", drop - RISER_HALF, y - 0.185, drop + RISER_HALF, TAB_Y + 0.16)
    _via(drawing, drop, TAB_Y)
    _mcon(drawing, block.high_drain + 0.08, sum(P_CONTACT) / 2)

    # and a second drop to the pad on b3
    _via2(drawing, block.b3, y)
    drawing.rect("met2", block.b3 - RISER_HALF, ROW_Y["u0"] - 0.16, block.b3 + RISER_HALF, y + 0.185)
    _via(drawing, block.b3, ROW_Y["u0"])
    _mcon(drawing, block.b3, ROW_Y["u0"])


def _output_bars(drawing, plan, block):
    high_output, low_output = plan.output(plan.high()), plan.output(plan.low())

    # high node's output between the loads and its inverter, bar moved left of the pad
    x = round(block.b3 - 0.215, 4)
    bar = (round(block.b3 - 0.51, 4), round(block.b3 - 0.34, 4))
    _n_contact(drawing, x, N_STRIPE[1])
    _p_contact(drawing, x)
    drawing.rect("li1", bar[0], N_STRIPE[0], x + 0.085, N_STRIPE[1])
    drawing.rect("li1", bar[0], P_STRIPE_BOTTOM, block.b3 - 0.015, BAR_SPAN[1])
    drawing.rect("li1", bar[0], BAR_SPAN[0], bar[1], BAR_SPAN[1])
    drawing.label("li1", high_output, sum(bar) / 2, 1.16, pin=("li1", bar[0], 0.995, bar[1], 1.325))

    # low node's output right of its inverter
    x = round(block.b4 + 0.215, 4)
    bar = (round(x + 0.05, 4), round(x + 0.22, 4))
    _n_contact(drawing, x, N_STRIPE[1])
    _p_contact(drawing, x)
    drawing.rect("li1", x - 0.085, N_STRIPE[0], bar[1], N_STRIPE[1])
    drawing.rect("li1", x - 0.085, P_STRIPE_BOTTOM, bar[1], BAR_SPAN[1])
    drawing.rect("li1", bar[0], BAR_SPAN[0], bar[1], BAR_SPAN[1])
    drawing.label("li1", low_output, sum(bar) / 2, 1.16, pin=("li1", bar[0], 0.995, bar[1], 1.325))


# ----------------------------------------------------------------------------
# Input pins
# ----------------------------------------------------------------------------

def _pins(drawing, plan, gate_x, raised):
    for net, index in plan.tabs.items():
        if plan.gates[index] != net:
            raise LayoutError(f"{plan.name}: pin tab of {net} is on gate {index}, which takes {plan.gates[index]}")
        x = gate_x[index]
        track = _track(x)
        _li(drawing, x, _pad_rows(index, raised)[1], TAB[1])
        x0, x1 = x - 0.085, max(x + 0.085, track + 0.085)
        drawing.rect("li1", x0, TAB[0], x1, TAB[1])
        drawing.label("li1", net, track, TAB_Y, pin=("li1", x0, TAB[0], x1, TAB[1]))
