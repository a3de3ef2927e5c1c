import dataclasses
import math
from dataclasses import dataclass
from pathlib import Path

from .corners import read_corners, read_crossings, table_conditions
from .errors import GodwitError, positive, read_toml
from .kits import PROCESSES, RECIPES, char_setup, kit as find_kit

NUMBER, WHOLE, TEXT, PAIR, LIST, DEVICE, SIZE, CORNERS_TABLE = ("number", "whole", "text", "pair", "list", "device",
                                                                  "size", "corners")
SCHEMA = {
    "kit": TEXT, "limits": TEXT, "vdd": NUMBER, "vout": NUMBER, "load": PAIR, "cout": NUMBER,
    "margins": {"saturation": CORNERS_TABLE, "phase": NUMBER, "psrr": NUMBER, "noise": NUMBER, "area": NUMBER},
    "divider": {"fraction": NUMBER, "raise": NUMBER, "ratio_spread": NUMBER, "widths": LIST},
    "compensation": {"cc_width": NUMBER, "cc_length": NUMBER, "damping_pole": NUMBER, "damping_rf": NUMBER},
    "pass": {"finger": NUMBER, "fingers": WHOLE},
    "bias": {"tail_units": WHOLE, "ratio": WHOLE, "overdrive": NUMBER, "l": NUMBER, "mirror_overdrive": NUMBER,
             "mirror_l": NUMBER, "width_min": NUMBER},
    "ota": {"finger": NUMBER},
    "startup": {"MS1": SIZE, "MS2": SIZE, "MS3": SIZE},
    "area": {"capacitor": NUMBER, "pass": NUMBER, "resistors": NUMBER, "devices": NUMBER, "closure": NUMBER},
}
ROLES = ("input", "mirror", "mirror_cascode", "fold_cascode", "load_cascode", "load")
# the free choices of design/<kit>/choices.toml, which godwit search sets
CHOICES = {
    "k": WHOLE, "ib": NUMBER, "crossover": NUMBER,
    "divider": {"units": WHOLE, "units_in": WHOLE},
    "pass": {"l": NUMBER},
    "bias": {"leg_l": NUMBER, "vbp2_l": NUMBER},
    "ota": {role: DEVICE for role in ROLES},
}
# rows of the limits file that the engine holds its predictions to
ROWS = {"phase_margin": "min", "psrr": "min", "noise": "max", "quiescent": "max", "area": "max",
        "noise_stretch": "max", "quiescent_stretch": "max"}
SUFFIX = {"": 1.0, "u": 1e-6, "m": 1e-3}
LOADED = ("phase_margin", "psrr", "noise", "quiescent")
# what a [[study]] alternative may not change: the kit, its operating point and the margins kept
FIXED = ("kit", "limits", "vdd", "vout", "load", "cout", "margins")
# each check's unit and the key of its scale in the [search] table
SCALES = {"V": "V", "deg": "deg", "dB": "dB", "uV": "uV", "uA": "uA", "kOhm": "kOhm", "um2": "um2", "": "ratio"}
CORNERS = ("tt", "slow_hot", "fast_cold")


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
    search: object = None
    choices_path: Path = None

    @property
    def tables(self):
        """The characterisation condition whose tables serve each locked corner and crossing."""
        return table_conditions(self.corners, self.crossings)

    def __getitem__(self, key):
        return self.design[key]

    def margin(self, corner):
        """The saturation margin that the sizing steers by at a locked corner; a crossing holds none."""
        return self.design["margins"]["saturation"].get(corner, 0.0)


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
        elif kind == CORNERS_TABLE:
            if not isinstance(value, dict) or not value:
                raise GodwitError(f"{path}: {name} must be a table of a margin in V by locked corner")
            found[key] = {corner: positive(path, f"{name}.{corner}", item) for corner, item in value.items()}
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


def _bounds(path, name, row):
    """The min and max that a row of a limits file gives, each a number, and min below max where it
    gives both."""
    found = {}
    for sense in ("min", "max"):
        if sense in row:
            value = row[sense]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise GodwitError(f"{path}: spec.{name}.{sense} must be a number, not {value!r}")
            found[sense] = float(value)
    if len(found) == 2 and not found["min"] < found["max"]:
        raise GodwitError(f"{path}: spec.{name}: min ({found['min']:g}) must lie below max ({found['max']:g})")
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
    by_name = {}
    for row in specs:
        if isinstance(row, dict):
            if row.get("name") in by_name:
                raise GodwitError(f"{path}: spec.{row.get('name')} is given twice")
            by_name[row.get("name")] = row
    # the report holds the crossings' measured deviation to the accuracy row
    for row in specs:
        if isinstance(row, dict) and row.get("name") in (*ROWS, "accuracy"):
            _bounds(path, row["name"], row)
    for name, sense in ROWS.items():
        row = by_name.get(name)
        if row is None:
            raise GodwitError(f"{path}: missing key spec.{name}")
        if sense not in row:
            raise GodwitError(f"{path}: missing key spec.{name}.{sense}")
        limit = _bounds(path, name, row)[sense]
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
        found.append((entry["name"], _check(f"{path} {where}", FULL, changed)))
    return tuple(found)


