# ============================================================================
# gates.py: rows of static gates on shared diffusion strips
# ============================================================================
# A row is a list of units placed left to right. A unit is one diffusion
# strip in each band, with one poly column per gate input through both
# bands and its poly contact in the contact row between them. Each region
# beside a column names its NMOS and PMOS net:
#
#   VSS, VDD      source on the rail
#   lower case    series node without a contact, or a node tied over met1
#                 when named twice on one side
#   upper case    gate output, contacted and joined across the bands
#
# An output on the same end region in both bands gets an end bar past its
# last pad. One on neighbouring regions gets a Z: a vertical li1 bar through
# the contact row where the other band has a series node, and a jog along
# the contacts of one band. The vertical needs 0.34 to each pad, so its
# columns are 0.68 apart.
#
# A unit with no PMOS strip (p None) holds NMOS-only stacks. Its poly ends
# at the top of its pads, and its outputs must take the end regions, where
# they get end bars with an NMOS jog only. The bars still run the full
# height, so that a hook can reach every met1 track.
#
# Wiring is given as hooks on pads and bars:
#
#   ("m1", y)         met1 track y; from a pad, li1 down to y = 0.85, up to
#                     1.53, an mcon at 1.19, or a met2 riser to another track
#   ("m1", y, 1.53)   met1 up from the pad's li1 raised to 1.53
#   ("m3", y)         in-slice met3 track y, through a met2 riser
#   ("li",)           the li1 row above the pads

import dataclasses
import math

from . import parts
from .shapes import LayoutError

RAILS = ("VSS", "VDD")

# ----------------------------------------------------------------------------
# Heights
# ----------------------------------------------------------------------------

N_CONTACT = (0.335, 0.505)
P_CONTACT = (2.14, 2.31)
N_STRIPE = (0.255, 0.585)
P_STRIPE = (2.06, 2.39)
PAD = (0.995, 1.325)             # pad poly and its li1
PAD_LICON = 1.16
PAD_CUT = 1.19                   # mcon and via over a pad, on the met1 track
PAD_DOWN = (0.765, 0.85)         # pad li1 down to an mcon on met1 y = 0.85
PAD_UP = (1.615, 1.53)           # and up to one on y = 1.53
LI_ROW = (1.495, 1.665)
N_TIE = (0.51, 0.595)            # met1 of tied series nodes, li1 top under it
P_TIE = 2.21
ENDCAP_LOW = 0.105
ENDCAP_HIGH = 2.48

# ----------------------------------------------------------------------------
# Widths
# ----------------------------------------------------------------------------

HALF_GATE = 0.075
HALF_LI = 0.085
PAD_HALF = 0.135
CONTACT_END = 0.215              # end contact centre past its gate
END = 0.36                       # diffusion past an end gate
GAP = 0.99                       # gate to gate across a strip break
BAR_CLEAR = 0.34                 # li1 centre to a pad centre
EDGE = 0.135                     # diffusion to the cell edge
LI_EDGE = 0.085                  # li1 to the cell edge

MCON_LAND = (0.145, 0.115)
VIA_LAND = (0.16, 0.13)
VIA_M2 = (0.13, 0.16)
VIA2_M2 = (0.14, 0.185)
VIA2_M3 = 0.165
WIRE_HALF = 0.07
M3_HALF = 0.15


@dataclasses.dataclass(frozen=True)
class Unit:
    """One diffusion strip in each band.

    group    size group suffix, w{group}n and w{group}p
    gates    input net of each column, left to right
    n, p     net of each region, one more than gates; p None for NMOS only
    pitches  gate to gate inside the unit
    shared   (column, column) pairs of neighbours on one pad
    offsets  (column, dx) pads moved off their gate
    align    ("region", k) or ("gate", k) put on a met2 track
    """

    name: str
    group: str
    gates: tuple
    n: tuple
    p: tuple
    pitches: tuple
    shared: tuple = ()
    offsets: tuple = ()
    align: tuple = None


@dataclasses.dataclass(frozen=True)
class Row:
    """A cell's units, hooks and pins.

    hooks   (net, anchor, hook); anchor ("pad", unit, column), ("bar", net), or
            ("bar", net, unit) for a net with bars in more than one unit
    pins    net -> ("li1", anchor), ("met1", y, (left, right)) or ("met2", anchor, y0, y1);
            left and right stretch a met1 pin past the ends of its wire
    tracks  outputs whose end bar is put on a met2 track
    """

    name: str
    sites: int
    units: tuple
    hooks: tuple
    pins: dict
    tracks: tuple = ()


