import csv
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from godwit.char import COLUMNS
from godwit.devices import GmId
from godwit.engine.checks import Check
from godwit.errors import GodwitError
from godwit.files import read_numbers, read_rows
from godwit.study import ranked
from godwit.tables import load, read_table

ROOT = Path(__file__).resolve().parents[1]
REFERENCE = ROOT / "tests" / "cases" / "lookup_reference.csv"
# The reference was read by np.interp and brentq (xtol 1e-9 V). The grid lookup reads the same
# curves, so at() agrees to rounding, and the VGS solved on the blend's own segments agrees with
# brentq's within its tolerance.
TOLERANCE = {"at": 1e-12, "threshold": 1e-12, "bias": 1e-8, "vgs_for": 1e-8}


def reference():
    lines = [line for line in REFERENCE.read_text().splitlines() if not line.startswith("#")]
    return list(csv.DictReader(lines))


@pytest.fixture(scope="module")
def models():
    return {kit: GmId(ROOT, kit) for kit in ("sky130", "sg13g2")}


def test_reference_holds_every_kind_for_both_kits():
    found = {(row["kind"], row["kit"]) for row in reference()}
    assert found == {(kind, kit) for kind in TOLERANCE for kit in ("sky130", "sg13g2")}


@pytest.mark.parametrize("row", reference(), ids=lambda row: "-".join(
    row[key] for key in ("kind", "kit", "condition", "device", "l", "vds", "vsb", "input", "figure")))
def test_lookup_equals_the_reference(models, row):
    model = models[row["kit"]]
    role = {name: role for role, name in model.devices.items()}[row["device"]]
    table = model._table(role, row["condition"])
    l, vds, vsb = (float(row[key]) for key in ("l", "vds", "vsb"))
    if row["kind"] == "threshold":
        value = table.threshold(l, vds, vsb)
    elif row["kind"] == "at":
        value = table.at(l, vds, vsb, float(row["input"]))[row["figure"]]
    elif row["kind"] == "bias":
        point = model.bias(role, row["condition"], 10.0, l, float(row["input"]), vds, vsb)
        value = getattr(point, row["figure"])
    else:
        value = table.vgs_for(float(row["input"]), l, vds, vsb)
    assert value == pytest.approx(float(row["value"]), rel=TOLERANCE[row["kind"]], abs=1e-15)


# grid points and midpoints

@pytest.fixture(scope="module")
def nfet():
    return load(ROOT, "sky130", "tt")["nfet_01v8"]


def tabled(path, l, vds, vsb, vgs):
    data = read_numbers(path, COLUMNS, "godwit char")
    match = np.all(np.isclose(data[:, :4], [l, vds, vsb, vgs], rtol=0, atol=1e-9), axis=1)
    assert match.sum() == 1
    return dict(zip(COLUMNS[4:], data[match][0, 4:]))


def test_lookup_on_a_grid_point_is_the_tabled_row(nfet):
    found = nfet.at(1.0, 0.6, 0.3, 0.8)
    row = tabled(nfet.path, 1.0, 0.6, 0.3, 0.8)
    for figure, value in row.items():
        assert found[figure] == pytest.approx(value, rel=1e-12), figure


def test_lookup_between_two_gate_voltages_is_their_mean(nfet):
    found = nfet.at(1.0, 0.6, 0.3, 0.8125)
    low, high = tabled(nfet.path, 1.0, 0.6, 0.3, 0.8), tabled(nfet.path, 1.0, 0.6, 0.3, 0.825)
    for figure in low:
        if figure in ("id_w", "gds_id"):
            expected = math.sqrt(low[figure] * high[figure])
        else:
            expected = (low[figure] + high[figure]) / 2
        assert found[figure] == pytest.approx(expected, rel=1e-12), figure


def test_inverse_lookup_on_a_grid_point_gives_its_gate_voltage(nfet):
    current = tabled(nfet.path, 1.0, 0.6, 0.3, 0.8)["id_w"] * 10.0 * 1e-6
    assert nfet.vgs_at(current, 10.0, 1.0, 0.6, 0.3) == pytest.approx(0.8, abs=1e-12)


