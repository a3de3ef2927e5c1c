import csv
from pathlib import Path

from .engine import NOISE_PATHS, ROLES, failures
from .errors import GodwitError
from .files import read_rows

# bounds of the proof, and of the design review's comparison with the benches
BOUNDS = {"gm": 25.0, "cm_edge": 0.05, "phase_margin": 10.0, "psrr": 3.0, "noise": 30.0}
ORDER = ("M0", "M1a", "M1b", "M2a", "M2b", "M3a", "M3b", "M4a", "M4b", "M11", "M12", "M5", "M6", "M7", "M8",
         "M9", "M10", "MB1", "MB2", "MB3", "MB4", "MB5", "MB6", "MB7", "MB8", "MB9", "MB10", "MS1", "MS2", "MS3",
         "MP")
MEASURED = ("phase_margin", "psrr", "noise", "quiescent", "area")
MEASURED_FIELDS = ("row", "corner", "load", "value", "unit")
POTENTIALS = ("vbp1", "vbp2", "vbn1", "vbn2")


def read_measured(path):
    """Figures of a signoff run of the first cut, as {(row, corner, load): value}."""
    rows = read_rows(path, MEASURED_FIELDS, "godwit measured", numeric=(3,), key=(0, 1, 2))
    found = {}
    for row, corner, load, value, _ in rows:
        try:
            found[(row, corner, float(load) if load else None)] = value
        except ValueError:
            raise GodwitError(f"{path}: {row} at {corner}: the load {load!r} is not a number") from None
    return found, Path(path).read_text().splitlines()[0][2:]


def write_measured(folder, target, commit):
    """Copy the figures of the rows that the engine predicts from a signoff run's spec/values.csv."""
    folder = Path(folder)
    source = folder / "spec" / "values.csv"
    if not source.is_file():
        raise GodwitError(f"{source}: no such file; run signoff run first")
    rows = []
    with open(source) as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise GodwitError(f"{source}: the header does not hold row, where, value and unit")
        for entry in reader:
            if entry["row"] not in MEASURED:
                continue
            where = entry["where"].split()
            corner = where[0] if where and where[0] != "the" else "all"
            load = ""
            for word in where[1:]:
                if word.startswith("iload="):
                    text = word.split("=", 1)[1]
                    load = f"{float(text[:-1]) * 1e-3:g}" if text.endswith("m") else text
            try:
                value = float(entry["value"])
            except ValueError:
                raise GodwitError(f"{source}: {entry['row']} at {entry['where']}: the value is not a number") from None
            rows.append(f"{entry['row']},{corner},{load},{value:.6g},{entry['unit']}")
    missing = [row for row in MEASURED if not any(line.startswith(row + ",") for line in rows)]
    if missing:
        raise GodwitError(f"{source}: no figure of {', '.join(missing)}")
    text = (f"# written by godwit measured from {folder} (signoff run signoff/ldo_sky130.toml on commit {commit}, "
            "layout netlist with C extraction)\nrow,corner,load,value,unit\n" + "\n".join(rows) + "\n")
    Path(target).write_text(text)
    return len(rows)


def _table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines + [""]


def _mv(value):
    return f"{value * 1e3:.0f}"


def _size(size):
    return f"{size['w']:g} / {size['l']:g} / {size['nf']}"


def _where(check):
    return check.corner + (f" {check.load * 1e3:g} mA" if check.load is not None else "")


