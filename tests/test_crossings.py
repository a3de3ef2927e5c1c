import copy
import dataclasses
from pathlib import Path

import pytest

from godwit.corners import crossings_config_text, read_crossings, table_conditions
from godwit.devices import GmId, check_corners
from godwit.engine.checks import least
from godwit.errors import GodwitError
from godwit.measured import write_measured
from godwit.passives import load_passives
from godwit.spec import read_limits, read_spec

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "ldo_sky130.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


def crossing(**changes):
    entry = {"name": "ff_hot_low", "process": "ff", "vdd": "low", "temp": "high", "res": "low", "cap": "low"}
    entry.update(changes)
    return entry


def read(*entries):
    corners, _ = read_limits(LIMITS)
    return read_crossings("specs/test.toml", list(entries), LIMITS, corners, PROCESSES)


# the settings of a crossing come from the range that the locked corners span

def test_ends_of_the_range_are_read_from_the_limits_file():
    found, = read(crossing())
    assert (found.process, found.vdd, found.temp, found.res, found.cap) == ("ff", 1.71, 125.0, "low", "low")
    found, = read(crossing(vdd="high", temp="low", res="high", cap="high", process="sf", name="sf_cold"))
    assert (found.vdd, found.temp) == (1.89, -40.0)


@pytest.mark.parametrize("key, inside, outside", [
    ("vdd", 1.89, 1.8901), ("vdd", 1.71, 1.7099), ("temp", 125, 125.01), ("temp", -40, -40.01)])
def test_a_setting_just_outside_the_range_is_refused(key, inside, outside):
    found, = read(crossing(**{key: inside}))
    assert getattr(found, key) == inside
    with pytest.raises(GodwitError, match=rf"specs/test.toml: crossing ff_hot_low.{key} .* lies outside the range "
                                          r"of the locked corners of .*ldo_sky130.limits.toml"):
        read(crossing(**{key: outside}))


@pytest.mark.parametrize("changes, words", [
    ({"process": "nokit"}, "process 'nokit' is not one of the kit's process corners"),
    ({"res": "wcs"}, "res 'wcs' is not one of the levels"),
    ({"cap": "middle"}, "cap 'middle' is not one of the levels"),
    ({"vdd": "nominal"}, "vdd must be low, high or a number"),
    ({"temp": True}, "temp must be low, high or a number"),
    ({"name": "tt"}, "repeats a corner or crossing"),
    ({"name": "Hot Corner"}, "must be a lower-case word"),
    ({"name": "sf"}, "'sf' is the name of a process corner's tables at 27 C"),
    ({"colour": "red"}, "unknown key crossing\\[0\\].colour"),
    ({"process": "ff", "vdd": "high", "temp": "low"}, "is the locked corner fast_cold, not a crossing"),
])
def test_a_garbled_crossing_is_refused(changes, words):
    with pytest.raises(GodwitError, match=words):
        read(crossing(**changes))


def test_a_missing_key_and_a_repeated_name_are_refused():
    entry = crossing()
    del entry["cap"]
    with pytest.raises(GodwitError, match=r"missing key crossing\[0\].cap"):
        read(entry)
    with pytest.raises(GodwitError, match="repeats a corner or crossing"):
        read(crossing(), crossing(vdd="high"))


def test_the_specs_file_of_each_kit_holds_its_crossings_and_the_configuration_is_written_from_it():
    for kit in ("sky130", "sg13g2"):
        spec = read_spec(ROOT, kit)
        names = [corner.name for corner in spec.crossings]
        assert "ff_hot_low" in names and "ss_cold" in names, kit
        ff_hot_low = next(corner for corner in spec.crossings if corner.name == "ff_hot_low")
        slow_hot = next(corner for corner in spec.corners if corner.name == "slow_hot")
        assert (ff_hot_low.process, ff_hot_low.vdd, ff_hot_low.temp) == ("ff", slow_hot.vdd, slow_hot.temp)
    spec = read_spec(ROOT, "sky130")
    assert (ROOT / "signoff" / "ldo_sky130_crossings.toml").read_text() == crossings_config_text(spec, "sky130")


# which tables a crossing reads

def test_a_crossing_reads_the_tables_of_a_locked_corner_at_its_process_and_temperature():
    corners, _ = read_limits(LIMITS)
    first, second = read(crossing(name="slow_hot_low", process="ss"), crossing(name="ss_cold", process="ss",
                                                                              temp="low", res="high", cap="high"))
    tables = table_conditions(corners, (first, second))
    assert tables["slow_hot_low"] == "slow_hot" and tables["ss_cold"] == "ss_cold" and tables["tt"] == "tt"
    # two crossings at one process and temperature share the first one's tables, in either order
    third = dataclasses.replace(second, name="ss_cold_low", res="low", cap="low")
    assert table_conditions(corners, (second, third))["ss_cold_low"] == "ss_cold"
    assert table_conditions(corners, (third, second))["ss_cold"] == "ss_cold_low"


