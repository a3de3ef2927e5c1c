import dataclasses
import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from .errors import GodwitError, Infeasible, TableError
from .kits import RECIPES, char_setup, kit as find_kit
from .mismatch import ratio_sigma, unit_sigma
from .sizing import read_first_sizing
from .tables import Point

BOLTZMANN = 1.380649e-23
GAMMA = 2 / 3
KELVIN = 273.15
RF = 1e9
NOISE_BAND = (10.0, 1e5)
GRID = 0.01
# the saturation margin that the proof holds every device to at every corner that it runs
PROOF_MARGIN = 0.05
# steps of 1.5 times by which the beta multiplier's search climbs above a device's leakage
LEAK_STEPS = 20
# rounds of Rdamp's damping bound, each with the loop's crossovers at the Rdamp of the round before
DAMPING_ROUNDS = 2
# (group, role, current share, devices); the share is of Ib, and the mirror outputs are K copies
OTA_GROUPS = (
    ("input", "pfet", "half", ("M1a", "M1b", "M2a", "M2b")),
    ("mirror", "nfet", "half", ("M3b", "M4b")),
    ("mirror_cascode", "nfet", "half", ("M11", "M12")),
    ("fold_cascode", "nfet", "branch", ("M5", "M6")),
    ("load_cascode", "pfet", "branch", ("M7", "M8")),
    ("load", "pfet", "branch", ("M9", "M10")),
)
ROLES = {
    "M0": "pfet", "M1a": "pfet", "M1b": "pfet", "M2a": "pfet", "M2b": "pfet", "M3a": "nfet", "M3b": "nfet",
    "M4a": "nfet", "M4b": "nfet", "M11": "nfet", "M12": "nfet", "M5": "nfet", "M6": "nfet", "M7": "pfet",
    "M8": "pfet", "M9": "pfet", "M10": "pfet", "MB1": "nfet", "MB2": "nfet", "MB3": "pfet", "MB4": "pfet",
    "MS1": "pfet", "MS2": "nfet", "MS3": "nfet", "MB5": "pfet", "MB6": "nfet", "MB7": "pfet", "MB8": "nfet",
    "MB9": "nfet", "MB10": "pfet", "MP": "pfet",
}
# gain from each device's drain-current noise to the OTA output current, in units of 1 or K
NOISE_PATHS = {"M1a": 1, "M2a": 1, "M1b": "K", "M2b": "K", "M3a": 1, "M4a": 1, "M3b": "K", "M4b": "K",
               "M9": 1, "M10": 1}


@dataclass(frozen=True)
class Check:
    """One inequality of the sizing at one corner, with its margin (negative when it fails)."""
    name: str
    rule: str
    corner: str
    load: float | None
    value: float
    limit: float
    sense: str
    unit: str

    @property
    def margin(self):
        return self.value - self.limit if self.sense == "min" else self.limit - self.value

    @property
    def met(self):
        return self.margin >= 0

    def text(self):
        where = self.corner + (f", {self.load * 1e3:g} mA" if self.load is not None else "")
        sign = ">=" if self.sense == "min" else "<="
        return (f"{self.name}: {self.rule}, {self.value:.4g} {sign} {self.limit:.4g} {self.unit} at {where} "
                f"(margin {self.margin:+.4g} {self.unit})")


def require(checks, name, rule, corner, load, value, limit, sense, unit):
    if sense not in ("min", "max") or not math.isfinite(limit):
        raise GodwitError(f"{name}: a check needs a finite limit and a sense of min or max")
    check = Check(name, rule, corner, load, float(value) if math.isfinite(value) else -math.inf
                  if sense == "min" else math.inf, limit, sense, unit)
    checks.append(check)
    return check


def snap(value, grid=GRID):
    """Round a dimension up to the grid."""
    return math.ceil(value / grid - 1e-9) * grid


# sizes

@dataclass
class Sizing:
    """Every size of rfc_ldo, in the layout of sizing.json."""
    kit: str
    vout: float
    vdd: float
    iload_max: float
    devices: dict
    passes: dict
    divider: dict
    compensation: dict
    bias: dict
    vref: float
    notes: dict = field(default_factory=dict)

    def as_json(self):
        return {"kit": self.kit, "vout": self.vout, "vdd": self.vdd, "iload_max": self.iload_max,
                "divider": self.divider, "compensation": self.compensation, "pass": self.passes, "bias": self.bias,
                "devices": self.devices, "vref": self.vref}


def _device(w, l, finger):
    """W, L and fingers of a device of total width w, in fingers no wider than finger."""
    fingers = max(1, math.ceil(w / finger - 1e-9))
    per_finger = snap(w / fingers)
    return {"w": round(per_finger * fingers, 4), "l": l, "nf": fingers}


