# ============================================================================
# backend_pdkmaster.py: write a Drawing to GDS through PDKMaster
# ============================================================================

import functools
import itertools
import os
import tempfile
import types
from pathlib import Path

import klayout.db as kdb

from ..frame import frame
from . import backend_gdstk

DBU = 0.001

# Frame layer keys against the primitive names of the kit's technology.
# Note that the kit has a single difftap layer for diff and tap.
KIT_LAYER = {
    "nwell":    "nwm",
    "diff":     "difftap",
    "tap":      "difftap",
    "poly":     "poly",
    "licon":    "licon",
    "li1":      "li",
    "mcon":     "mcon",
    "met1":     "m1",
    "via":      "via",
    "met2":     "m2",
    "via2":     "via2",
    "met3":     "m3",
    "nsdm":     "nsdm",
    "psdm":     "psdm",
    "hvtp":     "hvtp",
    "boundary": "prBoundary",
}
KIT_PIN = {
    "li1":  "li.pin",
    "met1": "m1.pin",
    "met2": "m2.pin",
    "met3": "m3.pin",
}
ENCLOSURES = (None, "wide", "tall")

# The kit maps every *.block marker to GDS layer 100 (datatypes 10 to 140),
# so both layer 100 and datatype 100 are kept out of the output.
BLOCKAGE = 100


