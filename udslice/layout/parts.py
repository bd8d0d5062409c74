# ============================================================================
# parts.py: frame pieces shared by every slice recipe
# ============================================================================

import math

from ..frame import frame
from .shapes import Drawing, LayoutError


def rule(name):
    return frame()["rules"].number(name)


def snap(value):
    grid = frame()["frame"].number("grid")
    return round(round(value / grid) * grid, 4)


def new_slice(name, sites):
    table = frame()["frame"]
    width = snap(sites * table.number("site_width"))
    return Drawing(name, width, table.number("height"))


# ----------------------------------------------------------------------------
# Rails, wells and implants
# ----------------------------------------------------------------------------

def rails(drawing, vdd="VDD", vss="VSS"):
    table = frame()
    rail, width = table["rails"], drawing.width
    half = rail.number("width") / 2
    li_half = rail.number("li_width") / 2
    for net, y in ((vss, rail.number("vss_y")), (vdd, rail.number("vdd_y"))):
        drawing.rect("met1", 0, y - half, width, y + half)
        drawing.rect("li1", 0, y - li_half, width, y + li_half)
        x = rail.number("mcon_x0") + rule("ct.1") / 2
        while x + rule("ct.1") / 2 <= width:
            drawing.cut("mcon", x, y)
            x += rail.number("mcon_pitch")
        drawing.label("met1", net, width / 2, y, pin=("met1", 0, y - half, width, y + half))


def wells(drawing, npc=True):
    table, width = frame()["wells"], drawing.width
    over = table.number("nwell_overhang_x")
    drawing.rect("nwell", -over, table.number("nwell_y0"), width + over, table.number("nwell_y1"))
    drawing.rect("nsdm", 0, table.number("nsdm_y0"), width, table.number("nsdm_y1"))
    drawing.rect("psdm", 0, table.number("psdm_y0"), width, table.number("psdm_y1"))
    if npc:
        drawing.rect("npc", 0, table.number("npc_y0"), width, table.number("npc_y1"))


def hvtp_rail(drawing, first_gate_edge, last_gate_edge):
    """hvtp strip on the VDD rail of a slice whose PMOS are not hvt, with a tab at each end."""
    table = frame()["wells"]
    over = table.number("nwell_overhang_x")
    drawing.rect("hvtp", -over, table.number("hvtp_rail_y0"), drawing.width + over, table.number("hvtp_rail_y1"))
    tab = snap(min(first_gate_edge, drawing.width - last_gate_edge) - rule("hvtp.4"))
    if 2 * tab < rule("hvtp.1") - 1e-9:
        raise LayoutError(f"{drawing.name}: the end gates leave {tab} um for the hvtp tabs, "
                          f"{rule('hvtp.1') / 2} um is needed")
    for x0, x1 in ((0, tab), (drawing.width - tab, drawing.width)):
        drawing.rect("hvtp", x0, table.number("hvtp_tab_y0"), x1, table.number("hvtp_rail_y0"))


def hvtp_full(drawing):
    table = frame()["wells"]
    drawing.rect("hvtp", 0, table.number("hvtp_y0"), drawing.width, table.number("hvtp_y1"))


def body_labels(drawing, x):
    table = frame()
    drawing.label("nwell", "VPB", x, table["rails"].number("vdd_y"))
    drawing.label("pwell", "VNB", x, table["rails"].number("vss_y"))


# ----------------------------------------------------------------------------
# Width limits
# ----------------------------------------------------------------------------

def band(kind, hvt=False):
    bands = frame()["bands"]
    if kind == "n":
        return bands.number("nmos_y0"), bands.number("nmos_y1")
    return bands.number("pmos_y0"), bands.number("pmos_hvt_y1" if hvt else "pmos_y1")


def check_width(device, kind, width, hvt=False):
    low, high = band(kind, hvt)
    widest = round(high - low, 4)
    least = frame()["devices"].number("min_width")
    grid = frame()["frame"].number("grid")
    if not isinstance(width, (int, float)) or isinstance(width, bool) or math.isnan(width):
        raise LayoutError(f"{device}: width {width!r} is not a number")
    if abs(width / grid - round(width / grid)) > 1e-6:
        raise LayoutError(f"{device}: width {width} um is off the {grid} um grid")
    if width > widest + 1e-9:
        raise LayoutError(f"{device}: width {width} um does not fit, the largest that fits is {widest} um")
    if width < least - 1e-9:
        raise LayoutError(f"{device}: width {width} um is under the kit's least width {least} um")
    return width


def check_groups(name, groups, sizes, hvt=False):
    """Every size group given once, none unknown, each inside its band; groups maps a group to its use."""
    for group in groups:
        if group not in sizes:
            raise LayoutError(f"{name}: no width for size group {group} ({groups[group]})")
    for group in sizes:
        if group not in groups:
            raise LayoutError(f"{name}: unknown size group {group}")
    for group, description in groups.items():
        check_width(f"{name} {group} ({description})", group[-1], sizes[group], hvt)
