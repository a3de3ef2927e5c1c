from ..measured import BOUNDS, outside
from .cells import table


def crossings(sizings):
    """The crossings of the specs file: their settings, the loop at each, the least figures over the
    corners and crossings, and the figures that a signoff run of the crossings measured."""
    spec, result, names = sizings.spec, sizings.main.result, sizings.names
    if not spec.crossings:
        return []
    tables = spec.tables
    lines = ["## Corner crossings", "",
             f"The sizing also holds its loop checks at the crossings of `{names['spec']}`: the phase margin and "
             "PSRR at the loads of their rows with the same margins, and the damping pole. The loop model assumes "
             "saturation, so every device must have VDS - VDSsat >= 0 there, at the lightest load, and MP, M6 and "
             "M8, whose VDS moves with the load, at the heaviest as well. The supply and temperature of each "
             "crossing are read from the range of the locked corners. The tables depend on the process and the "
             "temperature alone, so a crossing at those of a locked corner reads that corner's tables, and the "
             "passives are measured at each crossing.", ""]
    lines += table(["crossing", "process", "vdd (V)", "temp (C)", "res", "cap", "tables"],
                    [[c.name, c.process, f"{c.vdd:g}", f"{c.temp:g}", c.res, c.cap, tables[c.name]]
                     for c in spec.crossings])
    rows = []
    for crossing in spec.crossings:
        found = result["crossings"][crossing.name]
        saturation = [check for check in result["checks"]
                      if check.corner == crossing.name and check.name.startswith("saturation ")]
        tightest = min(saturation, key=lambda check: check.margin)
        for load, loop in sorted(found["loops"].items()):
            rows.append([crossing.name, f"{load * 1e3:g}", f"{loop['crossover'] / 1e6:.2f}",
                         f"{loop['phase_margin']:.1f}", f"{loop['loop_10k_db']:.1f}", f"{loop['psrr_10k_db']:.1f}",
                         f"{tightest.name.split()[-1]} at {tightest.load * 1e3:g} mA, {tightest.margin * 1e3:+.0f} mV"
                         if load == min(found["loops"]) else ""])
    lines += table(["crossing", "load (mA)", "crossover (MHz)", "PM (deg)", "loop gain 10 kHz (dB)",
                     "PSRR 10 kHz (dB)", "least saturation margin"], rows)
    least_rows = [[row, f"{load * 1e3:g}", f"{value:.1f} {unit}", f"{name} ({kind})"]
                  for row, load, unit, (value, name, kind) in sizings.least_loops]
    lines += ["The least predicted figure of each loop check over the locked corners and the crossings:", ""]
    lines += table(["row", "load (mA)", "least", "where"], least_rows)
    return lines + _measured_crossings(sizings)


def _measured_crossings(sizings):
    """The figures of the signoff run of the crossings, each held to the locked limit of its row."""
    spec, result, names = sizings.spec, sizings.main.result, sizings.names
    measured, run, accuracy = sizings.crossings_measured, names["crossings_run"], sizings.accuracy
    if not measured:
        return [f"No signoff run of the crossings is recorded for this sizing (`{names['crossings_file']}`).", ""]
    lines = [f"Measured by {run} (`{names['crossings_file']}`), each figure held to the locked limit of its "
             "row. The error is the prediction less the measured figure, and the accuracy is the largest "
             "deviation over the load bench's currents.", ""]
    rows, misses = [], []
    for crossing in spec.crossings:
        found = result["crossings"][crossing.name]["loops"]
        for load, loop in sorted(found.items()):
            for row, key, unit in (("phase_margin", "phase_margin", "deg"), ("psrr", "psrr_10k_db", "dB")):
                value = measured.get((row, crossing.name, load))
                if value is None:
                    continue
                limit, error = spec.rows[row].limit, loop[key] - value
                rows.append([crossing.name, f"{load * 1e3:g}", row, f"{loop[key]:.2f}", f"{value:.2f}",
                             f"{error:+.2f} {unit}", f"at least {limit:g}", "met" if value >= limit else "MISSED"])
                if outside(row, loop[key], value):
                    misses.append(f"{row} at {crossing.name} and {load * 1e3:g} mA: {loop[key]:g} predicted, "
                                  f"{value:g} measured")
        for row in ("noise", "quiescent"):
            rule = spec.rows[row]
            for load in rule.loads:
                value = measured.get((row, crossing.name, load))
                if value is not None:
                    rows.append([crossing.name, f"{load * 1e3:g}", row, "", f"{value:.2f}", "",
                                 f"at most {rule.limit:g}", "met" if value <= rule.limit else "MISSED"])
        value = measured.get(("accuracy", crossing.name, None))
        if value is not None:
            rows.append([crossing.name, "all", "accuracy", "", f"{value:.4f}", "",
                         f"{accuracy['min']:g} to {accuracy['max']:g}",
                         "met" if accuracy["min"] <= value <= accuracy["max"] else "MISSED"])
    lines += table(["crossing", "load (mA)", "row", "predicted", "measured", "error", "limit", ""], rows)
    lines += [f"Outside the bounds of the first-cut comparison (phase margin {BOUNDS['phase_margin']:g} deg, PSRR "
              f"{BOUNDS['psrr']:g} dB), {len(misses)} predictions at the crossings miss"
              + (":" if misses else "."), ""] + [f"- {miss}" for miss in misses] + ([""] if misses else [])
    return lines
