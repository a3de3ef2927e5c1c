from dataclasses import dataclass, field

from .errors import GodwitError


@dataclass(frozen=True)
class Kit:
    """A kit's device names for the netlist, and which elements of char/<kit>/passives.csv it draws.

    dividers maps each measured divider unit width (um) to its element; divider_width is the one
    that the netlist draws. bias and poly are the elements of Rs and of Rz and Rdamp, with their
    drawn widths. first_cut is true where design/<kit>/first_sizing.toml holds a hand sizing to
    report beside the tool's.
    """
    name: str
    label: str
    nfet: str
    pfet: str
    divider_resistor: str
    bias_resistor: str
    poly_resistor: str
    mim: str
    built: bool
    dividers: dict = field(default_factory=dict)
    divider_width: float = 0.0
    bias: tuple = ()
    poly: tuple = ()
    first_cut: bool = False

    def divider_element(self, width):
        if width not in self.dividers:
            widths = ", ".join(f"{value:g}" for value in self.dividers)
            raise GodwitError(f"no measured {self.name} divider unit of width {width:g} um; the measured "
                              f"widths are {widths} um")
        return self.dividers[width]


KITS = {
    "sky130": Kit("sky130", "SKY130", "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
                  "sky130_fd_pr__res_xhigh_po_2p85", "sky130_fd_pr__res_xhigh_po_1p41",
                  "sky130_fd_pr__res_high_po_1p41", "sky130_fd_pr__cap_mim_m3_1", True,
                  dividers={1.41: "res_xhigh_po_1p41", 2.85: "res_xhigh_po_2p85"}, divider_width=2.85,
                  bias=("res_xhigh_po_1p41", 1.41), poly=("res_high_po_1p41", 1.41), first_cut=True),
    "sg13g2": Kit("sg13g2", "SG13G2", "sg13_lv_nmos", "sg13_lv_pmos", "rhigh", "rppd", "rppd", "cap_cmim", False,
                  dividers={2.0: "rhigh_w2", 4.0: "rhigh_w4"}, divider_width=2.0,
                  bias=("rppd_w1", 1.0), poly=("rppd_w1", 1.0)),
}


def kit(name, built=True):
    """The kit of that name; built=False also admits a kit whose regulator netlist is not built yet."""
    if name not in KITS:
        raise GodwitError(f"--kit: unknown kit {name!r}; the kits are {', '.join(KITS)}")
    if built and not KITS[name].built:
        raise GodwitError(f"--kit: the {name} regulator netlist is not built yet")
    return KITS[name]
