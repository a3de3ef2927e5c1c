import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    root = tmp_path_factory.mktemp("project")
    for folder in ("godwit", "layout"):
        shutil.copytree(ROOT / folder, root / folder, ignore=shutil.ignore_patterns("__pycache__"))
    # the layout is drawn from the views that the build writes, here the committed ones
    shutil.copytree(ROOT / "design" / "sky130", root / "build" / "design" / "sky130")
    (root / "build" / "gds" / "devices").mkdir(parents=True)
    script = root / "layout" / "sky130" / "rfc_ldo.py"
    subprocess.run([sys.executable, str(script), "--plan"], check=True, capture_output=True)
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(root / "layout" / "sky130" / "devices.tcl")],
                   stdin=subprocess.DEVNULL, check=True, capture_output=True, cwd=root)
    return root


def draw(root):
    return subprocess.run([sys.executable, str(root / "layout" / "sky130" / "rfc_ldo.py")], capture_output=True, text=True)


def test_the_copy_draws(project):
    result = draw(project)
    assert result.returncode == 0, result.stderr
    assert (project / "build" / "gds" / "rfc_ldo.gds").is_file()


@pytest.mark.parametrize("relative", ["build/gds/devices/FIRST", "build/design/sky130/rfc_ldo.spice",
                                      "build/design/sky130/sizing.json"])
def test_missing_input_is_named(project, relative):
    if relative.endswith("FIRST"):
        relative = str(sorted((project / "build" / "gds" / "devices").glob("*.gds"))[0].relative_to(project))
    victim = project / relative
    kept = victim.with_name(victim.name + ".kept")
    victim.rename(kept)
    try:
        result = draw(project)
    finally:
        kept.rename(victim)
    assert result.returncode != 0
    assert victim.name in result.stderr
    assert not (project / "build" / "gds" / "rfc_ldo.gds").exists()


@pytest.mark.parametrize("patch, message", [
    ("ring_removed.patch", "guard ring ota_ring is not closed"),
    ("ring_gap.patch", "guard ring ota_ring is not closed"),
    ("ring_unplaced.patch", "guard ring ota_ring cannot be checked: no cell is drawn for M0"),
])
def test_open_guard_ring_stops_the_build(project, tmp_path, patch, message):
    copy = tmp_path / "copy"
    shutil.copytree(project, copy)
    (copy / "build" / "gds" / "rfc_ldo.gds").unlink(missing_ok=True)
    applied = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "cases" / patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    result = draw(copy)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (copy / "build" / "gds" / "rfc_ldo.gds").exists()
