#!/usr/bin/env python3
import argparse
import heapq
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from godwit.errors import GodwitError  # noqa: E402
from godwit.kits import kit as find_kit  # noqa: E402
from godwit.netlist import subcircuits, unit_names  # noqa: E402
from godwit.sizing import read_sizing  # noqa: E402

SIZING = ROOT / "build" / "design" / "sky130" / "sizing.json"
NETLIST = ROOT / "build" / "design" / "sky130" / "rfc_ldo.spice"
DEVICES = ROOT / "build" / "gds" / "devices"
PLAN = DEVICES / "variants.txt"
TARGET = ROOT / "build" / "gds" / "rfc_ldo.gds"
TOP = "rfc_ldo"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20),
}
LABEL_PURPOSE = 5

# cut size, cut space and the margin that both metals leave around a cut (nm)
VIAS = {
    "licon": (170, 170, 0),
    "mcon": (170, 190, 60),
    "via1": (150, 170, 85),
    "via2": (200, 200, 85),
    "via3": (200, 200, 90),
}

# routing grid of met3 and met4, in nm
PITCH = 1000
WIRE = 500
HALF = WIRE // 2
CLEARANCE = 450  # from a wire to metal of other nets on its layer
CAPM_CLEARANCE = 1400  # from MIM top plates to met3 of other nets

# current per um of strap width (mA)
STRAP_DENSITY = 1.0


class LayoutError(Exception):
    """A missing input or a layout that cannot be drawn. The message names the file or the part."""


def shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def snap(value, step=5):
    return int(round(value / step)) * step


def floor_grid(value):
    return math.floor(value / PITCH) * PITCH


def ceil_grid(value):
    return math.ceil(value / PITCH) * PITCH


# inputs

@dataclass
class Element:
    name: str
    model: str
    nodes: list
    owner: str  # the instance of a subcircuit that holds it, or ""