def _merge(base, extra):
    merged = dict(base)
    for key, value in extra.items():
        merged[key] = _merge(base[key], value) if isinstance(value, dict) and isinstance(base.get(key), dict) else value
    return merged


FULL = _merge(SCHEMA, CHOICES)


def check_choices(where, choice):
    """The choices that no schema can hold: K from 2 to 4, fewer input units than units."""
    if not 2 <= choice["k"] <= 4:
        raise GodwitError(f"{where}: k must lie from 2 to 4, not {choice['k']}")
    divider = choice["divider"]
    if not divider["units_in"] < divider["units"]:
        raise GodwitError(f"{where}: divider.units_in ({divider['units_in']}) must be less than divider.units "
                          f"({divider['units']})")


def read_choices(path):
    """The free choices of a choices.toml, checked key by key."""
    path = Path(path)
    if not path.is_file():
        raise GodwitError(f"{path}: no such file; run godwit search and godwit adopt first")
    raw = read_toml(path)
    chosen = _check(path, CHOICES, raw)
    check_choices(path, chosen)
    return raw, chosen


@dataclass(frozen=True)
class Range:
    """The range of one free choice: min and max, or the values it may take (among)."""
    key: str
    kind: str
    low: float = 0.0
    high: float = 0.0
    among: tuple = ()


@dataclass(frozen=True)
class Search:
    seed: int
    population: int
    generations: int
    scales: dict
    ranges: tuple

    @property
    def size(self):
        """Points in the population: population per free choice."""
        return self.population * len(self.ranges)

    @property
    def count(self):
        """Evaluations of a whole search: the first population and each generation's trials."""
        return (self.generations + 1) * self.size


def free_choices(kit_name):
    """Each free choice as (key, kind, the values a length may take or None)."""
    tabled = tuple(char_setup(kit_name).lengths)
    found = {"k": (WHOLE, None), "ib": (NUMBER, None), "crossover": (NUMBER, None),
             "divider.units": (WHOLE, None), "divider.units_in": (WHOLE, None),
             "pass.l": ("length", tuple(RECIPES[kit_name].pass_lengths)),
             "bias.leg_l": ("length", tabled), "bias.vbp2_l": ("length", tabled)}
    for role in ROLES:
        found[f"ota.{role}.l"] = ("length", tabled)
        found[f"ota.{role}.gm_id"] = (NUMBER, None)
    return found


def _among(where, key, value, allowed):
    """A length choice that is one of the lengths that the search takes it from."""
    if not any(math.isclose(value, item, rel_tol=1e-9) for item in allowed):
        source = "the pass device's measured lengths" if key == "pass.l" else "the tabled lengths"
        raise GodwitError(f"{where}: {value:g} um is not one of {source}, "
                          f"{', '.join(f'{item:g}' for item in allowed)}")


def check_lengths(where, choice, kit_name):
    """Every length choice among the lengths that the search takes it from, so that no sizing rests
    on a length that the search can't reach."""
    for key, (kind, allowed) in free_choices(kit_name).items():
        if kind == "length":
            value = choice
            for part in key.split("."):
                value = value[part]
            _among(f"{where}: {key}", key, value, allowed)


