import json
import math
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from godwit.corners import Corner
from godwit.devices import GmId, SquareLaw
from godwit.engine.analysis import analyse
from godwit.engine.checks import failures, require
from godwit.engine.circuit import Circuit
from godwit.engine.parts import common_window, damping_bounds, worst_pass_width
from godwit.engine.sizes import as_sizing
from godwit.errors import GodwitError
from godwit.passives import load_passives
from godwit.spec import read_spec
from godwit.tables import Point

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "sky130"
OUTPUTS = ("sizing.json", "sizing_square.json", "sizing_report.md")
SIZE = ("size", "--kit", "sky130")


def godwit(root, *args):
    return subprocess.run([sys.executable, "-m", "godwit", "--root", str(root), *args],
                          cwd=ROOT, capture_output=True, text=True)


def edit(path, old, new):
    """Replace old by new once; old ending in * stands for the whole line that starts with the rest."""
    text = path.read_text()
    if old.endswith("*"):
        lines = text.splitlines(keepends=True)
        found = [n for n, line in enumerate(lines) if line.startswith(old[:-1])]
        assert found, old
        lines[found[0]] = new + "\n"
        path.write_text("".join(lines))
        return
    assert old in text, old
    path.write_text(text.replace(old, new, 1))


def nothing_written(root):
    return not any((root / "design" / "sky130" / name).exists() for name in OUTPUTS)


# the committed sizings; the checks' mechanics are tested on the square-law path, which is quicker

def committed(model, name):
    spec = read_spec(ROOT, "sky130")
    passives = load_passives(ROOT, "sky130")
    data = json.loads((DESIGN / name).read_text())
    sizing = as_sizing(data, DESIGN / name)
    return spec, model, passives, sizing, analyse(spec, Circuit(spec, model, passives, sizing))


@pytest.fixture(scope="module")
def engine():
    # the square-law path finds no sizing of the present choices (sizing_square.json says why), so
    # its model is held on the gm/ID path's sizing
    return committed(SquareLaw(ROOT, "sky130"), "sizing.json")


@pytest.fixture(scope="module")
def gmid():
    return committed(GmId(ROOT, "sky130"), "sizing.json")


def test_committed_sizing_and_report_are_those_of_a_fresh_run(sizing_project):
    root = sizing_project
    result = godwit(root, *SIZE)
    assert result.returncode == 0, result.stderr
    for name in OUTPUTS:
        assert (root / "design" / "sky130" / name).read_text() == (DESIGN / name).read_text(), name


def test_every_check_of_the_committed_sizing_is_met(gmid):
    *_, result = gmid
    assert result["checks"] and not failures(result)
    names = {check.name for check in result["checks"]}
    for name in ("phase margin", "PSRR at 10 kHz", "output noise", "quiescent current", "area",
                 "common mode, lower edge", "common mode, upper edge", "OTA output, gate reserve",
                 "vbn1 window, lower edge", "vbp2 window, upper edge", "saturation MP", "damping pole",
                 "divider current", "divider resistance"):
        assert name in names, name
    spec, *_ = gmid
    assert {check.corner for check in result["checks"]} == {"tt", "slow_hot", "fast_cold", "all",
                                                            *(corner.name for corner in spec.crossings)}


# a check and its margin

@pytest.mark.parametrize("sense, value, met", [
    ("min", 0.0501, True), ("min", 0.0499, False), ("max", 0.0499, True), ("max", 0.0501, False),
])
def test_check_just_past_its_limit_on_each_side(sense, value, met):
    checks = []
    check = require(checks, "saturation M5", "VDS - VDSsat >= margin", "tt", 0.001, value, 0.05, sense, "V")
    assert check.met is met and checks == [check]
    assert math.copysign(1, check.margin) == (1 if met else -1)
    assert "at tt, 1 mA" in check.text()


def test_a_check_that_cannot_be_evaluated_fails():
    checks = []
    assert not require(checks, "phase margin", "PM", "tt", None, math.nan, 50, "min", "deg").met
    assert not require(checks, "output noise", "noise", "tt", None, math.nan, 72, "max", "uV").met
    with pytest.raises(GodwitError):
        require(checks, "area", "area", "all", None, 1.0, math.nan, "max", "um2")


# each constraint of the specification, just inside and just outside its limit

def limited(engine, row, limit):
    spec, model, passives, sizing, _ = engine
    rows = dict(spec.rows)
    rows[row] = replace(rows[row], limit=limit)
    edited = replace(spec, rows=rows)
    return analyse(edited, Circuit(edited, model, passives, sizing))


@pytest.mark.parametrize("row, name, key", [
    ("phase_margin", "phase margin", "phase"),
    ("psrr", "PSRR at 10 kHz", "psrr"),
    ("noise", "output noise", "noise"),
    ("quiescent", "quiescent current", None),
    ("area", "area", "area"),
])
def test_each_row_is_held_just_inside_and_just_outside(engine, row, name, key):
    spec, *_, result = engine
    worst = min((check for check in result["checks"] if check.name == name), key=lambda check: check.margin)
    margins = spec.design["margins"]
    limit = spec.rows[row].limit
    step = 1e-3 * abs(limit)
    if row in ("phase_margin", "psrr"):
        inside, outside = worst.value - margins[key] - step, worst.value - margins[key] + step
    elif row in ("noise", "area"):
        inside, outside = worst.value / (1 - margins[key]) + step, worst.value / (1 - margins[key]) - step
    else:
        inside, outside = worst.value + step, worst.value - step
    assert not [check for check in failures(limited(engine, row, inside)) if check.name == name]
    failed = [check for check in failures(limited(engine, row, outside)) if check.name == name]
    assert failed and failed[0].corner == worst.corner and failed[0].load == worst.load


