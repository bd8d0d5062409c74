# ============================================================================
# draw.py: draw cells from their recipes, record the backend
# ============================================================================

import argparse
import csv
import importlib.util
import sys
from pathlib import Path

from . import array as array_module
from . import lef as lef_module
from . import sizes as sizes_module
from .frame import ROOT
from .layout import backend_gdstk
from .layout.shapes import LayoutError


def recipe(cell, cells=ROOT / "cells"):
    path = Path(cells) / cell / "layout.py"
    if not path.is_file():
        raise LayoutError(f"{cell}: no layout recipe at {path}")
    spec = importlib.util.spec_from_file_location(f"udslice_recipe_{cell}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def cell_sizes(cell, cells=ROOT / "cells"):
    path = Path(cells) / cell / "sizes.toml"
    return sizes_module.read(path) if path.is_file() else {}


def draw(cell, widths=None, cells=ROOT / "cells"):
    module = recipe(cell, cells)
    return module.draw(cell_sizes(cell, cells) if widths is None else widths)


def write(drawing, path, backend="auto"):
    """Write GDS, with PDKMaster where it draws every shape, else gdstk. Returns (backend, reason)."""
    if backend in ("auto", "pdkmaster"):
        try:
            from .layout import backend_pdkmaster
            backend_pdkmaster.write(drawing, path)
            return "pdkmaster", ""
        except ImportError as error:
            if backend == "pdkmaster":
                raise
            reason = f"PDKMaster is not importable ({error})"
        except backend_pdkmaster.PDKMasterFailure as error:
            if backend == "pdkmaster":
                raise
            reason = f"PDKMaster could not draw it: {error}"
    else:
        reason = "gdstk asked for"
    backend_gdstk.write(drawing, path)
    return "gdstk", reason


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m udslice.draw")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--report", default="build/report/layout_paths.csv")
    parser.add_argument("--backend", choices=("auto", "pdkmaster", "gdstk"), default="auto")
    parser.add_argument("--lef", help="also write each cell's LEF into this folder")
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    rows = []
    arrays = [cell for cell in args.cells if array_module.is_array(cell)]
    try:
        for cell in [cell for cell in args.cells if cell not in arrays]:
            module = recipe(cell)
            drawing = module.draw(cell_sizes(cell))
            backend, reason = write(drawing, out / f"{cell}.gds", args.backend)
            rows.append({"cell": cell, "backend": backend, "reason": reason})
            print(f"{cell}: {backend}" + (f" ({reason})" if reason else ""))
            if args.lef:
                lef_module.write(out / f"{cell}.gds", cell, Path(args.lef) / f"{cell}.lef",
                                 lef_module.parse_pins(module.PINS))

        # arrays of drawn cells, after their members
        for cell in arrays:
            gds, pins = array_module.compose(cell, out)
            rows.append({"cell": cell, "backend": "gdstk", "reason": "array of drawn cells"})
            print(f"{cell}: array of drawn cells")
            if args.lef:
                lef_module.write(gds, cell, Path(args.lef) / f"{cell}.lef", lef_module.parse_pins(pins), block=True)
    except (LayoutError, sizes_module.SizesError, lef_module.LefError) as error:
        print(f"udslice.draw: {error}", file=sys.stderr)
        return 1

    report = Path(args.report)
    report.parent.mkdir(parents=True, exist_ok=True)
    with report.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["cell", "backend", "reason"])
        writer.writeheader()
        writer.writerows(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