class PDKMasterFailure(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Kit, imported once per process
# ----------------------------------------------------------------------------

@functools.cache
def _import_kit():
    from c4m.pdk.sky130 import pdkmaster as sky130
    from pdkmaster.technology import geometry
    from pdkmaster.io.klayout import export2db

    return types.SimpleNamespace(
        tech=sky130.tech,
        primitives=sky130.tech.primitives,
        layoutfab=sky130.layoutfab,
        cktfab=sky130.cktfab,
        gds_layers=dict(sky130.gds_layers),
        geometry=geometry,
        export2db=export2db,
    )


def kit():
    try:
        return _import_kit()
    except Exception as error:
        raise PDKMasterFailure(f"PDKMaster cannot be imported ({type(error).__name__}: {error})") from error


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def _units(value):
    return int(round(value / DBU))


def _box(x0, y0, x1, y1):
    return kdb.Box(_units(x0), _units(y0), _units(x1), _units(y1))


def _um(box):
    return f"({box.left * DBU:g}, {box.bottom * DBU:g}, {box.right * DBU:g}, {box.top * DBU:g})"


def _region(shape, export2db):
    exported = export2db(shape)
    if isinstance(exported, (kdb.DBox, kdb.DPolygon, kdb.DSimplePolygon)):
        return kdb.Region(exported.to_itype(DBU))
    region = kdb.Region()
    for part in exported:
        region.insert(part.to_itype(DBU))
    return region


def _primitive(drawn, key, table_name, kit_names, what):
    """Kit primitive for a frame layer key, with its GDS number checked against frame.toml."""
    if key not in kit_names:
        raise PDKMasterFailure(f"{what}: the kit's PDKMaster technology has no layer for {key}")
    name = kit_names[key]
    expected = frame()[table_name].layer(key)
    written = tuple(drawn.gds_layers[name])
    if written != expected:
        raise PDKMasterFailure(
            f"{what}: the kit writes {key} as {name} on {written[0]}/{written[1]}, "
            f"rules/frame.toml has {expected[0]}/{expected[1]}"
        )
    return drawn.primitives[name]


# ----------------------------------------------------------------------------
# Cuts
# ----------------------------------------------------------------------------

def _licon_bottom(drawn, cut, regions, cut_box):
    hits = [
        name for name in ("difftap", "poly")
        if name in regions and (kdb.Region(cut_box) - regions[name]).is_empty()
    ]
    if len(hits) != 1:
        found = " and ".join(hits) if hits else "neither diff, tap nor poly"
        raise PDKMasterFailure(
            f"licon cut at ({cut.x:g}, {cut.y:g}): lands on {found}, so PDKMaster has no single bottom layer"
        )
    return {"bottom": drawn.primitives[hits[0]]}


def _stray_shape(placed, cut, cut_box, regions, export2db):
    """First shape of a placed via that the Drawing does not have, or None."""
    for mask_shape in placed.polygons:
        name = mask_shape.mask.name
        region = _region(mask_shape.shape, export2db)
        if name == cut.kind:
            if not (region ^ kdb.Region(cut_box)).is_empty():
                return f"PDKMaster draws the cut as {_um(region.bbox())}, the Drawing as {_um(cut_box)}"
            continue
        outside = region - regions.get(name, kdb.Region())
        if not outside.is_empty():
            return f"PDKMaster's {name} enclosure {_um(region.bbox())} reaches past the Drawing's {name} rectangles"
    return None


def _place_cut(drawn, layout, cut, regions):
    what = f"{cut.kind} cut at ({cut.x:g}, {cut.y:g})"
    primitive = _primitive(drawn, cut.kind, "layers", KIT_LAYER, what)
    half = backend_gdstk.cut_size(cut.kind) / 2
    cut_box = _box(cut.x - half, cut.y - half, cut.x + half, cut.y + half)
    params = _licon_bottom(drawn, cut, regions, cut_box) if cut.kind == "licon" else {}
    origin = drawn.geometry.Point(x=cut.x, y=cut.y)

    # kit minimum enclosures in each orientation, first fit wins
    first_problem = None
    for bottom, top in itertools.product(ENCLOSURES, ENCLOSURES):
        try:
            placed = drawn.layoutfab.layout_primitive(primitive, bottom_enclosure=bottom, top_enclosure=top, **params)
        except Exception as error:
            raise PDKMasterFailure(f"{what}: PDKMaster cannot lay out the via ({type(error).__name__}: {error})") from error
        placed.move(dxy=origin)
        problem = _stray_shape(placed, cut, cut_box, regions, drawn.export2db)
        if problem is None:
            layout += placed
            return
        first_problem = first_problem or problem
    raise PDKMasterFailure(f"{what}: {first_problem}")


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def build(drawing):
    """PDKMaster layout of a Drawing, with the text layers its export needs."""
    drawn = kit()
    geometry = drawn.geometry
    layout = drawn.layoutfab.new_layout()
    regions = {}

    # rectangles
    for rect in drawing.rects:
        primitive = _primitive(drawn, rect.layer, "layers", KIT_LAYER, f"{rect.layer} rectangle {rect.box}")
        layout.add_shape(layer=primitive, net=None, shape=geometry.Rect(
            left=rect.x0, bottom=rect.y0, right=rect.x1, top=rect.y1,
        ))
        regions.setdefault(primitive.name, kdb.Region()).insert(_box(*rect.box))

    # boundary
    primitive = _primitive(drawn, "boundary", "layers", KIT_LAYER, "cell boundary")
    layout.add_shape(layer=primitive, net=None, shape=geometry.Rect(
        left=0.0, bottom=0.0, right=drawing.width, top=drawing.height,
    ))

    # cuts
    for cut in drawing.cuts:
        _place_cut(drawn, layout, cut, regions)

    # labels on pins
    # The export writes a net name only for a shape on a pin layer, at the
    # centre of that shape, so every label needs a pin of its own layer.
    circuit = drawn.cktfab.new_circuit(name=drawing.name)
    nets = {}
    text_layers = {}
    for label in drawing.labels:
        what = f"label {label.text!r} at ({label.x:g}, {label.y:g}) on {label.layer}"
        if label.layer not in KIT_PIN:
            raise PDKMasterFailure(f"{what}: the kit's PDKMaster technology has no pin layer for {label.layer} labels")
        if not label.pin:
            raise PDKMasterFailure(f"{what}: PDKMaster writes net labels only on pin shapes, and this label has no pin")
        key, x0, y0, x1, y1 = label.pin
        if key != label.layer:
            raise PDKMasterFailure(f"{what}: its pin is on {key}, and PDKMaster writes the text on the pin's own layer")
        primitive = _primitive(drawn, key, "pins", KIT_PIN, what)
        centre = ((x0 + x1) / 2, (y0 + y1) / 2)
        if (_units(label.x), _units(label.y)) != (_units(centre[0]), _units(centre[1])):
            raise PDKMasterFailure(
                f"{what}: PDKMaster places the text at the pin centre ({centre[0]:g}, {centre[1]:g})"
            )
        if label.text not in nets:
            nets[label.text] = circuit.new_net(name=label.text, external=True)
        layout.add_shape(layer=primitive, net=nets[label.text], shape=geometry.Rect(
            left=x0, bottom=y0, right=x1, top=y1,
        ))
        text_layers[primitive.name] = frame()["labels"].layer(key)

    return layout, text_layers


# ----------------------------------------------------------------------------
# Self-check against the gdstk drawing
# ----------------------------------------------------------------------------

def _layer_names():
    table = frame()
    names = {}
    for table_name, suffix in (("layers", ""), ("labels", " label"), ("pins", " pin")):
        for key in table[table_name].keys():
            names[table[table_name].layer(key)] = f"{key}{suffix}"
    return names


def _read(path):
    layout = kdb.Layout()
    layout.read(str(path))
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise PDKMasterFailure(f"{path} holds {len(tops)} top cells, not one")
    return layout, tops[0]


def _contents(layout, cell, info):
    index = layout.find_layer(info)
    if index is None:
        return kdb.Region(), []
    texts = sorted((text.string, text.x, text.y) for text in kdb.Texts(cell.begin_shapes_rec(index)).each())

    # A Region made straight from the iterator reads the layout lazily and
    # comes back empty once the layout is gone, so the shapes are copied.
    region = kdb.Region()
    region.insert(cell.begin_shapes_rec(index))
    return region, texts


def difference(pdkmaster_path, gdstk_path):
    """First layer on which the two GDS files differ, described, or None."""
    layout, cell = _read(pdkmaster_path)
    reference, reference_cell = _read(gdstk_path)
    if layout.dbu != reference.dbu:
        return f"database unit {layout.dbu} differs from the gdstk drawing's {reference.dbu}"

    infos = {(info.layer, info.datatype) for source in (layout, reference) for info in source.layer_infos()}
    names = _layer_names()
    for number in sorted(infos):
        info = kdb.LayerInfo(*number)
        region, texts = _contents(layout, cell, info)
        reference_region, reference_texts = _contents(reference, reference_cell, info)
        name = f"{names.get(number, 'unnamed layer')} ({number[0]}/{number[1]})"
        xor = region ^ reference_region
        if not xor.is_empty():
            return f"{name}: {xor.area() * DBU * DBU:.4g} um2 differ from the gdstk drawing within {_um(xor.bbox())}"
        if texts != reference_texts:
            return f"{name}: labels {texts} differ from the gdstk drawing's {reference_texts}"
    return None


# ----------------------------------------------------------------------------
# GDS
# ----------------------------------------------------------------------------

def write(drawing, path):
    path = Path(path)
    drawn = kit()
    layout, text_layers = build(drawing)

    try:
        exported = drawn.export2db(
            layout, gds_layers=drawn.gds_layers, textgds_layers=text_layers,
            cell_name=drawing.name, add_pin_label=True, merge=False,
        )
    except Exception as error:
        raise PDKMasterFailure(f"{drawing.name}: PDKMaster export failed ({type(error).__name__}: {error})") from error
    for index in list(exported.layer_indexes()):
        info = exported.get_info(index)
        if BLOCKAGE in (info.layer, info.datatype):
            exported.delete_layer(index)

    # The file is moved into place only after the self-check, so a failed
    # attempt leaves nothing for the gdstk fallback to trip over.
    with tempfile.TemporaryDirectory(dir=path.parent) as scratch:
        candidate = Path(scratch) / "pdkmaster.gds"
        reference = Path(scratch) / "gdstk.gds"
        exported.write(str(candidate))
        backend_gdstk.write(drawing, reference)
        problem = difference(candidate, reference)
        if problem is not None:
            raise PDKMasterFailure(f"{drawing.name}: {problem}")
        os.replace(candidate, path)