def as_sizing(data, source):
    """Sizes in the form of sizing.json as the engine's Sizing, with the divider unit that the kit draws."""
    kit = find_kit(data["kit"], built=False)
    width = kit.divider_width
    if width not in kit.dividers:
        raise GodwitError(f"{source}: the {kit.name} netlist draws divider units {width:g} um wide, which are "
                          "not measured")
    return Sizing(kit=data["kit"], vout=data["vout"], vdd=data["vdd"], iload_max=data["iload_max"],
                  devices=data["devices"], passes=dict(data["pass"]), divider={**data["divider"], "unit_width": width},
                  compensation={"rz_units": 1, "rdamp_units": 1, **data["compensation"]}, bias=data["bias"],
                  vref=data["vref"])


def read_first_cut(path):
    """The hand sizing of first_sizing.toml in the engine's form."""
    return as_sizing(read_first_sizing(path), path)


# the circuit at one corner

class Circuit:
    """Operating point, windows and small-signal figures of a sized rfc_ldo at each corner."""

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
            size = {"w": self.sizing.passes["w"] * self.sizing.passes["instances"], "l": self.sizing.passes["l"]}
        else:
            size = self.sizing.devices[name]
        # Below the tables' least VDS the model can't tell saturation. A device driven there is read at
        # that VDS and keeps its own, with a saturation voltage of at least that VDS, so that its
        # saturation check fails with the shortfall.
        floor = self.model.vds_floor(ROLES[name], corner)
        try:
            if vds < floor:
                self.starved[(name, corner)] = min(vds, self.starved.get((name, corner), floor))
                point = self.model.bias(ROLES[name], corner, size["w"], size["l"], current, floor, vsb)
                return dataclasses.replace(point, vds=vds, vdsat=max(point.vdsat, floor))
            return self.model.bias(ROLES[name], corner, size["w"], size["l"], current, vds, vsb)
        except TableError:
            raise
        except GodwitError as error:
            raise GodwitError(f"{name} at {corner}: {error}") from None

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
        nodes["vn"] = self.device("MB1", corner, unit, 0.5, 0.0).vgs
        nodes["vbp1"] = vdd - self.device("MB4", corner, unit, 0.5, 0.0).vgs
        nodes["ga"] = nodes["gb"] = self.device("M3b", corner, half, 0.5, 0.0).vgs
        nodes["d7"] = vdd - self.device("M9", corner, branch, 0.5, 0.0).vgs
        if potentials is None:
            nodes["vbn1"] = self.device("MB8", corner, unit, 0.5, 0.0).vgs
            nodes["vbn2"] = self.device("MB6", corner, unit, 0.5, 0.0).vgs
            nodes["vbp2"] = vdd - self.device("MB10", corner, unit, 0.5, 0.0).vgs
        else:
            nodes.update(potentials(nodes, corner, half, branch))
        nodes["sa"] = nodes["sb"] = self._source("M11", corner, half, nodes["vbn1"])
        nodes["na"] = self._source("M5", corner, branch, nodes["vbn2"])
        nodes["nb"] = self._source("M6", corner, branch, nodes["vbn2"])
        nodes["s9"] = nodes["s10"] = self._source("M7", corner, branch, nodes["vbp2"], nfet=False, start=vdd - 0.2)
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
        current = self.model.current("pfet", corner, size["w"], size["l"], vdd, vdd, 0.0)
        if not current > 0:
            raise GodwitError(f"start-up at {corner}: MS1 does not conduct with its gate at ground")
        # only the current counts, in the quiescent budget; MS1 sits deep in saturation
        return Point(w=size["w"], l=size["l"], id=current, vgs=vdd, vds=vdd, vsb=0.0, gm=0.0, gds=0.0, gm_id=0.0,
                     vth=self.model.vth("pfet", corner, size["l"], vdd, 0.0), vdsat=0.0)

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

    # small signal

    def ota(self, corner, state):
        d = state["devices"]
        gm = (self.k + 1) * d["M1a"].gm
        down = d["M6"].gds * (d["M4a"].gds + d["M2a"].gds) / d["M6"].gm
        up = d["M8"].gds * d["M10"].gds / d["M8"].gm
        return gm, up, down

    def mirror_poles(self, corner, state):
        """Angular frequencies of the poles at the K:1 mirror gates (ga, gb) and the PMOS mirror gate (d7)."""
        d = state["devices"]
        area = lambda *names: sum(self.sizing.devices[name]["w"] * self.sizing.devices[name]["l"] for name in names)
        mirror = self.passives.value(corner, self.recipe.gate_element("mirror"), "cgg_per_um2") * area("M3a", "M3b")
        load = self.passives.value(corner, self.recipe.gate_element("load"), "cgg_per_um2") * area("M9", "M10")
        return {"mirror": d["M3b"].gm / mirror, "load": d["M9"].gm / load}

    def input_capacitance(self, corner):
        """The capacitance at fb: M1a and M1b, each with its source on the tail, which follows half of fb."""
        size = self.sizing.devices["M1a"]
        return self.passives.value(corner, self.recipe.gate_element("input"), "cgg_per_um2") * size["w"] * size["l"]

    def capacitances(self, corner):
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

    def response(self, corner, state, load, frequencies, supply=False):
        """Loop gain (supply=False) or the supply-to-output transfer with the loop closed, by nodal analysis.

        Nodes: ng, cz (between Rz and Cc), pg and vout. The OTA is a transconductance into ng
        with its output conductance split between vdd and ground; MP is gm and gds from vdd.
        """
        gm_dc, up, down = self.ota(corner, state)
        poles = self.mirror_poles(corner, state)
        e = self.elements(corner)
        cgs, cgd = self.capacitances(corner)
        mp = state["devices"]["MP"]
        cout = self.design["cout"]
        tap = e["divider"] * e["ratio"] * (1 - e["ratio"])
        s = 2j * math.pi * np.atleast_1d(np.asarray(frequencies, float))
        # the divider's tap drives the input devices' gate capacitance, a pole near the crossover
        ratio = e["ratio"] / (1 + s * tap * self.input_capacitance(corner))
        # Half of Gm reaches ng through the K:1 mirrors, whose long gates give a pole at ga and gb,
        # and half of each part passes the PMOS mirror at d7.
        mirrored = (1 + self.k / (1 + s / poles["mirror"])) / (self.k + 1)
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

    def loop(self, corner, state, load):
        """Crossover, phase margin, gain margin, and loop gain and PSRR at 10 kHz."""
        frequencies = np.logspace(0, 9, 1801)
        gain = self.response(corner, state, load, frequencies)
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
        loop_10k = abs(self.response(corner, state, load, at)[0])
        psrr = -20 * math.log10(abs(self.response(corner, state, load, at, supply=True)[0]))
        return {"crossover": crossover, "phase_margin": margin, "gain_margin": gain_margin,
                "loop_10k_db": 20 * math.log10(loop_10k), "psrr_10k_db": psrr,
                "dc_gain_db": 20 * math.log10(magnitude[0])}

    # noise

    def noise_terms(self, corner, state, frequencies):
        """Input-referred thermal and flicker densities (V^2/Hz) of each OTA device at each frequency."""
        temperature = self.corners[corner].temp + KELVIN
        d = state["devices"]
        gm, _, _ = self.ota(corner, state)
        terms = {}
        for name, path in NOISE_PATHS.items():
            share = (self.k if path == "K" else 1) ** 2 / gm ** 2
            device = d[name]
            kf, af = self.model.flicker(ROLES[name], corner, device.l)
            thermal = np.full_like(frequencies, 4 * BOLTZMANN * temperature * GAMMA * device.gm * share)
            flicker = device.gm ** 2 * kf / (device.w * device.l * frequencies ** af) * share
            terms[name] = (thermal, flicker)
        return terms

    def noise(self, corner, state):
        """Input-referred OTA noise at 10 Hz and 10 kHz, and the output noise over 10 Hz to 100 kHz by contributor."""
        temperature = self.corners[corner].temp + KELVIN
        e = self.elements(corner)
        ratio = e["ratio"]
        frequencies = np.logspace(math.log10(NOISE_BAND[0]), math.log10(NOISE_BAND[1]), 801)
        densities = {name: thermal + flicker for name, (thermal, flicker) in
                     self.noise_terms(corner, state, frequencies).items()}
        densities["divider"] = np.full_like(frequencies, 4 * BOLTZMANN * temperature * e["divider"] * ratio * (1 - ratio))
        output = {name: math.sqrt(np.trapezoid(density, frequencies)) / ratio for name, density in densities.items()}
        points = np.array([10.0, 1e4])
        terms = self.noise_terms(corner, state, points)
        density = {point: {"thermal": math.sqrt(sum(term[0][n] for term in terms.values())),
                           "flicker": math.sqrt(sum(term[1][n] for term in terms.values()))}
                   for n, point in enumerate(points)}
        return {"output": output, "total": math.sqrt(sum(value ** 2 for value in output.values())),
                "density": density}

    def quiescent(self, corner, state):
        unit = state["unit"]
        e = self.elements(corner)
        parts = {"OTA": (self.k + 1) * state["ib"], "bias": 5 * unit, "start-up": state["devices"]["MS1"].id,
                 "divider": self.sizing.vout / e["divider"]}
        return parts

    def area(self):
        """The bare area of each part and the cell area that area_estimate gives for them."""
        s = self.sizing
        comp = s.compensation
        width = s.divider["unit_width"]
        parts = {"devices": sum(size["w"] * size["l"] for size in s.devices.values()),
                 "MP": s.passes["w"] * s.passes["instances"] * s.passes["l"],
                 "Cc": comp["cc_units"] * comp["cc_width"] * comp["cc_length"],
                 "resistors": (s.divider["units"] * width * s.divider["unit_length"]
                               + self.kit.bias[1] * s.bias["rs_length"]
                               + self.kit.poly[1] * (comp["rz_length"] * comp.get("rz_units", 1)
                                                     + comp["rdamp_length"] * comp.get("rdamp_units", 1)))}
        return parts, area_estimate(parts, self.design["area"])


