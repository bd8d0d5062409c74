# ============================================================================
# layout.py: udslice_tap recipe, nwell and substrate tie
# ============================================================================
# Two sites wide. The ptap and ntap are tied to the rails in li1 alone, so
# met1 between the rails, met2 and met3 stay free for the tiler's wires.

from udslice.layout import parts
from udslice.layout.shapes import LayoutError

NAME = "udslice_tap"
PINS = "VDD:inout,VSS:inout"
SITES = 2

PTAP_Y1 = 0.78                  # top of the ptap, in psdm
NTAP = (1.545, 2.325)           # y, in nsdm inside the nwell
TAP_X = (0.21, 0.71)
PSDM = (0.19, 0.975)
NSDM = (1.395, 2.53)
CONTACT_X = 0.46


def draw(sizes):
    if sizes:
        raise LayoutError(f"{NAME}: the tap has no size groups, got {sorted(sizes)}")
    drawing = parts.new_slice(NAME, SITES)
    width, height = drawing.width, drawing.height
    wells = parts.frame()["wells"]
    rail_li = parts.frame()["rails"].number("li_width") / 2
    half = parts.rule("licon.1") / 2
    pitch = parts.rule("licon.1") + parts.rule("licon.2")

    parts.rails(drawing)
    over = wells.number("nwell_overhang_x")
    drawing.rect("nwell", -over, wells.number("nwell_y0"), width + over, wells.number("nwell_y1"))

    # implants, matched at the rails to the slices' own
    drawing.rect("nsdm", 0, wells.number("nsdm_y0"), width, PSDM[0])
    drawing.rect("psdm", 0, PSDM[0], width, PSDM[1])
    drawing.rect("nsdm", 0, NSDM[0], width, NSDM[1])
    drawing.rect("psdm", 0, NSDM[1], width, wells.number("psdm_y1"))
    parts.hvtp_full(drawing)

    # taps and their contacts
    ptap = (PSDM[0] + parts.rule("psd.5a"), PTAP_Y1)
    for (y0, y1), rail_y in ((ptap, 0.0), (NTAP, height)):
        drawing.rect("tap", TAP_X[0], y0, TAP_X[1], y1)
        y = y0 + 0.06 + half
        top = y
        while y + half <= y1 - 0.06 + 1e-9:
            drawing.cut("licon", CONTACT_X, y)
            top = y
            y += pitch
        bottom = y0 + 0.06 + half
        if rail_y == 0.0:
            drawing.rect("li1", CONTACT_X - half, -rail_li, CONTACT_X + half, top + half + parts.rule("li.5"))
        else:
            drawing.rect("li1", CONTACT_X - half, bottom - half - parts.rule("li.5"), CONTACT_X + half, height + rail_li)
    return drawing