def test_inverse_lookup_between_two_gate_voltages_is_the_logarithmic_mean(nfet):
    low, high = (tabled(nfet.path, 1.0, 0.6, 0.3, vgs)["id_w"] for vgs in (0.8, 0.825))
    current = math.sqrt(low * high) * 10.0 * 1e-6
    assert nfet.vgs_at(current, 10.0, 1.0, 0.6, 0.3) == pytest.approx(0.8125, abs=1e-12)


def test_inverse_lookup_off_the_grid_inverts_the_forward_lookup(nfet):
    for vgs in (0.45, 0.63, 1.2):
        current = nfet.at(0.6, 0.45, 0.1, vgs)["id_w"] * 3.0 * 1e-6
        gate, figures = nfet.biased(current, 3.0, 0.6, 0.45, 0.1)
        assert gate == pytest.approx(vgs, abs=1e-12)
        forward = nfet.at(0.6, 0.45, 0.1, gate)
        for figure, value in figures.items():
            assert value == pytest.approx(forward[figure], rel=1e-12), figure


@pytest.mark.parametrize("end, factor", [("largest", 1 + 1e-6), ("least", 1 - 1e-6)])
def test_current_just_outside_the_table_is_refused(nfet, end, factor):
    density = nfet.curve(1.0, 0.6, 0.3, nfet.axes["vgs"])["id_w"]
    density = density[np.isfinite(density)]
    edge = density[-1] if end == "largest" else density[0]
    with pytest.raises(GodwitError) as error:
        nfet.vgs_at(edge * factor * 10.0 * 1e-6, 10.0, 1.0, 0.6, 0.3)
    message = str(error.value)
    assert "nfet_01v8" in message and "ID" in message and "outside the table's range" in message
    assert f"{density[0] * 1e-5:.4g} to {density[-1] * 1e-5:.4g} A" in message
    inside = edge * (2 - factor) * 10.0 * 1e-6
    assert 0 < nfet.vgs_at(inside, 10.0, 1.0, 0.6, 0.3) < nfet.axes["vgs"][-1]


@pytest.mark.parametrize("query", [dict(l=0.149), dict(vds=1.901), dict(vsb=-0.001)])
def test_inverse_lookup_outside_the_grid_is_refused(nfet, query):
    bias = {"l": 1.0, "vds": 0.6, "vsb": 0.0, **query}
    name = next(iter(query))
    with pytest.raises(GodwitError, match=f"nfet_01v8 {name} .* outside the table's range"):
        nfet.vgs_at(1e-5, 10.0, **bias)


def test_bias_memo_gives_the_first_answer(models):
    model = models["sky130"]
    model.forget()
    first = model.bias("nfet", "tt", 10.0, 1.0, 1e-5, 0.5, 0.0)
    assert model.bias("nfet", "tt", 10.0, 1.0, 1e-5, 0.5, 0.0) == first
    model.forget()
    assert model.bias("nfet", "tt", 10.0, 1.0, 1e-5, 0.5, 0.0) == first


# tables on disk

def test_quick_parse_equals_the_line_reader():
    path = ROOT / "char" / "sg13g2" / "slow_hot" / "sg13_lv_pmos.csv"
    quick = read_numbers(path, COLUMNS, "godwit char")
    slow = np.array(read_rows(path, COLUMNS, "godwit char", range(len(COLUMNS))))
    assert quick.shape == slow.shape and np.array_equal(quick, slow)


