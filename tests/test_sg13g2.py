"""The SG13G2 passives, the divider's mismatch model, the SG13G2 sizing's refusal and the design study."""
import copy
import csv
import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, copy_project
from godwit.devices import GmId
from godwit.engine.parts import check_headroom, tightest_headroom
from godwit.errors import GodwitError, Infeasible
from godwit.kits import kit
from godwit.mismatch import ratio_sigma, unit_sigma
from godwit.passives import Passives, check_settings, deck, load_passives, read_passives
from godwit.spec import read_limits, read_spec
from godwit.study import outcome, worst_figures

COMMITTED = ROOT / "char" / "sg13g2" / "passives.csv"
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"


def ngspice(folder, name, lines):
    """Run a deck in a folder prepared as the characterisation prepares its own, and return its output."""
    from godwit.kits import char_setup
    from godwit.ngspice import prepare

    kit_setup = char_setup("sg13g2")
    prepare(kit_setup, folder)
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
    return subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, **kit_setup.environment})


def godwit(root, *args):
    return subprocess.run([sys.executable, "-m", "godwit", "--root", str(root), *args], capture_output=True,
                          text=True, cwd=ROOT)


# passives

def test_rebuilt_passives_equal_the_committed_ones(tmp_path):
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "ldo_sg13g2.limits.toml", tmp_path / "signoff")
    (tmp_path / "specs").mkdir()
    shutil.copy(ROOT / "specs" / "sg13g2.toml", tmp_path / "specs")
    result = godwit(tmp_path, "passives", "--kit", "sg13g2")
    assert result.returncode == 0, result.stderr
    assert "sg13g2 fast_cold done" in result.stdout
    fresh, committed = read_passives(tmp_path / "char" / "sg13g2" / "passives.csv"), read_passives(COMMITTED)
    assert [row[:3] for row in fresh] == [row[:3] for row in committed]
    for mine, other in zip(fresh, committed):
        assert mine[3] == pytest.approx(other[3], rel=1e-4), mine[:3]


def test_committed_passives_match_the_kit_sheet_values():
    passives = load_passives(ROOT, "sg13g2")
    # rhigh: 1360 ohm/sq over the effective width W - 0.04 um; rppd: 260 ohm/sq; cmim: 1.5 fF/um^2
    assert passives.value("tt", "rhigh_w2", "ohm_per_um") == pytest.approx(1360 / 1.96, rel=0.03)
    assert passives.value("tt", "rhigh_w4", "ohm_per_um") == pytest.approx(1360 / 3.96, rel=0.03)
    assert passives.value("tt", "rppd_w1", "ohm_per_um") == pytest.approx(260, rel=0.03)
    assert passives.value("tt", "cap_cmim", "f_per_um2") == pytest.approx(1.5e-15, rel=0.03)
    # the head resistance of rhigh, rzspec 80e-6 ohm m over W at each end
    assert passives.value("tt", "rhigh_w2", "ohm_end") == pytest.approx(2 * 80e-6 / 2e-6, rel=0.03)


def test_corner_decks_take_the_kits_own_sections():
    corners = {corner.name: corner for corner in read_limits(ROOT / "signoff" / "ldo_sg13g2.limits.toml")[0]}
    text = deck("sg13g2", corners["slow_hot"])
    for line in ("cornerMOSlv.lib mos_ss", "cornerRES.lib res_wcs", "cornerCAP.lib cap_wcs", ".temp 125"):
        assert line in text
    text = deck("sg13g2", corners["tt"])
    assert "cornerRES.lib res_typ" in text and "cornerCAP.lib cap_typ" in text


def test_passives_of_another_kit_or_level_are_refused(tmp_path):
    path = tmp_path / "passives.csv"
    path.write_text(COMMITTED.read_text().replace("--kit sg13g2", "--kit nokit", 1))
    with pytest.raises(GodwitError, match="written for kit 'nokit'"):
        Passives(path)
    corners = [corner for corner in read_limits(ROOT / "signoff" / "ldo_sky130.limits.toml")[0]
               if corner.name == "slow_hot"]
    with pytest.raises(GodwitError, match="corner slow_hot: res 'high' or cap 'high' is not a level"):
        check_settings(load_passives(ROOT, "sg13g2"), corners)


# the divider's ratio spread

