# ============================================================================
# under_strap.py: compressor under a met4 power strap in the block
# ============================================================================

import argparse
import sys
from pathlib import Path

from udslice import lef

CELL = "udslice_csa_static_x1"
STRAP_LAYER = "met4"
STRAP_NETS = ("VDD", "VSS")
ORIENTS = {"N", "S", "FN", "FS", "E", "W", "FE", "FW"}
TURNED = {"E", "W", "FE", "FW"}


class UnderStrapError(ValueError):
    pass


# ----------------------------------------------------------------------------
# LEF
# ----------------------------------------------------------------------------

def cell_size(lef_path, cell=CELL):
    """Width and height of the cell in um, from its LEF SIZE."""
    try:
        return lef.size(lef_path, cell)
    except lef.LefError as error:
        raise UnderStrapError(str(error)) from None


# ----------------------------------------------------------------------------
# DEF
# ----------------------------------------------------------------------------

def tokens(text):
    lines = (line.split("#", 1)[0] for line in text.splitlines())
    return " ".join(lines).split()


def integer(token, what):
    try:
        return int(token)
    except ValueError:
        raise UnderStrapError(f"{what}: '{token}' is not an integer") from None


def section(words, name):
    """Statements of one DEF section, each a list of words without the ';'."""
    try:
        start = words.index(name)
    except ValueError:
        raise UnderStrapError(f"no {name} section") from None
    try:
        end = next(k for k in range(start, len(words) - 1) if words[k] == "END" and words[k + 1] == name)
    except StopIteration:
        raise UnderStrapError(f"{name} section has no END") from None

    body = words[start + 1:end]
    if not body or body[1:2] != [";"]:
        raise UnderStrapError(f"{name} section has no count")
    statements, current = [], []
    for word in body[2:]:
        if word == ";":
            if not current or current[0] != "-":
                raise UnderStrapError(f"{name}: statement does not begin with '-'")
            statements.append(current)
            current = []
        else:
            current.append(word)
    if current:
        raise UnderStrapError(f"{name}: statement without ';'")
    if len(statements) != integer(body[0], f"{name} count"):
        raise UnderStrapError(f"{name}: {len(statements)} statements against a count of {body[0]}")
    return statements


def point(words, at, previous, what):
    """One '( x y [ext] )' point, '*' repeating the previous coordinate."""
    if words[at:at + 1] != ["("]:
        raise UnderStrapError(f"{what}: expected '('")
    try:
        close = words.index(")", at)
    except ValueError:
        raise UnderStrapError(f"{what}: point without ')'") from None
    values = words[at + 1:close]
    if len(values) not in (2, 3):
        raise UnderStrapError(f"{what}: point with {len(values)} values")
    coordinates = []
    for axis, value in enumerate(values[:2]):
        if value == "*":
            if previous is None:
                raise UnderStrapError(f"{what}: '*' in a first point")
            coordinates.append(previous[axis])
        else:
            coordinates.append(integer(value, what))
    extension = integer(values[2], what) if len(values) == 3 else 0
    return (coordinates[0], coordinates[1], extension), close + 1


def components(words, cell=CELL):
    """Placed instances of the cell: name, x, y and orientation."""
    placed = []
    for statement in section(words, "COMPONENTS"):
        if len(statement) < 3:
            raise UnderStrapError("COMPONENTS: statement without a name and a master")
        name, master = statement[1], statement[2]
        if master != cell:
            continue
        status = next((k for k, word in enumerate(statement) if word in ("PLACED", "FIXED", "COVER")), None)
        if status is None:
            continue
        (x, y, _), after = point(statement, status + 1, None, f"component {name}")
        orient = statement[after] if after < len(statement) else ""
        if orient not in ORIENTS:
            raise UnderStrapError(f"component {name}: orientation '{orient}'")
        placed.append((name, x, y, orient))
    return placed


def path_boxes(words, at, width, what):
    """Rectangles of one special-wire path and the index after it."""
    boxes, points, previous = [], [], None
    while at < len(words) and words[at] not in ("NEW", "+"):
        if words[at] == "(":
            previous, at = point(words, at, previous, what)
            points.append(previous)
        else:
            at += 1
    half = width / 2
    for (x0, y0, e0), (x1, y1, e1) in zip(points, points[1:]):
        if x0 == x1:
            low, high = (y0 - e0, y1 + e1) if y0 <= y1 else (y1 - e1, y0 + e0)
            boxes.append((x0 - half, low, x0 + half, high))
        elif y0 == y1:
            low, high = (x0 - e0, x1 + e1) if x0 <= x1 else (x1 - e1, x0 + e0)
            boxes.append((low, y0 - half, high, y0 + half))
        else:
            raise UnderStrapError(f"{what}: diagonal segment")
    return boxes, at


