#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

from rfc_ldo import LAYERS, ROOT, TOP, LayoutError, shown, word  # noqa: E402

from godwit.engine.budgets import area_estimate  # noqa: E402
from godwit.errors import GodwitError, read_toml  # noqa: E402
from godwit.kits import kit as find_kit  # noqa: E402
from godwit.netlist import BIAS, OTA  # noqa: E402
from godwit.sizing import read_sizing  # noqa: E402

GDS = ROOT / "build" / "gds" / "rfc_ldo.gds"
SIZING = ROOT / "design" / "sky130" / "sizing.json"
SPECS = ROOT / "specs" / "sky130.toml"

# the layers that bound a tap ring on its outer side
RING_LAYERS = ("tap", "psdm", "nsdm", "nwell")


def fets(table):
    return {name: kind for name, kind, _ in table if kind in ("nfet", "pfet")}


def bare(sizing, kit):
    """The bare area of each part, as the engine's area in godwit/engine/budgets.py sums it."""
    devices = sizing["devices"]
    passing, compensation, divider = sizing["pass"], sizing["compensation"], sizing["divider"]
    return {
        "ota": sum(devices[name]["w"] * devices[name]["l"] for name in fets(OTA)),
        "bias": sum(devices[name]["w"] * devices[name]["l"] for name in fets(BIAS)),
        "pass": passing["w"] * passing["instances"] * passing["l"],
        "capacitor": compensation["cc_units"] * compensation["cc_width"] * compensation["cc_length"],
        "resistors": (divider["units"] * kit.divider_width * divider["unit_length"]
                      + kit.bias[1] * sizing["bias"]["rs_length"]
                      + kit.poly[1] * (compensation["rz_length"] * compensation["rz_units"]
                                       + compensation["rdamp_length"] * compensation["rdamp_units"])),
    }


def resistor_cell(model, length):
    return f"{re.sub(r'^sky130_fd_pr__res_', '', model)}_l{word(length)}"


def expected_cells(sizing, kit):
    """The device cells that the layout of this sizing draws, with the count of each that must be placed."""
    passing, compensation, divider = sizing["pass"], sizing["compensation"], sizing["divider"]
    cells = {
        f"mim_w{word(compensation['cc_width'])}_l{word(compensation['cc_length'])}":
            ("capacitor", compensation["cc_units"]),
        f"pfet_w{word(passing['w'] / passing['nf'])}_l{word(passing['l'])}_nf{passing['nf']}":
            ("pass", passing["instances"]),
    }

    # the divider row has a dummy unit at each end
    resistors = [(kit.divider_resistor, divider["unit_length"], divider["units"] + 2),
                 (kit.bias_resistor, sizing["bias"]["rs_length"], 1),
                 (kit.poly_resistor, compensation["rz_length"], compensation["rz_units"]),
                 (kit.poly_resistor, compensation["rdamp_length"], compensation["rdamp_units"])]
    for model, length, count in resistors:
        name = resistor_cell(model, length)
        previous = cells.get(name, ("resistors", 0))[1]
        cells[name] = ("resistors", previous + count)
    return cells


def transistor_cells(sizing):
    """For each OTA and bias device, the cells of one finger and of the whole device; the layout draws one of them."""
    found = {}
    for name, kind in {**fets(OTA), **fets(BIAS)}.items():
        size = sizing["devices"][name]
        stem = f"{kind}_w{word(size['w'] / size['nf'])}_l{word(size['l'])}"
        found[name] = (f"{stem}_nf1", f"{stem}_nf{size['nf']}")
    return found


class Drawing:
    def __init__(self, path):
        if not path.is_file():
            raise LayoutError(f"{shown(path)}: no such file; run 'make layout' first")
        self.path = path
        self.layout = db.Layout()
        self.layout.read(str(path))
        if not self.layout.has_cell(TOP):
            raise LayoutError(f"{shown(path)} holds no cell {TOP}")
        self.top = self.layout.cell(TOP)
        self.instances = {}
        for instance in self.top.each_inst():
            self.instances.setdefault(instance.cell.name, []).append(instance.dbbox())

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def region(self, name):
        return db.Region(self.top.begin_shapes_rec(self.layer(name))).merged()

    def boxes(self, cell, role):
        if not self.layout.has_cell(cell) or cell not in self.instances:
            raise LayoutError(f"{shown(self.path)} holds no cell {cell} ({role}); rebuild it with 'make layout'")
        return self.instances[cell]

    def rings(self):
        """Every tap ring that no other ring encloses, as (inner, outer): inner ends at the tap's outer edge, and
        outer at the outer edge of the tap, its implant and its well."""
        dbu = self.layout.dbu
        taps = [polygon for polygon in self.region("tap").each() if polygon.holes()]
        hulls = [db.Polygon(list(polygon.each_point_hull())) for polygon in taps]
        bounds = {name: self.region(name) for name in RING_LAYERS}
        found = []
        for polygon, hull in zip(taps, hulls):
            if any(other.bbox() != hull.bbox() and inside(hull.bbox(), other.bbox()) for other in hulls):
                continue
            ring = db.Region(polygon)
            outer = hull.bbox()
            for region in bounds.values():
                outer += region.interacting(ring).bbox()
            found.append((hull.bbox().to_dtype(dbu), outer.to_dtype(dbu)))
        return found


