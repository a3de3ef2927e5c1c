from ..measured import BOUNDS, largest_errors, outside
from .cells import ORDER, figure_text, path_label, table

def _margins_against_errors(spec, rows, result, area, spec_name):
    """A sentence that sets each loop margin of the specs file beside the largest error measured for it."""
    margins, largest = spec.design["margins"], largest_errors(rows)
    parts = []
    for row, key, label, unit, scale in (("phase_margin", "phase", "phase margin", "deg", 1),
                                         ("psrr", "psrr", "PSRR", "dB", 1), ("noise", "noise", "noise", "%", 100)):
        if row not in largest:
            continue
        error, corner, load = largest[row]
        where = f"{corner} and {load} mA"
        verdict = "covers it" if margins[key] >= error else "under it"
        parts.append(f"{label} {margins[key] * scale:g} {unit} against {error * scale:.2f} {unit} "
                     f"at {where} ({verdict})")
    if area is not None:
        error = 1 - result["area"][1] / area
        verdict = "covers it" if margins["area"] >= error else "under it"
        parts.append(f"area {margins['area'] * 100:g} % against an estimate {100 * abs(error):.1f} % "
                     f"{'under' if error >= 0 else 'over'} the drawn cell ({verdict})")
    if not parts:
        return []
    return [f"The margins of `{spec_name}` against the largest errors above, whichever their sign: "
            + ", ".join(parts) + ".", ""]


def against_run(sizings):
    """The gm/ID path's predictions for its own sizing against the signoff run of that sizing."""
    measured = sizings.measured
    if measured is None:
        return []
    spec, result, names = sizings.spec, sizings.main.result, sizings.names
    low, high = spec.design["load"]
    lines = ["## Predictions against the signoff run", "",
             f"The figures that the signoff run measures, predicted by the gm/ID path for this sizing and measured "
             f"by {names['run']} (`{names['measured']}`). The error is the prediction less the measured figure. The "
             "output deviation is predicted from the loop's DC gain alone, and the measured one is the largest "
             "deviation over the load bench's currents.", ""]
    rows = []
    for corner in sizings.corners:
        found = result["corners"][corner]
        for load, loop in sorted(found["loops"].items()):
            for row, key, unit in (("phase_margin", "phase_margin", "deg"), ("psrr", "psrr_10k_db", "dB")):
                value = measured.get((row, corner, load))
                if value is not None:
                    rows.append([corner, f"{load * 1e3:g}", row, f"{loop[key]:.2f}", f"{value:.2f}",
                                 f"{loop[key] - value:+.2f} {unit}"])
        value = measured.get(("noise", corner, high))
        if value is not None:
            noise = found["noise"][high]["total"] * 1e6
            rows.append([corner, f"{high * 1e3:g}", "noise", f"{noise:.2f}", f"{value:.2f}",
                         f"{100 * (noise / value - 1):+.1f} %"])
        value = measured.get(("quiescent", corner, low))
        if value is not None:
            iq = sum(found["quiescent"].values()) * 1e6
            rows.append([corner, f"{low * 1e3:g}", "quiescent", f"{iq:.2f}", f"{value:.2f}",
                         f"{100 * (iq / value - 1):+.1f} %"])
        value = measured.get(("accuracy", corner, None))
        if value is not None:
            deviation = sizings.deviations[corner]
            rows.append([corner, "all", "accuracy", f"{deviation:.4f}", f"{value:.4f}",
                         f"{deviation - value:+.4f} %"])
    lines += table(["corner", "load (mA)", "row", "predicted", "measured", "error"], rows)
    area = measured.get(("area", "all", None))
    if area is not None:
        lines += [f"Cell area: {result['area'][1]:.0f} um2 estimated, {area:.0f} um2 measured.", ""]
    misses = []
    for corner, load, row, predicted, actual, _ in rows:
        predicted, actual = float(predicted), float(actual)
        if outside(row, predicted, actual):
            where = f"{corner}, every load" if load == "all" else f"{corner} and {load} mA"
            misses.append(f"{row} at {where}: {predicted:g} predicted, {actual:g} measured")
    lines += [f"Outside the bounds of the first-cut comparison below (and a factor of 2 for the deviation), "
              f"{len(misses)} predictions miss:", ""] + [f"- {miss}" for miss in misses] + [""]
    lines += _margins_against_errors(spec, rows, result, area, names["spec"])
    return lines


