import math
import os
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .corners import read_corners, read_kit_crossings, table_conditions
from .errors import GodwitError
from .files import read_rows
from .kits import PROCESSES, ROOM, char_setup
from .ngspice import expand, prepare, run_deck, scalar

# Every voltage in the tables is a magnitude referred to the source (VGS, VDS, VSB for
# NMOS, VSG, VSD, VBS for PMOS), and every current and conductance is positive.
COLUMNS = ("l", "vds", "vsb", "vgs", "id_w", "gm_id", "gds_id", "vth", "vdsat")
SUMMARY = ("device", "condition", "process", "temp", "vdd", "l", "vds", "vth", "vth_model",
           "beta_prime", "id_bias", "kf", "af", "svg_10hz")
OVERDRIVE = 0.2
FINE_STEP = 0.001
NOISE_POINTS = (10.0, 1e3, 1e8)
MAX_TABLE_BYTES = 1_000_000
# ID/W times L in A/m um at the constant-current threshold, 100 nA W/L
THRESHOLD_DENSITY = 0.1
# The width correction: one finger at each of WIDTH_COUNT widths spaced in log from the kit's least
# width to the tables' width, at VSB 0 and at the tables' drain voltages from WIDTH_VDS, near the
# saturation edge, to the kit's threshold VDS, deep in saturation. At each overdrive of LEVELS (V) above
# the table-width curve's constant-current threshold, the correction is the VGS that the finger needs
# for the same ID/W, less the table-width curve's VGS.
WIDTH_COUNT = 13
WIDTH_VDS = 0.15
LEVELS = (-0.2, -0.15, -0.1, -0.05, 0.0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6)
WIDTH_COLUMNS = ("l", "vds", "w", *(f"s{round(level * 1e3):+d}" for level in LEVELS))


@dataclass(frozen=True)
class Condition:
    name: str
    process: str
    vdd: float
    temp: float


def conditions(setup, root):
    """The locked corners of the kit's limits file, then each process corner at nominal supply and
    27 C, then each crossing of specs/<kit>.toml at a process and temperature that no locked corner
    has."""
    path = Path(root) / setup.limits
    locked = read_corners(path, processes=tuple(setup.sections))
    found = [Condition(corner.name, corner.process, corner.vdd, corner.temp) for corner in locked]
    for process in PROCESSES:
        if any(c.process == process and c.vdd == setup.supply and c.temp == ROOM for c in found):
            continue
        if any(c.name == process for c in found):
            raise GodwitError(f"{path}: corner {process} is not {process} at {setup.supply} V and {ROOM} C, "
                              "so the process corner of that name can't be added")
        found.append(Condition(process, process, setup.supply, ROOM))
    crossings = read_kit_crossings(root, setup.kit, locked, path)
    tables = table_conditions(locked, crossings)
    found += [Condition(crossing.name, crossing.process, crossing.vdd, crossing.temp)
              for crossing in crossings if tables[crossing.name] == crossing.name]
    names = [c.name for c in found]
    if len(set(names)) != len(names):
        raise GodwitError(f"{path}: corner names repeat: {', '.join(names)}")
    return found


# decks

def _trace(setup, traces, deck, name, param, model):
    key = setup.probe.format(name=name, model=model, param=setup.params[param])
    if key not in traces:
        raise GodwitError(f"{deck}: no trace {key} in the results")
    values = np.abs(traces[key])
    if not np.all(np.isfinite(values)):
        raise GodwitError(f"{deck}: trace {key} is not finite")
    return values


def _header(setup, condition, device, title):
    library = expand(setup.library)
    return [f"* {title}: {device.name} at {condition.name}",
            f".lib {library} {setup.sections[condition.process]}",
            f".temp {condition.temp:g}"]


def _instance(setup, device, name, d, g, s, b, length):
    return setup.instance.format(name=name, d=d, g=g, s=s, b=b, model=device.model, w=setup.width, l=length)