def document(spec, model, sizing, result, first_cut, first_result, measured, operating, names):
    """The text of the sizing report."""
    d = spec.design
    low, high = d["load"]
    corners = [corner.name for corner in spec.corners]
    lines = [f"<!-- written by {names['command']} -->",
             f"# Sizing of rfc_ldo on SKY130, {model.name} path", "",
             f"`{names['command']}` sizes every device of `rfc_ldo` from the design choices in `{names['spec']}` "
             f"and holds the result to the corners and limits of `{names['limits']}`. {model.method} The summary "
             f"is `{names['summary']}`. Passive values and the pass "
             f"device's gate capacitances come from `{names['passives']}`. The sizes are written to "
             f"`{names['target']}`. The committed netlist is still the first cut of `{names['first_cut']}`.", "",
             "Every figure below is the engine's prediction unless a column says it was measured. Measured "
             f"figures of the first cut come from `{names['measured']}` ({names['measured_run']}) and from the "
             f"ngspice operating points in `{names['operating']}`.", ""]

    # devices
    lines += ["## Devices", "",
              f"The OTA branch current Ib is {d['ib'] * 1e6:g} uA with K = {d['k']}, so each input device carries "
              f"Ib/2 and each folded branch (K - 1) Ib/2. The tail M0 is {d['bias']['tail_units']} units of MB4. "
              "Sizes are W / L / nf in um.", ""]
    tt = result["corners"]["tt"]["states"][low]["devices"]
    rows = []
    for name in ORDER:
        size = {"w": sizing.passes["w"] * sizing.passes["instances"], "l": sizing.passes["l"],
                "nf": sizing.passes["nf"] * sizing.passes["instances"]} if name == "MP" else sizing.devices[name]
        old = {"w": first_cut.passes["w"] * first_cut.passes["instances"], "l": first_cut.passes["l"],
               "nf": first_cut.passes["nf"] * first_cut.passes["instances"]} if name == "MP" else first_cut.devices[name]
        current = f"{tt[name].id * 1e6:.3g}" if name in tt else "off"
        rows.append([name, ROLES[name], _size(size), _size(old), current])
    lines += _table(["device", "type", "this sizing", "first cut", "ID at tt (uA)"], rows)
    for corner in corners:
        states = result["corners"][corner]["states"]
        rows = []
        for name in ORDER:
            if name not in states[low]["devices"] or name == "MS1":
                continue
            one, full = states[low]["devices"][name], states[high]["devices"][name]
            rows.append([name, f"{one.id * 1e6:.4g}", f"{one.vgs:.3f}", f"{one.vds:.3f}", f"{full.vds:.3f}",
                         f"{one.vdsat:.3f}", _mv(one.vds - one.vdsat), _mv(full.vds - full.vdsat)])
        lines += [f"At {corner} ({_corner(spec, corner)}), VDS and the saturation margin VDS - VDSsat at "
                  f"{low * 1e3:g} and {high * 1e3:g} mA (mV). VGS and VDS are magnitudes.", ""]
        lines += _table(["device", "ID (uA)", "VGS (V)", f"VDS {low * 1e3:g} mA", f"VDS {high * 1e3:g} mA",
                         "VOV (V)", f"margin {low * 1e3:g} mA", f"margin {high * 1e3:g} mA"], rows)

    # pass device
    notes = sizing.notes
    lines += ["## Pass device", "",
              f"MP is sized for {high * 1e3:g} mA with {d['margins']['saturation'] * 1e3:g} mV of saturation margin "
              f"at the corner that needs the widest device. The widths needed were "
              + ", ".join(f"{width:.0f} um at {corner}" for corner, width in notes["pass"]["widths"].items())
              + f", so {notes['pass']['worst']} sets it, and {sizing.passes['instances']} instances of "
              f"{sizing.passes['w']:g} um are drawn. The gate reserve is ng less the OTA's output floor, and the "
              "last column gives the reserve that a quarter of MP would leave at the full load.", ""]
    rows = []
    for corner in corners:
        found = result["corners"][corner]
        floor = found["windows"]["out"][0]
        for load in (low, high):
            state = found["states"][load]
            mp = state["devices"]["MP"]
            quarter = _quarter(model, corner, sizing, load, spec)
            rows.append([corner, f"{load * 1e3:g}", f"{mp.vgs:.3f}", f"{state['nodes']['ng']:.3f}", _mv(mp.vds - mp.vdsat),
                         _mv(state["nodes"]["ng"] - floor), _mv(spec.corners[corners.index(corner)].vdd - quarter - floor)
                         if load == high else ""])
    lines += _table(["corner", "load (mA)", "VSG (V)", "ng (V)", "saturation margin (mV)", "gate reserve (mV)",
                     "reserve of a quarter MP (mV)"], rows)

    # windows
    lines += ["## Common-mode input window", "",
              "The edges are those of the drawn circuit at each corner: the lower edge of a half is where its "
              "input device leaves saturation (its drain, the folding node na or nb for M1a/M2a and the mirror "
              "gate ga or gb for M1b/M2b, less |VTHP|), and the upper edge is where M0 leaves saturation. The "
              "input devices sit in their own well on the tail node, so their |VTHP| carries no body effect. "
              "The thesis's equation 3.3 bounds the same edges with the folding nodes at their extremes. Values "
              "in V.", ""]
    rows = []
    for corner in corners:
        w = result["corners"][corner]["windows"]
        rows.append([corner, f"{w['cm_a'][0]:.3f} to {w['cm_a'][1]:.3f}", f"{w['cm_b'][0]:.3f} to {w['cm_b'][1]:.3f}",
                     f"{w['cm'][0]:.3f} to {w['cm'][1]:.3f}", f"{sizing.vref:.4f}",
                     _mv(sizing.vref - w["cm"][0]), _mv(w["cm"][1] - sizing.vref)])
    lines += _table(["corner", "M1a/M2a", "M1b/M2b", "window", "vref", "above the floor (mV)",
                     "below the ceiling (mV)"], rows)

    lines += ["## OTA output range", "",
              "The floor is where M6 leaves saturation (nb + VOV6) and the ceiling where M8 does (s10 - VOV8). "
              "Equation 3.4 gives VOV4a + VOV6 to VDD - VOV10 - VOV8, with the folding node and the PMOS cascode "
              "source at their extremes. The gate voltage that MP needs is ng. Values in V.", ""]
    rows = []
    for corner in corners:
        found = result["corners"][corner]
        w = found["windows"]
        rows.append([corner, f"{w['out'][0]:.3f} to {w['out'][1]:.3f}", f"{w['out_thesis'][0]:.3f} to "
                     f"{w['out_thesis'][1]:.3f}", f"{found['states'][low]['nodes']['ng']:.3f}",
                     f"{found['states'][high]['nodes']['ng']:.3f}"])
    lines += _table(["corner", "drawn circuit", "equation 3.4", f"ng at {low * 1e3:g} mA", f"ng at {high * 1e3:g} mA"],
                    rows)

    # bias
    lines += ["## Bias potentials", "",
              "Each window is bounded by the saturation edges of the devices that the potential biases, with the "
              "body effect of each cascode at its edge. Vbp1 sets M0's current, so its window runs from the tail "
              "voltage at vref less |VTHP| (M0 at the edge of saturation) to VDD - |VTHP| (M0 off). Vbn1, Vbn2 "
              "and Vbp2 are set at the middle of their windows at tt by the diode legs MB8, MB6 and MB10, which "
              "carry the unit current. Windows running past a rail are cut at it. Values in V.", ""]
    rows = []
    for corner in corners:
        found = result["corners"][corner]
        nodes = found["states"][low]["nodes"]
        for potential in POTENTIALS:
            a, b = found["windows"][potential]
            value = nodes[potential]
            rows.append([corner, potential, f"{a:.3f} to {b:.3f}", f"{value:.3f}", _mv(value - a), _mv(b - value)])
    lines += _table(["corner", "potential", "window", "value", "above (mV)", "below (mV)"], rows)
    lines += ["Where the printed equations of the reference thesis (section 3.1.3) and their derivations "
              "disagree, the derivation is used:", "",
              "- Equations 3.5 and 3.6 print Vbp1 = VDD - sqrt(4Ib/betaP - |VTHP|). Solving "
              "2Ib = betaP/2 (VDD - Vbp1 - |VTHP|)^2 gives Vbp1 = VDD - |VTHP| - sqrt(4Ib/betaP).",
              "- Equation 3.7 prints the upper edge of Vbp1 with |VOV10|, while the text derives it from M0's "
              "own overdrive, VDD - |VOV0| - |VTHP|. Its lower edge is printed with VOV4a where the text has "
              "VOV4b, and it takes the tail at its lowest where M0's saturation needs it at its highest, so the "
              "engine uses the tail at vref.",
              "- Equation 3.8 prints the upper edge of Vbp2 as VDD - |VOV10| - |VOV8| - |VTHP|, while its "
              "derivation and equation 3.11 give VDD - |VOV9| - |VOV7| - |VTHP|. The two agree because M7 and "
              "M8, and M9 and M10, carry the same current. Equations 3.10 and 3.11 differ in the same way.",
              "- The printed forms use one VTHN. On the drawn circuit M11, M12, M5 and M6 have their sources "
              "above ground, so their thresholds carry the body effect.", ""]
    unit_rows = []
    for corner in corners:
        state = result["corners"][corner]["states"][low]
        unit_rows.append([corner, f"{state['unit'] * 1e6:.3f}", f"{2 * state['ib'] * 1e6:.2f}",
                          f"{result['corners'][corner]['elements_rs'] / 1e3:.2f}"])
    lines += [f"The beta multiplier (MB1 and MB2 of ratio {d['bias']['ratio']}) sets the unit current through Rs "
              f"(res_xhigh_po_1p41, {sizing.bias['rs_length']:g} um, {notes['rs'] / 1e3:.2f} kOhm at tt), "
              "with MB2's body effect:", ""]
    lines += _table(["corner", "unit current (uA)", "tail current 2Ib (uA)", "Rs (kOhm)"], unit_rows)
    gm1 = tt["M1a"].gm
    rows = []
    for k in (2, 3, 4):
        current = (k + 1) * d["ib"]
        factor = 2 * (1 + k ** 2) / (k + 1) ** 2
        rows.append([k, f"{(k + 1) * gm1 * 1e6:.0f}", f"{current * 1e6:.0f}", f"{factor:.3f}"])
    lines += [f"K sets the OTA's transconductance (K + 1) gm1 at a current of (K + 1) Ib, and the thermal noise "
              "density of the four input devices referred to the input, 8kT gamma (1 + K^2) / ((K + 1)^2 gm1), "
              "which rises slowly with K at a fixed gm1, because the b devices reach the output through the K:1 "
              f"mirrors. At tt and Ib = {d['ib'] * 1e6:g} uA (K = {d['k']} is drawn):", ""]
    lines += _table(["K", "OTA gm (uS)", "OTA current (uA)", "input-pair noise density over 4kT gamma / gm1"],
                    rows)

    # noise
    lines += ["## Noise", "",
              "The OTA's noise is referred to its input through the gain of each device's drain current to the "
              "output, which is 1 for M1a, M2a, M3a, M4a, M9 and M10 and K for M1b, M2b, M3b and M4b, whose "
              "current is mirrored. It uses gamma = 2/3 and the flicker coefficients of the summary. The "
              "cascodes and the tail are left out, because their noise is degenerated or common-mode, and so are the bias generator "
              "and MP, whose noise the loop suppresses. The divider's thermal noise is added at fb. Below the "
              "crossover the output noise is the input noise over the divider ratio.", ""]
    rows = []
    for corner in corners:
        noise = result["corners"][corner]["noise"][high]
        density = noise["density"]
        rows.append([corner, f"{density[10.0]['thermal'] * 1e9:.1f}", f"{density[10.0]['flicker'] * 1e9:.1f}",
                     f"{density[1e4]['thermal'] * 1e9:.1f}", f"{density[1e4]['flicker'] * 1e9:.1f}",
                     f"{noise['total'] * 1e6:.1f}"])
    lines += _table(["corner", "thermal 10 Hz (nV/rtHz)", "flicker 10 Hz", "thermal 10 kHz", "flicker 10 kHz",
                     f"output, 10 Hz to 100 kHz at {high * 1e3:g} mA (uV)"], rows)
    names_noise = list(NOISE_PATHS) + ["divider"]
    rows = [[name] + [f"{result['corners'][corner]['noise'][high]['output'][name] * 1e6:.1f}" for corner in corners]
            for name in names_noise]
    lines += ["Output noise by contributor (uV, 10 Hz to 100 kHz):", ""]
    lines += _table(["contributor"] + corners, rows)

    # divider
    chosen = notes["divider"]["chosen"]
    window = notes["divider"]["window"]
    least = d["divider"]["raise"] * d["vout"] / (d["divider"]["fraction"] * low)
    lines += ["## Divider", "",
              f"The divider may draw at most {d['divider']['fraction'] * 100:g} % of the {low * 1e3:g} mA minimum "
              f"load, so Rf + Rin is at least {least / d['divider']['raise'] / 1e3:g} kOhm, raised "
              f"{d['divider']['raise']:g} times to {least / 1e3:g} kOhm. It is drawn from N equal units of "
              f"res_xhigh_po with n_in in Rin, and vref = Vout n_in / N. Of the whole-unit dividers with at most "
              f"{d['divider']['units_max']} units whose vref lies {d['margins']['saturation'] * 1e3:g} mV inside the "
              f"common-mode window of every corner ({window[0]:.3f} to {window[1]:.3f} V), the one nearest the "
              "middle is taken among those that keep the predicted output noise within the noise row less its "
              "margin. The unit width is the narrowest measured one whose ratio spread, (1 - n_in/N) "
              "A / sqrt(W L) sqrt(1/n_in + 1/(N - n_in)) with A from the kit's mismatch parameter "
              "sw_mm_sky130_fd_pr__res_xhigh_po, stays within "
              f"{d['divider']['ratio_spread'] * 100:g} %.", ""]
    rows = [[f"{item['units_in']}/{item['units']}", f"{item['vref']:.3f}", f"{value:.1f} at {corner}"]
            for item, (value, corner) in notes["divider"]["passed_over"]]
    if rows:
        lines += ["Passed over, nearer the middle but noisier than the row allows (uV):", ""]
        lines += _table(["n_in/N", "vref (V)", "output noise"], rows)
    rows = [[corner, f"{result['corners'][corner]['elements']['divider'] / 1e3:.1f}",
             f"{d['vout'] / result['corners'][corner]['elements']['divider'] * 1e6:.2f}"] for corner in corners]
    lines += [f"Chosen: {chosen['units_in']}/{chosen['units']}, units of {chosen['unit_width']:g} um by "
              f"{chosen['unit_length']:g} um, vref {sizing.vref:.4f} V, ratio spread "
              f"{chosen['spread'] * 100:.3f} % (one sigma).", ""]
    lines += _table(["corner", "Rf + Rin (kOhm)", "current (uA)"], rows)

    # loop
    e = result["corners"]["tt"]["elements"]
    rd = notes["rdamp"]
    lines += ["## Compensation and loop", "",
              f"Cc is set for a crossover of {d['crossover'] / 1e6:g} MHz at tt from (Rin/(Rf + Rin)) Gm / "
              f"(2 pi Cc): {sizing.compensation['cc_units']} units of cap_mim_m3_1 "
              f"{d['compensation']['cc_width']:g} um by {d['compensation']['cc_length']:g} um, {e['cc'] * 1e12:.2f} pF. "
              f"Rz puts the zero 1/(2 pi Rz Cc) on the output pole gm(MP)/(2 pi Cout) at {low * 1e3:g} mA and tt: "
              f"{e['rz'] / 1e3:.2f} kOhm ({sizing.compensation['rz_length']:g} um of res_high_po_1p41). Rdamp must "
              f"keep its pole with the pass gate's capacitance at least {d['compensation']['damping_pole']:g} times "
              f"above the crossover at every corner (at most {rd['high'] / 1e3:.2f} kOhm), and should exceed "
              f"{d['compensation']['damping_rf']:g} / (2 pi 1 GHz Cgd) (at least {rd['low'] / 1e3:.2f} kOhm).", ""]
    if rd["low"] > rd["high"]:
        lines += [f"The two bounds cross, so Rdamp is set at the damping bound, {rd['value'] / 1e3:.2f} kOhm "
                  f"({sizing.compensation['rdamp_length']:g} um), and the RF bound is not met. The measured Cgd of "
                  "the pass device is small in saturation (the gate current at 1 MHz, overlap included), so the "
                  "RF bound is large. The 1 GHz injection bench that would measure the effect is not built yet, "
                  "and the miss is listed in `signoff/pending` as `godwit:miss:rdamp_rf_bound`.", ""]
    else:
        lines += [f"Rdamp is the geometric mean of the two bounds, {rd['value'] / 1e3:.2f} kOhm "
                  f"({sizing.compensation['rdamp_length']:g} um).", ""]
    lines += ["The loop is solved by nodal analysis on ng, the node between Rz and Cc, pg and vout, with the "
              "OTA as a transconductance whose output conductance is split between vdd and ground, MP as gm and "
              "gds, its gate capacitances from the passives file, 1 nF at the output and the divider as a load. "
              "The crossover is the last unity crossing below 1 GHz.", ""]
    rows = []
    for corner in corners:
        for load, loop in sorted(result["corners"][corner]["loops"].items()):
            rows.append([corner, f"{load * 1e3:g}", f"{loop['crossover'] / 1e6:.2f}", f"{loop['phase_margin']:.1f}",
                         f"{loop['gain_margin']:.1f}", f"{loop['loop_10k_db']:.1f}", f"{loop['psrr_10k_db']:.1f}"])
    lines += _table(["corner", "load (mA)", "crossover (MHz)", "phase margin (deg)", "gain margin (dB)",
                     "loop gain at 10 kHz (dB)", "PSRR at 10 kHz (dB)"], rows)

    # current and area
    rows = []
    for corner in corners:
        parts = result["corners"][corner]["quiescent"]
        rows.append([corner] + [f"{value * 1e6:.1f}" for value in parts.values()]
                    + [f"{sum(parts.values()) * 1e6:.1f}"])
    first_parts = list(result["corners"]["tt"]["quiescent"])
    lines += ["## Quiescent current and area", "",
              "The bias generator carries five unit currents (MB1, MB2 and the legs MB5, MB7 and MB9), and the "
              "start-up pull-up MS1 conducts with its gate at ground. Currents in uA:", ""]
    lines += _table(["corner"] + first_parts + ["total"], rows)
    parts, area = result["area"]
    lines += [f"The area estimate is the drawn area of the devices ({parts['devices']:.0f} um2), the capacitor "
              f"({parts['Cc']:.0f} um2) and the resistors ({parts['resistors']:.0f} um2), times a layout factor of "
              f"{d['area']['layout_factor']:g} for wiring, spacing, guard rings and taps: {area:.0f} um2. The "
              "factor is the ratio of the first cut's measured cell area to the same sum for its sizes.", ""]

    # checks
    checks = sorted(result["checks"], key=lambda check: check.margin / (abs(check.limit) or 1.0))
    lines += ["## Checks", "",
              f"The engine holds {len(result['checks'])} inequalities at the three corners, and every one is met. "
              "The ten with the least relative margin:", ""]
    lines += _table(["check", "where", "value", "limit", "margin"],
                    [[check.name, _where(check), f"{check.value:.4g} {check.unit}", f"{check.limit:.4g}",
                      f"{check.margin:+.3g}"] for check in checks[:10]])

    lines += _first_cut(spec, first_result, measured, operating, names, low, high)
    return "\n".join(lines)


