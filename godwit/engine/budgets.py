def quiescent(circuit, corner, state):
    """The quiescent current of the OTA, the bias generator, the start-up pull-up and the divider."""
    unit = state["unit"]
    e = circuit.elements(corner)
    parts = {"OTA": (circuit.k + 1) * state["ib"], "bias": 5 * unit, "start-up": state["devices"]["MS1"].id,
             "divider": circuit.sizing.vout / e["divider"]}
    return parts


def area(circuit):
    """The bare area of each part and the cell area that area_estimate gives for them."""
    s = circuit.sizing
    comp = s.compensation
    width = s.divider["unit_width"]
    parts = {"devices": sum(size["w"] * size["l"] for size in s.devices.values()),
             "MP": s.passes["w"] * s.passes["instances"] * s.passes["l"],
             "Cc": comp["cc_units"] * comp["cc_width"] * comp["cc_length"],
             "resistors": (s.divider["units"] * width * s.divider["unit_length"]
                           + circuit.kit.bias[1] * s.bias["rs_length"]
                           + circuit.kit.poly[1] * (comp["rz_length"] * comp.get("rz_units", 1)
                                                    + comp["rdamp_length"] * comp.get("rdamp_units", 1)))}
    return parts, area_estimate(parts, circuit.design["area"])


def area_estimate(parts, factors):
    """The cell area from the bare area of each part, each times its own layout factor: MP and the
    resistors sit under the MIM array as drawn, so that block is the larger of the array and of
    them; the OTA and bias devices beside it; and the closure for the bounding box's empty corners
    and routing channels."""
    block = max(factors["capacitor"] * parts["Cc"], factors["pass"] * parts["MP"]
                + factors["resistors"] * parts["resistors"])
    return factors["closure"] * (block + factors["devices"] * parts["devices"])
