import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from conftest import run_alone
from godwit.char import LEVELS, measured_widths, refusal, width_shifts, width_vds, widths_name
from godwit.devices import GmId, SquareLaw
from godwit.errors import GodwitError, TableError
from godwit.kits import char_setup
from godwit.report.design import largest_narrowing
from godwit.tables import load, read_widths

ROOT = Path(__file__).resolve().parents[1]
KITS = ("sky130", "sg13g2")


# the shift of a narrower finger, from two curves

def curve(vgs, vth, slope=0.04, beta=200.0):
    """ID/W (A/m) of a smooth square law with a subthreshold tail of the given slope."""
    smooth = 2 * slope * np.log1p(np.exp((vgs - vth) / (2 * slope)))
    return 1e-6 + beta * smooth ** 2


@pytest.mark.parametrize("shift", [-0.08, 0.0, 0.035])
def test_a_constant_threshold_shift_is_found_at_every_level(shift):
    vgs = np.arange(0.0, 1.8001, 0.025)
    shifts = width_shifts(vgs, curve(vgs, 0.5), curve(vgs, 0.5 + shift), 1.0)
    assert len(shifts) == len(LEVELS)
    assert shifts == pytest.approx([shift] * len(LEVELS), abs=2e-3)


def test_a_finger_that_carries_less_in_strong_inversion_needs_more_vgs_there():
    vgs = np.arange(0.0, 1.8001, 0.025)
    shifts = width_shifts(vgs, curve(vgs, 0.5), curve(vgs, 0.5, beta=150.0), 1.0)
    # A quarter less current at every VGS: in weak inversion, where the current rises e-fold in 40 mV,
    # that is 40 mV x ln(4/3) more VGS, and in strong inversion a growing part of the overdrive.
    assert shifts[0] == pytest.approx(0.04 * math.log(4 / 3), abs=1e-3)
    assert shifts[-1] > shifts[4] > shifts[0]


@pytest.mark.parametrize("vgs, reference, found, words", [
    ([0.0, 0.1], [1e-3, 1e-2], [1e-3, 1e-2], "at least three points"),
    ([0.0, 0.2, 0.1], [1e-3, 1e-2, 1e-1], [1e-3, 1e-2, 1e-1], "at least three points"),
    ([0.0, 0.1, 0.2], [1e-3, 0.0, 1e-1], [1e-3, 1e-2, 1e-1], "not positive"),
    ([0.0, 0.1, 0.2], [1e-3, 1e-4, 1e-1], [1e-3, 1e-2, 1e-1], "does not rise"),
    ([0.0, 0.1, 0.2], [1e-5, 2e-5, 3e-5], [1e-5, 2e-5, 3e-5], "100 nA W/L"),
    ([0.0, 0.05, 0.1], [1e-3, 0.05, 1.0], [1e-3, 0.05, 1.0], "fewer than three"),
])
def test_a_curve_that_the_shift_cannot_read_is_refused(vgs, reference, found, words):
    with pytest.raises(GodwitError, match=words):
        width_shifts(vgs, reference, found, 1.0)


# a width and length that the kit's model refuses

REFUSED_LOG = """Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
Using SPARSE 1.3 as Direct Linear Solver
Checking parameters for BSIM 4.5 model x11_1_1:pshort_model.42
Fatal: Pclm = -0.145353 is not positive.
Fatal error: detected during BSIM4v5.5.0 parameter checking for
    model x11_1_1:pshort_model.42 of device instance m.x11_1_1.msky130_fd_pr__pfet_01v8
doAnalyses: no such parameter on this device or parameter is missing
"""


def test_the_instance_that_the_kits_model_refuses_is_read_from_the_log():
    assert refusal(REFUSED_LOG) == (11, 1, "Pclm = -0.145353 is not positive.")


@pytest.mark.parametrize("log", [
    "",
    REFUSED_LOG.replace("device instance m.x11_1_1.", "device instance m.vg."),
    REFUSED_LOG.replace("Fatal: Pclm", "Warning: Pclm"),
])
def test_a_log_that_names_no_refused_width_deck_instance_gives_none(log):
    assert refusal(log) is None


# the committed corrections

