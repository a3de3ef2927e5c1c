from pathlib import Path

from .errors import GodwitError

# name, kind, nodes (drain gate source bulk, or the two ends and the body)
OTA = [
    ("M0", "pfet", "tail vbp1 vdd vdd"),
    ("M1a", "pfet", "na inn tail tail"),
    ("M1b", "pfet", "gb inn tail tail"),
    ("M2a", "pfet", "nb inp tail tail"),
    ("M2b", "pfet", "ga inp tail tail"),
    ("M3a", "nfet", "na ga vss vss"),
    ("M3b", "nfet", "sa ga vss vss"),
    ("M4a", "nfet", "nb gb vss vss"),
    ("M4b", "nfet", "sb gb vss vss"),
    ("M11", "nfet", "ga vbn1 sa vss"),
    ("M12", "nfet", "gb vbn1 sb vss"),
    ("M5", "nfet", "d7 vbn2 na vss"),
    ("M6", "nfet", "out vbn2 nb vss"),
    ("M7", "pfet", "d7 vbp2 s9 vdd"),
    ("M8", "pfet", "out vbp2 s10 vdd"),
    ("M9", "pfet", "s9 d7 vdd vdd"),
    ("M10", "pfet", "s10 d7 vdd vdd"),
]
OTA_PORTS = "vdd vss inp inn out vbp1 vbp2 vbn1 vbn2"

BIAS = [
    ("MB1", "nfet", "vn vn vss vss"),
    ("MB2", "nfet", "vbp1 vn rs vss"),
    ("RS", "bias_resistor", "rs vss vss"),
    ("MB3", "pfet", "vn vbp1 vdd vdd"),
    ("MB4", "pfet", "vbp1 vbp1 vdd vdd"),
    ("MS1", "pfet", "su vss vdd vdd"),
    ("MS2", "nfet", "su vn vss vss"),
    ("MS3", "nfet", "vbp1 su vss vss"),
    ("MB5", "pfet", "vbn2 vbp1 vdd vdd"),
    ("MB6", "nfet", "vbn2 vbn2 vss vss"),
    ("MB7", "pfet", "vbn1 vbp1 vdd vdd"),
    ("MB8", "nfet", "vbn1 vbn1 vss vss"),
    ("MB9", "nfet", "vbp2 vn vss vss"),
    ("MB10", "pfet", "vbp2 vbp2 vdd vdd"),
]
BIAS_PORTS = "vdd vss vbp1 vbp2 vbn1 vbn2"
LDO_PORTS = "vdd vss vref vout vsense"


def _um(value):
    return f"{value:g}"


def _fet(name, model, nodes, size):
    return f"X{name} {nodes} {model} L={_um(size['l'])} W={_um(size['w'])} nf={size['nf']}"


def unit_names(name, count):
    """The instances of a resistor drawn as count parallel units: the name alone for one unit, so that a
    sizing of single units keeps its netlist, otherwise the name numbered from 1."""
    return [name] if count == 1 else [f"{name}{k}" for k in range(1, count + 1)]


def divider_nodes(units, units_in):
    upper = [f"rf{i}" for i in range(1, units - units_in)]
    lower = [f"rin{i}" for i in range(1, units_in)]
    return ["vsense", *upper, "fb", *lower, "vss"]


def subcircuits(sizing, kit):
    devices = sizing["devices"]
    models = {"nfet": kit.nfet, "pfet": kit.pfet}
    ota = [f".subckt rfc_ota {OTA_PORTS}"]
    ota += [_fet(name, models[kind], nodes, devices[name]) for name, kind, nodes in OTA]
    ota.append(".ends rfc_ota")

    bias = [f".subckt ota_bias {BIAS_PORTS}"]
    for name, kind, nodes in BIAS:
        if kind in models:
            bias.append(_fet(name, models[kind], nodes, devices[name]))
        else:
            bias.append(f"X{name} {nodes} {kit.bias_resistor} L={_um(sizing['bias']['rs_length'])}")
    bias.append(".ends ota_bias")

    top = [f".subckt rfc_ldo {LDO_PORTS}",
           "Xota vdd vss vref fb ng vbp1 vbp2 vbn1 vbn2 rfc_ota",
           "Xbias vdd vss vbp1 vbp2 vbn1 vbn2 ota_bias"]
    mp = sizing["pass"]
    top += [_fet(f"MP{i}", kit.pfet, "vout pg vdd vdd", mp) for i in range(1, mp["instances"] + 1)]
    comp = sizing["compensation"]
    for name, nodes in (("Rdamp", "ng pg"), ("Rz", "ng cz")):
        length, count = comp[f"{name.lower()}_length"], comp.get(f"{name.lower()}_units", 1)
        top += [f"X{unit} {nodes} vss {kit.poly_resistor} L={_um(length)}" for unit in unit_names(name, count)]
    top += [f"XCc{i} cz vout {kit.mim} W={_um(comp['cc_width'])} L={_um(comp['cc_length'])}"
            for i in range(1, comp["cc_units"] + 1)]
    divider = sizing["divider"]
    nodes = divider_nodes(divider["units"], divider["units_in"])
    top += [f"XR{i} {nodes[i - 1]} {nodes[i]} vss {kit.divider_resistor} L={_um(divider['unit_length'])}"
            for i in range(1, divider["units"] + 1)]
    top.append(".ends rfc_ldo")
    return "\n".join(ota + [""] + bias + [""] + top) + "\n"


def render_views(sizing, kit, source="the sizing.json beside it"):
    """The text of rfc_ldo.spice and bench.inc, by file name."""
    ratio = sizing["divider"]["units_in"] / sizing["divider"]["units"]
    # the stamp names no folder, so that a view built under build/ equals the committed one
    stamp = f"* written by godwit netlist --kit {kit.name} from {source}"
    return {
        "rfc_ldo.spice": f"{stamp}\n\n{subcircuits(sizing, kit)}",
        "bench.inc": (f"{stamp}\n"
                      f".param vout_nom={sizing['vout']:g} vref_nom={sizing['vref']:g} ratio={ratio:.9g}\n"),
    }


def write_views(sizing, kit, folder, source="the sizing.json beside it"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in render_views(sizing, kit, source).items():
        (folder / name).write_text(text)


def check_views(sizing, kit, folder):
    """Stop at the first view that is missing or differs from what the folder's sizing.json gives."""
    folder = Path(folder)
    for name, text in render_views(sizing, kit).items():
        path = folder / name
        if not path.is_file():
            raise GodwitError(f"{path}: no such file; run godwit netlist")
        if path.read_text(errors="replace") != text:
            raise GodwitError(f"{path}: differs from what {folder / 'sizing.json'} gives; run godwit netlist")