@pytest.mark.parametrize("cut", ["mid_line", "after_header"])
def test_truncated_table_is_named(tmp_path, cut):
    source = ROOT / "char" / "sky130" / "tt" / "nfet_01v8.csv"
    text = source.read_text()
    if cut == "mid_line":
        text = text[:len(text) // 2]
        text = text[:text.rindex(",") + 1]
    else:
        text = "\n".join(text.splitlines()[:3]) + "\n"
    path = tmp_path / "nfet_01v8.csv"
    path.write_text(text)
    with pytest.raises(GodwitError, match=str(path).replace("\\", "\\\\")):
        read_table(path)


def test_empty_table_is_named(tmp_path):
    path = tmp_path / "nfet_01v8.csv"
    path.write_text("")
    with pytest.raises(GodwitError, match="the first line does not name godwit char"):
        read_table(path)


def test_non_finite_value_is_named_by_its_line(tmp_path):
    source = ROOT / "char" / "sky130" / "tt" / "nfet_01v8.csv"
    lines = source.read_text().splitlines()
    lines[100] = lines[100].rsplit(",", 1)[0] + ",inf"
    path = tmp_path / "nfet_01v8.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(GodwitError, match="line 101: vdsat is not finite"):
        read_table(path)


# the engine's follower and the study's order

def test_follower_source_is_the_fixed_point_of_plain_iteration():
    from godwit.engine.circuit import Circuit
    from godwit.engine.sizes import as_sizing
    from godwit.passives import load_passives
    from godwit.spec import read_spec
    import json

    spec = read_spec(ROOT, "sky130")
    model = GmId(ROOT, "sky130")
    sizing = as_sizing(json.loads((ROOT / "design" / "sky130" / "sizing.json").read_text()), "sizing.json")
    circuit = Circuit(spec, model, load_passives(ROOT, "sky130"), sizing)
    for name, gate, nfet in (("M11", 1.1, True), ("M5", 1.15, True), ("M7", 0.75, False)):
        found = circuit._source(name, "slow_hot", 2e-6, gate, nfet=nfet, start=0.2 if nfet else 1.5)
        node = 0.2 if nfet else 1.5
        for _ in range(60):
            vsb = circuit.body(name, "slow_hot", node if nfet else circuit.vdd("slow_hot") - node)
            vgs = circuit.device(name, "slow_hot", 2e-6, 0.5, vsb).vgs
            node = gate - vgs if nfet else gate + vgs
        assert found == pytest.approx(node, abs=1e-12), name


def check(name, margin):
    return Check(name, "rule", "tt", None, 0.05 + margin, 0.05, "min", "V")


@pytest.mark.parametrize("order", [1, -1])
def test_study_lists_the_smaller_shortfall_first_in_either_order(order):
    checks = [check("saturation M5", -0.153), check("saturation M11", -0.145)][::order]
    assert [found.name for found in ranked(checks)] == ["saturation M5", "saturation M11"]


@pytest.mark.parametrize("order", [1, -1])
def test_study_lists_equal_shortfalls_by_name_in_either_order(order):
    checks = [check("saturation M8", -0.15), check("OTA output, headroom", -0.15 + 1e-15)][::order]
    assert [found.name for found in ranked(checks)] == ["OTA output, headroom", "saturation M8"]


# the benchmark

def godwit(*args):
    return subprocess.run([sys.executable, "-m", "godwit", "--root", str(ROOT), *args], cwd=ROOT,
                          capture_output=True, text=True)


def test_bench_size_refuses_an_unknown_kit():
    result = godwit("bench-size", "--kit", "nokit")
    assert result.returncode == 2
    assert "--kit" in result.stderr and "nokit" in result.stderr


def test_bench_size_refuses_fewer_than_five_sizings():
    result = godwit("bench-size", "--kit", "sky130", "--count", "4")
    assert result.returncode == 2
    assert "--count" in result.stderr


def test_size_writes_only_into_its_out_folder(sizing_project):
    root = sizing_project
    before = sorted(path.name for path in (root / "design" / "sky130").iterdir())
    for command in ("size", "netlist"):
        result = subprocess.run([sys.executable, "-m", "godwit", "--root", str(root), command, "--kit", "sky130",
                                 "--out", "build/design/sky130"], cwd=ROOT, capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in (root / "design" / "sky130").iterdir()) == before
    for name in ("sizing.json", "sizing_square.json", "sizing_report.md", "rfc_ldo.spice", "bench.inc"):
        built = root / "build" / "design" / "sky130" / name
        assert built.read_text() == (ROOT / "design" / "sky130" / name).read_text(), name


def test_netlist_reads_the_sizing_of_its_out_folder(sizing_project):
    root = sizing_project
    result = subprocess.run([sys.executable, "-m", "godwit", "--root", str(root), "netlist", "--kit", "sky130",
                             "--out", "build/design/sky130"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "build/design/sky130/sizing.json: no such file" in result.stderr
    assert "run godwit size --kit sky130 --out build/design/sky130 first" in result.stderr
    assert not (root / "build" / "design" / "sky130" / "rfc_ldo.spice").exists()


def test_out_that_is_a_file_is_refused_before_sizing(sizing_project):
    root = sizing_project
    result = subprocess.run([sys.executable, "-m", "godwit", "--root", str(root), "size", "--kit", "sky130",
                             "--out", "specs/sky130.toml"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "--out" in result.stderr and "not a folder" in result.stderr
    assert "gm/ID path" not in result.stdout


def bench_size(root, kit):
    return subprocess.run([sys.executable, "-m", "godwit", "--root", str(root), "bench-size", "--kit", kit],
                          cwd=ROOT, capture_output=True, text=True)


def test_bench_size_sizes_a_fresh_copy_of_the_project(tmp_path):
    from conftest import copy_project

    root = copy_project(tmp_path)
    result = bench_size(root, "sky130")
    assert result.returncode == 0, result.stderr
    row = next(line for line in result.stdout.splitlines() if line.startswith("sky130 "))
    assert "stopped" not in row and re.search(r"meets all \d+ checks$", row)


def test_bench_size_fails_where_godwit_size_stops(tmp_path):
    from conftest import copy_project

    # only godwit size reads the hand sizing, so the timed sizings run and the command stops
    root = copy_project(tmp_path)
    (root / "design" / "sky130" / "first_sizing.toml").write_text("[ota\n")
    result = bench_size(root, "sky130")
    assert result.returncode == 2
    assert "godwit size stopped for sky130" in result.stderr
    row = next(line for line in result.stdout.splitlines() if line.startswith("sky130 "))
    assert "stopped" in row


# a run's figures against the netlist that it simulated

def signoff_run(folder, netlist_text):
    import hashlib
    import json

    (folder / "spec").mkdir(parents=True)
    rows = ["row,where,value,unit,netlist"]
    rows += [f"{row},tt iload=1m,1.5,x,layout" for row in ("phase_margin", "psrr", "noise", "quiescent")]
    rows += ["area,the cell,20000,um2,layout", "accuracy,tt iload=20m,-0.03,%,layout"]
    (folder / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    digest = hashlib.sha256(netlist_text.encode()).hexdigest()
    (folder / "report.json").write_text(json.dumps({"inputs": {"build/design/sky130/rfc_ldo.spice": digest}}))
    return folder


def test_measured_figures_are_copied_from_a_run_of_the_same_netlist(tmp_path):
    from godwit.measured import write_measured

    netlist = tmp_path / "design" / "sky130" / "rfc_ldo.spice"
    netlist.parent.mkdir(parents=True)
    netlist.write_text("* netlist\n")
    run = signoff_run(tmp_path / "run", "* netlist\n")
    assert write_measured(run, tmp_path / "measured.csv", "abc1234", "digest", netlist) == 6


def test_measured_figures_of_a_run_of_another_netlist_are_refused(tmp_path):
    from godwit.measured import write_measured

    netlist = tmp_path / "design" / "sky130" / "rfc_ldo.spice"
    netlist.parent.mkdir(parents=True)
    netlist.write_text("* netlist\n")
    run = signoff_run(tmp_path / "run", "* another netlist\n")
    with pytest.raises(GodwitError, match="another build/design/sky130/rfc_ldo.spice"):
        write_measured(run, tmp_path / "measured.csv", "abc1234", "digest", netlist)
    assert not (tmp_path / "measured.csv").exists()


def test_views_name_the_file_they_were_written_from(tmp_path):
    import json

    from godwit.kits import kit
    from godwit.netlist import write_views

    sizing = json.loads((ROOT / "design" / "sky130" / "sizing.json").read_text())
    write_views(sizing, kit("sky130"), tmp_path / "built")
    write_views(sizing, kit("sky130"), tmp_path / "first", "design/sky130/first_sizing.toml")
    for name in ("rfc_ldo.spice", "bench.inc"):
        assert (tmp_path / "built" / name).read_text() == (ROOT / "design" / "sky130" / name).read_text()
        first = (tmp_path / "first" / name).read_text().splitlines()[0]
        assert first == "* written by godwit netlist --kit sky130 from design/sky130/first_sizing.toml"


# the environment that make builds

def test_every_dependency_is_pinned_to_the_installed_version():
    from importlib.metadata import version
    import tomllib

    project = tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]
    pins = [*project["dependencies"], *project["optional-dependencies"]["test"]]
    assert {pin.split("==")[0] for pin in pins} == {"numpy", "scipy", "spicelib", "klayout", "pytest"}
    for pin in pins:
        name, _, pinned = pin.partition("==")
        assert pinned, f"pyproject.toml: {name} is not pinned"
        assert version(name) == pinned, name
