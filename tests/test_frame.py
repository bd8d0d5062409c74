# ============================================================================
# test_frame.py: rule table reader and the committed table
# ============================================================================

from pathlib import Path

import pytest

from udslice import frame
from udslice.frame import FrameError

CASES = Path(__file__).parent / "cases" / "frame"


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_missing_table(tmp_path):
    with pytest.raises(FrameError, match=r"absent\.toml: cannot read the rule table"):
        frame.read(tmp_path / "absent.toml")


def test_missing_key():
    table = frame.read(CASES / "missing_key.toml")
    with pytest.raises(FrameError, match=r"missing_key\.toml: missing key frame\.height"):
        table["frame"]["height"]
    with pytest.raises(FrameError, match=r"missing_key\.toml: missing key rails$"):
        table["rails"]


def test_missing_nested_key():
    table = frame.read(CASES / "missing_key.toml")
    with pytest.raises(FrameError, match=r"missing_key\.toml: missing key frame\.site_width"):
        table["frame"].number("site_width")


def test_string_for_number():
    table = frame.read(CASES / "wrong_types.toml")
    with pytest.raises(FrameError, match=r"wrong_types\.toml: frame\.height is '2\.72um', not a number"):
        table["frame"].number("height")


def test_bool_for_number():
    table = frame.read(CASES / "wrong_types.toml")
    with pytest.raises(FrameError, match=r"wrong_types\.toml: frame\.bit_pitch is True, not a number"):
        table["frame"].number("bit_pitch")


def test_garbled_list():
    table = frame.read(CASES / "wrong_types.toml")
    with pytest.raises(FrameError, match=r"wrong_types\.toml: tracks\.met3_y is .*, not a list of numbers"):
        table["tracks"].numbers("met3_y")


def test_garbled_layer():
    table = frame.read(CASES / "wrong_types.toml")
    with pytest.raises(FrameError, match=r"wrong_types\.toml: layers\.met1 is .*, not \[layer, datatype\]"):
        table["layers"].layer("met1")


# TOML parse errors carry a line and column, never a key, so the line is
# what the message is checked for.
def test_garbled_toml():
    with pytest.raises(FrameError, match=r"garbled\.toml: not valid TOML .*line 3"):
        frame.read(CASES / "garbled.toml")


# ----------------------------------------------------------------------------
# Committed rule table
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def table():
    return frame.read()


def test_default_is_cached():
    assert frame.frame() is frame.frame()
    assert frame.frame()["frame"].number("height") == 2.72


def test_frame_pitches(table):
    pitch = table["tracks"].number("met1_pitch")
    assert table["frame"].number("height") == pytest.approx(8 * pitch)
    assert table["frame"].number("bit_pitch") == pytest.approx(23 * pitch)
    assert table["frame"].number("bit_pitch") == pytest.approx(17 * table["frame"].number("site_width"))
    assert table["frame"]["site"] == "unithd"


def test_grid(table):
    grid = table["frame"].number("grid")
    for section in ("frame", "rails", "wells", "bands", "keepout"):
        for key in table[section].keys():
            value = table[section][key]
            if isinstance(value, float) and key != "grid":
                assert round(value / grid) * grid == pytest.approx(value), f"{section}.{key} off grid"


def test_rails(table):
    assert table["rails"]["layer"] == "met1"
    assert table["rails"].number("vss_y") == 0.0
    assert table["rails"].number("vdd_y") == table["frame"].number("height")


def test_keepout_derivation(table):
    keepout, rules = table["keepout"], table["rules"]
    assert keepout.number("met2") == pytest.approx(keepout.number("grid_met2_landing") + rules.number("m2.2"))
    assert keepout.number("met3") == pytest.approx(keepout.number("grid_met3_landing") + rules.number("m3.2"))


def test_in_slice_met3_clears_keepout(table):
    height = table["frame"].number("height")
    half = table["rules"].number("m3.1") / 2
    keepout = table["keepout"].number("met3")
    tracks = table["tracks"].numbers("met3_y")
    in_slice = table["tracks"].numbers("met3_in_slice_y")

    assert in_slice == [1.02, 1.70]
    assert set(in_slice) <= set(tracks)
    assert table["tracks"].number("met3_bias_y") in tracks
    for y in in_slice:
        assert y - half >= keepout and height - (y + half) >= keepout

    # the outer tracks are the ones a strap would short
    for y in set(tracks) - set(in_slice):
        assert y - half < keepout or height - (y + half) < keepout


def test_met3_tracks_survive_flip(table):
    height = table["frame"].number("height")
    for key in ("met3_y", "met3_in_slice_y"):
        tracks = table["tracks"].numbers(key)
        assert sorted(round(height - y, 3) for y in tracks) == sorted(tracks)


def test_booth_select_tracks(table):
    selects = table["tracks"]["booth_select"]
    met1 = table["tracks"].numbers("met1_y")
    met3 = table["tracks"].numbers("met3_in_slice_y")

    assert sorted(selects.keys()) == [f"SEL{index}" for index in range(6)]
    used = set()
    for name in selects.keys():
        track = selects[name]
        layer, y = track["layer"], track.number("y")
        assert (layer, y) not in used, f"{name} shares a track"
        used.add((layer, y))
        assert layer in ("met1", "met3")
        assert y in (met1 if layer == "met1" else met3), f"{name} is off the {layer} tracks"


def test_tap_rule(table):
    taps = table["taps"]
    pitch = table["frame"].number("bit_pitch")
    farthest = taps.number("column_every") * pitch / 2
    assert taps.number("max_distance") == 15.0
    assert farthest == pytest.approx(7.82)
    assert farthest <= taps.number("max_distance")


def test_devices(table):
    devices = table["devices"]
    assert devices["nmos"] == "sky130_fd_pr__nfet_01v8"
    assert devices["pmos"] == "sky130_fd_pr__pfet_01v8"
    assert devices["pmos_hvt"] == "sky130_fd_pr__pfet_01v8_hvt"
    assert devices.number("length") == 0.15
    assert devices.number("min_width") == 0.42


def test_hvtp_extent(table):
    wells = table["wells"]
    assert wells.number("hvtp_y0") == 1.25
    assert wells.number("hvtp_y1") == table["frame"].number("height")