def test_unit_spread_by_hand():
    # r3_cmc: smm_rsh 5 % um, smm_w and smm_l 0.01 um^1.5 in rmod_rhigh
    width, length = 2.0, 50.0
    hand = math.sqrt(0.05 ** 2 / (width * length) + (0.01 / (width * math.sqrt(length))) ** 2
                     + (0.01 / (length * math.sqrt(width))) ** 2)
    assert unit_sigma("sg13g2", width, length) == pytest.approx(hand, rel=1e-6)
    assert unit_sigma("sky130", 2.85, 60.0) == pytest.approx(0.0464 / math.sqrt(2.85 * 60.0), rel=1e-6)
    # a quarter of the area doubles the spread
    assert unit_sigma("sg13g2", 1.0, 25.0) > 1.9 * unit_sigma("sg13g2", 2.0, 50.0)
    assert ratio_sigma(0.01, 7, 2) == pytest.approx((5 / 7) * 0.01 * math.sqrt(1 / 2 + 1 / 5))


@pytest.mark.parametrize("kit_name, width, length, words", [
    ("nokit", 2.0, 50.0, "no mismatch coefficients for kit 'nokit'"),
    ("sg13g2", 0.0, 50.0, "W 0 um and L 50 um must be positive"),
    ("sg13g2", 2.0, -1.0, "W 2 um and L -1 um must be positive"),
])
def test_unit_spread_refuses_bad_input(kit_name, width, length, words):
    with pytest.raises(GodwitError, match=words):
        unit_sigma(kit_name, width, length)


def test_unit_spread_without_the_model_file_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(GodwitError, match="resistors_mod.lib: no such file"):
        unit_sigma("sg13g2", 2.0, 50.0)


def test_ratio_spread_against_a_monte_carlo_run(tmp_path):
    """400 fixed-seed samples of a 2/7 divider of rhigh 2 um by 50 um units with the kit's mismatch models."""
    units = [f"n{i}" for i in range(1, 7)]
    nodes = ["top"] + units[:4] + ["tap"] + units[5:] + ["0"]
    lines = ["* ratio spread of a 2/7 rhigh divider", f".lib {MODELS}/cornerRES.lib res_typ_mismatch", "vt top 0 1"]
    lines += [f"xr{i} {nodes[i]} {nodes[i + 1]} 0 rhigh w=2e-6 l=50e-6" for i in range(7)]
    lines += [".control", "setseed 7", "let n = 400", "let ratios = vector(n)", "let k = 0", "while k < n",
              "mc_source", "op", "let ratios[k] = v(tap)", "let k = k + 1", "end", "let m = mean(ratios)",
              "let d = ratios - m", "let spread = sqrt(mean(d*d))/m", "print m spread", ".endc", ".end"]
    result = ngspice(tmp_path / "run", "mc", lines)
    values = dict(line.split(" = ") for line in result.stdout.splitlines() if line.startswith(("m = ", "spread = ")))
    assert "spread" in values, result.stdout + result.stderr
    assert float(values["m"]) == pytest.approx(2 / 7, rel=0.01)
    predicted = ratio_sigma(unit_sigma("sg13g2", 2.0, 50.0), 7, 2)
    assert float(values["spread"]) == pytest.approx(predicted, rel=0.15)


# kits and the sizing

def test_a_divider_width_that_was_not_measured_is_named():
    with pytest.raises(GodwitError, match="no measured sg13g2 divider unit of width 3 um"):
        kit("sg13g2", built=False).divider_element(3.0)


def test_sg13g2_sizing_names_its_misses_and_writes_them_only_when_asked(tmp_path):
    root = copy_project(tmp_path, "sg13g2")
    result = godwit(root, "size", "--kit", "sg13g2")
    assert result.returncode == 1, result.stderr
    assert sorted(path.name for path in (root / "design" / "sg13g2").iterdir()) == ["choices.toml"]

    # the count first, then one miss a line, then the hint
    lines = result.stderr.splitlines()
    found = re.fullmatch(r"godwit size: .*no sizing meets the specification; it misses (\d+) of (\d+) checks:",
                         lines[0])
    assert found, lines[0]
    count = int(found[1])
    assert len(lines) == count + 2
    assert all(line.startswith("  ") and "(margin -" in line for line in lines[1:-1])
    assert lines[1].startswith("  saturation M3b: ")
    assert lines[-1] == (f"godwit size: --misses writes the sizing anyway, with every miss listed in "
                         f"{root / 'design' / 'sg13g2' / 'sizing_report.md'}")

    result = godwit(root, "size", "--kit", "sg13g2", "--misses")
    assert result.returncode == 1, result.stderr
    assert f"the sizing misses {count} of {found[2]} checks" in result.stdout, result.stdout
    # the committed sizing is that of a fresh run
    for name in ("sizing.json", "sizing_square.json", "sizing_report.md"):
        assert (root / "design" / "sg13g2" / name).read_text() == (ROOT / "design" / "sg13g2" / name).read_text(), name