def area_estimate(parts, factors):
    """The cell area from the bare area of each part, each times its own layout factor: MP and the
    resistors sit under the MIM array as drawn, so that block is the larger of the array and of
    them; the OTA and bias devices beside it; and the closure for the bounding box's empty corners
    and routing channels."""
    block = max(factors["capacitor"] * parts["Cc"], factors["pass"] * parts["MP"]
                + factors["resistors"] * parts["resistors"])
    return factors["closure"] * (block + factors["devices"] * parts["devices"])


def capacitor_unit(passives, kit, corner, width, length):
    """The capacitance of one unit of the kit's MIM capacitor, area and perimeter."""
    element = RECIPES[kit.name].mim[0]
    return (passives.value(corner, element, "f_per_um2") * width * length
            + passives.value(corner, element, "f_per_um") * 2 * (width + length))


# sizing

def _copies(size, copies):
    return {"w": round(size["w"] * copies, 4), "l": size["l"], "nf": size["nf"] * copies}


def _length(circuit, corner, element, resistance, name, too_short=None):
    """The drawn length of a resistor of element for a resistance, on the grid and at least 1 um.

    too_short replaces the refusal of a shorter one where the choice behind it can be named.
    """
    end = circuit.passives.value(corner, element, "ohm_end")
    per_um = circuit.passives.value(corner, element, "ohm_per_um")
    length = snap((resistance - end) / per_um)
    if length < 1.0:
        raise GodwitError(too_short or f"{name}: {resistance:.4g} ohm needs a {element} of {length:.3g} um, "
                                       "shorter than 1 um")
    return round(length, 2)