def straps(words):
    """met4 rectangles of the supply nets: net name and box in DBU."""
    found = []
    for statement in section(words, "SPECIALNETS"):
        net = statement[1] if len(statement) > 1 else ""
        if net not in STRAP_NETS:
            continue
        what = f"special net {net}"
        at = 2
        while at < len(statement):
            word = statement[at]
            after_plus = statement[at - 1] == "+"

            # wiring: ROUTED, FIXED, COVER or SHIELD, then NEW pieces
            if word == "NEW" or (after_plus and word in ("ROUTED", "FIXED", "COVER", "SHIELD")):
                at += 2 if word == "SHIELD" else 1
                if at + 1 >= len(statement):
                    raise UnderStrapError(f"{what}: wire without a layer and width")
                layer, width = statement[at], integer(statement[at + 1], what)
                at += 2
                while statement[at:at + 1] == ["+"] and statement[at + 1:at + 2] in (["SHAPE"], ["STYLE"]):
                    if statement[at + 1] == "STYLE" and layer == STRAP_LAYER:
                        raise UnderStrapError(f"{what}: met4 wire with a STYLE is not handled")
                    at += 3
                boxes, at = path_boxes(statement, at, width, what)
                if layer == STRAP_LAYER:
                    found.extend((net, box) for box in boxes)

            # shapes: RECT and POLYGON
            elif after_plus and word == "RECT":
                layer = statement[at + 1] if at + 1 < len(statement) else ""
                at += 2
                if statement[at:at + 2] == ["+", "MASK"]:
                    at += 3
                first, at = point(statement, at, None, what)
                second, at = point(statement, at, None, what)
                if layer == STRAP_LAYER:
                    box = (min(first[0], second[0]), min(first[1], second[1]),
                           max(first[0], second[0]), max(first[1], second[1]))
                    found.append((net, box))
            elif after_plus and word == "POLYGON":
                if statement[at + 1:at + 2] == [STRAP_LAYER]:
                    raise UnderStrapError(f"{what}: met4 POLYGON is not handled")
                at += 2
            else:
                at += 1
    return merged(found)


def merged(found):
    """Join pieces of one strap that abut or overlap along its length."""
    columns = {}
    for net, (x0, y0, x1, y1) in found:
        columns.setdefault((net, x0, x1), []).append((y0, y1))
    result = []
    for (net, x0, x1), spans in sorted(columns.items()):
        spans.sort()
        low, high = spans[0]
        for start, end in spans[1:]:
            if start <= high:
                high = max(high, end)
            else:
                result.append((net, (x0, low, x1, high)))
                low, high = start, end
        result.append((net, (x0, low, x1, high)))
    return result


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def crossed(box, strap):
    """The strap spans the box's whole height and overlaps it in x."""
    x0, y0, x1, y1 = box
    strap_x0, strap_y0, strap_x1, strap_y1 = strap
    return strap_x0 < x1 and x0 < strap_x1 and strap_y0 <= y0 and y1 <= strap_y1


def under_strap(def_path, lef_path, cell=CELL):
    """Instances of the cell crossed by a strap, and the count of placed instances."""
    width, height = cell_size(lef_path, cell)
    try:
        text = Path(def_path).read_text()
    except OSError as error:
        raise UnderStrapError(f"cannot read DEF {def_path}: {error.strerror}") from None
    words = tokens(text)

    units = next((k for k in range(len(words) - 3) if words[k:k + 3] == ["UNITS", "DISTANCE", "MICRONS"]), None)
    if units is None:
        raise UnderStrapError(f"{def_path}: no UNITS DISTANCE MICRONS")
    dbu = integer(words[units + 3], "UNITS")
    if dbu <= 0:
        raise UnderStrapError(f"{def_path}: UNITS {dbu}")
    cell_width, cell_height = round(width * dbu), round(height * dbu)

    placed = components(words, cell)
    supply = straps(words)
    hits = []
    for name, x, y, orient in placed:
        across, up = (cell_height, cell_width) if orient in TURNED else (cell_width, cell_height)
        box = (x, y, x + across, y + up)
        for net, strap in supply:
            if crossed(box, strap):
                hits.append((name, net, box, strap, dbu))
    return hits, len(placed)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fail unless an instance of the cell lies under a met4 power strap.")
    parser.add_argument("def_path", help="final DEF of the block")
    parser.add_argument("lef_path", help="LEF holding the cell")
    parser.add_argument("--cell", default=CELL, help=f"slice to look for (default {CELL})")
    args = parser.parse_args(argv)
    cell = args.cell

    try:
        hits, count = under_strap(args.def_path, args.lef_path, cell)
    except UnderStrapError as error:
        print(f"under_strap: FAIL: {error}")
        return 1

    for name, net, box, strap, dbu in hits:
        print(f"under_strap: {name} at ({box[0] / dbu:.3f}, {box[1] / dbu:.3f}) "
              f"under the {net} strap x = {strap[0] / dbu:.3f} to {strap[2] / dbu:.3f}")
    if not hits:
        print(f"under_strap: FAIL: none of {count} {cell} is crossed by a met4 {' or '.join(STRAP_NETS)} strap")
        return 1
    print(f"under_strap: PASS: {len({hit[0] for hit in hits})} of {count} {cell} under a met4 strap")
    return 0


if __name__ == "__main__":
    sys.exit(main())
