# ============================================================================
# booth.py: radix-4 Booth partial-product matrix and Table I
# ============================================================================

import sys
from collections import namedtuple
from numbers import Integral

import numpy as np

WIDTHS = (4, 30)
SCHEMES = ("full", "reduced")
KINDS = ("pp", "s", "e", "one", "sign")

PAPER_WIDTH = 16
PAPER_BITS = {"full": 208, "reduced": 160}
PAPER_REDUCTION = 23
SEED = 1
SAMPLE = 20000


class BoothError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Table I
# ----------------------------------------------------------------------------
# The paper calls a partial product positive or negative by its selection,
# not by its value, so +M of a negative multiplicand has S = 0 and E = 0.

Row = namedtuple("Row", "triplet select multiple neg extension")

# M2 M1 M0        SELn  multiple  S  E at Y15 = 0, 1
TABLE = (
    Row((0, 0, 0), 0,   "+0",     0, (1, 1)),
    Row((0, 0, 1), 1,   "+M",     0, (1, 0)),
    Row((0, 1, 0), 1,   "+M",     0, (1, 0)),
    Row((0, 1, 1), 2,   "+2M",    0, (1, 0)),
    Row((1, 0, 0), 3,   "-2M",    1, (0, 1)),
    Row((1, 0, 1), 4,   "-M",     1, (0, 1)),
    Row((1, 1, 0), 4,   "-M",     1, (0, 1)),
    Row((1, 1, 1), 5,   "-0",     1, (0, 0)),
)


def bit(value, name):
    if not isinstance(value, Integral) or value not in (0, 1):
        raise BoothError(f"{name} must be 0 or 1, not {value!r}")
    return int(value)


def row(m2, m1, m0):
    return TABLE[4 * bit(m2, "M2") + 2 * bit(m1, "M1") + bit(m0, "M0")]


def select(m2, m1, m0):
    return row(m2, m1, m0).select


def neg(m2, m1, m0):
    return row(m2, m1, m0).neg


def extension(m2, m1, m0, y15):
    return row(m2, m1, m0).extension[bit(y15, "Y15")]


def pp_bit(select_number, y, yp):
    if not isinstance(select_number, Integral) or not 0 <= select_number <= 5:
        raise BoothError(f"select number must be 0 to 5 (SEL0 to SEL5), not {select_number!r}")
    y, yp = bit(y, "Y"), bit(yp, "YP")
    return (0, y, yp, 1 - yp, 1 - y, 1)[select_number]


# lookups for whole operand arrays, filled from the functions above
SELECTS = np.array([select(*entry.triplet) for entry in TABLE])
NEGS = np.array([neg(*entry.triplet) for entry in TABLE])
EXTENSIONS = np.array([[extension(*entry.triplet, y15) for y15 in (0, 1)] for entry in TABLE])
MUX = np.array([[[pp_bit(number, y, yp) for yp in (0, 1)] for y in (0, 1)] for number in range(6)])


# ----------------------------------------------------------------------------
# Operands
# ----------------------------------------------------------------------------

def width(n):
    low, high = WIDTHS
    if isinstance(n, bool) or not isinstance(n, Integral) or not low <= n <= high or n % 2:
        raise BoothError(f"width n must be an even integer from {low} to {high}, not {n!r}")
    return int(n)


def operand(value, name, n):
    low, high = -(1 << (n - 1)), (1 << (n - 1)) - 1
    if isinstance(value, Integral) and not isinstance(value, bool):
        if not low <= value <= high:
            raise BoothError(f"operand {name} = {value} is outside the {n}-bit range {low} to {high}")
        return np.int64(value)
    array = np.asarray(value)
    if array.dtype.kind not in "iu":
        raise BoothError(f"operand {name} must be an integer or an integer array, not {value!r}")
    outside = (array < low) | (array > high)
    if outside.any():
        raise BoothError(f"operand {name} holds {array[outside].flat[0]}, outside the {n}-bit range {low} to {high}")
    return array.astype(np.int64)


# ----------------------------------------------------------------------------
# Booth rows
# ----------------------------------------------------------------------------

