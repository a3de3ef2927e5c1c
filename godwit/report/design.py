import math

from ..engine.circuit import ROLES
from .cells import ORDER, cell, corner_setting, device_at, difference, drawn_size, mv, path_label, size_text, table

POTENTIALS = ("vbp1", "vbp2", "vbn1", "vbn2")


def header(sizings):
    """The title, the two paths and what they read."""
    kit, names, main, other = sizings.kit, sizings.names, sizings.main, sizings.other
    lines = [f"<!-- written by {names['command']} -->",
             f"# Sizing of rfc_ldo on {kit.label}", "",
             f"`{names['command']}` sizes every device of `rfc_ldo` twice from the fixed choices in "
             f"`{names['spec']}` and the free choices in `{names['choices']}`, and holds both results to the corners "
             f"and limits of `{names['limits']}`. The "
             f"gm/ID path writes `{names['target']}`, from which the netlist, the testbench values and the layout "
             f"are built. The square-law path writes `{names['square']}` beside it and is reported here for "
             "comparison. It gates nothing.", "",
             f"- gm/ID path: {main.model.method}",
             f"- Square-law path: {other.model.method}", "",
             f"Both paths read `{names['summary']}` and `{names['passives']}` (passive values and gate "
             "capacitances measured at each corner). Every figure below is a prediction unless a column says "
             "it was measured.", ""]
    if other.error:
        lines += [f"The square-law path found no sizing: {other.error}. Its columns are empty.", ""]
    return lines


def devices(sizings):
    """Every device's size on both paths, then its bias at each corner."""
    spec, kit, names, first_cut = sizings.spec, sizings.kit, sizings.names, sizings.first_cut
    main, other = sizings.main, sizings.other
    sizing = main.sizing
    d = spec.design
    low, high = d["load"]
    lines = ["## Devices", "",
             f"The OTA branch current Ib is {d['ib'] * 1e6:g} uA with K = {d['k']}, so each input device carries "
             f"Ib/2 and each folded branch (K - 1) Ib/2. The tail M0 is {d['bias']['tail_units']} units of MB4. "
             "Sizes are W / L / nf in um."
             + (f" The first cut is the hand sizing of `{names['first_cut']}`." if first_cut else
                f" The {kit.label} regulator has no hand sizing, so no first-cut column is given."), ""]
    rows = []
    for name in ORDER:
        point = device_at(main, "tt", low, name)
        rows.append([name, ROLES[name], size_text(sizing, name), size_text(other.sizing, name)]
                    + ([size_text(first_cut, name)] if first_cut else [])
                    + [cell(point.id if point else None, ".3g", 1e6) or "off"])
    lines += table(["device", "type", "gm/ID path", "square-law path"] + (["first cut"] if first_cut else [])
                    + ["ID at tt (uA)"], rows)
    for corner in sizings.corners:
        rows = []
        for name in ORDER:
            one, full = device_at(main, corner, low, name), device_at(main, corner, high, name)
            if one is None or name == "MS1":
                continue
            alt, alt_full = device_at(other, corner, low, name), device_at(other, corner, high, name)
            rows.append([name, f"{one.id * 1e6:.4g}", f"{one.vgs:.3f}", cell(alt.vgs if alt else None, ".3f"),
                         difference(one.vgs, alt.vgs if alt else None, ".0f", 1e3), f"{one.vds:.3f}",
                         f"{one.vdsat:.3f}", mv(one.vds - one.vdsat), mv(full.vds - full.vdsat),
                         cell(alt_full.vds - alt_full.vdsat if alt_full else None, ".0f", 1e3),
                         f"{one.gm * 1e6:.4g}", cell(alt.gm if alt else None, ".4g", 1e6),
                         difference(one.gm, alt.gm if alt else None, "", relative=True)])
        lines += [f"At {corner} ({corner_setting(spec, corner)}): ID, VDS and VDSsat of the gm/ID path at {low * 1e3:g} mA, "
                  f"VGS and gm of both paths with the gm/ID path's difference, and the saturation margin "
                  f"VDS - VDSsat (mV) of both paths at {low * 1e3:g} and {high * 1e3:g} mA. VGS and VDS are "
                  "magnitudes.", ""]
        lines += table(["device", "ID (uA)", "VGS gm/ID (V)", "VGS square", "diff (mV)", "VDS (V)", "VDSsat (V)",
                         f"margin {low * 1e3:g} mA", f"margin {high * 1e3:g} mA", f"square {high * 1e3:g} mA",
                         "gm gm/ID (uS)", "gm square", "diff (%)"], rows)
    return lines


