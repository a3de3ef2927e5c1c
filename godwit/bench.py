import shutil
import time
from pathlib import Path

from . import char
from .errors import GodwitError
from .report import write_sizings

INPUTS = ("first_sizing.toml", "first_cut_measured.csv", "first_cut_operating.csv", "measured.csv")


def scratch(root, kit, folder):
    """A copy of what godwit size reads for a kit, with the tables linked, so that the run writes nothing here."""
    root, folder = Path(root), Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    for name in ("specs", "signoff"):
        shutil.copytree(root / name, folder / name)
    design = folder / "design" / kit
    design.mkdir(parents=True)
    for name in INPUTS:
        if (root / "design" / kit / name).exists():
            shutil.copy(root / "design" / kit / name, design / name)
    (folder / "char").mkdir()
    (folder / "char" / kit).symlink_to((root / "char" / kit).resolve())
    return folder


def run(root, kits, say=print):
    """Time godwit size for each kit from the committed tables and count the ngspice runs it starts."""
    rows = []
    for kit in kits:
        folder = scratch(root, kit, Path(root) / "build" / "bench-size" / kit)
        before = len(char.RUNS)
        started = time.perf_counter()
        try:
            write_sizings(folder, kit, say=lambda text: None)
        except GodwitError as error:
            rows.append((kit, time.perf_counter() - started, len(char.RUNS) - before, str(error)))
            continue
        rows.append((kit, time.perf_counter() - started, len(char.RUNS) - before, ""))
    say("kit       seconds  ngspice runs")
    for kit, seconds, runs, error in rows:
        say(f"{kit:8} {seconds:8.1f}  {runs:12d}" + (f"  stopped: {error}" if error else ""))
    return rows
