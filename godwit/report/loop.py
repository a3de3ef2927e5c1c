from ..engine.noise import NOISE_PATHS
from ..kits import RECIPES
from ..mismatch import SPREAD
from .cells import cell, difference, path_label, table


def output_noise(sizings):
    """The input-referred noise densities and the output noise of each corner, by contributor."""
    high = sizings.spec.design["load"][1]
    rows = []
    for corner, found, square in sizings.by_corner():
        noise = found["noise"][high]
        density = noise["density"]
        alt = square["noise"][high]["total"] if square else None
        rows.append([corner, f"{density[10.0]['thermal'] * 1e9:.1f}", f"{density[10.0]['flicker'] * 1e9:.1f}",
                     f"{density[1e4]['thermal'] * 1e9:.1f}", f"{density[1e4]['flicker'] * 1e9:.1f}",
                     f"{noise['total'] * 1e6:.1f}", cell(alt, ".1f", 1e6),
                     difference(noise["total"], alt, "", relative=True)])
    lines = ["## Noise", "",
             "The OTA's noise is referred to its input through the gain of each device's drain current to the "
             "output, which is 1 for M1a, M2a, M3a, M4a, M9 and M10 and K for M1b, M2b, M3b and M4b, whose "
             "current is mirrored. It uses gamma = 2/3 and the flicker coefficients of the summary. The "
             "cascodes and the tail are left out, because their noise is degenerated or common-mode, and so "
             "are the bias generator and MP, whose noise the loop suppresses. The divider's thermal noise is "
             "added at fb. Below the crossover the output noise is the input noise over the divider ratio.", ""]
    lines += [f"Input-referred densities of the gm/ID path (nV/rtHz), and the output noise from 10 Hz to 100 kHz at "
              f"{high * 1e3:g} mA (uV) of both paths:", ""]
    lines += table(["corner", "thermal 10 Hz", "flicker 10 Hz", "thermal 10 kHz", "flicker 10 kHz",
                     "output gm/ID", "output square", "diff (%)"], rows)
    rows = []
    for name in list(NOISE_PATHS) + ["divider"]:
        row = [name]
        for _, found, square in sizings.by_corner():
            row.append(f"{found['noise'][high]['output'][name] * 1e6:.1f}")
            row.append(cell(square["noise"][high]["output"][name] if square else None, ".1f", 1e6))
        rows.append(row)
    lines += ["Output noise by contributor (uV, 10 Hz to 100 kHz), gm/ID path then square-law path:", ""]
    head = ["contributor"] + [f"{corner} {label}" for corner in sizings.corners for label in ("gm/ID", "square")]
    lines += table(head, rows)
    return lines


def divider(sizings):
    """The divider's least resistance, its units on both paths and its current at each corner."""
    spec, kit, main, other = sizings.spec, sizings.kit, sizings.main, sizings.other
    d = spec.design
    low = d["load"][0]
    least = main.sizing.notes["divider"]["chosen"]["least"]
    lines = ["## Divider", "",
             f"The divider may draw at most {d['divider']['fraction'] * 100:g} % of the {low * 1e3:g} mA minimum "
             f"load, so Rf + Rin is at least {least / d['divider']['raise'] / 1e3:g} kOhm, raised "
             f"{d['divider']['raise']:g} times to {least / 1e3:g} kOhm at every corner. It is drawn from N equal "
             f"units of {kit.divider_element(kit.divider_width)} with n_in in Rin, and vref = Vout "
             "n_in / N. N and n_in are free choices, and the analysis holds vref inside the common-mode window "
             "of every locked corner less its saturation margin. The unit width is the narrowest "
             "measured one whose ratio spread, (1 - n_in/N) s sqrt(1/n_in + 1/(N - n_in)), stays within "
             f"{d['divider']['ratio_spread'] * 100:g} %. The relative spread s of one unit is {SPREAD[kit.name]}.",
             ""]
    rows = []
    for path in (main, other):
        if path.sizing is None:
            continue
        notes = path.sizing.notes["divider"]
        chosen = notes["chosen"]
        rows.append([path_label(path.name), f"{notes['window'][0]:.3f} to {notes['window'][1]:.3f}",
                     f"{chosen['units_in']}/{chosen['units']}", f"{chosen['unit_width']:g} x {chosen['unit_length']:g}",
                     f"{path.sizing.vref:.4f}", f"{chosen['spread'] * 100:.3f}"])
    lines += table(["path", "window with margin (V)", "n_in/N", "unit (um)", "vref (V)", "ratio spread (%)"], rows)
    rows = [[corner, f"{found['elements']['divider'] / 1e3:.1f}", f"{d['vout'] / found['elements']['divider'] * 1e6:.2f}"]
            for corner, found, _ in sizings.by_corner()]
    lines += table(["corner", "Rf + Rin, gm/ID path (kOhm)", "current (uA)"], rows)
    return lines