def largest_narrowing(ratios):
    """The corner at which a narrow device's current departs most from the tables' finger's, in log."""
    if not ratios:
        raise ValueError("largest_narrowing: no corner")
    if any(not (value > 0 and math.isfinite(value)) for value in ratios.values()):
        raise ValueError(f"largest_narrowing: a ratio that is not a positive number among {ratios}")
    return max(ratios, key=lambda corner: abs(math.log(ratios[corner])))


def narrow_fingers(sizings):
    """The devices of the gm/ID path whose fingers are narrower than the tables', and what the width
    correction does to each."""
    main, low = sizings.main, sizings.spec.design["load"][0]
    model = main.model
    if main.result is None:
        return []
    rows = []
    for name in ORDER:
        size = drawn_size(main.sizing, name)
        finger = size["w"] / size["nf"]
        point = device_at(main, "tt", low, name)
        if point is None or not model.narrow(finger):
            continue
        ratios = {}
        for corner in sizings.corners:
            at = device_at(main, corner, low, name)
            tabled = model.current(ROLES[name], corner, size["w"], size["l"], at.vgs, at.vds, at.vsb, None)
            ratios[corner] = at.id / tabled
        worst = largest_narrowing(ratios)
        rows.append([name, ROLES[name], f"{finger:.3g} / {size['l']:g}",
                     f"{1e3 * model.threshold_shift(ROLES[name], 'tt', finger, size['l'], point.vds):+.1f}",
                     f"{100 * (ratios['tt'] - 1):+.1f}", worst, f"{100 * (ratios[worst] - 1):+.1f}"])
    lines = ["## Narrow fingers", "",
             f"The tables are drawn at a finger width of {model.table_width:g} um. These devices of the gm/ID path "
             "have narrower fingers, and the path reads them with the width correction of `godwit char`: the "
             "threshold shift at tt, and the current at the device's predicted VGS, VDS and VSB at "
             f"{low * 1e3:g} mA against what a finger of the tables' width carries there, at tt and at the corner "
             "where the two differ most."
             + ("" if rows else " No device of this sizing has a narrower finger."), ""]
    if rows:
        lines += table(["device", "type", "finger W / L (um)", "VTH shift at tt (mV)", "current at tt (%)",
                        "largest at", "current there (%)"], rows)
    return lines


def pass_device(sizings):
    """The width that each corner needs of MP, and its gate at each corner and load."""
    spec, main, other = sizings.spec, sizings.main, sizings.other
    d = spec.design
    low, high = d["load"]
    result = main.result
    lines = ["## Pass device", "",
             f"MP is sized for {high * 1e3:g} mA with the saturation margin of each corner ("
             + ", ".join(f"{margin * 1e3:g} mV at {corner}" for corner, margin in d["margins"]["saturation"].items())
             + ") at the corner that needs the widest device:", ""]
    rows = []
    for path in (main, other):
        if path.sizing is None:
            continue
        notes = path.sizing.notes["pass"]
        widths = ", ".join(f"{width:.0f} at {corner}" for corner, width in notes["widths"].items())
        rows.append([path_label(path.name), widths, notes["worst"],
                     f"{path.sizing.passes['instances']} x {path.sizing.passes['w']:g}"])
    lines += table(["path", "widths needed (um)", "set by", "drawn (um)"], rows)
    lines += ["The gate reserve is ng less the OTA's output floor, and the last column gives the reserve that a "
              "quarter of MP would leave at the full load on the gm/ID path.", ""]
    rows = []
    for corner in sizings.corners:
        floor = result["corners"][corner]["windows"]["out"][0]
        for load in (low, high):
            state = result["corners"][corner]["states"][load]
            mp = state["devices"]["MP"]
            alt = device_at(other, corner, load, "MP")
            quarter = sizings.quarter[corner] if load == high else None
            vdd = next(item.vdd for item in spec.corners if item.name == corner)
            rows.append([corner, f"{load * 1e3:g}", f"{mp.vgs:.3f}", cell(alt.vgs if alt else None, ".3f"),
                         f"{state['nodes']['ng']:.3f}", mv(mp.vds - mp.vdsat), mv(state["nodes"]["ng"] - floor),
                         mv(vdd - quarter - floor) if quarter is not None else ""])
    lines += table(["corner", "load (mA)", "VSG gm/ID (V)", "VSG square", "ng (V)", "saturation margin (mV)",
                     "gate reserve (mV)", "reserve of a quarter MP (mV)"], rows)
    return lines


