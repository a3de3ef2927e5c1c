import math
import os
import re
from pathlib import Path

from .errors import GodwitError

SKY130_GLOBAL = ("sky130A", "libs.tech", "combined", "continuous", "models_global.spice")
SG13G2_RESISTORS = ("ihp-sg13g2", "libs.tech", "ngspice", "models", "resistors_mod.lib")
# the spread of one unit as unit_sigma models it, for the sizing report
SPREAD = {"sky130": "A / sqrt(W L), with A the kit's mismatch parameter sw_mm_sky130_fd_pr__res_xhigh_po",
          "sg13g2": "sqrt((smm_rsh / 100)^2 / (W L) + smm_w^2 / (W^2 L) + smm_l^2 / (W L^2)) with W and L in um, "
                    "from the parameters smm_rsh, smm_w and smm_l of the kit's model rmod_rhigh, which vary the "
                    "sheet resistance, the width and the length independently"}


def _model_file(parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GodwitError("PDK_ROOT: not set; the kit's mismatch coefficients are read through it")
    path = Path(root).joinpath(*parts)
    if not path.is_file():
        raise GodwitError(f"{path}: no such file")
    return path


def _number(path, text, name):
    match = re.search(rf"\b{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
    if not match:
        raise GodwitError(f"{path}: no parameter {name}")
    return float(match.group(1))


def sky130_parameter(name):
    """A parameter of the SKY130 model library, read from models_global.spice."""
    path = _model_file(SKY130_GLOBAL)
    return _number(path, path.read_text(errors="replace"), name)


def sg13g2_rhigh():
    """smm_rsh (% um), smm_w and smm_l (um^1.5) of the model rmod_rhigh in the SG13G2 resistor library."""
    path = _model_file(SG13G2_RESISTORS)
    text = path.read_text(errors="replace")
    start = text.find(".model rmod_rhigh")
    if start < 0:
        raise GodwitError(f"{path}: no model rmod_rhigh")
    end = text.find(".ends", start)
    body = text[start:end if end > 0 else len(text)]
    return tuple(_number(path, body, name) for name in ("smm_rsh", "smm_w", "smm_l"))


def unit_sigma(kit, width, length):
    """Relative standard deviation of one divider unit's resistance from local mismatch.

    SKY130 scales its xhigh_po coefficient by 1/sqrt(W L). SG13G2's r3_cmc model varies the
    sheet resistance by smm_rsh / sqrt(W L) percent, the width by smm_w / sqrt(L) and the length
    by smm_l / sqrt(W), in um; the three are independent and add in power.
    """
    if not width > 0 or not length > 0:
        raise GodwitError(f"divider unit: W {width:g} um and L {length:g} um must be positive")
    if kit == "sky130":
        return sky130_parameter("sw_mm_sky130_fd_pr__res_xhigh_po") / math.sqrt(width * length)
    if kit == "sg13g2":
        sheet, across, along = sg13g2_rhigh()
        return math.sqrt((sheet / 100) ** 2 / (width * length) + (across / (width * math.sqrt(length))) ** 2
                         + (along / (length * math.sqrt(width))) ** 2)
    raise GodwitError(f"--kit: no mismatch coefficients for kit {kit!r}")


def ratio_sigma(unit, units, units_in):
    """Standard deviation of the ratio n_in / N of a divider of N units of relative spread unit."""
    ratio = units_in / units
    return (1 - ratio) * unit * math.sqrt(1 / units_in + 1 / (units - units_in))