def test_the_sizing_benchmark_times_a_sizing_that_misses_checks_and_names_a_stop(tmp_path):
    from godwit.bench import time_command

    # the searched point misses checks and is written with them
    _, stop = time_command(ROOT, "sg13g2", copy_project(tmp_path / "searched", "sg13g2"))
    assert stop == ""

    root = copy_project(tmp_path / "refused", "sg13g2")
    choices = root / "design" / "sg13g2" / "choices.toml"
    text = choices.read_text()
    assert "input = { l = 1, " in text
    choices.write_text(text.replace("input = { l = 1, ", "input = { l = 0.33, "))
    _, stop = time_command(ROOT, "sg13g2", root)
    assert re.fullmatch(r"godwit size: .*choices.toml: ota.input.l: 0.33 um is not one of the tabled lengths, .*",
                        stop), stop


def test_the_least_saturation_voltage_against_the_table_read_directly():
    """The floor that the headroom bound uses, against the CSV read row by row with the csv module."""
    path = ROOT / "char" / "sg13g2" / "slow_hot" / "sg13_lv_pmos.csv"
    with path.open() as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    least = min(max(float(row["vdsat"]), float(row["vgs"]) - float(row["vth"])) for row in rows
                if float(row["id_w"]) * float(row["l"]) >= 1e-4)
    floor, source = GmId(ROOT, "sg13g2").vdsat_floor("pfet", "slow_hot")
    assert floor == pytest.approx(least, abs=1e-6) and source == str(path)
    # read from the file at VDS 0.3 V: 0.149 V at L 0.13 um and 0.134 V at L 4 and 8 um
    assert 0.12 < floor < 0.15


def test_what_mp_leaves_at_slow_hot_against_ngspice(tmp_path):
    """MP's VSG at slow_hot, 1 mA and VSD 0.24 V from the tables, held against a direct operating point of
    one 10 um finger of the 600 carrying its share of the current (a 10 mV error is about 25 % in current)."""
    from godwit.char import Condition, operate
    from godwit.kits import char_setup
    from godwit.ngspice import prepare

    spec = read_spec(ROOT, "sg13g2")
    corner = next(corner for corner in spec.corners if corner.name == "slow_hot")
    vsd = corner.vdd - spec.design["vout"]
    model = GmId(ROOT, "sg13g2")
    point = model.bias("pfet", "slow_hot", 6000.0, 0.13, 1e-3, vsd, 0.0)
    kit_setup = char_setup("sg13g2")
    device = next(device for device in kit_setup.devices if device.polarity < 0)
    found = operate(kit_setup, Condition("slow_hot", corner.process, corner.vdd, corner.temp), device,
                    prepare(kit_setup, tmp_path / "run"), [(10.0, 0.13, point.vgs, vsd, 0.0)], noise=False)[0]
    assert 0.32 < point.vgs < 0.345
    assert found["id"] == pytest.approx(1e-3 * 10.0 / 6000.0, rel=0.15)


def test_a_missing_table_stops_the_bound(tmp_path):
    root = copy_project(tmp_path, "sg13g2")
    # the copy links each condition's folder, so the folder is replaced by one without the pfet table
    folder = root / "char" / "sg13g2" / "slow_hot"
    folder.unlink()
    folder.mkdir()
    shutil.copy(ROOT / "char" / "sg13g2" / "slow_hot" / "sg13_lv_nmos.csv", folder)
    with pytest.raises(GodwitError, match="slow_hot/sg13_lv_pmos.csv"):
        GmId(root, "sg13g2").vdsat_floor("pfet", "slow_hot")


def _headroom(tt_room, slow_room, need=0.369):
    found = {"tt": tt_room, "slow_hot": slow_room}
    return {name: {"room": room, "floor": (need - 0.1) / 2, "source": "table", "need": need, "margin": 0.05}
            for name, room in found.items()}


@pytest.mark.parametrize("rooms, corner", [((0.40, 0.35), "slow_hot"), ((0.35, 0.40), "tt")])
def test_the_tightest_headroom_in_both_orders(rooms, corner):
    assert tightest_headroom(_headroom(*rooms)) == corner