def sweep_deck(setup, condition, device):
    p = device.polarity
    lines = _header(setup, condition, device, "gm/ID tables")
    lines.append("vg g 0 0")
    lines += [f"vd{j} d{j} 0 {p * vds:g}" for j, vds in enumerate(setup.vds)]
    lines += [f"vb{k} b{k} 0 {-p * vsb:g}" for k, vsb in enumerate(setup.vsb)]
    saves = []
    for i, length in enumerate(setup.lengths):
        for j in range(len(setup.vds)):
            for k in range(len(setup.vsb)):
                name = f"x{i}_{j}_{k}"
                lines.append(_instance(setup, device, name, f"d{j}", "g", "0", f"b{k}", length))
                saves += [setup.probe.format(name=name, model=device.model, param=setup.params[param])
                          for param in ("id", "gm", "gds", "vth", "vdsat")]
    lines += [".save " + " ".join(saves[n:n + 5]) for n in range(0, len(saves), 5)]
    lines.append(f".dc vg 0 {p * setup.vgs_max:g} {p * setup.vgs_step:g}")
    return "\n".join(lines + [".end"]) + "\n"


def threshold_deck(setup, condition, device):
    p = device.polarity
    lines = _header(setup, condition, device, "threshold sweep")
    lines += ["vg g 0 0", f"vd d 0 {p * setup.vds_threshold:g}"]
    for i, length in enumerate(setup.lengths):
        lines.append(_instance(setup, device, f"x{i}", "d", "g", "0", "0", length))
    lines.append(".save " + " ".join(setup.probe.format(name=f"x{i}", model=device.model, param=setup.params["id"])
                                     for i in range(len(setup.lengths))))
    lines.append(f".dc vg 0 {p * setup.vgs_max:g} {p * FINE_STEP:g}")
    return "\n".join(lines + [".end"]) + "\n"


def measured_widths(setup):
    """The finger widths of the width correction in um, on a 0.01 um grid, the tables' width last."""
    return tuple(sorted({round(float(w), 2) for w in np.geomspace(setup.width_min, setup.width, WIDTH_COUNT)}))


def width_vds(setup):
    """The drain voltages of the width correction: the tables' from WIDTH_VDS to the threshold VDS, and that."""
    return tuple(sorted({vds for vds in setup.vds if WIDTH_VDS <= vds < setup.vds_threshold} | {setup.vds_threshold}))


def width_deck(setup, condition, device, refused=()):
    """One finger of each measured width at each length and drain voltage of the correction, VSB 0, less
    the (length, width) indices in refused, which the kit's model refuses."""
    p = device.polarity
    lines = _header(setup, condition, device, "width correction")
    lines.append("vg g 0 0")
    lines += [f"vd{j} d{j} 0 {p * vds:g}" for j, vds in enumerate(width_vds(setup))]
    saves = []
    for i, length in enumerate(setup.lengths):
        for j in range(len(width_vds(setup))):
            for k, width in enumerate(measured_widths(setup)):
                if (i, k) in refused:
                    continue
                name = f"x{i}_{j}_{k}"
                lines.append(setup.instance.format(name=name, d=f"d{j}", g="g", s="0", b="0", model=device.model,
                                                   w=width, l=length))
                saves.append(setup.probe.format(name=name, model=device.model, param=setup.params["id"]))
    lines += [".save " + " ".join(saves[n:n + 5]) for n in range(0, len(saves), 5)]
    lines.append(f".dc vg 0 {p * setup.vgs_max:g} {p * setup.vgs_step:g}")
    return "\n".join(lines + [".end"]) + "\n"


