import csv
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from godwit.char import COLUMNS, SUMMARY, conditions as char_conditions, flicker, read_summary, threshold, widths_name
from godwit.compare import compare
from godwit.devices import GmId
from godwit.errors import GodwitError
from godwit.kits import char_setup
from godwit.tables import Summary, load, read_table

ROOT = Path(__file__).resolve().parents[1]
CHAR = ROOT / "char"
KITS = ("sky130", "sg13g2")


def godwit(root, *args):
    return subprocess.run([sys.executable, "-m", "godwit", "--root", str(root), *args],
                          cwd=ROOT, capture_output=True, text=True)


def limits_root(tmp_path, kit="sky130", edit=None):
    """A project root holding only the kit's limits file, edited if asked."""
    (tmp_path / "signoff").mkdir()
    name = f"ldo_{kit}.limits.toml"
    text = (ROOT / "signoff" / name).read_text()
    (tmp_path / "signoff" / name).write_text(edit(text) if edit else text)
    # the crossings of the specs file are characterised and measured beside the locked corners
    (tmp_path / "specs").mkdir()
    shutil.copy(ROOT / "specs" / f"{kit}.toml", tmp_path / "specs")
    return tmp_path


# threshold extraction

def test_threshold_of_a_square_law_curve():
    vgs = np.arange(0.0, 1.8, 0.001)
    current = 1e-4 * np.clip(vgs - 0.45, 0, None) ** 2
    vth, steepest = threshold(vgs, current)
    assert vth == pytest.approx(0.45, abs=1e-3)
    assert steepest > 0.45


@pytest.mark.parametrize("theta", [0.0, 0.8])
def test_threshold_of_a_curve_with_a_subthreshold_tail(theta):
    vgs = np.arange(0.0, 1.8, 0.001)
    overdrive = vgs - 0.5
    smooth = 2 * 0.04 * np.log1p(np.exp(overdrive / (2 * 0.04)))
    current = 2e-4 * smooth ** 2 / (1 + theta * smooth)
    vth, _ = threshold(vgs, current)
    if theta == 0:
        assert vth == pytest.approx(0.5, abs=2e-3)
    else:
        # mobility falling with overdrive moves the steepest point down, and its tangent meets zero lower
        assert 0.4 < vth < 0.49


@pytest.mark.parametrize("steeper_first", [True, False])
def test_threshold_takes_the_steeper_of_two_segments(steeper_first):
    vgs = np.arange(0.0, 2.0, 0.001)
    # sqrt(ID) rises with slope 1 on one segment and 3 on the other
    slopes = (3.0, 1.0) if steeper_first else (1.0, 3.0)
    root = np.where(vgs < 0.4, 0.0,
                    np.where(vgs < 1.0, slopes[0] * (vgs - 0.4), slopes[0] * 0.6 + slopes[1] * (vgs - 1.0)))
    vth, steepest = threshold(vgs, root ** 2)
    if steeper_first:
        assert vth == pytest.approx(0.4, abs=2e-3) and steepest < 1.0
    else:
        assert vth == pytest.approx(1.0 - 0.6 / 3.0, abs=2e-3) and steepest > 1.0


@pytest.mark.parametrize("vgs, current", [
    ([0.0, 0.1], [0.0, 1e-6]),
    ([0.0, 0.2, 0.1], [0.0, 1e-6, 2e-6]),
    ([0.0, 0.1, 0.2], [1e-6, 1e-6, 1e-6]),
])
def test_threshold_refuses_a_curve_it_cannot_read(vgs, current):
    with pytest.raises(GodwitError, match="threshold: "):
        threshold(vgs, current)


# flicker coefficient

def spectrum(kf, af, width, length, white):
    frequency = 10.0 ** np.arange(0, 9)
    return frequency, np.sqrt(kf / (width * length * frequency ** af) + white)


@pytest.mark.parametrize("af", [0.84, 1.0])
def test_flicker_recovers_a_known_coefficient(af):
    frequency, density = spectrum(3e-10, af, 10.0, 2.0, 1e-16)
    kf, found = flicker(frequency, density, 10.0, 2.0)
    assert found == pytest.approx(af, rel=1e-3)
    assert kf == pytest.approx(3e-10, rel=1e-2)


