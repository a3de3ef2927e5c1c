import math
import re
from dataclasses import dataclass
from pathlib import Path

from .errors import GodwitError, read_toml
from .kits import PROCESSES


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


def read_corners(path, data=None, processes=None, levels=None):
    """The [[corner]] tables of a limits file; a corner without res or cap is typical in it."""
    data = read_toml(path) if data is None else data
    tables = data.get("corner")
    if not isinstance(tables, list) or not tables:
        raise GodwitError(f"{path}: missing key corner")
    found = []
    for index, table in enumerate(tables):
        if not isinstance(table, dict):
            raise GodwitError(f"{path}: corner[{index}] is not a table")
        for key in ("name", "process", "vdd", "temp"):
            if key not in table:
                raise GodwitError(f"{path}: missing key corner[{index}].{key}")
        name = table["name"]
        if not isinstance(name, str) or not name:
            raise GodwitError(f"{path}: corner[{index}].name must be a word, not {name!r}")
        if processes is not None and table["process"] not in processes:
            raise GodwitError(f"{path}: corner {name}: process {table['process']!r} is not one of "
                              f"{', '.join(processes)}")
        for key in ("vdd", "temp"):
            value = table[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise GodwitError(f"{path}: corner {name}: {key} must be a number, not {value!r}")
        for key in ("res", "cap"):
            level = table.get(key, "typical")
            if not isinstance(level, str) or (levels is not None and level not in levels):
                allowed = ", ".join(levels) if levels else "a named level"
                raise GodwitError(f"{path}: corner {name}: {key} {level!r} is not one of {allowed}")
        found.append(Corner(name, str(table["process"]), float(table["vdd"]), float(table["temp"]),
                            table.get("res", "typical"), table.get("cap", "typical")))
    names = [corner.name for corner in found]
    if len(set(names)) != len(names):
        raise GodwitError(f"{path}: corner names repeat: {', '.join(names)}")
    return found


ENDS = {"low": min, "high": max}


def _setting(path, where, key, value, corners, limits_path):
    """A crossing's supply or temperature: low or high for an end of the range that the locked
    corners span, or a number inside it."""
    values = [getattr(corner, key) for corner in corners]
    low, high = min(values), max(values)
    unit = "V" if key == "vdd" else "C"
    if isinstance(value, str) and value in ENDS:
        return float(ENDS[value](values))
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise GodwitError(f"{path}: {where}.{key} must be low, high or a number, not {value!r}")
    if not low <= value <= high:
        raise GodwitError(f"{path}: {where}.{key} {value:g} {unit} lies outside the range of the locked corners "
                          f"of {limits_path}, {low:g} to {high:g} {unit}")
    return float(value)


def read_crossings(path, entries, limits_path, corners, processes):
    """The corner crossings of a specs file's [[crossing]] list, each setting read from the range that
    the locked corners of the limits file span: the supply and temperature at an end of it (or inside
    it), the process among the kit's process corners, and res and cap among the levels that the
    locked corners name."""
    if entries is None:
        return ()
    if not isinstance(entries, list) or not entries:
        raise GodwitError(f"{path}: crossing must be a list of tables")
    levels = {"typical"} | {corner.res for corner in corners} | {corner.cap for corner in corners}
    found, names = [], {corner.name for corner in corners}
    for index, entry in enumerate(entries):
        where = f"crossing[{index}]"
        if not isinstance(entry, dict):
            raise GodwitError(f"{path}: {where} is not a table")
        for key in ("name", "process", "vdd", "temp", "res", "cap"):
            if key not in entry:
                raise GodwitError(f"{path}: missing key {where}.{key}")
        for key in entry:
            if key not in ("name", "process", "vdd", "temp", "res", "cap"):
                raise GodwitError(f"{path}: unknown key {where}.{key}")
        name = entry["name"]
        if not isinstance(name, str) or not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            raise GodwitError(f"{path}: {where}.name must be a lower-case word, not {name!r}")
        if name in names:
            raise GodwitError(f"{path}: {where}.name {name!r} repeats a corner or crossing")
        if name in processes:
            raise GodwitError(f"{path}: {where}.name {name!r} is the name of a process corner's tables at 27 C")
        names.add(name)
        where = f"crossing {name}"
        if entry["process"] not in processes:
            raise GodwitError(f"{path}: {where}.process {entry['process']!r} is not one of the kit's process "
                              f"corners {', '.join(processes)}")
        for key in ("res", "cap"):
            if entry[key] not in levels:
                raise GodwitError(f"{path}: {where}.{key} {entry[key]!r} is not one of the levels that "
                                  f"{limits_path} names, {', '.join(sorted(levels))}")
        crossing = Corner(name, entry["process"], _setting(path, where, "vdd", entry["vdd"], corners, limits_path),
                          _setting(path, where, "temp", entry["temp"], corners, limits_path), entry["res"], entry["cap"])
        for corner in corners:
            if (corner.process, corner.vdd, corner.temp, corner.res, corner.cap) == \
                    (crossing.process, crossing.vdd, crossing.temp, crossing.res, crossing.cap):
                raise GodwitError(f"{path}: {where} is the locked corner {corner.name}, not a crossing")
        found.append(crossing)
    return tuple(found)


def table_conditions(corners, crossings):
    """Each corner and crossing named to the characterisation condition whose tables it reads.

    The tables depend on the process and the temperature alone, so a crossing reads the tables of
    the first locked corner or earlier crossing at its process and temperature, and its own
    otherwise."""
    found, seen = {}, {}
    for corner in corners:
        found[corner.name] = corner.name
        seen.setdefault((corner.process, corner.temp), corner.name)
    for crossing in crossings:
        found[crossing.name] = seen.setdefault((crossing.process, crossing.temp), crossing.name)
    return found


def read_kit_crossings(root, kit_name, corners, limits_path):
    """The crossings of specs/<kit>.toml alone, for the characterisation and the passives, which
    need no other key of it."""
    path = Path(root) / "specs" / f"{kit_name}.toml"
    return read_crossings(path, read_toml(path).get("crossing"), limits_path, corners, PROCESSES)


def crossings_config_text(spec, kit_name):
    """signoff/ldo_<kit>_crossings.toml: the kit's configuration with each crossing as a corner of its own."""
    lines = [f"# written by godwit crossings --kit {kit_name} from {spec.path.parent.name}/{spec.path.name}",
             "# Each crossing of the specs file as a corner beside the locked ones, with the supply and",
             "# temperature read from the locked corners' range, for runs outside CI on a built layout:",
             f"# signoff run signoff/ldo_{kit_name}_crossings.toml --only spec, whose figures",
             f"# godwit measured --crossings copies into design/{kit_name}/crossings_measured.csv.",
             f'include = "signoff/ldo_{kit_name}.toml"', f'name = "ldo_{kit_name}_crossings"']
    for crossing in spec.crossings:
        lines += ["", "[[corner]]", f'name = "{crossing.name}"', f'process = "{crossing.process}"',
                  f"vdd = {crossing.vdd:g}", f"temp = {crossing.temp:g}", f'res = "{crossing.res}"',
                  f'cap = "{crossing.cap}"']
    return "\n".join(lines) + "\n"
