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


class Infeasible(GodwitError):
    """A design that misses checks, which its command reports with status 1 rather than the 2 of a refused input.

    The message comes first, then each miss on a line of its own, then the hint, which says what the
    command can do instead.
    """

    def __init__(self, message, misses=(), hint=""):
        super().__init__(message)
        self.misses = list(misses)
        self.hint = hint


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
