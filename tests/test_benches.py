import math
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CONFIG = "signoff/ldo_sky130.toml"
BENCH_INC = "build/design/sky130/bench.inc"
BOLTZMANN = 1.380649e-23
BENCHES = ("load", "iq", "stb", "noise", "psrr", "tran", "startup")


def project(tmp_path, schematic=None):
    """A copy of the benches, the committed views in the place of the built ones and the configuration, with
    the schematic swapped if asked."""
    shutil.copytree(ROOT / "benches", tmp_path / "benches")
    built = tmp_path / "build" / "design" / "sky130"
    built.mkdir(parents=True)
    for name in ("bench.inc", "rfc_ldo.spice"):
        shutil.copy(ROOT / "design" / "sky130" / name, built / name)
    if schematic:
        shutil.copy(schematic, built / "rfc_ldo.spice")
    (tmp_path / "signoff").mkdir()
    for name in ("ldo_sky130.toml", "ldo_sky130.limits.toml"):
        shutil.copy(ROOT / "signoff" / name, tmp_path / "signoff" / name)
    return tmp_path


def simulate(root, bench, corner="tt", iload=None):
    command = ["signoff", "sim", CONFIG, bench, "--schematic", "--corner", corner]
    if iload:
        command += ["--at", f"iload={iload}"]
    return subprocess.run(command, cwd=root, capture_output=True, text=True)


def summary(result, bench, corner="tt", iload=None):
    """The line that signoff sim prints for one run, after its label."""
    label = f"{bench} {corner}" + (f" iload={iload}" if iload else "")
    for line in result.stdout.splitlines():
        if line.startswith(label + ": "):
            return line[len(label) + 2:]
    raise AssertionError(f"no line for {label} in:\n{result.stdout}{result.stderr}")


def figures(result, bench, corner="tt", iload=None):
    text = summary(result, bench, corner, iload)
    found = dict(re.findall(r"(\w+)=([-+\d.e]+)(?:,|$)", text))
    assert found, f"{bench} {corner} printed no figure: {text}"
    return {name: float(value) for name, value in found.items()}


def corner_temperature(name):
    limits = tomllib.loads((ROOT / "signoff" / "ldo_sky130.limits.toml").read_text())
    return next(corner["temp"] for corner in limits["corner"] if corner["name"] == name)


# divider noise against the hand figure

@pytest.mark.parametrize("corner", ["tt", "slow_hot"])
def test_divider_noise_matches_hand_figure(tmp_path, corner):
    root = project(tmp_path)
    values = figures(simulate(root, "noise", corner, "20m"), "noise", corner, "20m")
    rf = values["divider_rf_kohm"] * 1e3
    rin = values["divider_rin_kohm"] * 1e3
    kelvin = corner_temperature(corner) + 273.15
    hand = math.sqrt(4 * BOLTZMANN * kelvin * rf * rin / (rf + rin)) * (rf + rin) / rin
    assert values["divider_nv"] * 1e-9 == pytest.approx(hand, rel=0.05)

    # Far below the crossover the loop passes the added source to vout at unity gain.
    assert values["vn_divider_uvrms"] * 1e-6 == pytest.approx(hand * math.sqrt(100e3 - 10), rel=0.05)


# phase margin of ideal loops

@pytest.mark.parametrize("case, margin", [("loop_pm60.spice", 60.0), ("loop_pm_minus50.spice", -50.0)])
def test_phase_margin_keeps_its_sign(tmp_path, case, margin):
    root = project(tmp_path, CASES / case)
    values = figures(simulate(root, "stb", "tt", "1m"), "stb", "tt", "1m")
    assert values["pm_deg"] == pytest.approx(margin, abs=1.0)
    assert values["ugf_hz"] == pytest.approx(100e3, rel=0.02)
    assert math.copysign(1, values["gm_db"]) == math.copysign(1, margin)


# bench.inc that is missing or garbled

GARBLED = {
    "ratio_missing": ".param vout_nom=1.4 vref_nom=0.4\n",
    "inconsistent": ".param vout_nom=1.4 vref_nom=0.5 ratio=0.285714286\n",
    "renamed": ".param vout=1.4 vref=0.4 ratio=0.285714286\n",
    "not_a_number": ".param vout_nom=1.4 vref_nom=abc ratio=0.285714286\n",
    "cut_short": ".param vout_nom=1.4 vref_\n",
    "stray_text": "values follow\n.param vout_nom=1.4 vref_nom=0.4 ratio=0.285714286\n",
    "empty": "",
}


# signoff pastes the included text into the deck, so an ngspice parse error in it
# cannot name the file; godwit check names it before the sign-off instead
UNNAMED = {"not_a_number", "cut_short", "stray_text"}
MISS = pytest.mark.xfail(strict=True, reason="listed as godwit:miss:bench_inc_parse_error in signoff/pending")


@pytest.mark.parametrize("garble", [pytest.param(name, marks=MISS) if name in UNNAMED else name for name in sorted(GARBLED)])
def test_garbled_bench_inc_is_named(tmp_path, garble):
    root = project(tmp_path)
    (root / BENCH_INC).write_text(GARBLED[garble])
    result = simulate(root, "iq", "tt", "1m")
    assert result.returncode != 0
    assert "iq_ua=" not in result.stdout
    assert BENCH_INC in result.stdout + result.stderr, result.stdout + result.stderr


@pytest.mark.parametrize("bench", BENCHES)
def test_missing_bench_inc_is_named(tmp_path, bench):
    root = project(tmp_path)
    (root / BENCH_INC).unlink()
    result = simulate(root, bench, "tt", None if bench in ("load", "tran") else "1m")
    assert result.returncode != 0
    assert BENCH_INC in result.stdout + result.stderr, result.stdout + result.stderr


@pytest.mark.parametrize("bench", BENCHES)
def test_incomplete_bench_inc_is_named(tmp_path, bench):
    root = project(tmp_path)
    (root / BENCH_INC).write_text(GARBLED["ratio_missing"])
    result = simulate(root, bench, "tt", None if bench in ("load", "tran") else "1m")
    assert result.returncode != 0
    assert BENCH_INC in result.stdout + result.stderr, result.stdout + result.stderr


# no bench passes on a point that does not regulate

@pytest.mark.parametrize("bench", BENCHES)
def test_unregulated_point_fails(tmp_path, bench):
    root = project(tmp_path, CASES / "unregulated.spice")
    iload = None if bench in ("load", "tran") else "1m"
    result = simulate(root, bench, "tt", iload)
    text = summary(result, bench, "tt", iload)
    assert result.returncode != 0
    assert "no regulating operating point" in text or "outside 2 %" in text, text


@pytest.mark.parametrize("bench", [name for name in BENCHES if name != "startup"])
def test_an_output_21_mv_off_at_the_tap_does_not_regulate(tmp_path, bench):
    root = project(tmp_path, CASES / "output_off_21mv.spice")
    iload = None if bench in ("load", "tran") else "1m"
    result = simulate(root, bench, "tt", iload)
    assert result.returncode != 0
    assert "no regulating operating point" in summary(result, bench, "tt", iload)


def test_an_output_19_mv_off_at_the_tap_regulates(tmp_path):
    root = project(tmp_path, CASES / "output_off_19mv.spice")
    result = simulate(root, "iq", "tt", "1m")
    assert "no regulating operating point" not in result.stdout + result.stderr
    assert "iq_ua" in figures(result, "iq", "tt", "1m")