def _corner(spec, name):
    corner = next(corner for corner in spec.corners if corner.name == name)
    return f"{corner.process}, {corner.vdd:g} V, {corner.temp:g} C"


def _quarter(model, corner, sizing, load, spec):
    """VSG of a quarter of MP at the load."""
    width = sizing.passes["w"] * sizing.passes["instances"] / 4
    vdd = next(item.vdd for item in spec.corners if item.name == corner)
    return model.bias("pfet", corner, width, sizing.passes["l"], load, vdd - sizing.vout, 0.0).vgs


def _first_cut(spec, result, measured, operating, names, low, high):
    """The engine's predictions for the first cut against what was measured on it."""
    corners = [corner.name for corner in spec.corners]
    lines = ["## Predictions against the first cut", "",
             "The same engine was run on the first cut's sizes, and its predictions are set against the "
             f"figures that `{names['measured_run']}` measured on the first cut's layout and against the ngspice "
             f"operating points of `{names['operating']}` (schematic netlist). A prediction that misses by more "
             f"than the proof's bounds (gm {BOUNDS['gm']:g} %, phase margin {BOUNDS['phase_margin']:g} deg, PSRR "
             f"{BOUNDS['psrr']:g} dB, noise {BOUNDS['noise']:g} %, and the gm bound for the quiescent current) "
             "is listed at the end. The common-mode edges are "
             "not measured on the first cut, because the proof sweeps them.", ""]
    misses = []
    rows = []
    for corner in corners:
        found = result["corners"][corner]
        for load, loop in sorted(found["loops"].items()):
            pm = measured.get(("phase_margin", corner, load))
            psrr = measured.get(("psrr", corner, load))
            rows.append([corner, f"{load * 1e3:g}", f"{loop['phase_margin']:.1f}", _figure(pm, ".1f"),
                         f"{loop['psrr_10k_db']:.1f}", _figure(psrr, ".1f")])
            if pm is not None and abs(loop["phase_margin"] - pm) > BOUNDS["phase_margin"]:
                misses.append(f"phase margin at {corner} and {load * 1e3:g} mA: {loop['phase_margin']:.1f} deg "
                              f"predicted, {pm:.1f} deg measured")
            if psrr is not None and abs(loop["psrr_10k_db"] - psrr) > BOUNDS["psrr"]:
                misses.append(f"PSRR at {corner} and {load * 1e3:g} mA: {loop['psrr_10k_db']:.1f} dB predicted, "
                              f"{psrr:.1f} dB measured")
    lines += _table(["corner", "load (mA)", "PM predicted (deg)", "PM measured", "PSRR predicted (dB)",
                     "PSRR measured"], rows)
    rows = []
    for corner in corners:
        found = result["corners"][corner]
        noise = found["noise"][high]["total"] * 1e6
        iq = sum(found["quiescent"].values()) * 1e6
        noise_measured = measured.get(("noise", corner, high))
        iq_measured = measured.get(("quiescent", corner, low))
        rows.append([corner, f"{noise:.1f}", _figure(noise_measured, ".1f"), f"{iq:.1f}", _figure(iq_measured, ".1f")])
        if noise_measured is not None and abs(noise / noise_measured - 1) * 100 > BOUNDS["noise"]:
            misses.append(f"output noise at {corner}: {noise:.1f} uV predicted, {noise_measured:.1f} uV measured")
        if iq_measured is not None and abs(iq / iq_measured - 1) * 100 > BOUNDS["gm"]:
            misses.append(f"quiescent current at {corner}: {iq:.1f} uA predicted, {iq_measured:.1f} uA measured")
    lines += _table(["corner", f"noise at {high * 1e3:g} mA predicted (uV)", "measured", "Iq predicted (uA)",
                     "measured"], rows)
    area = result["area"][1]
    area_measured = measured.get(("area", "all", None))
    lines += [f"Cell area: {area:.0f} um2 predicted, {_figure(area_measured, '.0f')} um2 measured.", ""]

    rows = []
    states = result["corners"]["tt"]["states"][low]["devices"]
    for name in ORDER:
        if name not in states or name == "MS1" or ("tt", low, name) not in operating:
            continue
        point = states[name]
        actual = operating[("tt", low, name)]
        error = 100 * (point.gm / actual["gm"] - 1)
        rows.append([name, f"{point.vgs:.3f}", f"{actual['vgs']:.3f}", f"{point.gm * 1e6:.1f}",
                     f"{actual['gm'] * 1e6:.1f}", f"{error:+.0f}"])
        if abs(error) > BOUNDS["gm"]:
            misses.append(f"gm of {name} at tt and {low * 1e3:g} mA: {point.gm * 1e6:.1f} uS predicted, "
                          f"{actual['gm'] * 1e6:.1f} uS in ngspice ({error:+.0f} %)")
    lines += [f"Device bias at tt and {low * 1e3:g} mA:", ""]
    lines += _table(["device", "VGS predicted (V)", "VGS in ngspice", "gm predicted (uS)", "gm in ngspice",
                     "gm error (%)"], rows)
    lines += ["### Misses", ""]
    if misses:
        lines += [f"{len(misses)} predictions of the square-law path miss the first cut's measured figures:", ""]
        lines += [f"- {miss}" for miss in misses]
    else:
        lines += ["No prediction misses its bound."]
    lines.append("")
    return lines


