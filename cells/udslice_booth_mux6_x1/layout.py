# ============================================================================
# layout.py: udslice_booth_mux6_x1 recipe, one-hot 6:1 Booth select
# ============================================================================
# Two bit pitches. The six selects are taken in pairs, and each pair is
# drawn as a mirror image about its shared PP bar (|x| a gate column, NMOS
# and PMOS pass gates at their own x):
#
#   rail |SELa| SELa_N  Da |PTa| |NTa| PP |NTb| |PTb| Db  SELb_N |SELb| rail
#
# The inverter columns carry one select through both bands. The NMOS pass
# gate of select k is a poly stub with its own pad. The PMOS pass gate hangs
# from a poly strap in the contact row that runs to a pad beside the SELk_N
# bar, and the data bar crosses the strap on li1. The two pass gates of one
# select cannot share a column, because both would have to end in the one
# contact row. Each band holds seven strips, left to right, the PMOS strips
# in brackets where they differ:
#
#   SEL0_N NI0 VSS
#   VSS NT0 PP NT1 Y                 (VSS PT0 PP PT1 Y)
#   SEL1_N NI1 VSS NI2 SEL2_N
#   YP NT2 PP NT3 YP_N               (YP PT2 PP PT3 YP_N)
#   SEL3_N NI3 VSS NI4 SEL4_N
#   Y_N NT4 PP NT5 VDD               (Y_N PT4 PP PT5 VDD)
#   SEL5_N NI5 VSS
#
# The selects cross the cell on the tracks of [tracks.booth_select]. Only
# met1 y = 1.19 and 1.53 are left to the cell. SEL1 pads drop on li1 onto
# their wire, the other select pads and the data bars land their vias on
# y = 1.19, and PP runs on y = 1.53. Landings on the two tracks are kept
# apart in x, because they overlap in y by less than the met1 spacing.

import dataclasses

from udslice.frame import frame
from udslice.layout import gates, parts
from udslice.layout.shapes import LayoutError

NAME = "udslice_booth_mux6_x1"
PINS = ("SEL0:input,SEL1:input,SEL2:input,SEL3:input,SEL4:input,SEL5:input,Y:input,Y_N:input,YP:input,"
        "YP_N:input,PP:output,VDD:inout,VSS:inout,VPB:inout,VNB:inout")
SITES = 34