@pytest.mark.parametrize("name", [
    "saturation MP", "common mode, upper edge", "OTA output, headroom", "vbn2 window, lower edge",
    "vbp1 window, lower edge",
])
def test_each_saturation_edge_is_held_just_inside_and_just_outside(engine, name):
    spec, model, passives, sizing, result = engine
    worst = min((check for check in result["checks"] if check.name == name), key=lambda check: check.margin)
    for margin, met in ((worst.value - 1e-4, True), (worst.value + 1e-4, False)):
        design = dict(spec.design)
        steering = {corner: margin for corner in design["margins"]["saturation"]}
        design["margins"] = dict(design["margins"], saturation=steering)
        edited = replace(spec, design=design)
        found = analyse(edited, Circuit(edited, model, passives, sizing))
        check = next(check for check in found["checks"] if check.name == name and check.corner == worst.corner
                     and check.load == worst.load)
        assert check.met is met


# picks of a worst corner, a tightest window and a bound

@pytest.mark.parametrize("order", [1, -1])
def test_tightest_common_mode_window_in_either_order(order):
    windows = {"tt": (0.10, 0.60), "slow_hot": (0.05, 0.55), "fast_cold": (0.20, 0.70)}
    windows = dict(list(windows.items())[::order])
    spec = read_spec(ROOT, "sky130")
    assert common_window(spec, windows) == pytest.approx((0.25, 0.50))
    # each edge less its own corner's margin: 50 mV at tt, 20 mV at the extremes
    spec = read_spec(ROOT, "sg13g2")
    assert common_window(spec, windows) == pytest.approx((0.22, 0.53))
    # a closed window comes back with its edges crossed, for the common-mode checks to fail
    low, high = common_window(spec, {"tt": (0.4, 0.42), "slow_hot": (0.3, 0.5)})
    assert low > high


@pytest.mark.parametrize("order", [1, -1])
def test_damping_bounds_in_either_order(order):
    limits = dict(list({"tt": (1e3, 4e3), "slow_hot": (2e3, 3e3), "fast_cold": (0.0, 5e3)}.items())[::order])
    low, high, value = damping_bounds(limits)
    assert (low, high) == (2e3, 3e3) and value == pytest.approx(math.sqrt(6e6))
    low, high, value = damping_bounds({"tt": (0.0, 3e3)})
    assert value == 3e3
    low, high, value = damping_bounds({"tt": (5e3, 3e3)})
    assert value == 3e3


@pytest.mark.parametrize("order", [1, -1])
def test_pass_device_is_sized_at_the_corner_with_least_headroom_in_either_order(engine, order):
    spec, model, *_ = engine
    corners = list(spec.corners)[::order]
    worst, width, widths = worst_pass_width(spec, model, corners, 0.02, 0.15, 1.4)
    assert worst == "slow_hot" and width == max(widths.values()) and len(set(widths.values())) == 3
    squeezed = [replace(corner, vdd=1.48) if corner.name == "fast_cold" else corner for corner in corners]
    worst, width, widths = worst_pass_width(spec, model, squeezed, 0.02, 0.15, 1.4)
    assert worst == "fast_cold"


# windows and edges against a hand calculation

class Ideal:
    """Square-law devices with fixed thresholds, no body effect and no effect of a finger's width, for hand
    calculation."""

    name = "ideal"
    beta = {"nfet": 200e-6, "pfet": 50e-6}
    threshold = {"nfet": 0.5, "pfet": 0.8}

    def vth(self, role, corner, l, vds, vsb, finger=None):
        return self.threshold[role]

    def bias(self, role, corner, w, l, current, vds, vsb, fingers=1):
        overdrive = math.sqrt(2 * current * l / (self.beta[role] * w))
        vth = self.threshold[role]
        return Point(w=w, l=l, id=current, vgs=vth + overdrive, vds=vds, vsb=vsb, gm=2 * current / overdrive,
                     gds=0.01 * current, gm_id=2 / overdrive, vth=vth, vdsat=overdrive)

    def current(self, role, corner, w, l, vgs, vds, vsb, fingers=1):
        return self.beta[role] / 2 * w / l * max(vgs - self.threshold[role], 0) ** 2

    def flicker(self, role, corner, l):
        return 1e-10, 1.0

    def alias(self, tables):
        # one set of thresholds serves every corner and crossing
        pass

    def vds_floor(self, role, corner):
        return -math.inf


def device(w, l):
    return {"w": w, "l": l, "nf": 1}