def read_netlist(path, sizing):
    if not path.is_file():
        raise LayoutError(f"{shown(path)}: no such file; run 'make built' first")
    text = path.read_text()
    if subcircuits(sizing, find_kit(sizing["kit"])) not in text:
        raise LayoutError(f"{shown(path)} does not match {shown(SIZING)}; run 'make built' first")
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    blocks, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = blocks[words[1]] = {"ports": words[2:], "elements": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            plain = [word for word in words if "=" not in word]
            current["elements"].append(Element(plain[0], plain[-1], plain[1:-1], ""))
    if TOP not in blocks:
        raise LayoutError(f"{shown(path)} has no .subckt {TOP}")

    # flatten onto the top cell's nets
    devices = {}

    def walk(block, prefix, outer):
        for element in block["elements"]:
            nets = [outer.get(node, prefix + node) for node in element.nodes]
            if element.model in blocks:
                inner = blocks[element.model]
                walk(inner, element.name[1:].lower() + ".", dict(zip(inner["ports"], nets)))
            else:
                devices[element.name[1:]] = Element(element.name[1:], element.model, nets, prefix[:-1])

    top = blocks[TOP]
    walk(top, "", {port: port for port in top["ports"]})
    return top["ports"], devices


# floorplan

@dataclass(frozen=True)
class Variant:
    cell: str
    generator: str
    parameters: tuple

    def line(self):
        words = " ".join(f"{key} {value:g}" if isinstance(value, float) else f"{key} {value}" for key, value in self.parameters)
        return f"{self.cell} {self.generator} {{{words}}}"


def word(value):
    return f"{value:g}".replace(".", "p")


def mos_variant(model, width, length, fingers, gates_above=True):
    """A transistor with no guard ring. gates_above puts every gate contact above the fingers; otherwise the
    generator alternates them, as it must for short gates."""
    kind = "pfet" if "pfet" in model else "nfet"
    parameters = (("w", width), ("l", length), ("nf", fingers), ("guard", 0))
    if gates_above:
        parameters += (("topc", 1), ("botc", 0))
    return Variant(f"{kind}_w{word(width)}_l{word(length)}_nf{fingers}", model, parameters)


@dataclass
class Slot:
    """One transistor cell in a row and the device it belongs to (None for a dummy)."""

    variant: Variant
    device: str


@dataclass
class Island:
    name: str
    well: str  # "nwell" or "psub"
    rows: list
    group: str  # "ota" or "bias"


def centroid(names, fingers):
    order = []
    for k in range(fingers):
        order += names if k % 2 == 0 else names[::-1]
    return order


def paired(first, second, fingers):
    order = []
    for k in range(fingers):
        order += [first, second] if k % 2 == 0 else [second, first]
    return order


def mirrored_ratio(large_a, small_a, large_b, small_b, ratio, count):
    swap = {large_a: large_b, large_b: large_a, small_a: small_b, small_b: small_a}
    left = [large_a if k % 2 == 0 else large_b for k in range(ratio)] + [small_a] * count
    return left + [swap[name] for name in reversed(left)]


def interdigitated(large, small, ratio, count):
    return [large] * (ratio // 2) + [small] * count + [large] * (ratio - ratio // 2)


class Plan:
    """Every device cell and where it goes, from sizing.json and the netlist's topology."""

    def __init__(self, sizing, devices):
        self.sizing, self.devices = sizing, devices
        self.variants = {}
        sizes = sizing["devices"]

        def unit(name):
            size = sizes[name]
            return self.add(mos_variant(self.model(name), size["w"] / size["nf"], size["l"], 1))

        def whole(name):
            size = sizes[name]
            return self.add(mos_variant(self.model(name), size["w"] / size["nf"], size["l"], size["nf"]))

        def units(order):
            return [Slot(unit(name), name) for name in order]

        def wholes(names):
            return [Slot(whole(name), name) for name in names]

        nf = {name: size["nf"] for name, size in sizes.items()}
        quad = ["M1a", "M2b", "M1b", "M2a"]
        if len({unit(name) for name in quad}) != 1:
            raise LayoutError(f"{shown(SIZING)}: the input devices {', '.join(quad)} must have the same finger size")
        dummy = Slot(unit("M1a"), None)
        self.islands = [
            Island("ota_pmos", "nwell", [wholes(["M0"]) + units(paired("M9", "M10", nf["M9"])) + units(paired("M7", "M8", nf["M7"]))], "ota"),
            Island("ota_input", "nwell", [[dummy] + units(centroid(quad, nf["M1a"])) + [dummy]], "ota"),
            Island("ota_nmos", "psub", [
                units(mirrored_ratio("M3a", "M3b", "M4a", "M4b", nf["M3a"], nf["M3b"])),
                units(paired("M11", "M12", nf["M11"])) + units(paired("M5", "M6", nf["M5"]))], "ota"),
            Island("bias_pmos", "nwell", [wholes(["MB10", "MB5", "MB3", "MB4", "MB7", "MS1"])], "bias"),
            Island("bias_nmos", "psub", [
                units(interdigitated("MB2", "MB1", nf["MB2"], nf["MB1"])) + wholes(["MB9"]),
                wholes(["MS2", "MS3", "MB6", "MB8"])], "bias"),
        ]
        placed = {slot.device for island in self.islands for row in island.rows for slot in row}
        missing = sorted(set(sizes) - placed)
        if missing:
            raise LayoutError(f"the floorplan places no cell for {', '.join(missing)}")

        passing = sizing["pass"]
        self.pass_cell = self.add(mos_variant(self.model("MP1"), passing["w"] / passing["nf"], passing["l"], passing["nf"], False))

        compensation, divider = sizing["compensation"], sizing["divider"]
        self.divider_cell = self.resistor("R1", divider["unit_length"])
        self.rs_cell = self.resistor("RS", sizing["bias"]["rs_length"])
        self.rz_units = unit_names("Rz", compensation["rz_units"])
        self.rdamp_units = unit_names("Rdamp", compensation["rdamp_units"])
        self.rz_cell = self.resistor(self.rz_units[0], compensation["rz_length"])
        self.rdamp_cell = self.resistor(self.rdamp_units[0], compensation["rdamp_length"])
        # right of the divider in the resistor row
        self.resistors = [Slot(self.rs_cell, "RS")] + [Slot(self.rz_cell, name) for name in self.rz_units]
        self.resistors += [Slot(self.rdamp_cell, name) for name in self.rdamp_units]
        self.cap_cell = self.add(Variant(f"mim_w{word(compensation['cc_width'])}_l{word(compensation['cc_length'])}", self.model("Cc1"),
                                         (("w", compensation["cc_width"]), ("l", compensation["cc_length"]))))

    def model(self, name):
        return self.devices[name].model

    def add(self, variant):
        return self.variants.setdefault(variant.cell, variant)

    def resistor(self, name, length):
        model = self.model(name)
        kind = re.sub(r"^sky130_fd_pr__res_", "", model)
        return self.add(Variant(f"{kind}_l{word(length)}", model, (("l", length), ("guard", 0))))

    def text(self):
        return "".join(variant.line() + "\n" for variant in self.variants.values())

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(self.text())


# drawing

class Canvas:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(TOP)
        self.layers = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.cells = {}

    def rect(self, layer, x1, y1, x2, y2):
        box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        if box.left % 5 or box.bottom % 5 or box.right % 5 or box.top % 5:
            raise LayoutError(f"off-grid {layer} shape {box}")
        self.top.shapes(self.layers[layer]).insert(box)
        return box

    def cuts(self, kind, box, margins=None):
        """Fill box (the overlap of the two metals) with cuts of the via kind, margins (x, y) inside its edges."""
        size, space, default = VIAS[kind]
        margins = margins or (default, default)
        placed = []
        spans = []
        for (low, high), margin in zip(((box.left, box.right), (box.bottom, box.top)), margins):
            room = high - low - 2 * margin
            count = max(1, (room + space) // (size + space))
            if room < size:
                raise LayoutError(f"no room for a {kind} cut in {box}")
            start = snap(low + margin + (room - count * size - (count - 1) * space) / 2)
            spans.append([start + k * (size + space) for k in range(count)])
        for x in spans[0]:
            for y in spans[1]:
                placed.append(self.rect(kind, x, y, x + size, y + size))
        return placed

    def cut(self, kind, x, y):
        size = VIAS[kind][0]
        return self.rect(kind, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def label(self, layer, text, x, y):
        number, _ = LAYERS[layer]
        index = self.layout.layer(number, LABEL_PURPOSE)
        self.top.shapes(index).insert(db.Text(text, db.Trans(db.Point(x, y))))

    def device(self, name):
        """The device cell from build/gds/devices, read once."""
        if name not in self.cells:
            path = DEVICES / f"{name}.gds"
            if not path.is_file():
                raise LayoutError(f"{shown(path)}: no such file; run devices.tcl for the plan in {shown(PLAN)}")
            other = db.Layout()
            other.read(str(path))
            if not other.has_cell(name):
                raise LayoutError(f"{shown(path)} holds no cell {name}")
            cell = self.layout.create_cell(name)
            cell.copy_tree(other.cell(name))
            self.cells[name] = cell
        return self.cells[name]

    def place(self, name, x, y):
        cell = self.device(name)
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))

    def region(self, cell, layer):
        return db.Region(cell.begin_shapes_rec(self.layers[layer])).merged()


class Mos:
    """A transistor cell: its diffusion, the met1 strips on its source and drain, and the met1 pads on its gates."""

    def __init__(self, canvas, name):
        cell = canvas.device(name)
        diff = canvas.region(cell, "diff")
        met1 = canvas.region(cell, "met1")
        self.name = name
        self.diff = diff.bbox()
        self.box = cell.bbox()
        self.strips = sorted((shape.bbox() for shape in met1.interacting(diff).each()), key=lambda box: box.left)
        pads = [shape.bbox() for shape in met1.not_interacting(diff).each()]
        self.top_pads = sorted((box for box in pads if box.bottom >= self.diff.top), key=lambda box: box.left)
        self.bottom_pads = sorted((box for box in pads if box.top <= self.diff.bottom), key=lambda box: box.left)
        if not self.strips or not self.top_pads:
            raise LayoutError(f"{shown(DEVICES / (name + '.gds'))} is no transistor with strips and gate pads")


class Resistor:
    def __init__(self, canvas, name):
        cell = canvas.device(name)
        ends = sorted((shape.bbox() for shape in canvas.region(cell, "met1").each()), key=lambda box: box.bottom)
        if len(ends) != 2:
            raise LayoutError(f"{shown(DEVICES / (name + '.gds'))} is no resistor with two met1 ends")
        self.name, self.box, self.ends = name, cell.bbox(), ends


class Capacitor:
    def __init__(self, canvas, name):
        cell = canvas.device(name)
        plates = sorted((shape.bbox() for shape in canvas.region(cell, "met4").each()), key=lambda box: -box.area())
        if len(plates) != 2:
            raise LayoutError(f"{shown(DEVICES / (name + '.gds'))} is no MIM capacitor with a top plate and a bottom contact")
        self.name, self.box = name, cell.bbox()
        self.top, self.contact = plates
        self.bottom = canvas.region(cell, "met3").bbox()
        self.capm = canvas.region(cell, "capm").bbox()


# routing

MET3, MET4 = 0, 1
ROUTED = ("met3", "met4")


@dataclass
class Group:
    """Grid nodes through which a net can be reached; stack says what a used met3 node needs below it."""

    net: str
    nodes: list  # (layer, x, y) in nm
    stack: str  # "", "met2" (via2) or "met1" (via1, met2 pad and via2)


class Router:
    """A maze router on a grid of met3 (vertical) and met4 (horizontal) wires of one width."""

    # search costs
    STEP, ACROSS, VIA, FOREIGN = 10, 30, 40, 60

    def __init__(self, box):
        self.x0, self.y0 = floor_grid(box.left), floor_grid(box.bottom)
        self.nx = (ceil_grid(box.right) - self.x0) // PITCH + 1
        self.ny = (ceil_grid(box.top) - self.y0) // PITCH + 1
        self.fixed = []  # (layer, box, net or None)
        self.groups = []

    def index(self, layer, x, y):
        return (layer * self.nx + (x - self.x0) // PITCH) * self.ny + (y - self.y0) // PITCH

    def point(self, node):
        layer, rest = divmod(node, self.nx * self.ny)
        i, j = divmod(rest, self.ny)
        return layer, self.x0 + i * PITCH, self.y0 + j * PITCH

    def obstacle(self, layer, box, net=None):
        self.fixed.append((ROUTED.index(layer), box, net))

    def add(self, group):
        if any(x % PITCH or y % PITCH for _, x, y in group.nodes):
            raise LayoutError(f"a pin of {group.net} lies off the routing grid")
        if group.nodes:
            self.groups.append(group)

    def nodes_near(self, layer, box, reach):
        x1 = max(self.x0, ceil_grid(box.left - reach - HALF))
        x2 = min(self.x0 + (self.nx - 1) * PITCH, floor_grid(box.right + reach + HALF))
        y1 = max(self.y0, ceil_grid(box.bottom - reach - HALF))
        y2 = min(self.y0 + (self.ny - 1) * PITCH, floor_grid(box.top + reach + HALF))
        for x in range(x1, x2 + 1, PITCH):
            for y in range(y1, y2 + 1, PITCH):
                yield x, y

    def prepare(self):
        size = 2 * self.nx * self.ny
        self.owner = [-1] * size
        self.names = sorted({group.net for group in self.groups} | {net for _, _, net in self.fixed if net})
        ids = {name: n for n, name in enumerate(self.names)}
        touching, near = {}, set()
        for layer, box, net in self.fixed:
            for x, y in self.nodes_near(layer, box, CLEARANCE):
                pad = db.Box(x - HALF, y - HALF, x + HALF, y + HALF)
                node = self.index(layer, x, y)
                if pad.overlaps(box) and net is not None:
                    touching.setdefault(node, set()).add(net)
                else:
                    near.add(node)
        # A node near a shape of its own net is blocked too, since a wire there would leave a notch.
        for node, nets in touching.items():
            if len(nets) == 1 and node not in near:
                self.owner[node] = ids[next(iter(nets))]
            else:
                self.owner[node] = -2
        for node in near:
            self.owner[node] = -2
        self.fixed_owner = list(self.owner)
        self.candidates = {}
        for group in self.groups:
            group.ids = [self.index(*node) for node in group.nodes if self.owner[self.index(*node)] in (-1, ids[group.net])]
            for node in group.ids:
                self.candidates.setdefault(node, set()).add(group.net)
        self.ids = ids

    def neighbours(self, node):
        layer, rest = divmod(node, self.nx * self.ny)
        i, j = divmod(rest, self.ny)
        if j > 0:
            yield node - 1, self.STEP if layer == MET3 else self.ACROSS
        if j < self.ny - 1:
            yield node + 1, self.STEP if layer == MET3 else self.ACROSS
        if i > 0:
            yield node - self.ny, self.STEP if layer == MET4 else self.ACROSS
        if i < self.nx - 1:
            yield node + self.ny, self.STEP if layer == MET4 else self.ACROSS
        yield (rest if layer else rest + self.nx * self.ny), self.VIA

    def route_net(self, net, groups):
        ident = self.ids[net]
        tree = set(groups[0].ids)
        left = list(groups[1:])
        paths = []
        while left:
            targets = {}
            for n, group in enumerate(left):
                for node in group.ids:
                    targets.setdefault(node, n)
            best = {node: 0 for node in tree if self.owner[node] in (-1, ident)}
            heap = [(0, node) for node in best]
            heapq.heapify(heap)
            came = {}
            reached = None
            while heap:
                cost, node = heapq.heappop(heap)
                if cost > best.get(node, math.inf):
                    continue
                if node in targets:
                    reached = node
                    break
                for other, step in self.neighbours(node):
                    owner = self.owner[other]
                    if owner not in (-1, ident):
                        continue
                    if owner == -1 and other in self.candidates and net not in self.candidates[other]:
                        step += self.FOREIGN
                    total = cost + step
                    if total < best.get(other, math.inf):
                        best[other] = total
                        came[other] = node
                        heapq.heappush(heap, (total, other))
            if reached is None:
                return None
            path = [reached]
            while path[-1] in came:
                path.append(came[path[-1]])
            paths.append(path)
            for node in path:
                self.owner[node] = ident
            tree.update(path)
            group = left.pop(targets[reached])
            tree.update(group.ids)
        return paths

    def route(self, order):
        """Route the nets in order; a net that fails moves to the front and all are routed again."""
        by_net = {}
        for group in self.groups:
            by_net.setdefault(group.net, []).append(group)
        order = [net for net in order if len(by_net.get(net, [])) > 1]
        for attempt in range(len(order) + 1):
            self.owner = list(self.fixed_owner)
            self.paths = {}
            failed = None
            for net in order:
                paths = self.route_net(net, by_net[net])
                if paths is None:
                    failed = net
                    break
                self.paths[net] = paths
            if failed is None:
                return
            order.remove(failed)
            order.insert(0, failed)
        raise LayoutError(f"the router found no path for the net {failed}")

    def draw(self, canvas):
        stacks = {}
        for group in self.groups:
            for node in group.ids:
                stacks.setdefault((node, group.net), group.stack)
        for net, paths in self.paths.items():
            for path in paths:
                for a, b in zip(path, path[1:]):
                    la, xa, ya = self.point(a)
                    lb, xb, yb = self.point(b)
                    if la == lb:
                        canvas.rect(ROUTED[la], min(xa, xb) - HALF, min(ya, yb) - HALF, max(xa, xb) + HALF, max(ya, yb) + HALF)
                    else:
                        canvas.cut("via3", xa, ya)
                for node in path:
                    layer, x, y = self.point(node)
                    canvas.rect(ROUTED[layer], x - HALF, y - HALF, x + HALF, y + HALF)
                    stack = stacks.get((node, net), "")
                    if layer == MET3 and stack:
                        canvas.cut("via2", x, y)
                    if layer == MET3 and stack == "met1":
                        canvas.rect("met2", x - HALF, y - HALF, x + HALF, y + HALF)
                        canvas.cut("via1", x, y)
                        canvas.rect("met1", x - 200, y - 200, x + 200, y + 200)
                    stacks[(node, net)] = ""


# rows, channels and rings

@dataclass
class Caps:
    sheet: db.Box  # the bottom plates
    lanes: list  # (x1, x2) between unit columns, where via2 may go


ROW_GAP = 500  # between the diffusions of two cells in a row
RING_MARGIN = 1500  # from a ring's centre line to what it surrounds


def centre(box):
    return snap((box.left + box.right) / 2)


def ring_line(content):
    """The centre line of a tap ring around content, on the routing grid."""
    return db.Box(floor_grid(content.left - RING_MARGIN), floor_grid(content.bottom - RING_MARGIN),
                  ceil_grid(content.right + RING_MARGIN), ceil_grid(content.top + RING_MARGIN))


class Floor:
    def __init__(self, canvas, plan, devices, ports):
        self.canvas, self.plan, self.devices, self.ports = canvas, plan, devices, ports
        self.groups = []
        self.obstacles = []
        self.spots = {}
        self.boxes = {}  # device name: boxes of its cells
        self.transistors = {}

    def mos(self, variant):
        if variant.cell not in self.transistors:
            self.transistors[variant.cell] = Mos(self.canvas, variant.cell)
        return self.transistors[variant.cell]

    def group(self, net, nodes, stack, spot):
        """Pins of net for the router, and spot (layer, x, y) where its label may go."""
        self.groups.append(Group(net, nodes, stack))
        self.spots.setdefault(net, spot)

    @staticmethod
    def tracks(pins):
        """Give each net of a channel a track: {net: (track index, x1, x2)} and the number of tracks."""
        spans = {}
        for x, net in pins:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net, (low, high) in spans.items():
            x1, x2 = low - 200, high + 200
            if ceil_grid(x1 + HALF) > floor_grid(x2 - HALF):
                middle = round((low + high) / 2 / PITCH) * PITCH
                x1, x2 = min(x1, middle - HALF), max(x2, middle + HALF)
            spans[net] = (x1, x2)
        ends, found = [], {}
        for net, (x1, x2) in sorted(spans.items(), key=lambda item: item[1]):
            index = next((n for n, end in enumerate(ends) if end + 500 <= x1), len(ends))
            if index == len(ends):
                ends.append(x2)
            ends[index] = x2
            found[net] = (index, x1, x2)
        return found, len(ends)

    def channel(self, pins, tracks, first, step, width):
        """Draw the met2 tracks of a channel and the met1 legs from each pin to its track."""
        box = db.Box()
        for net, (index, x1, x2) in tracks.items():
            y = first + step * index * PITCH
            box += self.canvas.rect("met2", x1, y - 200, x2, y + 200)
            nodes = [(MET3, x, y) for x in range(ceil_grid(x1 + HALF), floor_grid(x2 - HALF) + 1, PITCH)]
            self.group(net, nodes, "met2", ("met2", snap((x1 + x2) / 2), y))
        for x, net, edge in pins:
            y = first + step * tracks[net][0] * PITCH
            reach = y + step * 160
            box += self.canvas.rect("met1", x - width // 2, reach, x + width // 2, edge)
            self.canvas.cut("via1", x, y)
        return box

    def row(self, slots, x0, low, dummy):
        """Place a row of transistor cells with a channel for sources and drains below and one for gates above; low
        is the lowest track. Returns the box and the highest track."""
        placed, x = [], x0
        for slot in slots:
            mos = self.mos(slot.variant)
            drain, gate, source = self.devices[slot.device].nodes[:3] if slot.device else (dummy,) * 3
            nets = [drain if k % 2 == 0 else source for k in range(len(mos.strips))]
            placed.append((slot.device or "dummy", mos, x - mos.diff.left, nets, gate))
            x += mos.diff.width() + ROW_GAP
        below = [(centre(strip) + dx, net) for _, mos, dx, nets, _ in placed for strip, net in zip(mos.strips, nets)]
        above = [(centre(pad) + dx, gate) for _, mos, dx, _, gate in placed for pad in mos.top_pads]
        bottom, count = self.tracks(below)
        top, count_above = self.tracks(above)
        first = low + (count - 1) * PITCH
        baseline = first + 700

        box, legs_below, legs_above, implants, pads = db.Box(), [], [], [], db.Box()
        implant = "psdm" if placed[0][1].name.startswith("pfet") else "nsdm"
        for device, mos, dx, nets, gate in placed:
            dy = baseline - mos.diff.bottom
            self.canvas.place(mos.name, dx, dy)
            box += mos.box.moved(dx, dy)
            self.boxes.setdefault(device, []).append(mos.box.moved(dx, dy))
            legs_below += [(centre(strip) + dx, net, strip.bottom + dy + 50) for strip, net in zip(mos.strips, nets)]
            legs_above += [(centre(pad) + dx, gate, pad.bottom + dy) for pad in mos.top_pads]
            pads += sum((pad.moved(dx, dy) for pad in mos.top_pads), db.Box())
            implants.append(self.canvas.region(self.canvas.device(mos.name), implant).bbox().moved(dx, dy))

        # Join the implants of neighbouring cells, since the gap between them is narrower than the implant spacing.
        for left, right in zip(implants, implants[1:]):
            self.canvas.rect(implant, left.right, max(left.bottom, right.bottom), right.left, min(left.top, right.top))
        box += self.channel(legs_below, bottom, first, -1, 260)
        start = ceil_grid(pads.top + 600)
        box += self.channel(legs_above, top, start, 1, 320)
        return box, start + (count_above - 1) * PITCH

    def tap_line(self, kind, x1, y1, x2, y2):
        """A straight tap with its contacts up to met1, along a horizontal or vertical centre line."""
        implant = "psdm" if kind == "ptap" else "nsdm"
        for layer, half in (("tap", 85), (implant, 210), ("li", 85), ("met1", 115)):
            self.canvas.rect(layer, x1 - half, y1 - half, x2 + half, y2 + half)
        across = x1 == x2
        low, high = (y1, y2) if across else (x1, x2)
        for cut, pitch in (("licon", 340), ("mcon", 360)):
            count = (high - low - 2 * pitch) // pitch + 1
            start = snap(low + (high - low - (count - 1) * pitch) / 2)
            for k in range(count):
                along = start + k * pitch
                self.canvas.cut(cut, *((x1, along) if across else (along, y1)))

    def ring(self, content, kind, net, rungs=(), pins=True):
        """A tap ring around content, "ptap" in the substrate or "ntap" with its n-well, with rungs across it at the
        heights rungs. Returns its centre line."""
        line = ring_line(content)
        x1, y1, x2, y2 = line.left, line.bottom, line.right, line.top
        for y in (y1, y2, *rungs):
            self.tap_line(kind, x1, y, x2, y)
        for x in (x1, x2):
            self.tap_line(kind, x, y1, x, y2)
        if kind == "ntap":
            self.canvas.rect("nwell", x1 - 265, y1 - 265, x2 + 265, y2 + 265)
        if pins:
            nodes = [(MET3, x, y) for y in (y1, y2) for x in range(x1 + PITCH, x2, PITCH)]
            nodes += [(MET3, x, y) for x in (x1, x2) for y in range(y1 + PITCH, y2, PITCH)]
            self.group(net, nodes, "met1", ("met1", x1 + PITCH // 2, y1))
        return line

    def island(self, island, x0, y0):
        """Rows of an island from the lower left corner of its ring. Returns the ring's centre line."""
        bulks = {self.devices[slot.device].nodes[3] for slots in island.rows for slot in slots if slot.device}
        if len(bulks) != 1:
            raise LayoutError(f"the devices of {island.name} have the bodies {', '.join(sorted(bulks))}, not one")
        bulk = bulks.pop()
        # A tap rung between two rows keeps every diffusion within the 15 um that Magic's latch-up rules allow.
        low, box, rungs = ceil_grid(y0) + 2 * PITCH, db.Box(), []
        for slots in island.rows:
            if rungs:
                low = rungs[-1] + 2 * PITCH
            row, highest = self.row(slots, x0 + RING_MARGIN + 500, low, bulk)
            box += row
            rungs.append(highest + 2 * PITCH)
        return self.ring(box, "ntap" if island.well == "nwell" else "ptap", bulk, rungs[:-1])

    # compensation capacitor

    def cap_array(self, x0, y0, span):
        """The Miller capacitor's units on one met3 sheet (their bottom plates), with the top plates joined in columns by
        met4 and the columns by a met4 bus above. The area under it is free up to met2. The array is as wide as it can
        be while the sheet still spans span, the pass device's height; a sheet that falls short is drawn longer."""
        compensation = self.plan.sizing["compensation"]
        count = compensation["cc_units"]
        cap = Capacitor(self.canvas, self.plan.cap_cell.cell)
        step_x = cap.bottom.width() + 500
        step_y = cap.bottom.height() + 1000
        columns = next((columns for columns in range(count, 1, -1)
                        if (math.ceil(count / columns) - 1) * step_y + cap.bottom.height() >= span + 2000), 2)
        rows = math.ceil(count / columns)
        top, bottom = self.devices["Cc1"].nodes[:2]
        canvas = self.canvas
        height = (rows - 1) * step_y + cap.bottom.height()
        sheet = db.Box(x0, y0 - max(0, span + 2000 - height), x0 + (columns - 1) * step_x + cap.bottom.width(), y0 + height)
        canvas.rect("met3", sheet.left, sheet.bottom, sheet.right, sheet.top)
        self.obstacles.append(("met3", sheet, bottom))
        plates, capms = {}, {}
        for k in range(count):
            column, row = k % columns, rows - 1 - k // columns
            dx = x0 + column * step_x - cap.bottom.left
            dy = y0 + row * step_y - cap.bottom.bottom
            canvas.place(cap.name, dx, dy)
            self.boxes.setdefault(f"Cc{k + 1}", []).append(cap.box.moved(dx, dy))
            plates[column, row] = cap.top.moved(dx, dy)
            capms[column, row] = cap.capm.moved(dx, dy)
        for (column, row), plate in plates.items():
            above = plates.get((column, row + 1))
            if above:
                canvas.rect("met4", plate.left + 2000, plate.top, plate.right - 2000, above.bottom)

        # top plate bus
        contact_top = y0 + (rows - 1) * step_y + (cap.contact.top - cap.bottom.bottom)
        low = ceil_grid(contact_top + 600 + HALF)
        bus = db.Box(ceil_grid(sheet.left) - HALF, low - HALF, floor_grid(sheet.right) + HALF, low + PITCH + HALF)
        canvas.rect("met4", bus.left, bus.bottom, bus.right, bus.top)
        for column in range(columns):
            plate = plates[column, rows - 1]
            canvas.rect("met4", plate.left + 2000, plate.top, plate.right - 2000, bus.bottom)
        self.obstacles.append(("met4", db.Box(sheet.left, sheet.bottom, sheet.right, bus.bottom), None))
        self.obstacles.append(("met4", bus, top))
        nodes = [(MET4, x, y) for x in range(bus.left + HALF, bus.right, PITCH) for y in (low, low + PITCH)]
        self.group(top, nodes, "", ("met4", snap((bus.left + bus.right) / 2), low + PITCH))
        self.spots[bottom] = ("met3", sheet.left + 1000, sheet.bottom + 1000)

        # Other met3 must stay 1.34 um from the top plates (capm.11), and via2 may only go between unit columns.
        for capm in capms.values():
            self.obstacles.append(("met3", capm.enlarged(CAPM_CLEARANCE - CLEARANCE, CAPM_CLEARANCE - CLEARANCE), None))
        lanes = []
        for column in range(columns - 1):
            left = max(box.right for (c, _), box in capms.items() if c == column)
            right = min(box.left for (c, _), box in capms.items() if c == column + 1)
            lanes.append((left + 150, right - 150))
        return Caps(sheet, lanes)

    # pass device

    def trunk(self, net, x1, x2, y1, y2):
        """A met3 and met4 trunk from the grid column x1 to x2 and row y1 to y2. Its edges lie a wire's half width
        beyond the outer grid lines, so that every node is either on it or clear of it."""
        box = db.Box(x1 - HALF, y1 - HALF, x2 + HALF, y2 + HALF)
        for layer in ROUTED:
            self.canvas.rect(layer, box.left, box.bottom, box.right, box.top)
            self.obstacles.append((layer, box, net))
        self.canvas.cuts("via3", box)
        nodes = [(layer, x, y) for layer in (MET3, MET4) for x in range(x1, x2 + 1, PITCH) for y in range(y1, y2 + 1, PITCH)]
        self.group(net, nodes, "", ("met4", snap((box.left + box.right) / 2), box.bottom + PITCH))
        return box

    def pass_span(self):
        """The height of the pass device's fingers, first to last instance, and the pitch of the instances."""
        mos = self.mos(self.plan.pass_cell)
        height = mos.strips[0].height()
        pitch = snap(height + 1500)
        return (self.plan.sizing["pass"]["instances"] - 1) * pitch + height, pitch

    def pass_block(self, caps):
        """The pass device under the capacitor: its instances in a column, their fingers interleaved by met2 straps.
        The drain straps rise into the capacitor's bottom plate between two unit columns, and the source straps run
        left to a vdd trunk beside the capacitor. Returns the column's ring."""
        passing = self.plan.sizing["pass"]
        count = passing["instances"]
        mos = self.mos(self.plan.pass_cell)
        names = [f"MP{n}" for n in range(1, count + 1)]
        drain, gate, source, bulk = self.devices[names[0]].nodes
        if any(self.devices[name].nodes != [drain, gate, source, bulk] for name in names):
            raise LayoutError(f"the pass device instances {', '.join(names)} are not all on the same nets")
        if not caps.lanes:
            raise LayoutError("the capacitor array needs two columns, so that the pass device's drains can reach it")
        canvas = self.canvas
        load = self.plan.sizing["iload_max"] * 1e3
        current = load / count
        width = math.ceil(load / STRAP_DENSITY / 2)
        sheet = caps.sheet

        # The drain straps reach the bottom plate only between unit columns, so the first lane crosses the fingers.
        lane = caps.lanes[0]
        dx = snap(lane[1] + 1000 - mos.strips[-1].right)
        height = mos.strips[0].height()
        span, pitch = self.pass_span()
        low = snap(sheet.bottom + (sheet.height() - span) / 2)
        shifts = [low + (count - 1 - k) * pitch - mos.strips[0].bottom for k in range(count)]
        left_strip, right_strip = mos.strips[0].left + dx, mos.strips[-1].right + dx
        spine = left_strip - 900

        # drain and source straps
        bars = 4 if height >= 6000 else 2
        bar = snap((height - 200 - (bars - 1) * 500) / bars - 2.5)
        if bars // 2 * bar / 1000 < current / STRAP_DENSITY:
            raise LayoutError(f"the straps of {names[0]} carry {current:.2g} mA on {bars // 2 * bar / 1000:g} um of met2 per net")
        box, straps = db.Box(), []
        for name, dy in zip(names, shifts):
            canvas.place(mos.name, dx, dy)
            box += mos.box.moved(dx, dy)
            self.boxes.setdefault(name, []).append(mos.box.moved(dx, dy))
            for j in range(bars):
                y = mos.strips[0].bottom + dy + 100 + j * (bar + 500)
                net = drain if j % 2 == 0 else source
                straps.append((net, y, y + bar))
                for n, strip in enumerate(mos.strips):
                    if (n % 2 == 0) == (net == drain):
                        x = centre(strip) + dx
                        canvas.cuts("via1", canvas.rect("met1", x - 130, y, x + 130, y + bar), (55, 85))

        # gate bars and spine
        top_pads = db.Box(mos.top_pads[0].left, mos.top_pads[0].bottom, mos.top_pads[-1].right, mos.top_pads[0].top)
        bottom_pads = db.Box(mos.bottom_pads[0].left, mos.bottom_pads[0].bottom, mos.bottom_pads[-1].right, mos.bottom_pads[0].top)
        rows = [(shifts[0] + top_pads.bottom, shifts[0] + top_pads.top)]
        rows += [(shifts[k + 1] + top_pads.bottom, shifts[k] + bottom_pads.top) for k in range(count - 1)]
        rows += [(shifts[-1] + bottom_pads.bottom - 500, shifts[-1] + bottom_pads.top)]
        right = max(top_pads.right, bottom_pads.right) + dx
        for y1, y2 in rows:
            canvas.rect("met1", spine - 300, y1, right, y2)
        canvas.rect("met1", spine - 300, rows[-1][0], spine + 300, rows[0][1])
        box += db.Box(spine - 300, rows[-1][0], right, rows[0][1])

        # well ring tied to the source straps
        line = self.ring(box, "ntap", bulk, pins=False)
        for net, y1, y2 in straps:
            if net == bulk:
                canvas.cuts("via1", canvas.rect("met1", line.left - 200, y1, line.left + 200, y2))

        # gate escape below the capacitor
        x = ceil_grid(spine + 1000)
        escape = min(line.bottom, sheet.bottom - CAPM_CLEARANCE) - 2 * PITCH
        y = (rows[-1][0] + rows[-1][1]) // 2
        canvas.cut("via1", x, y)
        canvas.rect("met1", x - 200, rows[-1][0], x + 200, rows[-1][1])
        canvas.rect("met2", x - HALF, floor_grid(escape) - PITCH - HALF, x + HALF, y + 200)
        self.group(gate, [(MET3, x, floor_grid(escape) - k * PITCH) for k in range(2)], "met2", ("met2", x, floor_grid(escape)))

        # source trunk
        x2 = floor_grid(sheet.left - CAPM_CLEARANCE - 2 * PITCH)
        y1, y2 = min(y for _, y, _ in straps), max(y for _, _, y in straps)
        trunk = self.trunk(source, x2 - width * PITCH, x2, floor_grid(y1) - 2 * PITCH, ceil_grid(y2) + 2 * PITCH)
        for net, y1, y2 in straps:
            if net == source:
                canvas.rect("met2", trunk.left, y1, right_strip + 200, y2)
                canvas.cuts("via2", db.Box(trunk.left, y1, trunk.right, y2))
            else:
                canvas.rect("met2", left_strip - 200, y1, right_strip + 200, y2)
                canvas.cuts("via2", db.Box(lane[0] - 85, y1, lane[1] + 85, y2))
        self.spots[source] = ("met4", snap((trunk.left + trunk.right) / 2), trunk.bottom + PITCH)
        return line

    # resistors

    def resistor_array(self, x0, y0, escape):
        """Every resistor in one row under the capacitor: the divider's units with the input units spread among them and
        a dummy at each end, then RS and the units of Rz and Rdamp. Their ends meet on met2 tracks above and below, so
        the units of one resistor are joined in parallel, and the tracks of the nets that leave the array run right to
        x escape. Returns the ring."""
        divider = self.plan.sizing["divider"]
        total, inner = divider["units"], divider["units_in"]
        picks = set()
        for k in range((inner + 1) // 2):
            spot = round((k + 0.5) * total / inner - 0.5)
            picks |= {spot, total - 1 - spot}
        if len(picks) != inner:
            raise LayoutError(f"{shown(SIZING)}: cannot spread {inner} input units evenly among {total}")
        chain = [f"R{n}" for n in range(1, total + 1)]
        upper, lower = iter(chain[:total - inner]), iter(chain[total - inner:])
        order = [None] + [next(lower) if k in picks else next(upper) for k in range(total)] + [None]
        cells = [(self.plan.divider_cell, name) for name in order]
        cells += [(slot.variant, slot.device) for slot in self.plan.resistors]
        vss = self.devices["RS"].nodes[2]

        # chain ends alternate above and below
        ends = {}
        for k, name in enumerate(chain):
            a, b = self.devices[name].nodes[:2]
            ends[name] = (a, b) if k % 2 == 0 else (b, a)
        shared = self.devices[self.plan.rz_units[0]].nodes[0]
        for slot in self.plan.resistors:
            a, b = self.devices[slot.device].nodes[:2]
            ends[slot.device] = (a, b) if b != shared else (b, a)

        placed, x = [], x0 + RING_MARGIN + 1000
        for variant, name in cells:
            resistor = Resistor(self.canvas, variant.cell)
            middle = snap(x + resistor.box.width() / 2)
            placed.append((resistor, name, middle))
            x = middle + resistor.box.width() // 2 + 1000
        outside = self.outside({name for _, name in cells if name})
        right = max(middle + resistor.box.width() // 2 for resistor, _, middle in placed)
        escape = max(escape, ceil_grid(right + RING_MARGIN) + 2 * PITCH)
        below = [(middle, ends[name][0] if name else vss) for _, name, middle in placed]
        above = [(middle, ends[name][1] if name else vss) for _, name, middle in placed]
        below += [(escape, net) for net in {net for _, net in below} if net in outside]
        above += [(escape, net) for net in {net for _, net in above} if net in outside]
        bottom, count = self.tracks(below)
        top, _ = self.tracks(above)
        first = y0 + 2 * PITCH + (count - 1) * PITCH
        baseline = first + 700

        box, legs_below, legs_above = db.Box(), [], []
        for resistor, name, middle in placed:
            dy = baseline - resistor.box.bottom
            self.canvas.place(resistor.name, middle, dy)
            cell = resistor.box.moved(middle, dy)
            box += cell
            self.boxes.setdefault(name or "dummy", []).append(cell)
            low_end, high_end = (end.moved(middle, dy) for end in resistor.ends)
            legs_below.append((middle, ends[name][0] if name else vss, low_end.top))
            legs_above.append((middle, ends[name][1] if name else vss, high_end.bottom))
        lowest = self.channel(legs_below, bottom, first, -1, 320).bottom
        start = ceil_grid(box.top + 600)
        highest = self.channel(legs_above, top, start, 1, 320).top
        line = self.ring(db.Box(box.left - 500, lowest, right, highest), "ptap", vss, pins=False)
        for tracks, first, step in ((bottom, first, -1), (top, start, 1)):
            if vss in tracks:
                y = first + step * tracks[vss][0] * PITCH
                self.canvas.cuts("via1", self.canvas.rect("met1", line.right - 200, y - 200, line.right + 200, y + 200))
        return line

    def clear_stacks(self):
        """Drop the pins that would put a met2 pad near met2 that is already drawn."""
        def pad(node):
            return db.Box(node[1] - HALF - 300, node[2] - HALF - 300, node[1] + HALF + 300, node[2] + HALF + 300)

        stacked = [group for group in self.groups if group.stack == "met1"]
        pads = db.Region([pad(node) for group in stacked for node in group.nodes])
        pads.merged_semantics = False
        blocked = {box for box in (shape.bbox() for shape in pads.interacting(self.canvas.region(self.canvas.top, "met2")).each())}
        for group in stacked:
            group.nodes = [node for node in group.nodes if pad(node) not in blocked]

    def outside(self, names):
        """The nets of the devices names that also reach a port, a label or a device elsewhere."""
        nets = {}
        for name, element in self.devices.items():
            terminals = element.nodes[:2] if "res_" in element.model else element.nodes
            for net in terminals:
                nets.setdefault(net, set()).add(name)
        ports = set(self.ports) | set(LABELLED)
        return {net for net, users in nets.items() if net in ports or users - set(names)}


# assembly

GUARD_RING = "ota_ring"
LABELLED = ("ng", "pg", "fb", "cz")
OTA_COLUMNS = (("ota_pmos", "ota_input"), ("ota_nmos",))


def check_guard_ring(canvas, floor, names):
    """The OTA's guard ring, as drawn: a closed p-tap ring with every OTA device inside it."""
    unplaced = [name for name in names if not floor.boxes.get(name)]
    if unplaced:
        raise LayoutError(f"the guard ring {GUARD_RING} cannot be checked: no cell is drawn for {', '.join(unplaced)}")
    taps = (canvas.region(canvas.top, "tap") & canvas.region(canvas.top, "psdm")).merged()
    cells = [box for name in names for box in floor.boxes[name]]
    for polygon in taps.each():
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if cells and all((db.Region(box) - inside).is_empty() for box in cells):
                return
    raise LayoutError(f"the guard ring {GUARD_RING} is not closed around the OTA devices {', '.join(names)}")


def build(plan, devices, ports):
    canvas = Canvas()
    floor = Floor(canvas, plan, devices, ports)
    islands = {island.name: island for island in plan.islands}
    vss = devices["M3a"].nodes[2]

    # OTA in its guard ring
    x, inner = 2 * PITCH + RING_MARGIN, db.Box()
    for column in OTA_COLUMNS:
        y, right = 2 * PITCH + RING_MARGIN, x
        for name in column:
            line = floor.island(islands[name], x, y)
            inner += line
            y, right = line.top + 3 * PITCH, max(right, line.right)
        x = right + 3 * PITCH
    guarded = inner.enlarged(PITCH, PITCH)
    floor.ring(guarded, "ptap", vss)

    # capacitor over the pass device and resistors
    caps = floor.cap_array(14 * PITCH, ring_line(guarded).top + 7 * PITCH, floor.pass_span()[0])
    ring = floor.pass_block(caps)
    escape = ceil_grid(caps.sheet.right + CAPM_CLEARANCE + 2 * PITCH)
    resistors = floor.resistor_array(ring.right + PITCH, caps.sheet.bottom - 4 * PITCH, escape)

    # bias beside the capacitor
    x, y = max(escape, resistors.right) + 3 * PITCH, caps.sheet.bottom
    for island in (island for island in plan.islands if island.group == "bias"):
        line = floor.island(island, x, y)
        y = line.top + 3 * PITCH

    # routing
    floor.clear_stacks()
    extent = canvas.top.bbox()
    router = Router(extent.enlarged(2 * PITCH, 2 * PITCH))
    for layer, box, net in floor.obstacles:
        router.obstacle(layer, box, net)
    for group in floor.groups:
        router.add(group)
    router.prepare()

    def spread(net):
        points = [node[1:] for group in router.groups if group.net == net for node in group.nodes[:1]]
        xs, ys = [p[0] for p in points], [p[1] for p in points]
        return (max(xs) - min(xs) + max(ys) - min(ys)) if points else 0

    router.route(sorted(router.names, key=spread))
    router.draw(canvas)

    # labels
    for net in [*ports, *LABELLED]:
        if net not in floor.spots:
            raise LayoutError(f"the net {net} has no shape to label")
        layer, x, y = floor.spots[net]
        canvas.label(layer, net, x, y)

    check_guard_ring(canvas, floor, [name for name, element in devices.items() if element.owner == "ota"])
    return canvas


def write(canvas, target):
    """Write the layout beside its target and move it into place, so that a failed run leaves no GDS."""
    partial = target.with_name(target.stem + ".partial.gds")
    options = db.SaveLayoutOptions()
    options.format, options.write_context_info = "GDS2", False
    try:
        canvas.layout.write(str(partial), options)
        partial.replace(target)
    finally:
        partial.unlink(missing_ok=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Draw {TOP} on SKY130 into {shown(TARGET)}.")
    parser.add_argument("--plan", action="store_true", help=f"write the device variants to {shown(PLAN)} for devices.tcl and stop")
    args = parser.parse_args(argv)
    TARGET.unlink(missing_ok=True)
    try:
        sizing = read_sizing(SIZING)
        ports, devices = read_netlist(NETLIST, sizing)
        plan = Plan(sizing, devices)
        if args.plan:
            plan.write(PLAN)
            print(f"rfc_ldo.py: wrote {len(plan.variants)} device variants to {shown(PLAN)}")
            return 0
        if not PLAN.is_file() or PLAN.read_text() != plan.text():
            raise LayoutError(f"{shown(PLAN)} is missing or does not match {shown(SIZING)}; run 'make layout'")
        canvas = build(plan, devices, ports)
        TARGET.parent.mkdir(parents=True, exist_ok=True)
        write(canvas, TARGET)
    except (GodwitError, LayoutError) as error:
        print(f"rfc_ldo.py: {error}", file=sys.stderr)
        return 1
    box = canvas.top.dbbox()
    print(f"rfc_ldo.py: wrote {shown(TARGET)}, {box.width():g} x {box.height():g} um ({box.area():.0f} um2)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