def _figure(value, form):
    return "not measured" if value is None else format(value, form)


def check_feasible(result, path):
    """Stop with every inequality that failed, its numbers and its corner."""
    failed = failures(result)
    if failed:
        raise GodwitError(f"{path}: no sizing meets the specification; "
                          + "; ".join(check.text() for check in failed))


def operating_map(operating, corners, loads):
    """Measured VGS and gm by (corner, load, device), MP summed over its instances."""
    found = {}
    paths = {name: [path for path in operating.devices() if path.rsplit(".", 1)[-1].upper() == f"X{name}".upper()]
             for name in ORDER if name != "MP"}
    paths["MP"] = [path for path in operating.devices() if path.upper().startswith("XMP")]
    for corner in corners:
        for load in loads:
            text = f"{load * 1e3:g}m"
            for name, found_paths in paths.items():
                if not found_paths:
                    continue
                gm = sum(operating.device(corner, text, path, "gm") for path in found_paths)
                found[(corner, load, name)] = {"gm": gm,
                                               "vgs": operating.device(corner, text, found_paths[0], "vgs")}
    return found


def write_path(root, kit_name, path="square", say=print):
    """Size rfc_ldo on a path and write its sizing and report; nothing is written on failure."""
    import json

    from .devices import check_corners, model as device_model
    from .engine import Circuit, analyse, read_first_cut, size
    from .operating import load_operating
    from .passives import check_settings, load_passives
    from .spec import read_spec

    root = Path(root)
    spec = read_spec(root, kit_name)
    model = device_model(path, root, kit_name)
    passives = load_passives(root, kit_name)
    check_settings(passives, spec.corners)
    folder = root / "design" / kit_name
    check_corners(root, kit_name, spec.corners, spec.limits_path)
    sizing = size(spec, model, passives, say=say)
    result = analyse(spec, Circuit(spec, model, passives, sizing))
    check_feasible(result, f"{spec.path} held to {spec.limits_path}")

    first_cut = read_first_cut(folder / "sizing.json")
    first_result = analyse(spec, Circuit(spec, model, passives, first_cut))
    measured, measured_run = read_measured(folder / "first_cut_measured.csv")
    operating = load_operating(root, kit_name)
    names = {"command": f"godwit size --kit {kit_name} --path {path}", "spec": f"specs/{kit_name}.toml",
             "limits": str(spec.limits_path.relative_to(root)), "summary": f"char/{kit_name}/summary.csv",
             "passives": f"char/{kit_name}/passives.csv", "target": f"design/{kit_name}/sizing_{path}.json",
             "first_cut": f"design/{kit_name}/sizing.json", "measured": f"design/{kit_name}/first_cut_measured.csv",
             "measured_run": measured_run.split("(", 1)[-1].rstrip(")") if "(" in measured_run else measured_run,
             "operating": f"design/{kit_name}/operating.csv"}
    loads = (spec.design["load"][0], spec.design["load"][1])
    text = document(spec, model, sizing, result, first_cut, first_result, measured,
                    operating_map(operating, [corner.name for corner in spec.corners], loads), names)
    data = {"generator": names["command"], **sizing.as_json()}
    (folder / f"sizing_{path}.json").write_text(json.dumps(data, indent=1) + "\n")
    (folder / "sizing_report.md").write_text(text + "\n")
    say(f"godwit size: wrote {folder / f'sizing_{path}.json'} and {folder / 'sizing_report.md'}")
    return sizing, result
