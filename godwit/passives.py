import math
import time
from pathlib import Path

import numpy as np

from .char import PROCESSES, _expand, prepare, run_deck, scalar, setup as char_setup
from .errors import GodwitError
from .files import read_rows
from .kits import kit as find_kit
from .spec import read_corners

MODELS = {"sky130": "$PDK_ROOT/sky130A/libs.tech/combined"}
PREFIX = "sky130_fd_pr__"
# ngspice applies no tc1 or tc2 to a resistor whose value is an expression, as the xhigh_po
# body is, so the xhigh_po figures follow the res corner but not the temperature.
RESISTORS = ("res_xhigh_po_1p41", "res_xhigh_po_2p85", "res_high_po_1p41")
MIM = "cap_mim_m3_1"
PASS = "pfet_01v8"
FIELDS = ("corner", "element", "quantity", "value", "unit")

RESISTOR_LENGTHS = (10.0, 50.0)
RESISTOR_VOLTAGE = 0.1
MIM_SIDES = (10.0, 30.0)
FREQUENCY = 1e6
PASS_WIDTH = 10.0
PASS_LENGTH = 0.15
VSG = 0.9
VSD = 0.4
# gate capacitance devices: type, |VGS| and |VDS|, near the OTA's own biases
GATES = {"input": ("pfet_01v8", 1.0, 1.0), "mirror": ("nfet_01v8", 0.75, 0.3), "load": ("pfet_01v8", 1.15, 0.25)}
GATE_WIDTH = 10.0
GATE_LENGTH = 1.0

# the parameter files say nom where the rescap files say typical
LEVELS = {"typical": "nom", "high": "high", "low": "low"}
SETTINGS = {"low": -1, "typical": 0, "high": 1}

UNITS = ("# corner: the supply, temperature and res and cap levels measured at (low -1, typical 0, high 1); "
         f"resistors: R = ohm_end + ohm_per_um L from L {RESISTOR_LENGTHS[0]:g} and {RESISTOR_LENGTHS[1]:g} um "
         f"with {RESISTOR_VOLTAGE:g} V across and the body at the low end; "
         f"{MIM}: C = f_per_um2 W L + f_per_um 2 (W + L) in F from {MIM_SIDES[0]:g} and {MIM_SIDES[1]:g} um squares "
         f"at {FREQUENCY / 1e6:g} MHz; {PASS}: W {PASS_WIDTH:g} um, L {PASS_LENGTH:g} um, one finger, "
         f"VSG {VSG:g} V and VSD {VSD:g} V from the corner's supply, capacitances in F per um of width, "
         "cgg and cgd the magnitudes of the BSIM4 operating-point values (intrinsic, no overlap), "
         f"cgg_total and cgd_total from the gate current at {FREQUENCY / 1e6:g} MHz (overlap included, "
         "cgd_total = -dQg/dVd); "
         f"pfet_01v8_input, nfet_01v8_mirror and pfet_01v8_load: the gate capacitance of W {GATE_WIDTH:g} um, "
         f"L {GATE_LENGTH:g} um per um^2 of gate, overlap included, at |VGS| and |VDS| of "
         + ", ".join(f"{vgs:g} and {vds:g} V" for _, vgs, vds in GATES.values()))


def _check_kit(name):
    find_kit(name, built=False)
    if name not in MODELS:
        raise GodwitError(f"--kit: the {name} passives are not built yet")


def corners(setup, root):
    """The locked corners of the kit's limits file."""
    return read_corners(Path(root) / setup.limits, processes=PROCESSES, levels=tuple(LEVELS))