@dataclasses.dataclass
class Bar:
    net: str
    x: float                     # the vertical
    kind: str                    # "end" or "z"
    side: str = ""               # band of a Z's jog
    jog: float = 0.0             # x of the region the jog reaches
    bands: tuple = ("n", "p")    # bands an end bar jogs into
    unit: str = ""


def _track_at_or_after(x):
    tracks = parts.frame()["tracks"]
    x0, pitch = tracks.number("met2_x0"), tracks.number("met2_pitch")
    return parts.snap(x0 + math.ceil((x - x0) / pitch - 1e-9) * pitch)


def _track_at_or_before(x):
    tracks = parts.frame()["tracks"]
    x0, pitch = tracks.number("met2_x0"), tracks.number("met2_pitch")
    return parts.snap(x0 + math.floor((x - x0) / pitch + 1e-9) * pitch)


def nearest_track(x):
    low, high = _track_at_or_before(x), _track_at_or_after(x)
    return low if x - low <= high - x else high


# ----------------------------------------------------------------------------
# Unit analysis
# ----------------------------------------------------------------------------

def _contacted(unit, side, index):
    nets = unit.n if side == "n" else unit.p
    if nets is None:
        return False
    net = nets[index]
    if net in RAILS or not net.islower():
        return True
    return nets.count(net) > 1


def _check(unit):
    sides = (unit.n,) if unit.p is None else (unit.n, unit.p)
    if any(len(nets) != len(unit.gates) + 1 for nets in sides):
        raise LayoutError(f"unit {unit.name}: {len(unit.gates)} gates need {len(unit.gates) + 1} regions a side")
    if len(unit.pitches) != len(unit.gates) - 1:
        raise LayoutError(f"unit {unit.name}: {len(unit.gates)} gates need {len(unit.gates) - 1} pitches")


def _outputs(unit):
    """(net, kind, vertical region, jog side, jog region) of each output of a unit."""
    if unit.p is None:
        return _nmos_outputs(unit)
    last = len(unit.gates)
    found = []
    names = [net for net in dict.fromkeys(unit.n + unit.p) if net not in RAILS and not net.islower()]
    for net in names:
        n_at = [index for index, name in enumerate(unit.n) if name == net]
        p_at = [index for index, name in enumerate(unit.p) if name == net]
        if len(n_at) != 1 or len(p_at) != 1:
            raise LayoutError(f"unit {unit.name}: output {net} must take one region a side, has N {n_at} P {p_at}")
        k, j = n_at[0], p_at[0]
        if k == j and k in (0, last):
            found.append((net, "end", k, "", k))
        elif abs(k - j) == 1 and not _contacted(unit, "p", k):
            found.append((net, "z", k, "p", j))
        elif abs(k - j) == 1 and not _contacted(unit, "n", j):
            found.append((net, "z", j, "n", k))
        else:
            raise LayoutError(f"unit {unit.name}: output {net} at N {k} and P {j} cannot be joined")
    return found


def _nmos_outputs(unit):
    last = len(unit.gates)
    found = []
    for net in dict.fromkeys(unit.n):
        if net in RAILS or net.islower():
            continue
        at = [index for index, name in enumerate(unit.n) if name == net]
        if len(at) != 1 or at[0] not in (0, last):
            raise LayoutError(f"unit {unit.name}: NMOS-only output {net} must take one end region, has {at}")
        found.append((net, "end", at[0], "", at[0]))
    return found


def _gate_offsets(unit):
    offsets = [0.0]
    for pitch in unit.pitches:
        offsets.append(parts.snap(offsets[-1] + pitch))
    return offsets


def _region_offsets(unit):
    gates = _gate_offsets(unit)
    inner = [(left + right) / 2 for left, right in zip(gates, gates[1:])]
    return [-CONTACT_END] + inner + [gates[-1] + CONTACT_END]


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Placed:
    unit: Unit
    gates: list
    regions: list
    bars: list