def test_a_crossing_whose_tables_are_at_another_temperature_is_refused():
    spec = read_spec(ROOT, "sky130")
    wrong = [dataclasses.replace(corner, temp=27.0) if corner.name == "slow_hot_low" else corner
             for corner in spec.crossings]
    with pytest.raises(GodwitError, match="corner slow_hot is ss, 125 C, not as slow_hot_low in"):
        check_corners(ROOT, "sky130", (*spec.corners, *wrong), "specs", spec.tables)
    check_corners(ROOT, "sky130", (*spec.corners, *spec.crossings), "specs", spec.tables)


# the least figure over the corners and the crossings, in both orders

def loops(value):
    return {"loops": {0.001: {"phase_margin": value, "psrr_10k_db": value}}}


@pytest.mark.parametrize("corner, crossing_value, where", [(61.0, 58.0, "crossing"), (57.0, 58.0, "corner")])
def test_the_least_figure_is_picked_over_corners_and_crossings_in_either_order(corner, crossing_value, where):
    result = {"corners": {"tt": loops(70.0), "fast_cold": loops(corner)}, "crossings": {"ff_hot_low": loops(crossing_value)}}
    value, name, kind = least(result, "phase_margin", 0.001)
    assert kind == where and value == min(corner, crossing_value)
    assert name == ("ff_hot_low" if where == "crossing" else "fast_cold")


def test_no_loop_at_a_load_is_refused():
    with pytest.raises(GodwitError, match="no corner or crossing holds the loop at 5 mA"):
        least({"corners": {"tt": loops(60.0)}, "crossings": {}}, "phase_margin", 0.005)


# the sizing holds its loop checks at the crossings

@pytest.fixture(scope="module")
def sized():
    from godwit.engine.analysis import analyse
    from godwit.engine.circuit import Circuit
    from godwit.engine.size import size

    spec = read_spec(ROOT, "sky130")
    model, passives = GmId(ROOT, "sky130"), load_passives(ROOT, "sky130")
    sizing = size(spec, model, passives, say=lambda *args: None)
    return spec, model, passives, sizing, analyse(spec, Circuit(spec, model, passives, sizing))


def test_the_loop_checks_are_held_at_every_crossing(sized):
    spec, *_, result = sized
    for corner in spec.crossings:
        held = {(check.name, check.load) for check in result["checks"] if check.corner == corner.name}
        for load in spec.rows["phase_margin"].loads:
            assert ("phase margin", load) in held, (corner.name, load)
        for load in spec.rows["psrr"].loads:
            assert ("PSRR at 10 kHz", load) in held, (corner.name, load)
        assert ("saturation MP", spec.design["load"][1]) in held
        assert ("damping pole", None) in held


def test_a_crossing_that_misses_its_phase_margin_fails_the_sizing(sized):
    from godwit.engine.analysis import analyse
    from godwit.engine.checks import failures
    from godwit.engine.circuit import Circuit

    spec, model, passives, sizing, _ = sized
    # a smaller Miller capacitor raises the crossover at the hot crossings with low passives
    small = copy.deepcopy(sizing)
    small.compensation["cc_units"] = sizing.compensation["cc_units"] - 6
    failed = failures(analyse(spec, Circuit(spec, model, passives, small)))
    crossings = {corner.name for corner in spec.crossings}
    assert any(check.name == "phase margin" and check.corner in crossings for check in failed)


# the figures of a signoff run of the crossings

def run_folder(tmp_path, rows):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("\n".join(["row,where,value,unit", *rows]) + "\n")
    return folder


def crossing_rows(corner):
    return [f"accuracy,{corner} iload=1m,-0.03,%", f"quiescent,{corner} iload=1m,90,uA",
            f"quiescent,{corner} iload=20m,90,uA", f"phase_margin,{corner} iload=1m,50.5,deg",
            f"noise,{corner} iload=20m,60,uV", f"psrr,{corner} iload=1m,42.5,dB"]