def includes(kit, corner):
    """The model files of a corner, in the order of the kit's own library sections."""
    combined = Path(_expand(MODELS[kit]))
    rescap = f"res_{corner.res}__cap_{corner.cap}"
    names = [f"continuous/parameters_fet_{corner.process}.spice",
             f"continuous/parameters_res_{LEVELS[corner.res]}.spice",
             f"continuous/parameters_cap_{LEVELS[corner.cap]}.spice",
             *(f"continuous/models_{group}.spice"
               for group in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
             f"corners/{corner.process}.spice",
             f"corners/{corner.process}/specialized_cells.spice",
             f"rescap/{rescap}.spice",
             f"rescap/{rescap}__lin.spice"]
    paths = [combined / name for name in names]
    for path in paths:
        if not path.is_file():
            raise GodwitError(f"{path}: no such file; corner {corner.name} (process {corner.process}, "
                              f"res {corner.res}, cap {corner.cap}) needs it")
    return paths


def _probe(param):
    return f"@m.xm.m{PREFIX}{PASS}[{param}]"


def deck(kit, corner):
    lines = [f"* passives of {kit} at {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C, "
             f"res {corner.res}, cap {corner.cap})",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {path}" for path in includes(kit, corner)]
    lines.append(f".temp {corner.temp:g}")

    lines.append("* resistors")
    for k, element in enumerate(RESISTORS):
        for j, length in enumerate(RESISTOR_LENGTHS):
            i = k * len(RESISTOR_LENGTHS) + j
            lines += [f"vr{i} r{i} 0 {RESISTOR_VOLTAGE:g}", f"xr{i} r{i} 0 0 {PREFIX}{element} l={length:g}"]

    lines.append("* mim capacitors")
    for i, side in enumerate(MIM_SIDES):
        lines += [f"vc{i} c{i} 0 dc 0 ac 1", f"xc{i} c{i} 0 {PREFIX}{MIM} w={side:g} l={side:g}"]

    # The second pass device is driven at its drain, so the first one's gate current gives cgg
    # and the second one's gives cgd, both with overlap.
    lines.append("* pass device")
    gate, drain = corner.vdd - VSG, corner.vdd - VSD
    device = f"{PREFIX}{PASS} w={PASS_WIDTH:g} l={PASS_LENGTH:g} nf=1"
    lines += [f"vs s 0 {corner.vdd:g}",
              f"vg g 0 dc {gate:.6g} ac 1", f"vd d 0 {drain:.6g}", f"xm d g s s {device}",
              f"vgn gn 0 {gate:.6g}", f"vdn dn 0 dc {drain:.6g} ac 1", f"xn dn gn s s {device}"]

    # devices of the OTA driven at their gates: the input device, which loads the divider's tap,
    # and a mirror device of each type, whose gates load the mirror nodes
    lines.append("* gate capacitances")
    for name, (model, vgs, vds) in GATES.items():
        device = f"{PREFIX}{model} w={GATE_WIDTH:g} l={GATE_LENGTH:g} nf=1"
        if model.startswith("pfet"):
            lines += [f"vg{name} g{name} 0 dc {corner.vdd - vgs:.6g} ac 1", f"vd{name} d{name} 0 {corner.vdd - vds:.6g}",
                      f"x{name} d{name} g{name} s s {device}"]
        else:
            lines += [f"vg{name} g{name} 0 dc {vgs:.6g} ac 1", f"vd{name} d{name} 0 {vds:.6g}",
                      f"x{name} d{name} g{name} 0 0 {device}"]

    count = len(RESISTORS) * len(RESISTOR_LENGTHS)
    lines += [".control", "op"]
    lines += [f"let ir{i} = i(vr{i})" for i in range(count)]
    lines += [f"let {param} = {_probe(param)}" for param in ("cgg", "cgd")]
    lines.append("write operating.raw " + " ".join(f"ir{i}" for i in range(count)) + " cgg cgd")
    lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
    lines += [f"let ic{i} = imag(i(vc{i}))" for i in range(len(MIM_SIDES))]
    lines += ["let igate = imag(i(vg))", "let idrain = imag(i(vgn))"]
    lines += [f"let i{name} = imag(i(vg{name}))" for name in GATES]
    lines += ["write ac.raw " + " ".join(f"ic{i}" for i in range(len(MIM_SIDES))) + " igate idrain "
              + " ".join(f"i{name}" for name in GATES),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(setup, corner, folder):
    """Rows of one corner: (element, quantity, value, unit)."""
    folder = prepare(setup, folder)
    results = run_deck(setup, folder, "passives", deck(setup.kit, corner), ["operating.raw", "ac.raw"])
    path = folder / "passives.sp"
    rows = []

    for k, element in enumerate(RESISTORS):
        resistances = []
        for j, length in enumerate(RESISTOR_LENGTHS):
            current = abs(scalar(results, "operating.raw", f"ir{k * len(RESISTOR_LENGTHS) + j}", path))
            if current <= 0:
                raise GodwitError(f"{path}: {element} at L {length:g} carries no current")
            resistances.append(RESISTOR_VOLTAGE / current)
        slope = (resistances[1] - resistances[0]) / (RESISTOR_LENGTHS[1] - RESISTOR_LENGTHS[0])
        rows += [(element, "ohm_per_um", slope, "ohm/um"),
                 (element, "ohm_end", resistances[0] - slope * RESISTOR_LENGTHS[0], "ohm")]

    omega = 2 * math.pi * FREQUENCY
    capacitances = [abs(scalar(results, "ac.raw", f"ic{i}", path)) / omega for i in range(len(MIM_SIDES))]
    terms = np.array([[side * side, 4 * side] for side in MIM_SIDES])
    area, perimeter = np.linalg.solve(terms, capacitances)
    rows += [(MIM, "f_per_um2", float(area), "F/um^2"), (MIM, "f_per_um", float(perimeter), "F/um")]

    # a source's current flows from its positive node through it, so the gate takes -i
    for param in ("cgg", "cgd"):
        rows.append((PASS, param, abs(scalar(results, "operating.raw", param, path)) / PASS_WIDTH, "F/um"))
    rows.append((PASS, "cgg_total", -scalar(results, "ac.raw", "igate", path) / omega / PASS_WIDTH, "F/um"))
    rows.append((PASS, "cgd_total", scalar(results, "ac.raw", "idrain", path) / omega / PASS_WIDTH, "F/um"))
    for name, (model, _, _) in GATES.items():
        rows.append((f"{model}_{name}", "cgg_per_um2", -scalar(results, "ac.raw", f"i{name}", path) / omega
                     / (GATE_WIDTH * GATE_LENGTH), "F/um^2"))
    return rows


def passives_text(kit, rows):
    head = [f"# written by godwit passives --kit {kit}", UNITS, ",".join(FIELDS)]
    body = [f"{corner},{element},{quantity},{value:.6g},{unit}" for corner, element, quantity, value, unit in rows]
    return "\n".join(head + body) + "\n"


def read_passives(path):
    """Rows of a passives file as (corner, element, quantity, value, unit), checked line by line."""
    rows = read_rows(path, FIELDS, "godwit passives --kit ", numeric=(3,), key=(0, 1, 2))
    return [tuple(row) for row in rows]


class Passives:
    """Measured passive elements and pass-device capacitances of a kit by corner."""

    def __init__(self, path):
        self.path = Path(path)
        self.rows = read_passives(self.path)
        self._values = {(corner, element, quantity): value for corner, element, quantity, value, _ in self.rows}

    def value(self, corner, element, quantity):
        key = (corner, element, quantity)
        if key not in self._values:
            raise GodwitError(f"{self.path}: no row for corner {corner}, {element} {quantity}")
        return self._values[key]


def load_passives(root, kit):
    _check_kit(kit)
    return Passives(Path(root) / "char" / kit / "passives.csv")


def run(kit, root, say=print):
    """Measure every locked corner of a kit and write char/<kit>/passives.csv.

    Nothing is written unless every run succeeds.
    """
    _check_kit(kit)
    setup = char_setup(kit)
    root = Path(root)
    chosen = corners(setup, root)
    for corner in chosen:
        includes(kit, corner)

    rows = []
    for number, corner in enumerate(chosen, start=1):
        started = time.monotonic()
        found = measure(setup, corner, root / "build" / "passives" / kit / corner.name)
        rows += [(corner.name, "corner", "vdd", corner.vdd, "V"), (corner.name, "corner", "temp", corner.temp, "C"),
                 (corner.name, "corner", "res", SETTINGS[corner.res], "level"),
                 (corner.name, "corner", "cap", SETTINGS[corner.cap], "level")]
        rows += [(corner.name, *row) for row in found]
        say(f"godwit passives: {kit} {corner.name} done in {time.monotonic() - started:.1f} s "
            f"({number} of {len(chosen)})")

    target = root / "char" / kit / "passives.csv"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(passives_text(kit, rows))
    say(f"godwit passives: wrote {target}")


def check_settings(passives, corners):
    """Every corner of the limits file was measured at its own supply, temperature and res and cap levels."""
    for corner in corners:
        wanted = {"vdd": corner.vdd, "temp": corner.temp, "res": SETTINGS[corner.res], "cap": SETTINGS[corner.cap]}
        for key, value in wanted.items():
            if passives.value(corner.name, "corner", key) != value:
                raise GodwitError(f"{passives.path}: corner {corner.name} was measured at {key} "
                                  f"{passives.value(corner.name, 'corner', key):g}, not the {value:g} of the limits "
                                  "file; run godwit passives")