def compensation(sizings):
    """Cc, Rz and Rdamp on both paths, and the loop at each corner and load."""
    spec, kit, main, other = sizings.spec, sizings.kit, sizings.main, sizings.other
    d = spec.design
    low = d["load"][0]
    lines = ["## Compensation and loop", "",
             f"Cc is set for a crossover of {d['crossover'] / 1e6:g} MHz at tt from (Rin/(Rf + Rin)) Gm / (2 pi Cc) "
             f"in units of {RECIPES[kit.name].mim[0]} {d['compensation']['cc_width']:g} um by "
             f"{d['compensation']['cc_length']:g} "
             f"um. Rz puts the zero 1/(2 pi Rz Cc) on the output pole gm(MP)/(2 pi Cout) at {low * 1e3:g} mA and tt. "
             f"Rdamp must keep its pole with the pass gate's capacitance at least "
             f"{d['compensation']['damping_pole']:g} times above the crossover at every corner and crossing, and should "
             "exceed "
             f"{d['compensation']['damping_rf']:g} / (2 pi 1 GHz Cgd).", ""]
    rows = []
    for path in (main, other):
        if path.sizing is None:
            continue
        comp, e, rd = path.sizing.compensation, path.result["corners"]["tt"]["elements"], path.sizing.notes["rdamp"]
        rows.append([path_label(path.name), f"{comp['cc_units']} ({e['cc'] * 1e12:.2f} pF)",
                     f"{comp['rz_length']:g} ({e['rz'] / 1e3:.2f} kOhm)",
                     f"{comp['rdamp_length']:g} ({e['rdamp'] / 1e3:.2f} kOhm)",
                     f"{rd['low'] / 1e3:.2f} to {rd['high'] / 1e3:.2f}"])
    lines += table(["path", "Cc units", "Rz length (um)", "Rdamp length (um)", "Rdamp bounds, RF to damping (kOhm)"],
                    rows)
    if main.sizing.notes["rdamp"]["low"] > main.sizing.notes["rdamp"]["high"]:
        lines += ["The two bounds of Rdamp cross, so it is set at the damping bound and the RF bound is not met. "
                  "The measured Cgd of the pass device is small in saturation (the gate current at 1 MHz, overlap "
                  "included), so the RF bound is large. The 1 GHz injection bench that would measure the effect "
                  "is not built yet, and the miss is listed in `signoff/pending` as `godwit:miss:rdamp_rf_bound`.",
                  ""]
    rows = []
    for corner, found, square in sizings.by_corner():
        for load, loop in sorted(found["loops"].items()):
            alt = square["loops"][load] if square else None
            rows.append([corner, f"{load * 1e3:g}", f"{loop['crossover'] / 1e6:.2f}",
                         cell(alt["crossover"] if alt else None, ".2f", 1e-6), f"{loop['phase_margin']:.1f}",
                         cell(alt["phase_margin"] if alt else None, ".1f"),
                         difference(loop["phase_margin"], alt["phase_margin"] if alt else None, "+.1f"),
                         f"{loop['gain_margin']:.1f}", f"{loop['loop_10k_db']:.1f}", f"{loop['psrr_10k_db']:.1f}",
                         cell(alt["psrr_10k_db"] if alt else None, ".1f"),
                         difference(loop["psrr_10k_db"], alt["psrr_10k_db"] if alt else None, "+.1f")])
    lines += ["The loop is solved by nodal analysis on ng, the node between Rz and Cc, pg and vout, with the "
              "OTA as a transconductance whose output conductance is split between vdd and ground, MP as gm and "
              "gds, its gate capacitances from the passives file, 1 nF at the output and the divider as a load. "
              "Three poles that the first cut's signoff run showed to matter are included: the divider's tap "
              "resistance with the input devices' gate capacitance, the K:1 mirror gates (ga, gb) and the PMOS "
              "mirror gate (d7), each gate capacitance from its measured value per area. The crossover is the last "
              "unity crossing below 1 GHz.", ""]
    lines += table(["corner", "load (mA)", "crossover (MHz)", "square", "PM (deg)", "square", "diff",
                     "gain margin (dB)", "loop gain 10 kHz (dB)", "PSRR 10 kHz (dB)", "square", "diff"], rows)
    return lines
