import math
import re
from dataclasses import dataclass
from pathlib import Path

from .errors import GodwitError, positive, read_toml
from .kits import kit as find_kit

NUMBER, WHOLE, TEXT, PAIR, LIST, DEVICE, SIZE = "number", "whole", "text", "pair", "list", "device", "size"
SCHEMA = {
    "kit": TEXT, "limits": TEXT, "vdd": NUMBER, "vout": NUMBER, "load": PAIR, "cout": NUMBER,
    "k": WHOLE, "ib": NUMBER, "crossover": NUMBER,
    "margins": {"saturation": NUMBER, "phase": NUMBER, "psrr": NUMBER, "noise": NUMBER},
    "divider": {"fraction": NUMBER, "raise": NUMBER, "ratio_spread": NUMBER, "units_max": WHOLE, "widths": LIST},
    "compensation": {"cc_width": NUMBER, "cc_length": NUMBER, "damping_pole": NUMBER, "damping_rf": NUMBER},
    "pass": {"l": NUMBER, "finger": NUMBER, "fingers": WHOLE},
    "bias": {"tail_units": WHOLE, "ratio": WHOLE, "overdrive": NUMBER, "l": NUMBER, "mirror_overdrive": NUMBER,
             "mirror_l": NUMBER, "leg_l": NUMBER, "vbp2_l": NUMBER, "width_min": NUMBER},
    "ota": {"finger": NUMBER, "input": DEVICE, "mirror": DEVICE, "mirror_cascode": DEVICE,
            "fold_cascode": DEVICE, "load_cascode": DEVICE, "load": DEVICE},
    "startup": {"MS1": SIZE, "MS2": SIZE, "MS3": SIZE},
    "area": {"layout_factor": NUMBER},
}
# rows of the limits file that the engine holds its predictions to
ROWS = {"phase_margin": "min", "psrr": "min", "noise": "max", "quiescent": "max", "area": "max"}
SUFFIX = {"": 1.0, "u": 1e-6, "m": 1e-3}
LOADED = ("phase_margin", "psrr", "noise", "quiescent")
# what a [[study]] alternative may not change: the kit, its operating point and the margins kept
FIXED = ("kit", "limits", "vdd", "vout", "load", "cout", "margins")
CORNERS = ("tt", "slow_hot", "fast_cold")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


@dataclass(frozen=True)
class Row:
    name: str
    limit: float
    sense: str
    loads: tuple


@dataclass(frozen=True)
class Spec:
    path: Path
    limits_path: Path
    design: dict
    corners: tuple
    rows: dict
    study: tuple = ()
    crossings: tuple = ()

    @property
    def tables(self):
        """The characterisation condition whose tables serve each locked corner and crossing."""
        return table_conditions(self.corners, self.crossings)

    def __getitem__(self, key):
        return self.design[key]


def _check(path, schema, data, prefix=""):
    if not isinstance(data, dict):
        raise GodwitError(f"{path}: {prefix.rstrip('.') or 'the file'} must be a table")
    found = {}
    for key, kind in schema.items():
        name = prefix + key
        if key not in data:
            raise GodwitError(f"{path}: missing key {name}")
        value = data[key]
        if isinstance(kind, dict):
            found[key] = _check(path, kind, value, name + ".")
        elif kind == TEXT:
            if not isinstance(value, str) or not value:
                raise GodwitError(f"{path}: {name} must be a text, not {value!r}")
            found[key] = value
        elif kind in (NUMBER, WHOLE):
            found[key] = positive(path, name, value, kind == WHOLE)
        elif kind in (PAIR, LIST):
            if not isinstance(value, list) or not value or (kind == PAIR and len(value) != 2):
                raise GodwitError(f"{path}: {name} must be a list of {'two ' if kind == PAIR else ''}numbers")
            found[key] = tuple(positive(path, f"{name}[{n}]", item) for n, item in enumerate(value))
            if kind == PAIR and not found[key][0] < found[key][1]:
                raise GodwitError(f"{path}: {name} must rise, not {value!r}")
        elif kind == DEVICE:
            choice = [item for item in ("overdrive", "gm_id") if isinstance(value, dict) and item in value]
            if len(choice) != 1:
                raise GodwitError(f"{path}: {name} must give its l and exactly one of overdrive and gm_id")
            found[key] = _check(path, {"l": NUMBER, choice[0]: NUMBER}, value, name + ".")
        elif kind == SIZE:
            size = _check(path, {"w": NUMBER, "l": NUMBER, "nf": WHOLE}, value, name + ".")
            found[key] = size
    for key in data:
        if key not in schema:
            raise GodwitError(f"{path}: unknown key {prefix}{key}")
    return found


def _current(path, key, text):
    """A load such as "20m" in A."""
    if isinstance(text, (int, float)) and not isinstance(text, bool):
        return float(text)
    if isinstance(text, str) and text and text[-1] in SUFFIX and text[:-1]:
        body, scale = text[:-1], SUFFIX[text[-1]]
    else:
        body, scale = text, 1.0
    try:
        return float(body) * scale
    except (TypeError, ValueError):
        raise GodwitError(f"{path}: {key} is not a current: {text!r}") from None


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


