# ============================================================================
# test_recipes_mux6.py: select wires and data pins of the mux recipe
# ============================================================================

from pathlib import Path

import pytest

from udslice import draw
from udslice import frame as frame_module
from udslice.frame import frame
from udslice.layout import parts
from udslice.layout.shapes import LayoutError

ROOT = Path(__file__).resolve().parent.parent
CELL = "udslice_booth_mux6_x1"
DATA_PINS = ["Y", "Y_N", "YP", "YP_N", "PP"]


def committed():
    return dict(draw.cell_sizes(CELL))


def pin_boxes(drawing, net):
    return [label.pin for label in drawing.labels if label.text == net and label.pin]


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