def _units(circuit, corner, element, resistance, name, least=1.0):
    """Length and count of parallel units for a resistance: one unit unless that would be shorter than
    the least length, else the fewest units of at least that length."""
    end = circuit.passives.value(corner, element, "ohm_end")
    per_um = circuit.passives.value(corner, element, "ohm_per_um")
    shortest = end + per_um * least
    units = max(1, math.ceil(shortest / resistance - 1e-9)) if resistance < shortest else 1
    return _length(circuit, corner, element, resistance * units, name), units


def _leg(model, role, corner, current, length, potential, width_min, name, finger):
    """A diode-connected leg whose VGS at current equals the potential."""
    vth = model.vth(role, corner, length, potential, 0.0)
    if potential - vth < 0.05:
        raise GodwitError(f"{name}: the potential of {potential:.3f} V leaves {(potential - vth) * 1e3:.0f} mV above "
                          f"VTH ({vth:.3f} V), less than the 50 mV that strong inversion needs")
    width = model.size(role, corner, current, length, potential, 0.0, vgs=potential).w
    if width < width_min:
        raise GodwitError(f"{name}: W {width:.3g} um at L {length:g} um is below the minimum of {width_min:g} um; "
                          "lengthen the leg")
    return _device(width, length, finger)


def place_leg(spec, circuit, name, potential, role, length, windows, points=41):
    """The leg whose potential keeps the largest margin to its window's edges at every corner."""
    d = spec.design
    model = circuit.model
    low, high = windows["tt"]
    best = None
    for n in range(1, points - 1):
        target = low + (high - low) * n / (points - 1)
        gate = target if role == "nfet" else d["vdd"] - target
        try:
            size = _leg(model, role, "tt", circuit.unit_current("tt"), length, gate, d["bias"]["width_min"],
                        f"{name} ({potential})", d["ota"]["finger"])
        except TableError:
            raise
        except GodwitError:
            continue
        margins = []
        try:
            for corner, (edge_low, edge_high) in windows.items():
                vgs = model.bias(role, corner, size["w"], size["l"], circuit.unit_current(corner), gate, 0.0).vgs
                value = vgs if role == "nfet" else circuit.vdd(corner) - vgs
                margins.append(min(value - edge_low, edge_high - value))
                # a leg that can't beat the best one is not followed to the other corners
                if best is not None and margins[-1] <= best[0]:
                    break
        except TableError:
            raise
        except GodwitError:
            # a leg that some corner can't bias inside the tables is not placed there
            continue
        if best is None or min(margins) > best[0]:
            best = (min(margins), size, target)
    if best is None:
        raise GodwitError(f"{name}: no leg of L {length:g} um and W of at least {d['bias']['width_min']:g} um puts "
                          f"{potential} inside {low:.3f} to {high:.3f} V at tt")
    return best[1], best[2]