def inside(box, outer):
    return outer.contains(box.p1) and outer.contains(box.p2)


def measure(drawing, sizing, kit):
    """The drawn extent of each part: the capacitor's sheet and top plate bus, and the outer edge of the tap
    rings of the pass device, the resistors, the OTA and the bias islands."""
    parts = {"capacitor": [], "pass": [], "resistors": [], "ota": [], "bias": []}
    cells = expected_cells(sizing, kit)
    placed = {}
    for cell, (part, count) in cells.items():
        boxes = drawing.boxes(cell, part)
        if len(boxes) != count:
            raise LayoutError(f"{shown(drawing.path)} places {len(boxes)} of the cell {cell} ({part}), but the sizing "
                              f"draws {count}; rebuild it with 'make layout'")
        placed.setdefault(part, []).extend(boxes)

    # the transistor cells of the sizing
    fingers = transistor_cells(sizing)
    for name, names in fingers.items():
        if not any(cell in drawing.instances for cell in names):
            raise LayoutError(f"{shown(drawing.path)} holds neither {names[0]} nor {names[1]} ({name}); "
                              "rebuild it with 'make layout'")
    transistors = {cell for names in fingers.values() for cell in names if cell in drawing.instances}
    inputs = [box for cell in fingers["M1a"] for box in drawing.instances.get(cell, [])]

    # the capacitor's met3 sheet holds every unit, and its top plate bus is the met4 bar across it above
    units = db.DBox()
    for box in placed["capacitor"]:
        units += box
    sheets = [shape.dbbox() for shape in drawing.top.shapes(drawing.layer("met3")).each() if inside(units, shape.dbbox())]
    if not sheets:
        raise LayoutError(f"{shown(drawing.path)}: no met3 sheet holds the capacitor units")
    sheet = min(sheets, key=lambda box: box.area())
    buses = [shape.dbbox() for shape in drawing.top.shapes(drawing.layer("met4")).each()
             if shape.dbbox().bottom >= sheet.top and shape.dbbox().left <= sheet.left + 1
             and shape.dbbox().right >= sheet.right - 1]
    if not buses:
        raise LayoutError(f"{shown(drawing.path)}: no met4 top plate bus spans the capacitor sheet")
    parts["capacitor"].append(sheet + min(buses, key=lambda box: box.bottom))

    # each ring is the pass device's, the resistors', the OTA's (it holds the input devices) or a bias island's
    for ring, outer in drawing.rings():
        def holds(boxes):
            return any(inside(box, ring) for box in boxes)

        if holds(placed["pass"]):
            parts["pass"].append(outer)
        elif holds(placed["resistors"]):
            parts["resistors"].append(outer)
        elif holds(inputs):
            parts["ota"].append(outer)
        elif holds([box for cell in transistors for box in drawing.instances[cell]]):
            parts["bias"].append(outer)
    for part in ("pass", "resistors", "ota", "bias"):
        if not parts[part]:
            raise LayoutError(f"{shown(drawing.path)}: no tap ring holds the {part} cells")
    if len(parts["ota"]) != 1:
        raise LayoutError(f"{shown(drawing.path)}: {len(parts['ota'])} rings hold the OTA's input devices, not one")

    # every placed cell must lie in the part that it was counted with
    rings = {part: parts[part] for part in ("pass", "resistors")}
    rings["transistors"] = parts["ota"] + parts["bias"]
    checks = [("pass", placed["pass"]), ("resistors", placed["resistors"]),
              ("transistors", [box for cell in transistors for box in drawing.instances[cell]])]
    for part, boxes in checks:
        for box in boxes:
            if not any(inside(box, ring) for ring in rings[part]):
                raise LayoutError(f"{shown(drawing.path)}: a {part} cell at ({box.left:g}, {box.bottom:g}) lies in "
                                  "no ring of its part")
    return parts


def covering(boxes, dbu):
    """The region that boxes in um cover, in database units."""
    region = db.Region()
    for box in boxes:
        region += db.Region(box.to_itype(dbu))
    return region.merged()


def area(boxes):
    return sum(box.area() for box in boxes)


