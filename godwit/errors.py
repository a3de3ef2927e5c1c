import math
import tomllib
from pathlib import Path


class GodwitError(Exception):
    """A bad input or an infeasible specification. The message names the file and the key."""


class TableError(GodwitError):
    """A characterisation table that can't be read.

    The sizing steps past lookups that fall outside the tables, so this error is kept apart from
    theirs and is never stepped past.
    """


def read_toml(path):
    """A TOML file as a dict, or a GodwitError naming the file."""
    path = Path(path)
    if not path.is_file():
        raise GodwitError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise GodwitError(f"{path}: not valid TOML ({error})") from None


def positive(path, key, value, whole=False):
    """A positive finite number of a file's key, or a GodwitError naming both."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise GodwitError(f"{path}: {key} must be a positive number, not {value!r}")
    if whole and value != int(value):
        raise GodwitError(f"{path}: {key} must be a whole number, not {value!r}")
    return int(value) if whole else float(value)
