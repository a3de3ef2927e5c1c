import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from godwit.errors import GodwitError
from godwit.kits import char_setup, kit
from godwit.operating import Operating, load_operating, measure, read_bench, read_cell, read_operating
from godwit.passives import corners

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "sky130"
COMMITTED = DESIGN / "operating.csv"
# values are printed to six digits, so a rerun may differ by one unit in the last
RERUN_TOLERANCE = 1e-4


def godwit(root, *args):
    return subprocess.run([sys.executable, "-m", "godwit", "--root", str(root), *args],
                          cwd=ROOT, capture_output=True, text=True)


# the reader

@pytest.mark.parametrize("edit, words", [
    (lambda lines: lines[:3] + [lines[3].rsplit(",", 1)[0] + ",0.5V"] + lines[4:], "line 4: value is not a number"),
    (lambda lines: lines[:3] + [lines[3].rsplit(",", 1)[0]] + lines[4:], "line 4 has 5 fields"),
    (lambda lines: lines[:2] + [lines[2].replace("quantity", "figure")] + lines[3:], "header"),
    (lambda lines: lines[1:], "godwit operating"),
])
def test_garbled_file_names_the_file(tmp_path, edit, words):
    path = tmp_path / "operating.csv"
    path.write_text("\n".join(edit(COMMITTED.read_text().splitlines())) + "\n")
    with pytest.raises(GodwitError, match=words) as error:
        read_operating(path)
    assert str(path) in str(error.value)


# the command's refusals, before any run

@pytest.mark.parametrize("kit_name, words", [("nokit", "unknown kit 'nokit'"),
                                             ("sg13g2", "the sg13g2 regulator netlist is not built yet")])
def test_other_kits_are_refused(tmp_path, kit_name, words):
    result = godwit(tmp_path, "operating", "--kit", kit_name)
    assert result.returncode == 2
    assert words in result.stderr, result.stderr
    assert not any(tmp_path.iterdir())
    with pytest.raises(GodwitError, match=words):
        load_operating(ROOT, kit_name)


def test_missing_bench_parameters_are_named(tmp_path):
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "ldo_sky130.limits.toml", tmp_path / "signoff")
    (tmp_path / "design" / "sky130").mkdir(parents=True)
    shutil.copy(DESIGN / "rfc_ldo.spice", tmp_path / "design" / "sky130")
    result = godwit(tmp_path, "operating", "--kit", "sky130")
    assert result.returncode == 2
    assert f"{tmp_path / 'design' / 'sky130' / 'bench.inc'}: no such file" in result.stderr, result.stderr
    assert not (tmp_path / "build").exists()
    assert not (tmp_path / "design" / "sky130" / "operating.csv").exists()


# the committed figures

def test_committed_point_at_tt_and_1_ma():
    operating = load_operating(ROOT, "sky130")

    def device(name, quantity):
        return operating.device("tt", "1m", name, quantity)

    # about 286 kOhm of divider beside the load
    passes = [name for name in operating.devices() if name.startswith("XMP")]
    assert len(passes) >= 2
    assert sum(device(name, "id") for name in passes) == pytest.approx(1e-3 + 1.4 / 286e3, rel=0.02)
    assert operating.node("tt", "1m", "vout") == pytest.approx(1.4, rel=0.01)

    ota = [name for name in operating.devices() if name.startswith("Xota.")]
    assert len(ota) == 17
    for name in ota:
        assert device(name, "vds") > device(name, "vdsat"), name
    for name in ("XM1a", "XM1b", "XM2a", "XM2b"):
        assert device(f"Xota.{name}", "id") == pytest.approx(device("Xota.XM0", "id") / 4, rel=0.05), name


def test_rerun_equals_the_committed_point(tmp_path):
    kit_setup = char_setup("sky130")
    corner = next(corner for corner in corners(kit_setup, ROOT) if corner.name == "tt")
    cell = read_cell(DESIGN / "rfc_ldo.spice", kit("sky130"))
    vout, vref = read_bench(DESIGN / "bench.inc")
    fresh = measure(kit_setup, cell, corner, "1m", vout, vref, tmp_path / "tt_1m")

    committed = [row[2:] for row in Operating(COMMITTED).rows if row[:2] == ("tt", "1m")]
    assert sorted(row[:3] for row in fresh) == sorted(row[:3] for row in committed)
    values = {row[:3]: row[3] for row in committed}
    for *key, value in fresh:
        assert value == pytest.approx(values[tuple(key)], rel=RERUN_TOLERANCE, abs=1e-12), key