def read_search(path, table, kit_name):
    """The [search] table: seed, population per free choice, generations, the scale of each check's
    unit, and the range of every free choice."""
    if not isinstance(table, dict):
        raise GodwitError(f"{path}: missing key search")
    for key in table:
        if key not in ("seed", "population", "generations", "scales", "range"):
            raise GodwitError(f"{path}: unknown key search.{key}")
    for key in ("seed", "population", "generations", "scales", "range"):
        if key not in table:
            raise GodwitError(f"{path}: missing key search.{key}")
    seed = table["seed"]
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise GodwitError(f"{path}: search.seed must be a whole number of at least 0, not {seed!r}")
    population = positive(path, "search.population", table["population"], True)
    generations = positive(path, "search.generations", table["generations"], True)
    scales = table["scales"]
    if not isinstance(scales, dict):
        raise GodwitError(f"{path}: search.scales must be a table of a scale by unit")
    for key in scales:
        if key not in SCALES.values():
            raise GodwitError(f"{path}: unknown key search.scales.{key}")
    scales = {unit: positive(path, f"search.scales.{key}", scales[key]) if key in scales else
              _missing(path, f"search.scales.{key}") for unit, key in SCALES.items()}

    free = free_choices(kit_name)
    entries = table["range"]
    if not isinstance(entries, dict) or not entries:
        raise GodwitError(f"{path}: search.range must be a table of the free choices' ranges")
    ranges = []
    for key, entry in entries.items():
        where = f"search.range.{key}"
        if key not in free:
            raise GodwitError(f"{path}: unknown key {where}; the free choices are {', '.join(free)}")
        kind, allowed = free[key]
        if not isinstance(entry, dict):
            raise GodwitError(f"{path}: {where} must be a table")
        if kind == "length":
            if set(entry) != {"among"} or not isinstance(entry["among"], list) or len(entry["among"]) < 1:
                raise GodwitError(f"{path}: {where} must give the lengths that it may take as among = [...]")
            values = tuple(positive(path, f"{where}.among[{n}]", item) for n, item in enumerate(entry["among"]))
            for value in values:
                _among(f"{path}: {where}", key, value, allowed)
            if len(set(values)) != len(values):
                raise GodwitError(f"{path}: {where}.among repeats a length")
            ranges.append(Range(key, kind, among=tuple(sorted(values))))
            continue
        if set(entry) != {"min", "max"}:
            raise GodwitError(f"{path}: {where} must give exactly min and max")
        low = positive(path, f"{where}.min", entry["min"], kind == WHOLE)
        high = positive(path, f"{where}.max", entry["max"], kind == WHOLE)
        if not low < high:
            raise GodwitError(f"{path}: {where}: min ({low:g}) must lie below max ({high:g})")
        if key == "k" and not (2 <= low and high <= 4):
            raise GodwitError(f"{path}: {where}: K must lie from 2 to 4, not {low:g} to {high:g}")
        ranges.append(Range(key, kind, low, high))
    missing = [key for key in free if key not in entries]
    if missing:
        raise GodwitError(f"{path}: missing key search.range.{missing[0]}; every free choice needs a range")
    return Search(seed, population, generations, scales, tuple(ranges))


def _missing(path, key):
    raise GodwitError(f"{path}: missing key {key}")


def read_spec(root, kit_name, choices=True):
    """The requirements and fixed choices of a kit, the corners and limits that they are held to, and
    its free choices from design/<kit>/choices.toml (or the path given as choices; none when
    choices is False, as the search sets them)."""
    kit = find_kit(kit_name, built=False)
    root = Path(root)
    path = root / "specs" / f"{kit.name}.toml"
    raw = read_toml(path)
    entries = raw.pop("study", None)
    crossing_entries = raw.pop("crossing", None)
    search_table = raw.pop("search", None)
    design = _check(path, SCHEMA, raw)
    if design["kit"] != kit.name:
        raise GodwitError(f"{path}: kit is {design['kit']!r}, not {kit.name!r}")
    if design["vout"] >= design["vdd"]:
        raise GodwitError(f"{path}: vout ({design['vout']:g} V) must lie below vdd ({design['vdd']:g} V)")
    search = read_search(path, search_table, kit.name) if search_table is not None else None
    choices_path = None
    if choices:
        choices_path = root / "design" / kit.name / "choices.toml" if choices is True else Path(choices)
        raw_choices, chosen = read_choices(choices_path)
        check_lengths(choices_path, chosen, kit.name)
        design = _merge(design, chosen)
        raw = _merge(raw, raw_choices)
    # the study's alternatives change the free choices, so they are read only with them
    study = _study(path, raw, entries) if entries is not None and choices else ()
    for name, choice in study:
        check_choices(f"{path}: study {name!r}", choice)
        check_lengths(f"{path}: study {name!r}", choice, kit.name)

    limits_path = root / design["limits"]
    corners, rows = read_limits(limits_path)
    nominal = [corner for corner in corners if corner.name == "tt"]
    if nominal[0].vdd != design["vdd"]:
        raise GodwitError(f"{path}: vdd is {design['vdd']:g} V, but corner tt of {limits_path} is at "
                          f"{nominal[0].vdd:g} V")
    margins = design["margins"]["saturation"]
    for corner in corners:
        if corner.name not in margins:
            raise GodwitError(f"{path}: missing key margins.saturation.{corner.name}")
    for name in margins:
        if name not in [corner.name for corner in corners]:
            raise GodwitError(f"{path}: unknown key margins.saturation.{name}, which is no locked corner of "
                              f"{limits_path}")
    low, high = design["load"]
    for row in rows.values():
        for load in row.loads:
            if not low <= load <= high:
                raise GodwitError(f"{limits_path}: spec.{row.name} is held at {load * 1e3:g} mA, outside the load "
                                  f"range of {path} ({low * 1e3:g} to {high * 1e3:g} mA)")

    crossings = read_crossings(path, crossing_entries, limits_path, corners, PROCESSES)
    return Spec(path, limits_path, design, corners, rows, study, crossings, search, choices_path=choices_path)


def with_choices(spec, chosen):
    """The spec with a set of free choices in the form of choices.toml put over its design."""
    design = _merge(spec.design, chosen)
    check_choices(spec.path, design)
    return dataclasses.replace(spec, design=design, study=())
