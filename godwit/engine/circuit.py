import dataclasses

from scipy.optimize import brentq

from ..errors import GodwitError, TableError
from ..kits import RECIPES, char_setup, kit as find_kit
from ..tables import Point

# steps of 1.5 times by which the beta multiplier's search climbs above a device's leakage
LEAK_STEPS = 20
# the type of every device of rfc_ldo
ROLES = {
    "M0": "pfet", "M1a": "pfet", "M1b": "pfet", "M2a": "pfet", "M2b": "pfet", "M3a": "nfet", "M3b": "nfet",
    "M4a": "nfet", "M4b": "nfet", "M11": "nfet", "M12": "nfet", "M5": "nfet", "M6": "nfet", "M7": "pfet",
    "M8": "pfet", "M9": "pfet", "M10": "pfet", "MB1": "nfet", "MB2": "nfet", "MB3": "pfet", "MB4": "pfet",
    "MS1": "pfet", "MS2": "nfet", "MS3": "nfet", "MB5": "pfet", "MB6": "nfet", "MB7": "pfet", "MB8": "nfet",
    "MB9": "nfet", "MB10": "pfet", "MP": "pfet",
}


class Circuit:
    """Operating point, windows and passive elements of a sized rfc_ldo at each corner."""

    def __init__(self, spec, model, passives, sizing):
        self.spec = spec
        self.design = spec.design
        self.model = model
        self.passives = passives
        self.sizing = sizing
        self.kit = find_kit(spec.design["kit"], built=False)
        self.recipe = RECIPES[self.kit.name]
        try:
            self.pass_element = self.recipe.pass_element(sizing.passes["l"])
        except GodwitError as error:
            raise GodwitError(f"{passives.path}: {error}") from None
        # K is that of the drawn mirrors, so that a hand sizing is analysed with its own
        ratios = [sizing.devices[a]["w"] / sizing.devices[b]["w"] for a, b in (("M3a", "M3b"), ("M4a", "M4b"))]
        self.k = round(ratios[0])
        if not 2 <= self.k <= 4 or any(abs(ratio - self.k) > 1e-6 for ratio in ratios):
            raise GodwitError(f"M3a and M4a must be 2 to 4 times as wide as M3b and M4b, not {ratios[0]:g} and "
                              f"{ratios[1]:g} times")
        self.corners = {corner.name: corner for corner in (*spec.corners, *spec.crossings)}
        model.alias(spec.tables)
        tail, mirror = sizing.devices["M0"], sizing.devices["MB4"]
        if tail["l"] != mirror["l"]:
            raise GodwitError(f"M0 (L {tail['l']:g} um) and MB4 (L {mirror['l']:g} um) must share a length to mirror")
        self.tail_units = tail["w"] / mirror["w"]
        self.vsb_max = max(char_setup(spec.design["kit"]).vsb)
        self.clamped = {}
        self.starved = {}
        self._units = {}

    def device(self, name, corner, current, vds, vsb):
        if name == "MP":
            passes = self.sizing.passes
            size = {"w": passes["w"] * passes["instances"], "l": passes["l"], "nf": passes["nf"] * passes["instances"]}
        else:
            size = self.sizing.devices[name]
        # Below the tables' least VDS the model can't tell saturation. A device driven there is read at
        # that VDS and keeps its own, with a saturation voltage of at least that VDS, so that its
        # saturation check fails with the shortfall.
        floor = self.model.vds_floor(ROLES[name], corner)
        try:
            if vds < floor:
                self.starved[(name, corner)] = min(vds, self.starved.get((name, corner), floor))
                point = self.model.bias(ROLES[name], corner, size["w"], size["l"], current, floor, vsb, size["nf"])
                return dataclasses.replace(point, vds=vds, vdsat=max(point.vdsat, floor))
            return self.model.bias(ROLES[name], corner, size["w"], size["l"], current, vds, vsb, size["nf"])
        except TableError:
            raise
        except GodwitError as error:
            raise GodwitError(f"{name} at {corner}: {error}") from None

    def _diode(self, name, corner, current):
        """VGS of a diode-connected device, whose VDS is its own VGS."""
        vgs = self.device(name, corner, current, 0.5, 0.0).vgs
        for _ in range(20):
            found = self.device(name, corner, current, vgs, 0.0).vgs
            if abs(found - vgs) < 1e-9:
                break
            vgs = found
        return found

    def resistor(self, corner, element, length):
        return (self.passives.value(corner, element, "ohm_end")
                + self.passives.value(corner, element, "ohm_per_um") * length)

    def bias_resistor(self, corner):
        return self.resistor(corner, self.kit.bias[0], self.sizing.bias["rs_length"])

    def unit_current(self, corner):
        """The beta multiplier's current: VGS(MB1) - VGS(MB2) = I Rs, with MB2's body effect."""
        first, second = self.sizing.devices["MB1"], self.sizing.devices["MB2"]
        key = (corner, first["w"], first["l"], second["w"], second["l"], self.sizing.bias["rs_length"])
        if key not in self._units:
            self._units[key] = self._unit_current(corner)
        return self._units[key]

    def _unit_current(self, corner):
        rs = self.bias_resistor(corner)

        def excess(current):
            first = self.device("MB1", corner, current, 0.5, 0.0).vgs
            second = self.device("MB2", corner, current, 0.5, self.body("MB2", corner, current * rs)).vgs
            return first - second - current * rs

        # The search starts at a twentieth of the design's unit current, 2 Ib / tail_units: far
        # below it the low-threshold SG13G2 devices leak more at VGS = 0 than the tables hold.
        low, high = self.design["ib"] / self.design["bias"]["tail_units"] / 10, 0.5 / rs
        # Where a device leaks more than that at VGS = 0 (SG13G2 at ff and 125 C), the tables hold no
        # such current: the search starts at the first current, in steps of 1.5 times, that they hold.
        for _ in range(LEAK_STEPS):
            try:
                excess(low)
                break
            except TableError:
                raise
            except GodwitError:
                low *= 1.5
        if not low < high or not excess(low) > 0 > excess(high):
            raise GodwitError(f"bias generator at {corner}: no current between {low * 1e6:g} uA and "
                              f"{high * 1e6:.3g} uA satisfies VGS(MB1) - VGS(MB2) = I Rs")
        return brentq(excess, low, high, xtol=1e-13)

    def _source(self, name, corner, current, gate, nfet=True, start=0.2):
        """Source node of a follower from its gate, with the body effect at that source.

        The fixed point of node = gate - VGS(node) is found by Steffensen's iteration, which takes
        the first two plain steps from start and then converges quadratically.
        """
        def follow(node):
            vsb = self.body(name, corner, node if nfet else self.vdd(corner) - node)
            vgs = self.device(name, corner, current, 0.5, vsb).vgs
            return gate - vgs if nfet else gate + vgs

        node = start
        for _ in range(15):
            first = follow(node)
            second = follow(first)
            curvature = second - 2 * first + node
            if abs(second - first) < 1e-13 or curvature == 0:
                return second
            node = node - (first - node) ** 2 / curvature
        return node

    def vdd(self, corner):
        return self.corners[corner].vdd

    def body(self, name, corner, vsb):
        """A source-bulk voltage within the tables; one beyond their last VSB is read there and recorded."""
        if vsb > self.vsb_max:
            self.clamped[(name, corner)] = max(vsb, self.clamped.get((name, corner), 0.0))
            return self.vsb_max
        return max(vsb, 0.0)

    def operate(self, corner, vref, load, potentials=None):
        """Node voltages and every device's bias at one corner and load.

        potentials, if given, sets Vbn1, Vbn2 and Vbp2 from (nodes, corner, half, branch) instead of
        the legs, before the legs are sized.
        """
        vdd = self.vdd(corner)
        unit = self.unit_current(corner)
        ib = self.tail_units * unit / 2
        half, branch = ib / 2, (self.k - 1) * ib / 2
        rs = unit * self.bias_resistor(corner)
        nodes = {"vdd": vdd, "vref": vref, "vout": self.sizing.vout, "rs": rs}
        nodes["vn"] = self._diode("MB1", corner, unit)
        nodes["vbp1"] = vdd - self._diode("MB4", corner, unit)
        # before the legs are sized, the windows read the gates at a VDS of 0.5 V
        nodes["ga"] = nodes["gb"] = self.device("M3b", corner, half, 0.5, 0.0).vgs
        nodes["d7"] = vdd - self.device("M9", corner, branch, 0.5, 0.0).vgs
        if potentials is None:
            nodes["vbn1"] = self._diode("MB8", corner, unit)
            nodes["vbn2"] = self._diode("MB6", corner, unit)
            nodes["vbp2"] = vdd - self._diode("MB10", corner, unit)
        else:
            nodes.update(potentials(nodes, corner, half, branch))
        nodes["sa"] = nodes["sb"] = self._source("M11", corner, half, nodes["vbn1"])
        nodes["na"] = self._source("M5", corner, branch, nodes["vbn2"])
        nodes["nb"] = self._source("M6", corner, branch, nodes["vbn2"])
        nodes["s9"] = nodes["s10"] = self._source("M7", corner, branch, nodes["vbp2"], nfet=False, start=vdd - 0.2)
        if potentials is None:
            # the mirror gates with each device at its own VDS, under its cascode
            nodes["ga"] = nodes["gb"] = self.device("M3b", corner, half, nodes["sa"], 0.0).vgs
            nodes["d7"] = vdd - self.device("M9", corner, branch, vdd - nodes["s9"], 0.0).vgs
        nodes["tail"] = vref + self.device("M1a", corner, half, 0.5, 0.0).vgs
        nodes["ng"] = nodes["pg"] = vdd - self.device("MP", corner, load, vdd - self.sizing.vout, 0.0).vgs
        nodes["su"] = 0.0

        n = nodes
        # name: current, VDS, VSB
        table = {
            "M0": (2 * ib, vdd - n["tail"], 0.0), "M1a": (half, n["tail"] - n["na"], 0.0),
            "M1b": (half, n["tail"] - n["gb"], 0.0), "M2a": (half, n["tail"] - n["nb"], 0.0),
            "M2b": (half, n["tail"] - n["ga"], 0.0), "M3a": (self.k * half, n["na"], 0.0),
            "M3b": (half, n["sa"], 0.0), "M4a": (self.k * half, n["nb"], 0.0), "M4b": (half, n["sb"], 0.0),
            "M11": (half, n["ga"] - n["sa"], n["sa"]), "M12": (half, n["gb"] - n["sb"], n["sb"]),
            "M5": (branch, n["d7"] - n["na"], n["na"]), "M6": (branch, n["ng"] - n["nb"], n["nb"]),
            "M7": (branch, n["s9"] - n["d7"], vdd - n["s9"]), "M8": (branch, n["s10"] - n["ng"], vdd - n["s10"]),
            "M9": (branch, vdd - n["s9"], 0.0), "M10": (branch, vdd - n["s10"], 0.0),
            "MB1": (unit, n["vn"], 0.0), "MB2": (unit, n["vbp1"] - rs, rs), "MB3": (unit, vdd - n["vn"], 0.0),
            "MB4": (unit, vdd - n["vbp1"], 0.0), "MB5": (unit, vdd - n["vbn2"], 0.0),
            "MB6": (unit, n["vbn2"], 0.0), "MB7": (unit, vdd - n["vbn1"], 0.0), "MB8": (unit, n["vbn1"], 0.0),
            "MB9": (unit, n["vbp2"], 0.0), "MB10": (unit, vdd - n["vbp2"], 0.0),
            "MP": (load, vdd - self.sizing.vout, 0.0),
        }
        devices = {name: self.device(name, corner, current, vds, self.body(name, corner, vsb))
                   for name, (current, vds, vsb) in table.items()}
        # the start-up pull-up MS1 has its gate at vss, so it conducts VSG = VDD all the time
        devices["MS1"] = self._startup_leak(corner)
        return {"unit": unit, "ib": ib, "half": half, "branch": branch, "nodes": nodes, "devices": devices}

    def _startup_leak(self, corner):
        size = self.sizing.devices["MS1"]
        vdd = self.vdd(corner)
        current = self.model.current("pfet", corner, size["w"], size["l"], vdd, vdd, 0.0, size["nf"])
        if not current > 0:
            raise GodwitError(f"start-up at {corner}: MS1 does not conduct with its gate at ground")
        # only the current counts, in the quiescent budget; MS1 sits deep in saturation
        return Point(w=size["w"], l=size["l"], id=current, vgs=vdd, vds=vdd, vsb=0.0, gm=0.0, gds=0.0, gm_id=0.0,
                     vth=self.model.vth("pfet", corner, size["l"], vdd, 0.0, size["w"] / size["nf"]), vdsat=0.0)

    # windows

    @staticmethod
    def gate_room(point):
        """How far a cascode's gate may sit beyond its drain with the device at its saturation edge:
        VGS less the saturation voltage that the checks hold, which is VTH in strong inversion
        (thesis equations 3.7 to 3.10) and less than VTH in weak inversion, where the model's
        vdsat exceeds VGS - VTH."""
        return point.vgs - point.vdsat

    def windows(self, corner, state):
        """Edges of the common-mode input, the OTA output and the four bias potentials on the drawn circuit."""
        vdd = self.vdd(corner)
        half, branch = state["half"], state["branch"]
        d = state["devices"]
        n = state["nodes"]
        clip = lambda low, high: (max(low, 0.0), min(high, vdd))
        vth_in = d["M1a"].vth
        found = {}
        found["cm_a"] = (max(n["na"], n["nb"]) - vth_in, vdd - d["M0"].vdsat - d["M1a"].vgs)
        found["cm_b"] = (max(n["ga"], n["gb"]) - vth_in, vdd - d["M0"].vdsat - d["M1b"].vgs)
        found["cm"] = (max(found["cm_a"][0], found["cm_b"][0]), min(found["cm_a"][1], found["cm_b"][1]))
        found["out"] = (n["nb"] + d["M6"].vdsat, n["s10"] - d["M8"].vdsat)
        found["out_thesis"] = (d["M4a"].vdsat + d["M6"].vdsat, vdd - d["M10"].vdsat - d["M8"].vdsat)

        edge = d["M3b"].vdsat
        low = edge + self.device("M11", corner, half, 0.5, edge).vgs
        edge = n["ga"] - d["M11"].vdsat
        high = n["ga"] + self.gate_room(self.device("M11", corner, half, 0.5, self.body("M11", corner, edge)))
        found["vbn1"] = clip(low, high)

        edge = d["M3a"].vdsat
        low = edge + self.device("M5", corner, branch, 0.5, edge).vgs
        edge = n["d7"] - d["M5"].vdsat
        high = n["d7"] + self.gate_room(self.device("M5", corner, branch, 0.5, self.body("M5", corner, edge)))
        found["vbn2"] = clip(low, high)

        edge = n["d7"] + d["M7"].vdsat
        low = n["d7"] - self.gate_room(self.device("M7", corner, branch, 0.5, self.body("M7", corner, vdd - edge)))
        # M8's drain is ng, highest at the lightest load, so its edge can lie above M7's
        edge = n["ng"] + d["M8"].vdsat
        low = max(low, n["ng"] - self.gate_room(self.device("M8", corner, branch, 0.5,
                                                            self.body("M8", corner, vdd - edge))))
        edge = vdd - d["M9"].vdsat
        high = edge - self.device("M7", corner, branch, 0.5, self.body("M7", corner, vdd - edge)).vgs
        found["vbp2"] = clip(low, high)

        found["vbp1"] = clip(n["tail"] - d["M0"].vth, vdd - d["M0"].vth)
        return found

    # passive elements

    def capacitances(self, corner):
        """The pass device's gate-source and gate-drain capacitances."""
        width = self.sizing.passes["w"] * self.sizing.passes["instances"]
        total = self.passives.value(corner, self.pass_element, "cgg_total") * width
        drain = self.passives.value(corner, self.pass_element, "cgd_total") * width
        return total - drain, drain

    def elements(self, corner):
        comp = self.sizing.compensation
        unit = capacitor_unit(self.passives, self.kit, corner, comp["cc_width"], comp["cc_length"])
        poly = self.kit.poly[0]
        divider = self.sizing.divider
        element = self.divider_element()
        total = divider["units"] * self.resistor(corner, element, divider["unit_length"])
        return {"cc": comp["cc_units"] * unit,
                "rz": self.resistor(corner, poly, comp["rz_length"]) / comp.get("rz_units", 1),
                "rdamp": self.resistor(corner, poly, comp["rdamp_length"]) / comp.get("rdamp_units", 1),
                "divider": total,
                "ratio": divider["units_in"] / divider["units"]}

    def divider_element(self):
        return self.kit.divider_element(self.sizing.divider["unit_width"])


def capacitor_unit(passives, kit, corner, width, length):
    """The capacitance of one unit of the kit's MIM capacitor, area and perimeter."""
    element = RECIPES[kit.name].mim[0]
    return (passives.value(corner, element, "f_per_um2") * width * length
            + passives.value(corner, element, "f_per_um") * 2 * (width + length))