def bias_deck(setup, condition, device, points, noise=True):
    """Operating point, and input-referred noise if asked, of one device per point (W, L, VGS, VDS, VSB).

    The drain current is read through a current-controlled source, which is noiseless,
    so the input noise referred to the gate source is the device's own.
    """
    p = device.polarity
    lines = _header(setup, condition, device, "operating point and noise")
    for i, (width, length, vgs, vds, vsb) in enumerate(points):
        lines += [f"vg{i} g{i} 0 dc {p * vgs:.6f} ac 1",
                  f"vd{i} d{i} 0 {p * vds:.6f}",
                  f"vb{i} b{i} 0 {-p * vsb:.6f}",
                  setup.instance.format(name=f"x{i}", d=f"d{i}", g=f"g{i}", s="0", b=f"b{i}",
                                        model=device.model, w=width, l=length),
                  f"h{i} o{i} 0 vd{i} 1"]
    lines += [".control", "op"]
    vectors = []
    for i in range(len(points)):
        for param in ("id", "gm", "gds", "vth"):
            probe = setup.probe.format(name=f"x{i}", model=device.model, param=setup.params[param])
            lines.append(f"let {param}{i} = {probe}")
            vectors.append(f"{param}{i}")
    lines.append("write operating.raw " + " ".join(vectors))
    if noise:
        for i in range(len(points)):
            lines += [f"noise v(o{i}) vg{i} dec 1 1 1e8", f"setplot noise{2 * i + 1}",
                      f"write noise{i}.raw inoise_spectrum"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def operate(setup, condition, device, folder, points, noise=True):
    """Run bias_deck and return, per point, its |ID|, gm, gds, model VTH and, with noise, its spectrum."""
    outputs = ["operating.raw"] + ([f"noise{i}.raw" for i in range(len(points))] if noise else [])
    results = run_deck(setup, folder, "bias", bias_deck(setup, condition, device, points, noise), outputs)
    found = []
    for i in range(len(points)):
        values = {param: abs(scalar(results, "operating.raw", f"{param}{i}", Path(folder) / "bias.sp"))
                  for param in ("id", "gm", "gds", "vth")}
        if noise:
            values["frequency"] = results[f"noise{i}.raw"]["frequency"]
            values["density"] = results[f"noise{i}.raw"]["inoise_spectrum"]
        found.append(values)
    return found


# extraction

def threshold(vgs, current):
    """VTH where the tangent to sqrt(ID) at its steepest point meets zero, and the VGS of that point."""
    vgs, root = np.asarray(vgs, float), np.sqrt(np.abs(np.asarray(current, float)))
    if vgs.ndim != 1 or vgs.size < 3 or vgs.size != root.size or not np.all(np.diff(vgs) > 0):
        raise GodwitError("threshold: VGS must rise through at least three points, one current each")
    slope = np.diff(root) / np.diff(vgs)
    steepest = int(np.argmax(slope))
    if slope[steepest] <= 0:
        raise GodwitError("threshold: sqrt(ID) never rises with VGS")
    middle = 0.5 * (vgs[steepest] + vgs[steepest + 1])
    level = 0.5 * (root[steepest] + root[steepest + 1])
    return middle - level / slope[steepest], middle


def flicker(frequency, density, width, length):
    """kf and af of S(f) = kf / (W L f^af), fitted at 10 Hz and 1 kHz after the white floor at 100 MHz.

    density is the input-referred noise in V/sqrt(Hz); kf comes out in V^2 um^2.
    """
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    power = {}
    for point in NOISE_POINTS:
        match = np.flatnonzero(np.isclose(frequency, point, rtol=1e-6))
        if match.size != 1:
            raise GodwitError(f"flicker: no noise point at {point:g} Hz")
        power[point] = density[match[0]] ** 2
    low, high, white = (power[point] for point in NOISE_POINTS)
    low, high = low - white, high - white
    if low <= 0 or high <= 0 or low <= high:
        raise GodwitError("flicker: the density does not fall from 10 Hz to 1 kHz above its white floor")
    af = math.log10(low / high) / math.log10(NOISE_POINTS[1] / NOISE_POINTS[0])
    kf = low * NOISE_POINTS[0] ** af * width * length
    return kf, af


def width_shifts(vgs, reference, found, length):
    """The VGS shift of a narrower finger at each overdrive of LEVELS above the reference's threshold.

    vgs rises; reference and found are ID/W (A/m) of the tables' width and of the narrower finger, and
    length is L in um. The threshold is the reference's constant-current one (ID = 100 nA W/L), as the
    tables define it. The shift at a level is the VGS at which the finger carries the reference's ID/W
    at that level, less the reference's VGS there. A level that either curve does not reach in the
    sweep (a leaky or a weak curve) takes the shift of the nearest level that both reach.
    """
    vgs, reference, found = (np.asarray(values, float) for values in (vgs, reference, found))
    if vgs.ndim != 1 or vgs.size < 3 or reference.shape != vgs.shape or found.shape != vgs.shape \
            or not np.all(np.diff(vgs) > 0):
        raise GodwitError("width shift: VGS must rise through at least three points, one current of each width each")
    if np.any(reference <= 0) or np.any(found <= 0):
        raise GodwitError("width shift: a current is not positive")
    log_reference, log_found = np.log(reference), np.log(found)
    if np.any(np.diff(log_reference) <= 0) or np.any(np.diff(log_found) <= 0):
        raise GodwitError("width shift: a current does not rise with VGS throughout")
    level = math.log(THRESHOLD_DENSITY / length)
    if not level < log_reference[-1]:
        raise GodwitError("width shift: the reference does not rise through ID = 100 nA W/L in the sweep")
    if log_reference[0] >= level:
        # leakier than the criterion at VGS 0, as the tables extrapolate such a curve's threshold
        slope = (log_reference[1] - log_reference[0]) / (vgs[1] - vgs[0])
        threshold = float(vgs[0] - (log_reference[0] - level) / slope)
    else:
        threshold = float(np.interp(level, log_reference, vgs))
    shifts = []
    for overdrive in LEVELS:
        gate = threshold + overdrive
        if not vgs[0] <= gate <= vgs[-1]:
            shifts.append(None)
            continue
        wanted = float(np.interp(gate, vgs, log_reference))
        if not log_found[0] <= wanted <= log_found[-1]:
            shifts.append(None)
            continue
        shifts.append(float(np.interp(wanted, log_found, vgs)) - gate)
    reached = [n for n, shift in enumerate(shifts) if shift is not None]
    if len(reached) < 3:
        raise GodwitError(f"width shift: fewer than three of the overdrives {', '.join(f'{v:g}' for v in LEVELS)} V "
                          "are reached by both curves")
    return tuple(shift if shift is not None else shifts[min(reached, key=lambda m: abs(m - n))]
                 for n, shift in enumerate(shifts))


# the parameter check of a device model that stops ngspice, and the instance that it names
REFUSAL = re.compile(r"Fatal: (?P<reason>[^\n]*)\n(?:[^\n]*\n){0,2}?[^\n]*device instance \w\.x(?P<i>\d+)_\d+_(?P<k>\d+)\.")
# the most (length, width) pairs of one deck that the kit's model may refuse before the deck fails
MAX_REFUSED = 12


def refusal(log):
    """(length index, width index, reason) of the instance whose model parameters stopped ngspice, or None."""
    found = REFUSAL.search(log)
    return None if found is None else (int(found["i"]), int(found["k"]), found["reason"].strip())


def width_rows(setup, results, deck, device, refused=()):
    """The width correction's rows (l, vds, w and the shift at each level) from the width deck's results,
    with none for the (length, width) indices in refused."""
    vgs = np.abs(results["v-sweep"])
    widths = measured_widths(setup)
    rows = []
    for i, length in enumerate(setup.lengths):
        for j, vds in enumerate(width_vds(setup)):
            def density(k):
                return _trace(setup, results, deck, f"x{i}_{j}_{k}", "id", device.model) / (widths[k] * 1e-6)

            if (i, len(widths) - 1) in refused:
                raise GodwitError(f"{deck}: the kit's model refuses the tables' own width at L {length:g}")
            reference = density(len(widths) - 1)
            for k, width in enumerate(widths[:-1]):
                if (i, k) in refused:
                    continue
                try:
                    rows.append((length, vds, width, *width_shifts(vgs, reference, density(k), length)))
                except GodwitError as error:
                    raise GodwitError(f"{deck}: L {length:g} VDS {vds:g} W {width:g}: {error}") from None
            rows.append((length, vds, widths[-1], *(0.0 for _ in LEVELS)))
    return rows


def characterise(setup, condition, device, folder):
    """Tables and summary rows of one device at one condition."""
    folder = prepare(setup, folder)
    started = time.monotonic()

    results = run_deck(setup, folder, "sweep", sweep_deck(setup, condition, device), ["sweep.raw"])["sweep.raw"]
    vgs = np.abs(results["v-sweep"])
    rows = []
    for i, length in enumerate(setup.lengths):
        for j, vds in enumerate(setup.vds):
            for k, vsb in enumerate(setup.vsb):
                name = f"x{i}_{j}_{k}"
                values = {param: _trace(setup, results, folder / "sweep.sp", name, param, device.model)
                          for param in ("id", "gm", "gds", "vth", "vdsat")}
                current = values["id"]
                if np.any(current <= 0):
                    raise GodwitError(f"{folder / 'sweep.sp'}: {name} carries no current at some VGS")
                for n, gate in enumerate(vgs):
                    rows.append((length, vds, vsb, gate, current[n] / (setup.width * 1e-6),
                                 values["gm"][n] / current[n], values["gds"][n] / current[n],
                                 values["vth"][n], values["vdsat"][n]))

    results = run_deck(setup, folder, "threshold", threshold_deck(setup, condition, device),
                       ["threshold.raw"])["threshold.raw"]
    fine = np.abs(results["v-sweep"])
    thresholds = []
    for i, length in enumerate(setup.lengths):
        current = _trace(setup, results, folder / "threshold.sp", f"x{i}", "id", device.model)
        vth, steepest = threshold(fine, current)
        if steepest - vth >= setup.vds_threshold:
            raise GodwitError(f"{folder / 'threshold.sp'}: L {length:g}: the steepest point is not saturated")
        thresholds.append(vth)

    points = [(setup.width, length, vth + OVERDRIVE, setup.vds_threshold, 0.0)
              for length, vth in zip(setup.lengths, thresholds)]
    found = operate(setup, condition, device, folder, points)
    summary = []
    for length, vth, values in zip(setup.lengths, thresholds, found):
        kf, af = flicker(values["frequency"], values["density"], setup.width, length)
        beta = 2 * values["id"] * length / (setup.width * OVERDRIVE ** 2)
        density = float(np.interp(10.0, values["frequency"], values["density"]))
        summary.append({"device": device.name, "condition": condition.name, "process": condition.process,
                        "temp": condition.temp, "vdd": condition.vdd, "l": length, "vds": setup.vds_threshold,
                        "vth": vth, "vth_model": values["vth"], "beta_prime": beta, "id_bias": values["id"],
                        "kf": kf, "af": af, "svg_10hz": density})
    return rows, summary, width_correction(setup, condition, device, folder), time.monotonic() - started


def width_correction(setup, condition, device, folder):
    """The width correction's rows of one device at one condition, and a note of each (length, width) pair
    that the kit's model refuses, which the deck is run again without."""
    refused = {}
    while True:
        try:
            results = run_deck(setup, folder, "widths", width_deck(setup, condition, device, refused),
                               ["widths.raw"])["widths.raw"]
            break
        except GodwitError:
            log = folder / "widths.log"
            found = refusal(log.read_text(errors="replace")) if log.is_file() else None
            if found is None or (found[0], found[1]) in refused or len(refused) >= MAX_REFUSED:
                raise
            refused[(found[0], found[1])] = found[2]
    rows = width_rows(setup, results, folder / "widths.sp", device, refused)
    widths = measured_widths(setup)
    notes = [f"L {setup.lengths[i]:g} W {widths[k]:g}: {reason}" for (i, k), reason in sorted(refused.items())]
    return rows, notes


# files

def _format(value):
    return f"{value:.5g}"


def table_text(setup, condition, device, rows):
    head = [f"# written by godwit char --kit {setup.kit}",
            f"# {device.model} at {condition.name} ({condition.process}, {condition.temp:g} C, vdd {condition.vdd:g} V), "
            f"W {setup.width:g} um in one finger; l in um, voltages in V as source-referred magnitudes, "
            "id_w in A/m, gm_id and gds_id in 1/V",
            ",".join(COLUMNS)]
    body = [",".join(_format(value) for value in row) for row in rows]
    text = "\n".join(head + body) + "\n"
    size = len(text.encode())
    if size > MAX_TABLE_BYTES:
        raise GodwitError(f"char/{setup.kit}/{condition.name}/{device.name}.csv: {size} bytes, over the "
                          f"{MAX_TABLE_BYTES} allowed; the grid is too fine")
    return text


def widths_name(device_name):
    return f"{device_name}_widths.csv"


def widths_text(setup, condition, device, rows, refused=()):
    head = [f"# written by godwit char --kit {setup.kit}",
            f"# {device.model} at {condition.name} ({condition.process}, {condition.temp:g} C, vdd {condition.vdd:g} V): "
            f"one finger of width w (um) at length l (um), VDS vds (V) and VSB 0 against W {setup.width:g} um in "
            "one finger: s<mV> is the VGS (V, a source-referred magnitude) that the finger needs for the ID/W that "
            f"the {setup.width:g} um finger carries <mV> above its constant-current threshold (ID = 100 nA W/L), "
            "less that finger's VGS"]
    head += [f"# the kit's model refuses {note}, so no row is measured there" for note in refused]
    head.append(",".join(WIDTH_COLUMNS))
    body = [",".join(_format(value) for value in row) for row in rows]
    return "\n".join(head + body) + "\n"


SUMMARY_UNITS = ("# l in um; vds, vth and vth_model in V as magnitudes; beta_prime in A/V^2 for drawn W/L; "
                 "id_bias in A at VGS = vth + 0.2 V for W 10 um; kf in V^2 um^2 with S(f) = kf / (W L f^af); "
                 "svg_10hz in V/sqrt(Hz) for W 10 um")


def summary_text(setup, rows):
    head = [f"# written by godwit char --kit {setup.kit}", SUMMARY_UNITS, ",".join(SUMMARY)]
    body = [",".join(row[key] if isinstance(row[key], str) else _format(row[key]) for key in SUMMARY)
            for row in rows]
    return "\n".join(head + body) + "\n"


def read_summary(path):
    """Rows of a summary file, each a dict with floats for the figures, every group on the same lengths."""
    rows = [dict(zip(SUMMARY, row)) for row in read_rows(path, SUMMARY, "godwit char", range(3, len(SUMMARY)))]
    groups, conditions = {}, {}
    for row in rows:
        lengths = groups.setdefault((row["device"], row["condition"]), [])
        if row["l"] in lengths:
            raise GodwitError(f"{path}: {row['device']} at {row['condition']} holds L {row['l']:g} twice")
        lengths.append(row["l"])
        where = (row["process"], row["temp"], row["vdd"])
        if conditions.setdefault(row["condition"], where) != where:
            raise GodwitError(f"{path}: condition {row['condition']} is given as more than one process, "
                              "temperature or supply")
    every = {tuple(sorted(lengths)) for lengths in groups.values()}
    if len(every) > 1:
        group, lengths = min(groups.items(), key=lambda item: len(item[1]))
        raise GodwitError(f"{path}: {group[0]} at {group[1]} holds {len(lengths)} lengths, not those of the "
                          "other devices and conditions")
    return rows


def _pick(option, items, names):
    """The items named on the command line, or all of them; an unknown name is refused."""
    if names is None:
        return items
    unknown = [name for name in names if name not in {item.name for item in items}]
    if unknown:
        raise GodwitError(f"--{option}: unknown {option} {', '.join(unknown)}; "
                          f"the {option}s are {', '.join(item.name for item in items)}")
    return [item for item in items if item.name in names]


def run(kit_name, root, jobs=None, only_conditions=None, only_devices=None, work=None, say=print):
    """Characterise a kit and write char/<kit>/. Nothing is written unless every run succeeds."""
    setup = char_setup(kit_name)
    root = Path(root)
    every = conditions(setup, root)
    chosen = _pick("condition", every, only_conditions)
    devices = _pick("device", setup.devices, only_devices)
    target = root / "char" / kit_name
    previous = []
    if only_conditions or only_devices:
        summary_path = target / "summary.csv"
        if summary_path.exists():
            previous = read_summary(summary_path)

    work = Path(work) if work else root / "build" / "char" / kit_name
    if jobs is None:
        jobs = os.cpu_count() or 1
    if jobs < 1:
        raise GodwitError(f"--jobs: {jobs} is not a number of workers")
    tasks = [(condition, device) for condition in chosen for device in devices]
    say(f"godwit char: {kit_name}, {len(tasks)} runs of device and condition on {jobs} workers")
    done = []

    def task(item):
        condition, device = item
        result = characterise(setup, condition, device, work / condition.name / device.name)
        done.append(item)
        say(f"godwit char: {kit_name} {condition.name} {device.name} done in {result[3]:.1f} s "
            f"({len(done)} of {len(tasks)})")
        return result

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(task, tasks))

    texts = {}
    summary = [row for row in previous
               if not any(row["condition"] == c.name and row["device"] == d.name for c, d in tasks)]
    for (condition, device), (rows, rows_summary, widths, _) in zip(tasks, results):
        texts[target / condition.name / f"{device.name}.csv"] = table_text(setup, condition, device, rows)
        texts[target / condition.name / widths_name(device.name)] = widths_text(setup, condition, device, *widths)
        summary += rows_summary
    order = {c.name: n for n, c in enumerate(every)}
    names = {d.name: n for n, d in enumerate(setup.devices)}
    summary.sort(key=lambda row: (names.get(row["device"], 99), order.get(row["condition"], 99), row["l"]))
    texts[target / "summary.csv"] = summary_text(setup, summary)
    for path, text in texts.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    say(f"godwit char: wrote {len(tasks)} tables, their {len(tasks)} width corrections and {target / 'summary.csv'}")
