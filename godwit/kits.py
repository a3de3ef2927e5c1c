from dataclasses import dataclass

from .errors import GodwitError


@dataclass(frozen=True)
class Kit:
    name: str
    nfet: str
    pfet: str
    divider_resistor: str
    bias_resistor: str
    poly_resistor: str
    mim: str
    built: bool


KITS = {
    "sky130": Kit("sky130", "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
                  "sky130_fd_pr__res_xhigh_po_2p85", "sky130_fd_pr__res_xhigh_po_1p41",
                  "sky130_fd_pr__res_high_po_1p41",
                  "sky130_fd_pr__cap_mim_m3_1", True),
    "sg13g2": Kit("sg13g2", "sg13_lv_nmos", "sg13_lv_pmos", "rhigh", "rhigh", "rppd", "cap_cmim", False),
}


def kit(name, built=True):
    """The kit of that name; built=False also admits a kit whose regulator is not built yet."""
    if name not in KITS:
        raise GodwitError(f"--kit: unknown kit {name!r}; the kits are {', '.join(KITS)}")
    if built and not KITS[name].built:
        raise GodwitError(f"--kit: the {name} regulator is not built yet")
    return KITS[name]
