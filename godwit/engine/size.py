import math

from ..kits import kit as find_kit
from .circuit import Circuit, capacitor_unit
from .loop import loop, ota
from .parts import (bias_resistance, check_headroom, common_window, damping_bounds, divider, first_sizes,
                    headroom_bound, place_leg, resistor_length, resistor_units, worst_pass_width)
from .sizes import Sizing

RF = 1e9
# rounds of Rdamp's damping bound, each with the loop's crossovers at the Rdamp of the round before
DAMPING_ROUNDS = 2


def size(spec, model, passives, say=print, strict=True):
    """Every size of rfc_ldo from the specification, and the reasons for the choices.

    With strict=False the headroom bound does not stop the sizing, so that the analysis can list
    every check that the choices miss.
    """
    sizing, unit = start(spec, model)
    circuit = Circuit(spec, model, passives, sizing)
    notes = {}
    bias_resistor(spec, circuit, unit, notes, say)
    pass_device(spec, circuit, notes, say, strict)
    bias_legs(spec, circuit, notes, say)
    chosen = divider_units(spec, circuit, notes, say)
    compensation(spec, circuit, chosen, notes, say)
    damping(spec, circuit, notes, say)
    sizing.notes = notes
    return sizing


def start(spec, model):
    """The first sizes of the OTA and bias devices, and placeholders for the rest, which the steps set."""
    d = spec.design
    devices, unit = first_sizes(spec, model)
    sizing = Sizing(kit=d["kit"], vout=d["vout"], vdd=d["vdd"], iload_max=d["load"][1], devices=devices,
                    passes={"instances": 1, "w": d["pass"]["finger"] * d["pass"]["fingers"], "l": d["pass"]["l"],
                            "nf": d["pass"]["fingers"]},
                    divider={"unit_length": 57.0, "units": 7, "units_in": 2,
                             "unit_width": find_kit(d["kit"], built=False).divider_width},
                    compensation={"cc_units": 10, "cc_width": d["compensation"]["cc_width"],
                                  "cc_length": d["compensation"]["cc_length"], "rz_length": 10.0,
                                  "rdamp_length": 5.0, "rz_units": 1, "rdamp_units": 1},
                    bias={"rs_length": 10.0}, vref=0.4)
    return sizing, unit


def bias_resistor(spec, circuit, unit, notes, say):
    """Rs for the beta multiplier's unit current at tt."""
    d = spec.design
    resistance = bias_resistance(circuit, unit)
    element = circuit.kit.bias[0]
    too_large = (f"{spec.choices_path or spec.path}: ib = {d['ib']:g} A is too large for the bias resistor. Its "
                 f"unit current of {unit:.3g} A needs Rs = {resistance:.4g} ohm at tt, less than the "
                 f"{circuit.resistor('tt', element, 1.0):.4g} ohm of the shortest {element} that can be drawn "
                 "(1 um), so ib must be smaller")
    circuit.sizing.bias["rs_length"] = resistor_length(circuit, "tt", element, resistance, "Rs", too_short=too_large)
    notes["rs"] = resistance
    say(f"godwit size: Rs {resistance / 1e3:.2f} kOhm for a unit current of {unit * 1e6:.3g} uA")


def pass_device(spec, circuit, notes, say, strict):
    """MP in instances of the fixed finger count, wide enough at the corner that needs the most, and the
    headroom that it leaves the OTA's output."""
    d = spec.design
    sizing = circuit.sizing
    worst, width, widths = worst_pass_width(spec, circuit.model, spec.corners, d["load"][1], d["pass"]["l"],
                                            d["vout"])
    fingers = math.ceil(width / d["pass"]["finger"] - 1e-9)
    instances = math.ceil(fingers / d["pass"]["fingers"] - 1e-9)
    sizing.passes = {"instances": instances, "w": round(d["pass"]["finger"] * d["pass"]["fingers"], 4),
                     "l": d["pass"]["l"], "nf": d["pass"]["fingers"]}
    notes["pass"] = {"worst": worst, "width": width, "widths": widths}
    say(f"godwit size: MP needs {width:.0f} um at {worst}; {instances} instances of {sizing.passes['w']:g} um")
    notes["headroom"] = headroom_bound(spec, circuit.model, circuit)
    if strict:
        check_headroom(spec, notes["headroom"])


def bias_legs(spec, circuit, notes, say):
    """The legs MB8, MB6 and MB10, each placed for the largest margin to the edges of its potential's
    window at every corner and crossing.

    The windows are read with each potential set so that the device under its cascode has 0.1 V
    more than its saturation voltage across it.
    """
    d = spec.design
    sizing = circuit.sizing

    def guesses(nodes, corner, half, branch):
        def point(name, current):
            return circuit.device(name, corner, current, 0.5, 0.0)

        vdd = circuit.vdd(corner)
        return {"vbn1": point("M3b", half).vdsat + 0.1 + point("M11", half).vgs,
                "vbn2": point("M3a", circuit.k * half).vdsat + 0.1 + point("M5", branch).vgs,
                "vbp2": vdd - point("M9", branch).vdsat - 0.1 - point("M7", branch).vgs}

    windows = {corner.name: circuit.windows(corner.name, circuit.operate(corner.name, sizing.vref, d["load"][0],
                                                                         potentials=guesses))
               for corner in (*spec.corners, *spec.crossings)}
    leg = d["bias"]
    targets = {}
    for name, potential, role, length in (("MB8", "vbn1", "nfet", leg["leg_l"]), ("MB6", "vbn2", "nfet", leg["leg_l"]),
                                          ("MB10", "vbp2", "pfet", leg["vbp2_l"])):
        edges = {corner: window[potential] for corner, window in windows.items()}
        sizing.devices[name], targets[potential] = place_leg(spec, circuit, name, potential, role, length, edges)
    notes["targets"] = targets
    say("godwit size: Vbn1 {vbn1:.3f} V, Vbn2 {vbn2:.3f} V, Vbp2 {vbp2:.3f} V at tt".format(**targets))


