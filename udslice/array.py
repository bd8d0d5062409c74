# ============================================================================
# array.py: row cells stacked into a block of rows
# ============================================================================

import tomllib
from pathlib import Path

import gdstk

from . import lef as lef_module
from .frame import ROOT, frame
from .layout.shapes import LayoutError


def is_array(cell, cells=ROOT / "cells"):
    return (Path(cells) / cell / "array.toml").is_file()


def read(cell, cells=ROOT / "cells"):
    """(rows, pins, rename, once, bridge) of an array: rows bottom first, each a list of cell names left to
    right.

    rename maps "row.position" to {member pin: array port}; once lists ports labelled on their first member
    only, so that LVS sees the rest joined by the drawing; bridge lists member pins whose shape is carried
    over the members between those that hold it."""
    path = Path(cells) / cell / "array.toml"
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise LayoutError(f"{cell}: cannot read {path} ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise LayoutError(f"{path}: not valid TOML ({error})") from None
    rows, pins = data.get("rows"), data.get("pins")
    if not isinstance(rows, list) or not rows or not all(isinstance(row, list) and row for row in rows):
        raise LayoutError(f"{path}: rows must be a list of rows, each a list of cell names")
    if not all(isinstance(name, str) for row in rows for name in row):
        raise LayoutError(f"{path}: every entry of rows must be a cell name")
    if not isinstance(pins, str):
        raise LayoutError(f"{path}: pins must be a string such as \"A:input,VDD:inout\"")
    rename, once, bridge = data.get("rename", {}), data.get("once", []), data.get("bridge", [])
    if not isinstance(rename, dict) or not all(isinstance(names, dict) for names in rename.values()):
        raise LayoutError(f"{path}: rename must map \"row.position\" to a table of pin names")
    for key in rename:
        row, _, position = key.partition(".")
        if not (row.isdigit() and position.isdigit() and int(row) < len(rows) and int(position) < len(rows[int(row)])):
            raise LayoutError(f"{path}: rename names member {key}, which is not in rows")
    for name, value in (("once", once), ("bridge", bridge)):
        if not isinstance(value, list) or not all(isinstance(pin, str) for pin in value):
            raise LayoutError(f"{path}: {name} must be a list of pin names")
    return rows, pins, rename, once, bridge


# ----------------------------------------------------------------------------
# Composition
# ----------------------------------------------------------------------------

def compose(cell, gds_folder, cells=ROOT / "cells"):
    """Write CELL.gds into gds_folder from the members' GDS there. Odd rows are flipped in y."""
    rows, pins, rename, once, bridge = read(cell, cells)
    ports = [port for port, _ in lef_module.parse_pins(pins)]
    table = frame()
    height = table["frame"].number("height")
    label_layers = {tuple(table["labels"].layer(key)) for key in table["labels"].keys()}
    boundary = table["layers"].layer("boundary")

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    members = {}
    for name in sorted({name for row in rows for name in row}):
        path = Path(gds_folder) / f"{name}.gds"
        if not path.is_file():
            raise LayoutError(f"{cell}: member {name} is not drawn, {path} is missing")
        source = gdstk.read_gds(str(path))
        tops = [top for top in source.top_level() if top.name == name]
        if not tops:
            raise LayoutError(f"{path}: no top cell {name}")
        for part in [tops[0], *tops[0].dependencies(True)]:
            library.add(part)
        members[name] = tops[0]

    top = gdstk.Cell(cell)
    widths, labelled = [], set()
    for number, row in enumerate(rows):
        flipped = number % 2 == 1
        x = 0.0
        spans = []
        for position, name in enumerate(row):
            member = members[name]
            origin = (x, (number + 1) * height if flipped else number * height)
            top.add(gdstk.Reference(member, origin, x_reflection=flipped))
            width = _width(member, boundary)
            spans.append((x, x + width, origin, member))

            # port labels of the members, in the top cell
            names = rename.get(f"{number}.{position}", {})
            for label in member.labels:
                text = names.get(label.text, label.text)
                if text in ports and (label.layer, label.texttype) in label_layers:
                    if text in once and text in labelled:
                        continue
                    lx, ly = label.origin
                    at = (x + lx, origin[1] - ly if flipped else origin[1] + ly)
                    top.add(gdstk.Label(text, at, layer=label.layer, texttype=label.texttype))
                    labelled.add(text)
            x += width
        widths.append(round(x, 4))

        # bridged pins carried over the members that lack them, such as taps
        for pin in bridge:
            shapes = [_pin_shapes(span[3], pin, table) for span in spans]
            holders = [index for index, found in enumerate(shapes) if found]
            if not holders:
                continue
            for index in range(holders[0] + 1, holders[-1]):
                if index in holders:
                    continue
                x0, x1, origin, _ = spans[index]
                for (layer, datatype), (_, y0), (_, y1) in shapes[holders[0]]:
                    low, high = (origin[1] - y1, origin[1] - y0) if flipped else (origin[1] + y0, origin[1] + y1)
                    top.add(gdstk.rectangle((x0, low), (x1, high), layer=layer, datatype=datatype))
    if len(set(widths)) != 1:
        raise LayoutError(f"{cell}: rows are {', '.join(f'{width:g}' for width in widths)} um wide, not all equal")

    top.add(gdstk.rectangle((0, 0), (widths[0], height * len(rows)), layer=boundary[0], datatype=boundary[1]))
    missing = [port for port in ports if not any(label.text == port for label in top.labels)]
    if missing:
        raise LayoutError(f"{cell}: no member labels port {', '.join(missing)}")
    library.add(top)
    out = Path(gds_folder) / f"{cell}.gds"
    library.write_gds(str(out))
    return out, pins


def _pin_shapes(member, pin, table):
    """((layer, datatype), lower left, upper right) of the drawn shapes under each pin shape of pin."""
    pin_layers = {tuple(table["pins"].layer(key)): tuple(table["layers"].layer(key)) for key in table["pins"].keys()}
    found = []
    for label in member.labels:
        if label.text != pin:
            continue
        for polygon in member.polygons:
            drawn = pin_layers.get((polygon.layer, polygon.datatype))
            if drawn and polygon.contain(label.origin):
                (x0, y0), (x1, y1) = polygon.bounding_box()
                found.append((drawn, (x0, y0), (x1, y1)))
    return found


def _width(member, boundary):
    boxes = [polygon.bounding_box() for polygon in member.polygons
             if (polygon.layer, polygon.datatype) == tuple(boundary)]
    if not boxes:
        raise LayoutError(f"{member.name}: no boundary on {boundary[0]}/{boundary[1]}")
    (x0, _), (x1, _) = boxes[0]
    return x1 - x0
