import math
import re
import time
from dataclasses import dataclass
from pathlib import Path

from .errors import GodwitError
from .files import read_rows
from .kits import char_setup, kit as find_kit
from .ngspice import prepare, run_deck, scalar
from .passives import includes, locked_corners

CELL = "rfc_ldo"
PORTS = ("vdd", "vss", "vref", "vout", "vsense")
LOADS = ("1m", "20m")
NODES = ("ng", "pg", "vout", "fb",
         *(f"Xota.{name}" for name in ("tail", "na", "nb", "ga", "gb", "sa", "sb", "d7", "s9", "s10", "out")),
         *(f"Xbias.{name}" for name in ("vbp1", "vbp2", "vbn1", "vbn2", "vn", "rs", "su")))
DEVICE_QUANTITIES = ("id", "vgs", "vds", "vsb", "gm", "gds", "vth", "vdsat")
MODEL_QUANTITIES = ("id", "gm", "gds", "vth", "vdsat")
FIELDS = ("corner", "load", "kind", "name", "quantity", "value")
KINDS = ("device", "node")
# the benches call a point regulating when fb is this close to vref
REGULATION = 0.02

UNITS = ("# load in A as in ngspice (1m is 1 mA); id in A; gm and gds in S; vgs, vds, vsb, vth and vdsat in V, "
         "the terminal voltages referred to the source with the device's own polarity (VSG, VSD, VBS for pfet), "
         "vth and vdsat the model's magnitudes; every pass instance XMPn is listed; node v in V to ground; "
         "names are instance paths below xdut")


@dataclass(frozen=True)
class Transistor:
    name: str
    model: str
    polarity: int
    path: str
    drain: str
    gate: str
    source: str
    bulk: str


@dataclass(frozen=True)
class Cell:
    path: Path
    transistors: tuple
    nodes: dict


def _lines(text):
    """Netlist lines with continuations joined and comments dropped, each with its line number."""
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.rstrip()
        if line.startswith("+") and found:
            found[-1] = (found[-1][0], found[-1][1] + " " + line[1:].strip())
        elif line.strip() and not line.lstrip().startswith("*"):
            found.append((number, line.strip()))
    return found


def _subcircuits(path, text):
    """{name: (ports, instances)} with each instance as (number, name, nodes, model)."""
    found, current = {}, None
    for number, line in _lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None or len(words) < 2:
                raise GodwitError(f"{path}: line {number}: .subckt without a name or inside another")
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif head == ".ends":
            current = None
        elif head.startswith("x") and current is not None:
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise GodwitError(f"{path}: line {number}: {words[0]} names no nodes and model")
            found[current][1].append((number, words[0], [node.lower() for node in positional[:-1]],
                                      positional[-1].lower()))
    return found


def read_cell(path, kit):
    """The transistors and named nodes of rfc_ldo as placed by the bench, with ngspice node names."""
    path = Path(path)
    if not path.is_file():
        raise GodwitError(f"{path}: no such file; run godwit netlist")
    subcircuits = _subcircuits(path, path.read_text(errors="replace"))
    if CELL not in subcircuits:
        raise GodwitError(f"{path}: no subcircuit {CELL}")
    if tuple(subcircuits[CELL][0]) != PORTS:
        raise GodwitError(f"{path}: the ports of {CELL} are {' '.join(subcircuits[CELL][0])}, not {' '.join(PORTS)}")
    polarities = {kit.nfet.lower(): 1, kit.pfet.lower(): -1}
    transistors, nodes = [], {}

    # ground is 0 at every level, and a port takes the node of its connection above
    def walk(subcircuit, names, prefix, connections, stack):
        ports, instances = subcircuits[subcircuit]

        def node(local):
            if local in ("0", "gnd"):
                return "0"
            return connections.get(local, f"{prefix}.{local}")

        for local in ports:
            nodes[".".join(names + [local])] = node(local)
        for number, name, terminals, model in instances:
            for local in terminals:
                nodes.setdefault(".".join(names + [local]), node(local))
            if model in subcircuits:
                if model in stack:
                    raise GodwitError(f"{path}: line {number}: {name} places {model} inside itself")
                inner = subcircuits[model][0]
                if len(inner) != len(terminals):
                    raise GodwitError(f"{path}: line {number}: {name} has {len(terminals)} nodes, "
                                      f"{model} has {len(inner)} ports")
                walk(model, names + [name], f"{prefix}.{name.lower()}",
                     dict(zip(inner, (node(local) for local in terminals))), stack + [model])
            elif model in polarities:
                if len(terminals) != 4:
                    raise GodwitError(f"{path}: line {number}: {name} has {len(terminals)} nodes, not 4")
                transistors.append(Transistor(".".join(names + [name]), model, polarities[model],
                                              f"{prefix}.{name.lower()}", *(node(local) for local in terminals)))

    bench = dict(zip(PORTS, ("vdd", "0", "vref", "vout", "vout")))
    walk(CELL, [], "xdut", bench, [CELL])
    if not transistors:
        raise GodwitError(f"{path}: {CELL} holds no {kit.nfet} or {kit.pfet}")
    missing = [name for name in NODES if name not in nodes]
    if missing:
        raise GodwitError(f"{path}: {CELL} has no node {', '.join(missing)}")
    return Cell(path, tuple(transistors), {name: nodes[name] for name in NODES})


