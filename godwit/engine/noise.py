import math

import numpy as np

from .circuit import ROLES
from .loop import ota

BOLTZMANN = 1.380649e-23
GAMMA = 2 / 3
KELVIN = 273.15
NOISE_BAND = (10.0, 1e5)
# gain from each device's drain-current noise to the OTA output current, in units of 1 or K
NOISE_PATHS = {"M1a": 1, "M2a": 1, "M1b": "K", "M2b": "K", "M3a": 1, "M4a": 1, "M3b": "K", "M4b": "K",
               "M9": 1, "M10": 1}


def k_choices(gm1, ib, ks=(2, 3, 4)):
    """For each K at the input devices' gm1 and the branch current Ib: the OTA's transconductance
    (K + 1) gm1, its current (K + 1) Ib, and the thermal noise density of the four input devices
    referred to the input over 4kT gamma / gm1, 2 (1 + K^2) / (K + 1)^2."""
    return [(k, (k + 1) * gm1, (k + 1) * ib, 2 * (1 + k ** 2) / (k + 1) ** 2) for k in ks]


def noise_terms(circuit, corner, state, frequencies):
    """Input-referred thermal and flicker densities (V^2/Hz) of each OTA device at each frequency."""
    temperature = circuit.corners[corner].temp + KELVIN
    d = state["devices"]
    gm, _, _ = ota(circuit, corner, state)
    terms = {}
    for name, path in NOISE_PATHS.items():
        share = (circuit.k if path == "K" else 1) ** 2 / gm ** 2
        device = d[name]
        kf, af = circuit.model.flicker(ROLES[name], corner, device.l)
        thermal = np.full_like(frequencies, 4 * BOLTZMANN * temperature * GAMMA * device.gm * share)
        flicker = device.gm ** 2 * kf / (device.w * device.l * frequencies ** af) * share
        terms[name] = (thermal, flicker)
    return terms


def noise(circuit, corner, state):
    """Input-referred OTA noise at 10 Hz and 10 kHz, and the output noise over 10 Hz to 100 kHz by contributor."""
    temperature = circuit.corners[corner].temp + KELVIN
    e = circuit.elements(corner)
    ratio = e["ratio"]
    frequencies = np.logspace(math.log10(NOISE_BAND[0]), math.log10(NOISE_BAND[1]), 801)
    densities = {name: thermal + flicker for name, (thermal, flicker) in
                 noise_terms(circuit, corner, state, frequencies).items()}
    densities["divider"] = np.full_like(frequencies, 4 * BOLTZMANN * temperature * e["divider"] * ratio * (1 - ratio))
    output = {name: math.sqrt(np.trapezoid(density, frequencies)) / ratio for name, density in densities.items()}
    points = np.array([10.0, 1e4])
    terms = noise_terms(circuit, corner, state, points)
    density = {point: {"thermal": math.sqrt(sum(term[0][n] for term in terms.values())),
                       "flicker": math.sqrt(sum(term[1][n] for term in terms.values()))}
               for n, point in enumerate(points)}
    return {"output": output, "total": math.sqrt(sum(value ** 2 for value in output.values())),
            "density": density}
