# ============================================================================
# implant.py: nsdm and psdm enclosure of diffusion and tap
# ============================================================================

import argparse
import sys
from pathlib import Path

import klayout.db as db

from .frame import FrameError, frame

# implant, its enclosure rule
RULES = (("nsdm", "nsd.5a"), ("psdm", "psd.5a"))
SHOWN = 3


class ImplantError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def violations(gds):
    """Diffusion and tap that their nsdm or psdm encloses by less than its rule.

    Each entry is (rule, x, y, text), the point being the middle of the marker in um."""
    table = frame()
    layers, rules = table["layers"], table["rules"]
    path = Path(gds)

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ImplantError(f"{path}: cannot read the GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ImplantError(f"{path}: {len(tops)} top cells, expected one")
    top, dbu = tops[0], layout.dbu

    def region(key):
        index = layout.find_layer(*layers.layer(key))
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    difftap = (region("diff") + region("tap")).merged()
    if difftap.is_empty():
        raise ImplantError(f"{path}: {top.name} has no diffusion or tap to check")

    found = []
    for implant_key, rule in RULES:
        implant = region(implant_key)
        enclosure = rules.number(rule)
        inner = difftap.overlapping(implant)

        # too close to the implant's edge, and sticking out of it
        pairs = implant.enclosing_check(inner, round(enclosure / dbu))
        for pair in pairs.each():
            centre = pair.bbox().center()
            found.append((rule, centre.x * dbu, centre.y * dbu,
                          f"{implant_key} encloses diffusion or tap by less than {enclosure} um"))
        for polygon in (inner - implant).each():
            centre = polygon.bbox().center()
            found.append((rule, centre.x * dbu, centre.y * dbu,
                          f"diffusion or tap reaches past the {implant_key} edge"))
    return top.name, sorted(found)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def report(gds):
    name, found = violations(gds)
    if not found:
        return [f"pass {name}: nsd.5a and psd.5a"]
    lines = []
    for rule, text in sorted({(entry[0], entry[3]) for entry in found}):
        entries = [entry for entry in found if entry[0] == rule and entry[3] == text]
        points = ", ".join(f"({x:.3f}, {y:.3f})" for _, x, y, _ in entries[:SHOWN])
        more = f" and {len(entries) - SHOWN} more" if len(entries) > SHOWN else ""
        lines.append(f"FAIL {name} {rule}: {len(entries)} of '{text}' at {points}{more}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="nsdm and psdm enclosure of diffusion and tap (nsd.5a, psd.5a)")
    parser.add_argument("gds", nargs="+", type=Path)
    args = parser.parse_args(argv)

    failed = False
    for gds in args.gds:
        try:
            lines = report(gds)
        except (ImplantError, FrameError) as error:
            lines = [f"FAIL {error}"]
        failed |= any(line.startswith("FAIL") for line in lines)
        print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