def first_sizes(spec, model):
    """OTA and bias devices from the branch current and the chosen overdrives, at tt."""
    d = spec.design
    k, ib = d["k"], d["ib"]
    bias = d["bias"]
    unit = 2 * ib / bias["tail_units"]
    currents = {"half": ib / 2, "branch": (k - 1) * ib / 2}
    finger = d["ota"]["finger"]
    devices = {}
    for group, role, share, names in OTA_GROUPS:
        choice = dict(d["ota"][group])
        length = choice.pop("l")
        width = model.size(role, "tt", currents[share], length, 0.5, 0.0, **choice).w
        for name in names:
            devices[name] = _device(width, length, finger)
    devices["M3a"] = _copies(devices["M3b"], k)
    devices["M4a"] = _copies(devices["M4b"], k)

    width = model.size("pfet", "tt", unit, bias["mirror_l"], 0.5, 0.0, overdrive=bias["mirror_overdrive"]).w
    mirror = _device(width, bias["mirror_l"], finger)
    for name in ("MB3", "MB4", "MB5", "MB7"):
        devices[name] = dict(mirror)
    devices["M0"] = _copies(mirror, bias["tail_units"])
    width = model.size("nfet", "tt", unit, bias["l"], 0.5, 0.0, overdrive=bias["overdrive"]).w
    diode = _device(width, bias["l"], finger)
    devices["MB1"], devices["MB9"] = dict(diode), dict(diode)
    devices["MB2"] = _copies(diode, bias["ratio"])
    for name, size in d["startup"].items():
        devices[name] = dict(size)
    # the legs are sized once the windows are known
    for name in ("MB6", "MB8", "MB10"):
        devices[name] = dict(diode)
    return devices, unit


def bias_resistance(circuit, unit):
    """Rs that makes the beta multiplier carry unit at tt, with MB2's body effect."""
    resistance = 0.0
    for _ in range(50):
        first = circuit.device("MB1", "tt", unit, 0.5, 0.0).vgs
        second = circuit.device("MB2", "tt", unit, 0.5, circuit.body("MB2", "tt", unit * resistance)).vgs
        resistance = (first - second) / unit
    if not resistance > 0:
        raise GodwitError("bias generator: VGS(MB1) does not exceed VGS(MB2), so no Rs sets the current")
    return resistance


def worst_pass_width(spec, model, corners, load, length, vout):
    """The pass-device width for saturation with each corner's margin at the load, at the corner that
    needs the most."""
    widths = {}
    for corner in corners:
        margin = spec.margin(corner.name)
        vsd = corner.vdd - vout
        overdrive = vsd - margin
        if overdrive <= 0.02:
            raise GodwitError(f"{spec.path}: pass device at {corner.name}: VSD {vsd:.3f} V leaves no overdrive "
                              f"above the {margin * 1e3:.0f} mV saturation margin")
        # the overdrive whose saturation voltage leaves the margin, which is the overdrive itself in the square law
        def excess(value):
            return model.size("pfet", corner.name, load, length, vsd, 0.0, overdrive=value).vdsat - overdrive

        # the search stops 10 mV below the top of the tables' gate voltage
        top = min(1.0, char_setup(spec.design["kit"]).vgs_max - model.vth("pfet", corner.name, length, vsd, 0.0) - 0.01)
        # Between tabled lengths the aligned curves span less VGS, so the top steps down until it reads.
        for _ in range(LEAK_STEPS):
            try:
                excess(top)
                break
            except TableError:
                raise
            except GodwitError:
                top -= 0.02
        chosen = brentq(excess, 1e-3, top, xtol=1e-7) if excess(1e-3) < 0 < excess(top) else overdrive
        widths[corner.name] = model.size("pfet", corner.name, load, length, vsd, 0.0, overdrive=chosen).w
    worst = max(widths, key=widths.get)
    return worst, widths[worst], widths


def headroom_bound(spec, model, circuit):
    """At each corner, what MP leaves between vdd and ng at the lightest load, against the least that M10
    and M8 above ng need: twice the model's lowest saturation voltage and their two saturation margins."""
    d = spec.design
    load = d["load"][0]
    found = {}
    for corner in spec.corners:
        margin = spec.margin(corner.name)
        room = circuit.device("MP", corner.name, load, corner.vdd - d["vout"], 0.0).vgs
        floor, source = model.vdsat_floor("pfet", corner.name)
        found[corner.name] = {"room": room, "floor": floor, "source": source, "margin": margin,
                              "need": 2 * floor + 2 * margin}
    return found


def tightest_headroom(found):
    """The corner whose room above ng falls shortest of its need, or exceeds it least."""
    return min(found, key=lambda name: found[name]["room"] - found[name]["need"])