def input_window(sizings):
    """The common-mode input window of each corner."""
    sizing = sizings.main.sizing
    rows = []
    for corner, found, square in sizings.by_corner():
        w = found["windows"]
        alt = square["windows"]["cm"] if square else None
        rows.append([corner, f"{w['cm_a'][0]:.3f} to {w['cm_a'][1]:.3f}", f"{w['cm_b'][0]:.3f} to {w['cm_b'][1]:.3f}",
                     f"{w['cm'][0]:.3f} to {w['cm'][1]:.3f}", f"{alt[0]:.3f} to {alt[1]:.3f}" if alt else "",
                     f"{sizing.vref:.4f}", mv(sizing.vref - w["cm"][0]), mv(w["cm"][1] - sizing.vref)])
    lines = ["## Common-mode input window", "",
             "The edges are those of the drawn circuit at each corner. The lower edge of a half is where its "
             "input device leaves saturation (its drain, the folding node na or nb for M1a/M2a and the mirror "
             "gate ga or gb for M1b/M2b, less |VTHP|), and the upper edge is where M0 leaves saturation. The "
             "input devices sit in their own well on the tail node, so their |VTHP| carries no body effect. "
             "The thesis's equation 3.3 bounds the same edges with the folding nodes at their extremes. Values "
             "in V.", ""]
    lines += table(["corner", "M1a/M2a", "M1b/M2b", "window", "window, square law", "vref", "above the floor (mV)",
                     "below the ceiling (mV)"], rows)
    return lines


def output_range(sizings):
    """The OTA's output range of each corner and the gate voltage that MP needs."""
    low, high = sizings.spec.design["load"]
    rows = []
    for corner, found, square in sizings.by_corner():
        w = found["windows"]
        alt = square["windows"]["out"] if square else None
        rows.append([corner, f"{w['out'][0]:.3f} to {w['out'][1]:.3f}", f"{alt[0]:.3f} to {alt[1]:.3f}" if alt else "",
                     f"{w['out_thesis'][0]:.3f} to {w['out_thesis'][1]:.3f}",
                     f"{found['states'][low]['nodes']['ng']:.3f}", f"{found['states'][high]['nodes']['ng']:.3f}"])
    lines = ["## OTA output range", "",
             "The floor is where M6 leaves saturation (nb + VOV6) and the ceiling where M8 does (s10 - VOV8). "
             "Equation 3.4 gives VOV4a + VOV6 to VDD - VOV10 - VOV8, with the folding node and the PMOS cascode "
             "source at their extremes. The gate voltage that MP needs is ng. Values in V.", ""]
    lines += table(["corner", "drawn circuit", "square law", "equation 3.4", f"ng at {low * 1e3:g} mA",
                     f"ng at {high * 1e3:g} mA"], rows)
    return lines


