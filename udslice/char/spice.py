# ============================================================================
# spice.py: corners, kit models and single-threaded ngspice runs
# ============================================================================

import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..frame import ROOT

LIMITS = ROOT / "signoff" / "udslice.limits.toml"
FET_SECTIONS = re.compile(r"\.include\s+\S*continuous/(parameters_|models_global|models_fet)")
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class SpiceError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def label(self):
        """The kit's corner label, such as tt_025C_1v80."""
        temp = f"n{abs(self.temp):02.0f}" if self.temp < 0 else f"{self.temp:03.0f}"
        volts = f"{self.vdd:.2f}".replace(".", "v")
        return f"{self.process}_{temp}C_{volts}"


def corners(path=LIMITS):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"{path}: cannot read the corners ({error})") from None
    found = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise SpiceError(f"{path}: corner {entry.get('name', '?')} lacks name, process, vdd or temp ({error})") from None
        found[corner.name] = corner
    if not found:
        raise SpiceError(f"{path}: no [[corner]]")
    return found


# ----------------------------------------------------------------------------
# Models
# ----------------------------------------------------------------------------

def combined_library():
    if "PDK_ROOT" not in os.environ:
        raise SpiceError("PDK_ROOT is not set, so the kit's models cannot be found")
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise SpiceError(f"the kit's combined library is missing at {library}")
    return library


def models(process, library=None):
    """The FET sections of one corner of the combined library: 0.3 s to load where the whole takes 10 s."""
    library = Path(library) if library else combined_library()
    try:
        text = library.read_text()
    except OSError as error:
        raise SpiceError(f"{library}: cannot read ({error.strerror})") from None
    section = re.search(rf"(?ms)^\.lib {re.escape(process)}\s*$(.*?)^\.endl", text)
    if section is None:
        raise SpiceError(f"{library}: no section .lib {process}")

    lines = []
    for line in section[1].split("\n"):
        if line.startswith(".param"):
            lines.append(line)
        elif FET_SECTIONS.match(line):
            name = library.parent / line.split()[1].strip("\"'")
            if not name.is_file():
                raise SpiceError(f"{library}: section {process} includes {name}, which is missing")
            lines.append(f'.include "{name}"')
    if not any(line.startswith(".include") for line in lines):
        raise SpiceError(f"{library}: section {process} includes no FET model file")
    return lines


def special_models(process, netlist, library=None):
    """The legacy corner files of the special devices that a netlist names (the kit's hd flip-flops use
    special_nfet_01v8), because the FET sections leave them out."""
    library = Path(library) if library else combined_library()
    try:
        used = set(re.findall(r"\bsky130_fd_pr__special_\w+", Path(netlist).read_text()))
    except OSError as error:
        raise SpiceError(f"{netlist}: cannot read the netlist ({error.strerror})") from None
    if not used:
        return []
    corner = library.parent / "corners" / f"{process}.spice"
    try:
        text = corner.read_text()
    except OSError as error:
        raise SpiceError(f"{corner}: cannot read the special devices' corner ({error.strerror})") from None
    lines = []
    for device in sorted(used):
        found = [line.split()[1].strip("\"'") for line in text.split("\n")
                 if line.startswith(".include") and f"/{device}__" in line]
        if not found:
            raise SpiceError(f"{corner}: no model of {device}, which {netlist} uses")
        lines += [f'.include "{(corner.parent / name).resolve()}"' for name in found]
    return lines


def whole_models(process):
    """The whole combined library at one corner, for comparison with the FET sections."""
    return [f'.lib "{combined_library()}" {process}']


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def ports(netlist, cell):
    """The port order of cell's .subckt line in an extracted netlist."""
    netlist = Path(netlist)
    try:
        text = netlist.read_text()
    except OSError as error:
        raise SpiceError(f"{netlist}: cannot read the netlist ({error.strerror})") from None
    match = re.search(rf"(?im)^\.subckt[ \t]+{re.escape(cell)}((?:[ \t]+[^\s=]+)*)[ \t]*$", text)
    if match is None:
        raise SpiceError(f"{netlist}: no .subckt {cell}")
    if not re.search(r"(?im)^\.ends\b", text[match.end():]):
        raise SpiceError(f"{netlist}: .subckt {cell} has no .ends")
    if not re.search(r"(?m)^[XxMm]\S*\s", text[match.end():]):
        raise SpiceError(f"{netlist}: .subckt {cell} holds no transistor")
    return match[1].split()


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(deck, folder, name="deck.sp", limit=3600):
    """Run one deck in batch mode on one thread in its own folder. Returns the output text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / name).write_text(deck)
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                              timeout=limit, env=environment)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran past {limit} s in {folder}") from None
    output = done.stdout + done.stderr
    (folder / f"{Path(name).stem}.out").write_text(output)
    fatal = [line for line in output.split("\n")
             if re.match(r"\s*(fatal|error on line|could not find|unknown subckt|unable to find)", line, re.I)
             or "aborted" in line or re.search(r"(?i)no such file", line)]
    if done.returncode or fatal:
        reason = fatal[0].strip() if fatal else f"exit code {done.returncode}"
        raise SpiceError(f"ngspice failed in {folder}: {reason}")
    return output
