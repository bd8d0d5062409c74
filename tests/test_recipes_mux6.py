# ============================================================================
# test_recipes_mux6.py: width limits and frame rules of the mux recipe
# ============================================================================

import shutil
from pathlib import Path

import pytest

from udslice import draw
from udslice import frame as frame_module
from udslice.frame import frame
from udslice.layout import parts
from udslice.layout.shapes import LayoutError
from udslice.sizes import SizesError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sizes"
CELL = "udslice_booth_mux6_x1"
GROUPS = ["wtn", "wtp", "win", "wip"]
DATA_PINS = ["Y", "Y_N", "YP", "YP_N", "PP"]


def committed():
    return dict(draw.cell_sizes(CELL))


def widest(group):
    low, high = parts.band(group[-1])
    return round(high - low, 3)


def diffusion_widths(drawing):
    return {round(rect.y1 - rect.y0, 3) for rect in drawing.rects if rect.layer == "diff"}


def at_top():
    return {group: widest(group) for group in GROUPS}


def at_least():
    return {group: 0.42 for group in GROUPS}


def pin_boxes(drawing, net):
    return [label.pin for label in drawing.labels if label.text == net and label.pin]


# ----------------------------------------------------------------------------
# Inside the bands
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("group", GROUPS)
@pytest.mark.parametrize("edge", ["top", "least"])
def test_group_at_band_edge_draws(group, edge):
    sizes = committed()
    sizes[group] = widest(group) if edge == "top" else 0.42
    drawing = draw.draw(CELL, sizes)
    assert sizes[group] in diffusion_widths(drawing)


def test_every_group_at_band_top_draws():
    assert diffusion_widths(draw.draw(CELL, at_top())) == {0.65, 0.865}


def test_every_group_at_least_draws():
    assert diffusion_widths(draw.draw(CELL, at_least())) == {0.42}


def test_committed_sizes_draw_two_bit_pitches():
    drawing = draw.draw(CELL)
    assert drawing.width == pytest.approx(2 * frame()["frame"].number("bit_pitch"))


# ----------------------------------------------------------------------------
# Outside the bands, off the grid, wrong groups
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("group", GROUPS)
def test_past_band_fails_naming_group_and_widest(group):
    sizes = committed()
    sizes[group] = round(widest(group) + 0.005, 3)
    with pytest.raises(LayoutError) as error:
        draw.draw(CELL, sizes)
    assert group in str(error.value)
    assert f"largest that fits is {widest(group)}" in str(error.value)


@pytest.mark.parametrize("group", GROUPS)
def test_under_least_width_fails(group):
    sizes = committed()
    sizes[group] = 0.415
    with pytest.raises(LayoutError, match=f"{group} .*least width 0.42"):
        draw.draw(CELL, sizes)


@pytest.mark.parametrize("group", GROUPS)
def test_off_grid_fails(group):
    sizes = committed()
    sizes[group] = 0.5025
    with pytest.raises(LayoutError, match=f"{group} .*off the 0.005 um grid"):
        draw.draw(CELL, sizes)


def test_unknown_group_fails():
    sizes = committed()
    sizes["wxn"] = 0.5
    with pytest.raises(LayoutError, match="unknown size group wxn"):
        draw.draw(CELL, sizes)


@pytest.mark.parametrize("group", GROUPS)
def test_missing_group_fails(group):
    sizes = committed()
    sizes.pop(group)
    with pytest.raises(LayoutError, match=f"no width for size group {group}"):
        draw.draw(CELL, sizes)


@pytest.mark.parametrize("case", ["garbled.toml", "not_number.toml", "no_groups.toml"])
def test_garbled_sizes_file_fails(tmp_path, case):
    folder = tmp_path / CELL
    shutil.copytree(ROOT / "cells" / CELL, folder)
    shutil.copy(CASES / case, folder / "sizes.toml")
    with pytest.raises(SizesError):
        draw.draw(CELL, cells=tmp_path)


def test_other_cells_sizes_file_fails_as_missing_groups(tmp_path):
    folder = tmp_path / CELL
    shutil.copytree(ROOT / "cells" / CELL, folder)
    shutil.copy(CASES / "good.toml", folder / "sizes.toml")
    with pytest.raises(LayoutError, match="no width for size group wtn"):
        draw.draw(CELL, cells=tmp_path)