HAND = {
    # unit 2 uA, tail 24 uA, Ib 12 uA, Ib/2 6 uA, branch (K - 1) Ib / 2 = 12 uA
    "M0": device(24, 1), "MB4": device(2, 1), "MB3": device(2, 1), "MB5": device(2, 1), "MB7": device(2, 1),
    "M1a": device(24, 1), "M1b": device(24, 1), "M2a": device(24, 1), "M2b": device(24, 1),
    "M3b": device(1.5, 1), "M4b": device(1.5, 1), "M3a": device(4.5, 1), "M4a": device(4.5, 1),
    "M11": device(6, 1), "M12": device(6, 1), "M5": device(3, 1), "M6": device(3, 1),
    "M7": device(48, 1), "M8": device(48, 1), "M9": device(12, 1), "M10": device(12, 1),
    "MB1": device(1, 1), "MB2": device(4, 1), "MB9": device(1, 1),
    "MB8": device(0.8, 10), "MB6": device(1, 18), "MB10": device(1, 2),
    "MS1": device(0.42, 8), "MS2": device(10, 0.5), "MS3": device(1, 1),
}


@pytest.fixture
def hand(engine):
    spec, _, passives, sizing, _ = engine
    hand_sizing = replace(sizing, devices=HAND, vref=0.4, passes={"instances": 5, "w": 500.0, "l": 0.15, "nf": 50})
    circuit = Circuit(spec, Ideal(), passives, hand_sizing)
    circuit.unit_current = lambda corner: 2e-6
    state = circuit.operate("tt", 0.4, 0.001)
    return circuit, state, circuit.windows("tt", state)


def test_node_voltages_by_hand(hand):
    _, state, _ = hand
    n = state["nodes"]
    # VOV: M3b 0.2, M11 0.1, M5 0.2, M9 0.2, M7 0.1, M1a 0.1, M0 0.2, MB8 0.5, MB6 0.6, MB10 0.4
    assert state["half"] == pytest.approx(6e-6) and state["branch"] == pytest.approx(12e-6)
    assert n["vbn1"] == pytest.approx(1.0) and n["vbn2"] == pytest.approx(1.1) and n["vbp2"] == pytest.approx(0.6)
    assert n["ga"] == pytest.approx(0.7) and n["sa"] == pytest.approx(0.4) and n["na"] == pytest.approx(0.4)
    assert n["d7"] == pytest.approx(0.8) and n["s9"] == pytest.approx(1.5) and n["tail"] == pytest.approx(1.3)


def test_common_mode_edges_by_hand(hand):
    _, _, w = hand
    # a half: na - |VTHP| = 0.4 - 0.8; b half: VGS(M3b) - |VTHP| = 0.7 - 0.8; upper: VDD - VOV0 - VSG1 = 1.8 - 0.2 - 0.9
    assert w["cm_a"] == pytest.approx((-0.4, 0.7))
    assert w["cm_b"] == pytest.approx((-0.1, 0.7))
    assert w["cm"] == pytest.approx((-0.1, 0.7))


def test_output_range_by_hand(hand):
    _, _, w = hand
    # floor nb + VOV6 = 0.4 + 0.2; ceiling s10 - VOV8 = 1.5 - 0.1; equation 3.4: VOV4a + VOV6, VDD - VOV10 - VOV8
    assert w["out"] == pytest.approx((0.6, 1.4))
    assert w["out_thesis"] == pytest.approx((0.4, 1.5))


def test_bias_windows_by_hand(hand):
    _, _, w = hand
    # Vbn1: VOV3b + VGS11 = 0.2 + 0.6, VGS3b + VTHN = 0.7 + 0.5
    assert w["vbn1"] == pytest.approx((0.8, 1.2))
    # Vbn2: VOV3a + VGS5 = 0.2 + 0.7, VDD - VSG9 + VTHN = 0.8 + 0.5
    assert w["vbn2"] == pytest.approx((0.9, 1.3))
    # Vbp2: M7's edge VDD - VSG9 - |VTHP| = 0.0 lies below M8's, ng - |VTHP| with ng = VDD - VSG(MP) at 1 mA,
    # MP 2500 um by 0.15 um: VOV sqrt(2 1 mA 0.15 / (50 uA/V^2 2500)) = 0.04899; upper VDD - VOV9 - VSG7 = 0.7
    assert w["vbp2"] == pytest.approx((1.8 - 0.8 - 0.04899 - 0.8, 0.7), abs=1e-5)
    # Vbp1: tail - |VTHP| = 1.3 - 0.8, VDD - |VTHP| = 1.0
    assert w["vbp1"] == pytest.approx((0.5, 1.0))


# bad input stops the command and writes nothing

def test_unknown_kit_is_refused(sizing_project):
    root = sizing_project
    result = godwit(root, "size", "--kit", "nokit")
    assert result.returncode == 2 and "unknown kit 'nokit'" in result.stderr
    assert nothing_written(root)


def test_missing_table_stops_the_gm_id_path(sizing_project):
    root = sizing_project
    folder = root / "char" / "sky130" / "tt"
    folder.unlink()
    folder.mkdir()
    shutil.copy(ROOT / "char" / "sky130" / "tt" / "pfet_01v8.csv", folder)
    result = godwit(root, *SIZE)
    assert result.returncode == 2 and "tt/nfet_01v8.csv: no such file" in result.stderr, result.stderr
    assert nothing_written(root)


