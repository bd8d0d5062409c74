# ============================================================================
# test_implant.py: nsd.5a and psd.5a enclosure check
# ============================================================================

import gdstk
import pytest

from udslice import draw, implant
from udslice.frame import frame

RULE = 0.125


def build(path, rects, cells=1):
    layers = frame()["layers"]
    library = gdstk.Library()
    for index in range(cells):
        cell = library.new_cell(f"implant_probe{index}")
        for key, x0, y0, x1, y1 in rects:
            layer, datatype = layers.layer(key)
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library.write_gds(str(path))
    return path


def ptap(bottom_enclosure):
    return [("psdm", 0.0, 0.0, 1.0, 1.0), ("tap", 0.3, bottom_enclosure, 0.7, 0.7)]


def ndiff(left_enclosure):
    return [("nsdm", 0.0, 0.0, 1.0, 1.0), ("diff", left_enclosure, 0.3, 0.7, 0.7)]


# at the rule and just past it

def test_rule_values_are_the_kits():
    rules = frame()["rules"]
    assert rules.number("psd.5a") == RULE
    assert rules.number("nsd.5a") == RULE


@pytest.mark.parametrize("shapes", [ptap(RULE), ndiff(RULE)])
def test_enclosure_at_rule_passes(tmp_path, shapes):
    name, found = implant.violations(build(tmp_path / "probe.gds", shapes))
    assert name == "implant_probe0"
    assert found == []


@pytest.mark.parametrize("shapes, rule, x, y", [
    (ptap(RULE - 0.005), "psd.5a", 0.5, 0.06),
    (ndiff(RULE - 0.005), "nsd.5a", 0.06, 0.5),
])
def test_enclosure_past_rule_fails_at_the_edge(tmp_path, shapes, rule, x, y):
    _, found = implant.violations(build(tmp_path / "probe.gds", shapes))
    assert [(entry[0], round(entry[1], 3), round(entry[2], 3)) for entry in found] == [(rule, x, y)]
    assert "by less than 0.125 um" in found[0][3]


def test_diffusion_past_implant_edge_fails(tmp_path):
    shapes = [("psdm", 0.0, 0.0, 1.0, 1.0), ("diff", -0.2, 0.3, 0.7, 0.7)]
    _, found = implant.violations(build(tmp_path / "probe.gds", shapes))
    assert any(entry[0] == "psd.5a" and "reaches past the psdm edge" in entry[3] for entry in found)


def test_each_implant_judged_by_its_own_rule(tmp_path):
    shapes = ptap(RULE - 0.005) + [("nsdm", 2.0, 0.0, 3.0, 1.0), ("diff", 2.3, 0.3, 2.7, 0.7)]
    _, found = implant.violations(build(tmp_path / "probe.gds", shapes))
    assert [entry[0] for entry in found] == ["psd.5a"]


# drawn tap

def test_drawn_tap_passes(tmp_path):
    path = tmp_path / "udslice_tap.gds"
    draw.write(draw.draw("udslice_tap", {}), path, backend="gdstk")
    assert implant.violations(path) == ("udslice_tap", [])


# command line

def test_main_fails_on_any_violation(tmp_path, capsys):
    good = build(tmp_path / "good.gds", ptap(RULE))
    bad = build(tmp_path / "bad.gds", ptap(RULE - 0.005))
    assert implant.main([str(good)]) == 0
    assert implant.main([str(good), str(bad)]) == 1
    assert "FAIL implant_probe0 psd.5a: 1 of" in capsys.readouterr().out


# missing and garbled input

def test_missing_file_fails(tmp_path, capsys):
    assert implant.main([str(tmp_path / "none.gds")]) == 1
    assert "cannot read the GDS" in capsys.readouterr().out


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02not a stream")
    with pytest.raises(implant.ImplantError, match="cannot read the GDS"):
        implant.violations(path)


def test_layout_without_diffusion_fails(tmp_path):
    path = build(tmp_path / "empty.gds", [("psdm", 0.0, 0.0, 1.0, 1.0)])
    with pytest.raises(implant.ImplantError, match="no diffusion or tap"):
        implant.violations(path)


def test_two_top_cells_fail(tmp_path):
    path = build(tmp_path / "two.gds", ptap(RULE), cells=2)
    with pytest.raises(implant.ImplantError, match="2 top cells"):
        implant.violations(path)