@pytest.mark.parametrize("kit", KITS)
def test_every_condition_holds_a_correction_of_each_device_on_the_kits_grid(kit):
    setup = char_setup(kit)
    assert len(measured_widths(setup)) >= 5
    assert measured_widths(setup)[0] == setup.width_min and measured_widths(setup)[-1] == setup.width
    ratios = np.diff(np.log(measured_widths(setup)))
    assert np.ptp(ratios) < 0.05
    # the tables' drain voltages from near the saturation edge to deep in saturation
    assert width_vds(setup)[0] == 0.15 and width_vds(setup)[-1] == setup.vds_threshold
    assert set(width_vds(setup)[:-1]) <= set(setup.vds)
    for folder in sorted(path for path in (ROOT / "char" / kit).iterdir() if path.is_dir()):
        for device in setup.devices:
            widths = read_widths(folder / widths_name(device.name), setup, device, folder.name)
            assert widths.shifts.shape == (len(setup.lengths), len(width_vds(setup)), len(measured_widths(setup)), len(LEVELS))


@pytest.mark.parametrize("kit", KITS)
def test_the_correction_is_continuous_just_under_and_just_over_each_tabled_width(kit):
    setup = char_setup(kit)
    for device in setup.devices:
        widths = load(ROOT, kit, "tt")[device.name].widths
        for length in (setup.lengths[0], 1.0):
            for vds in width_vds(setup):
                for n, width in enumerate(measured_widths(setup)):
                    at = widths.at(width, length, vds)
                    assert at == pytest.approx(widths.shifts[setup.lengths.index(length), width_vds(setup).index(vds), n],
                                               abs=1e-12)
                    if n > 0:
                        assert widths.at(width * (1 - 1e-7), length, vds) == pytest.approx(at, abs=1e-5)
                    assert widths.at(width * (1 + 1e-7), length, vds) == pytest.approx(at, abs=1e-5)
        # wider than the tables' finger there is nothing to correct
        assert not widths.at(setup.width * 1.5, 1.0, 0.3).any()


def test_the_correction_reads_between_widths_in_log_width():
    setup = char_setup("sky130")
    widths = load(ROOT, "sky130", "tt")["pfet_01v8"].widths
    low, high = measured_widths(setup)[3:5]
    middle = math.sqrt(low * high)
    expected = 0.5 * (widths.at(low, 1.0, 0.3) + widths.at(high, 1.0, 0.3))
    assert widths.at(middle, 1.0, 0.3) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("model_class", [GmId, SquareLaw])
@pytest.mark.parametrize("kit, role, width", [("sky130", "nfet", 0.41), ("sg13g2", "pfet", 0.149)])
def test_a_finger_below_the_kits_least_width_is_refused_with_the_device_and_width(model_class, kit, role, width):
    model = model_class(ROOT, kit)
    name = model.devices[role]
    with pytest.raises(GodwitError, match=f"{name} finger W {width:g} um is below the kit's least width"):
        model.bias(role, "tt", width, 1.0, 1e-6, 0.5, 0.0)
    with pytest.raises(GodwitError, match=f"{name} finger W {width:g} um is below"):
        model.bias(role, "tt", 2 * width, 1.0, 1e-6, 0.5, 0.0, fingers=2)


def condition_copy(tmp_path, kit="sky130", condition="tt"):
    target = tmp_path / "char" / kit / condition
    shutil.copytree(ROOT / "char" / kit / condition, target)
    return target


def test_a_missing_correction_fails_with_its_path(tmp_path):
    folder = condition_copy(tmp_path)
    (folder / widths_name("pfet_01v8")).unlink()
    with pytest.raises(TableError, match=f"{folder / widths_name('pfet_01v8')}: no such file"):
        load(tmp_path, "sky130", "tt")


GARBLE = {
    "not_a_number": (lambda lines: lines[:5] + [lines[5].replace(",", ",x", 1)] + lines[6:], "line 6: vds is not a number"),
    "short_row": (lambda lines: lines[:5] + [lines[5].rsplit(",", 1)[0]] + lines[6:], "fields"),
    "missing_row": (lambda lines: lines[:5] + lines[6:], "do not fill the grid"),
    "repeated_row": (lambda lines: lines[:5] + [lines[4]] + lines[6:], "once each"),
    "header": (lambda lines: lines[:2] + [lines[2].replace("s+0", "s0")] + lines[3:], "header"),
    "no_generator": (lambda lines: lines[1:], "godwit char"),
    "shifted_table_width": (lambda lines: [line if not line.startswith("0.15,0.3,10,") else
                                           line.rsplit(",", 1)[0] + ",0.001" for line in lines], "no shift"),
    "far_shift": (lambda lines: lines[:5] + [lines[5].rsplit(",", 1)[0] + ",-0.55"] + lines[6:], "0.55 V"),
}


@pytest.mark.parametrize("garble", sorted(GARBLE))
def test_a_garbled_correction_fails_with_its_path(tmp_path, garble):
    folder = condition_copy(tmp_path)
    path = folder / widths_name("nfet_01v8")
    edit, words = GARBLE[garble]
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(TableError, match=words) as error:
        load(tmp_path, "sky130", "tt")
    assert str(path) in str(error.value)


