# ============================================================================
# test_booth.py: Booth partial-product model against Table I
# ============================================================================

import numpy as np
import pytest

from udslice import booth
from udslice.booth import BoothError

# Table I of the paper, with S and E from its notes
# M2 M1 M0      selection  SELn  S  E at Y15 = 0  E at Y15 = 1
PAPER_TABLE = (
    ((0, 0, 0), "+0",      0,    0, 1,            1),
    ((0, 0, 1), "+M",      1,    0, 1,            0),
    ((0, 1, 0), "+M",      1,    0, 1,            0),
    ((0, 1, 1), "+2M",     2,    0, 1,            0),
    ((1, 0, 0), "-2M",     3,    1, 0,            1),
    ((1, 0, 1), "-M",      4,    1, 0,            1),
    ((1, 1, 0), "-M",      4,    1, 0,            1),
    ((1, 1, 1), "-0",      5,    1, 0,            0),
)

# mux output for (Y, YP) = 00, 01, 10, 11
PAPER_MUX = (
    (0, 0, 0, 0),
    (0, 0, 1, 1),
    (0, 1, 0, 1),
    (1, 0, 1, 0),
    (1, 1, 0, 0),
    (1, 1, 1, 1),
)


# ----------------------------------------------------------------------------
# Table I
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("entry", PAPER_TABLE, ids=lambda entry: "".join(map(str, entry[0])))
def test_table_row(entry):
    triplet, multiple, number, s, e_positive, e_negative = entry
    assert booth.select(*triplet) == number
    assert booth.neg(*triplet) == s
    assert booth.extension(*triplet, 0) == e_positive
    assert booth.extension(*triplet, 1) == e_negative
    assert booth.TABLE[4 * triplet[0] + 2 * triplet[1] + triplet[2]] == (triplet, number, multiple, s, (e_positive, e_negative))


def test_table_in_binary_order():
    assert [entry.triplet for entry in booth.TABLE] == [entry[0] for entry in PAPER_TABLE]


@pytest.mark.parametrize("y15", (0, 1))
def test_extension_of_zero(y15):
    assert booth.extension(0, 0, 0, y15) == 1
    assert booth.extension(1, 1, 1, y15) == 0


def test_mux():
    for number, outputs in enumerate(PAPER_MUX):
        assert [booth.pp_bit(number, y, yp) for y in (0, 1) for yp in (0, 1)] == list(outputs)


# ----------------------------------------------------------------------------
# Bit counts
# ----------------------------------------------------------------------------

def test_counts_16():
    assert booth.count(16, "full") == 208
    assert booth.count(16, "reduced") == 160
    assert round(100 * booth.reduction(16)) == 23


def test_counts_8():
    assert booth.count(8, "full") == 56
    assert booth.count(8, "reduced") == 48


def test_count_holds_for_any_operands():
    a, b = booth.sample(8, 50)
    for scheme in booth.SCHEMES:
        assert len(booth.BUILDERS[scheme](a, b, 8)) == booth.count(8, scheme)


def test_reduced_columns_16():
    columns = [(column, kind) for column, kind, _ in booth.reduced_matrix(0, 0, 16) if kind in ("e", "one")]
    assert columns == [(17, "e"), (18, "e"), (19, "e")] + [
        pair for i in range(1, 7) for pair in ((17 + 2 * i, "e"), (18 + 2 * i, "one"))] + [(31, "e")]


# ----------------------------------------------------------------------------
# Products
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("scheme", booth.SCHEMES)
def test_every_pair_8(scheme):
    a, b = booth.every_pair(8)
    assert booth.wrong(a, b, 8, scheme) == 0


@pytest.mark.parametrize("scheme", booth.SCHEMES)
def test_extremes_16(scheme):
    a, b = booth.extremes(16)
    assert a.size == 25
    assert booth.wrong(a, b, 16, scheme) == 0


