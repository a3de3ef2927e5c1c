import math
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


PROCESSES = ("tt", "ss", "ff", "sf", "fs")
ROOM = 27


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    polarity: int


@dataclass(frozen=True)
class Setup:
    kit: str
    limits: str
    supply: float
    library: str
    sections: dict
    devices: tuple
    lengths: tuple
    vds: tuple
    vsb: tuple
    vgs_max: float
    vgs_step: float
    width: float
    width_min: float
    vds_threshold: float
    instance: str
    probe: str
    params: dict
    spiceinit: str | None
    environment: dict


def _setups():
    sky130, sg13g2 = kit("sky130", built=False), kit("sg13g2", built=False)
    return {
        "sky130": Setup(
            kit="sky130", limits="signoff/ldo_sky130.limits.toml", supply=1.8,
            library="$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice",
            sections={name: name for name in PROCESSES},
            devices=(Device("nfet_01v8", sky130.nfet, 1), Device("pfet_01v8", sky130.pfet, -1)),
            lengths=(0.15, 0.18, 0.22, 0.27, 0.35, 0.5, 0.7, 1.0, 1.4, 2.0, 4.0, 8.0),
            vds=(0.05, 0.15, 0.3, 0.6, 1.0, 1.9), vsb=(0.0, 0.3, 0.6),
            vgs_max=1.9, vgs_step=0.025, width=10.0, width_min=0.42, vds_threshold=0.9,
            instance="{name} {d} {g} {s} {b} {model} W={w:g} L={l:g} nf=1",
            probe="@m.{name}.m{model}[{param}]",
            params={"id": "id", "gm": "gm", "gds": "gds", "vth": "vth", "vdsat": "vdsat"},
            spiceinit=None, environment={}),
        "sg13g2": Setup(
            kit="sg13g2", limits="signoff/ldo_sg13g2.limits.toml", supply=1.2,
            library="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib",
            sections={name: f"mos_{name}" for name in PROCESSES},
            devices=(Device("sg13_lv_nmos", sg13g2.nfet, 1), Device("sg13_lv_pmos", sg13g2.pfet, -1)),
            lengths=(0.13, 0.16, 0.2, 0.25, 0.35, 0.5, 0.7, 1.0, 1.4, 2.0, 4.0, 8.0),
            vds=(0.05, 0.15, 0.3, 0.45, 0.6, 0.9, 1.3), vsb=(0.0, 0.3, 0.6),
            vgs_max=1.3, vgs_step=0.025, width=10.0, width_min=0.15, vds_threshold=0.6,
            instance="{name} {d} {g} {s} {b} {model} w={w:g}u l={l:g}u ng=1",
            probe="@n.{name}.n{model}[{param}]",
            params={"id": "ids", "gm": "gm", "gds": "gds", "vth": "vth", "vdsat": "vdss"},
            spiceinit="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit",
            environment={"PDK": "ihp-sg13g2"}),
    }


def char_setup(name):
    """The characterisation settings of a kit, whether its regulator netlist is built or not."""
    kit(name, built=False)
    return _setups()[name]


@dataclass(frozen=True)
class Recipe:
    """How one kit's passives and gate capacitances are measured.

    resistors maps each element of the passives file to its instance (a format of name, a, b
    and the length l in um); levels maps the limits file's res and cap levels to the kit's
    library names, and settings to the codes recorded in the file. The pass device and the gate
    capacitance devices are named as in the kit's characterisation, whose instance line and
    probe they use; gates gives each its device, |VGS| and |VDS|, near the OTA's own biases.
    """
    resistors: dict
    mim: tuple
    pass_device: str
    pass_lengths: tuple
    vsg: float
    vsd: float
    gates: dict
    levels: dict
    settings: dict
    note: str

    def gate_element(self, name):
        """The passives file's element of the gate capacitance of the input, mirror or load device."""
        return f"{self.gates[name][0]}_{name}"

    def pass_element(self, length):
        """The passives file's element of the pass device at one of its measured lengths."""
        for measured in self.pass_lengths:
            if math.isclose(length, measured, rel_tol=1e-9):
                return f"{self.pass_device}_l{measured:g}"
        raise GodwitError(f"pass.l: MP is {length:g} um long, but its capacitances are measured at L "
                          f"{', '.join(f'{item:g}' for item in self.pass_lengths)} um only")


RECIPES = {
    # ngspice applies no tc1 or tc2 to a resistor whose value is an expression, as the xhigh_po
    # body is, so the xhigh_po figures follow the res corner but not the temperature.
    "sky130": Recipe(
        resistors={"res_xhigh_po_1p41": "{name} {a} {b} 0 sky130_fd_pr__res_xhigh_po_1p41 l={l:g}",
                   "res_xhigh_po_2p85": "{name} {a} {b} 0 sky130_fd_pr__res_xhigh_po_2p85 l={l:g}",
                   "res_high_po_1p41": "{name} {a} {b} 0 sky130_fd_pr__res_high_po_1p41 l={l:g}"},
        mim=("cap_mim_m3_1", "{name} {a} {b} sky130_fd_pr__cap_mim_m3_1 w={w:g} l={l:g}"),
        pass_device="pfet_01v8", pass_lengths=(0.15, 0.18, 0.22), vsg=0.9, vsd=0.4,
        gates={"input": ("pfet_01v8", 1.0, 1.0), "mirror": ("nfet_01v8", 0.75, 0.3), "load": ("pfet_01v8", 1.15, 0.25)},
        # the parameter files say nom where the rescap files say typical
        levels={"typical": "nom", "high": "high", "low": "low"},
        settings={"low": -1, "typical": 0, "high": 1},
        note="cgg and cgd the magnitudes of the BSIM4 operating-point values (intrinsic, no overlap)"),
    # rhigh and rppd are the kit's r3_cmc subcircuits with w and l in metres; their tc1 and tc2
    # apply, so their figures follow both the res corner and the temperature.
    "sg13g2": Recipe(
        resistors={"rhigh_w2": "{name} {a} {b} 0 rhigh w=2e-6 l={l:g}e-6",
                   "rhigh_w4": "{name} {a} {b} 0 rhigh w=4e-6 l={l:g}e-6",
                   "rppd_w1": "{name} {a} {b} 0 rppd w=1e-6 l={l:g}e-6"},
        mim=("cap_cmim", "{name} {a} {b} cap_cmim w={w:g}e-6 l={l:g}e-6"),
        pass_device="sg13_lv_pmos", pass_lengths=(0.13, 0.16, 0.2), vsg=0.6, vsd=0.24,
        gates={"input": ("sg13_lv_pmos", 0.6, 0.5), "mirror": ("sg13_lv_nmos", 0.45, 0.25),
               "load": ("sg13_lv_pmos", 0.6, 0.2)},
        levels={"typical": "typ", "wcs": "wcs", "bcs": "bcs"},
        settings={"bcs": -1, "typical": 0, "wcs": 1},
        note="cgg and cgd the magnitudes of the PSP operating-point values (intrinsic, no overlap)"),
}


def recipe(name):
    """The measurement recipe of a kit, refused for a kit whose passives are not built yet."""
    kit(name, built=False)
    if name not in RECIPES:
        raise GodwitError(f"--kit: the {name} passives are not built yet")
    return RECIPES[name]