def test_the_crossings_figures_are_kept_and_a_crossing_without_them_fails(tmp_path):
    folder = run_folder(tmp_path, crossing_rows("ff_hot_low") + crossing_rows("tt") + ["area,the cell,1,um2"])
    target = tmp_path / "crossings_measured.csv"
    count = write_measured(folder, target, "abc1234", "digest", config="signoff/ldo_sky130_crossings.toml",
                           corners=["ff_hot_low"])
    text = target.read_text()
    assert count == 6 and ",tt," not in text and "signoff run signoff/ldo_sky130_crossings.toml" in text
    with pytest.raises(GodwitError, match="no figure of .* at ss_cold"):
        write_measured(folder, target, "abc1234", "digest", corners=["ff_hot_low", "ss_cold"])
    garbled = run_folder(tmp_path / "garbled", [row.replace("50.5", "fifty") for row in crossing_rows("ff_hot_low")])
    with pytest.raises(GodwitError, match="the value is not a number"):
        write_measured(garbled, target, "abc1234", "digest", corners=["ff_hot_low"])


def test_a_device_below_the_tables_fails_its_saturation_check_even_where_its_vdsat_is_lower(sized):
    from godwit.engine.analysis import saturation_checks
    from godwit.engine.circuit import Circuit

    spec, model, passives, sizing, _ = sized
    circuit = Circuit(spec, model, passives, sizing)
    # at ss_cold M10's own saturation voltage lies below the tables' least VDS of 0.05 V
    point = circuit.device("M10", "ss_cold", 1e-6, 0.035, 0.0)
    assert point.vds == 0.035 and point.vdsat >= 0.05
    assert circuit.starved[("M10", "ss_cold")] == 0.035
    checks = []
    saturation_checks(checks, "ss_cold", {0.001: {"devices": {"M10": point}}}, (0.001,), 0.0, "VDS - VDSsat >= 0")
    assert checks[0].margin < 0


def test_the_report_holds_each_crossing_figure_to_its_row_and_lists_the_misses(sized):
    from godwit.kits import kit
    from godwit.report.crossings import crossings
    from godwit.sizer import Sized, Sizings, accuracy_limits, predictions

    spec, model, _, sizing, result = sized
    loop = result["crossings"]["ff_hot_low"]["loops"][0.001]
    measured = {("accuracy", "ff_hot_low", None): -3.1, ("phase_margin", "ff_hot_low", 0.001): loop["phase_margin"] - 10.5,
                ("psrr", "ff_hot_low", 0.001): loop["psrr_10k_db"] - 2.9, ("noise", "ff_hot_low", 0.02): 60.0}
    names = {"spec": "specs/sky130.toml", "crossings_run": "a run",
             "crossings_file": "design/sky130/crossings_measured.csv"}
    main = Sized("gmid", model, sizing, result)
    sizings = Sizings(spec, kit("sky130"), main, Sized("square", None), names, **predictions(spec, main),
                      first_cut=None, first_results=None, first_measured=None, first_operating=None, measured=None,
                      crossings_measured=measured, accuracy=accuracy_limits(spec))
    text = "\n".join(crossings(sizings))
    assert "| ff_hot_low | all | accuracy |  | -3.1000 |  | -2 to 2 | MISSED |" in text
    assert "| ff_hot_low | 20 | noise |  | 60.00 |  | at most 80 | met |" in text
    assert "1 predictions at the crossings miss:" in text and "- phase_margin at ff_hot_low and 1 mA" in text


@pytest.mark.parametrize("row, predicted, inside, past", [
    ("phase_margin", 60.0, 50.0, 49.9), ("phase_margin", 40.0, 50.0, 50.1), ("psrr", 44.0, 41.0, 40.9),
    ("noise", 65.0, 50.01, 49.99), ("quiescent", 125.0, 100.01, 99.99), ("gm", 125.0, 100.01, 99.99),
    ("gm", 75.0, 99.99, 100.01), ("accuracy", -0.02, -0.01, -0.0099)])
def test_a_prediction_is_outside_its_bound_just_past_it(row, predicted, inside, past):
    from godwit.measured import outside

    assert not outside(row, predicted, inside)
    assert outside(row, predicted, past)


def test_a_limits_file_without_the_accuracy_limits_is_named(tmp_path):
    from godwit.sizer import accuracy_limits

    spec = read_spec(ROOT, "sky130")
    text = LIMITS.read_text().replace('name = "accuracy"\n', 'name = "deviation"\n', 1)
    (tmp_path / "limits.toml").write_text(text)
    with pytest.raises(GodwitError, match="limits.toml: missing key spec.accuracy.min or spec.accuracy.max"):
        accuracy_limits(dataclasses.replace(spec, limits_path=tmp_path / "limits.toml"))


def test_crossings_of_the_first_cut_are_refused(tmp_path):
    import subprocess
    import sys

    result = subprocess.run([sys.executable, "-m", "godwit", "measured", "--first-cut", "--crossings", "--run",
                             str(tmp_path), "--commit", "abc1234"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2 and "--crossings: the crossings are measured on the tool's sizing" in result.stderr
    assert not any(tmp_path.iterdir())
