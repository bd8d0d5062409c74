# ============================================================================
# test_lef.py: LEF writer on a small drawn cell
# ============================================================================

import re

import gdstk
import pytest

from udslice import lef
from udslice.frame import frame

CELL = "lef_probe"
PINS = [("A", "input"), ("Y", "output"), ("VDD", "inout"), ("VSS", "inout"), ("VPB", "inout"), ("VNB", "inout")]


def build(path, boundary=True, labels=("A", "Y", "VDD", "VSS", "VPB", "VNB"), extra=(), rects=()):
    table = frame()
    layers, texts = table["layers"], table["labels"]
    width, height = table["frame"].number("bit_pitch"), table["frame"].number("height")
    half = table["rails"].number("width") / 2
    wells = table["wells"]
    cell = gdstk.Cell(CELL)

    def rect(key, x0, y0, x1, y1):
        layer, datatype = layers.layer(key)
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))

    def label(key, text, x, y):
        if text in labels:
            layer, texttype = texts.layer(key)
            cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=texttype))

    # frame
    if boundary:
        rect("boundary", 0, 0, width, height)
    overhang = wells.number("nwell_overhang_x")
    rect("nwell", -overhang, wells.number("nwell_y0"), width + overhang, wells.number("nwell_y1"))
    label("nwell", "VPB", 0.23, height)
    label("pwell", "VNB", 0.23, 0)

    # rails
    rect("met1", 0, -half, width, half)
    rect("met1", 0, height - half, width, height + half)
    label("met1", "VSS", 0.23, 0)
    label("met1", "VDD", 0.23, height)

    # pins
    rect("li1", 1.0, 1.0, 1.33, 1.3)
    label("li1", "A", 1.1, 1.1)
    rect("li1", 3.0, 0.3, 3.2, 2.4)
    rect("li1", 3.0, 1.0, 3.6, 1.2)
    label("li1", "Y", 3.1, 2.0)

    # inner wiring
    rect("met1", 2.0, 1.1, 5.0, 1.3)
    rect("li1", 5.5, 0.3, 5.7, 1.0)
    rect("li1", 5.5, 0.8, 6.5, 1.0)
    for shape in rects:
        rect(*shape)

    # extra labels
    for key, text, x, y in extra:
        layer, texttype = texts.layer(key)
        cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=texttype))

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return path


def pin_block(text, port):
    found = re.search(rf"^  PIN {port}\n(.*?)^  END {port}\n", text, re.S | re.M)
    assert found, f"no PIN {port}"
    return found[1]


def obs_block(text):
    found = re.search(r"^  OBS\n(.*?)^  END\n", text, re.S | re.M)
    assert found, "no OBS"
    return found[1]


@pytest.fixture
def gds(tmp_path):
    return build(tmp_path / f"{CELL}.gds")


# ----------------------------------------------------------------------------
# Abstract
# ----------------------------------------------------------------------------

def test_size_and_site(gds, tmp_path):
    text = lef.write(gds, CELL, tmp_path / "out.lef", PINS).read_text()
    assert text.startswith("VERSION 5.7 ;")
    assert text.rstrip().endswith("END LIBRARY")
    assert "  CLASS CORE ;" in text
    assert f"  FOREIGN {CELL} ;" in text
    assert "  ORIGIN 0.000 0.000 ;" in text
    assert "  SIZE 7.820 BY 2.720 ;" in text
    assert "  SYMMETRY X Y ;" in text
    assert "  SITE unithd ;" in text


def test_pin_order_kept(gds):
    text = lef.macro(gds, CELL, PINS)
    assert re.findall(r"^  PIN (\S+)", text, re.M) == [port for port, _ in PINS]


def test_signal_pins(gds):
    text = lef.macro(gds, CELL, PINS)
    a = pin_block(text, "A")
    assert "DIRECTION INPUT ;" in a and "USE SIGNAL ;" in a
    assert "LAYER li1 ;\n        RECT 1.000 1.000 1.330 1.300 ;" in a

    y = pin_block(text, "Y")
    assert "DIRECTION OUTPUT ;" in y
    assert re.search(r"POLYGON( \d+\.\d{3} \d+\.\d{3}){8} ;", y)
    assert "3.600" in y and "2.400" in y


