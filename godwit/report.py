import csv
from dataclasses import dataclass
from pathlib import Path

from .engine.checks import failures, least
from .engine.circuit import ROLES
from .engine.noise import NOISE_PATHS
from .kits import RECIPES, kit as find_kit
from .errors import GodwitError, Infeasible, read_toml
from .files import read_rows

# bounds of the proof, and of the design review's comparison with the benches
BOUNDS = {"gm": 25.0, "cm_edge": 0.05, "phase_margin": 10.0, "psrr": 3.0, "noise": 30.0}
ORDER = ("M0", "M1a", "M1b", "M2a", "M2b", "M3a", "M3b", "M4a", "M4b", "M11", "M12", "M5", "M6", "M7", "M8",
         "M9", "M10", "MB1", "MB2", "MB3", "MB4", "MB5", "MB6", "MB7", "MB8", "MB9", "MB10", "MS1", "MS2", "MS3",
         "MP")
MEASURED = ("phase_margin", "psrr", "noise", "quiescent", "area", "accuracy")
MEASURED_FIELDS = ("row", "corner", "load", "value", "unit")
POTENTIALS = ("vbp1", "vbp2", "vbn1", "vbn2")
SPREAD = {"sky130": "A / sqrt(W L), with A the kit's mismatch parameter sw_mm_sky130_fd_pr__res_xhigh_po",
          "sg13g2": "sqrt((smm_rsh / 100)^2 / (W L) + smm_w^2 / (W^2 L) + smm_l^2 / (W L^2)) with W and L in um, "
                    "from the parameters smm_rsh, smm_w and smm_l of the kit's model rmod_rhigh, which vary the "
                    "sheet resistance, the width and the length independently"}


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


def write_measured(folder, target, commit, sizing=None, netlist=None, config="signoff/ldo_sky130.toml",
                   corners=None):
    """Copy the figures of the rows that the engine predicts from a signoff run's spec/values.csv.

    The accuracy row keeps the largest deviation of each corner, and sizing, the digest of the
    sizing.json that was measured, goes into the first line. With netlist, the run must have been
    made on that netlist. config names the configuration that the run used, and corners, if given,
    the corners whose figures are kept; each of them must have a figure of every row.
    """
    folder = Path(folder)
    source = folder / "spec" / "values.csv"
    if not source.is_file():
        raise GodwitError(f"{source}: no such file; run signoff run first")
    if netlist is not None:
        import hashlib
        import json

        report = folder / "report.json"
        try:
            inputs = json.loads(report.read_text())["inputs"]
        except (OSError, ValueError, KeyError):
            raise GodwitError(f"{report}: no inputs recorded, so the run's netlist can't be matched") from None
        # the run simulates the netlist that the build wrote under build/
        key = f"build/design/{Path(netlist).parent.name}/{Path(netlist).name}"
        if inputs.get(key) != hashlib.sha256(Path(netlist).read_bytes()).hexdigest():
            raise GodwitError(f"{report}: the run was made on another {key} than the project's "
                              f"{Path(netlist).parent.name}/{Path(netlist).name}")
    rows, worst_deviation = [], {}
    with open(source) as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise GodwitError(f"{source}: the header does not hold row, where, value and unit")
        for entry in reader:
            if entry["row"] not in MEASURED:
                continue
            where = entry["where"].split()
            corner = where[0] if where and where[0] != "the" else "all"
            if corners is not None and corner not in corners:
                continue
            load = ""
            for word in where[1:]:
                if word.startswith("iload="):
                    text = word.split("=", 1)[1]
                    load = f"{float(text[:-1]) * 1e-3:g}" if text.endswith("m") else text
            try:
                value = float(entry["value"])
            except ValueError:
                raise GodwitError(f"{source}: {entry['row']} at {entry['where']}: the value is not a number") from None
            if entry["row"] == "accuracy":
                worst = worst_deviation.get(corner)
                worst_deviation[corner] = value if worst is None or abs(value) > abs(worst) else worst
                continue
            rows.append(f"{entry['row']},{corner},{load},{value:.6g},{entry['unit']}")
    rows += [f"accuracy,{corner},,{value:.6g},%" for corner, value in worst_deviation.items()]
    if corners is None:
        missing = [row for row in MEASURED if not any(line.startswith(row + ",") for line in rows)]
    else:
        # the cell's area is measured once, for no corner
        missing = [f"{row} at {corner}" for corner in corners for row in MEASURED if row != "area"
                   and not any(line.startswith(f"{row},{corner},") for line in rows)]
    if missing:
        raise GodwitError(f"{source}: no figure of {', '.join(missing)}")
    measured = f", sizing {sizing}" if sizing else ""
    text = (f"# written by godwit measured from {folder} (signoff run {config} on commit {commit}"
            f"{measured}, layout netlist with C extraction)\nrow,corner,load,value,unit\n" + "\n".join(rows) + "\n")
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


@dataclass
class Sized:
    """One path's sizing and its analysis, or the reason it found none."""
    name: str
    model: object
    sizing: object = None
    result: dict = None
    error: str = None


def _label(path):
    return {"gmid": "gm/ID", "square": "square law"}.get(path.name, path.name)


def _pass_size(sizing):
    return {"w": sizing.passes["w"] * sizing.passes["instances"], "l": sizing.passes["l"],
            "nf": sizing.passes["nf"] * sizing.passes["instances"]}


def _sizes(sizing, name):
    if sizing is None:
        return "none"
    return _size(_pass_size(sizing) if name == "MP" else sizing.devices[name])


def _device_at(path, corner, load, name):
    if path.result is None:
        return None
    return path.result["corners"][corner]["states"][load]["devices"].get(name)


def _cell(value, form, scale=1.0):
    return "" if value is None else format(value * scale, form)