def against_first_cut(sizings):
    """Both paths' predictions for the first cut against what was measured on it."""
    if not sizings.first_cut:
        return []
    names, first = sizings.names, sizings.first_results
    labels = [path_label(name) for name in first]
    lines = ["## Predictions against the first cut", "",
             "Both paths were run on the first cut's sizes, and their predictions are set against the figures "
             f"that {names['first_run']} measured on the first cut's layout (`{names['first_measured']}`) and "
             f"against the ngspice operating points of `{names['first_operating']}` (schematic netlist). A "
             f"prediction that misses by more than the proof's bounds (gm {BOUNDS['gm']:g} %, phase margin "
             f"{BOUNDS['phase_margin']:g} deg, PSRR {BOUNDS['psrr']:g} dB, noise {BOUNDS['noise']:g} %, and the gm "
             "bound for the quiescent current) is listed at the end. The common-mode edges are not measured on "
             "the first cut, because the proof sweeps them.", ""]
    misses = {name: [] for name in first}
    lines += _first_cut_loops(sizings, labels, misses)
    lines += _first_cut_noise(sizings, labels, misses)
    lines += _first_cut_bias(sizings, labels, misses)
    lines += ["### Misses", ""]
    for name, found in misses.items():
        label = path_label(name)
        if found:
            lines += [f"{len(found)} predictions of the {label} path miss the first cut's measured figures:", ""]
            lines += [f"- {miss}" for miss in found] + [""]
        else:
            lines += [f"No prediction of the {label} path misses its bound.", ""]
    return lines


def _first_cut_loops(sizings, labels, misses):
    """The phase margin and PSRR of each corner and load, measured and predicted on both paths."""
    first, measured = sizings.first_results, sizings.first_measured
    rows = []
    for corner in sizings.corners:
        for load in sorted(first["gmid"]["corners"][corner]["loops"]):
            row = [corner, f"{load * 1e3:g}"]
            for row_name, key, label, unit in (("phase_margin", "phase_margin", "phase margin", "deg"),
                                               ("psrr", "psrr_10k_db", "PSRR", "dB")):
                value = measured.get((row_name, corner, load))
                row.append(figure_text(value, ".1f"))
                for name, result in first.items():
                    predicted = result["corners"][corner]["loops"][load][key]
                    row.append(f"{predicted:.1f}")
                    if value is not None and outside(row_name, predicted, value):
                        misses[name].append(f"{label} at {corner} and {load * 1e3:g} mA: {predicted:.1f} {unit} "
                                            f"predicted, {value:.1f} {unit} measured")
            rows.append(row)
    return table(["corner", "load (mA)", "PM measured (deg)"] + labels + ["PSRR measured (dB)"] + labels, rows)


def _first_cut_noise(sizings, labels, misses):
    """The output noise and quiescent current of each corner, measured and predicted on both paths."""
    spec, first, measured = sizings.spec, sizings.first_results, sizings.first_measured
    low, high = spec.design["load"]
    rows = []
    for corner in sizings.corners:
        noise_measured = measured.get(("noise", corner, high))
        iq_measured = measured.get(("quiescent", corner, low))
        row = [corner, figure_text(noise_measured, ".1f")]
        for name, result in first.items():
            noise = result["corners"][corner]["noise"][high]["total"] * 1e6
            row.append(f"{noise:.1f}")
            if noise_measured is not None and outside("noise", noise, noise_measured):
                misses[name].append(f"output noise at {corner}: {noise:.1f} uV predicted, {noise_measured:.1f} uV "
                                    "measured")
        row.append(figure_text(iq_measured, ".1f"))
        for name, result in first.items():
            iq = sum(result["corners"][corner]["quiescent"].values()) * 1e6
            row.append(f"{iq:.1f}")
            if iq_measured is not None and outside("quiescent", iq, iq_measured):
                misses[name].append(f"quiescent current at {corner}: {iq:.1f} uA predicted, {iq_measured:.1f} uA "
                                    "measured")
        rows.append(row)
    return table(["corner", f"noise at {high * 1e3:g} mA measured (uV)"] + labels + ["Iq measured (uA)"] + labels,
                  rows)


def _first_cut_bias(sizings, labels, misses):
    """The VGS and gm of each device at tt and the lightest load, in ngspice and predicted on both paths."""
    first, operating = sizings.first_results, sizings.first_operating
    low = sizings.spec.design["load"][0]
    rows = []
    for name in ORDER:
        if name == "MS1" or ("tt", low, name) not in operating:
            continue
        actual = operating[("tt", low, name)]
        row = [name, f"{actual['vgs']:.3f}"]
        points = {path: result["corners"]["tt"]["states"][low]["devices"].get(name) for path, result in first.items()}
        if any(point is None for point in points.values()):
            continue
        row += [f"{point.vgs:.3f}" for point in points.values()]
        row.append(f"{actual['gm'] * 1e6:.1f}")
        for path, point in points.items():
            error = 100 * (point.gm / actual["gm"] - 1)
            row.append(f"{point.gm * 1e6:.1f} ({error:+.0f} %)")
            if outside("gm", point.gm, actual["gm"]):
                misses[path].append(f"gm of {name} at tt and {low * 1e3:g} mA: {point.gm * 1e6:.1f} uS predicted, "
                                    f"{actual['gm'] * 1e6:.1f} uS in ngspice ({error:+.0f} %)")
        rows.append(row)
    lines = [f"Device bias at tt and {low * 1e3:g} mA:", ""]
    return lines + table(["device", "VGS in ngspice (V)"] + labels + ["gm in ngspice (uS)"] + labels, rows)
