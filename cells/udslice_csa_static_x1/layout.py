# ============================================================================
# layout.py: udslice_csa_static_x1 recipe, 28-transistor mirror compressor
# ============================================================================
# Gate order, left to right. The sum stage and the S inverter share one
# diffusion strip, the carry stage and the CO inverter the next. The N and
# P strips mirror each other, so one poly line serves both devices of a
# column.
#
#   S  |Sb|  rail |B| sn3 |COB| SB |C| sn2 |B| sn1 |A| rail |A| sn3 |C| rail
#   cn2 |C| COB |B| cn1 |A| rail |A| cn2 |B| rail |COB| CO
#
# With every device allowed the whole diffusion band, the poly contacts fit
# in one row between the bands. Two neighbouring contacted gates therefore
# need a 0.48 pitch, and a drain wire that crosses the middle needs 0.34 to
# the nearest poly contact. Both A pairs and the C pair share one poly
# contact over the rail region or the strip break between them.

from udslice.layout import parts

NAME = "udslice_csa_static_x1"
PINS = "A:input,B:input,C:input,S:output,CO:output,VDD:inout,VSS:inout,VPB:inout,VNB:inout"
SITES = 17

GROUPS = {
    "wcn": "carry stage NMOS", "wcp": "carry stage PMOS",
    "wsn": "sum stage NMOS", "wsp": "sum stage PMOS",
    "won": "output inverter NMOS", "wop": "output inverter PMOS",
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

# gate centre, input net, stage; stage picks the size group
GATES = [
    (0.495, "SB", "o"), (0.995, "B", "s"), (1.475, "COB", "s"), (2.155, "C", "s"),
    (2.635, "B", "s"), (3.055, "A", "s"), (3.485, "A", "s"), (3.915, "C", "s"),
    (4.905, "C", "c"), (5.485, "B", "c"), (5.905, "A", "c"), (6.335, "A", "c"),
    (6.765, "B", "c"), (7.265, "COB", "o"),
]
STRIPS = [(0.135, 4.275, range(0, 8)), (4.545, 7.625, range(8, 14))]

# diffusion regions: contact centre, N net, P net, use
#   bar   N and P drains joined by a li1 bar through the middle
#   rail  source on the rail
#   tie   internal node joined to its twin over met1
#   open  series node, no contact
REGIONS = [
    (0.280, "S", "S", "bar"), (0.745, "VSS", "VDD", "rail"), (1.235, "sn3", "sp3", "tie"),
    (1.815, "SB", "SB", "bar"), (2.395, "sn2", "sp2", "open"), (2.845, "sn1", "sp1", "open"),
    (3.270, "VSS", "VDD", "rail"), (3.700, "sn3", "sp3", "tie"), (4.130, "VSS", "VDD", "rail"),
    (4.690, "cn2", "cp2", "tie"), (5.145, "COB", "COB", "bar"), (5.695, "cn1", "cp1", "open"),
    (6.120, "VSS", "VDD", "rail"), (6.550, "cn2", "cp2", "tie"), (7.015, "VSS", "VDD", "rail"),
    (7.480, "CO", "CO", "bar"),
]

# poly contacts: centre, gates that share it
PADS = [
    (0.510, [0]), (0.995, [1]), (1.475, [2]), (2.155, [3]), (2.635, [4]), (3.270, [5, 6]),
    (4.410, [7, 8]), (5.485, [9]), (6.120, [10, 11]), (6.765, [12]), (7.250, [13]),
]

# end bars for S and CO, kept 0.085 inside the cell edge
END_BARS = {"S": (0.085, 0.255), "CO": (7.565, 7.735)}

# ----------------------------------------------------------------------------
# Heights
# ----------------------------------------------------------------------------

PAD_LICON = (1.075, 1.245)
PAD_POLY = (0.995, 1.325)
PAD_LI = (0.995, 1.325)
ISLAND = (1.03, 1.29)           # met1 over each poly contact's mcon and via
N_CONTACT = (0.335, 0.505)
P_CONTACT = (2.14, 2.31)
N_STRIPE_TOP = 0.585
P_STRIPE_BOTTOM = 2.06
N_TIE_TOP = 0.825
P_TIE_BOTTOM = 1.875
BAR_SPAN = (0.255, 2.39)
LI_ROW = (1.495, 1.665)         # li1 row above the poly contacts
T_LOW = (0.625, 0.855)          # met1 ties of the NMOS strip
T_HIGH = (1.46, 1.72)           # met1, COB, clear of a via on pin C at the kit track y = 1.19
T_TIE_P = (1.86, 2.09)          # met1 ties of the PMOS strip
M3_A = 1.02
M3_B = 1.70

# nets and how each reaches its pads
#   li     the li1 row above the poly contacts
#   high   met1 over the PMOS strip, through met2
#   m3a    in-slice met3 track y = 1.02, through met2
#   m3b    in-slice met3 track y = 1.70, through met2
ROUTES = {"SB": "li", "C": "li", "COB": "high", "A": "m3a", "B": "m3b"}


def widths(sizes):
    parts.check_groups(NAME, GROUPS, sizes)
    return {stage: (sizes[f"w{stage}n"], sizes[f"w{stage}p"]) for stage in "cso"}


def draw(sizes):
    size = widths(sizes)
    drawing = parts.new_slice(NAME, SITES)
    n_low, _ = parts.band("n")
    _, p_high = parts.band("p")
    length = 0.15
    half_gate = length / 2
    licon = parts.rule("licon.1")
    half_cut = licon / 2
    endcap = parts.rule("poly.8")
    poly_space = parts.rule("poly.4")

    parts.rails(drawing)
    parts.wells(drawing)
    parts.hvtp_rail(drawing, GATES[0][0] - half_gate, GATES[-1][0] + half_gate)
    parts.body_labels(drawing, 0.23)

    # diffusion strips
    for x0, x1, gates in STRIPS:
        gates = list(gates)
        edges = [x0] + [edge for index in gates for edge in (GATES[index][0] - half_gate, GATES[index][0] + half_gate)] + [x1]
        for side in "np":
            column = 0 if side == "n" else 1
            device = [size[GATES[index][2]][column] for index in gates]
            for position, index in enumerate(gates):
                centre = GATES[index][0]
                _diffusion(drawing, side, centre - half_gate, centre + half_gate, device[position])
            for position in range(len(gates) + 1):
                left, right = edges[2 * position], edges[2 * position + 1]
                width_left = device[position - 1] if position > 0 else device[0]
                width_right = device[position] if position < len(gates) else device[-1]
                narrow = min(width_left, width_right)
                _diffusion(drawing, side, left, right, narrow)
                if width_left != width_right:
                    if width_left > width_right:
                        _diffusion(drawing, side, left, right - poly_space, width_left)
                    else:
                        _diffusion(drawing, side, left + poly_space, right, width_right)

    # gates
    for centre, _, _ in GATES:
        drawing.rect("poly", centre - half_gate, n_low - endcap, centre + half_gate, p_high + endcap)

    # poly contacts
    for centre, members in PADS:
        left = min(GATES[index][0] for index in members) - half_gate
        right = max(GATES[index][0] for index in members) + half_gate
        drawing.rect("poly", min(left, centre - half_cut - 0.05), PAD_POLY[0], max(right, centre + half_cut + 0.05), PAD_POLY[1])
        drawing.cut("licon", centre, sum(PAD_LICON) / 2)
        drawing.rect("li1", centre - half_cut, PAD_LI[0], centre + half_cut, PAD_LI[1])

    # diffusion contacts and their li1
    for centre, n_net, p_net, use in REGIONS:
        _region(drawing, centre, n_net, p_net, use, size)

    _routes(drawing)
    return drawing


def _diffusion(drawing, side, x0, x1, width):
    low, high = parts.band(side)
    if side == "n":
        drawing.rect("diff", x0, low, x1, low + width)
    else:
        drawing.rect("diff", x0, high - width, x1, high)


def _stripe(drawing, x, y0, y1):
    half = parts.rule("licon.1") / 2
    drawing.rect("li1", x - half, y0, x + half, y1)


def _region(drawing, x, n_net, p_net, use, size):
    if use == "open":
        return
    half = parts.rule("licon.1") / 2
    enclosure = parts.rule("li.5")
    rail_li = parts.frame()["rails"].number("li_width") / 2
    height = drawing.height

    # NMOS side
    drawing.cut("licon", x, sum(N_CONTACT) / 2)
    if use == "rail":
        _stripe(drawing, x, -rail_li, N_CONTACT[1] + enclosure)
    elif use == "tie":
        _stripe(drawing, x, N_CONTACT[0] - enclosure, N_TIE_TOP)
        drawing.cut("mcon", x, sum(T_LOW) / 2)
    else:
        _stripe(drawing, x, N_CONTACT[0] - enclosure, N_STRIPE_TOP)

    # PMOS side
    drawing.cut("licon", x, sum(P_CONTACT) / 2)
    if use == "rail":
        _stripe(drawing, x, P_CONTACT[0] - enclosure, height + rail_li)
    else:
        if use == "tie":
            _stripe(drawing, x, P_TIE_BOTTOM, P_CONTACT[1] + enclosure)
            drawing.cut("mcon", x, sum(T_TIE_P) / 2)
        else:
            _stripe(drawing, x, P_STRIPE_BOTTOM, P_CONTACT[1] + enclosure)

    # drain bars
    if use == "bar":
        if n_net in END_BARS:
            x0, x1 = END_BARS[n_net]
        else:
            x0, x1 = x - half, x + half
        drawing.rect("li1", x0, BAR_SPAN[0], x1, BAR_SPAN[1])
        drawing.label("li1", n_net, (x0 + x1) / 2, 1.16,
                      pin=("li1", x0, PAD_LI[0], x1, PAD_LI[1]) if n_net in END_BARS else ())


# ----------------------------------------------------------------------------
# Wiring over the cell
# ----------------------------------------------------------------------------

def _pad_nets():
    return [(centre, GATES[members[0]][1]) for centre, members in PADS]


def _routes(drawing):
    half = parts.rule("licon.1") / 2
    pads = _pad_nets()
    island_half = 0.16

    # li1 row
    for net in ("SB", "C"):
        xs = [x for x, name in pads if name == net]
        xs += [x for x, n_net, _, use in REGIONS if use == "bar" and n_net == net]
        for x, name in pads:
            if name == net:
                drawing.rect("li1", x - half, PAD_LI[1] - 0.01, x + half, LI_ROW[1])
        drawing.rect("li1", min(xs) - half, LI_ROW[0], max(xs) + half, LI_ROW[1])
        if net == "C":
            drawing.label("li1", "C", (min(xs) + max(xs)) / 2, sum(LI_ROW) / 2,
                          pin=("li1", min(xs) - half, LI_ROW[0], max(xs) + half, LI_ROW[1]))

    # met1 islands, met2 stubs
    for x, net in pads:
        route = ROUTES[net]
        if route == "li":
            continue
        drawing.cut("mcon", x, sum(ISLAND) / 2)
        drawing.cut("via", x, sum(ISLAND) / 2)
        drawing.rect("met1", x - island_half, ISLAND[0], x + island_half, ISLAND[1])
        if route == "high":
            y = sum(T_HIGH) / 2
            drawing.rect("met2", x - 0.13, sum(ISLAND) / 2 - 0.16, x + 0.13, y + 0.16)
            drawing.cut("via", x, y)
        elif route == "m3a":
            drawing.rect("met2", x - 0.14, M3_A - 0.185, x + 0.14, sum(ISLAND) / 2 + 0.16)
            drawing.cut("via2", x, M3_A)
            drawing.rect("met3", x - 0.165, M3_A - 0.165, x + 0.165, M3_A + 0.165)
        elif route == "m3b":
            drawing.rect("met2", x - 0.14, sum(ISLAND) / 2 - 0.16, x + 0.14, M3_B + 0.185)
            drawing.cut("via2", x, M3_B)
            drawing.rect("met3", x - 0.165, M3_B - 0.165, x + 0.165, M3_B + 0.165)

    # COB over the PMOS strip
    xs = [x for x, net in pads if net == "COB"]
    drawing.rect("met1", min(xs) - 0.16, T_HIGH[0], max(xs) + 0.16, T_HIGH[1])
    for x, n_net, _, use in REGIONS:
        if use == "bar" and n_net == "COB":
            drawing.cut("mcon", x, sum(T_HIGH) / 2)

    # met3 tracks
    for net, y in (("A", M3_A), ("B", M3_B)):
        xs = [x for x, name in pads if name == net]
        x0, x1 = min(xs) - 0.165, max(xs) + 0.165
        drawing.rect("met3", x0, y - 0.15, x1, y + 0.15)
        drawing.label("met3", net, (x0 + x1) / 2, y, pin=("met3", x0, y - 0.15, x1, y + 0.15))

    # ties
    for n_net in ("sn3", "cn2"):
        xs = [x for x, name, _, use in REGIONS if name == n_net]
        drawing.rect("met1", min(xs) - 0.145, T_LOW[0], max(xs) + 0.145, T_LOW[1])
        drawing.rect("met1", min(xs) - 0.145, T_TIE_P[0], max(xs) + 0.145, T_TIE_P[1])