# ----------------------------------------------------------------------------
# Select wires
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("net", [f"SEL{k}" for k in range(6)])
def test_select_wire_on_its_track_across_the_cell(net):
    drawing = draw.draw(CELL)
    track = frame()["tracks"]["booth_select"][net]
    layer, y = track["layer"], track.number("y")
    boxes = pin_boxes(drawing, net)
    assert len(boxes) == 1
    pin_layer, x0, y0, x1, y1 = boxes[0]
    assert pin_layer == layer
    assert (x0, x1) == (0.0, pytest.approx(drawing.width))
    assert (y0 + y1) / 2 == pytest.approx(y)
    least = parts.rule("m1.1") if layer == "met1" else parts.rule("m3.1")
    assert y1 - y0 >= least - 1e-9
    assert any(rect.layer == layer and rect.box == pytest.approx((x0, y0, x1, y1)) for rect in drawing.rects)


def _frame_with(tmp_path, old, new):
    text = (ROOT / "rules" / "frame.toml").read_text()
    assert old in text
    path = tmp_path / "frame.toml"
    path.write_text(text.replace(old, new))
    return frame_module.read(path)


def test_select_wire_follows_the_frame(tmp_path, monkeypatch):
    module = draw.recipe(CELL)
    table = _frame_with(tmp_path, 'SEL3             = { layer = "met1", y = 2.21 }',
                        'SEL3             = { layer = "met1", y = 2.20 }')
    monkeypatch.setattr(module, "frame", lambda: table)
    drawing = module.draw(committed())
    assert [box[2] + box[4] for box in pin_boxes(drawing, "SEL3")] == [pytest.approx(4.40)]


def test_select_on_an_undrawn_layer_fails(tmp_path, monkeypatch):
    module = draw.recipe(CELL)
    table = _frame_with(tmp_path, 'SEL4             = { layer = "met3"', 'SEL4             = { layer = "met2"')
    monkeypatch.setattr(module, "frame", lambda: table)
    with pytest.raises(LayoutError, match="select SEL4 on met2"):
        module.draw(committed())


# ----------------------------------------------------------------------------
# Frame rules at both extremes
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sizes", [at_top(), at_least()], ids=["top", "least"])
def test_met2_and_met3_keep_off_the_rails(sizes):
    drawing = draw.draw(CELL, sizes)
    keepout = frame()["keepout"]
    height = frame()["frame"].number("height")
    allowed = frame()["tracks"].numbers("met3_in_slice_y")
    for rect in drawing.rects:
        if rect.layer == "met2":
            assert rect.y0 >= keepout.number("met2") - 1e-9 and rect.y1 <= height - keepout.number("met2") + 1e-9, rect
        if rect.layer == "met3":
            assert any(abs((rect.y0 + rect.y1) / 2 - y) < 1e-6 for y in allowed), rect
            assert rect.y0 >= keepout.number("met3") - 1e-9 and rect.y1 <= height - keepout.number("met3") + 1e-9, rect


@pytest.mark.parametrize("sizes", [at_top(), at_least()], ids=["top", "least"])
def test_poly_contacts_in_the_contact_row(sizes):
    drawing = draw.draw(CELL, sizes)
    bands = frame()["bands"]
    row = (bands.number("poly_contact_y0"), bands.number("poly_contact_y1"))
    half = parts.rule("licon.1") / 2
    n_top = parts.band("n")[0] + max(sizes["wtn"], sizes["win"])
    p_bottom = parts.band("p")[1] - max(sizes["wtp"], sizes["wip"])
    found = 0
    for cut in drawing.cuts:
        if cut.kind == "licon" and n_top < cut.y < p_bottom:
            assert cut.y - half == pytest.approx(row[0]) and cut.y + half == pytest.approx(row[1])
            found += 1
    assert found == 18


@pytest.mark.parametrize("net", DATA_PINS)
def test_data_pin_on_a_met2_track(net):
    drawing = draw.draw(CELL)
    tracks = frame()["tracks"]
    boxes = pin_boxes(drawing, net)
    assert len(boxes) == 1
    layer, x0, y0, x1, y1 = boxes[0]
    assert layer == "met2"
    offset = ((x0 + x1) / 2 - tracks.number("met2_x0")) / tracks.number("met2_pitch")
    assert offset == pytest.approx(round(offset))
    assert y1 - y0 >= 0.5


def test_every_pin_is_labelled_on_metal():
    drawing = draw.draw(CELL)
    module = draw.recipe(CELL)
    labelled = {label.text for label in drawing.labels if label.pin}
    ports = [word.split(":")[0] for word in module.PINS.split(",")]
    assert set(ports) - {"VPB", "VNB"} <= labelled