def check_headroom(spec, found):
    """Stop when no width, length or gm/ID of M10 and M8 can open the OTA output's upper window."""
    d = spec.design
    corner = tightest_headroom(found)
    f = found[corner]
    if f["room"] < f["need"]:
        margin = f["margin"]
        raise Infeasible(
            f"OTA output, headroom at {corner} and {d['load'][0] * 1e3:g} mA: vdd - ng >= VDSsat(M10) + "
            f"VDSsat(M8) + 2 x {margin * 1e3:.0f} mV cannot hold. MP, sized for {margin * 1e3:.0f} mV of "
            f"saturation margin at {d['load'][1] * 1e3:g} mA, leaves {f['room']:.3f} V between vdd and ng, while "
            f"the least saturation voltage in {f['source']} is {f['floor']:.3f} V, so M10 and M8 need "
            f"{f['need']:.3f} V: the window is closed by {(f['need'] - f['room']) * 1e3:.0f} mV for every width, "
            f"length and gm/ID that the model holds, and for every K, Ib and bias")


def common_window(spec, windows):
    """The common-mode window that every locked corner allows, each edge less its corner's margin."""
    low = max(window[0] + spec.margin(name) for name, window in windows.items())
    high = min(window[1] - spec.margin(name) for name, window in windows.items())
    return low, high


def damping_bounds(limits):
    """Rdamp's bounds over the corners: above every RF bound and below every damping-pole bound."""
    low = max(value[0] for value in limits.values())
    high = min(value[1] for value in limits.values())
    return low, high, (math.sqrt(low * high) if 0 < low <= high else high)


def divider(spec, circuit):
    """The divider of the chosen N units, n_in of them in Rin: the unit length for the least total
    resistance at every corner, and the narrowest measured width whose ratio spread stays within the
    specs file's bound."""
    d = spec.design
    units, units_in = d["divider"]["units"], d["divider"]["units_in"]
    least = d["divider"]["raise"] * d["vout"] / (d["divider"]["fraction"] * d["load"][0])
    for width in sorted(d["divider"]["widths"]):
        try:
            element = circuit.kit.divider_element(width)
        except GodwitError as error:
            raise GodwitError(f"{spec.path}: divider.widths: {error}") from None
        length = max(_length(circuit, corner.name, element, least / units, "divider unit") for corner in spec.corners)
        sigma = ratio_sigma(unit_sigma(circuit.kit.name, width, length), units, units_in)
        if sigma <= d["divider"]["ratio_spread"]:
            return {"units": units, "units_in": units_in, "unit_length": length, "unit_width": width,
                    "vref": d["vout"] * units_in / units, "spread": sigma}
    raise GodwitError(f"divider: {units_in}/{units} keeps the ratio spread within {d['divider']['ratio_spread'] * 100:g} "
                      f"% at none of the widths of divider.widths ({', '.join(f'{w:g}' for w in d['divider']['widths'])} um)")


