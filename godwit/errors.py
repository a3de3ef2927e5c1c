import tomllib
from pathlib import Path


class GodwitError(Exception):
    """A bad input or an infeasible specification. The message names the file and the key."""


def read_toml(path):
    """A TOML file as a dict, or a GodwitError naming the file."""
    path = Path(path)
    if not path.is_file():
        raise GodwitError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise GodwitError(f"{path}: not valid TOML ({error})") from None