def test_rails_and_wells(gds):
    text = lef.macro(gds, CELL, PINS)
    vdd, vss = pin_block(text, "VDD"), pin_block(text, "VSS")
    assert "USE POWER ;" in vdd and "LAYER met1 ;\n        RECT 0.000 2.480 7.820 2.960 ;" in vdd
    assert "USE GROUND ;" in vss and "LAYER met1 ;\n        RECT 0.000 -0.240 7.820 0.240 ;" in vss

    vpb, vnb = pin_block(text, "VPB"), pin_block(text, "VNB")
    assert "USE POWER ;" in vpb and "LAYER nwell ;\n        RECT -0.190 1.305 8.010 2.910 ;" in vpb
    assert "USE GROUND ;" in vnb and "LAYER pwell ;\n        RECT 0.000 0.000 7.820 1.305 ;" in vnb


def test_obstructions(gds):
    obs = obs_block(lef.macro(gds, CELL, PINS))
    assert "LAYER met1 ;\n        RECT 2.000 1.100 5.000 1.300 ;" in obs
    assert re.search(r"LAYER li1 ;\n        POLYGON 5\.500 0\.300 .* ;\n", obs)
    assert "1.000 1.000 1.330 1.300" not in obs
    assert "2.480" not in obs and "nwell" not in obs and "pwell" not in obs


def test_ring_is_split(tmp_path):
    ring = [("met2", 1.0, 0.5, 2.0, 0.7), ("met2", 1.0, 1.5, 2.0, 1.7),
            ("met2", 1.0, 0.5, 1.2, 1.7), ("met2", 1.8, 0.5, 2.0, 1.7)]
    obs = obs_block(lef.macro(build(tmp_path / "ring.gds", rects=ring), CELL, PINS))
    met2 = obs.split("LAYER met2 ;\n")[1]
    assert "POLYGON" not in met2
    assert len(re.findall(r"RECT", met2)) == 4


def test_block(gds):
    text = lef.macro(gds, CELL, PINS, block=True)
    assert "  CLASS BLOCK ;" in text and "SITE" not in text


def test_command_line(gds, tmp_path):
    out = tmp_path / "cli.lef"
    pins = ",".join(f"{port}:{direction}" for port, direction in PINS)
    assert lef.main([str(gds), CELL, str(out), "--pins", pins]) == 0
    assert "  SIZE 7.820 BY 2.720 ;" in out.read_text()


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_unlabelled_port_is_named(tmp_path):
    path = build(tmp_path / "bare.gds", labels=("A", "VDD", "VSS", "VPB", "VNB"))
    with pytest.raises(lef.LefError, match=r"port Y .*no label"):
        lef.macro(path, CELL, PINS)


def test_unlabelled_port_on_command_line(tmp_path, capsys):
    path = build(tmp_path / "bare.gds", labels=("A", "VDD", "VSS", "VPB", "VNB"))
    assert lef.main([str(path), CELL, str(tmp_path / "bare.lef"), "--pins", "A:input,Y:output"]) == 1
    assert "port Y" in capsys.readouterr().err
    assert not (tmp_path / "bare.lef").exists()


def test_missing_boundary(tmp_path):
    path = build(tmp_path / "open.gds", boundary=False)
    with pytest.raises(lef.LefError, match="no boundary"):
        lef.macro(path, CELL, PINS)


def test_shorted_ports(tmp_path):
    path = build(tmp_path / "short.gds", extra=[("li1", "Y", 1.2, 1.2)])
    with pytest.raises(lef.LefError, match="li1 shape at .* carries both A and Y"):
        lef.macro(path, CELL, PINS)


def test_label_off_metal(tmp_path):
    path = build(tmp_path / "stray.gds", extra=[("met1", "A", 6.0, 2.0)])
    with pytest.raises(lef.LefError, match=r"label A at \(6\.000, 2\.000\) lies on no met1 shape"):
        lef.macro(path, CELL, PINS)


def test_bad_direction():
    with pytest.raises(lef.LefError, match="direction 'in'"):
        lef.parse_pins("A:in")
