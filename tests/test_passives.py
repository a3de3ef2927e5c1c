import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from godwit.errors import GodwitError
from godwit.passives import Passives, load_passives, read_passives

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "char" / "sky130" / "passives.csv"
# values are printed to six digits, so a rebuild may differ by one unit in the last
REBUILD_TOLERANCE = 1e-4


def godwit(root, *args):
    return subprocess.run([sys.executable, "-m", "godwit", "--root", str(root), *args],
                          cwd=ROOT, capture_output=True, text=True)


def limits_root(tmp_path, edit=None):
    (tmp_path / "signoff").mkdir()
    text = (ROOT / "signoff" / "ldo_sky130.limits.toml").read_text()
    (tmp_path / "signoff" / "ldo_sky130.limits.toml").write_text(edit(text) if edit else text)
    # the crossings of the specs file are characterised and measured beside the locked corners
    (tmp_path / "specs").mkdir()
    shutil.copy(ROOT / "specs" / "sky130.toml", tmp_path / "specs")
    return tmp_path


# the reader

@pytest.mark.parametrize("edit, words", [
    (lambda lines: lines[:3] + [lines[3].rsplit(",", 2)[0] + ",fifty,ohm/um"] + lines[4:],
     "line 4: value is not a number"),
    (lambda lines: lines[:3] + [lines[3].rsplit(",", 1)[0]] + lines[4:], "line 4 has 4 fields"),
    (lambda lines: lines[:3] + [lines[3].rsplit(",", 2)[0] + ",nan,ohm/um"] + lines[4:], "not finite"),
    (lambda lines: lines[:2] + [lines[2].replace("quantity", "figure")] + lines[3:], "header"),
    (lambda lines: lines[1:], "godwit passives"),
    (lambda lines: lines + [lines[3]], "repeats"),
])
def test_garbled_file_names_the_file(tmp_path, edit, words):
    path = tmp_path / "passives.csv"
    path.write_text("\n".join(edit(COMMITTED.read_text().splitlines())) + "\n")
    with pytest.raises(GodwitError, match=words) as error:
        read_passives(path)
    assert str(path) in str(error.value)


def test_missing_row_names_the_corner_and_key(tmp_path):
    path = tmp_path / "passives.csv"
    path.write_text("".join(line for line in COMMITTED.read_text().splitlines(keepends=True)
                            if not line.startswith("slow_hot,cap_mim_m3_1,f_per_um2,")))
    passives = Passives(path)
    assert passives.value("tt", "cap_mim_m3_1", "f_per_um2") > 0
    with pytest.raises(GodwitError, match="no row for corner slow_hot, cap_mim_m3_1 f_per_um2") as error:
        passives.value("slow_hot", "cap_mim_m3_1", "f_per_um2")
    assert str(path) in str(error.value)


# the command's refusals, before any run

@pytest.mark.parametrize("kit, words", [("nokit", "unknown kit 'nokit'")])
def test_other_kits_are_refused(tmp_path, kit, words):
    root = limits_root(tmp_path)
    result = godwit(root, "passives", "--kit", kit)
    assert result.returncode == 2
    assert words in result.stderr, result.stderr
    assert not (root / "char").exists() and not (root / "build").exists()
    with pytest.raises(GodwitError, match=words):
        load_passives(ROOT, kit)


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace("vdd = 1.89\n", "", 1), "corner[2].vdd"),
    (lambda text: text.replace('res = "high"', 'res = "medium"', 1), "corner slow_hot: res 'medium'"),
    (lambda text: text.replace('cap = "low"', "", 1), "res_low__cap_typical.spice: no such file"),
    (lambda text: text.replace("[[corner]]", "[[corners]]"), "missing key corner"),
])
def test_bad_corner_is_named(tmp_path, edit, words):
    root = limits_root(tmp_path, edit)
    result = godwit(root, "passives", "--kit", "sky130")
    assert result.returncode == 2
    assert words in result.stderr, result.stderr
    assert not (root / "char").exists()


# the committed figures

def test_committed_figures_are_those_of_the_kit():
    passives = load_passives(ROOT, "sky130")
    for corner in ("tt", "slow_hot", "fast_cold"):
        for element, quantity in (("res_xhigh_po_1p41", "ohm_per_um"), ("pfet_01v8_l0.15", "cgg_total"),
                                  ("pfet_01v8_l0.18", "cgg_total"), ("pfet_01v8_l0.22", "cgg_total")):
            assert passives.value(corner, element, quantity) > 0

    # about 2 kOhm per square on the xhigh_po sheet
    def resistance(corner):
        return (passives.value(corner, "res_xhigh_po_1p41", "ohm_end")
                + 14 * passives.value(corner, "res_xhigh_po_1p41", "ohm_per_um"))
    assert resistance("tt") == pytest.approx(2000 * 14 / 1.41, rel=0.15)
    assert resistance("slow_hot") > resistance("tt") > resistance("fast_cold")

    # about 2 fF/um^2 of MIM
    width, length = 30, 17
    mim = (passives.value("tt", "cap_mim_m3_1", "f_per_um2") * width * length
           + passives.value("tt", "cap_mim_m3_1", "f_per_um") * 2 * (width + length))
    assert 0.9e-12 < mim < 1.2e-12


def test_rebuilt_file_equals_the_committed_one(tmp_path):
    root = limits_root(tmp_path)
    result = godwit(root, "passives", "--kit", "sky130")
    assert result.returncode == 0, result.stderr
    assert "sky130 fast_cold done" in result.stdout
    fresh, committed = read_passives(root / "char" / "sky130" / "passives.csv"), read_passives(COMMITTED)
    assert [row[:3] + row[4:] for row in fresh] == [row[:3] + row[4:] for row in committed]
    for mine, other in zip(fresh, committed):
        assert mine[3] == pytest.approx(other[3], rel=REBUILD_TOLERANCE), mine[:3]