def test_nokit_is_refused():
    with pytest.raises(GodwitError, match="unknown kit 'nokit'"):
        load(ROOT, "nokit", "tt")
    with pytest.raises(GodwitError, match="unknown kit 'nokit'"):
        GmId(ROOT, "nokit")


# the worst corner of a correction

@pytest.mark.parametrize("order", [1, -1])
def test_the_corner_where_the_current_departs_most_is_picked_in_either_order(order):
    ratios = dict(list({"tt": 0.93, "slow_hot": 1.09, "fast_cold": 0.905}.items())[::order])
    assert largest_narrowing(ratios) == "fast_cold"
    # in log, 0.9 departs more than 1.1
    assert largest_narrowing(dict(list({"a": 1.1, "b": 0.9}.items())[::order])) == "b"
    assert largest_narrowing(dict(list({"a": 1.12, "b": 0.9}.items())[::order])) == "a"


@pytest.mark.parametrize("ratios", [{}, {"tt": 0.0}, {"tt": 1.0, "ss": math.nan}, {"tt": -1.0}])
def test_a_missing_or_garbled_ratio_fails(ratios):
    with pytest.raises(ValueError):
        largest_narrowing(ratios)


# the gm/ID path's reading of a narrow device

def test_a_finger_as_wide_as_the_tables_is_read_as_before():
    model = GmId(ROOT, "sky130")
    table = load(ROOT, "sky130", "tt")["nfet_01v8"]
    point = model.bias("nfet", "tt", 20.0, 1.0, 20e-6, 0.5, 0.0, fingers=2)
    assert point.vgs == pytest.approx(table.vgs_at(20e-6, 20.0, 1.0, 0.5, 0.0), abs=1e-9)


@pytest.mark.parametrize("model_class", [GmId, SquareLaw])
def test_a_sized_narrow_device_biases_back_to_its_gate_voltage(model_class):
    model = model_class(ROOT, "sg13g2")
    point = model.size("nfet", "tt", 10e-6, 0.7, 0.3, 0.0, gm_id=12.0, finger=5.0)
    fingers = max(1, math.ceil(point.w / 5.0 - 1e-9))
    assert point.w / fingers < 5.0 + 1e-9
    again = model.bias("nfet", "tt", point.w, 0.7, 10e-6, 0.3, 0.0, fingers=fingers)
    assert again.vgs == pytest.approx(point.vgs, abs=1e-6)
    assert model.current("nfet", "tt", point.w, 0.7, point.vgs, 0.3, 0.0, fingers) == pytest.approx(10e-6, rel=1e-5)


# second simulation: devices sized by the gm/ID path, each run alone in ngspice at its predicted bias

# (kit, corner, role, current, L, VDS, VSB, choice): a width under 1 um, both types, two lengths and
# slow_hot in each kit
ALONE = [
    ("sky130", "tt", "nfet", 10e-6, 1.0, 0.45, 0.0, {"gm_id": 5.0}),
    ("sky130", "tt", "nfet", 5.22e-6, 1.0, 0.75, 0.0, {"vgs": 0.75}),
    ("sky130", "slow_hot", "pfet", 1e-6, 1.4, 0.6, 0.0, {"gm_id": 12.0}),
    ("sky130", "tt", "pfet", 3e-6, 0.35, 0.3, 0.0, {"gm_id": 15.0}),
    ("sg13g2", "tt", "nfet", 10e-6, 0.84, 0.375, 0.15, {"gm_id": 15.5}),
    ("sg13g2", "tt", "nfet", 11.8e-6, 0.7, 0.25, 0.0, {"gm_id": 10.0}),
    ("sg13g2", "slow_hot", "nfet", 5e-6, 0.5, 0.47, 0.0, {"vgs": 0.47}),
    ("sg13g2", "tt", "pfet", 4e-6, 1.0, 0.3, 0.0, {"gm_id": 12.0}),
]


@pytest.mark.parametrize("kit, corner, role, current, l, vds, vsb, choice", ALONE)
def test_a_sized_narrow_device_carries_its_current_within_three_percent_and_five_millivolts(
        tmp_path, kit, corner, role, current, l, vds, vsb, choice):
    point = GmId(ROOT, kit).size(role, corner, current, l, vds, vsb, **choice)
    assert point.w < char_setup(kit).width
    found, gate = run_alone(tmp_path / "run", kit, corner, role, point.w, l, point.vgs, vds, vsb, current)
    assert abs(100 * (found / current - 1)) <= 3, (point.w, found)
    assert abs(gate - point.vgs) <= 0.005, (point.w, gate, point.vgs)
