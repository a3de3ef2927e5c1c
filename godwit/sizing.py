import json
from pathlib import Path

from .errors import GodwitError, positive, read_toml
from .kits import kit as find_kit
from .netlist import BIAS, OTA

SECTIONS = {
    "divider": ("unit_length", "units", "units_in"),
    "compensation": ("cc_units", "cc_width", "cc_length", "rz_length", "rdamp_length"),
    "pass": ("instances", "w", "l", "nf"),
    "bias": ("rs_length",),
}
WHOLE = {"units", "units_in", "cc_units", "instances", "nf", "rz_units", "rdamp_units"}
# Rz and Rdamp shorter than the kit's least length are drawn as parallel units; a sizing without
# these keys has one unit of each
OPTIONAL = {"compensation": ("rz_units", "rdamp_units")}


def _validate(path, data):
    sizing = {}
    for key in ("kit", "vout", "vdd", "iload_max"):
        if key not in data:
            raise GodwitError(f"{path}: missing key {key}")
    find_kit(data["kit"], built=False)
    sizing["kit"] = data["kit"]
    for key in ("vout", "vdd", "iload_max"):
        sizing[key] = positive(path, key, data[key])
    for section, keys in SECTIONS.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise GodwitError(f"{path}: missing table {section}")
        sizing[section] = {}
        for key in keys:
            if key not in table:
                raise GodwitError(f"{path}: missing key {section}.{key}")
            sizing[section][key] = positive(path, f"{section}.{key}", table[key], key in WHOLE)
        for key in OPTIONAL.get(section, ()):
            sizing[section][key] = positive(path, f"{section}.{key}", table.get(key, 1), True)
        for key in table:
            if key not in keys and key not in OPTIONAL.get(section, ()):
                raise GodwitError(f"{path}: unknown key {section}.{key}")
    divider = sizing["divider"]
    if divider["units_in"] >= divider["units"]:
        raise GodwitError(f"{path}: divider.units_in ({divider['units_in']}) must be less than divider.units ({divider['units']})")
    devices = data.get("devices")
    if not isinstance(devices, dict):
        raise GodwitError(f"{path}: missing table devices")
    names = [name for name, kind, _ in OTA + BIAS if kind in ("nfet", "pfet")]
    sizing["devices"] = {}
    for name in names:
        if name not in devices:
            raise GodwitError(f"{path}: missing key devices.{name}")
        entry = devices[name]
        if not isinstance(entry, dict) or set(entry) != {"w", "l", "nf"}:
            raise GodwitError(f"{path}: devices.{name} must hold exactly w, l and nf")
        sizing["devices"][name] = {
            "w": positive(path, f"devices.{name}.w", entry["w"]),
            "l": positive(path, f"devices.{name}.l", entry["l"]),
            "nf": positive(path, f"devices.{name}.nf", entry["nf"], True),
        }
    for name in devices:
        if name not in names:
            raise GodwitError(f"{path}: unknown key devices.{name}")
    sizing["vref"] = round(sizing["vout"] * divider["units_in"] / divider["units"], 6)
    return sizing


def validate(path, data):
    """Sizes in the form of sizing.json, checked key by key, with vref from the divider."""
    return _validate(path, data)


def read_first_sizing(path):
    path = Path(path)
    return _validate(path, read_toml(path))


def sizing_text(sizing):
    """The text of sizing.json, whose digest names the sizing that a signoff run measured."""
    # A count of one unit is left out, so that a sizing of single units keeps the text and digest that its
    # measured figures name.
    data = dict(sizing)
    for section, keys in OPTIONAL.items():
        data[section] = {key: value for key, value in sizing[section].items() if key not in keys or value != 1}
    return json.dumps({"generator": f"godwit size --kit {sizing['kit']}", **data}, indent=1) + "\n"


def write_sizing(sizing, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(sizing_text(sizing))


def read_sizing(path):
    path = Path(path)
    if not path.is_file():
        raise GodwitError(f"{path}: no such file; run godwit size first")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise GodwitError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(data, dict):
        raise GodwitError(f"{path}: not a table of sizes")
    sizing = _validate(path, data)
    if data.get("vref") != sizing["vref"]:
        raise GodwitError(f"{path}: vref is {data.get('vref')!r}, not vout times divider.units_in/divider.units ({sizing['vref']})")
    return sizing
