# ============================================================================
# layout.py: udslice_booth_enc_x1 recipe, Table I Booth encoder
# ============================================================================
# Three bit pitches. Units left to right, each one diffusion strip a band
# (udslice/layout/gates.py):
#
#   inv    M2_N and NEG inverters
#   sel01  SEL0 and SEL1 NOR2, one M2 pad
#   sel25  SEL2 and SEL5 NOR2
#   sel34  SEL3 and SEL4 NOR2, one M2_N pad
#   qn     Q_N inverter
#   xn     X_N NAND2
#   dec    Q NOR2 and P_N NAND2 of M1 and M0, one M1 pad
#   t1     T1 NAND2 and the Y15_N inverter
#   t0     T0 NOR2
#   e      E AOI22, its PMOS middle node tied on met1 y = 2.21
#
# Series stacks follow the schematic's order from the rail, because the LVS
# match does not permute series devices. M2 and M2_N run on the in-slice
# met3 tracks and the predecoded terms on met1.
#
#   Net    Layer   y      Reaches
#   M2     met3    1.02   inv, sel01, sel25, e
#   M2_N   met3    1.70   inv, sel25, sel34, e
#   Q_N    met1    0.85   sel01, sel34, xn
#   X_N    met1    1.53   sel01, sel34
#   P_N    met1    1.87   sel25, xn, t1
#   Q      met1    2.21   qn, t0
#   M0     met1    0.85   both M0 pads of dec
#   Y15    met1    1.19   both Y15 pads of t1
#   T1     met1    0.85   e
#   T0     met1    1.53   e
#
# The table below gives the pins, each with at least one place at a met1
# track and a met2 track where the router lands an mcon or a via clear of
# the cell's own met1.
#
#   Pin          Layer   Place (x, y)
#   M2           met2    (0.69, 0.51), (0.69, 1.87)
#   M1           li1     (15.41, 1.19)
#   M0           met1    (14.49 to 16.33, 0.85)
#   Y15          met1    (16.79, 1.19), (18.63, 1.19)
#   SEL0..SEL5   li1     the Z bar of each NOR2 on a met2 track, y = 0.51 or 2.21
#   NEG          li1     (1.61, any track)
#   E            li1     (22.31, 0.51), (22.31, 0.85)

from udslice.layout import gates, parts

NAME = "udslice_booth_enc_x1"
PINS = ("M2:input,M1:input,M0:input,Y15:input,SEL0:output,SEL1:output,SEL2:output,SEL3:output,"
        "SEL4:output,SEL5:output,NEG:output,E:output,VDD:inout,VSS:inout,VPB:inout,VNB:inout")
SITES = 51

GROUPS = {
    "wsn": "select NOR2 NMOS", "wsp": "select NOR2 PMOS",
    "wln": "predecode, NEG and E NMOS", "wlp": "predecode, NEG and E PMOS",
}

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

# The middle pitch puts both select bars of a pair on met2 tracks, 1.38 apart.
NOR_PAIR = (0.68, 0.70, 0.68)

# Pads moved by 0.12 keep their met1 landing clear of a landing on the
# neighbouring Z bar, one met1 track away.

UNITS = (
    gates.Unit("inv", "l", ("M2", "M2_N"),
               ("M2_N", "VSS", "NEG"), ("M2_N", "VDD", "NEG"), (0.48,), align=("gate", 0)),
    gates.Unit("sel01", "s", ("Q_N", "M2", "M2", "X_N"),
               ("VSS", "SEL0", "VSS", "SEL1", "VSS"), ("SEL0", "s0", "VDD", "s1", "SEL1"),
               NOR_PAIR, shared=((1, 2),), align=("region", 1)),
    gates.Unit("sel25", "s", ("P_N", "M2", "M2_N", "P_N"),
               ("VSS", "SEL2", "VSS", "SEL5", "VSS"), ("SEL2", "s2", "VDD", "s5", "SEL5"),
               NOR_PAIR, offsets=((0, -0.12), (3, 0.12)), align=("region", 1)),
    gates.Unit("sel34", "s", ("Q_N", "M2_N", "M2_N", "X_N"),
               ("VSS", "SEL3", "VSS", "SEL4", "VSS"), ("SEL3", "s3", "VDD", "s4", "SEL4"),
               NOR_PAIR, shared=((1, 2),), align=("region", 1)),
    gates.Unit("qn", "l", ("Q",), ("VSS", "Q_N"), ("VDD", "Q_N"), ()),
    gates.Unit("xn", "l", ("Q_N", "P_N"),
               ("X_N", "x1", "VSS"), ("VDD", "X_N", "VDD"), (0.68,), offsets=((1, 0.12),)),
    gates.Unit("dec", "l", ("M0", "M1", "M1", "M0"),
               ("VSS", "Q", "VSS", "p1", "P_N"), ("Q", "q1", "VDD", "P_N", "VDD"),
               (0.68, 0.48, 0.68), shared=((1, 2),)),
    gates.Unit("t1", "l", ("Y15", "P_N", "Y15"),
               ("T1", "t1a", "VSS", "Y15_N"), ("VDD", "T1", "VDD", "Y15_N"),
               (0.68, 0.48), offsets=((0, -0.12),)),
    gates.Unit("t0", "l", ("Y15_N", "Q"),
               ("VSS", "T0", "VSS"), ("T0", "t0a", "VDD"), (0.68,), offsets=((1, 0.12),)),
    gates.Unit("e", "l", ("M2", "T1", "T0", "M2_N"),
               ("VSS", "ea", "E", "eb", "VSS"), ("ec", "VDD", "ec", "E", "ec"),
               (0.48, 0.48, 0.68), offsets=((3, 0.2),), align=("region", 3)),
)

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