def read_bench(path):
    """vout_nom and vref_nom of the bench parameters file."""
    path = Path(path)
    if not path.is_file():
        raise GodwitError(f"{path}: no such file; run godwit netlist")
    values = {}
    for number, line in _lines(path.read_text(errors="replace")):
        words = line.split()
        if words[0].lower() != ".param":
            continue
        for word in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(words[0]):]):
            name, text = word
            try:
                values[name.lower()] = float(text)
            except ValueError:
                raise GodwitError(f"{path}: line {number}: {name} is not a number ({text!r})") from None
    for name in ("vout_nom", "vref_nom"):
        if name not in values:
            raise GodwitError(f"{path}: no .param {name}")
        if not math.isfinite(values[name]) or values[name] <= 0:
            raise GodwitError(f"{path}: {name} must be a positive number, not {values[name]!r}")
    return values["vout_nom"], values["vref_nom"]


def _vectors(setup, cell):
    """ngspice expressions by vector name: node voltages, then each transistor's model figures."""
    wanted = {node for transistor in cell.transistors
              for node in (transistor.drain, transistor.gate, transistor.source, transistor.bulk)}
    wanted |= set(cell.nodes.values())
    names = {node: f"v{index}" for index, node in enumerate(sorted(wanted - {"0"}))}
    expressions = {name: f"v({node})" for node, name in names.items()}
    for index, transistor in enumerate(cell.transistors):
        for quantity in MODEL_QUANTITIES:
            expressions[f"d{index}_{quantity}"] = setup.probe.format(name=transistor.path, model=transistor.model,
                                                                      param=setup.params[quantity])
    return names, expressions


