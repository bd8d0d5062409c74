#!/usr/bin/env python3
# ============================================================================
# hist_csa_dcvs_sum.py: sum slice delay after an edge against Liberty
# ============================================================================

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from udslice import liberty  # noqa: E402
from udslice.char import spice  # noqa: E402

CELL    = "udslice_csa_dcvs_sum_x1"
OUTPUT  = "S"
PIN     = "C"
SENSE   = "positive_unate"
TABLE   = "cell_fall"
SLEW_NS = 0.04
LOAD_PF = 0.0025
SETTLED = 10.0          # %, how far S may sit from VDD when C falls


class HistoryError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Bench output
# ----------------------------------------------------------------------------

def figure(text, name):
    """The one value that the log prints as `name = number`."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise HistoryError(f"the bench printed {name} {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise HistoryError(f"the bench printed {name} = {found[0]}, which is not a number") from None


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

def table_ps(path):
    """The Liberty's S from C positive cell_fall at the bench's slew and load, in ps."""
    try:
        library = liberty.read(path)
        pin = library.cell(CELL).pin(OUTPUT)
        groups = [timing for timing in pin.timing if timing.related_pin == PIN and timing.sense == SENSE]
        if len(groups) != 1:
            raise HistoryError(f"{path}: {CELL} has {len(groups)} {SENSE} timing groups of {OUTPUT} from {PIN}, "
                               "not one")
        table = groups[0].table(TABLE)
        value = liberty.lookup(table, SLEW_NS / library.time_unit_ns(), LOAD_PF / library.load_unit_pf())
        return value * library.time_unit_ns() * 1e3
    except liberty.LibertyError as error:
        raise HistoryError(str(error)) from None


def figures(log, library):
    """table_ps and error_pct of one run: the bench's delay against the Liberty's."""
    level = figure(log, "s_before_pct")
    if level < 100.0 - SETTLED:
        raise HistoryError(f"S sat at {level:.1f} % of VDD when C fell, so the C rise before it did not finish")
    delay = figure(log, "delay_ps")
    table = table_ps(library)
    return {"table_ps": table, "error_pct": 100.0 * (delay - table) / table}


def liberty_of(corner):
    every = spice.corners()
    if corner not in every:
        raise HistoryError(f"no corner {corner!r} in {spice.LIMITS.name}")
    return ROOT / "lib" / f"udslice_{every[corner].label}.lib"


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    try:
        folder, corner = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_CORNER")
        if not folder or not corner:
            raise HistoryError("SIGNOFF_DIR and SIGNOFF_CORNER must be set, as signoff sets them for a post script")
        log = Path(folder) / "run.log"
        try:
            text = log.read_text()
        except OSError as error:
            raise HistoryError(f"{log}: cannot read the bench's log ({error.strerror})") from None
        found = figures(text, liberty_of(corner))
    except (HistoryError, spice.SpiceError) as error:
        print(f"hist_csa_dcvs_sum: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