@pytest.mark.parametrize("scheme", booth.SCHEMES)
def test_sample_16(scheme):
    a, b = booth.sample(16, 4000, seed=7)
    assert booth.wrong(a, b, 16, scheme) == 0


@pytest.mark.parametrize("scheme", booth.SCHEMES)
def test_scalar_operands(scheme):
    assert booth.product(-128, -128, 8, scheme) == 16384
    assert booth.product(-32768, 32767, 16, scheme) == -32768 * 32767
    assert all(isinstance(value, int) for _, _, value in booth.BUILDERS[scheme](5, -3, 8))


def test_reduced_without_constant_fails():
    a, b = booth.every_pair(8)
    matrix = [entry for entry in booth.reduced_matrix(a, b, 8) if entry[1] != "one"]
    assert np.count_nonzero(booth.signed_sum(matrix, 8) != a * b) > 0


def test_full_without_sign_fails():
    a, b = booth.every_pair(8)
    matrix = [entry for entry in booth.full_matrix(a, b, 8) if entry[1] != "sign"]
    assert np.count_nonzero(booth.signed_sum(matrix, 8) != a * b) > 0


def test_reduced_follows_table_extension(monkeypatch):
    monkeypatch.setattr(booth, "EXTENSIONS", 1 - booth.EXTENSIONS)
    a, b = booth.every_pair(8)
    assert booth.wrong(a, b, 8, "reduced") > 0
    assert booth.wrong(a, b, 8, "full") == 0


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_main_passes(capsys):
    assert booth.main() == 0
    out = capsys.readouterr().out
    assert "208" in out and "160" in out
    assert out.rstrip().endswith("udslice.booth: pass")


def test_main_fails_on_wrong_rule(monkeypatch, capsys):
    def no_constant(a, b, n):
        return [entry for entry in booth.reduced_matrix(a, b, n) if entry[1] != "one"]

    monkeypatch.setitem(booth.BUILDERS, "reduced", no_constant)
    assert booth.main() == 1
    assert "reduced count 154, the paper has 160" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Garbled inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("n", (7, 0, 2, 32, 16.0, "16"))
def test_bad_width(n):
    with pytest.raises(BoothError, match="width n must be an even integer"):
        booth.product(1, 1, n, "full")


@pytest.mark.parametrize("n", (4, 30))
def test_width_limits(n):
    a, b = booth.extremes(n)
    assert booth.wrong(a, b, n, "reduced") == 0


@pytest.mark.parametrize("a, b", ((128, 0), (0, -129), (np.array([0, 128]), 0), (0, np.array([-129]))))
def test_operand_out_of_range(a, b):
    with pytest.raises(BoothError, match="outside the 8-bit range -128 to 127"):
        booth.product(a, b, 8, "full")


@pytest.mark.parametrize("a", (1.5, "3", np.array([1.0])))
def test_operand_not_integer(a):
    with pytest.raises(BoothError, match="must be an integer"):
        booth.product(a, 1, 8, "full")


@pytest.mark.parametrize("number", (6, -1, None))
def test_bad_select(number):
    with pytest.raises(BoothError, match="select number must be 0 to 5"):
        booth.pp_bit(number, 0, 1)


def test_bad_bits():
    with pytest.raises(BoothError, match="M2 must be 0 or 1, not 2"):
        booth.select(2, 0, 0)
    with pytest.raises(BoothError, match="Y15 must be 0 or 1"):
        booth.extension(0, 0, 1, -1)
    with pytest.raises(BoothError, match="YP must be 0 or 1"):
        booth.pp_bit(1, 0, 2)


def test_bad_scheme():
    with pytest.raises(BoothError, match="scheme must be one of full, reduced"):
        booth.count(16, "half")


def test_bad_matrix():
    with pytest.raises(BoothError, match="column 16 is outside the 16 columns"):
        booth.signed_sum([(16, "pp", 1)], 8)
    with pytest.raises(BoothError, match="kind 'carry'"):
        booth.signed_sum([(3, "carry", 1)], 8)
