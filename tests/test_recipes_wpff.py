# ============================================================================
# test_recipes_wpff.py: write stacks and pins of the flip-flop recipe
# ============================================================================

import dataclasses
from pathlib import Path

import pytest

from udslice import draw
from udslice.frame import frame
from udslice.layout import gates, parts
from udslice.layout.shapes import LayoutError

ROOT = Path(__file__).resolve().parent.parent
CELL = "udslice_wpff_x1"
STACK_UNITS = ("mw", "sw")


def committed():
    return dict(draw.cell_sizes(CELL))


def recipe():
    return draw.recipe(CELL)


def pin_boxes(drawing, net):
    return [label.pin for label in drawing.labels if label.text == net and label.pin]


def on_met2_track(x):
    tracks = frame()["tracks"]
    offset = (x - tracks.number("met2_x0")) / tracks.number("met2_pitch")
    return offset == pytest.approx(round(offset))


def schematic_devices():
    """{(drain, gate, source)} of the NMOS in the schematic, either way round."""
    found = set()
    for line in (ROOT / "cells" / CELL / f"{CELL}.cdl").read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X") and "nfet" in line:
            drain, gate, source = words[1:4]
            found |= {(drain, gate, source), (source, gate, drain)}
    return found


# ----------------------------------------------------------------------------
# Write stacks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", STACK_UNITS)
def test_stack_follows_the_schematic(name):
    unit = next(unit for unit in recipe().UNITS if unit.name == name)
    devices = schematic_devices()
    for index, gate in enumerate(unit.gates):
        assert (unit.n[index], gate, unit.n[index + 1]) in devices


@pytest.mark.parametrize("name", STACK_UNITS)
def test_clock_device_next_to_the_storage_node(name):
    unit = next(unit for unit in recipe().UNITS if unit.name == name)
    assert unit.p is None
    assert unit.gates[0] == unit.gates[-1] and unit.gates[0] in ("CLK", "CLK_N")


def band_top(group):
    low, high = parts.band("p" if group.endswith("p") else "n")
    return round(high - low, 3)


@pytest.mark.parametrize("sizes", ["committed", "top"])
def test_stacks_draw_no_pmos(sizes):
    module = recipe()
    widths = committed()
    if sizes == "top":
        widths = {group: band_top(group) for group in widths}
    drawing = module.draw(widths)
    placed = gates.place(module.ROW, drawing.width)
    n_top = parts.band("n")[1]
    for item in placed:
        if item.unit.name not in STACK_UNITS:
            continue
        x0, x1 = item.gates[0] - gates.END, item.gates[-1] + gates.END
        for rect in drawing.rects:
            if rect.x1 <= x0 or rect.x0 >= x1:
                continue
            if rect.layer == "diff":
                assert rect.y1 <= n_top + 1e-9, rect
            if rect.layer == "poly":
                assert rect.y1 <= gates.PAD[1] + 1e-9, rect


# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("net, layer", [("CLK", "met2"), ("D", "met2"), ("Q", "li1"), ("Q_N", "li1")])
def test_pin_on_a_met2_track(net, layer):
    boxes = pin_boxes(draw.draw(CELL), net)
    assert len(boxes) == 1
    pin_layer, x0, _, x1, _ = boxes[0]
    assert pin_layer == layer
    assert on_met2_track((x0 + x1) / 2)


@pytest.mark.parametrize("net", ["CLK", "D", "Q", "Q_N"])
def test_pin_has_a_free_landing_on_a_kit_met1_track(net):
    """A via landing at the pin on some met1 track keeps m1.2 to the cell's own met1."""
    drawing = draw.draw(CELL)
    _, x0, _, x1, _ = pin_boxes(drawing, net)[0]
    x = (x0 + x1) / 2
    spacing = parts.rule("m1.2")
    half_x, half_y = gates.VIA_LAND
    metal = [rect for rect in drawing.rects if rect.layer == "met1"]
    free = []
    for y in frame()["tracks"].numbers("met1_y"):
        box = (x - half_x - spacing, y - half_y - spacing, x + half_x + spacing, y + half_y + spacing)
        if not any(rect.x0 < box[2] - 1e-9 and rect.x1 > box[0] + 1e-9 and rect.y0 < box[3] - 1e-9
                   and rect.y1 > box[1] + 1e-9 for rect in metal):
            free.append(y)
    assert free, f"{net} at x = {x} has no free landing"


# ----------------------------------------------------------------------------
# Rows the gate table cannot take
# ----------------------------------------------------------------------------

def _row(**changes):
    return dataclasses.replace(recipe().ROW, **changes)


def test_nmos_output_off_the_end_fails():
    row = _row()
    units = tuple(dataclasses.replace(unit, n=("mw0", "M_N", "VSS", "mw1", "M")) if unit.name == "mw" else unit
                  for unit in row.units)
    with pytest.raises(LayoutError, match="NMOS-only output M_N must take one end region"):
        gates.draw(_row(units=units), recipe().widths(committed()))


def test_bar_of_a_net_in_two_units_needs_the_unit():
    row = _row()
    hooks = tuple(("M_N", ("bar", "M_N"), hook) if net == "M_N" and anchor[0] == "bar" else (net, anchor, hook)
                  for net, anchor, hook in row.hooks)
    with pytest.raises(LayoutError, match="M_N has bars in units mw, mk, name the unit"):
        gates.draw(_row(hooks=hooks), recipe().widths(committed()))