def size(boxes):
    if len(boxes) == 1:
        return f"{boxes[0].width():.2f} x {boxes[0].height():.2f}"
    return f"{len(boxes)} islands"


def placement(boxes, array, dbu):
    """Where a part lies against the capacitor block: under it, or how far it reaches out and over what area."""
    outside = covering(boxes, dbu) - covering([array], dbu)
    if outside.is_empty():
        return "under the array"
    sides = {}
    for box in boxes:
        for side, reach in (("below", array.bottom - box.bottom), ("above", box.top - array.top),
                            ("left of", array.left - box.left), ("right of", box.right - array.right)):
            sides[side] = max(sides.get(side, 0), reach)
    side = max(sides, key=sides.get)
    return f"{sides[side]:.2f} um {side} the array ({outside.area() * dbu ** 2:.0f} um2 outside it)"


def report(drawing, sizing, kit, factors):
    bare_areas = bare(sizing, kit)
    parts = measure(drawing, sizing, kit)
    array = parts["capacitor"][0]
    cell = drawing.top.dbbox()
    dbu = drawing.layout.dbu
    compensation, passing, divider = sizing["compensation"], sizing["pass"], sizing["divider"]
    rows = [
        ("capacitor block", f"{compensation['cc_units']} units", "capacitor", False),
        ("pass device MP", f"{passing['instances']} instances", "pass", True),
        ("resistors", f"{divider['units'] + 3 + compensation['rz_units'] + compensation['rdamp_units']} cells",
         "resistors", True),
        ("OTA in its guard ring", f"{len(fets(OTA))} devices", "ota", False),
        ("bias islands", f"{len(fets(BIAS))} devices", "bias", False),
    ]

    lines = ["| part | elements | bare (um2) | drawn (um2) | drawn / bare | extent (um) | placement |",
             "|---|---|---|---|---|---|---|"]
    for label, elements, part, under in rows:
        drawn = area(parts[part])
        where = placement(parts[part], array, dbu) if under else ""
        lines.append(f"| {label} | {elements} | {bare_areas[part]:.0f} | {drawn:.0f} | {drawn / bare_areas[part]:.3g} | "
                     f"{size(parts[part])} | {where} |")
    devices = bare_areas["ota"] + bare_areas["bias"]
    drawn_devices = area(parts["ota"] + parts["bias"])
    lines.append(f"| devices (OTA and bias) | {len(fets(OTA)) + len(fets(BIAS))} devices | {devices:.0f} | "
                 f"{drawn_devices:.0f} | {drawn_devices / devices:.3g} |  |  |")
    total = sum(bare_areas.values())
    engine_parts = {"devices": bare_areas["ota"] + bare_areas["bias"], "MP": bare_areas["pass"],
                    "Cc": bare_areas["capacitor"], "resistors": bare_areas["resistors"]}
    lines.append(f"| cell bounding box | every part | {total:.0f} | {cell.area():.0f} | {cell.area() / total:.3g} | "
                 f"{cell.width():.2f} x {cell.height():.2f} |  |")

    # what the parts leave of the bounding box
    covered = covering([box for boxes in parts.values() for box in boxes], dbu).area() * dbu ** 2
    separate = area(parts["capacitor"] + parts["ota"] + parts["bias"])
    empty = cell.area() - covered
    lines += ["",
              f"capacitor block, OTA and bias islands summed: {separate:.0f} um2",
              f"every part, overlaps counted once: {covered:.0f} um2",
              f"bounding box outside every part: {empty:.0f} um2 ({empty / cell.area():.1%})",
              f"engine estimate, each part times its factor of {shown(SPECS)}: "
              f"{area_estimate(engine_parts, factors):.0f} um2"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Measure the drawn area of each part of {TOP} against its bare area.")
    parser.add_argument("--gds", type=Path, default=GDS, help=f"the layout (default {shown(GDS)})")
    parser.add_argument("--sizing", type=Path, default=SIZING, help=f"the sizing it was drawn from (default {shown(SIZING)})")
    args = parser.parse_args(argv)
    try:
        sizing = read_sizing(args.sizing)
        kit = find_kit(sizing["kit"])
        if kit.name != "sky130":
            raise LayoutError(f"{shown(args.sizing)} sizes for {kit.name}, not sky130")
        factors = read_toml(SPECS).get("area")
        for key in ("capacitor", "pass", "resistors", "devices", "closure"):
            if not isinstance(factors, dict) or key not in factors:
                raise GodwitError(f"{shown(SPECS)}: missing key area.{key}")
        drawing = Drawing(args.gds.resolve())
        print(report(drawing, sizing, kit, factors))
    except (GodwitError, LayoutError) as error:
        print(f"area_parts.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