# The bias generator's current steps past lookups outside the tables, and these crossings' tables are
# first read while it steps, so a cut file must stop the sizing with its own fault.
@pytest.mark.parametrize("condition, device, cut, words", [
    ("sf_hot", "pfet_01v8.csv", "half_lines", "rows do not fill the grid"),
    ("ss_cold", "nfet_01v8.csv", "mid_line", "fields, not 9"),
])
def test_cut_table_read_inside_a_search_step_is_named(sizing_project, condition, device, cut, words):
    root = sizing_project
    folder = root / "char" / "sky130" / condition
    folder.unlink()
    shutil.copytree(ROOT / "char" / "sky130" / condition, folder)
    path = folder / device
    text = path.read_text()
    if cut == "half_lines":
        lines = text.splitlines(keepends=True)
        text = "".join(lines[:len(lines) // 2])
    else:
        text = text[:len(text) // 2]
        text = text[:text.rindex(",") + 1]
    path.write_text(text)
    result = godwit(root, *SIZE)
    assert result.returncode == 2, result.stdout
    assert f"{condition}/{device}: " in result.stderr and words in result.stderr, result.stderr
    assert "bias generator" not in result.stderr
    assert nothing_written(root)


def test_cut_table_stops_a_search_point_and_a_study_alternative(sizing_project):
    from godwit.devices import GmId
    from godwit.errors import TableError
    from godwit.passives import load_passives
    from godwit.search import encode, decode, evaluate
    from godwit.spec import read_spec
    from godwit.study import outcome

    root = sizing_project
    folder = root / "char" / "sky130" / "sf_hot"
    folder.unlink()
    shutil.copytree(ROOT / "char" / "sky130" / "sf_hot", folder)
    lines = (folder / "pfet_01v8.csv").read_text().splitlines(keepends=True)
    (folder / "pfet_01v8.csv").write_text("".join(lines[:len(lines) // 2]))
    spec = read_spec(root, "sky130")
    passives = load_passives(root, "sky130")
    with pytest.raises(TableError, match="sf_hot/pfet_01v8.csv: .*rows do not fill the grid"):
        outcome(spec, GmId(root, "sky130"), passives)
    chosen = decode(spec.search, encode(spec.search, spec.design))
    with pytest.raises(TableError, match="sf_hot/pfet_01v8.csv: .*rows do not fill the grid"):
        evaluate(spec, GmId(root, "sky130"), passives, chosen)


@pytest.mark.parametrize("query, words", [
    (dict(l=0.149), "l 0.149 is outside the table's range 0.15 to 8"),
    (dict(l=8.01), "l 8.01 is outside the table's range 0.15 to 8"),
    (dict(vds=0.049), "vds 0.049 is outside the table's range 0.05 to 1.9"),
    (dict(vsb=0.601), "vsb 0.601 is outside the table's range 0 to 0.6"),
    (dict(l=0.1), "l 0.1 is outside the table's range 0.15 to 8"),
])
def test_gm_id_path_refuses_a_lookup_just_outside_a_table(gmid, query, words):
    _, model, *_ = gmid
    point = dict(l=1.0, vds=0.5, vsb=0.0, **{})
    point.update(query)
    with pytest.raises(GodwitError, match=words):
        model.size("nfet", "tt", 10e-6, point["l"], point["vds"], point["vsb"], gm_id=12.0)
    with pytest.raises(GodwitError, match=words):
        model.bias("nfet", "tt", 10.0, point["l"], 10e-6, point["vds"], point["vsb"])


@pytest.mark.parametrize("length, refused", [(0.99, True), (1.0, False), (1.01, False)])
def test_a_resistor_just_under_1_um_is_refused_with_its_reason(length, refused):
    from types import SimpleNamespace

    from godwit.engine.parts import resistor_length

    circuit = SimpleNamespace(passives=load_passives(ROOT, "sky130"))
    end = circuit.passives.value("tt", "res_xhigh_po_1p41", "ohm_end")
    per_um = circuit.passives.value("tt", "res_xhigh_po_1p41", "ohm_per_um")
    resistance = end + per_um * length
    if refused:
        with pytest.raises(GodwitError, match="^ib is too large$"):
            resistor_length(circuit, "tt", "res_xhigh_po_1p41", resistance, "Rs", too_short="ib is too large")
        with pytest.raises(GodwitError, match="^Rs: .* ohm needs a res_xhigh_po_1p41 of 0.99 um, shorter than 1 um"):
            resistor_length(circuit, "tt", "res_xhigh_po_1p41", resistance, "Rs")
    else:
        assert resistor_length(circuit, "tt", "res_xhigh_po_1p41", resistance, "Rs", too_short="ib is too large") == length


ACCURACY = 'name = "accuracy"\nfigure = "load.vout_dev_pct"\nmin = -2\nmax = 2'

SPEC_EDITS = [
    ("design/sky130/choices.toml", "crossover = ", "crossover_hz = ", "missing key crossover"),
    ("specs/sky130.toml", "[margins]", "[margins", "not valid TOML"),
    ("design/sky130/choices.toml", "k = 2\n", "k = 5\n", "k must lie from 2 to 4"),
    ("design/sky130/choices.toml", "ib = ", "ib = -", "ib must be a positive number"),
    ("design/sky130/choices.toml", "ib = *", "ib = 1.0",
     "choices.toml: ib = 1 A is too large for the bias resistor. Its unit current of 0.167 A needs Rs = 0.3742 ohm"),
    ("specs/sky130.toml", "[area]", "[area]\nspare = 1", "unknown key area.spare"),
    ("specs/sky130.toml", "vdd = 1.8\n", "vdd = 1.7\n", "corner tt of"),
    ("specs/sky130.toml", "load = [0.001, 0.020]", "load = [0.001, 0.010]", "outside the load range"),
    ("design/sky130/choices.toml", 'input = { l = 0.35, ', 'input = { ', "missing key ota.input.l"),
    ("design/sky130/choices.toml", "input = *", "input = { l = 0.35 }",
     "ota.input must give its l and exactly one of overdrive and gm_id"),
    ("signoff/ldo_sky130.limits.toml", 'name = "tt"', 'name = "typical"', "missing key corner tt"),
    ("signoff/ldo_sky130.limits.toml", 'name = "fast_cold"', 'name = "cold"', "missing key corner fast_cold"),
    ("signoff/ldo_sky130.limits.toml", 'at = {iload = ["1m", "5m", "20m"]}\n', "",
     "missing key spec.phase_margin.at.iload"),
    ("design/sky130/choices.toml", "input = *", "input = { l = 0.35, overdrive = 0.1, gm_id = 15.0 }",
     "ota.input must give its l and exactly one of overdrive and gm_id"),
    ("signoff/ldo_sky130.limits.toml", 'name = "phase_margin"', 'name = "pm"', "missing key spec.phase_margin"),
    ("signoff/ldo_sky130.limits.toml", 'at = {iload = ["1m", "5m", "20m"]}', 'at = {iload = ["1m", "x"]}',
     "spec.phase_margin.at.iload[1] is not a current"),
    ("signoff/ldo_sky130.limits.toml", ACCURACY, ACCURACY.replace("min = -2\nmax = 2", "min = 2\nmax = -2"),
     "spec.accuracy: min (2) must lie below max (-2)"),
    ("signoff/ldo_sky130.limits.toml", ACCURACY, ACCURACY.replace("max = 2", 'max = "2"'),
     "spec.accuracy.max must be a number"),
    ("signoff/ldo_sky130.limits.toml", 'figure = "psrr.psrr_db"\nmin = 40',
     'figure = "psrr.psrr_db"\nmin = 40\nmax = 30', "spec.psrr: min (40) must lie below max (30)"),
    ("signoff/ldo_sky130.limits.toml", ACCURACY, ACCURACY + '\n\n[[spec]]\n' + ACCURACY,
     "spec.accuracy is given twice"),
    ("signoff/ldo_sky130.limits.toml", 'figure = "iq.iq_ua"\nmax = 300',
     'figure = "iq.iq_ua"\nmin = 300\nmax = 300', "spec.quiescent: min (300) must lie below max (300)"),
    ("design/sky130/choices.toml", "input = { l = 0.35, ", "input = { l = 0.33, ",
     "ota.input.l: 0.33 um is not one of the tabled lengths, 0.15, 0.18, 0.22, 0.27, 0.35, 0.5,"),
    ("char/sky130/summary.csv", ",beta_prime,", ",beta,", "summary.csv: the header"),
    ("char/sky130/passives.csv", "tt,cap_mim_m3_1,f_per_um2", "tt,cap_mim_m3_1,f_per_um3", "corner tt, cap_mim_m3_1 f_per_um2"),
]


@pytest.mark.parametrize("name, old, new, words", SPEC_EDITS)
def test_bad_input_names_the_file_and_key(sizing_project, name, old, new, words):
    root = sizing_project
    edit(root / name, old, new)
    result = godwit(root, *SIZE)
    assert result.returncode == 2, result.stdout
    assert Path(name).name in result.stderr and words in result.stderr, result.stderr
    assert nothing_written(root)


@pytest.mark.parametrize("name", ["specs/sky130.toml", "design/sky130/choices.toml", "char/sky130/summary.csv",
                                  "char/sky130/passives.csv",
                                  "design/sky130/first_cut_operating.csv", "design/sky130/first_cut_measured.csv"])
def test_missing_input_is_named(sizing_project, name):
    root = sizing_project
    (root / name).unlink()
    result = godwit(root, *SIZE)
    assert result.returncode == 2 and f"{Path(name).name}: no such file" in result.stderr, result.stderr
    assert nothing_written(root)


@pytest.mark.parametrize("name, row", [("measured.csv", "noise,tt,0.02,"), ("first_cut_measured.csv", "quiescent,tt,0.001,"),
                                       ("measured.csv", "area,all,,")])
@pytest.mark.parametrize("value", ["0", "-1"])
def test_a_measured_figure_that_a_comparison_divides_by_must_be_positive(sizing_project, name, row, value):
    root = sizing_project
    path = root / "design" / "sky130" / name
    lines = path.read_text().splitlines(keepends=True)
    found = [n for n, line in enumerate(lines) if line.startswith(row)]
    assert found, row
    fields = lines[found[0]].split(",")
    fields[3] = value
    lines[found[0]] = ",".join(fields)
    path.write_text("".join(lines))
    result = godwit(root, *SIZE)
    assert result.returncode == 2, result.stderr
    assert f"{name}: {row.split(',')[0]} at {row.split(',')[1]}: the figure {value} is not positive" in result.stderr
    assert nothing_written(root)


def test_missing_corner_in_the_tables_is_named(sizing_project):
    root = sizing_project
    path = root / "char" / "sky130" / "summary.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True) if ",slow_hot," not in line))
    result = godwit(root, *SIZE)
    assert result.returncode == 2 and "at corner slow_hot" in result.stderr, result.stderr
    assert nothing_written(root)


@pytest.mark.parametrize("old, new, words", [
    ('name = "noise"\nfigure = "noise.vn_uvrms"\nmax = 80', 'name = "noise"\nfigure = "noise.vn_uvrms"\nmax = 40',
     "output noise: noise <= 40 uV less 15 %"),
    ('figure = "stb.pm_deg"\nmin = 45', 'figure = "stb.pm_deg"\nmin = 85', "phase margin: PM >= 85 + "),
    ('figure = "iq.iq_ua"\nmax = 300', 'figure = "iq.iq_ua"\nmax = 60', "quiescent current: Iq <= 60 uA"),
])
def test_infeasible_specification_names_the_inequality_and_the_corner(sizing_project, old, new, words):
    root = sizing_project
    edit(root / "signoff" / "ldo_sky130.limits.toml", old, new)
    result = godwit(root, *SIZE)
    # a design that misses a check, as against a refused input
    assert result.returncode == 1 and words in result.stderr, result.stderr
    assert " at tt" in result.stderr or " at slow_hot" in result.stderr or " at fast_cold" in result.stderr
    assert nothing_written(root)


def test_corner_of_another_process_in_the_tables_is_refused(engine):
    from godwit.devices import check_corners

    spec, *_ = engine
    corners = [replace(corner, temp=100.0) if corner.name == "slow_hot" else corner for corner in spec.corners]
    with pytest.raises(GodwitError, match="corner slow_hot is ss, 125 C, 1.71 V, not as slow_hot in"):
        check_corners(ROOT, "sky130", corners, "limits")
    assert isinstance(corners[0], Corner)


# the square-law predictions for the first cut against its measured figures, one point per kind

@pytest.fixture(scope="module")
def first_cut(engine):
    from godwit.engine.sizes import read_first_cut
    from godwit.measured import read_measured
    from godwit.operating import load_operating
    from godwit.sizer import operating_map

    spec, model, passives, *_ = engine
    sizing = read_first_cut(DESIGN / "first_sizing.toml")
    result = analyse(spec, Circuit(spec, model, passives, sizing))
    gmid_result = analyse(spec, Circuit(spec, GmId(ROOT, "sky130"), passives, sizing))
    measured, _ = read_measured(DESIGN / "first_cut_measured.csv")
    operating = operating_map(load_operating(ROOT, "sky130", first_cut=True), ["tt"], [0.001])
    return result, measured, operating, gmid_result


SQUARE = {name: pytest.mark.xfail(strict=True, reason=f"listed as godwit:miss:square_{name} in signoff/pending")
          for name in ("gm", "psrr", "quiescent")}


def test_predicted_output_noise_of_the_first_cut_is_within_thirty_percent(first_cut):
    result, measured, *_ = first_cut
    predicted = result["corners"]["tt"]["noise"][0.02]["total"] * 1e6
    assert predicted == pytest.approx(measured[("noise", "tt", 0.02)], rel=0.30)


@SQUARE["gm"]
@pytest.mark.parametrize("device", ["M1a", "MP"])
def test_predicted_gm_of_the_first_cut_is_within_the_proof_bound(first_cut, device):
    result, _, operating, _ = first_cut
    predicted = result["corners"]["tt"]["states"][0.001]["devices"][device].gm
    assert predicted == pytest.approx(operating[("tt", 0.001, device)]["gm"], rel=0.25)


def test_predicted_phase_margin_of_the_first_cut_is_within_ten_degrees(first_cut):
    result, measured, *_ = first_cut
    predicted = result["corners"]["tt"]["loops"][0.001]["phase_margin"]
    assert predicted == pytest.approx(measured[("phase_margin", "tt", 0.001)], abs=10)


@SQUARE["psrr"]
def test_predicted_psrr_of_the_first_cut_is_within_three_decibels(first_cut):
    result, measured, *_ = first_cut
    predicted = result["corners"]["tt"]["loops"][0.001]["psrr_10k_db"]
    assert predicted == pytest.approx(measured[("psrr", "tt", 0.001)], abs=3)


@SQUARE["quiescent"]
def test_predicted_quiescent_current_of_the_first_cut_is_within_a_quarter(first_cut):
    result, measured, *_ = first_cut
    predicted = sum(result["corners"]["tt"]["quiescent"].values()) * 1e6
    assert predicted == pytest.approx(measured[("quiescent", "tt", 0.001)], rel=0.25)


def test_gm_id_choice_sizes_like_the_overdrive_it_stands_for(engine):
    from godwit.engine.parts import first_sizes

    spec, model, *_ = engine
    design = dict(spec.design)
    chosen = spec.design["ota"]["input"]
    design["ota"] = dict(design["ota"], input={"l": chosen["l"], "overdrive": 2 / chosen["gm_id"]})
    devices, _ = first_sizes(replace(spec, design=design), model)
    reference, _ = first_sizes(spec, model)
    assert devices["M1a"] == reference["M1a"]


def test_corner_order_does_not_change_the_sizing(gmid):
    from godwit.engine.size import size

    spec, model, passives, sizing, _ = gmid
    reversed_spec = replace(spec, corners=tuple(reversed(spec.corners)), crossings=tuple(reversed(spec.crossings)))
    assert size(reversed_spec, model, passives, say=lambda text: None).as_json() == sizing.as_json()


# weaknesses found by the design review, kept as failing cases

REVIEW = {name: pytest.mark.xfail(strict=True, reason=f"listed as godwit:miss:{name} in signoff/pending")
          for name in ("rdamp_rf_bound",)}


@pytest.mark.parametrize("old, new, words", [
    ('res = "high"', 'res = "low"', "corner slow_hot was measured at res 1, not the -1"),
    ('cap = "low"', 'cap = "typical"', "corner fast_cold was measured at cap -1, not the 0"),
    ("temp = 125", "temp = 100", "corner slow_hot was measured at temp 125, not the 100"),
])
def test_passives_measured_at_another_corner_are_refused(sizing_project, old, new, words):
    root = sizing_project
    edit(root / "signoff" / "ldo_sky130.limits.toml", old, new)
    result = godwit(root, *SIZE)
    assert result.returncode == 2 and "passives.csv" in result.stderr and words in result.stderr, result.stderr
    assert nothing_written(root)


@REVIEW["rdamp_rf_bound"]
def test_rdamp_exceeds_its_rf_bound(engine):
    *_, sizing, _ = engine
    from godwit.engine.size import size

    spec, model, passives, *_ = engine
    notes = size(spec, model, passives, say=lambda text: None).notes["rdamp"]
    assert notes["value"] >= notes["low"]


@pytest.mark.parametrize("device", ["M1a", "MP"])
def test_gm_id_path_predicts_gm_of_the_first_cut_within_five_percent(first_cut, device):
    _, _, operating, result = first_cut
    predicted = result["corners"]["tt"]["states"][0.001]["devices"][device].gm
    assert predicted == pytest.approx(operating[("tt", 0.001, device)]["gm"], rel=0.05)


def test_gm_id_path_predicts_the_first_cut_at_tt_within_the_benches_bounds(first_cut):
    _, measured, _, result = first_cut
    for load in (0.001, 0.02):
        loop = result["corners"]["tt"]["loops"][load]
        assert loop["phase_margin"] == pytest.approx(measured[("phase_margin", "tt", load)], abs=10)
        assert loop["psrr_10k_db"] == pytest.approx(measured[("psrr", "tt", load)], abs=3)
    predicted = result["corners"]["tt"]["noise"][0.02]["total"] * 1e6
    assert predicted == pytest.approx(measured[("noise", "tt", 0.02)], rel=0.30)


@pytest.mark.xfail(strict=True, reason="listed as godwit:miss:gmid_phase_margin_fast_cold in signoff/pending")
def test_gm_id_path_predicts_the_first_cut_phase_margin_at_fast_cold_within_ten_degrees(first_cut):
    _, measured, _, result = first_cut
    for load in (0.001, 0.005, 0.02):
        loop = result["corners"]["fast_cold"]["loops"][load]
        assert loop["phase_margin"] == pytest.approx(measured[("phase_margin", "fast_cold", load)], abs=10)


# the gm/ID path's predictions for its own sizing against the signoff run of that sizing

@pytest.fixture(scope="module")
def scored(gmid):
    from godwit.measured import read_measured

    spec, model, passives, sizing, result = gmid
    measured, line = read_measured(DESIGN / "measured.csv")
    return result, measured, line


def test_measured_figures_are_those_of_the_committed_sizing(scored):
    import hashlib

    _, _, line = scored
    assert f"sizing {hashlib.sha256((DESIGN / 'sizing.json').read_bytes()).hexdigest()[:12]}" in line


def test_gm_id_path_predicts_its_own_sizing_at_tt_within_the_benches_bounds(scored):
    result, measured, _ = scored
    loop = result["corners"]["tt"]["loops"][0.001]
    assert loop["phase_margin"] == pytest.approx(measured[("phase_margin", "tt", 0.001)], abs=10)
    for load in (0.001, 0.02):
        loop = result["corners"]["tt"]["loops"][load]
        assert loop["psrr_10k_db"] == pytest.approx(measured[("psrr", "tt", load)], abs=3)
    noise = result["corners"]["tt"]["noise"][0.02]["total"] * 1e6
    assert noise == pytest.approx(measured[("noise", "tt", 0.02)], rel=0.30)
    quiescent = sum(result["corners"]["tt"]["quiescent"].values()) * 1e6
    assert quiescent == pytest.approx(measured[("quiescent", "tt", 0.001)], rel=0.25)


@pytest.mark.xfail(strict=True, reason="listed as godwit:miss:deviation_prediction in signoff/pending")
def test_gm_id_path_predicts_the_output_deviation_within_a_factor_of_two(scored):
    from godwit.engine.analysis import predicted_deviation

    result, measured, _ = scored
    predicted, actual = predicted_deviation(result, "tt"), measured[("accuracy", "tt", None)]
    assert 0.5 <= predicted / actual <= 2


@pytest.mark.xfail(strict=True, reason="listed as godwit:miss:gmid_phase_margin_fast_cold in signoff/pending")
def test_gm_id_path_predicts_its_own_phase_margin_at_tt_and_20_ma_within_ten_degrees(scored):
    result, measured, _ = scored
    loop = result["corners"]["tt"]["loops"][0.02]
    assert loop["phase_margin"] == pytest.approx(measured[("phase_margin", "tt", 0.02)], abs=10)


@pytest.mark.xfail(strict=True, reason="listed as godwit:miss:gmid_phase_margin_fast_cold in signoff/pending")
def test_gm_id_path_predicts_its_own_phase_margin_at_fast_cold_within_ten_degrees(scored):
    result, measured, _ = scored
    for load in (0.001, 0.005, 0.02):
        loop = result["corners"]["fast_cold"]["loops"][load]
        assert loop["phase_margin"] == pytest.approx(measured[("phase_margin", "fast_cold", load)], abs=10)


def largest_loop_error(result, measured, quantity):
    """The largest error of the prediction against the signoff run at the locked corners, in deg, dB
    or as a fraction of the measured noise, whichever its sign."""
    errors = []
    for corner, state in result["corners"].items():
        for load in (0.001, 0.005, 0.02):
            if quantity == "noise" and ("noise", corner, load) in measured:
                errors.append(abs(state["noise"][load]["total"] * 1e6 / measured[("noise", corner, load)] - 1))
            key = {"phase": "phase_margin", "psrr": "psrr"}.get(quantity)
            if key and (key, corner, load) in measured:
                field = {"phase": "phase_margin", "psrr": "psrr_10k_db"}[quantity]
                errors.append(abs(state["loops"][load][field] - measured[(key, corner, load)]))
    assert errors, f"no measured {quantity} in design/sky130/measured.csv"
    return max(errors)


@pytest.mark.parametrize("quantity", [
    pytest.param("phase", marks=pytest.mark.xfail(
        strict=True, reason="listed as godwit:miss:phase_margin_margin_sky130 in signoff/pending")),
    "psrr", "noise"])
def test_each_loop_margin_covers_the_largest_error_measured_at_the_locked_corners(gmid, scored, quantity):
    spec = gmid[0]
    result, measured, _ = scored
    assert largest_loop_error(result, measured, quantity) <= spec.design["margins"][quantity]


@pytest.mark.parametrize("order", [1, -1])
def test_the_largest_error_is_picked_whichever_its_sign_and_order(order):
    from godwit.measured import largest_errors

    rows = [["tt", "1", "phase_margin", "70.0", "65.0", ""], ["fast_cold", "20", "phase_margin", "80.0", "86.5", ""],
            ["tt", "20", "noise", "50.0", "40.0", ""], ["slow_hot", "20", "noise", "60.0", "62.0", ""],
            ["tt", "1", "quiescent", "300.0", "100.0", ""]][::order]
    largest = largest_errors(rows)
    assert largest["phase_margin"] == (pytest.approx(6.5), "fast_cold", "20")
    assert largest["noise"] == (pytest.approx(0.25), "tt", "20")
    assert set(largest) == {"phase_margin", "noise"}


@pytest.mark.parametrize("estimate, drawn, margin, text", [
    (29879, 36379, 0.18, "area 18 % against an estimate 17.9 % under the drawn cell (covers it)"),
    (29879, 36379, 0.17, "area 17 % against an estimate 17.9 % under the drawn cell (under it)"),
    (31619, 31494, 0.18, "area 18 % against an estimate 0.4 % over the drawn cell (covers it)")])
def test_the_area_margin_is_set_beside_the_estimates_error_on_the_drawn_cell(estimate, drawn, margin, text):
    from types import SimpleNamespace

    from godwit.report.runs import _margins_against_errors

    spec = SimpleNamespace(design={"margins": {"phase": 16.0, "psrr": 2.0, "noise": 0.15, "area": margin}})
    rows = [["fast_cold", "20", "phase_margin", "117.95", "99.20", ""]]
    (line, _) = _margins_against_errors(spec, rows, {"area": ({}, estimate)}, drawn, "specs/sky130.toml")
    assert "phase margin 16 deg against 18.75 deg at fast_cold and 20 mA (under it)" in line
    assert text in line


def test_a_garbled_figure_among_the_errors_fails():
    from godwit.measured import largest_errors

    with pytest.raises(ValueError):
        largest_errors([["tt", "1", "psrr", "45.1", "n/a", ""]])


@pytest.mark.parametrize("corner", ["tt", "slow_hot", "fast_cold"])
@pytest.mark.parametrize("node", ["vbn1", "vbn2", "vbp2"])
def test_bias_legs_set_their_potential_within_thirty_millivolts_of_ngspice(gmid, corner, node):
    from godwit.operating import load_operating

    *_, result = gmid
    predicted = result["corners"][corner]["states"][0.001]["nodes"][node]
    assert predicted == pytest.approx(load_operating(ROOT, "sky130").node(corner, "1m", f"Xbias.{node}"), abs=0.03)


def test_gm_id_path_refuses_a_width_current_or_overdrive_that_is_not_positive(gmid):
    _, model, *_ = gmid
    with pytest.raises(GodwitError, match="positive width and current"):
        model.bias("nfet", "tt", 0.0, 1.0, 10e-6, 0.5, 0.0)
    with pytest.raises(GodwitError, match="positive overdrive"):
        model.size("nfet", "tt", 10e-6, 1.0, 0.5, 0.0, overdrive=-0.3)
