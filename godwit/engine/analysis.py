import math

from .budgets import area, quiescent
from .checks import require, thin
from .loop import loop
from .noise import noise


def analyse(spec, circuit):
    """Every figure of a sized rfc_ldo at each locked corner, and the checks that hold it to the specification."""
    d = spec.design
    loads = sorted({d["load"][0], d["load"][1], *(load for row in spec.rows.values() for load in row.loads)})
    checks = []
    corners = {corner.name: corner_figures(spec, circuit, checks, corner.name, loads) for corner in spec.corners}

    # At a crossing every device must be in saturation, which the loop model assumes, and the loop
    # must keep its margins.
    crossings = {}
    for corner in spec.crossings:
        states = {load: circuit.operate(corner.name, circuit.sizing.vref, load)
                  for load in (d["load"][0], d["load"][1])}
        saturation_checks(checks, corner.name, states, d["load"], 0.0, "VDS - VDSsat >= 0")
        loops = loop_checks(spec, circuit, checks, corner.name, states)
        damping_check(spec, circuit, checks, corner.name, loops)
        crossings[corner.name] = {"states": states, "loops": loops}

    parts, estimate = area(circuit)
    row = spec.rows["area"]
    require(checks, "area", f"area <= {row.limit:g} um2 less {d['margins']['area'] * 100:g} %", "all", None, estimate,
            row.limit * (1 - d["margins"]["area"]), "max", "um2")
    return {"corners": corners, "crossings": crossings, "checks": checks, "area": (parts, estimate), "loads": loads,
            "clamped": dict(circuit.clamped), "vsb_max": circuit.vsb_max, "starved": dict(circuit.starved),
            "thin": thin(checks, spec)}


def corner_figures(spec, circuit, checks, name, loads):
    """The figures of one locked corner at every load, with their checks appended to checks."""
    d = spec.design
    sizing = circuit.sizing
    margin = spec.margin(name)
    states = {load: circuit.operate(name, sizing.vref, load) for load in loads}
    first = states[d["load"][0]]
    window = circuit.windows(name, first)
    found = {"states": states, "windows": window, "loops": {}, "noise": {}}

    saturation_checks(checks, name, states, d["load"], margin)
    window_checks(checks, name, window, states, sizing.vref, d["load"], margin)

    found["loops"] = loop_checks(spec, circuit, checks, name, states)
    row = spec.rows["noise"]
    for load in row.loads:
        figures = noise(circuit, name, states[load])
        found["noise"][load] = figures
        require(checks, "output noise", f"noise <= {row.limit:g} uV less {d['margins']['noise'] * 100:g} %",
                name, load, figures["total"] * 1e6, row.limit * (1 - d["margins"]["noise"]), "max", "uV")
    row = spec.rows["quiescent"]
    parts = quiescent(circuit, name, first)
    found["quiescent"] = parts
    require(checks, "quiescent current", f"Iq <= {row.limit:g} uA", name, None, sum(parts.values()) * 1e6,
            row.limit, "max", "uA")

    e = circuit.elements(name)
    found["elements"] = e
    found["elements_rs"] = circuit.bias_resistor(name)
    least = d["divider"]["fraction"] * d["load"][0]
    require(checks, "divider current", f"Vout / (Rf + Rin) <= {d['divider']['fraction'] * 100:g} % of the "
            f"{d['load'][0] * 1e3:g} mA load", name, None, sizing.vout / e["divider"] * 1e6, least * 1e6, "max", "uA")
    damping_check(spec, circuit, checks, name, found["loops"])
    require(checks, "divider resistance", f"Rf + Rin >= {d['divider']['raise']:g} x Vout / "
            f"({d['divider']['fraction'] * 100:g} % of {d['load'][0] * 1e3:g} mA)", name, None, e["divider"] / 1e3,
            d["divider"]["raise"] * sizing.vout / least / 1e3, "min", "kOhm")
    return found