@pytest.mark.parametrize("room, closed", [(0.368, True), (0.370, False)])
def test_the_headroom_bound_just_either_side_of_its_need(room, closed):
    spec = read_spec(ROOT, "sg13g2")
    if closed:
        with pytest.raises(Infeasible, match="at slow_hot and 1 mA.*closed by 1 mV"):
            check_headroom(spec, _headroom(0.5, room))
    else:
        check_headroom(spec, _headroom(0.5, room))


def test_nokit_is_refused_by_size_and_study(tmp_path):
    for command in ("size", "study"):
        result = godwit(tmp_path, command, "--kit", "nokit")
        assert result.returncode == 2 and "unknown kit 'nokit'" in result.stderr, result.stderr


# the study

@pytest.mark.parametrize("entry, words", [
    ('[[study]]\nname = "wrong"\n"ota.mirrors" = { l = 1.0, gm_id = 8.0 }\n', "study[0]: unknown key ota.mirrors"),
    ('[[study]]\nname = "twice"\nk = 2\n[[study]]\nname = "twice"\nk = 4\n', "study[1].name 'twice' repeats"),
    ('[[study]]\nname = "five"\nk = 5\n', "study 'five': k must lie from 2 to 4"),
    ('[[study]]\nname = "other kit"\nkit = "sky130"\n', "study[0]: kit is held by the specification"),
    ('[[study]]\nname = "lower"\nvout = 0.8\n', "study[0]: vout is held by the specification"),
    ('[[study]]\nname = "heavier"\nload = [0.005, 0.020]\n', "study[0]: load is held by the specification"),
    ('[[study]]\nname = "thin"\n"margins.saturation" = 0.001\n',
     "study[0]: margins.saturation is held by the specification"),
    ('[[study]]\nname = "nothing"\n', "study[0] changes nothing"),
    ('[[study]]\nname = " "\nk = 2\n', "study[0].name must be a text"),
    ('[[study]]\nname = "negative"\nib = -1e-6\n', "study[0]: ib must be a positive number"),
    ('[[study]]\nk = 2\n', "study[0].name must be a text"),
    ('[[study]]\nname = "odd mirror"\n"ota.mirror" = { l = 0.3, gm_id = 9.0 }\n',
     "study 'odd mirror': ota.mirror.l: 0.3 um is not one of the tabled lengths"),
])
def test_a_garbled_study_is_named(tmp_path, entry, words):
    root = copy_project(tmp_path, "sg13g2")
    path = root / "specs" / "sg13g2.toml"
    text = path.read_text()
    path.write_text(text[:text.index("[[study]]")] + entry)
    with pytest.raises(GodwitError, match=words.replace("[", r"\[").replace("]", r"\]")):
        read_spec(root, "sg13g2")


def test_the_committed_study_is_that_of_a_fresh_run(tmp_path):
    root = copy_project(tmp_path, "sg13g2")
    result = godwit(root, "study", "--kit", "sg13g2")
    assert result.returncode == 0, result.stderr
    assert (root / "design" / "sg13g2" / "study.md").read_text() == (ROOT / "design" / "sg13g2" / "study.md").read_text()


def test_study_sizes_each_choice_and_says_what_it_misses(tmp_path):
    root = copy_project(tmp_path, "sg13g2")
    path = root / "specs" / "sg13g2.toml"
    text = path.read_text()
    path.write_text(text[:text.index("[[study]]")]
                    + '[[study]]\nname = "long mirror"\n"ota.mirror" = { l = 2.0, gm_id = 6.0 }\n'
                    + '[[study]]\nname = "long legs"\n"bias.leg_l" = 8.0\n')
    result = godwit(root, "study", "--kit", "sg13g2")
    assert result.returncode == 0, result.stderr
    assert re.search(r"as searched: \d+ checks failed \(1 of 3", result.stdout), result.stdout
    text = (root / "design" / "sg13g2" / "study.md").read_text()
    assert text.startswith("<!-- written by godwit study --kit sg13g2 -->")
    assert re.search(r"\| as searched \| none \| \d+ of \d+ \|", text)
    assert "| long mirror | ota.mirror = {'l': 2.0, 'gm_id': 6.0} |" in text
    assert "| long legs | bias.leg_l = 8.0 |" in text
    assert "saturation M3b at tt 1 mA by" in text
    # with 20 mV of steering margin at slow_hot the bound leaves room there
    assert re.search(r"\| slow_hot \| 0\.3\d\d \| 0\.1\d\d \| 0\.3\d\d \| \d+ \|", text), text