def bias_potentials(sizings):
    """The windows of the bias potentials, the thesis's equations, the beta multiplier and the choice of K."""
    spec, kit, sizing = sizings.spec, sizings.kit, sizings.main.sizing
    d = spec.design
    low = d["load"][0]
    lines = ["## Bias potentials", "",
             "Each window is bounded by the saturation edges of the devices that the potential biases, with the "
             "body effect of each cascode at its edge. Vbp1 sets M0's current, so its window runs from the tail "
             "voltage at vref less |VTHP| (M0 at the edge of saturation) to VDD - |VTHP| (M0 off). The lower edge "
             "of Vbp2 is the higher of M7's edge and M8's, whose drain is ng, at the lightest load. Vbn1, Vbn2 "
             "and Vbp2 are set by the diode legs MB8, MB6 and MB10, which carry the unit current, each placed "
             "where its smallest margin over the three corners is largest. Windows running past a rail are cut "
             "at it. Values in V.", ""]
    rows = []
    for corner, found, alt in sizings.by_corner():
        nodes = found["states"][low]["nodes"]
        for potential in POTENTIALS:
            a, b = found["windows"][potential]
            value = nodes[potential]
            rows.append([corner, potential, f"{a:.3f} to {b:.3f}", f"{value:.3f}", mv(value - a), mv(b - value),
                         (f"{alt['windows'][potential][0]:.3f} to {alt['windows'][potential][1]:.3f}" if alt else ""),
                         cell(alt["states"][low]["nodes"][potential] if alt else None, ".3f")])
    lines += table(["corner", "potential", "window", "value", "above (mV)", "below (mV)", "window, square law",
                     "value, square law"], rows)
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
    rows = []
    for corner, found, square in sizings.by_corner():
        state = found["states"][low]
        alt = square["states"][low] if square else None
        rows.append([corner, f"{state['unit'] * 1e6:.3f}", cell(alt["unit"] if alt else None, ".3f", 1e6),
                     f"{2 * state['ib'] * 1e6:.2f}", f"{found['elements_rs'] / 1e3:.2f}"])
    lines += [f"The beta multiplier (MB1 and MB2 of ratio {d['bias']['ratio']}) sets the unit current through Rs "
              f"({kit.bias[0]}, {sizing.bias['rs_length']:g} um on the gm/ID path), with MB2's body effect:", ""]
    lines += table(["corner", "unit current (uA)", "square law", "tail current 2Ib (uA)", "Rs (kOhm)"], rows)
    rows = [[k, f"{gm * 1e6:.0f}", f"{current * 1e6:.0f}", f"{density:.3f}"]
            for k, gm, current, density in sizings.k_choices]
    lines += [f"K sets the OTA's transconductance (K + 1) gm1 at a current of (K + 1) Ib, and the thermal noise "
              "density of the four input devices referred to the input, 8kT gamma (1 + K^2) / ((K + 1)^2 gm1), "
              "which rises slowly with K at a fixed gm1, because the b devices reach the output through the K:1 "
              f"mirrors. At tt and Ib = {d['ib'] * 1e6:g} uA on the gm/ID path (K = {d['k']} is drawn):", ""]
    lines += table(["K", "OTA gm (uS)", "OTA current (uA)", "input-pair noise density over 4kT gamma / gm1"],
                    rows)
    return lines


def quiescent_and_area(sizings):
    """The quiescent current of each corner by part, and the area estimate."""
    spec, other, result = sizings.spec, sizings.other, sizings.main.result
    d = spec.design
    rows = []
    for corner, found, square in sizings.by_corner():
        parts = found["quiescent"]
        alt = sum(square["quiescent"].values()) if square else None
        rows.append([corner] + [f"{value * 1e6:.1f}" for value in parts.values()]
                    + [f"{sum(parts.values()) * 1e6:.1f}", cell(alt, ".1f", 1e6)])
    lines = ["## Quiescent current and area", "",
             "The bias generator carries five unit currents (MB1, MB2 and the legs MB5, MB7 and MB9), and the "
             "start-up pull-up MS1 conducts with its gate at ground. Currents of the gm/ID path in uA, with the "
             "square-law total:", ""]
    lines += table(["corner"] + list(result["corners"]["tt"]["quiescent"]) + ["total", "square"], rows)
    parts, area = result["area"]
    alt_area = other.result["area"][1] if other.result else None
    f = d["area"]
    lines += [f"The area estimate gives each part its own layout factor, measured on the drawn SKY130 block. The "
              f"MIM array ({parts['Cc']:.0f} um2 bare, factor {f['capacitor']:g}) holds MP ({parts['MP']:.0f} um2, "
              f"factor {f['pass']:g}) and the resistors ({parts['resistors']:.0f} um2, factor {f['resistors']:g}) "
              "under it, so that block takes the larger of the two. The OTA and bias devices "
              f"({parts['devices']:.0f} um2, factor {f['devices']:g}) sit beside it, and a closure factor of "
              f"{f['closure']:g} covers the bounding box's empty corners and routing channels. The estimate is "
              f"{area:.0f} um2 on the gm/ID path"
              + (f" and {alt_area:.0f} um2 on the square-law path." if alt_area is not None
                 else ", and the square-law path has no sizing."),
              ""]
    return lines
