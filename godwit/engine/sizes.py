import math
from dataclasses import dataclass, field

from ..devices import finger_count
from ..errors import GodwitError
from ..kits import kit as find_kit
from ..sizing import read_first_sizing

GRID = 0.01


def snap(value, grid=GRID):
    """Round a dimension up to the grid."""
    return math.ceil(value / grid - 1e-9) * grid


@dataclass
class Sizing:
    """Every size of rfc_ldo, in the layout of sizing.json."""
    kit: str
    vout: float
    vdd: float
    iload_max: float
    devices: dict
    passes: dict
    divider: dict
    compensation: dict
    bias: dict
    vref: float
    notes: dict = field(default_factory=dict)

    def as_json(self):
        return {"kit": self.kit, "vout": self.vout, "vdd": self.vdd, "iload_max": self.iload_max,
                "divider": self.divider, "compensation": self.compensation, "pass": self.passes, "bias": self.bias,
                "devices": self.devices, "vref": self.vref}


def fingered(w, l, finger):
    """W, L and fingers of a device of total width w, in fingers no wider than finger."""
    fingers = finger_count(w, finger)
    per_finger = snap(w / fingers)
    return {"w": round(per_finger * fingers, 4), "l": l, "nf": fingers}


def as_sizing(data, source):
    """Sizes in the form of sizing.json as the engine's Sizing, with the divider unit that the kit draws."""
    kit = find_kit(data["kit"], built=False)
    width = kit.divider_width
    if width not in kit.dividers:
        raise GodwitError(f"{source}: the {kit.name} netlist draws divider units {width:g} um wide, which are "
                          "not measured")
    return Sizing(kit=data["kit"], vout=data["vout"], vdd=data["vdd"], iload_max=data["iload_max"],
                  devices=data["devices"], passes=dict(data["pass"]), divider={**data["divider"], "unit_width": width},
                  compensation={"rz_units": 1, "rdamp_units": 1, **data["compensation"]}, bias=data["bias"],
                  vref=data["vref"])


def read_first_cut(path):
    """The hand sizing of first_sizing.toml in the engine's form."""
    return as_sizing(read_first_sizing(path), path)


def copies(size, count):
    """count devices of one size side by side, drawn as one."""
    return {"w": round(size["w"] * count, 4), "l": size["l"], "nf": size["nf"] * count}