def _result(noise, pm):
    """An analysis with two corners whose noise and phase margin are given in that order."""
    corners = {}
    for name, total, margin in zip(("tt", "slow_hot"), noise, pm):
        corners[name] = {"noise": {0.02: {"total": total * 1e-6}}, "quiescent": {"OTA": 50e-6},
                         "loops": {0.001: {"phase_margin": margin, "psrr_10k_db": 45.0}}}
    return {"corners": corners, "area": ({}, 1000.0)}


@pytest.mark.parametrize("noise, pm", [((40.0, 60.0), (70.0, 50.0)), ((60.0, 40.0), (50.0, 70.0))])
def test_worst_figures_in_both_orders(noise, pm):
    figures = worst_figures(_result(noise, pm))
    assert figures["noise"] == pytest.approx(60.0) and figures["phase_margin"] == 50.0


def test_worst_figures_of_an_empty_analysis_fail():
    with pytest.raises(ValueError):
        worst_figures({"corners": {}, "area": ({}, 0.0)})


def test_the_drawn_divider_width_is_one_the_engine_can_choose():
    spec = read_spec(ROOT, "sg13g2")
    drawn = kit("sg13g2", built=False)
    assert drawn.divider_width == min(spec.design["divider"]["widths"])
    assert drawn.divider_width in drawn.dividers


def test_a_pass_length_other_than_the_measured_one_is_refused(tmp_path):
    root = copy_project(tmp_path, "sg13g2")
    path = root / "design" / "sg13g2" / "choices.toml"
    text = path.read_text()
    garbled = re.sub(r"\[pass\]\nl = [\d.]+\n", "[pass]\nl = 0.25\n", text, count=1)
    assert garbled != text
    path.write_text(garbled)
    result = godwit(root, "size", "--kit", "sg13g2")
    assert result.returncode == 2
    assert ("choices.toml: pass.l: 0.25 um is not one of the pass device's measured lengths, 0.13, 0.16, 0.2"
            in result.stderr), result.stderr


def test_a_device_driven_below_the_tables_is_named_by_its_saturation_check():
    # A load of gm/ID 8 in strong inversion drives M8 at slow_hot and 1 mA to 34 mV of VDS, below the
    # tables' least VDS of 0.05 V. The sizing reads it there, keeps its own VDS, and lists its
    # saturation check with the shortfall instead of stopping on the lookup.
    spec = read_spec(ROOT, "sg13g2")
    design = copy.deepcopy(spec.design)
    design["ota"]["load"] = {"l": 0.35, "gm_id": 8.0}
    found = outcome(dataclasses.replace(spec, design=design, study=()), GmId(ROOT, "sg13g2"),
                    load_passives(ROOT, "sg13g2"))
    assert "error" not in found, found.get("error")
    missed = [check for check in found["failed"]
              if check.name == "saturation M8" and check.corner == "slow_hot" and check.load == 0.001]
    assert missed and missed[0].value < 0 and missed[0].margin < -0.035


@pytest.mark.xfail(strict=True, reason="listed as godwit:miss:rhigh_flicker in signoff/pending")
def test_divider_noise_at_the_tap_against_ngspice(tmp_path):
    """A 5/10 divider of rhigh 2 um by 29.04 um units at 0.9 V and tt, 10 Hz to 100 kHz at the tap."""
    nodes = ["top"] + [f"n{i}" for i in range(1, 5)] + ["tap"] + [f"n{i}" for i in range(6, 10)] + ["0"]
    lines = ["* noise of a 5/10 rhigh divider", f".lib {MODELS}/cornerRES.lib res_typ", ".temp 27",
             "vt top 0 dc 0.9 ac 1"]
    lines += [f"xr{i} {nodes[i]} {nodes[i + 1]} 0 rhigh w=2e-6 l=29.04e-6" for i in range(10)]
    lines += [".control", "noise v(tap) vt dec 50 10 1e5", "setplot noise2", "print onoise_total", ".endc", ".end"]
    result = ngspice(tmp_path / "run", "noise", lines)
    found = [line.split("=")[1] for line in result.stdout.splitlines() if line.startswith("onoise_total")]
    assert found, result.stdout + result.stderr
    simulated = float(found[0])

    # the engine's divider term: 4kT R r (1 - r) over the band, R from the measured passives
    passives = load_passives(ROOT, "sg13g2")
    total = 10 * (passives.value("tt", "rhigh_w2", "ohm_end") + 29.04 * passives.value("tt", "rhigh_w2", "ohm_per_um"))
    predicted = math.sqrt(4 * 1.380649e-23 * 300.15 * total * 0.25 * (1e5 - 10))
    assert predicted == pytest.approx(9.25e-6, rel=0.02)
    assert simulated == pytest.approx(predicted, rel=0.02)
