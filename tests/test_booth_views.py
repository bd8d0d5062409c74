# ============================================================================
# test_booth_views.py: Booth cell functions against the Table I model
# ============================================================================

import itertools
import tomllib
from pathlib import Path

from udslice import booth
from udslice.char import characterise
from udslice.function import Function

ROOT = Path(__file__).resolve().parent.parent
SETTINGS = characterise.settings()
SELECTS = [f"SEL{k}" for k in range(6)]


def test_encoder_functions_are_table_one():
    entry = SETTINGS["cell"]["udslice_booth_enc_x1"]
    functions = {output: Function(text, entry["inputs"]) for output, text in entry["outputs"].items()}
    for m2, m1, m0, y15 in itertools.product((0, 1), repeat=4):
        levels = {"M2": m2, "M1": m1, "M0": m0, "Y15": y15}
        chosen = booth.select(m2, m1, m0)
        for k in range(6):
            assert functions[f"SEL{k}"](levels) == int(k == chosen), (levels, k)
        assert functions["NEG"](levels) == booth.neg(m2, m1, m0)
        assert functions["E"](levels) == booth.extension(m2, m1, m0, y15), levels


def test_mux_function_is_table_one_in_every_legal_state():
    entry = SETTINGS["cell"]["udslice_booth_mux6_x1"]
    function = Function(entry["outputs"]["PP"], entry["inputs"])
    assert entry["onehot"] == SELECTS
    for chosen, y, yp in itertools.product(range(6), (0, 1), (0, 1)):
        levels = {**{select: int(k == chosen) for k, select in enumerate(SELECTS)}, "Y": y, "YP": yp}
        assert function(levels) == booth.pp_bit(chosen, y, yp)


def test_signoff_legal_of_the_mux_is_the_characterisers():
    """signoff's legal string and library.toml's one-hot group and complements allow the same states."""
    config = tomllib.loads((ROOT / "signoff" / "udslice.toml").read_text())
    cell = next(cell for cell in config["cell"] if cell["name"] == "udslice_booth_mux6_x1")
    pins = SELECTS + ["Y", "Y_N", "YP", "YP_N"]
    legal = Function(cell["legal"].replace("\n", " "), pins)
    entry = SETTINGS["cell"]["udslice_booth_mux6_x1"]
    for levels in itertools.product((0, 1), repeat=len(pins)):
        state = dict(zip(pins, levels))
        ours = sum(state[pin] for pin in entry["onehot"]) == 1 and all(
            state[rail] != state[pin] for pin, rail in entry["complements"].items())
        assert bool(legal(state)) == ours, state