def divider_units(spec, circuit, notes, say):
    """The divider of the chosen units, and vref, which the analysis holds to the common-mode window."""
    d = spec.design
    sizing = circuit.sizing
    chosen = divider(spec, circuit)
    sizing.divider = {key: chosen[key] for key in ("unit_length", "units", "units_in", "unit_width")}
    sizing.vref = round(chosen["vref"], 6)
    states = {corner.name: circuit.operate(corner.name, sizing.vref, d["load"][1]) for corner in spec.corners}
    window = common_window(spec, {name: circuit.windows(name, state)["cm"] for name, state in states.items()})
    notes["divider"] = {"chosen": chosen, "window": window}
    say(f"godwit size: divider {chosen['units_in']}/{chosen['units']} of {chosen['unit_width']:g} um x "
        f"{chosen['unit_length']:g} um, vref {sizing.vref:.4f} V in the window {window[0]:.3f} to {window[1]:.3f} V")
    return chosen


def compensation(spec, circuit, chosen, notes, say):
    """Cc for the chosen crossover at tt, and Rz for its zero on the output pole at the lightest load."""
    d = spec.design
    comp = circuit.sizing.compensation
    state = circuit.operate("tt", circuit.sizing.vref, d["load"][0])
    gm, _, _ = ota(circuit, "tt", state)
    ratio = chosen["units_in"] / chosen["units"]
    cc = ratio * gm / (2 * math.pi * d["crossover"])
    unit_c = capacitor_unit(circuit.passives, circuit.kit, "tt", d["compensation"]["cc_width"],
                            d["compensation"]["cc_length"])
    comp["cc_units"] = max(1, round(cc / unit_c))
    cc = comp["cc_units"] * unit_c
    rz = d["cout"] / (state["devices"]["MP"].gm * cc)
    comp["rz_length"], comp["rz_units"] = resistor_units(circuit, "tt", circuit.kit.poly[0], rz, "Rz")
    notes["cc"], notes["rz"] = cc, rz
    say(f"godwit size: Cc {comp['cc_units']} units ({cc * 1e12:.2f} pF), Rz {rz / 1e3:.2f} kOhm "
        f"in {comp['rz_units']} unit(s) for its zero at the {d['load'][0] * 1e3:g} mA output pole")


def damping(spec, circuit, notes, say):
    """Rdamp's damping bound at each corner and crossing, first from the crossover that Cc sets at the
    lightest load, then from the highest crossover of the loop at the phase-margin row's loads with
    the Rdamp found, which the analysis holds it to."""
    d = spec.design
    sizing = circuit.sizing
    comp = d["compensation"]
    ratio = sizing.divider["units_in"] / sizing.divider["units"]
    loads = spec.rows["phase_margin"].loads
    states = {(corner.name, load): circuit.operate(corner.name, sizing.vref, load)
              for corner in (*spec.corners, *spec.crossings) for load in loads}
    crossovers = {}
    for corner in (*spec.corners, *spec.crossings):
        gm, _, _ = ota(circuit, corner.name, states[(corner.name, d["load"][0])])
        crossovers[corner.name] = ratio * gm / (2 * math.pi * circuit.elements(corner.name)["cc"])
    for number in range(DAMPING_ROUNDS):
        limits = {}
        for name, crossover in crossovers.items():
            cgs, cgd = circuit.capacitances(name)
            high = 1 / (2 * math.pi * comp["damping_pole"] * crossover * (cgs + cgd))
            low = comp["damping_rf"] / (2 * math.pi * RF * cgd) if cgd > 0 else 0.0
            limits[name] = (low, high)
        low, high, rdamp = damping_bounds(limits)
        sizing.compensation["rdamp_length"], sizing.compensation["rdamp_units"] = resistor_units(
            circuit, "tt", circuit.kit.poly[0], rdamp, "Rdamp")
        if number < DAMPING_ROUNDS - 1:
            crossovers = {name: max(crossovers[name], *(loop(circuit, name, states[(name, load)], load)["crossover"]
                                                         for load in loads)) for name in crossovers}
    notes["rdamp"] = {"limits": limits, "low": low, "high": high, "value": rdamp}
    say(f"godwit size: Rdamp {rdamp / 1e3:.2f} kOhm between {low / 1e3:.2f} kOhm (RF) and {high / 1e3:.2f} kOhm "
        "(damping pole)")
