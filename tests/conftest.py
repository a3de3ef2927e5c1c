import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "sky130"
INPUTS = ("first_sizing.toml", "first_cut_measured.csv", "first_cut_operating.csv", "measured.csv")


def copy_project(root):
    """A project root with what godwit size reads; the large tables are linked, the rest copied."""
    for name in ("specs", "signoff"):
        shutil.copytree(ROOT / name, root / name)
    (root / "design" / "sky130").mkdir(parents=True)
    for name in INPUTS:
        if (DESIGN / name).exists():
            shutil.copy(DESIGN / name, root / "design" / "sky130" / name)
    char = root / "char" / "sky130"
    char.mkdir(parents=True)
    for path in (ROOT / "char" / "sky130").iterdir():
        if path.is_dir():
            (char / path.name).symlink_to(path)
        else:
            shutil.copy(path, char / path.name)
    return root


@pytest.fixture
def sizing_project(tmp_path):
    return copy_project(tmp_path)