def size(spec, model, passives, say=print, strict=True):
    """Every size of rfc_ldo from the specification, and the reasons for the choices.

    With strict=False the headroom bound does not stop the sizing, so that the analysis can list
    every check that the choices miss.
    """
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
    circuit = Circuit(spec, model, passives, sizing)
    notes = {}

    # bias resistor
    resistance = bias_resistance(circuit, unit)
    element = circuit.kit.bias[0]
    too_large = (f"{spec.choices_path or spec.path}: ib = {d['ib']:g} A is too large for the bias resistor. Its "
                 f"unit current of {unit:.3g} A needs Rs = {resistance:.4g} ohm at tt, less than the "
                 f"{circuit.resistor('tt', element, 1.0):.4g} ohm of the shortest {element} that can be drawn "
                 "(1 um), so ib must be smaller")
    sizing.bias["rs_length"] = _length(circuit, "tt", element, resistance, "Rs", too_short=too_large)
    notes["rs"] = resistance
    say(f"godwit size: Rs {resistance / 1e3:.2f} kOhm for a unit current of {unit * 1e6:.3g} uA")

    # pass device
    worst, width, widths = worst_pass_width(spec, model, spec.corners, d["load"][1], d["pass"]["l"], d["vout"])
    fingers = math.ceil(width / d["pass"]["finger"] - 1e-9)
    instances = math.ceil(fingers / d["pass"]["fingers"] - 1e-9)
    sizing.passes = {"instances": instances, "w": round(d["pass"]["finger"] * d["pass"]["fingers"], 4),
                     "l": d["pass"]["l"], "nf": d["pass"]["fingers"]}
    notes["pass"] = {"worst": worst, "width": width, "widths": widths}
    say(f"godwit size: MP needs {width:.0f} um at {worst}; {instances} instances of {sizing.passes['w']:g} um")
    notes["headroom"] = headroom_bound(spec, model, circuit)
    if strict:
        check_headroom(spec, notes["headroom"])

    # Bias legs placed for the largest margin to the edges of every corner's and crossing's window. The windows
    # are read with each potential set so that the device under its cascode has 0.1 V more than
    # its saturation voltage across it.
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
        devices[name], targets[potential] = place_leg(spec, circuit, name, potential, role, length,
                                                      {corner: window[potential] for corner, window in windows.items()})
    notes["targets"] = targets
    say("godwit size: Vbn1 {vbn1:.3f} V, Vbn2 {vbn2:.3f} V, Vbp2 {vbp2:.3f} V at tt".format(**targets))

    # divider of the chosen units, its vref held to the common-mode window by the analysis
    chosen = divider(spec, circuit)
    sizing.divider = {key: chosen[key] for key in ("unit_length", "units", "units_in", "unit_width")}
    sizing.vref = round(chosen["vref"], 6)
    states = {corner.name: circuit.operate(corner.name, sizing.vref, d["load"][1]) for corner in spec.corners}
    window = common_window(spec, {name: circuit.windows(name, state)["cm"] for name, state in states.items()})
    notes["divider"] = {"chosen": chosen, "window": window}
    say(f"godwit size: divider {chosen['units_in']}/{chosen['units']} of {chosen['unit_width']:g} um x "
        f"{chosen['unit_length']:g} um, vref {sizing.vref:.4f} V in the window {window[0]:.3f} to {window[1]:.3f} V")

    # compensation
    state = circuit.operate("tt", sizing.vref, d["load"][0])
    gm, _, _ = circuit.ota("tt", state)
    ratio = chosen["units_in"] / chosen["units"]
    cc = ratio * gm / (2 * math.pi * d["crossover"])
    comp = d["compensation"]
    unit_c = capacitor_unit(passives, circuit.kit, "tt", comp["cc_width"], comp["cc_length"])
    sizing.compensation["cc_units"] = max(1, round(cc / unit_c))
    cc = sizing.compensation["cc_units"] * unit_c
    rz = d["cout"] / (state["devices"]["MP"].gm * cc)
    sizing.compensation["rz_length"], sizing.compensation["rz_units"] = _units(circuit, "tt", circuit.kit.poly[0],
                                                                              rz, "Rz")
    say(f"godwit size: Cc {sizing.compensation['cc_units']} units ({cc * 1e12:.2f} pF), Rz {rz / 1e3:.2f} kOhm "
        f"in {sizing.compensation['rz_units']} unit(s) for its zero at the {d['load'][0] * 1e3:g} mA output pole")

    # Rdamp's damping bound at each corner and crossing, first from the crossover that Cc sets at the
    # lightest load, then from the highest crossover of the loop at the phase-margin row's loads with
    # the Rdamp found, which the analysis holds it to
    loads = spec.rows["phase_margin"].loads
    states = {(corner.name, load): circuit.operate(corner.name, sizing.vref, load)
              for corner in (*spec.corners, *spec.crossings) for load in loads}
    crossovers = {}
    for corner in (*spec.corners, *spec.crossings):
        gm, _, _ = circuit.ota(corner.name, states[(corner.name, d["load"][0])])
        crossovers[corner.name] = ratio * gm / (2 * math.pi * circuit.elements(corner.name)["cc"])
    for number in range(DAMPING_ROUNDS):
        limits = {}
        for name, crossover in crossovers.items():
            cgs, cgd = circuit.capacitances(name)
            high = 1 / (2 * math.pi * comp["damping_pole"] * crossover * (cgs + cgd))
            low = comp["damping_rf"] / (2 * math.pi * RF * cgd) if cgd > 0 else 0.0
            limits[name] = (low, high)
        low, high, rdamp = damping_bounds(limits)
        sizing.compensation["rdamp_length"], sizing.compensation["rdamp_units"] = _units(
            circuit, "tt", circuit.kit.poly[0], rdamp, "Rdamp")
        if number < DAMPING_ROUNDS - 1:
            crossovers = {name: max(crossovers[name], *(circuit.loop(name, states[(name, load)], load)["crossover"]
                                                         for load in loads)) for name in crossovers}
    notes["rdamp"] = {"limits": limits, "low": low, "high": high, "value": rdamp}
    notes["cc"], notes["rz"] = cc, rz
    say(f"godwit size: Rdamp {rdamp / 1e3:.2f} kOhm between {low / 1e3:.2f} kOhm (RF) and {high / 1e3:.2f} kOhm "
        "(damping pole)")
    sizing.notes = notes
    return sizing


# analysis

