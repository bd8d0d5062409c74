# ============================================================================
# layout.py: udslice_wpff_x1 recipe, write-port master-slave flip-flop
# ============================================================================
# Two bit pitches. Units left to right, each one diffusion strip a band
# (udslice/layout/gates.py), the write stacks NMOS only:
#
#   clk    CLK_N inverter
#   data   D_N inverter
#   mw     master stacks    M_N |CLK_N| mw0 |D| VSS |D_N| mw1 |CLK_N| M
#   mk     master keepers   M |M_N| VSS |M| M_N
#   sw     slave stacks     S_N |CLK| sw0 |M| VSS |M_N| sw1 |CLK| S
#   sk     slave keepers    S |S_N| VSS |S| S_N
#   out    Q and Q_N inverters
#
# Series stacks follow the schematic's order from the rail, because the LVS
# match does not permute series devices. The keepers are mirrored, so that
# the storage node at the right end of each stack strip meets the keeper's
# left bar on the li1 row, and the other node crosses the stack strip on
# met1. The Q_N bar ends at x = 12.28, and the rest of the cell is empty.
#
#   Net    Layer   y      Reaches
#   CLK    met3    1.02   clk, both CLK pads of sw
#   D      met3    1.70   data, mw
#   CLK_N  met1    2.21   clk bar, both CLK_N pads of mw
#   D_N    met1    1.87   data bar, mw
#   M_N    met1    0.51   mw bar, mk, sw
#   M      li1     row    mw bar, mk
#   M      met1    1.53   mk, sw
#   S_N    met1    2.21   sw bar, sk, out
#   S      li1     row    sw bar, sk
#   S      met1    1.53   sk, out
#
# Every pad with a met2 riser lands its via on y = 1.19. A bar 0.34 beside
# such a pad therefore takes its mcon at least two tracks away or stays on
# li1, because landings on neighbouring tracks would sit under the met1
# spacing.
#
# The input pins are met2 on met2 tracks, as tall as the rail keep-out
# allows, and the outputs are the end bars of the last unit, put on met2
# tracks. Each keeps a landing clear of the cell's met1 on the kit's met1
# tracks listed below.
#
#   Pin    Layer   x       Free landings (y)
#   CLK    met2    0.69    0.51
#   D      met2    2.07    0.51
#   Q      li1     10.81   0.51, 0.85, 1.19, 1.87
#   Q_N    li1     12.19   0.51, 0.85, 2.21

from udslice.frame import frame
from udslice.layout import gates, parts

NAME = "udslice_wpff_x1"
PINS = "D:input,CLK:input,Q:output,Q_N:output,VDD:inout,VSS:inout,VPB:inout,VNB:inout"
SITES = 34

GROUPS = {
    "wcn": "clock inverter NMOS", "wcp": "clock inverter PMOS",
    "wdn": "data inverter NMOS", "wdp": "data inverter PMOS",
    "wmw": "master write stacks",
    "wmn": "master keeper NMOS", "wmp": "master keeper PMOS",
    "wsw": "slave write stacks",
    "wsn": "slave keeper NMOS", "wsp": "slave keeper PMOS",
    "won": "output inverter NMOS", "wop": "output inverter PMOS",
}

# The write stacks are NMOS, but parts.check_groups takes a group's band
# from the last letter of its name. They are checked against the NMOS band
# first, so that a stack too wide fails with the NMOS limit.
STACKS = ("wmw", "wsw")

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

# pad to pad, the least that poly.2 allows
PITCH = parts.snap(2 * gates.PAD_HALF + parts.rule("poly.2"))

UNITS = (
    gates.Unit("clk", "c", ("CLK",), ("CLK_N", "VSS"), ("CLK_N", "VDD"), (), align=("gate", 0)),
    gates.Unit("data", "d", ("D",), ("VSS", "D_N"), ("VDD", "D_N"), (), align=("gate", 0)),
    gates.Unit("mw", "mw", ("CLK_N", "D", "D_N", "CLK_N"),
               ("M_N", "mw0", "VSS", "mw1", "M"), None, (PITCH,) * 3),
    gates.Unit("mk", "m", ("M_N", "M"), ("M", "VSS", "M_N"), ("M", "VDD", "M_N"), (PITCH,)),
    gates.Unit("sw", "sw", ("CLK", "M", "M_N", "CLK"),
               ("S_N", "sw0", "VSS", "sw1", "S"), None, (PITCH,) * 3),
    gates.Unit("sk", "s", ("S_N", "S"), ("S", "VSS", "S_N"), ("S", "VDD", "S_N"), (PITCH,)),
    gates.Unit("out", "o", ("S_N", "S"), ("Q", "VSS", "Q_N"), ("Q", "VDD", "Q_N"), (PITCH,),
               align=("gate", 0)),
)

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