def test_flicker_refuses_a_missing_point():
    frequency, density = spectrum(3e-10, 1.0, 10.0, 2.0, 1e-16)
    keep = ~np.isclose(frequency, 1e3)
    with pytest.raises(GodwitError, match="1000 Hz"):
        flicker(frequency[keep], density[keep], 10.0, 2.0)


def test_flicker_refuses_a_white_spectrum():
    frequency = 10.0 ** np.arange(0, 9)
    with pytest.raises(GodwitError, match="does not fall"):
        flicker(frequency, np.full(frequency.shape, 1e-8), 10.0, 2.0)


# synthetic tables

def write_table(path, peak=0.6, lengths=(0.5, 1.0), kit="test", condition="test", leak=None):
    """A small table whose gm/ID rises to a peak at VGS = peak and falls after it."""
    rows = []
    for l in lengths:
        for vds in (0.1, 0.5):
            for vsb in (0.0, 0.3):
                for vgs in np.round(np.arange(0.0, 1.5001, 0.025), 3):
                    smooth = 0.08 * math.log1p(math.exp((vgs - 0.4 - 0.1 * vsb) / 0.08))
                    # leak, if given, is a subthreshold current density at VGS = 0 rising 1 e-fold in 60 mV
                    tail = 1e-9 if leak is None else leak * math.exp(vgs / 0.06)
                    id_w = tail + 20.0 * smooth ** 2 / l
                    gm_id = max(25.0 - 40.0 * (vgs - peak) ** 2, 0.5)
                    rows.append((l, vds, vsb, vgs, id_w, gm_id, 0.1 / l, 0.4 + 0.1 * vsb, 0.05 + smooth))
    lines = [f"# written by godwit char --kit {kit}", f"# synthetic device at {condition} (test)", ",".join(COLUMNS)]
    lines += [",".join(f"{value:.6g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_threshold_of_a_curve_that_leaks_above_the_criterion_at_zero_is_extrapolated(tmp_path):
    from godwit.tables import THRESHOLD_DENSITY

    # the leak alone lies above 100 nA W/L at VGS = 0, as short SG13G2 devices do at ff and 125 C
    leak = 3 * THRESHOLD_DENSITY
    table = read_table(write_table(tmp_path / "device.csv", leak=leak))
    density = [(leak * math.exp(vgs / 0.06) + 20.0 * (0.08 * math.log1p(math.exp((vgs - 0.4) / 0.08))) ** 2 / 0.5)
               * 0.5 for vgs in (0.0, 0.025)]
    slope = (math.log(density[1]) - math.log(density[0])) / 0.025
    expected = -(math.log(density[0]) - math.log(THRESHOLD_DENSITY)) / slope
    assert -0.05 < expected < 0
    assert table.threshold(0.5, 0.1, 0.0) == pytest.approx(expected, rel=1e-3)
    assert read_table(write_table(tmp_path / "tight.csv")).threshold(0.5, 0.1, 0.0) > 0


@pytest.mark.parametrize("peak", [0.3, 0.9])
def test_gm_id_is_found_above_the_peak(tmp_path, peak):
    table = read_table(write_table(tmp_path / "device.csv", peak=peak))
    vgs = table.vgs_for(15.0, 0.5, 0.1, 0.0)
    assert vgs == pytest.approx(peak + math.sqrt(10.0 / 40.0), abs=2e-3)
    assert vgs > peak


def test_lookup_sizes_for_a_current(tmp_path):
    table = read_table(write_table(tmp_path / "device.csv"))
    point = table.point(10e-6, 1.0, 0.5, 0.0, vgs=0.8)
    found = table.at(1.0, 0.5, 0.0, 0.8)
    smooth = 0.08 * math.log1p(math.exp((0.8 - 0.4) / 0.08))
    assert point.w == pytest.approx(10e-6 / (1e-9 + 20.0 * smooth ** 2) * 1e6, rel=1e-5)
    assert point.gm == pytest.approx(found["gm_id"] * 10e-6)
    assert point.gds == pytest.approx(0.1 * 10e-6, rel=1e-6)


@pytest.mark.parametrize("query", [
    dict(l=0.499, vds=0.3, vsb=0.1, vgs=0.7),
    dict(l=1.001, vds=0.3, vsb=0.1, vgs=0.7),
    dict(l=0.7, vds=0.099, vsb=0.1, vgs=0.7),
    dict(l=0.7, vds=0.501, vsb=0.1, vgs=0.7),
    dict(l=0.7, vds=0.3, vsb=-0.001, vgs=0.7),
    dict(l=0.7, vds=0.3, vsb=0.301, vgs=0.7),
    dict(l=0.7, vds=0.3, vsb=0.1, vgs=-0.001),
    dict(l=0.7, vds=0.3, vsb=0.1, vgs=1.501),
])
def test_lookup_outside_the_table_is_refused(tmp_path, query):
    table = read_table(write_table(tmp_path / "device.csv"))
    with pytest.raises(GodwitError, match="outside the table's range"):
        table.at(**query)


@pytest.mark.parametrize("gm_id", [25.01, 0.49])
def test_gm_id_outside_the_table_is_refused(tmp_path, gm_id):
    table = read_table(write_table(tmp_path / "device.csv"))
    with pytest.raises(GodwitError, match="gm/ID .* outside the table's range"):
        table.vgs_for(gm_id, 0.7, 0.3, 0.0)


GARBLE = {
    "not_a_number": (lambda lines: lines[:5] + [lines[5].replace(",", ",x", 1)] + lines[6:], "line 6: vds is not a number"),
    "short_row": (lambda lines: lines[:5] + [lines[5].rsplit(",", 1)[0]] + lines[6:], "fields"),
    "missing_row": (lambda lines: lines[:5] + lines[6:], "grid"),
    "repeated_row": (lambda lines: lines[:5] + [lines[4]] + lines[6:], "grid"),
    "header": (lambda lines: lines[:2] + [lines[2].replace("gm_id", "gmid")] + lines[3:], "header"),
    "no_generator": (lambda lines: lines[1:], "godwit char"),
    "not_finite": (lambda lines: lines[:5] + [lines[5].rsplit(",", 1)[0] + ",nan"] + lines[6:], "finite"),
}


@pytest.mark.parametrize("garble", sorted(GARBLE))
def test_garbled_table_names_the_file(tmp_path, garble):
    path = write_table(tmp_path / "device.csv")
    edit, words = GARBLE[garble]
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(GodwitError, match=words) as error:
        read_table(path)
    assert str(path) in str(error.value)


def test_missing_table_names_the_file(tmp_path):
    folder = tmp_path / "char" / "sky130" / "tt"
    folder.mkdir(parents=True)
    write_table(folder / "nfet_01v8.csv", kit="sky130", condition="tt")
    with pytest.raises(GodwitError, match="pfet_01v8.csv: no such file"):
        load(tmp_path, "sky130", "tt")


@pytest.mark.parametrize("kit, condition", [("sg13g2", "tt"), ("sky130", "ss"), ("sky130", "t")])
def test_table_of_another_kit_or_condition_is_refused(tmp_path, kit, condition):
    folder = tmp_path / "char" / "sky130" / "tt"
    folder.mkdir(parents=True)
    for device in char_setup("sky130").devices:
        write_table(folder / f"{device.name}.csv", kit=kit, condition=condition)
    with pytest.raises(GodwitError, match="do not name kit sky130 and condition tt"):
        load(tmp_path, "sky130", "tt")


def test_empty_condition_is_refused():
    with pytest.raises(GodwitError, match="no such condition"):
        load(ROOT, "sky130", "")


@pytest.mark.parametrize("current", [1e-9, math.inf, -1e-6])
def test_width_below_the_kit_minimum_or_a_bad_current_is_refused(current):
    table = load(ROOT, "sky130", "tt")["nfet_01v8"]
    with pytest.raises(GodwitError, match="minimum of 0.42 um|must be positive"):
        table.point(current, 1.0, 0.9, 0.0, gm_id=10)


def test_gm_id_far_below_threshold_is_not_taken_for_the_peak():
    table = load(ROOT, "sg13g2", "tt")["sg13_lv_pmos"]
    point = table.point(1e-6, 1.0, 1.3, 0.6, gm_id=10)
    assert point.vgs > table.threshold(1.0, 1.3, 0.6)
    with pytest.raises(GodwitError, match="gm/ID 100 is outside"):
        table.point(1e-6, 1.0, 1.3, 0.6, gm_id=100)


def test_missing_condition_names_the_folder(tmp_path):
    with pytest.raises(GodwitError, match="char/sky130/nocorner: no such condition"):
        load(tmp_path, "sky130", "nocorner")


# summary

def test_summary_interpolates_in_log_length_in_either_row_order(tmp_path):
    rows = [["nfet_01v8", "tt", "tt", "27", "1.8", l, "0.9", vth, vth, "2e-4", "1e-5", "3e-10", "1", "1e-6"]
            for l, vth in (("1", "0.6"), ("4", "0.4"))]
    for order in (rows, rows[::-1]):
        path = tmp_path / "summary.csv"
        path.write_text("# written by godwit char --kit sky130\n" + ",".join(SUMMARY) + "\n"
                        + "\n".join(",".join(row) for row in order) + "\n")
        assert Summary(path).value("nfet_01v8", "tt", "vth", 2.0) == pytest.approx(0.5)
        with pytest.raises(GodwitError, match="outside the summary's range"):
            Summary(path).value("nfet_01v8", "tt", "vth", 4.01)


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace("beta_prime", "beta"), "header"),
    (lambda text: text.replace(",0.9,", ",x,", 1), "vds is not a number"),
    (lambda text: text.replace(",0.9,", ",", 1), "fields"),
    (lambda text: text.replace(",0.9,", ",inf,", 1), "vds is not finite"),
    (lambda text: text.split("\n", 1)[1], "godwit char"),
    (lambda text: text + text.splitlines()[3] + "\n", "holds L 0.15 twice"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("nfet_01v8,tt,tt,27,1.8,1,")) + "\n",
     "nfet_01v8 at tt holds 11 lengths"),
    (lambda text: text.replace("nfet_01v8,tt,tt,27,1.8,1,", "nfet_01v8,tt,ff,27,1.8,1,", 1), "condition tt"),
])
def test_garbled_summary_names_the_file(tmp_path, edit, words):
    path = tmp_path / "summary.csv"
    path.write_text(edit((CHAR / "sky130" / "summary.csv").read_text()))
    with pytest.raises(GodwitError, match=words) as error:
        read_summary(path)
    assert str(path) in str(error.value)


