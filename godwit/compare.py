import csv
import io
import math
from pathlib import Path

import numpy as np

from .char import OVERDRIVE, Condition, operate
from .errors import GodwitError
from .kits import char_setup
from .ngspice import prepare
from .tables import Summary, load

FIELDS = ("device", "figure", "point", "tabled", "simulated", "error", "bound", "unit")
SECOND_OVERDRIVE = 0.3
REFERENCE_LENGTH = 1.0
OFF_GRID = {"l": 0.84, "vsb": 0.15, "above_vth": 0.1123}
FLICKER_DEVICE = (4.0, 1.5)


def _midway(grid, value):
    """The midpoint of the two grid values around value."""
    grid = sorted(grid)
    upper = next(n for n, point in enumerate(grid) if point > value)
    return 0.5 * (grid[upper - 1] + grid[upper])


def compare(kit, root, work, condition_name="tt"):
    """Each kind of tabled figure at one point against a second ngspice run, by device."""
    setup = char_setup(kit)
    root = Path(root)
    summary = Summary(root / "char" / kit / "summary.csv")
    tables = load(root, kit, condition_name)
    rows = [row for row in summary.rows if row["condition"] == condition_name]
    if not rows:
        raise GodwitError(f"{summary.path}: no rows for {condition_name}")
    first = rows[0]
    condition = Condition(condition_name, first["process"], first["vdd"], first["temp"])
    found = []
    for device in setup.devices:
        vth = summary.value(device.name, condition_name, "vth", REFERENCE_LENGTH)
        vth_model = summary.value(device.name, condition_name, "vth_model", REFERENCE_LENGTH)
        beta = summary.value(device.name, condition_name, "beta_prime", REFERENCE_LENGTH)
        found.append((device.name, "vth", f"L {REFERENCE_LENGTH:g} um, VDS {setup.vds_threshold:g} V, "
                      "against ngspice's vth at VGS = VTH + 0.2 V", vth, vth_model, 1e3 * (vth - vth_model), 50, "mV"))

        vds = _midway(setup.vds, setup.vds_threshold / 2)
        vgs = vth + OFF_GRID["above_vth"]
        length, width = FLICKER_DEVICE[1], FLICKER_DEVICE[0]
        vth_flicker = summary.value(device.name, condition_name, "vth", length)
        points = [(setup.width, REFERENCE_LENGTH, vth + SECOND_OVERDRIVE, setup.vds_threshold, 0.0),
                  (setup.width, OFF_GRID["l"], vgs, vds, OFF_GRID["vsb"]),
                  (width, length, vth_flicker + OVERDRIVE, setup.vds_threshold, 0.0)]
        simulated = operate(setup, condition, device, prepare(setup, Path(work) / device.name), points)

        predicted = beta / 2 * setup.width / REFERENCE_LENGTH * SECOND_OVERDRIVE ** 2
        found.append((device.name, "beta_prime", f"ID at L {REFERENCE_LENGTH:g} um, W {setup.width:g} um, "
                      f"VGS = VTH + {SECOND_OVERDRIVE:g} V", predicted, simulated[0]["id"],
                      100 * (predicted / simulated[0]["id"] - 1), 10, "%"))

        tabled = tables[device.name].at(OFF_GRID["l"], vds, OFF_GRID["vsb"], vgs)["gm_id"]
        direct = simulated[1]["gm"] / simulated[1]["id"]
        found.append((device.name, "gm_id", f"L {OFF_GRID['l']:g} um, VDS {vds:g} V, VSB {OFF_GRID['vsb']:g} V, "
                      f"VGS {vgs:.4f} V", tabled, direct, 100 * (tabled / direct - 1), 2, "%"))

        kf = summary.value(device.name, condition_name, "kf", length)
        af = summary.value(device.name, condition_name, "af", length)
        predicted = kf / (width * length * 10.0 ** af)
        frequency, density = simulated[2]["frequency"], simulated[2]["density"]
        at10 = float(density[np.flatnonzero(np.isclose(frequency, 10.0))[0]]) ** 2
        found.append((device.name, "flicker", f"S at 10 Hz, W {width:g} um, L {length:g} um, VGS = VTH + "
                      f"{OVERDRIVE:g} V", predicted, at10, 100 * (predicted / at10 - 1), 20, "%"))
    for row in found:
        if not all(math.isfinite(value) for value in row[3:6]):
            raise GodwitError(f"compare: {row[0]} {row[1]} is not finite")
    return found


def comparisons_text(kit, rows):
    head = [f"# written by godwit compare --kit {kit}",
            "# tabled is the table's or the summary's figure, simulated a second ngspice run; error in unit",
            ",".join(FIELDS)]
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    for row in rows:
        writer.writerow([f"{value:.6g}" if isinstance(value, float) else value for value in row])
    return "\n".join(head) + "\n" + buffer.getvalue()
