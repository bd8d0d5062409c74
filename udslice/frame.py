# ============================================================================
# frame.py: the rule table, read once
# ============================================================================

import functools
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "rules" / "frame.toml"


class FrameError(ValueError):
    pass


class Table:
    """Read-only view of one table of frame.toml that names the file and key in every error."""

    def __init__(self, data, path, prefix=""):
        self._data, self._path, self._prefix = data, path, prefix

    def __getitem__(self, key):
        name = f"{self._prefix}{key}"
        if key not in self._data:
            raise FrameError(f"{self._path}: missing key {name}")
        value = self._data[key]
        if isinstance(value, dict):
            return Table(value, self._path, f"{name}.")
        return value

    def __contains__(self, key):
        return key in self._data

    def keys(self):
        return self._data.keys()

    def number(self, key):
        value = self[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise FrameError(f"{self._path}: {self._prefix}{key} is {value!r}, not a number")
        return float(value)

    def numbers(self, key):
        value = self[key]
        if not isinstance(value, list) or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in value):
            raise FrameError(f"{self._path}: {self._prefix}{key} is {value!r}, not a list of numbers")
        return [float(v) for v in value]

    def layer(self, key):
        value = self[key]
        if not (isinstance(value, list) and len(value) == 2 and all(isinstance(v, int) for v in value)):
            raise FrameError(f"{self._path}: {self._prefix}{key} is {value!r}, not [layer, datatype]")
        return tuple(value)


def read(path=DEFAULT):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FrameError(f"{path}: cannot read the rule table ({error.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise FrameError(f"{path}: not valid TOML ({error})") from None
    return Table(data, path)


@functools.cache
def frame():
    return read(DEFAULT)