# the command's refusals, before any run

def test_unknown_kit_is_refused(tmp_path):
    root = limits_root(tmp_path)
    result = godwit(root, "char", "--kit", "nokit")
    assert result.returncode == 2
    assert "--kit" in result.stderr and "nokit" in result.stderr
    assert not (root / "char").exists()


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace('process = "ss"\n', "", 1), "corner[1].process"),
    (lambda text: text.replace("vdd = 1.89\n", "", 1), "corner[2].vdd"),
    (lambda text: text.replace("[[corner]]", "[[corners]]"), "missing key corner"),
    (lambda text: text.replace('process = "ss"', 'process = "zz"', 1), "process 'zz'"),
    (lambda text: text.replace("temp = 125", 'temp = "hot"', 1), "temp must be a number"),
    (lambda text: text.replace("[[corner]]", "[[corner", 1), "not valid TOML"),
])
def test_bad_corner_names_the_file_and_key(tmp_path, edit, words):
    root = limits_root(tmp_path, edit=edit)
    result = godwit(root, "char", "--kit", "sky130")
    assert result.returncode == 2
    assert "ldo_sky130.limits.toml" in result.stderr and words in result.stderr, result.stderr
    assert not (root / "char").exists()


def test_missing_limits_file_is_named(tmp_path):
    result = godwit(tmp_path, "char", "--kit", "sg13g2")
    assert result.returncode == 2
    assert "ldo_sg13g2.limits.toml: no such file" in result.stderr
    assert not (tmp_path / "char").exists()