def read_limits(path):
    """The corners and the rows that the engine predicts, from a limits file."""
    data = read_toml(path)
    found = read_corners(path, data)
    names = [corner.name for corner in found]
    for name in CORNERS:
        if name not in names:
            raise GodwitError(f"{path}: missing key corner {name}")

    rows = {}
    specs = data.get("spec")
    if not isinstance(specs, list):
        raise GodwitError(f"{path}: missing key spec")
    by_name = {row.get("name"): row for row in specs if isinstance(row, dict)}
    for name, sense in ROWS.items():
        row = by_name.get(name)
        if row is None:
            raise GodwitError(f"{path}: missing key spec.{name}")
        if sense not in row:
            raise GodwitError(f"{path}: missing key spec.{name}.{sense}")
        limit = row[sense]
        if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not math.isfinite(limit):
            raise GodwitError(f"{path}: spec.{name}.{sense} must be a number, not {limit!r}")
        loads = row.get("at", {}).get("iload") if isinstance(row.get("at", {}), dict) else None
        if name in LOADED and not (isinstance(loads, list) and loads):
            raise GodwitError(f"{path}: missing key spec.{name}.at.iload, the loads that the row is held at")
        loads = loads or []
        loads = tuple(_current(path, f"spec.{name}.at.iload[{n}]", item) for n, item in enumerate(loads))
        rows[name] = Row(name, float(limit), sense, loads)
    return tuple(found), rows


def _study(path, raw, entries):
    """The alternatives of a [[study]] list: (name, design) with each entry's keys put over the design.

    A key such as "ota.mirror" replaces that table entry; every alternative is checked as the
    design itself is.
    """
    if not isinstance(entries, list) or not entries:
        raise GodwitError(f"{path}: study must be a list of tables")
    found, names = [], set()
    for index, entry in enumerate(entries):
        where = f"study[{index}]"
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str) or not entry["name"].strip():
            raise GodwitError(f"{path}: {where}.name must be a text")
        if len(entry) == 1:
            raise GodwitError(f"{path}: {where} changes nothing")
        if entry["name"] in names:
            raise GodwitError(f"{path}: {where}.name {entry['name']!r} repeats")
        names.add(entry["name"])
        changed = {key: (dict(value) if isinstance(value, dict) else value) for key, value in raw.items()}
        for key, value in entry.items():
            if key == "name":
                continue
            parts = key.split(".")
            if parts[0] in FIXED:
                raise GodwitError(f"{path}: {where}: {key} is held by the specification and may not change")
            table = changed
            for part in parts[:-1]:
                if not isinstance(table.get(part), dict):
                    raise GodwitError(f"{path}: {where}: unknown key {key}")
                table[part] = dict(table[part])
                table = table[part]
            if parts[-1] not in table:
                raise GodwitError(f"{path}: {where}: unknown key {key}")
            table[parts[-1]] = value
        found.append((entry["name"], _check(f"{path} {where}", SCHEMA, changed)))
    return tuple(found)


def read_spec(root, kit_name):
    """The design choices of a kit and the corners and limits that they are held to."""
    kit = find_kit(kit_name, built=False)
    root = Path(root)
    path = root / "specs" / f"{kit.name}.toml"
    raw = read_toml(path)
    entries = raw.pop("study", None)
    crossing_entries = raw.pop("crossing", None)
    design = _check(path, SCHEMA, raw)
    study = _study(path, raw, entries) if entries is not None else ()
    if design["kit"] != kit.name:
        raise GodwitError(f"{path}: kit is {design['kit']!r}, not {kit.name!r}")
    for where, choice in ((str(path), design), *((f"{path}: study {name!r}", choice) for name, choice in study)):
        if not 2 <= choice["k"] <= 4:
            raise GodwitError(f"{where}: k must lie from 2 to 4, not {choice['k']}")
    if design["vout"] >= design["vdd"]:
        raise GodwitError(f"{path}: vout ({design['vout']:g} V) must lie below vdd ({design['vdd']:g} V)")
    limits_path = root / design["limits"]
    corners, rows = read_limits(limits_path)
    nominal = [corner for corner in corners if corner.name == "tt"]
    if nominal[0].vdd != design["vdd"]:
        raise GodwitError(f"{path}: vdd is {design['vdd']:g} V, but corner tt of {limits_path} is at "
                          f"{nominal[0].vdd:g} V")
    low, high = design["load"]
    for row in rows.values():
        for load in row.loads:
            if not low <= load <= high:
                raise GodwitError(f"{limits_path}: spec.{row.name} is held at {load * 1e3:g} mA, outside the load "
                                  f"range of {path} ({low * 1e3:g} to {high * 1e3:g} mA)")
    from .char import PROCESSES

    crossings = read_crossings(path, crossing_entries, limits_path, corners, PROCESSES)
    return Spec(path, limits_path, design, corners, rows, study, crossings)


def read_kit_crossings(root, kit_name, corners, limits_path):
    """The crossings of specs/<kit>.toml alone, for the characterisation and the passives, which
    need no other key of it."""
    from .char import PROCESSES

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