def deck(setup, cell, corner, load, vout, vref):
    _, expressions = _vectors(setup, cell)
    lines = [f"* {CELL} operating point at {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C, "
             f"res {corner.res}, cap {corner.cap}), load {load}A"]
    lines += includes(setup.kit, corner)
    lines += [f".include {cell.path.resolve()}", f".temp {corner.temp:g}", ".option itl1=500 nodedamping", "",
              f"vdd vdd 0 {corner.vdd:g}", f"vref vref 0 {vref:g}", f"xdut vdd 0 vref vout vout {CELL}",
              f"iload vout 0 {load}", "cout vout 0 1n", f".nodeset v(vout)={vout:g} v(xdut.fb)={vref:g}", ""]

    # The divider's resistance is an expression of its own voltage and can settle Newton far
    # from regulation, so the point is solved with damped steps, gmin stepping first and then
    # the other methods of the signoff benches until fb follows vref.
    lines += [".control", "foreach method 1 2 3",
              "  if $method eq 1", "    optran 0 1 1 0 0 0", "  end",
              "  if $method eq 2", "    optran 0 0 1 0 0 0", "  end",
              "  if $method eq 3", "    optran 1 1 1 0 0 0", "  end",
              "  op",
              f"  if abs(v(xdut.fb) - {vref:g}) lt {REGULATION:g}", "    break", "  end",
              "end"]
    lines += [f"let {name} = {expression}" for name, expression in expressions.items()]
    lines += ["write operating.raw " + " ".join(expressions), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(setup, cell, corner, load, vout, vref, folder):
    """Rows of one corner and load: (kind, name, quantity, value)."""
    folder = prepare(setup, folder)
    results = run_deck(setup, folder, CELL, deck(setup, cell, corner, load, vout, vref), ["operating.raw"])
    path = folder / f"{CELL}.sp"

    def value(name):
        return scalar(results, "operating.raw", name, path)

    names, _ = _vectors(setup, cell)
    voltages = {node: value(name) for node, name in names.items()} | {"0": 0.0}
    feedback = voltages[cell.nodes["fb"]]
    if abs(feedback - vref) >= REGULATION:
        raise GodwitError(f"{path}: no regulating operating point (vout {voltages[cell.nodes['vout']]:.4g} V, "
                          f"fb {feedback:.4g} V)")

    rows = []
    for index, transistor in enumerate(cell.transistors):
        p = transistor.polarity
        source = voltages[transistor.source]
        figures = {quantity: abs(value(f"d{index}_{quantity}")) for quantity in MODEL_QUANTITIES}
        # adding zero turns the -0.0 of a pfet with its bulk on its source into 0
        figures |= {"vgs": p * (voltages[transistor.gate] - source) + 0.0,
                    "vds": p * (voltages[transistor.drain] - source) + 0.0,
                    "vsb": p * (source - voltages[transistor.bulk]) + 0.0}
        rows += [("device", transistor.name, quantity, figures[quantity]) for quantity in DEVICE_QUANTITIES]
    rows += [("node", name, "v", voltages[node]) for name, node in cell.nodes.items()]
    return rows


def operating_text(kit, source, rows):
    head = [f"# written by godwit operating --kit {kit} from {source}", UNITS, ",".join(FIELDS)]
    body = [f"{corner},{load},{kind},{name},{quantity},{value:.6g}"
            for corner, load, kind, name, quantity, value in rows]
    return "\n".join(head + body) + "\n"


def read_operating(path):
    """Rows of an operating file as (corner, load, kind, name, quantity, value), checked line by line."""
    rows = read_rows(path, FIELDS, "godwit operating --kit ", numeric=(5,), key=(0, 1, 2, 3, 4))
    for number, row in enumerate(rows, start=2):
        if row[2] not in KINDS:
            raise GodwitError(f"{path}: row {number}: kind {row[2]!r} is not one of {', '.join(KINDS)}")
        if not all(row[:5]):
            raise GodwitError(f"{path}: row {number} has an empty field")
    return [tuple(row) for row in rows]


class Operating:
    """Simulated operating points of rfc_ldo by corner and load."""

    def __init__(self, path):
        self.path = Path(path)
        self.rows = read_operating(self.path)
        self._values = {tuple(row[:5]): row[5] for row in self.rows}

    def device(self, corner, load, name, quantity):
        return self._value(corner, load, "device", name, quantity)

    def node(self, corner, load, name):
        return self._value(corner, load, "node", name, "v")

    def devices(self):
        return list(dict.fromkeys(row[3] for row in self.rows if row[2] == "device"))

    def _value(self, *key):
        if key not in self._values:
            corner, load, _, name, quantity = key
            raise GodwitError(f"{self.path}: no row for corner {corner}, load {load}, {name} {quantity}")
        return self._values[key]


def target_name(first_cut):
    return "first_cut_operating.csv" if first_cut else "operating.csv"


def load_operating(root, kit, first_cut=False):
    find_kit(kit)
    return Operating(Path(root) / "design" / kit / target_name(first_cut))


def run(kit_name, root, first_cut=False, say=print):
    """Solve rfc_ldo at every locked corner and load and write design/<kit>/operating.csv.

    With first_cut, the netlist is written from the hand sizing of first_sizing.toml into build/
    and the file is first_cut_operating.csv. Nothing is written unless every run succeeds.
    """
    from .netlist import write_views
    from .sizing import read_first_sizing

    kit = find_kit(kit_name)
    setup = char_setup(kit_name)
    root = Path(root)
    chosen = locked_corners(setup, root)
    for corner in chosen:
        includes(kit_name, corner)
    design = root / "design" / kit_name
    folder = design
    source = f"design/{kit_name}/{CELL}.spice"
    if first_cut:
        folder = root / "build" / "first_cut" / kit_name
        source = f"design/{kit_name}/first_sizing.toml"
        write_views(read_first_sizing(design / "first_sizing.toml"), kit, folder, source)
    cell = read_cell(folder / f"{CELL}.spice", kit)
    vout, vref = read_bench(folder / "bench.inc")

    devices, nodes = [], []
    runs = [(corner, load) for corner in chosen for load in LOADS]
    for number, (corner, load) in enumerate(runs, start=1):
        started = time.monotonic()
        found = measure(setup, cell, corner, load, vout, vref,
                        root / "build" / "operating" / kit_name / f"{corner.name}_{load}")
        for kind, name, quantity, value in found:
            (devices if kind == "device" else nodes).append((corner.name, load, kind, name, quantity, value))
        say(f"godwit operating: {kit_name} {corner.name} {load}A done in {time.monotonic() - started:.1f} s "
            f"({number} of {len(runs)})")

    target = design / target_name(first_cut)
    target.write_text(operating_text(kit_name, source, devices + nodes))
    say(f"godwit operating: wrote {target}")