@pytest.mark.parametrize("option, value", [
    ("--condition", "nocorner"), ("--device", "nodevice"), ("--jobs", "-1"), ("--jobs", "0"),
    ("--condition", ""), ("--device", ""),
])
def test_bad_option_is_refused(tmp_path, option, value):
    root = limits_root(tmp_path)
    result = godwit(root, "char", "--kit", "sky130", option, value)
    assert result.returncode == 2
    assert option in result.stderr and value in result.stderr
    assert not (root / "char").exists()


def test_every_condition_is_tabled():
    for kit in KITS:
        names = {name for device in char_setup(kit).devices for name in (f"{device.name}.csv", widths_name(device.name))}
        conditions = sorted(path.name for path in (CHAR / kit).iterdir() if path.is_dir())
        # the locked corners, the process corners at 27 C, and the crossings at a process and
        # temperature of their own
        assert conditions == sorted(["tt", "slow_hot", "fast_cold", "ss", "ff", "sf", "fs", "ff_hot_low", "ss_cold",
                                     "sf_hot", "sf_cold", "fs_hot", "fs_cold"])
        assert conditions == sorted(condition.name for condition in char_conditions(char_setup(kit), ROOT))
        for condition in conditions:
            files = {path.name for path in (CHAR / kit / condition).iterdir()}
            assert files == names, (kit, condition)
            for name in files:
                assert (CHAR / kit / condition / name).stat().st_size <= 1_000_000
        summary = read_summary(CHAR / kit / "summary.csv")
        assert len(summary) == len(conditions) * len(char_setup(kit).devices) * len(char_setup(kit).lengths)