def _difference(main, other, form, scale=1.0, relative=False):
    if main is None or other is None:
        return ""
    if relative:
        return format(100 * (main / other - 1), "+.0f") if other else ""
    return format((main - other) * scale, form)


def document(spec, paths, first_cut, first, measured_first, operating_first, measured, names):
    """The text of the sizing report, the gm/ID path beside the square-law path."""
    d = spec.design
    low, high = d["load"]
    corners = [corner.name for corner in spec.corners]
    main, other = paths["gmid"], paths["square"]
    sizing, result = main.sizing, main.result
    kit = find_kit(d["kit"], built=False)
    lines = [f"<!-- written by {names['command']} -->",
             f"# Sizing of rfc_ldo on {kit.label}", "",
             f"`{names['command']}` sizes every device of `rfc_ldo` twice from the fixed choices in "
             f"`{names['spec']}` and the free choices in `{names['choices']}`, and holds both results to the corners and limits of `{names['limits']}`. The "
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

    # devices
    lines += ["## Devices", "",
              f"The OTA branch current Ib is {d['ib'] * 1e6:g} uA with K = {d['k']}, so each input device carries "
              f"Ib/2 and each folded branch (K - 1) Ib/2. The tail M0 is {d['bias']['tail_units']} units of MB4. "
              "Sizes are W / L / nf in um."
              + (f" The first cut is the hand sizing of `{names['first_cut']}`." if first_cut else
                 f" The {kit.label} regulator has no hand sizing, so no first-cut column is given."), ""]
    rows = []
    for name in ORDER:
        point = _device_at(main, "tt", low, name)
        rows.append([name, ROLES[name], _sizes(sizing, name), _sizes(other.sizing, name)]
                    + ([_sizes(first_cut, name)] if first_cut else [])
                    + [_cell(point.id if point else None, ".3g", 1e6) or "off"])
    lines += _table(["device", "type", "gm/ID path", "square-law path"] + (["first cut"] if first_cut else [])
                    + ["ID at tt (uA)"], rows)
    for corner in corners:
        rows = []
        for name in ORDER:
            one, full = _device_at(main, corner, low, name), _device_at(main, corner, high, name)
            if one is None or name == "MS1":
                continue
            alt, alt_full = _device_at(other, corner, low, name), _device_at(other, corner, high, name)
            rows.append([name, f"{one.id * 1e6:.4g}", f"{one.vgs:.3f}", _cell(alt.vgs if alt else None, ".3f"),
                         _difference(one.vgs, alt.vgs if alt else None, ".0f", 1e3), f"{one.vds:.3f}",
                         f"{one.vdsat:.3f}", _mv(one.vds - one.vdsat), _mv(full.vds - full.vdsat),
                         _cell(alt_full.vds - alt_full.vdsat if alt_full else None, ".0f", 1e3),
                         f"{one.gm * 1e6:.4g}", _cell(alt.gm if alt else None, ".4g", 1e6),
                         _difference(one.gm, alt.gm if alt else None, "", relative=True)])
        lines += [f"At {corner} ({_corner(spec, corner)}): ID, VDS and VDSsat of the gm/ID path at {low * 1e3:g} mA, "
                  f"VGS and gm of both paths with the gm/ID path's difference, and the saturation margin "
                  f"VDS - VDSsat (mV) of both paths at {low * 1e3:g} and {high * 1e3:g} mA. VGS and VDS are "
                  "magnitudes.", ""]
        lines += _table(["device", "ID (uA)", "VGS gm/ID (V)", "VGS square", "diff (mV)", "VDS (V)", "VDSsat (V)",
                         f"margin {low * 1e3:g} mA", f"margin {high * 1e3:g} mA", f"square {high * 1e3:g} mA",
                         "gm gm/ID (uS)", "gm square", "diff (%)"], rows)

    # pass device
    lines += ["## Pass device", "",
              f"MP is sized for {high * 1e3:g} mA with the saturation margin of each corner ("
              + ", ".join(f"{margin * 1e3:g} mV at {corner}" for corner, margin in d["margins"]["saturation"].items())
              + ") at the corner that needs the widest device:", ""]
    rows = []
    for path in (main, other):
        if path.sizing is None:
            continue
        notes = path.sizing.notes["pass"]
        rows.append([_label(path), ", ".join(f"{width:.0f} at {corner}" for corner, width in notes["widths"].items()),
                     notes["worst"], f"{path.sizing.passes['instances']} x {path.sizing.passes['w']:g}"])
    lines += _table(["path", "widths needed (um)", "set by", "drawn (um)"], rows)
    lines += ["The gate reserve is ng less the OTA's output floor, and the last column gives the reserve that a "
              "quarter of MP would leave at the full load on the gm/ID path.", ""]
    rows = []
    for corner in corners:
        floor = result["corners"][corner]["windows"]["out"][0]
        for load in (low, high):
            state = result["corners"][corner]["states"][load]
            mp = state["devices"]["MP"]
            alt = _device_at(other, corner, load, "MP")
            quarter = _quarter(main.model, corner, sizing, load, spec) if load == high else None
            vdd = next(item.vdd for item in spec.corners if item.name == corner)
            rows.append([corner, f"{load * 1e3:g}", f"{mp.vgs:.3f}", _cell(alt.vgs if alt else None, ".3f"),
                         f"{state['nodes']['ng']:.3f}", _mv(mp.vds - mp.vdsat), _mv(state["nodes"]["ng"] - floor),
                         _mv(vdd - quarter - floor) if quarter is not None else ""])
    lines += _table(["corner", "load (mA)", "VSG gm/ID (V)", "VSG square", "ng (V)", "saturation margin (mV)",
                     "gate reserve (mV)", "reserve of a quarter MP (mV)"], rows)

    # windows
    lines += ["## Common-mode input window", "",
              "The edges are those of the drawn circuit at each corner. The lower edge of a half is where its "
              "input device leaves saturation (its drain, the folding node na or nb for M1a/M2a and the mirror "
              "gate ga or gb for M1b/M2b, less |VTHP|), and the upper edge is where M0 leaves saturation. The "
              "input devices sit in their own well on the tail node, so their |VTHP| carries no body effect. "
              "The thesis's equation 3.3 bounds the same edges with the folding nodes at their extremes. Values "
              "in V.", ""]
    rows = []
    for corner in corners:
        w = result["corners"][corner]["windows"]
        alt = other.result["corners"][corner]["windows"]["cm"] if other.result else None
        rows.append([corner, f"{w['cm_a'][0]:.3f} to {w['cm_a'][1]:.3f}", f"{w['cm_b'][0]:.3f} to {w['cm_b'][1]:.3f}",
                     f"{w['cm'][0]:.3f} to {w['cm'][1]:.3f}", f"{alt[0]:.3f} to {alt[1]:.3f}" if alt else "",
                     f"{sizing.vref:.4f}", _mv(sizing.vref - w["cm"][0]), _mv(w["cm"][1] - sizing.vref)])
    lines += _table(["corner", "M1a/M2a", "M1b/M2b", "window", "window, square law", "vref", "above the floor (mV)",
                     "below the ceiling (mV)"], rows)

    lines += ["## OTA output range", "",
              "The floor is where M6 leaves saturation (nb + VOV6) and the ceiling where M8 does (s10 - VOV8). "
              "Equation 3.4 gives VOV4a + VOV6 to VDD - VOV10 - VOV8, with the folding node and the PMOS cascode "
              "source at their extremes. The gate voltage that MP needs is ng. Values in V.", ""]
    rows = []
    for corner in corners:
        found = result["corners"][corner]
        w = found["windows"]
        alt = other.result["corners"][corner]["windows"]["out"] if other.result else None
        rows.append([corner, f"{w['out'][0]:.3f} to {w['out'][1]:.3f}", f"{alt[0]:.3f} to {alt[1]:.3f}" if alt else "",
                     f"{w['out_thesis'][0]:.3f} to {w['out_thesis'][1]:.3f}",
                     f"{found['states'][low]['nodes']['ng']:.3f}", f"{found['states'][high]['nodes']['ng']:.3f}"])
    lines += _table(["corner", "drawn circuit", "square law", "equation 3.4", f"ng at {low * 1e3:g} mA",
                     f"ng at {high * 1e3:g} mA"], rows)

    # bias
    lines += ["## Bias potentials", "",
              "Each window is bounded by the saturation edges of the devices that the potential biases, with the "
              "body effect of each cascode at its edge. Vbp1 sets M0's current, so its window runs from the tail "
              "voltage at vref less |VTHP| (M0 at the edge of saturation) to VDD - |VTHP| (M0 off). The lower edge "
              "of Vbp2 is the higher of M7's edge and M8's, whose drain is ng, at the lightest load. Vbn1, Vbn2 "
              "and Vbp2 are set by the diode legs MB8, MB6 and MB10, which carry the unit current, each placed "
              "where its smallest margin over the three corners is largest. Windows running past a rail are cut "
              "at it. Values in V.", ""]
    rows = []
    for corner in corners:
        found = result["corners"][corner]
        nodes = found["states"][low]["nodes"]
        alt = other.result["corners"][corner] if other.result else None
        for potential in POTENTIALS:
            a, b = found["windows"][potential]
            value = nodes[potential]
            rows.append([corner, potential, f"{a:.3f} to {b:.3f}", f"{value:.3f}", _mv(value - a), _mv(b - value),
                         (f"{alt['windows'][potential][0]:.3f} to {alt['windows'][potential][1]:.3f}" if alt else ""),
                         _cell(alt["states"][low]["nodes"][potential] if alt else None, ".3f")])
    lines += _table(["corner", "potential", "window", "value", "above (mV)", "below (mV)", "window, square law",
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
    for corner in corners:
        state = result["corners"][corner]["states"][low]
        alt = other.result["corners"][corner]["states"][low] if other.result else None
        rows.append([corner, f"{state['unit'] * 1e6:.3f}", _cell(alt["unit"] if alt else None, ".3f", 1e6),
                     f"{2 * state['ib'] * 1e6:.2f}", f"{result['corners'][corner]['elements_rs'] / 1e3:.2f}"])
    lines += [f"The beta multiplier (MB1 and MB2 of ratio {d['bias']['ratio']}) sets the unit current through Rs "
              f"({kit.bias[0]}, {sizing.bias['rs_length']:g} um on the gm/ID path), with MB2's body effect:", ""]
    lines += _table(["corner", "unit current (uA)", "square law", "tail current 2Ib (uA)", "Rs (kOhm)"], rows)
    gm1 = result["corners"]["tt"]["states"][low]["devices"]["M1a"].gm
    rows = []
    for k in (2, 3, 4):
        rows.append([k, f"{(k + 1) * gm1 * 1e6:.0f}", f"{(k + 1) * d['ib'] * 1e6:.0f}",
                     f"{2 * (1 + k ** 2) / (k + 1) ** 2:.3f}"])
    lines += [f"K sets the OTA's transconductance (K + 1) gm1 at a current of (K + 1) Ib, and the thermal noise "
              "density of the four input devices referred to the input, 8kT gamma (1 + K^2) / ((K + 1)^2 gm1), "
              "which rises slowly with K at a fixed gm1, because the b devices reach the output through the K:1 "
              f"mirrors. At tt and Ib = {d['ib'] * 1e6:g} uA on the gm/ID path (K = {d['k']} is drawn):", ""]
    lines += _table(["K", "OTA gm (uS)", "OTA current (uA)", "input-pair noise density over 4kT gamma / gm1"],
                    rows)

    # noise
    lines += ["## Noise", "",
              "The OTA's noise is referred to its input through the gain of each device's drain current to the "
              "output, which is 1 for M1a, M2a, M3a, M4a, M9 and M10 and K for M1b, M2b, M3b and M4b, whose "
              "current is mirrored. It uses gamma = 2/3 and the flicker coefficients of the summary. The "
              "cascodes and the tail are left out, because their noise is degenerated or common-mode, and so "
              "are the bias generator and MP, whose noise the loop suppresses. The divider's thermal noise is "
              "added at fb. Below the crossover the output noise is the input noise over the divider ratio.", ""]
    rows = []
    for corner in corners:
        noise = result["corners"][corner]["noise"][high]
        density = noise["density"]
        alt = other.result["corners"][corner]["noise"][high]["total"] if other.result else None
        rows.append([corner, f"{density[10.0]['thermal'] * 1e9:.1f}", f"{density[10.0]['flicker'] * 1e9:.1f}",
                     f"{density[1e4]['thermal'] * 1e9:.1f}", f"{density[1e4]['flicker'] * 1e9:.1f}",
                     f"{noise['total'] * 1e6:.1f}", _cell(alt, ".1f", 1e6),
                     _difference(noise["total"], alt, "", relative=True)])
    lines += [f"Input-referred densities of the gm/ID path (nV/rtHz), and the output noise from 10 Hz to 100 kHz at "
              f"{high * 1e3:g} mA (uV) of both paths:", ""]
    lines += _table(["corner", "thermal 10 Hz", "flicker 10 Hz", "thermal 10 kHz", "flicker 10 kHz",
                     "output gm/ID", "output square", "diff (%)"], rows)
    rows = []
    for name in list(NOISE_PATHS) + ["divider"]:
        row = [name]
        for corner in corners:
            row.append(f"{result['corners'][corner]['noise'][high]['output'][name] * 1e6:.1f}")
            row.append(_cell(other.result["corners"][corner]["noise"][high]["output"][name] if other.result else None,
                             ".1f", 1e6))
        rows.append(row)
    lines += ["Output noise by contributor (uV, 10 Hz to 100 kHz), gm/ID path then square-law path:", ""]
    lines += _table(["contributor"] + [f"{corner} {label}" for corner in corners for label in ("gm/ID", "square")],
                    rows)

    # divider
    least = d["divider"]["raise"] * d["vout"] / (d["divider"]["fraction"] * low)
    lines += ["## Divider", "",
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
        rows.append([_label(path), f"{notes['window'][0]:.3f} to {notes['window'][1]:.3f}",
                     f"{chosen['units_in']}/{chosen['units']}", f"{chosen['unit_width']:g} x {chosen['unit_length']:g}",
                     f"{path.sizing.vref:.4f}", f"{chosen['spread'] * 100:.3f}"])
    lines += _table(["path", "window with margin (V)", "n_in/N", "unit (um)", "vref (V)", "ratio spread (%)"], rows)
    rows = [[corner, f"{result['corners'][corner]['elements']['divider'] / 1e3:.1f}",
             f"{d['vout'] / result['corners'][corner]['elements']['divider'] * 1e6:.2f}"] for corner in corners]
    lines += _table(["corner", "Rf + Rin, gm/ID path (kOhm)", "current (uA)"], rows)

    # loop
    lines += ["## Compensation and loop", "",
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
        rows.append([_label(path), f"{comp['cc_units']} ({e['cc'] * 1e12:.2f} pF)",
                     f"{comp['rz_length']:g} ({e['rz'] / 1e3:.2f} kOhm)",
                     f"{comp['rdamp_length']:g} ({e['rdamp'] / 1e3:.2f} kOhm)",
                     f"{rd['low'] / 1e3:.2f} to {rd['high'] / 1e3:.2f}"])
    lines += _table(["path", "Cc units", "Rz length (um)", "Rdamp length (um)", "Rdamp bounds, RF to damping (kOhm)"],
                    rows)
    if main.sizing.notes["rdamp"]["low"] > main.sizing.notes["rdamp"]["high"]:
        lines += ["The two bounds of Rdamp cross, so it is set at the damping bound and the RF bound is not met. "
                  "The measured Cgd of the pass device is small in saturation (the gate current at 1 MHz, overlap "
                  "included), so the RF bound is large. The 1 GHz injection bench that would measure the effect "
                  "is not built yet, and the miss is listed in `signoff/pending` as `godwit:miss:rdamp_rf_bound`.",
                  ""]
    lines += ["The loop is solved by nodal analysis on ng, the node between Rz and Cc, pg and vout, with the "
              "OTA as a transconductance whose output conductance is split between vdd and ground, MP as gm and "
              "gds, its gate capacitances from the passives file, 1 nF at the output and the divider as a load. "
              "Three poles that the first cut's signoff run showed to matter are included: the divider's tap "
              "resistance with the input devices' gate capacitance, the K:1 mirror gates (ga, gb) and the PMOS "
              "mirror gate (d7), each gate capacitance from its measured value per area. The crossover is the last "
              "unity crossing below 1 GHz.", ""]
    rows = []
    for corner in corners:
        for load, loop in sorted(result["corners"][corner]["loops"].items()):
            alt = other.result["corners"][corner]["loops"][load] if other.result else None
            rows.append([corner, f"{load * 1e3:g}", f"{loop['crossover'] / 1e6:.2f}",
                         _cell(alt["crossover"] if alt else None, ".2f", 1e-6), f"{loop['phase_margin']:.1f}",
                         _cell(alt["phase_margin"] if alt else None, ".1f"),
                         _difference(loop["phase_margin"], alt["phase_margin"] if alt else None, "+.1f"),
                         f"{loop['gain_margin']:.1f}", f"{loop['loop_10k_db']:.1f}", f"{loop['psrr_10k_db']:.1f}",
                         _cell(alt["psrr_10k_db"] if alt else None, ".1f"),
                         _difference(loop["psrr_10k_db"], alt["psrr_10k_db"] if alt else None, "+.1f")])
    lines += _table(["corner", "load (mA)", "crossover (MHz)", "square", "PM (deg)", "square", "diff",
                     "gain margin (dB)", "loop gain 10 kHz (dB)", "PSRR 10 kHz (dB)", "square", "diff"], rows)

    lines += _crossings(spec, result, names)

    # current and area
    rows = []
    for corner in corners:
        parts = result["corners"][corner]["quiescent"]
        alt = sum(other.result["corners"][corner]["quiescent"].values()) if other.result else None
        rows.append([corner] + [f"{value * 1e6:.1f}" for value in parts.values()]
                    + [f"{sum(parts.values()) * 1e6:.1f}", _cell(alt, ".1f", 1e6)])
    lines += ["## Quiescent current and area", "",
              "The bias generator carries five unit currents (MB1, MB2 and the legs MB5, MB7 and MB9), and the "
              "start-up pull-up MS1 conducts with its gate at ground. Currents of the gm/ID path in uA, with the "
              "square-law total:", ""]
    lines += _table(["corner"] + list(result["corners"]["tt"]["quiescent"]) + ["total", "square"], rows)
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

    # checks
    checks = sorted(result["checks"], key=lambda check: check.margin / (abs(check.limit) or 1.0))
    missed = [check for check in checks if not check.met]
    met = [check for check in checks if check.met]
    row = lambda check: [check.name, _where(check), f"{check.value:.4g} {check.unit}", f"{check.limit:.4g}",
                         f"{check.margin:+.3g}"]
    if missed:
        lines += ["## Checks", "",
                  f"The gm/ID path holds {len(result['checks'])} inequalities at the {len(spec.corners)} corners and "
                  f"the {len(spec.crossings)} crossings, and this sizing misses {len(missed)} of them. It is written "
                  "with every miss, least relative margin first:", ""]
        lines += _table(["check", "where", "value", "limit", "margin"], [row(check) for check in missed])
        lines += ["The ten met checks with the least relative margin:", ""]
    else:
        lines += ["## Checks", "",
                  f"The gm/ID path holds {len(result['checks'])} inequalities at the {len(spec.corners)} corners and "
                  f"the {len(spec.crossings)} crossings, and every one is met. The ten with the least relative "
                  "margin:", ""]
    lines += _table(["check", "where", "value", "limit", "margin"], [row(check) for check in met[:10]])
    if other.result:
        failed = failures(other.result)
        lines += [f"The square-law path holds {len(other.result['checks'])} inequalities by its own model, and "
                  + (f"{len(failed)} fail:" if failed else "every one is met."), ""]
        lines += [f"- {check.text()}" for check in failed] + ([""] if failed else [])

    lines += thin_section(spec, result)

    if result["starved"]:
        lines += ["These devices were driven below the tables' least VDS, where the model can't tell saturation, "
                  "so each was read there and held to that VDS as its saturation voltage (the least VDS of each "
                  "device and corner, V):", ""]
        lines += _table(["device", "corner", "VDS"], [[name, corner, f"{value:.3f}"] for (name, corner), value
                                                      in sorted(result["starved"].items())])

    if result["clamped"]:
        lines += [f"The tables end at VSB {result['vsb_max']:g} V. The "
                  "gm/ID path read these bodies there, because their source sits further above the bulk (the "
                  "largest VSB of each device and corner, V):", ""]
        lines += _table(["device", "corner", "VSB"], [[name, corner, f"{value:.3f}"] for (name, corner), value
                                                      in sorted(result["clamped"].items())])

    if measured is not None:
        lines += _against_run(spec, result, measured, names, low, high)
    if first_cut:
        lines += _first_cut(spec, paths, first, measured_first, operating_first, names, low, high)
    return "\n".join(lines)


def thin_rows(kit_name, result):
    """The godwit:miss: row of each device under the proof's saturation margin, by name."""
    return {f"godwit:miss:thin_saturation_{kit_name}_{device}": entries for device, entries in result["thin"].items()}


def thin_section(spec, result):
    from .engine.checks import PROOF_MARGIN

    lines = ["## Saturation margins under 50 mV", ""]
    if not result["thin"]:
        return lines + [f"Every device keeps at least {PROOF_MARGIN * 1e3:g} mV of saturation margin at every locked "
                        "corner and crossing.", ""]
    kit_name = spec.design["kit"]
    locked = {corner.name for corner in spec.corners}
    lines += [f"The proof holds every device to {PROOF_MARGIN * 1e3:g} mV of saturation margin at the corners that "
              "it runs. The sizing steers by the margin of each locked corner in the specs file and holds the "
              "crossings to 0 mV, so these devices are predicted under 50 mV (VDS - VDSsat, least first). Each is "
              "a row of `signoff/pending` named in the last column.", ""]
    rows = []
    for name, entries in thin_rows(kit_name, result).items():
        device = name.rsplit("_", 1)[1]
        for margin, corner, load in entries:
            kind = "corner" if corner in locked else "crossing"
            rows.append([device, f"{corner} ({kind})", f"{load * 1e3:g}" if load is not None else "",
                         f"{margin * 1e3:.1f}", name])
    return lines + _table(["device", "where", "load (mA)", "margin (mV)", "pending row"], rows)


def _crossings(spec, result, names):
    """The crossings of the specs file: their settings, the loop at each, the least figures over the
    corners and crossings, and the figures that a signoff run of the crossings measured."""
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
    lines += _table(["crossing", "process", "vdd (V)", "temp (C)", "res", "cap", "tables"],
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
    lines += _table(["crossing", "load (mA)", "crossover (MHz)", "PM (deg)", "loop gain 10 kHz (dB)",
                     "PSRR 10 kHz (dB)", "least saturation margin"], rows)
    least_rows = []
    for quantity, row, unit in (("phase_margin", "phase_margin", "deg"), ("psrr_10k_db", "psrr", "dB")):
        for load in spec.rows[row].loads:
            value, name, kind = least(result, quantity, load)
            least_rows.append([row, f"{load * 1e3:g}", f"{value:.1f} {unit}", f"{name} ({kind})"])
    lines += ["The least predicted figure of each loop check over the locked corners and the crossings:", ""]
    lines += _table(["row", "load (mA)", "least", "where"], least_rows)

    measured, run = names.get("crossings_measured"), names.get("crossings_run")
    if not measured:
        return lines + [f"No signoff run of the crossings is recorded for this sizing (`{names['crossings_file']}`).",
                        ""]
    accuracy = next((row for row in read_toml(spec.limits_path).get("spec", [])
                     if isinstance(row, dict) and row.get("name") == "accuracy"), None)
    if accuracy is None or not {"min", "max"} <= set(accuracy):
        raise GodwitError(f"{spec.limits_path}: missing key spec.accuracy.min or spec.accuracy.max, the limits that "
                          "the crossings' measured deviation is held to")
    lines += [f"Measured by {run} (`{names['crossings_file']}`), each figure held to the locked limit of its "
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
    lines += _table(["crossing", "load (mA)", "row", "predicted", "measured", "error", "limit", ""], rows)
    lines += [f"Outside the bounds of the first-cut comparison (phase margin {BOUNDS['phase_margin']:g} deg, PSRR "
              f"{BOUNDS['psrr']:g} dB), {len(misses)} predictions at the crossings miss"
              + (":" if misses else "."), ""] + [f"- {miss}" for miss in misses] + ([""] if misses else [])
    return lines


def _corner(spec, name):
    corner = next(corner for corner in spec.corners if corner.name == name)
    return f"{corner.process}, {corner.vdd:g} V, {corner.temp:g} C"


def _quarter(model, corner, sizing, load, spec):
    """VSG of a quarter of MP at the load."""
    width = sizing.passes["w"] * sizing.passes["instances"] / 4
    vdd = next(item.vdd for item in spec.corners if item.name == corner)
    return model.bias("pfet", corner, width, sizing.passes["l"], load, vdd - sizing.vout, 0.0).vgs


def predicted_deviation(result, corner):
    """The output deviation that the loop's DC gain leaves, the worst of the loads (%)."""
    loops = result["corners"][corner]["loops"]
    return min(-100 / (1 + 10 ** (loop["dc_gain_db"] / 20)) for loop in loops.values())


def outside(row, predicted, actual):
    """A prediction of a row that misses its measured figure by more than the comparison bound."""
    if row in ("phase_margin", "psrr"):
        return abs(predicted - actual) > BOUNDS[row]
    if row in ("noise", "quiescent"):
        return abs(predicted / actual - 1) * 100 > BOUNDS["noise" if row == "noise" else "gm"]
    return not 0.5 <= predicted / actual <= 2


def largest_errors(rows):
    """The largest error, whichever its sign, of each loop figure and the noise among rows of corner, load,
    row, predicted and measured: in deg and dB, and for the noise as a fraction of the measured figure. Each
    is the error with its corner and load, or missing where no row of that figure was measured."""
    largest = {}
    for corner, load, row, predicted, actual, *_ in rows:
        predicted, actual = float(predicted), float(actual)
        if row in ("phase_margin", "psrr"):
            error = abs(predicted - actual)
        elif row == "noise":
            error = abs(predicted / actual - 1)
        else:
            continue
        if row not in largest or error > largest[row][0]:
            largest[row] = (error, corner, load)
    return largest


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


def _against_run(spec, result, measured, names, low, high):
    """The gm/ID path's predictions for its own sizing against the signoff run of that sizing."""
    corners = [corner.name for corner in spec.corners]
    lines = ["## Predictions against the signoff run", "",
             f"The figures that the signoff run measures, predicted by the gm/ID path for this sizing and measured "
             f"by {names['run']} (`{names['measured']}`). The error is the prediction less the measured figure. The "
             "output deviation is predicted from the loop's DC gain alone, and the measured one is the largest "
             "deviation over the load bench's currents.", ""]
    rows = []
    for corner in corners:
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
            deviation = predicted_deviation(result, corner)
            rows.append([corner, "all", "accuracy", f"{deviation:.4f}", f"{value:.4f}",
                         f"{deviation - value:+.4f} %"])
    lines += _table(["corner", "load (mA)", "row", "predicted", "measured", "error"], rows)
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


def _first_cut(spec, paths, first, measured, operating, names, low, high):
    """Both paths' predictions for the first cut against what was measured on it."""
    corners = [corner.name for corner in spec.corners]
    labels = [_label(paths[name]) for name in first]
    lines = ["## Predictions against the first cut", "",
             "Both paths were run on the first cut's sizes, and their predictions are set against the figures "
             f"that {names['first_run']} measured on the first cut's layout (`{names['first_measured']}`) and "
             f"against the ngspice operating points of `{names['first_operating']}` (schematic netlist). A "
             f"prediction that misses by more than the proof's bounds (gm {BOUNDS['gm']:g} %, phase margin "
             f"{BOUNDS['phase_margin']:g} deg, PSRR {BOUNDS['psrr']:g} dB, noise {BOUNDS['noise']:g} %, and the gm "
             "bound for the quiescent current) is listed at the end. The common-mode edges are not measured on "
             "the first cut, because the proof sweeps them.", ""]
    misses = {name: [] for name in first}
    rows = []
    for corner in corners:
        for load in sorted(first["gmid"]["corners"][corner]["loops"]):
            pm = measured.get(("phase_margin", corner, load))
            psrr = measured.get(("psrr", corner, load))
            row = [corner, f"{load * 1e3:g}", _figure(pm, ".1f")]
            for name, result in first.items():
                loop = result["corners"][corner]["loops"][load]
                row.append(f"{loop['phase_margin']:.1f}")
                if pm is not None and abs(loop["phase_margin"] - pm) > BOUNDS["phase_margin"]:
                    misses[name].append(f"phase margin at {corner} and {load * 1e3:g} mA: "
                                        f"{loop['phase_margin']:.1f} deg predicted, {pm:.1f} deg measured")
            row.append(_figure(psrr, ".1f"))
            for name, result in first.items():
                loop = result["corners"][corner]["loops"][load]
                row.append(f"{loop['psrr_10k_db']:.1f}")
                if psrr is not None and abs(loop["psrr_10k_db"] - psrr) > BOUNDS["psrr"]:
                    misses[name].append(f"PSRR at {corner} and {load * 1e3:g} mA: {loop['psrr_10k_db']:.1f} dB "
                                        f"predicted, {psrr:.1f} dB measured")
            rows.append(row)
    lines += _table(["corner", "load (mA)", "PM measured (deg)"] + labels + ["PSRR measured (dB)"] + labels, rows)
    rows = []
    for corner in corners:
        noise_measured = measured.get(("noise", corner, high))
        iq_measured = measured.get(("quiescent", corner, low))
        row = [corner, _figure(noise_measured, ".1f")]
        for name, result in first.items():
            noise = result["corners"][corner]["noise"][high]["total"] * 1e6
            row.append(f"{noise:.1f}")
            if noise_measured is not None and abs(noise / noise_measured - 1) * 100 > BOUNDS["noise"]:
                misses[name].append(f"output noise at {corner}: {noise:.1f} uV predicted, {noise_measured:.1f} uV "
                                    "measured")
        row.append(_figure(iq_measured, ".1f"))
        for name, result in first.items():
            iq = sum(result["corners"][corner]["quiescent"].values()) * 1e6
            row.append(f"{iq:.1f}")
            if iq_measured is not None and abs(iq / iq_measured - 1) * 100 > BOUNDS["gm"]:
                misses[name].append(f"quiescent current at {corner}: {iq:.1f} uA predicted, {iq_measured:.1f} uA "
                                    "measured")
        rows.append(row)
    lines += _table(["corner", f"noise at {high * 1e3:g} mA measured (uV)"] + labels + ["Iq measured (uA)"] + labels,
                    rows)
    rows = []
    for name in ORDER:
        if name == "MS1" or ("tt", low, name) not in operating:
            continue
        actual = operating[("tt", low, name)]
        row = [name, f"{actual['vgs']:.3f}"]
        points = {path: result["corners"]["tt"]["states"][low]["devices"].get(path_name)
                  for path, result in first.items() for path_name in [name]}
        if any(point is None for point in points.values()):
            continue
        row += [f"{point.vgs:.3f}" for point in points.values()]
        row.append(f"{actual['gm'] * 1e6:.1f}")
        for path, point in points.items():
            error = 100 * (point.gm / actual["gm"] - 1)
            row.append(f"{point.gm * 1e6:.1f} ({error:+.0f} %)")
            if abs(error) > BOUNDS["gm"]:
                misses[path].append(f"gm of {name} at tt and {low * 1e3:g} mA: {point.gm * 1e6:.1f} uS predicted, "
                                    f"{actual['gm'] * 1e6:.1f} uS in ngspice ({error:+.0f} %)")
        rows.append(row)
    lines += [f"Device bias at tt and {low * 1e3:g} mA:", ""]
    lines += _table(["device", "VGS in ngspice (V)"] + labels + ["gm in ngspice (uS)"] + labels, rows)
    lines += ["### Misses", ""]
    for name, found in misses.items():
        label = _label(paths[name])
        if found:
            lines += [f"{len(found)} predictions of the {label} path miss the first cut's measured figures:", ""]
            lines += [f"- {miss}" for miss in found] + [""]
        else:
            lines += [f"No prediction of the {label} path misses its bound.", ""]
    return lines


def _figure(value, form):
    return "not measured" if value is None else format(value, form)


def check_feasible(result, path):
    """Stop with the count of the inequalities that failed, then each with its numbers and its corner."""
    failed = failures(result)
    if failed:
        raise Infeasible(f"{path}: no sizing meets the specification; it misses {len(failed)} of "
                         f"{len(result['checks'])} checks:", [check.text() for check in failed])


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


def sizing_data(sized, kit):
    """The gm/ID path's sizes in the form of sizing.json, checked as the netlist writer reads them."""
    from .sizing import validate

    width = sized.divider["unit_width"]
    if width != kit.divider_width:
        raise GodwitError(f"divider: the sizing chose units {width:g} um wide, but the {kit.name} netlist draws "
                          f"{kit.divider_width:g} um units of {kit.divider_resistor}")
    data = {"kit": sized.kit, "vout": sized.vout, "vdd": sized.vdd, "iload_max": sized.iload_max,
            "divider": {key: sized.divider[key] for key in ("unit_length", "units", "units_in")},
            "compensation": sized.compensation, "pass": sized.passes, "bias": sized.bias, "devices": sized.devices}
    return validate(f"design/{kit.name}/sizing.json", data)


def write_sizings(root, kit_name, say=print, out=None, misses=False):
    """Size rfc_ldo on both paths; write sizing.json from the gm/ID path, sizing_square.json and the report.

    They go into out, which defaults to design/<kit>, the folder whose inputs are read. Nothing is
    written unless the gm/ID path meets every check, or misses is set, in which case the sizing is
    written with every check that it misses.
    """
    import hashlib
    import json

    from .devices import GmId, SquareLaw, check_corners
    from .engine.analysis import analyse
    from .engine.circuit import Circuit
    from .engine.size import size
    from .engine.sizes import read_first_cut
    from .operating import load_operating
    from .passives import check_settings, load_passives
    from .sizing import sizing_text, write_sizing
    from .spec import read_spec

    root = Path(root)
    kit = find_kit(kit_name, built=False)
    spec = read_spec(root, kit_name)
    passives = load_passives(root, kit_name)
    check_settings(passives, (*spec.corners, *spec.crossings))
    check_corners(root, kit_name, (*spec.corners, *spec.crossings), f"{spec.limits_path} or {spec.path}", spec.tables)
    folder = root / "design" / kit_name
    where = f"{spec.path} held to {spec.limits_path}"
    first_cut, measured_first, first_run, operating_first = None, None, "", None
    if kit.first_cut:
        first_cut = read_first_cut(folder / "first_sizing.toml")
        measured_first, first_run = read_measured(folder / "first_cut_measured.csv")
        operating_first = operating_map(load_operating(root, kit_name, first_cut=True),
                                        [corner.name for corner in spec.corners], tuple(spec.design["load"]))

    gmid = GmId(root, kit_name)
    paths = {"gmid": Sized("gmid", gmid), "square": Sized("square", SquareLaw(root, kit_name, tables=gmid._tables))}
    main = paths["gmid"]
    say("godwit size: gm/ID path")
    main.sizing = size(spec, main.model, passives, say=say, strict=not misses)
    main.result = analyse(spec, Circuit(spec, main.model, passives, main.sizing))
    if not misses:
        check_feasible(main.result, where)
    data = sizing_data(main.sizing, kit)
    other = paths["square"]
    say("godwit size: square-law path")
    try:
        other.sizing = size(spec, other.model, passives, say=say, strict=not misses)
        other.result = analyse(spec, Circuit(spec, other.model, passives, other.sizing))
    except GodwitError as error:
        other.error = str(error)
        say(f"godwit size: the square-law path found no sizing: {error}")

    first = ({name: analyse(spec, Circuit(spec, path.model, passives, first_cut)) for name, path in paths.items()}
             if first_cut else None)
    digest = hashlib.sha256(sizing_text(data).encode()).hexdigest()[:12]
    measured, run = None, None
    if (folder / "measured.csv").is_file():
        measured, run = read_measured(folder / "measured.csv")
        if f"sizing {digest}" not in run:
            say(f"godwit size: {folder / 'measured.csv'} was measured on another sizing, so the report leaves it out")
            measured = None
    crossings_measured, crossings_run = None, ""
    if (folder / "crossings_measured.csv").is_file():
        crossings_measured, crossings_run = read_measured(folder / "crossings_measured.csv")
        if f"sizing {digest}" not in crossings_run:
            say(f"godwit size: {folder / 'crossings_measured.csv'} was measured on another sizing, so the report "
                "leaves it out")
            crossings_measured = None
    names = {"command": f"godwit size --kit {kit_name}", "spec": f"specs/{kit_name}.toml",
             "choices": f"design/{kit_name}/choices.toml",
             "crossings_measured": crossings_measured, "crossings_run": _run_name(crossings_run),
             "crossings_file": f"design/{kit_name}/crossings_measured.csv",
             "limits": str(spec.limits_path.relative_to(root)), "summary": f"char/{kit_name}/summary.csv",
             "passives": f"char/{kit_name}/passives.csv", "target": f"design/{kit_name}/sizing.json",
             "square": f"design/{kit_name}/sizing_square.json", "first_cut": f"design/{kit_name}/first_sizing.toml",
             "first_measured": f"design/{kit_name}/first_cut_measured.csv", "first_run": _run_name(first_run),
             "first_operating": f"design/{kit_name}/first_cut_operating.csv",
             "measured": f"design/{kit_name}/measured.csv", "run": _run_name(run) if run else ""}
    text = document(spec, paths, first_cut, first, measured_first, operating_first, measured, names)

    out = folder if out is None else Path(out)
    out.mkdir(parents=True, exist_ok=True)
    write_sizing(data, out / "sizing.json")
    # where the square-law path finds no sizing, its file says why, so that the rebuilt check
    # compares that outcome too
    square = other.sizing.as_json() if other.sizing is not None else {"stopped": other.error}
    (out / "sizing_square.json").write_text(
        json.dumps({"generator": f"godwit size --kit {kit_name}", **square}, indent=1) + "\n")
    (out / "sizing_report.md").write_text(text + "\n")
    say(f"godwit size: wrote {out / 'sizing.json'} (sizing {digest}), {out / 'sizing_square.json'} and "
        f"{out / 'sizing_report.md'}")
    missed = failures(main.result)
    if missed:
        say(f"godwit size: the sizing misses {len(missed)} of {len(main.result['checks'])} checks, each listed in "
            f"{out / 'sizing_report.md'}")
    return paths


def _run_name(first_line):
    """The run named in a measured file's first line."""
    return first_line.split("(", 1)[-1].rstrip(")") if "(" in first_line else first_line
