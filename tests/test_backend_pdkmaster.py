# ============================================================================
# test_backend_pdkmaster.py: PDKMaster backend against the gdstk backend
# ============================================================================

import klayout.db as kdb
import pytest

from udslice.layout import backend_gdstk, backend_pdkmaster
from udslice.layout.backend_pdkmaster import PDKMasterFailure
from udslice.layout.shapes import Drawing

BLOCKAGE = 100


@pytest.fixture(scope="module")
def kit():
    try:
        return backend_pdkmaster.kit()
    except PDKMasterFailure as error:
        pytest.fail(f"{error}. Install the pinned PDKMaster, c4m-pdk-sky130 and c4m-flexcell from pyproject.toml.")


def tiny():
    drawing = Drawing("pdkmaster_probe", 1.38, 2.72)
    drawing.rect("li1", 0.30, 0.40, 0.47, 1.20)
    drawing.cut("mcon", 0.385, 0.60)
    drawing.rect("met1", 0.24, 0.455, 0.53, 0.745)
    drawing.label("met1", "A", 0.385, 0.60, ("met1", 0.24, 0.455, 0.53, 0.745))
    return drawing


# ----------------------------------------------------------------------------
# Layer-by-layer comparison
# ----------------------------------------------------------------------------

def contents(path):
    layout = kdb.Layout()
    layout.read(str(path))
    (cell,) = layout.top_cells()
    result = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = cell.begin_shapes_rec(index)
        texts = sorted((text.string, text.x, text.y) for text in kdb.Texts(shapes).each())
        region = kdb.Region()
        region.insert(cell.begin_shapes_rec(index))
        result[(info.layer, info.datatype)] = (region, texts)
    return layout.dbu, result


def differing_layers(first, second):
    first_dbu, first_layers = contents(first)
    second_dbu, second_layers = contents(second)
    assert first_dbu == second_dbu
    empty = (kdb.Region(), [])
    differ = []
    for number in sorted(set(first_layers) | set(second_layers)):
        region, texts = first_layers.get(number, empty)
        other_region, other_texts = second_layers.get(number, empty)
        if not (region ^ other_region).is_empty() or texts != other_texts:
            differ.append(number)
    return differ


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

def test_tiny_drawing_agrees_or_fails_with_message(kit, tmp_path, record_property):
    drawing = tiny()
    reference = tmp_path / "gdstk.gds"
    candidate = tmp_path / "pdkmaster.gds"
    backend_gdstk.write(drawing, reference)

    try:
        backend_pdkmaster.write(drawing, candidate)
    except PDKMasterFailure as error:
        record_property("pdkmaster", f"failed: {error}")
        assert str(error).strip()
        assert not candidate.exists()
        return

    record_property("pdkmaster", "drawn")
    assert differing_layers(candidate, reference) == []


def test_no_blockage_layer_in_pdkmaster_gds(kit, tmp_path):
    drawing = tiny()
    drawing.rect("met2", 0.24, 0.40, 0.53, 0.80)
    drawing.cut("via", 0.385, 0.60)
    path = tmp_path / "pdkmaster.gds"
    try:
        backend_pdkmaster.write(drawing, path)
    except PDKMasterFailure:
        assert not path.exists()
        return

    layout = kdb.Layout()
    layout.read(str(path))
    (cell,) = layout.top_cells()
    blockage = [
        (info.layer, info.datatype)
        for index, info in ((index, layout.get_info(index)) for index in layout.layer_indexes())
        if BLOCKAGE in (info.layer, info.datatype) and not cell.begin_shapes_rec(index).at_end()
    ]
    assert blockage == []


def test_comparison_sees_a_missing_shape(tmp_path):
    drawing = tiny()
    reference = tmp_path / "gdstk.gds"
    short = tmp_path / "short.gds"
    backend_gdstk.write(drawing, reference)
    drawing.rects.pop()
    backend_gdstk.write(drawing, short)

    assert differing_layers(short, reference) == [(68, 20)]
    assert backend_pdkmaster.difference(short, reference).startswith("met1 (68/20)")


# Shapes the kit's PDKMaster technology is known to draw differently
@pytest.mark.parametrize("change, expected", [
    (lambda drawing: drawing.rect("tap", 0.8, 0.2, 1.1, 0.6), "tap rectangle"),
    (lambda drawing: drawing.rect("npc", 0.8, 0.9, 1.2, 1.3), "npc rectangle"),
    (lambda drawing: drawing.label("li1", "B", 0.385, 1.0), "label 'B'"),
    (lambda drawing: drawing.label("nwell", "VPB", 0.23, 2.72), "label 'VPB'"),
    (lambda drawing: drawing.cut("mcon", 0.385, 1.0), "mcon cut at (0.385, 1)"),
])
def test_known_failures_name_the_shape(kit, tmp_path, change, expected):
    drawing = tiny()
    change(drawing)
    path = tmp_path / "pdkmaster.gds"
    with pytest.raises(PDKMasterFailure, match=expected.replace("(", r"\(").replace(")", r"\)")):
        backend_pdkmaster.write(drawing, path)
    assert not path.exists()


def test_diff_licon_at_the_frame_enclosure_is_refused(kit, tmp_path):
    # licon.5c allows 0.06, and the kit's licon asks for 0.12 of difftap
    drawing = Drawing("licon_probe", 1.38, 2.72)
    drawing.rect("diff", 0.275, 0.235, 1.075, 0.525)
    drawing.rect("nsdm", 0.0, -0.19, 1.38, 1.015)
    drawing.rect("li1", 0.295, 0.295, 0.625, 0.465)
    drawing.cut("licon", 0.46, 0.38)
    with pytest.raises(PDKMasterFailure, match="difftap enclosure"):
        backend_pdkmaster.write(drawing, tmp_path / "pdkmaster.gds")


def test_import_failure_is_a_pdkmaster_failure(monkeypatch):
    def broken():
        raise ModuleNotFoundError("No module named 'pdkmaster'")

    monkeypatch.setattr(backend_pdkmaster, "_import_kit", broken)
    with pytest.raises(PDKMasterFailure, match="cannot be imported"):
        backend_pdkmaster.kit()
