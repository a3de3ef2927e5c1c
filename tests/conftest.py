import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "sky130"
INPUTS = ("choices.toml", "first_sizing.toml", "first_cut_measured.csv", "first_cut_operating.csv", "measured.csv",
          "crossings_measured.csv")


def copy_project(root, kit="sky130"):
    """A project root with what godwit size reads for a kit; the large tables are linked, the rest copied."""
    for name in ("specs", "signoff"):
        shutil.copytree(ROOT / name, root / name)
    (root / "design" / kit).mkdir(parents=True)
    for name in INPUTS:
        if (ROOT / "design" / kit / name).exists():
            shutil.copy(ROOT / "design" / kit / name, root / "design" / kit / name)
    char = root / "char" / kit
    char.mkdir(parents=True)
    for path in (ROOT / "char" / kit).iterdir():
        if path.is_dir():
            (char / path.name).symlink_to(path)
        else:
            shutil.copy(path, char / path.name)
    return root


@pytest.fixture
def sizing_project(tmp_path):
    return copy_project(tmp_path)
