import math

from scipy.optimize import brentq

from ..errors import GodwitError, Infeasible, TableError
from ..kits import char_setup
from ..mismatch import ratio_sigma, unit_sigma
from .circuit import LEAK_STEPS
from .sizes import copies, fingered, snap

# (group, role, current share, devices); the share is of Ib, and the mirror outputs are K copies
OTA_GROUPS = (
    ("input", "pfet", "half", ("M1a", "M1b", "M2a", "M2b")),
    ("mirror", "nfet", "half", ("M3b", "M4b")),
    ("mirror_cascode", "nfet", "half", ("M11", "M12")),
    ("fold_cascode", "nfet", "branch", ("M5", "M6")),
    ("load_cascode", "pfet", "branch", ("M7", "M8")),
    ("load", "pfet", "branch", ("M9", "M10")),
)


def resistor_length(circuit, corner, element, resistance, name, too_short=None):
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


def resistor_units(circuit, corner, element, resistance, name, least=1.0):
    """Length and count of parallel units for a resistance: one unit unless that would be shorter than
    the least length, else the fewest units of at least that length."""
    end = circuit.passives.value(corner, element, "ohm_end")
    per_um = circuit.passives.value(corner, element, "ohm_per_um")
    shortest = end + per_um * least
    units = max(1, math.ceil(shortest / resistance - 1e-9)) if resistance < shortest else 1
    return resistor_length(circuit, corner, element, resistance * units, name), units


def _leg(model, role, corner, current, length, potential, width_min, name, finger):
    """A diode-connected leg whose VGS at current equals the potential, with VTH that of its own finger."""
    vth = model.vth(role, corner, length, potential, 0.0)
    if potential - vth < 0.05:
        raise GodwitError(f"{name}: the potential of {potential:.3f} V leaves {(potential - vth) * 1e3:.0f} mV above "
                          f"VTH ({vth:.3f} V), less than the 50 mV that strong inversion needs")
    width = model.size(role, corner, current, length, potential, 0.0, vgs=potential, finger=finger).w
    if width < width_min:
        raise GodwitError(f"{name}: W {width:.3g} um at L {length:g} um is below the minimum of {width_min:g} um; "
                          "lengthen the leg")
    size = fingered(width, length, finger)
    vth = model.vth(role, corner, length, potential, 0.0, size["w"] / size["nf"])
    if potential - vth < 0.05:
        raise GodwitError(f"{name}: the potential of {potential:.3f} V leaves {(potential - vth) * 1e3:.0f} mV above "
                          f"the VTH of a {size['w'] / size['nf']:.3g} um finger ({vth:.3f} V), less than the 50 mV "
                          "that strong inversion needs")
    return size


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
                vgs = model.bias(role, corner, size["w"], size["l"], circuit.unit_current(corner), gate, 0.0,
                                 size["nf"]).vgs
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
        width = model.size(role, "tt", currents[share], length, 0.5, 0.0, finger=finger, **choice).w
        for name in names:
            devices[name] = fingered(width, length, finger)
    devices["M3a"] = copies(devices["M3b"], k)
    devices["M4a"] = copies(devices["M4b"], k)

    width = model.size("pfet", "tt", unit, bias["mirror_l"], 0.5, 0.0, overdrive=bias["mirror_overdrive"],
                       finger=finger).w
    mirror = fingered(width, bias["mirror_l"], finger)
    for name in ("MB3", "MB4", "MB5", "MB7"):
        devices[name] = dict(mirror)
    devices["M0"] = copies(mirror, bias["tail_units"])
    width = model.size("nfet", "tt", unit, bias["l"], 0.5, 0.0, overdrive=bias["overdrive"], finger=finger).w
    diode = fingered(width, bias["l"], finger)
    devices["MB1"], devices["MB9"] = dict(diode), dict(diode)
    devices["MB2"] = copies(diode, bias["ratio"])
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
    needs the most, drawn in the specs file's fingers."""
    finger = spec.design["pass"]["finger"]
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
            return model.size("pfet", corner.name, load, length, vsd, 0.0, overdrive=value, finger=finger).vdsat - overdrive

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
        widths[corner.name] = model.size("pfet", corner.name, load, length, vsd, 0.0, overdrive=chosen, finger=finger).w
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
        length = max(resistor_length(circuit, corner.name, element, least / units, "divider unit")
                     for corner in spec.corners)
        sigma = ratio_sigma(unit_sigma(circuit.kit.name, width, length), units, units_in)
        if sigma <= d["divider"]["ratio_spread"]:
            return {"units": units, "units_in": units_in, "unit_length": length, "unit_width": width,
                    "vref": d["vout"] * units_in / units, "spread": sigma, "least": least}
    raise GodwitError(f"divider: {units_in}/{units} keeps the ratio spread within {d['divider']['ratio_spread'] * 100:g} "
                      f"% at none of the widths of divider.widths ({', '.join(f'{w:g}' for w in d['divider']['widths'])} um)")
