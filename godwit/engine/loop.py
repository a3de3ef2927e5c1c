import math

import numpy as np

from ..errors import GodwitError


def ota(circuit, corner, state):
    """The OTA's transconductance Gm and its output conductances up to vdd and down to ground."""
    d = state["devices"]
    gm = (circuit.k + 1) * d["M1a"].gm
    down = d["M6"].gds * (d["M4a"].gds + d["M2a"].gds) / d["M6"].gm
    up = d["M8"].gds * d["M10"].gds / d["M8"].gm
    return gm, up, down


def mirror_poles(circuit, corner, state):
    """Angular frequencies of the poles at the K:1 mirror gates (ga, gb) and the PMOS mirror gate (d7)."""
    d = state["devices"]
    area = lambda *names: sum(circuit.sizing.devices[name]["w"] * circuit.sizing.devices[name]["l"] for name in names)
    mirror = circuit.passives.value(corner, circuit.recipe.gate_element("mirror"), "cgg_per_um2") * area("M3a", "M3b")
    load = circuit.passives.value(corner, circuit.recipe.gate_element("load"), "cgg_per_um2") * area("M9", "M10")
    return {"mirror": d["M3b"].gm / mirror, "load": d["M9"].gm / load}


def input_capacitance(circuit, corner):
    """The capacitance at fb: M1a and M1b, each with its source on the tail, which follows half of fb."""
    size = circuit.sizing.devices["M1a"]
    return circuit.passives.value(corner, circuit.recipe.gate_element("input"), "cgg_per_um2") * size["w"] * size["l"]


def response(circuit, corner, state, load, frequencies, supply=False):
    """Loop gain (supply=False) or the supply-to-output transfer with the loop closed, by nodal analysis.

    Nodes: ng, cz (between Rz and Cc), pg and vout. The OTA is a transconductance into ng
    with its output conductance split between vdd and ground; MP is gm and gds from vdd.
    """
    gm_dc, up, down = ota(circuit, corner, state)
    poles = mirror_poles(circuit, corner, state)
    e = circuit.elements(corner)
    cgs, cgd = circuit.capacitances(corner)
    mp = state["devices"]["MP"]
    cout = circuit.design["cout"]
    tap = e["divider"] * e["ratio"] * (1 - e["ratio"])
    s = 2j * math.pi * np.atleast_1d(np.asarray(frequencies, float))
    # the divider's tap drives the input devices' gate capacitance, a pole near the crossover
    ratio = e["ratio"] / (1 + s * tap * input_capacitance(circuit, corner))
    # Half of Gm reaches ng through the K:1 mirrors, whose long gates give a pole at ga and gb,
    # and half of each part passes the PMOS mirror at d7.
    mirrored = (1 + circuit.k / (1 + s / poles["mirror"])) / (circuit.k + 1)
    gm = gm_dc * (mirrored + mirrored / (1 + s / poles["load"])) / 2
    # one nodal matrix per frequency
    y = np.zeros((len(s), 4, 4), complex)
    i = np.zeros((len(s), 4), complex)
    ng, cz, pg, out = range(4)

    def stamp(a, b, admittance):
        y[:, a, a] += admittance
        if b is not None:
            y[:, b, b] += admittance
            y[:, a, b] -= admittance
            y[:, b, a] -= admittance

    stamp(ng, None, up + down)
    stamp(ng, cz, 1 / e["rz"])
    stamp(cz, out, s * e["cc"])
    stamp(ng, pg, 1 / e["rdamp"])
    stamp(pg, None, s * cgs)
    stamp(pg, out, s * cgd)
    stamp(out, None, s * cout + 1 / e["divider"])
    y[:, out, pg] += mp.gm
    y[:, out, out] += mp.gds
    if supply:
        i[:, ng] += up
        i[:, pg] += s * cgs
        i[:, out] += mp.gm + mp.gds
        y[:, ng, out] -= gm * ratio
        return np.linalg.solve(y, i[:, :, None])[:, out, 0]
    i[:, ng] += gm
    return -ratio * np.linalg.solve(y, i[:, :, None])[:, out, 0]


def loop(circuit, corner, state, load):
    """Crossover, phase margin, gain margin, and loop gain and PSRR at 10 kHz."""
    frequencies = np.logspace(0, 9, 1801)
    gain = response(circuit, corner, state, load, frequencies)
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    above = np.flatnonzero(magnitude >= 1)
    if above.size == 0 or above[-1] == len(frequencies) - 1:
        raise GodwitError(f"loop at {corner} and {load * 1e3:g} mA: the loop gain does not cross unity "
                          "below 1 GHz")
    n = above[-1]
    fraction = math.log(magnitude[n]) / math.log(magnitude[n] / magnitude[n + 1])
    crossover = 10 ** (math.log10(frequencies[n]) + fraction * (math.log10(frequencies[n + 1])
                                                                 - math.log10(frequencies[n])))
    margin = 180 + phase[n] + fraction * (phase[n + 1] - phase[n])
    below = np.flatnonzero(phase <= -180)
    gain_margin = -20 * math.log10(magnitude[below[0]]) if below.size else math.inf
    at = np.array([1e4])
    loop_10k = abs(response(circuit, corner, state, load, at)[0])
    psrr = -20 * math.log10(abs(response(circuit, corner, state, load, at, supply=True)[0]))
    return {"crossover": crossover, "phase_margin": margin, "gain_margin": gain_margin,
            "loop_10k_db": 20 * math.log10(loop_10k), "psrr_10k_db": psrr,
            "dc_gain_db": 20 * math.log10(magnitude[0])}