# the committed tables are rebuilt from source, one condition of one device per kit

REBUILD = {"sky130": ("slow_hot", "pfet_01v8"), "sg13g2": ("fast_cold", "sg13_lv_nmos")}
# every value is printed to five digits, so a rebuild may differ by one unit in the last
REBUILD_TOLERANCE = 2e-4


def numbers(path):
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    return lines[0], [line.split(",") for line in lines[1:]]


@pytest.mark.parametrize("kit", KITS)
def test_rebuilt_table_equals_the_committed_one(tmp_path, kit):
    condition, device = REBUILD[kit]
    root = limits_root(tmp_path, kit)
    result = godwit(root, "char", "--kit", kit, "--condition", condition, "--device", device, "--jobs", "1")
    assert result.returncode == 0, result.stderr
    assert f"{kit} {condition} {device} done" in result.stdout
    # a shift near zero is printed to five digits of its own, so it may differ by a microvolt
    for name, floor in ((f"{device}.csv", 0), (widths_name(device), 1e-6)):
        fresh_header, fresh = numbers(root / "char" / kit / condition / name)
        committed_header, committed = numbers(CHAR / kit / condition / name)
        assert fresh_header == committed_header and len(fresh) == len(committed), name
        assert np.allclose(np.array(fresh, float), np.array(committed, float), rtol=REBUILD_TOLERANCE, atol=floor), name

    ours = [row for row in read_summary(root / "char" / kit / "summary.csv")]
    theirs = [row for row in read_summary(CHAR / kit / "summary.csv")
              if row["condition"] == condition and row["device"] == device]
    assert len(ours) == len(theirs) == len(char_setup(kit).lengths)
    for mine, other in zip(ours, theirs):
        for key in SUMMARY[3:]:
            assert mine[key] == pytest.approx(other[key], rel=REBUILD_TOLERANCE), (key, mine["l"])


# each kind of figure against a second simulation

@pytest.fixture(scope="module", params=KITS)
def comparison(request, tmp_path_factory):
    kit = request.param
    return kit, compare(kit, ROOT, tmp_path_factory.mktemp(f"compare_{kit}"))