def window_checks(checks, name, window, states, vref, loads, margin):
    """vref inside the common-mode window, ng inside the OTA's output range at the lightest and the
    heaviest load, and each bias potential inside its window, each with the corner's margin."""
    low, high = window["cm"]
    require(checks, "common mode, lower edge", "vref - Vin,min >= margin", name, None, vref - low, margin, "min", "V")
    require(checks, "common mode, upper edge", "Vin,max - vref >= margin", name, None, high - vref, margin,
            "min", "V")
    low, high = window["out"]
    for load in (loads[0], loads[1]):
        gate = states[load]["nodes"]["ng"]
        require(checks, "OTA output, gate reserve", "ng - Vout,min >= margin", name, load, gate - low, margin,
                "min", "V")
        require(checks, "OTA output, headroom", "Vout,max - ng >= margin", name, load, high - gate, margin,
                "min", "V")
    nodes = states[loads[0]]["nodes"]
    for potential in ("vbp1", "vbp2", "vbn1", "vbn2"):
        low, high = window[potential]
        value = nodes[potential]
        require(checks, f"{potential} window, lower edge", f"{potential} - min >= margin", name, None,
                value - low, margin, "min", "V")
        require(checks, f"{potential} window, upper edge", f"max - {potential} >= margin", name, None,
                high - value, margin, "min", "V")


def saturation_checks(checks, name, states, loads, margin, rule="VDS - VDSsat >= margin"):
    """Every device at the lightest load, and MP and the output branch's M6 and M8 at the heaviest,
    whose VDS is the one that moves with the load."""
    for load in loads:
        for device, point in states[load]["devices"].items():
            if device == "MS1" or (device != "MP" and device not in ("M6", "M8") and load != loads[0]):
                continue
            require(checks, f"saturation {device}", rule, name, load, point.vds - point.vdsat, margin, "min", "V")


def damping_check(spec, circuit, checks, name, loops):
    """Rdamp's pole with the pass gate's capacitance at least the chosen factor above the highest crossover."""
    factor = spec.design["compensation"]["damping_pole"]
    cgs, cgd = circuit.capacitances(name)
    crossover = max(figures["crossover"] for figures in loops.values())
    pole = 1 / (2 * math.pi * circuit.elements(name)["rdamp"] * (cgs + cgd))
    require(checks, "damping pole", f"1/(2 pi Rdamp Cg) >= {factor:g} x crossover", name, None, pole / crossover,
            factor, "min", "")


def loop_checks(spec, circuit, checks, name, states=None):
    """The loop's checks at one corner or crossing: phase margin and PSRR at their rows' loads.

    Returns the loop figures by load. states, if given, holds the operating points by load.
    """
    d = spec.design
    states = {} if states is None else states
    loops = {}

    def at(load):
        if load not in loops:
            if load not in states:
                states[load] = circuit.operate(name, circuit.sizing.vref, load)
            loops[load] = loop(circuit, name, states[load], load)
        return loops[load]

    row = spec.rows["phase_margin"]
    for load in row.loads:
        require(checks, "phase margin", f"PM >= {row.limit:g} + {d['margins']['phase']:g} deg", name, load,
                at(load)["phase_margin"], row.limit + d["margins"]["phase"], "min", "deg")
    row = spec.rows["psrr"]
    for load in row.loads:
        require(checks, "PSRR at 10 kHz", f"PSRR >= {row.limit:g} + {d['margins']['psrr']:g} dB", name, load,
                at(load)["psrr_10k_db"], row.limit + d["margins"]["psrr"], "min", "dB")
    return loops


def predicted_deviation(result, corner):
    """The output deviation that the loop's DC gain leaves, the worst of the loads (%)."""
    loops = result["corners"][corner]["loops"]
    return min(-100 / (1 + 10 ** (loop["dc_gain_db"] / 20)) for loop in loops.values())
