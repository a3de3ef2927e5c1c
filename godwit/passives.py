import math
import time
from pathlib import Path

import numpy as np

from .corners import read_corners, read_kit_crossings
from .errors import GodwitError
from .files import read_rows
from .kits import PROCESSES, RECIPES, char_setup, recipe as find_recipe
from .ngspice import expand, prepare, run_deck, scalar

FIELDS = ("corner", "element", "quantity", "value", "unit")

RESISTOR_LENGTHS = (10.0, 50.0)
RESISTOR_VOLTAGE = 0.1
MIM_SIDES = (10.0, 30.0)
FREQUENCY = 1e6
GATE_WIDTH = 10.0
GATE_LENGTH = 1.0


def units_text(kit):
    """The second line of a passives file: what each row means and how it was measured."""
    recipe = RECIPES[kit]
    mim, device = recipe.mim[0], recipe.pass_device
    codes = ", ".join(f"{level} {code}" for level, code in sorted(recipe.settings.items(), key=lambda item: item[1]))
    gates = [recipe.gate_element(name) for name in recipe.gates]
    return (f"# corner: the supply, temperature and res and cap levels measured at ({codes}); "
            f"resistors: R = ohm_end + ohm_per_um L from L {RESISTOR_LENGTHS[0]:g} and {RESISTOR_LENGTHS[1]:g} um "
            f"with {RESISTOR_VOLTAGE:g} V across and the body at the low end; "
            f"{mim}: C = f_per_um2 W L + f_per_um 2 (W + L) in F from {MIM_SIDES[0]:g} and {MIM_SIDES[1]:g} um squares "
            f"at {FREQUENCY / 1e6:g} MHz; {device}_l<L>: W {GATE_WIDTH:g} um, L "
            f"{', '.join(f'{length:g}' for length in recipe.pass_lengths)} um, one finger, "
            f"VSG {recipe.vsg:g} V and VSD {recipe.vsd:g} V from the corner's supply, capacitances in F per um of "
            f"width, {recipe.note}, cgg_total and cgd_total from the gate current at {FREQUENCY / 1e6:g} MHz "
            "(overlap included, cgd_total = -dQg/dVd); "
            f"{', '.join(gates[:-1])} and {gates[-1]}: the gate capacitance of W {GATE_WIDTH:g} um, "
            f"L {GATE_LENGTH:g} um per um^2 of gate, overlap included, at |VGS| and |VDS| of "
            + ", ".join(f"{vgs:g} and {vds:g} V" for _, vgs, vds in recipe.gates.values()))


def locked_corners(setup, root):
    """The locked corners of the kit's limits file."""
    return read_corners(Path(root) / setup.limits, processes=PROCESSES, levels=tuple(RECIPES[setup.kit].levels))


def corners(setup, root):
    """The locked corners of the kit's limits file, then the crossings of specs/<kit>.toml."""
    locked = locked_corners(setup, root)
    return [*locked, *read_kit_crossings(root, setup.kit, locked, Path(root) / setup.limits)]


def _checked(paths, corner):
    for path in paths:
        if not Path(path).is_file():
            raise GodwitError(f"{path}: no such file; corner {corner.name} (process {corner.process}, "
                              f"res {corner.res}, cap {corner.cap}) needs it")
    return paths