GROUPS = {
    "wtn": "pass gate NMOS", "wtp": "pass gate PMOS",
    "win": "select inverter NMOS", "wip": "select inverter PMOS",
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

# data passed by gate k, and the nets given a met2 pin
DATA = ("VSS", "Y", "YP", "YP_N", "Y_N", "VDD")
DATA_PINS = ("Y", "YP", "YP_N", "Y_N")

FIRST_RAIL = 0.60              # first rail contact, puts YP on met2 track 14

# x steps from a rail contact toward the PP bar
RAIL_TO_GATE = 0.24
GATE_TO_BAR = 0.35
BAR_TO_DATA = 0.56             # diffusion break between the inverter and the pass strip
DATA_TO_PASS = gates.CONTACT_END
STRAP_PAD = 0.14               # SELk_N pad beside its bar, clear of the inverter pad

# Pairs: left k, right k, PMOS to NMOS pass gate, NMOS pass gate to PP bar.
# The least steps are 0.42 (strap to pad poly spacing) and 0.445 (a via
# landing on y = 1.19 against an mcon landing on y = 1.53). The middle pair
# is stretched so that YP, PP and YP_N all fall on met2 tracks, and the
# first pair takes the rest of the width.
PAIRS = (
    (0, 1, 0.535, 0.56),
    (2, 3, 0.475, 0.69),
    (4, 5, 0.42, 0.445),
)
PP_PIN_PAIR = 1

# The data pins and PP are met2 shapes on met2 tracks, as tall as the rail
# keep-out allows, so the router reaches them from a via2 on met3 y = 0.34
# or 2.38. With FIRST_RAIL as above they are placed as follows.
#
#   Pin    Layer   x       y
#   Y      met2    4.37    0.35 to 2.37
#   YP     met2    6.67    0.35 to 2.37
#   PP     met2    8.05    0.35 to 2.37
#   YP_N   met2    9.43    0.35 to 2.37
#   Y_N    met2    11.73   0.35 to 2.37
PIN_Y = (0.35, 2.37)
PP_Y = 1.53
SELECTS = tuple(f"SEL{k}" for k in range(6))


@dataclasses.dataclass
class Half:
    k: int
    side: int                  # +1 left half of a pair, -1 right half
    gate: float                # inverter column
    bar: float                 # SELk_N bar
    pad: float                 # SELk_N pad
    data: float                # data bar
    pass_p: float              # PMOS pass gate
    pass_n: float              # NMOS pass gate


@dataclasses.dataclass
class Plan:
    halves: list
    rails: list
    pp: list                   # PP bars


def place(width):
    halves, rails, pp = [], [FIRST_RAIL], []
    for left, right, to_n, to_pp in PAIRS:
        rail = rails[-1]
        first = _half(left, +1, rail, to_n)
        centre = parts.snap(first.pass_n + to_pp)
        far = parts.snap(centre + to_pp + to_n + DATA_TO_PASS + BAR_TO_DATA + GATE_TO_BAR + RAIL_TO_GATE)
        second = _half(right, -1, far, to_n)
        halves += [first, second]
        pp.append(centre)
        rails.append(far)

    edge = parts.rule("licon.5c") + parts.rule("licon.1") / 2 + gates.EDGE
    if rails[0] < edge - 1e-9 or rails[-1] > width - edge + 1e-9:
        raise LayoutError(f"{NAME}: the rail contacts at {rails[0]} and {rails[-1]} um leave the cell of {width} um")
    return Plan(halves, rails, pp)


def _half(k, side, rail, to_n):
    gate = parts.snap(rail + side * RAIL_TO_GATE)
    bar = parts.snap(gate + side * GATE_TO_BAR)
    data = parts.snap(bar + side * BAR_TO_DATA)
    pass_p = parts.snap(data + side * DATA_TO_PASS)
    pass_n = parts.snap(pass_p + side * to_n)
    return Half(k, side, gate, bar, parts.snap(bar + side * STRAP_PAD), data, pass_p, pass_n)


def widths(sizes):
    parts.check_groups(NAME, GROUPS, sizes)
    return {"t": (sizes["wtn"], sizes["wtp"]), "i": (sizes["win"], sizes["wip"])}


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def draw(sizes):
    size = widths(sizes)
    drawing = parts.new_slice(NAME, SITES)
    plan = place(drawing.width)
    halves = sorted(plan.halves, key=lambda half: half.gate)

    parts.rails(drawing)
    parts.wells(drawing)
    parts.hvtp_rail(drawing, halves[0].gate - gates.HALF_GATE, halves[-1].gate + gates.HALF_GATE)
    parts.body_labels(drawing, halves[0].gate)

    _diffusion(drawing, plan, size)
    for half in plan.halves:
        _gates(drawing, half)
        _bars(drawing, half)
    for x in plan.rails:
        _rail_contacts(drawing, x)

    _selects(drawing, plan)
    _pp(drawing, plan)
    _data_pins(drawing, plan)
    return drawing


def _diffusion(drawing, plan, size):
    reach = parts.rule("licon.5c") + parts.rule("licon.1") / 2
    by_k = {half.k: half for half in plan.halves}

    # inverter strips, from rail contact or bar to bar
    ends = [plan.rails[0]] + [by_k[right].bar for _, right, _, _ in PAIRS]
    starts = [by_k[left].bar for left, _, _, _ in PAIRS] + [plan.rails[-1]]
    strips = [(low, high, "i") for low, high in zip(ends, starts)]
    strips += [(by_k[left].data, by_k[right].data, "t") for left, right, _, _ in PAIRS]

    n_low, _ = parts.band("n")
    _, p_high = parts.band("p")
    for low, high, group in strips:
        width_n, width_p = size[group]
        drawing.rect("diff", low - reach, n_low, high + reach, n_low + width_n)
        drawing.rect("diff", low - reach, p_high - width_p, high + reach, p_high)


def _gates(drawing, half):
    half_gate = gates.HALF_GATE
    low, high = gates.PAD

    # inverter column and its pad
    drawing.rect("poly", half.gate - half_gate, gates.ENDCAP_LOW, half.gate + half_gate, gates.ENDCAP_HIGH)
    _pad(drawing, half.gate)

    # NMOS pass gate, a stub up to its own pad
    drawing.rect("poly", half.pass_n - half_gate, gates.ENDCAP_LOW, half.pass_n + half_gate, high)
    _pad(drawing, half.pass_n)

    # PMOS pass gate, hung from the strap to the SELk_N pad
    drawing.rect("poly", half.pass_p - half_gate, low, half.pass_p + half_gate, gates.ENDCAP_HIGH)
    x0 = min(half.pass_p - half_gate, half.pad - gates.PAD_HALF)
    x1 = max(half.pass_p + half_gate, half.pad + gates.PAD_HALF)
    drawing.rect("poly", x0, low, x1, high)
    drawing.cut("licon", half.pad, gates.PAD_LICON)
    drawing.rect("li1", half.pad - gates.HALF_LI, low, half.pad + gates.HALF_LI, high)


def _pad(drawing, x):
    low, high = gates.PAD
    drawing.rect("poly", x - gates.PAD_HALF, low, x + gates.PAD_HALF, high)
    drawing.cut("licon", x, gates.PAD_LICON)
    drawing.rect("li1", x - gates.HALF_LI, low, x + gates.HALF_LI, high)


def _stripe(drawing, x, y0, y1):
    drawing.rect("li1", x - gates.HALF_LI, y0, x + gates.HALF_LI, y1)


def _contact_pair(drawing, x):
    drawing.cut("licon", x, sum(gates.N_CONTACT) / 2)
    drawing.cut("licon", x, sum(gates.P_CONTACT) / 2)


def _bars(drawing, half):
    rail_li = frame()["rails"].number("li_width") / 2
    _contact_pair(drawing, half.bar)
    _stripe(drawing, half.bar, gates.N_STRIPE[0], gates.P_STRIPE[1])

    # data bar, run on to the rail for VSS and VDD
    net = DATA[half.k]
    _contact_pair(drawing, half.data)
    low = -rail_li if net == "VSS" else gates.N_STRIPE[0]
    high = drawing.height + rail_li if net == "VDD" else gates.P_STRIPE[1]
    _stripe(drawing, half.data, low, high)


def _rail_contacts(drawing, x):
    rail_li = frame()["rails"].number("li_width") / 2
    _contact_pair(drawing, x)
    _stripe(drawing, x, -rail_li, gates.N_STRIPE[1])
    _stripe(drawing, x, gates.P_STRIPE[0], drawing.height + rail_li)


# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

def _land(drawing, layer, x, y, half):
    drawing.rect(layer, x - half[0], y - half[1], x + half[0], y + half[1])


def _mcon_via(drawing, x, y):
    drawing.cut("mcon", x, y)
    drawing.cut("via", x, y)
    _land(drawing, "met1", x, y, gates.VIA_LAND)


def _select_tracks():
    table = frame()["tracks"]["booth_select"]
    found = {}
    for net in SELECTS:
        entry = table[net]
        layer = entry["layer"]
        if layer not in ("met1", "met3"):
            raise LayoutError(f"{NAME}: select {net} on {layer}, only met1 and met3 are drawn")
        found[net] = (layer, entry.number("y"))
    return found


def _selects(drawing, plan):
    tracks = _select_tracks()
    width = drawing.width
    for half in plan.halves:
        layer, y = tracks[f"SEL{half.k}"]
        for x in (half.gate, half.pass_n):
            _select_hook(drawing, x, layer, y)

    # straight wires across the cell, so abutted muxes share them
    for net, (layer, y) in tracks.items():
        half = gates.WIRE_HALF if layer == "met1" else gates.M3_HALF
        box = (0.0, round(y - half, 4), width, round(y + half, 4))
        drawing.rect(layer, *box)
        drawing.label(layer, net, width / 2, y, pin=(layer, *box))


def _select_hook(drawing, x, layer, y):
    pad = gates.PAD_CUT
    if layer == "met1" and abs(y - gates.PAD_DOWN[1]) < 1e-9:
        # li1 straight down from the pad onto the wire
        _stripe(drawing, x, gates.PAD_DOWN[0], gates.PAD[0] + 0.01)
        drawing.cut("mcon", x, y)
        _land(drawing, "met1", x, y, gates.MCON_LAND)
        return

    _mcon_via(drawing, x, pad)
    top = "via" if layer == "met1" else "via2"
    low_half = gates.VIA_M2
    high_half = gates.VIA_M2 if top == "via" else gates.VIA2_M2
    half = max(low_half[0], high_half[0])
    drawing.rect("met2", x - half, min(pad - low_half[1], y - high_half[1]),
                 x + half, max(pad + low_half[1], y + high_half[1]))
    drawing.cut(top, x, y)
    if top == "via":
        _land(drawing, "met1", x, y, gates.VIA_LAND)
    else:
        _land(drawing, "met3", x, y, (gates.VIA2_M3, gates.VIA2_M3))


def _pp(drawing, plan):
    for index, x in enumerate(plan.pp):
        _contact_pair(drawing, x)
        _stripe(drawing, x, gates.N_STRIPE[0], gates.P_STRIPE[1])
        if index == PP_PIN_PAIR:
            _mcon_via(drawing, x, PP_Y)
            _pin(drawing, "PP", x)
        else:
            drawing.cut("mcon", x, PP_Y)
            _land(drawing, "met1", x, PP_Y, gates.MCON_LAND)
    drawing.rect("met1", min(plan.pp), PP_Y - gates.WIRE_HALF, max(plan.pp), PP_Y + gates.WIRE_HALF)


def _data_pins(drawing, plan):
    for half in plan.halves:
        net = DATA[half.k]
        if net in DATA_PINS:
            _mcon_via(drawing, half.data, gates.PAD_CUT)
            _pin(drawing, net, half.data)


def _pin(drawing, net, x):
    tracks = frame()["tracks"]
    offset = (x - tracks.number("met2_x0")) / tracks.number("met2_pitch")
    if abs(offset - round(offset)) > 1e-6:
        raise LayoutError(f"{NAME}: pin {net} at x = {x} um is off the met2 tracks")
    half = gates.VIA2_M2[0]
    box = (round(x - half, 4), PIN_Y[0], round(x + half, 4), PIN_Y[1])
    drawing.rect("met2", *box)
    drawing.label("met2", net, x, sum(PIN_Y) / 2, pin=("met2", *box))
