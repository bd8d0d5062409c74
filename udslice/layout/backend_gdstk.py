# ============================================================================
# backend_gdstk.py: write a Drawing to GDS with gdstk
# ============================================================================

import gdstk

from ..frame import frame

CUT_LAYER = {"licon": "licon", "mcon": "mcon", "via": "via", "via2": "via2"}
CUT_RULE = {"licon": "licon.1", "mcon": "ct.1", "via": "via.1a", "via2": "via2.1a"}


def cut_size(kind):
    return frame()["rules"].number(CUT_RULE[kind])


def to_cell(drawing):
    table = frame()
    layers, labels, pins = table["layers"], table["labels"], table["pins"]
    cell = gdstk.Cell(drawing.name)

    # rectangles
    for rect in drawing.rects:
        layer, datatype = layers.layer(rect.layer)
        cell.add(gdstk.rectangle((rect.x0, rect.y0), (rect.x1, rect.y1), layer=layer, datatype=datatype))

    # cuts
    for cut in drawing.cuts:
        half = cut_size(cut.kind) / 2
        layer, datatype = layers.layer(CUT_LAYER[cut.kind])
        cell.add(gdstk.rectangle((cut.x - half, cut.y - half), (cut.x + half, cut.y + half),
                                 layer=layer, datatype=datatype))

    # labels and pins
    for label in drawing.labels:
        layer, texttype = labels.layer(label.layer)
        cell.add(gdstk.Label(label.text, (label.x, label.y), layer=layer, texttype=texttype))
        if label.pin:
            key, x0, y0, x1, y1 = label.pin
            layer, datatype = pins.layer(key)
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))

    # boundary
    layer, datatype = layers.layer("boundary")
    cell.add(gdstk.rectangle((0, 0), (drawing.width, drawing.height), layer=layer, datatype=datatype))
    return cell


def write(drawing, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(to_cell(drawing))
    library.write_gds(str(path))