def includes(kit, corner):
    """The model lines of a corner, in the order of the kit's own library sections."""
    levels = RECIPES[kit].levels
    if kit == "sg13g2":
        models = Path(expand("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"))
        sections = ((models / "cornerMOSlv.lib", f"mos_{corner.process}"),
                    (models / "cornerRES.lib", f"res_{levels[corner.res]}"),
                    (models / "cornerCAP.lib", f"cap_{levels[corner.cap]}"))
        _checked([path for path, _ in sections], corner)
        return [f".lib {path} {section}" for path, section in sections]
    combined = Path(expand("$PDK_ROOT/sky130A/libs.tech/combined"))
    rescap = f"res_{corner.res}__cap_{corner.cap}"
    names = [f"continuous/parameters_fet_{corner.process}.spice",
             f"continuous/parameters_res_{levels[corner.res]}.spice",
             f"continuous/parameters_cap_{levels[corner.cap]}.spice",
             *(f"continuous/models_{group}.spice"
               for group in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
             f"corners/{corner.process}.spice",
             f"corners/{corner.process}/specialized_cells.spice",
             f"rescap/{rescap}.spice",
             f"rescap/{rescap}__lin.spice"]
    paths = _checked([combined / name for name in names], corner)
    return [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
            ".param process_mc_factor=1", ".param mismatch_factor=1"] + [f".include {path}" for path in paths]


def deck(kit, corner):
    recipe = RECIPES[kit]
    setup = char_setup(kit)
    devices = {device.name: device for device in setup.devices}

    def instance(name, d, g, s, b, device, length):
        return setup.instance.format(name=name, d=d, g=g, s=s, b=b, model=devices[device].model, w=GATE_WIDTH,
                                     l=length)

    lines = [f"* passives of {kit} at {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C, "
             f"res {corner.res}, cap {corner.cap})"]
    lines += includes(kit, corner)
    lines.append(f".temp {corner.temp:g}")

    lines.append("* resistors")
    for k, resistor in enumerate(recipe.resistors.values()):
        for j, length in enumerate(RESISTOR_LENGTHS):
            i = k * len(RESISTOR_LENGTHS) + j
            lines += [f"vr{i} r{i} 0 {RESISTOR_VOLTAGE:g}", resistor.format(name=f"xr{i}", a=f"r{i}", b="0", l=length)]

    lines.append("* mim capacitors")
    for i, side in enumerate(MIM_SIDES):
        lines += [f"vc{i} c{i} 0 dc 0 ac 1", recipe.mim[1].format(name=f"xc{i}", a=f"c{i}", b="0", w=side, l=side)]

    # The second pass device is driven at its drain, so the first one's gate current gives cgg
    # and the second one's gives cgd, both with overlap.
    lines.append("* pass device at each measured length")
    gate, drain = corner.vdd - recipe.vsg, corner.vdd - recipe.vsd
    lines.append(f"vs s 0 {corner.vdd:g}")
    for i, length in enumerate(recipe.pass_lengths):
        lines += [f"vg{i} g{i} 0 dc {gate:.6g} ac 1", f"vd{i} d{i} 0 {drain:.6g}",
                  instance(f"xm{i}", f"d{i}", f"g{i}", "s", "s", recipe.pass_device, length),
                  f"vgn{i} gn{i} 0 {gate:.6g}", f"vdn{i} dn{i} 0 dc {drain:.6g} ac 1",
                  instance(f"xn{i}", f"dn{i}", f"gn{i}", "s", "s", recipe.pass_device, length)]

    # devices of the OTA driven at their gates: the input device, which loads the divider's tap,
    # and a mirror device of each type, whose gates load the mirror nodes
    lines.append("* gate capacitances")
    for name, (device, vgs, vds) in recipe.gates.items():
        if devices[device].polarity < 0:
            lines += [f"vg{name} g{name} 0 dc {corner.vdd - vgs:.6g} ac 1", f"vd{name} d{name} 0 {corner.vdd - vds:.6g}",
                      instance(f"x{name}", f"d{name}", f"g{name}", "s", "s", device, GATE_LENGTH)]
        else:
            lines += [f"vg{name} g{name} 0 dc {vgs:.6g} ac 1", f"vd{name} d{name} 0 {vds:.6g}",
                      instance(f"x{name}", f"d{name}", f"g{name}", "0", "0", device, GATE_LENGTH)]

    count = len(recipe.resistors) * len(RESISTOR_LENGTHS)
    lines += [".control", "op"]
    lines += [f"let ir{i} = i(vr{i})" for i in range(count)]
    pass_params = []
    for i in range(len(recipe.pass_lengths)):
        probe = setup.probe.format(name=f"xm{i}", model=devices[recipe.pass_device].model, param="{param}")
        lines += [f"let {param}{i} = {probe.format(param=param)}" for param in ("cgg", "cgd")]
        pass_params += [f"cgg{i}", f"cgd{i}"]
    lines.append("write operating.raw " + " ".join(f"ir{i}" for i in range(count)) + " " + " ".join(pass_params))
    lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
    lines += [f"let ic{i} = imag(i(vc{i}))" for i in range(len(MIM_SIDES))]
    for i in range(len(recipe.pass_lengths)):
        lines += [f"let igate{i} = imag(i(vg{i}))", f"let idrain{i} = imag(i(vgn{i}))"]
    lines += [f"let i{name} = imag(i(vg{name}))" for name in recipe.gates]
    lines += ["write ac.raw " + " ".join(f"ic{i}" for i in range(len(MIM_SIDES)))
              + "".join(f" igate{i} idrain{i}" for i in range(len(recipe.pass_lengths))) + " "
              + " ".join(f"i{name}" for name in recipe.gates),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(setup, corner, folder):
    """Rows of one corner: (element, quantity, value, unit)."""
    recipe = RECIPES[setup.kit]
    folder = prepare(setup, folder)
    results = run_deck(setup, folder, "passives", deck(setup.kit, corner), ["operating.raw", "ac.raw"])
    path = folder / "passives.sp"
    rows = []

    for k, element in enumerate(recipe.resistors):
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
    mim = recipe.mim[0]
    capacitances = [abs(scalar(results, "ac.raw", f"ic{i}", path)) / omega for i in range(len(MIM_SIDES))]
    terms = np.array([[side * side, 4 * side] for side in MIM_SIDES])
    area, perimeter = np.linalg.solve(terms, capacitances)
    rows += [(mim, "f_per_um2", float(area), "F/um^2"), (mim, "f_per_um", float(perimeter), "F/um")]

    # a source's current flows from its positive node through it, so the gate takes -i
    for i, length in enumerate(recipe.pass_lengths):
        device = recipe.pass_element(length)
        for param in ("cgg", "cgd"):
            rows.append((device, param, abs(scalar(results, "operating.raw", f"{param}{i}", path)) / GATE_WIDTH,
                         "F/um"))
        rows.append((device, "cgg_total", -scalar(results, "ac.raw", f"igate{i}", path) / omega / GATE_WIDTH, "F/um"))
        rows.append((device, "cgd_total", scalar(results, "ac.raw", f"idrain{i}", path) / omega / GATE_WIDTH, "F/um"))
    for name in recipe.gates:
        rows.append((recipe.gate_element(name), "cgg_per_um2", -scalar(results, "ac.raw", f"i{name}", path) / omega
                     / (GATE_WIDTH * GATE_LENGTH), "F/um^2"))
    return rows


def passives_text(kit, rows):
    head = [f"# written by godwit passives --kit {kit}", units_text(kit), ",".join(FIELDS)]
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
        # read_rows has checked that the first line names the generator and its kit
        self.kit = self.path.read_text().splitlines()[0].split("--kit", 1)[1].strip()
        if self.kit not in RECIPES:
            raise GodwitError(f"{self.path}: written for kit {self.kit!r}, whose passives are not built")

    def value(self, corner, element, quantity):
        key = (corner, element, quantity)
        if key not in self._values:
            raise GodwitError(f"{self.path}: no row for corner {corner}, {element} {quantity}")
        return self._values[key]


def load_passives(root, kit):
    find_recipe(kit)
    passives = Passives(Path(root) / "char" / kit / "passives.csv")
    if passives.kit != kit:
        raise GodwitError(f"{passives.path}: written for kit {passives.kit}, not {kit}")
    return passives


def run(kit, root, say=print):
    """Measure every locked corner and crossing of a kit and write char/<kit>/passives.csv.

    Nothing is written unless every run succeeds.
    """
    find_recipe(kit)
    setup = char_setup(kit)
    root = Path(root)
    chosen = corners(setup, root)
    for corner in chosen:
        includes(kit, corner)

    rows = []
    for number, corner in enumerate(chosen, start=1):
        started = time.monotonic()
        found = measure(setup, corner, root / "build" / "passives" / kit / corner.name)
        settings = RECIPES[kit].settings
        rows += [(corner.name, "corner", "vdd", corner.vdd, "V"), (corner.name, "corner", "temp", corner.temp, "C"),
                 (corner.name, "corner", "res", settings[corner.res], "level"),
                 (corner.name, "corner", "cap", settings[corner.cap], "level")]
        rows += [(corner.name, *row) for row in found]
        say(f"godwit passives: {kit} {corner.name} done in {time.monotonic() - started:.1f} s "
            f"({number} of {len(chosen)})")

    target = root / "char" / kit / "passives.csv"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(passives_text(kit, rows))
    say(f"godwit passives: wrote {target}")


def check_settings(passives, corners):
    """Every corner and crossing was measured at its own supply, temperature and res and cap levels."""
    settings = RECIPES[passives.kit].settings
    for corner in corners:
        if corner.res not in settings or corner.cap not in settings:
            raise GodwitError(f"{passives.path}: corner {corner.name}: res {corner.res!r} or cap {corner.cap!r} is not "
                              f"a level of the {passives.kit} passives ({', '.join(settings)})")
        wanted = {"vdd": corner.vdd, "temp": corner.temp, "res": settings[corner.res], "cap": settings[corner.cap]}
        for key, value in wanted.items():
            if passives.value(corner.name, "corner", key) != value:
                raise GodwitError(f"{passives.path}: corner {corner.name} was measured at {key} "
                                  f"{passives.value(corner.name, 'corner', key):g}, not the {value:g} of the limits "
                                  "file or the specs file; run godwit passives")