def place(row, width):
    placed, previous = [], None
    for unit in row.units:
        _check(unit)
        outputs = _outputs(unit)
        left_bar = next((item for item in outputs if item[1] == "end" and item[2] == 0), None)

        # least first gate
        spacing = parts.rule("li.3")
        if previous is None:
            first = EDGE + END
            if left_bar:
                first = max(first, LI_EDGE + HALF_LI + BAR_CLEAR)
        else:
            last = previous.gates[-1]
            first = last + GAP
            right = [bar for bar in previous.bars if bar.kind == "end" and bar.x > last]
            if right:
                edge = right[0].x + HALF_LI
                first = max(first, edge + spacing + HALF_LI + CONTACT_END, right[0].x + BAR_CLEAR)
            if left_bar:
                first = max(first, last + CONTACT_END + HALF_LI + spacing + HALF_LI + BAR_CLEAR)
                if right:
                    first = max(first, right[0].x + 2 * BAR_CLEAR)
        first = parts.snap(first)
        if unit.align is not None:
            kind, index = unit.align
            offset = (_region_offsets(unit) if kind == "region" else _gate_offsets(unit))[index]
            first = parts.snap(_track_at_or_after(first + offset) - offset)

        gates = [parts.snap(first + offset) for offset in _gate_offsets(unit)]
        regions = [parts.snap(first + offset) for offset in _region_offsets(unit)]
        bars = []
        for net, kind, vertical, side, jog in outputs:
            if kind == "z":
                bars.append(Bar(net, regions[vertical], "z", side, regions[jog], unit=unit.name))
                continue
            if vertical == 0:
                x = gates[0] - BAR_CLEAR
                if net in row.tracks:
                    x = _track_at_or_before(x)
            else:
                x = gates[-1] + BAR_CLEAR
                if net in row.tracks:
                    x = _track_at_or_after(x)
            bands = ("n",) if unit.p is None else ("n", "p")
            bars.append(Bar(net, parts.snap(x), "end", "", regions[vertical], bands, unit.name))
        item = Placed(unit, gates, regions, bars)
        placed.append(item)
        previous = item

    # right edge
    last = placed[-1]
    reach = last.gates[-1] + END + EDGE
    reach = max([reach] + [bar.x + HALF_LI + LI_EDGE for bar in last.bars])
    if reach > width + 1e-9:
        raise LayoutError(f"{row.name}: the gates reach {reach:.3f} um, past the cell width {width:.3f} um")
    return placed


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def draw(row, sizes):
    """Drawing of a row; sizes maps each unit group to (NMOS width, PMOS width)."""
    drawing = parts.new_slice(row.name, row.sites)
    placed = place(row, drawing.width)
    bars = [bar for item in placed for bar in item.bars]

    parts.rails(drawing)
    parts.wells(drawing)
    parts.hvtp_rail(drawing, placed[0].gates[0] - HALF_GATE, placed[-1].gates[-1] + HALF_GATE)
    parts.body_labels(drawing, placed[0].gates[0])

    for item in placed:
        _devices(drawing, item, sizes[item.unit.group])
        _contacts(drawing, item)
    for bar in bars:
        _bar(drawing, bar)

    pads = {}
    for item in placed:
        for column, x, net in _pads(drawing, item):
            pads[(item.unit.name, column)] = (x, net)

    wires = {}
    for net, anchor, hook in row.hooks:
        x = _anchor_x(row, anchor, pads, bars, net)
        is_pad = anchor[0] == "pad"
        _hook(drawing, x, hook, is_pad)
        wires.setdefault((net, hook[:2]), []).append(x)
    for (net, hook), xs in wires.items():
        _wire(drawing, net, hook, xs)

    _ties(drawing, placed)
    _pins(drawing, row, pads, bars, wires)
    return drawing


def _devices(drawing, item, widths):
    width_n, width_p = widths
    n_low, _ = parts.band("n")
    _, p_high = parts.band("p")
    x0, x1 = item.gates[0] - END, item.gates[-1] + END
    drawing.rect("diff", x0, n_low, x1, n_low + width_n)
    top = ENDCAP_HIGH
    if item.unit.p is None:
        top = PAD[1]
    else:
        drawing.rect("diff", x0, p_high - width_p, x1, p_high)
    for x in item.gates:
        drawing.rect("poly", x - HALF_GATE, ENDCAP_LOW, x + HALF_GATE, top)


def _stripe(drawing, x, y0, y1):
    drawing.rect("li1", x - HALF_LI, y0, x + HALF_LI, y1)


def _contacts(drawing, item):
    rail_li = parts.frame()["rails"].number("li_width") / 2
    height = drawing.height
    unit = item.unit
    for index, x in enumerate(item.regions):
        if _contacted(unit, "n", index):
            net = unit.n[index]
            drawing.cut("licon", x, sum(N_CONTACT) / 2)
            _stripe(drawing, x, -rail_li if net == "VSS" else N_STRIPE[0], N_TIE[1] if net.islower() else N_STRIPE[1])
        if _contacted(unit, "p", index):
            drawing.cut("licon", x, sum(P_CONTACT) / 2)
            _stripe(drawing, x, P_STRIPE[0], height + rail_li if unit.p[index] == "VDD" else P_STRIPE[1])