TRACKS = frame()["tracks"]
# met1 tracks, VSS rail up
MET1 = TRACKS.numbers("met1_y")
M3_LOW, M3_HIGH = (("m3", y) for y in TRACKS.numbers("met3_in_slice_y"))

HOOKS = (
    ("CLK",   ("pad", "clk", 0),        M3_LOW),
    ("CLK",   ("pad", "sw", 0),         M3_LOW),
    ("CLK",   ("pad", "sw", 3),         M3_LOW),
    ("D",     ("pad", "data", 0),       M3_HIGH),
    ("D",     ("pad", "mw", 1),         M3_HIGH),
    ("CLK_N", ("bar", "CLK_N"),         ("m1", MET1[5])),
    ("CLK_N", ("pad", "mw", 0),         ("m1", MET1[5])),
    ("CLK_N", ("pad", "mw", 3),         ("m1", MET1[5])),
    ("D_N",   ("bar", "D_N"),           ("m1", MET1[4])),
    ("D_N",   ("pad", "mw", 2),         ("m1", MET1[4])),
    ("M_N",   ("bar", "M_N", "mw"),     ("m1", MET1[0])),
    ("M_N",   ("pad", "mk", 0),         ("m1", MET1[0])),
    ("M_N",   ("bar", "M_N", "mk"),     ("m1", MET1[0])),
    ("M_N",   ("pad", "sw", 2),         ("m1", MET1[0])),
    ("M",     ("bar", "M", "mw"),       ("li",)),
    ("M",     ("bar", "M", "mk"),       ("li",)),
    ("M",     ("pad", "mk", 1),         ("li",)),
    ("M",     ("pad", "mk", 1),         ("m1", MET1[3])),
    ("M",     ("pad", "sw", 1),         ("m1", MET1[3])),
    ("S_N",   ("bar", "S_N", "sw"),     ("m1", MET1[5])),
    ("S_N",   ("pad", "sk", 0),         ("m1", MET1[5])),
    ("S_N",   ("bar", "S_N", "sk"),     ("m1", MET1[5])),
    ("S_N",   ("pad", "out", 0),        ("m1", MET1[5])),
    ("S",     ("bar", "S", "sw"),       ("li",)),
    ("S",     ("bar", "S", "sk"),       ("li",)),
    ("S",     ("pad", "sk", 1),         ("li",)),
    ("S",     ("pad", "sk", 1),         ("m1", MET1[3])),
    ("S",     ("pad", "out", 1),        ("m1", MET1[3])),
)

KEEPOUT = frame()["keepout"].number("met2")
PIN_Y = (KEEPOUT, parts.snap(frame()["frame"].number("height") - KEEPOUT))

PIN_PLACES = {
    "CLK": ("met2", ("pad", "clk", 0), *PIN_Y),
    "D":   ("met2", ("pad", "data", 0), *PIN_Y),
    "Q":   ("li1", ("bar", "Q")),
    "Q_N": ("li1", ("bar", "Q_N")),
}

ROW = gates.Row(NAME, SITES, UNITS, HOOKS, PIN_PLACES, tracks=("Q", "Q_N"))


def widths(sizes):
    for group in STACKS:
        if group in sizes:
            parts.check_width(f"{NAME} {group} ({GROUPS[group]})", "n", sizes[group])
    parts.check_groups(NAME, GROUPS, sizes)
    return {
        "c": (sizes["wcn"], sizes["wcp"]),
        "d": (sizes["wdn"], sizes["wdp"]),
        "mw": (sizes["wmw"], None),
        "m": (sizes["wmn"], sizes["wmp"]),
        "sw": (sizes["wsw"], None),
        "s": (sizes["wsn"], sizes["wsp"]),
        "o": (sizes["won"], sizes["wop"]),
    }


def draw(sizes):
    return gates.draw(ROW, widths(sizes))