def analyse(spec, circuit):
    """Every figure of a sized rfc_ldo at each locked corner, and the checks that hold it to the specification."""
    d = spec.design
    sizing = circuit.sizing
    vref = sizing.vref
    loads = sorted({d["load"][0], d["load"][1], *(load for row in spec.rows.values() for load in row.loads)})
    checks, corners = [], {}
    for corner in spec.corners:
        name = corner.name
        margin = spec.margin(name)
        states = {load: circuit.operate(name, vref, load) for load in loads}
        first = states[d["load"][0]]
        window = circuit.windows(name, first)
        found = {"states": states, "windows": window, "loops": {}, "noise": {}}

        saturation_checks(checks, name, states, d["load"], margin)
        low, high = window["cm"]
        require(checks, "common mode, lower edge", "vref - Vin,min >= margin", name, None, vref - low, margin, "min", "V")
        require(checks, "common mode, upper edge", "Vin,max - vref >= margin", name, None, high - vref, margin,
                "min", "V")
        low, high = window["out"]
        for load in (d["load"][0], d["load"][1]):
            gate = states[load]["nodes"]["ng"]
            require(checks, "OTA output, gate reserve", "ng - Vout,min >= margin", name, load, gate - low, margin,
                    "min", "V")
            require(checks, "OTA output, headroom", "Vout,max - ng >= margin", name, load, high - gate, margin,
                    "min", "V")
        nodes = first["nodes"]
        for potential in ("vbp1", "vbp2", "vbn1", "vbn2"):
            low, high = window[potential]
            value = nodes[potential]
            require(checks, f"{potential} window, lower edge", f"{potential} - min >= margin", name, None,
                    value - low, margin, "min", "V")
            require(checks, f"{potential} window, upper edge", f"max - {potential} >= margin", name, None,
                    high - value, margin, "min", "V")

        found["loops"] = loop_checks(spec, circuit, checks, name, states)
        row = spec.rows["noise"]
        for load in row.loads:
            noise = circuit.noise(name, states[load])
            found["noise"][load] = noise
            require(checks, "output noise", f"noise <= {row.limit:g} uV less {d['margins']['noise'] * 100:g} %",
                    name, load, noise["total"] * 1e6, row.limit * (1 - d["margins"]["noise"]), "max", "uV")
        row = spec.rows["quiescent"]
        parts = circuit.quiescent(name, first)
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
        corners[name] = found

    # At a crossing every device must be in saturation, which the loop model assumes, and the loop
    # must keep its margins.
    crossings = {}
    for corner in spec.crossings:
        states = {load: circuit.operate(corner.name, vref, load) for load in (d["load"][0], d["load"][1])}
        saturation_checks(checks, corner.name, states, d["load"], 0.0, "VDS - VDSsat >= 0")
        loops = loop_checks(spec, circuit, checks, corner.name, states)
        damping_check(spec, circuit, checks, corner.name, loops)
        crossings[corner.name] = {"states": states, "loops": loops}

    parts, area = circuit.area()
    row = spec.rows["area"]
    require(checks, "area", f"area <= {row.limit:g} um2 less {d['margins']['area'] * 100:g} %", "all", None, area,
            row.limit * (1 - d["margins"]["area"]), "max", "um2")
    return {"corners": corners, "crossings": crossings, "checks": checks, "area": (parts, area), "loads": loads,
            "clamped": dict(circuit.clamped), "vsb_max": circuit.vsb_max, "starved": dict(circuit.starved),
            "thin": thin(checks, spec)}


def thin(checks, spec):
    """Every device whose saturation margin falls under the proof's 50 mV at a locked corner or a
    crossing, with its least margin: {device: [(margin, corner, load), ...]}, least first."""
    found = {}
    for check in checks:
        if check.name.startswith("saturation ") and check.value < PROOF_MARGIN:
            found.setdefault(check.name.split(" ", 1)[1], []).append((check.value, check.corner, check.load))
    return {device: sorted(entries, key=lambda item: (item[0], item[1], item[2]))
            for device, entries in sorted(found.items())}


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
    crossover = max(loop["crossover"] for loop in loops.values())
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

    def loop(load):
        if load not in loops:
            if load not in states:
                states[load] = circuit.operate(name, circuit.sizing.vref, load)
            loops[load] = circuit.loop(name, states[load], load)
        return loops[load]

    row = spec.rows["phase_margin"]
    for load in row.loads:
        require(checks, "phase margin", f"PM >= {row.limit:g} + {d['margins']['phase']:g} deg", name, load,
                loop(load)["phase_margin"], row.limit + d["margins"]["phase"], "min", "deg")
    row = spec.rows["psrr"]
    for load in row.loads:
        require(checks, "PSRR at 10 kHz", f"PSRR >= {row.limit:g} + {d['margins']['psrr']:g} dB", name, load,
                loop(load)["psrr_10k_db"], row.limit + d["margins"]["psrr"], "min", "dB")
    return loops


def least(result, quantity, load):
    """The corner or crossing with the least figure of the loop (phase_margin or psrr_10k_db) at a
    load, and the figure: (value, name, "corner" or "crossing")."""
    figures = [(entry["loops"][load][quantity], name, kind)
               for kind, group in (("corner", result["corners"]), ("crossing", result.get("crossings", {})))
               for name, entry in group.items() if load in entry["loops"]]
    if not figures:
        raise GodwitError(f"no corner or crossing holds the loop at {load * 1e3:g} mA")
    return min(figures, key=lambda item: (item[0], item[1]))


def failures(result):
    return [check for check in result["checks"] if not check.met]
