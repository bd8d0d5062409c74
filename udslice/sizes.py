# ============================================================================
# sizes.py: size groups into the sized schematic
# ============================================================================

import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"

PARAMETER = re.compile(r"\{([A-Za-z_][A-Za-z0-9_]*)\}")


class SizesError(ValueError):
    pass


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizesError(f"{path}: cannot read the sizes file ({error.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{path}: not valid TOML ({error})") from None

    groups = data.get("groups")
    if groups is None:
        raise SizesError(f"{path}: missing key groups")
    if not isinstance(groups, dict):
        raise SizesError(f"{path}: groups is {groups!r}, not a table of widths")

    widths = {}
    for name, value in groups.items():
        # TOML allows nan and inf, which would pass as floats
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizesError(f"{path}: groups.{name} is {value!r}, not a number")
        widths[name] = float(value)
    return widths


def width_text(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def fill(schematic, sizes, output):
    schematic, sizes, output = Path(schematic), Path(sizes), Path(output)
    widths = read(sizes)
    try:
        text = schematic.read_text()
    except OSError as error:
        raise SizesError(f"{schematic}: cannot read the schematic ({error.strerror})") from None

    # groups against parameters
    used = set(PARAMETER.findall(text))
    missing = sorted(used - widths.keys())
    if missing:
        raise SizesError(f"{schematic}: no width in {sizes} for parameter {', '.join(missing)}")
    unknown = sorted(widths.keys() - used)
    if unknown:
        names = ", ".join(f"groups.{name}" for name in unknown)
        raise SizesError(f"{sizes}: unknown device group {names}, never used in {schematic}")

    sized = PARAMETER.sub(lambda match: width_text(widths[match.group(1)]), text)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(sized)
    return output


def write(cell, output, cells=CELLS):
    folder = Path(cells) / cell
    return fill(folder / f"{cell}.cdl", folder / "sizes.toml", output)


def main(argv):
    if len(argv) != 2:
        print("usage: python -m udslice.sizes CELL OUTPUT", file=sys.stderr)
        return 2
    try:
        write(argv[0], argv[1])
    except SizesError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