def rows(a, b, n):
    """Each row's n+1 mux outputs with its S and E, and whether the operands
    were scalars. Rows of negative multiples come out of the mux inverted."""
    n = width(n)
    a, b = operand(a, "a", n), operand(b, "b", n)
    scalar = a.ndim == 0 and b.ndim == 0
    a, b = np.broadcast_arrays(a, b)
    zero = np.zeros_like(b)

    # bit k of an operand at index k + 1, with bit -1 at index 0
    multiplier = [zero] + [(a >> k) & 1 for k in range(n)]
    multiplicand = [zero] + [(b >> k) & 1 for k in range(n)]
    multiplicand.append(multiplicand[n])
    sign = multiplicand[n]

    found = []
    for i in range(n // 2):
        code = 4 * multiplier[2 * i + 2] + 2 * multiplier[2 * i + 1] + multiplier[2 * i]
        number = SELECTS[code]
        bits = [MUX[number, multiplicand[k + 1], multiplicand[k]] for k in range(n + 1)]
        found.append((bits, NEGS[code], EXTENSIONS[code, sign]))
    return found, scalar, np.ones_like(b)


def finish(matrix, scalar):
    if scalar:
        return [(column, kind, int(value)) for column, kind, value in matrix]
    return matrix


# ----------------------------------------------------------------------------
# Matrix builders
# ----------------------------------------------------------------------------

def full_matrix(a, b, n):
    found, scalar, _ = rows(a, b, n)
    matrix = []
    for i, (bits, s, _) in enumerate(found):
        matrix += [(2 * i + k, "pp", value) for k, value in enumerate(bits)]
        matrix.append((2 * i, "s", s))
        matrix += [(column, "sign", bits[n]) for column in range(2 * i + n + 1, 2 * n)]
    return finish(matrix, scalar)


# Reduced sign extension
# Row i is worth 4^i (r - s 2^(n+1) + S), with r its n+1 bits read unsigned
# and s its top bit. Table I's E is the complement of s, so the sign term
# -s 2^(n+1) becomes E 2^(n+1) - 2^(n+1). Each row keeps E at column n+1+2i
# and leaves a constant -2^(n+1+2i). Mod 2^2n the constants of all rows sum
# to 2^(n+1) + 2^(n+2) plus a 1 at column n+2+2i for i = 1 .. n/2-2. Row 0's
# part, E0 2^(n+1) + 2^(n+1) + 2^(n+2) = (E0 + 3) 2^(n+1), is the three bits
# E0 !E0 !E0 at columns n+3, n+2 and n+1.

def reduced_matrix(a, b, n):
    found, scalar, one = rows(a, b, n)
    last = n // 2 - 1
    matrix = []
    for i, (bits, s, e) in enumerate(found):
        matrix += [(2 * i + k, "pp", value) for k, value in enumerate(bits)]
        matrix.append((2 * i, "s", s))
        if i == 0:
            matrix += [(n + 1, "e", 1 - e), (n + 2, "e", 1 - e), (n + 3, "e", e)]
        elif i < last:
            matrix += [(n + 1 + 2 * i, "e", e), (n + 2 + 2 * i, "one", one)]
        else:
            matrix.append((2 * n - 1, "e", e))
    return finish(matrix, scalar)


BUILDERS = {"full": full_matrix, "reduced": reduced_matrix}


def builder(scheme):
    if scheme not in BUILDERS:
        raise BoothError(f"scheme must be one of {', '.join(SCHEMES)}, not {scheme!r}")
    return BUILDERS[scheme]


# ----------------------------------------------------------------------------
# Counts and products
# ----------------------------------------------------------------------------

def count(n, scheme):
    return len(builder(scheme)(0, 0, n))


def reduction(n):
    return 1 - count(n, "reduced") / count(n, "full")


def signed_sum(matrix, n):
    n = width(n)
    mask = (1 << 2 * n) - 1
    total = np.int64(0)
    for column, kind, value in matrix:
        if kind not in KINDS:
            raise BoothError(f"bit at column {column} has kind {kind!r}, which is none of {', '.join(KINDS)}")
        if not 0 <= column < 2 * n:
            raise BoothError(f"{kind} bit at column {column} is outside the {2 * n} columns of the product")
        total = (total + (np.asarray(value, dtype=np.int64) << column)) & mask
    total = total - (((total >> (2 * n - 1)) & 1) << 2 * n)
    return int(total) if np.ndim(total) == 0 else total


def product(a, b, n, scheme):
    return signed_sum(builder(scheme)(a, b, n), n)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def extremes(n):
    top = 1 << (n - 1)
    values = np.array([-top, -1, 0, 1, top - 1])
    a, b = np.meshgrid(values, values)
    return a.ravel(), b.ravel()


def every_pair(n):
    values = np.arange(-(1 << (n - 1)), 1 << (n - 1))
    a, b = np.meshgrid(values, values)
    return a.ravel(), b.ravel()


def sample(n, pairs=SAMPLE, seed=SEED):
    generator = np.random.default_rng(seed)
    top = 1 << (n - 1)
    return generator.integers(-top, top, pairs), generator.integers(-top, top, pairs)


def wrong(a, b, n, scheme):
    return int(np.count_nonzero(product(a, b, n, scheme) != a * b))


def main():
    failures = []

    # bit counts
    print(f"partial-product bits, {PAPER_WIDTH} x {PAPER_WIDTH}   model  paper")
    for scheme in SCHEMES:
        model = count(PAPER_WIDTH, scheme)
        print(f"  {scheme + ' sign extension':<28}{model:>7}{PAPER_BITS[scheme]:>7}")
        if model != PAPER_BITS[scheme]:
            failures.append(f"{scheme} count {model}, the paper has {PAPER_BITS[scheme]}")
    print(f"  {'reduction (%)':<28}{100 * reduction(PAPER_WIDTH):>7.1f}{PAPER_REDUCTION:>7}")

    # products
    sets = [
        ("8 x 8, every pair", 8, every_pair(8)),
        (f"{PAPER_WIDTH} x {PAPER_WIDTH}, extremes", PAPER_WIDTH, extremes(PAPER_WIDTH)),
        (f"{PAPER_WIDTH} x {PAPER_WIDTH}, random, numpy seed {SEED}", PAPER_WIDTH, sample(PAPER_WIDTH)),
    ]
    print()
    print(f"{'products':<34}{'scheme':<9}{'tried':>7}{'wrong':>7}")
    for label, n, (a, b) in sets:
        for scheme in SCHEMES:
            errors = wrong(a, b, n, scheme)
            print(f"  {label:<32}{scheme:<9}{a.size:>7}{errors:>7}")
            if errors:
                failures.append(f"{label}, {scheme}: {errors} of {a.size} products wrong")

    print()
    for failure in failures:
        print(f"udslice.booth: FAIL {failure}", file=sys.stderr)
    print("udslice.booth: " + ("FAIL" if failures else "pass"))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
