import shutil
from pathlib import Path

import pytest

from conftest import run_alone
from godwit.char import widths_name
from godwit.devices import GmId, finger_count
from godwit.errors import TableError
from godwit.kits import char_setup
from godwit.tables import load

ROOT = Path(__file__).resolve().parents[1]


def pending(name):
    return pytest.mark.xfail(strict=True, reason=f"listed as godwit:miss:{name} in signoff/pending")


def density(kit, corner, role, l, vds, vsb, gm_id):
    """ID/W (A/um) of the tables' 10 um finger at that gm/ID."""
    table = load(ROOT, kit, corner)[GmId(ROOT, kit).devices[role]]
    return 1e-3 / table.point(1e-3, l, vds, vsb, gm_id=gm_id).w


def check_biased(tmp_path, kit, corner, role, w, l, gm_id, vds, vsb, fingers=1):
    """Bias a drawn device at the current that gives the tables' finger that gm/ID, and hold it to
    ngspice within 3 % of current and 5 mV of VGS."""
    current = density(kit, corner, role, l, vds, vsb, gm_id) * w
    point = GmId(ROOT, kit).bias(role, corner, w, l, current, vds, vsb, fingers)
    found, gate = run_alone(tmp_path / "run", kit, corner, role, w, l, point.vgs, vds, vsb, current, fingers)
    assert abs(found / current - 1) <= 0.03, (found, current)
    assert abs(gate - point.vgs) <= 0.005, (gate, point.vgs)


# cases that hold

@pytest.mark.parametrize("role, w, fingers", [("nfet", 0.6, 4), ("pfet", 1.2, 8)])
def test_sg13g2_gate_fingers_are_read_as_single_fingers(tmp_path, role, w, fingers):
    check_biased(tmp_path, "sg13g2", "tt", role, w, 0.5, 12.0, 0.3, 0.0, fingers)


@pytest.mark.parametrize("role, vds", [("nfet", 0.45), ("pfet", 0.75)])
def test_a_drain_voltage_between_the_measured_ones(tmp_path, role, vds):
    check_biased(tmp_path, "sky130", "tt", role, 0.42, 0.15, 12.0, vds, 0.0)


@pytest.mark.parametrize("kit, corner, role, w, l, vds", [
    ("sky130", "sf_hot", "pfet", 0.42, 0.15, 0.6),
    ("sg13g2", "fs_cold", "nfet", 0.15, 0.13, 0.3),
])
def test_a_narrow_finger_at_a_crossing(tmp_path, kit, corner, role, w, l, vds):
    check_biased(tmp_path, kit, corner, role, w, l, 12.0, vds, 0.0)


@pytest.mark.parametrize("role, w, l", [("nfet", 0.56, 0.15), ("pfet", 1.01, 1.0), ("nfet", 7.05, 8.0)])
def test_a_finger_just_over_a_sky130_bin_edge(tmp_path, role, w, l):
    check_biased(tmp_path, "sky130", "tt", role, w, l, 12.0, 0.6, 0.0)


def test_a_least_width_nfet_that_the_tables_finger_sizes_under_the_least_width(tmp_path):
    point = GmId(ROOT, "sg13g2").size("nfet", "tt", 10e-6, 0.5, 0.45, 0.0, gm_id=4.0)
    assert point.w >= char_setup("sg13g2").width_min
    found, gate = run_alone(tmp_path / "run", "sg13g2", "tt", "nfet", point.w, 0.5, point.vgs, 0.45, 0.0, 10e-6)
    assert abs(found / 10e-6 - 1) <= 0.03 and abs(gate - point.vgs) <= 0.005, (found, gate, point.vgs)


@pytest.mark.parametrize("role, finger, l, multiple", [("pfet", 1.0, 0.5, 0.925), ("nfet", 0.5, 1.0, 5.0)])
def test_a_sized_device_biases_back_to_its_gate_at_the_drawn_finger_count(role, finger, l, multiple):
    current = density("sky130", "tt", role, l, 0.3, 0.0, 8.0) * finger * multiple
    model = GmId(ROOT, "sky130")
    point = model.size(role, "tt", current, l, 0.3, 0.0, gm_id=8.0, finger=finger)
    drawn = model.bias(role, "tt", point.w, l, current, 0.3, 0.0, finger_count(point.w, finger))
    assert abs(drawn.vgs - point.vgs) <= 0.005, (point.w, point.vgs, drawn.vgs)