def _bar(drawing, bar):
    drawing.rect("li1", bar.x - HALF_LI, N_STRIPE[0], bar.x + HALF_LI, P_STRIPE[1])
    left, right = sorted((bar.x, bar.jog))
    if bar.kind == "end":
        stripes = tuple(N_STRIPE if band == "n" else P_STRIPE for band in bar.bands)
    else:
        stripes = (N_STRIPE if bar.side == "n" else P_STRIPE,)
    for y0, y1 in stripes:
        drawing.rect("li1", left - HALF_LI, y0, right + HALF_LI, y1)


def _pads(drawing, item):
    unit = item.unit
    offsets = dict(unit.offsets)
    paired = {}
    for first, second in unit.shared:
        if second != first + 1 or unit.gates[first] != unit.gates[second]:
            raise LayoutError(f"unit {unit.name}: columns {first} and {second} cannot share a pad")
        paired[first] = second
    found, skip = [], set()
    for column, net in enumerate(unit.gates):
        if column in skip:
            continue
        if column in paired:
            members = [column, paired[column]]
            skip.add(paired[column])
        else:
            members = [column]
        xs = [item.gates[index] for index in members]
        x = parts.snap(sum(xs) / len(xs) + offsets.get(column, 0.0))
        drawing.rect("poly", min(min(xs) - HALF_GATE, x - PAD_HALF), PAD[0],
                     max(max(xs) + HALF_GATE, x + PAD_HALF), PAD[1])
        drawing.cut("licon", x, PAD_LICON)
        drawing.rect("li1", x - HALF_LI, PAD[0], x + HALF_LI, PAD[1])
        found.append((column, x, net))
    return found


def _anchor_x(row, anchor, pads, bars, net):
    if anchor[0] == "pad":
        key = (anchor[1], anchor[2])
        if key not in pads:
            raise LayoutError(f"{row.name}: no pad at column {anchor[2]} of unit {anchor[1]}")
        x, pad_net = pads[key]
        if pad_net != net:
            raise LayoutError(f"{row.name}: pad {anchor[2]} of unit {anchor[1]} takes {pad_net}, not {net}")
        return x
    if anchor[0] == "bar":
        return _find_bar(row, bars, anchor).x
    raise LayoutError(f"{row.name}: unknown anchor {anchor!r}")


def _find_bar(row, bars, anchor):
    found = [bar for bar in bars if bar.net == anchor[1] and (len(anchor) < 3 or bar.unit == anchor[2])]
    if not found:
        raise LayoutError(f"{row.name}: {' of unit '.join(anchor[1:])} has no bar")
    if len(found) > 1:
        units = ", ".join(bar.unit for bar in found)
        raise LayoutError(f"{row.name}: {anchor[1]} has bars in units {units}, name the unit")
    return found[0]


# ----------------------------------------------------------------------------
# Hooks and wires
# ----------------------------------------------------------------------------

def _land(drawing, layer, x, y, half):
    drawing.rect(layer, x - half[0], y - half[1], x + half[0], y + half[1])


def _riser(drawing, x, y0, y1, top):
    """met2 from a via at y0 to a via (top "via") or a via2 (top "via2") at y1."""
    low_half = VIA_M2
    high_half = VIA_M2 if top == "via" else VIA2_M2
    half = max(low_half[0], high_half[0])
    bottom = min(y0 - low_half[1], y1 - high_half[1])
    top_y = max(y0 + low_half[1], y1 + high_half[1])
    drawing.rect("met2", x - half, bottom, x + half, top_y)


def _mcon(drawing, x, y):
    drawing.cut("mcon", x, y)
    _land(drawing, "met1", x, y, MCON_LAND)


def _stack(drawing, x, start, y, top):
    """mcon and via at start, met2 to y, and a via or a via2 there."""
    drawing.cut("mcon", x, start)
    drawing.cut("via", x, start)
    _land(drawing, "met1", x, start, VIA_LAND)
    _riser(drawing, x, start, y, top)
    drawing.cut(top, x, y)
    if top == "via":
        _land(drawing, "met1", x, y, VIA_LAND)
    else:
        drawing.rect("met3", x - VIA2_M3, y - VIA2_M3, x + VIA2_M3, y + VIA2_M3)


