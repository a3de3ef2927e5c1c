import importlib.util
import json
import re
from pathlib import Path

import pytest

from godwit.errors import GodwitError
from godwit.kits import kit
from godwit.netlist import check_views, subcircuits, write_views
from godwit.sizing import read_sizing, sizing_text

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "sky130"
POLY = "sky130_fd_pr__res_high_po_1p41"


def units_sizing(folder, **units):
    data = json.loads((DESIGN / "sizing.json").read_text())
    data["compensation"].update(units)
    path = folder / "sizing.json"
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


def resistor_lines(netlist, stem):
    return re.findall(rf"(?m)^X{stem}\d* .*$", netlist)


def test_one_unit_keeps_the_committed_netlist():
    sizing = read_sizing(DESIGN / "sizing.json")
    netlist = subcircuits(sizing, kit("sky130"))
    compensation = sizing["compensation"]
    assert compensation["rz_units"] == compensation["rdamp_units"] == 1
    assert resistor_lines(netlist, "Rz") == [f"XRz ng cz vss {POLY} L={compensation['rz_length']:g}"]
    assert resistor_lines(netlist, "Rdamp") == [f"XRdamp ng pg vss {POLY} L={compensation['rdamp_length']:g}"]
    check_views(sizing, kit("sky130"), DESIGN)
    assert sizing_text(sizing) == (DESIGN / "sizing.json").read_text()


@pytest.mark.parametrize("stem, nodes", [("Rz", "ng cz"), ("Rdamp", "ng pg")])
def test_three_units_are_named_instances_between_the_same_nodes(tmp_path, stem, nodes):
    sizing = read_sizing(units_sizing(tmp_path, **{f"{stem.lower()}_units": 3}))
    length = sizing["compensation"][f"{stem.lower()}_length"]
    lines = resistor_lines(subcircuits(sizing, kit("sky130")), stem)
    assert lines == [f"X{stem}{k} {nodes} vss {POLY} L={length:g}" for k in (1, 2, 3)]
    assert not any(re.search(r"(?i)\bm\s*=", line) for line in lines)


@pytest.mark.parametrize("key", ["rz_units", "rdamp_units"])
@pytest.mark.parametrize("value", [0, 2.5])
def test_unit_count_that_is_not_a_whole_positive_number_is_named(tmp_path, key, value):
    path = units_sizing(tmp_path, **{key: value})
    with pytest.raises(GodwitError) as refused:
        read_sizing(path)
    assert str(path) in str(refused.value) and f"compensation.{key}" in str(refused.value)


def test_plan_holds_a_cell_for_each_unit(tmp_path):
    spec = importlib.util.spec_from_file_location("rfc_ldo_layout", ROOT / "layout" / "sky130" / "rfc_ldo.py")
    layout = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(layout)

    plans = {}
    for count in (1, 2):
        folder = tmp_path / str(count)
        folder.mkdir()
        sizing = read_sizing(units_sizing(folder, rz_units=count))
        write_views(sizing, kit("sky130"), folder)
        _, devices = layout.read_netlist(folder / "rfc_ldo.spice", sizing)
        plans[count] = layout.Plan(sizing, devices)
    assert [slot.device for slot in plans[1].resistors] == ["RS", "Rz", "Rdamp"]
    assert [slot.device for slot in plans[2].resistors] == ["RS", "Rz1", "Rz2", "Rdamp"]
    assert {slot.variant for slot in plans[2].resistors[1:3]} == {plans[2].rz_cell}
    assert plans[2].text() == plans[1].text()