M3_LOW, M3_HIGH = ("m3", 1.02), ("m3", 1.70)

HOOKS = (
    ("M2",    ("pad", "inv", 0),   M3_LOW),
    ("M2",    ("pad", "sel01", 1), M3_LOW),
    ("M2",    ("pad", "sel25", 1), M3_LOW),
    ("M2",    ("pad", "e", 0),     M3_LOW),
    ("M2_N",  ("bar", "M2_N"),     ("li",)),
    ("M2_N",  ("pad", "inv", 1),   ("li",)),
    ("M2_N",  ("pad", "inv", 1),   M3_HIGH),
    ("M2_N",  ("pad", "sel25", 2), M3_HIGH),
    ("M2_N",  ("pad", "sel34", 1), M3_HIGH),
    ("M2_N",  ("pad", "e", 3),     M3_HIGH),
    ("Q_N",   ("pad", "sel01", 0), ("m1", 0.85)),
    ("Q_N",   ("pad", "sel34", 0), ("m1", 0.85)),
    ("Q_N",   ("pad", "xn", 0),    ("m1", 0.85)),
    ("Q_N",   ("bar", "Q_N"),      ("li",)),
    ("Q_N",   ("pad", "xn", 0),    ("li",)),
    ("X_N",   ("pad", "sel01", 3), ("m1", 1.53)),
    ("X_N",   ("pad", "sel34", 3), ("m1", 1.53)),
    ("X_N",   ("bar", "X_N"),      ("m1", 1.53)),
    ("P_N",   ("pad", "sel25", 0), ("m1", 1.87)),
    ("P_N",   ("pad", "sel25", 3), ("m1", 1.87)),
    ("P_N",   ("pad", "xn", 1),    ("m1", 1.87)),
    ("P_N",   ("bar", "P_N"),      ("m1", 1.87)),
    ("P_N",   ("pad", "t1", 1),    ("m1", 1.87, 1.53)),
    ("Q",     ("pad", "qn", 0),    ("m1", 2.21)),
    ("Q",     ("bar", "Q"),        ("m1", 2.21)),
    ("Q",     ("pad", "t0", 1),    ("m1", 2.21)),
    ("M0",    ("pad", "dec", 0),   ("m1", 0.85)),
    ("M0",    ("pad", "dec", 3),   ("m1", 0.85)),
    ("Y15",   ("pad", "t1", 0),    ("m1", 1.19)),
    ("Y15",   ("pad", "t1", 2),    ("m1", 1.19)),
    ("Y15_N", ("bar", "Y15_N"),    ("li",)),
    ("Y15_N", ("pad", "t0", 0),    ("li",)),
    ("T1",    ("bar", "T1"),       ("m1", 0.85)),
    ("T1",    ("pad", "e", 1),     ("m1", 0.85)),
    ("T0",    ("bar", "T0"),       ("m1", 1.53)),
    ("T0",    ("pad", "e", 2),     ("m1", 1.53)),
)

PIN_PLACES = {
    "M2": ("met2", ("pad", "inv", 0), 0.35, 2.03),
    "M1": ("li1", ("pad", "dec", 1)),
    "M0": ("met1", 0.85),
    "Y15": ("met1", 1.19, (0.6, 0.46)),
    **{net: ("li1", ("bar", net)) for net in ("SEL0", "SEL1", "SEL2", "SEL3", "SEL4", "SEL5", "NEG", "E")},
}

ROW = gates.Row(NAME, SITES, UNITS, HOOKS, PIN_PLACES, tracks=("NEG",))


def widths(sizes):
    parts.check_groups(NAME, GROUPS, sizes)
    return {"s": (sizes["wsn"], sizes["wsp"]), "l": (sizes["wln"], sizes["wlp"])}


def draw(sizes):
    return gates.draw(ROW, widths(sizes))
