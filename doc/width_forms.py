"""Two forms of the width correction held against the measured curves; writes doc/width_forms.md.

Run from the project root: build/venv/bin/python doc/width_forms.py

For each kit and device at tt it runs the width deck of `godwit char` (one finger at each measured
width, length and drain voltage) and fits two forms to every finger narrower than the tables':

- factor and shift: ID/W(w, VGS) = factor x ID/W(10 um, VGS - shift), one factor and one shift per
  finger, fitted by least squares in log ID;
- shift curve: the form that godwit char writes, a VGS shift at equal ID/W at each overdrive of
  LEVELS above the 10 um finger's threshold, read linearly in between.

Each form is held to the measured current at every VGS from 0.1 V below the 10 um finger's
constant-current threshold, in moderate inversion, but from at least 0.1 V above the sweep's start, to
where its gm/ID falls to 5 1/V, and the largest misfit of the current there is the finger's figure.
"""
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from godwit.char import (LEVELS, THRESHOLD_DENSITY, _trace, conditions, measured_widths,  # noqa: E402
                         width_deck, width_shifts, width_vds)
from godwit.kits import char_setup  # noqa: E402
from godwit.ngspice import prepare, run_deck  # noqa: E402

KITS = ("sky130", "sg13g2")
# the fitted range: from this overdrive (V) above the 10 um finger's threshold to this gm/ID (1/V)
FIT = (-0.1, 5.0)
BOUND = 0.03


def fitted_range(vgs, log_reference, length):
    """From 0.1 V below the 10 um finger's constant-current threshold, in moderate inversion, to where its
    gm/ID falls to 5 1/V."""
    threshold = float(np.interp(math.log(THRESHOLD_DENSITY / length), log_reference, vgs))
    gm_id = np.gradient(log_reference, vgs)
    # Both forms read the 10 um curve at a shifted VGS, so the range starts 0.1 V above the sweep's start,
    # where a shift of up to 0.1 V still reads it inside the sweep.
    return (vgs >= max(threshold + FIT[0], vgs[0] + 0.1)) & (gm_id >= FIT[1])


def factor_and_shift(vgs, log_reference, log_found, chosen):
    """The largest misfit of the best single factor and shift."""
    gates, measured = vgs[chosen], log_found[chosen]
    shifts = np.arange(-0.3, 0.3 + 1e-9, 0.0005)
    error = measured[None, :] - np.interp(gates[None, :] - shifts[:, None], vgs, log_reference)
    error = error - error.mean(axis=1, keepdims=True)
    best = int(np.argmin((error ** 2).sum(axis=1)))
    return float(np.max(np.abs(np.expm1(error[best]))))


def shift_curve(vgs, log_reference, log_found, chosen, length):
    """The largest misfit of the shift curve that godwit char writes."""
    shifts = width_shifts(vgs, np.exp(log_reference), np.exp(log_found), length)
    level = math.log(THRESHOLD_DENSITY / length)
    threshold = float(np.interp(level, log_reference, vgs))
    fine = np.linspace(vgs[0], vgs[-1], 4001)
    moved = fine + np.interp(fine - threshold, LEVELS, shifts)
    predicted = np.interp(vgs[chosen], moved, np.interp(fine, vgs, log_reference))
    return float(np.max(np.abs(np.expm1(log_found[chosen] - predicted))))


def measure(kit, device):
    setup = char_setup(kit)
    condition = next(c for c in conditions(setup, ROOT) if c.name == "tt")
    folder = prepare(setup, ROOT / "build" / "width_forms" / kit / device.name)
    results = run_deck(setup, folder, "widths", width_deck(setup, condition, device), ["widths.raw"])["widths.raw"]
    vgs = np.abs(results["v-sweep"])
    widths = measured_widths(setup)
    found = {"factor": [], "curve": []}
    for i, length in enumerate(setup.lengths):
        for j, vds in enumerate(width_vds(setup)):
            def log_density(k):
                return np.log(_trace(setup, results, folder / "widths.sp", f"x{i}_{j}_{k}", "id", device.model)
                              / (widths[k] * 1e-6))

            reference = log_density(len(widths) - 1)
            chosen = fitted_range(vgs, reference, length)
            for k, width in enumerate(widths[:-1]):
                measured = log_density(k)
                where = (length, vds, width)
                found["factor"].append((factor_and_shift(vgs, reference, measured, chosen), where))
                found["curve"].append((shift_curve(vgs, reference, measured, chosen, length), where))
    return found


def main():
    commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    jobs = [(kit, device) for kit in KITS for device in char_setup(kit).devices]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        results = list(pool.map(lambda job: measure(*job), jobs))
    lines = ["<!-- written by doc/width_forms.py -->",
             "# Two forms of the width correction",
             "",
             f"Run of `doc/width_forms.py` on commit {commit}: the width deck of `godwit char` at tt for each device "
             "of both kits, every finger narrower than the tables' 10 um at every tabled length and each drain "
             "voltage of the correction. Each form is held to the measured drain current at every VGS of the 25 mV "
             f"sweep from {-FIT[0]:g} V below the 10 um finger's constant-current threshold (ID = 100 nA W/L), in "
             "moderate inversion, but from at least 0.1 V above the sweep's start so that both forms read the 10 um "
             f"curve inside the sweep, to where its gm/ID falls to {FIT[1]:g} 1/V. The figure of a finger is the "
             "largest misfit of its current there.",
             "",
             "- factor and shift: ID/W(w, VGS) = factor x ID/W(10 um, VGS - shift), one factor and one shift per "
             "finger, fitted by least squares in log ID;",
             f"- shift curve: the VGS shift at equal ID/W at the overdrives {', '.join(f'{v:+g}' for v in LEVELS)} V "
             "above the 10 um finger's threshold, read linearly in between, as `godwit char` writes it.",
             "",
             f"| kit | device | fingers | factor and shift: over {BOUND:.0%} | largest | where (L, VDS, W) | "
             f"shift curve: over {BOUND:.0%} | largest | where (L, VDS, W) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for (kit, device), found in zip(jobs, results):
        cells = [kit, device.name, str(len(found["factor"]))]
        for form in ("factor", "curve"):
            misfits = found[form]
            worst = max(misfits, key=lambda item: item[0])
            cells += [str(sum(value > BOUND for value, _ in misfits)), f"{100 * worst[0]:.1f} %",
                      ", ".join(f"{value:g}" for value in worst[1])]
        lines.append("| " + " | ".join(cells) + " |")
    lines += ["", "The shift curve is the form that `godwit char` writes and the sizing paths read.", ""]
    (ROOT / "doc" / "width_forms.md").write_text("\n".join(lines))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