def test_each_figure_is_within_its_bound(comparison):
    kit, rows = comparison
    figures = {(row[0], row[1]) for row in rows}
    assert figures == {(device.name, figure) for device in char_setup(kit).devices
                       for figure in ("vth", "beta_prime", "gm_id", "flicker")}
    bounds = {"vth": 50, "beta_prime": 10, "gm_id": 2, "flicker": 20}
    for device, figure, point, tabled, simulated, error, bound, unit in rows:
        assert bound == bounds[figure]
        assert abs(error) <= bound, f"{kit} {device} {figure}: {error:+.2f} {unit} at {point}"


def test_committed_comparisons_are_those_of_a_fresh_run(comparison):
    kit, rows = comparison
    with open(CHAR / kit / "comparisons.csv") as handle:
        committed = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    assert len(committed) == len(rows)
    for row, fresh in zip(committed, rows):
        assert (row["device"], row["figure"]) == fresh[:2]
        assert float(row["tabled"]) == pytest.approx(fresh[3], rel=1e-4)
        assert float(row["simulated"]) == pytest.approx(fresh[4], rel=1e-4)


@pytest.mark.parametrize("error, status", [(9.99, 0), (10.01, 2), (-10.01, 2)])
def test_compare_fails_when_a_figure_is_outside_its_bound(tmp_path, monkeypatch, capsys, error, status):
    import godwit.__main__ as cli

    rows = [("nfet_01v8", "vth", "point", 0.6, 0.61, -10.0, 50, "mV"),
            ("nfet_01v8", "beta_prime", "point", 1.0, 1.0, error, 10, "%")]
    monkeypatch.setattr(cli, "run_compare", lambda kit, root, work: rows)
    (tmp_path / "char" / "sky130").mkdir(parents=True)
    assert cli.main(["--root", str(tmp_path), "compare", "--kit", "sky130"]) == status
    if status:
        assert "comparisons.csv: outside its bound: nfet_01v8 beta_prime" in capsys.readouterr().err


def test_vth_error_has_the_sense_it_is_given_in(comparison):
    kit, rows = comparison
    for device, figure, point, tabled, simulated, error, bound, unit in rows:
        if figure == "vth":
            assert error == pytest.approx(1e3 * (tabled - simulated))
        else:
            assert error == pytest.approx(100 * (tabled / simulated - 1))


# between SKY130's shortest lengths the threshold moves by over 100 mV, and the
# interpolated gm/ID misses a direct operating point by about 3.5 %
SHORT = pytest.mark.xfail(strict=True, reason="listed as godwit:miss:gmid_short_length in signoff/pending")


@SHORT
def test_gm_id_between_short_lengths_is_within_two_percent(tmp_path):
    from godwit.char import Condition, operate
    from godwit.ngspice import prepare

    kit_setup = char_setup("sky130")
    device = next(device for device in kit_setup.devices if device.name == "pfet_01v8")
    length, vds, vsb = 0.165, 0.45, 0.15
    vgs = Summary(CHAR / "sky130" / "summary.csv").value(device.name, "tt", "vth", length) + 0.2123
    found = operate(kit_setup, Condition("tt", "tt", 1.8, 27), device, prepare(kit_setup, tmp_path / "run"),
                    [(kit_setup.width, length, vgs, vds, vsb)], noise=False)[0]
    tabled = load(ROOT, "sky130", "tt")[device.name].at(length, vds, vsb, vgs)["gm_id"]
    assert abs(100 * (tabled / (found["gm"] / found["id"]) - 1)) <= 2


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace(",simulated,", ",second,", 1), "header"),
    (lambda text: text.replace(",50,mV", ",fifty,mV", 1), "row 2"),
    (lambda text: "\n".join(line for line in text.splitlines() if line.startswith("#") or "bound" in line), "no rows"),
])
def test_garbled_comparisons_name_the_file(tmp_path, edit, words):
    from godwit.chardoc import document

    for kit in KITS:
        shutil.copytree(CHAR / kit, tmp_path / "char" / kit)
    path = tmp_path / "char" / "sg13g2" / "comparisons.csv"
    path.write_text(edit(path.read_text()))
    with pytest.raises(GodwitError, match=words) as error:
        document(tmp_path)
    assert str(path) in str(error.value)