def test_a_correction_of_another_device_and_condition_is_refused(tmp_path):
    folder = tmp_path / "char" / "sky130" / "slow_hot"
    shutil.copytree(ROOT / "char" / "sky130" / "slow_hot", folder)
    shutil.copy(ROOT / "char" / "sky130" / "tt" / widths_name("pfet_01v8"), folder / widths_name("nfet_01v8"))
    with pytest.raises(TableError, match="nfet_01v8_widths.csv"):
        load(tmp_path, "sky130", "slow_hot")


# misses

@pending("width_multifinger_sky130")
@pytest.mark.parametrize("corner, role, w, fingers", [
    ("tt", "nfet", 0.9, 2),
    ("sf", "pfet", 0.9, 2),
    ("tt", "pfet", 16.0, 4),
    ("tt", "pfet", 1.2, 2),
])
def test_sky130_fingers_drawn_with_nf(tmp_path, corner, role, w, fingers):
    check_biased(tmp_path, "sky130", corner, role, w, 1.0, 12.0, 0.6, 0.0, fingers)


@pending("width_body_bias")
@pytest.mark.parametrize("kit, role, w, l, gm_id, vds, vsb", [
    ("sky130", "pfet", 0.42, 0.5, 12.0, 0.6, 0.6),
    ("sky130", "nfet", 0.42, 0.15, 12.0, 0.6, 0.3),
    ("sg13g2", "nfet", 0.15, 0.13, 10.0, 0.3, 0.6),
])
def test_a_narrow_finger_above_its_bulk(tmp_path, kit, role, w, l, gm_id, vds, vsb):
    check_biased(tmp_path, kit, "tt", role, w, l, gm_id, vds, vsb)


@pending("width_drain_above")
@pytest.mark.parametrize("kit, w, l, vds", [("sky130", 0.42, 0.15, 1.2), ("sg13g2", 0.15, 0.13, 1.1)])
def test_a_short_narrow_pfet_above_the_measured_drain_voltages(tmp_path, kit, w, l, vds):
    check_biased(tmp_path, kit, "tt", "pfet", w, l, 12.0, vds, 0.0)


@pending("width_between_widths")
@pytest.mark.parametrize("w, gm_id", [(5.0, 20.0), (0.481, 24.0)])
def test_a_short_nfet_between_measured_widths_in_weak_inversion(tmp_path, w, gm_id):
    check_biased(tmp_path, "sky130", "tt", "nfet", w, 0.15, gm_id, 0.6, 0.0)


@pending("width_between_lengths")
@pytest.mark.parametrize("role, l", [("nfet", 0.26), ("pfet", 0.24)])
def test_a_least_width_finger_near_the_quarter_micron_length(tmp_path, role, l):
    check_biased(tmp_path, "sky130", "tt", role, 0.42, l, 12.0, 0.6, 0.0)


@pending("width_beyond_overdrive")
@pytest.mark.parametrize("kit, corner, w, vdd", [("sg13g2", "tt", 0.15, 1.2), ("sky130", "fast_cold", 0.42, 1.89)])
def test_the_startup_pullup_current(tmp_path, kit, corner, w, vdd):
    current = GmId(ROOT, kit).current("pfet", corner, w, 8.0, vdd, vdd, 0.0, 1)
    found, _ = run_alone(tmp_path / "run", kit, corner, "pfet", w, 8.0, vdd, vdd, 0.0, current)
    assert abs(found / current - 1) <= 0.03, (found, current)


@pending("width_beyond_overdrive")
def test_a_narrow_pfet_in_strong_inversion(tmp_path):
    check_biased(tmp_path, "sg13g2", "tt", "pfet", 0.15, 1.0, 2.5, 0.6, 0.0)


@pending("width_refused_neighbour")
def test_a_pfet_beside_the_refused_sky130_bin_corner(tmp_path):
    # ngspice refuses W 0.55 um at L 8 um at the ff corners, and runs W 0.6 um there
    check_biased(tmp_path, "sky130", "fast_cold", "pfet", 0.6, 8.0, 12.0, 0.6, 0.0)


@pending("width_single_finger_wide")
@pytest.mark.parametrize("role, w", [("nfet", 20.0), ("pfet", 20.0)])
def test_a_single_sg13g2_finger_wider_than_the_tables(tmp_path, role, w):
    check_biased(tmp_path, "sg13g2", "tt", role, w, 1.0, 12.0, 0.3, 0.0)