def _hook(drawing, x, hook, is_pad):
    kind = hook[0]
    if kind == "li":
        if is_pad:
            _stripe(drawing, x, PAD[1] - 0.01, LI_ROW[1])
        return
    if kind == "m3":
        _stack(drawing, x, PAD_CUT if is_pad else hook[1], hook[1], "via2")
        return
    if kind != "m1":
        raise LayoutError(f"{drawing.name}: unknown hook {hook!r}")

    y = hook[1]
    raised = len(hook) > 2
    if raised and hook[2] != PAD_UP[1]:
        raise LayoutError(f"{drawing.name}: hook {hook!r} starts off the raised pad at y = {PAD_UP[1]}")
    if not is_pad:
        _mcon(drawing, x, y)
    elif raised:
        # from the raised pad, met1 straight up to the track
        _stripe(drawing, x, PAD[1] - 0.01, PAD_UP[0])
        drawing.cut("mcon", x, PAD_UP[1])
        drawing.rect("met1", x - MCON_LAND[0], PAD_UP[1] - MCON_LAND[1], x + MCON_LAND[0], y + WIRE_HALF)
    elif y == PAD_DOWN[1]:
        _stripe(drawing, x, PAD_DOWN[0], PAD[0] + 0.01)
        _mcon(drawing, x, y)
    elif y == PAD_UP[1]:
        _stripe(drawing, x, PAD[1] - 0.01, PAD_UP[0])
        _mcon(drawing, x, y)
    elif y == PAD_CUT:
        _mcon(drawing, x, y)
    else:
        _stack(drawing, x, PAD_CUT, y, "via")


def _wire(drawing, net, hook, xs):
    if len(xs) < 2:
        raise LayoutError(f"{drawing.name}: {net} has one hook on {hook}, which joins nothing")
    if hook[0] == "li":
        drawing.rect("li1", min(xs) - HALF_LI, LI_ROW[0], max(xs) + HALF_LI, LI_ROW[1])
        return
    y = hook[1]
    if hook[0] == "m1":
        drawing.rect("met1", min(xs), y - WIRE_HALF, max(xs), y + WIRE_HALF)
    else:
        drawing.rect("met3", min(xs) - VIA2_M3, y - M3_HALF, max(xs) + VIA2_M3, y + M3_HALF)


def _ties(drawing, placed):
    for item in placed:
        unit = item.unit
        for nets, y in ((unit.n, N_TIE[0]), (unit.p or (), P_TIE)):
            for net in dict.fromkeys(nets):
                if not net.islower() or nets.count(net) < 2:
                    continue
                xs = [x for x, name in zip(item.regions, nets) if name == net]
                for x in xs:
                    drawing.cut("mcon", x, y)
                    _land(drawing, "met1", x, y, MCON_LAND)
                drawing.rect("met1", min(xs), y - WIRE_HALF, max(xs), y + WIRE_HALF)


# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

def _pins(drawing, row, pads, bars, wires):
    for net, where in row.pins.items():
        layer = where[0]
        if layer == "li1":
            anchor = where[1]
            if anchor[0] == "bar":
                x = _find_bar(row, bars, anchor).x
                box = (x - HALF_LI, PAD[0], x + HALF_LI, PAD[1])
            else:
                x = _anchor_x(row, anchor, pads, bars, net)
                track = nearest_track(x)
                x0, x1 = min(x, track) - HALF_LI, max(x, track) + HALF_LI
                drawing.rect("li1", x0, PAD[0], x1, PAD[1])
                box = (x0, PAD[0], x1, PAD[1])
            drawing.label("li1", net, (box[0] + box[2]) / 2, PAD_CUT, pin=("li1", *box))
        elif layer == "met1":
            y = where[1]
            xs = wires.get((net, ("m1", y)))
            if not xs:
                raise LayoutError(f"{row.name}: pin {net} has no met1 wire on y = {y}")
            left, right = where[2] if len(where) > 2 else (0.0, 0.0)
            box = (min(xs) - left, y - WIRE_HALF, max(xs) + right, y + WIRE_HALF)
            drawing.rect("met1", *box)
            drawing.label("met1", net, (box[0] + box[2]) / 2, y, pin=("met1", *box))
        elif layer == "met2":
            anchor, y0, y1 = where[1], where[2], where[3]
            x = _anchor_x(row, anchor, pads, bars, net)
            box = (x - VIA2_M2[0], y0, x + VIA2_M2[0], y1)
            drawing.rect("met2", *box)
            drawing.label("met2", net, x, (y0 + y1) / 2, pin=("met2", *box))
        else:
            raise LayoutError(f"{row.name}: pin {net} on unknown layer {layer}")