def test_committed_document_is_that_of_the_committed_tables():
    from godwit.chardoc import document

    for name, text in document(ROOT).items():
        assert (ROOT / name).read_text() == text, name


# cases where the lookup misses a direct operating point, found by probing the tables

def direct(kit, device_name, points, noise=False, folder=None):
    from godwit.char import Condition, operate
    from godwit.ngspice import prepare

    kit_setup = char_setup(kit)
    device = next(device for device in kit_setup.devices if device.name == device_name)
    condition = Condition("tt", "tt", kit_setup.supply, 27)
    return operate(kit_setup, condition, device, prepare(kit_setup, folder), points, noise=noise)


VDS_MIDPOINT = pytest.mark.xfail(strict=True, reason="listed as godwit:miss:gmid_vds_midpoint in signoff/pending")


@VDS_MIDPOINT
@pytest.mark.parametrize("kit, device, l, vds, vgs", [
    ("sky130", "nfet_01v8", 1.0, 0.1, 0.6482),
    ("sky130", "nfet_01v8", 4.0, 0.45, 1.0065),
    ("sky130", "pfet_01v8", 4.0, 0.45, 1.5339),
    ("sg13g2", "sg13_lv_nmos", 4.0, 0.225, 0.4422),
])
def test_gm_id_between_tabled_drain_voltages_is_within_two_percent(tmp_path, kit, device, l, vds, vgs):
    found = direct(kit, device, [(10.0, l, vgs, vds, 0.0)], folder=tmp_path / "run")[0]
    tabled = load(ROOT, kit, "tt")[device].at(l, vds, 0.0, vgs)["gm_id"]
    assert abs(100 * (tabled / (found["gm"] / found["id"]) - 1)) <= 2


NARROW = pytest.mark.xfail(strict=True, reason="listed as godwit:miss:narrow_width in signoff/pending")


@pytest.mark.parametrize("kit, device, current, l, vds, vsb, gm_id", [
    pytest.param("sky130", "nfet_01v8", 10e-6, 1.0, 0.45, 0.0, 5.0, marks=NARROW),
    ("sg13g2", "sg13_lv_nmos", 10e-6, 0.84, 0.375, 0.15, 15.5),
])
def test_sized_width_carries_its_current(tmp_path, kit, device, current, l, vds, vsb, gm_id):
    # sized by the gm/ID path, which reads a finger narrower than the tables' with the width correction
    point = GmId(ROOT, kit).size("nfet", "tt", current, l, vds, vsb, gm_id=gm_id)
    assert point.w < char_setup(kit).width
    found = direct(kit, device, [(point.w, l, point.vgs, vds, vsb)], folder=tmp_path / "run")[0]
    assert found["id"] == pytest.approx(current, rel=0.02)


FLICKER = pytest.mark.xfail(strict=True, reason="listed as godwit:miss:flicker_other_sizes in signoff/pending")


@FLICKER
@pytest.mark.parametrize("kit, device, width, length", [
    ("sky130", "nfet_01v8", 1.0, 0.165),
    ("sky130", "pfet_01v8", 0.5, 1.5),
    ("sg13g2", "sg13_lv_pmos", 40.0, 1.5),
    ("sg13g2", "sg13_lv_pmos", 100.0, 8.0),
])
def test_flicker_coefficient_predicts_other_sizes_within_twenty_percent(tmp_path, kit, device, width, length):
    summary = Summary(CHAR / kit / "summary.csv")
    vgs = summary.value(device, "tt", "vth", length) + 0.2
    vds = char_setup(kit).vds_threshold
    found = direct(kit, device, [(width, length, vgs, vds, 0.0)], noise=True, folder=tmp_path / "run")[0]
    at10 = float(found["density"][np.flatnonzero(np.isclose(found["frequency"], 10.0))[0]]) ** 2
    kf, af = (summary.value(device, "tt", key, length) for key in ("kf", "af"))
    assert abs(100 * (kf / (width * length * 10.0 ** af) / at10 - 1)) <= 20
