import dataclasses
import os
import shutil
import statistics
import subprocess
import sys
import time
from pathlib import Path

from . import char, ngspice
from .engine.checks import failures
from .errors import GodwitError
from .kits import char_setup, kit as find_kit
from .sizer import write_sizings

# the single device (um and V) whose operating point stands for a kit without a netlist
DEVICE_POINT = {"w": 10.0, "l": 1.0, "vgs": 0.6, "vds": 0.6, "vsb": 0.0}


@dataclasses.dataclass
class Timing:
    kit: str
    sizings: list = dataclasses.field(default_factory=list)
    command: float = 0.0
    stop: str = ""
    missed: int = 0
    checks: int = 0
    ngspice_runs: int = 0
    operating_point: float = 0.0
    deck: str = ""

    @property
    def median(self):
        return statistics.median(self.sizings)


def scratch(root, kit, folder):
    """A copy of the specs, the limits and the kit's design folder, with the tables linked.

    The whole design folder is copied, so that every input that godwit size reads is there
    and the run writes nothing into the checkout.
    """
    root, folder = Path(root), Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    for name in ("specs", "signoff"):
        shutil.copytree(root / name, folder / name)
    shutil.copytree(root / "design" / kit, folder / "design" / kit)
    (folder / "char").mkdir()
    (folder / "char" / kit).symlink_to((root / "char" / kit).resolve())
    return folder


def one_core():
    """Keep this process and every process it starts on the first core that it may use."""
    core = min(os.sched_getaffinity(0))
    os.sched_setaffinity(0, {core})
    return core


def time_sizings(root, kit, count, say):
    """Seconds of each of count gm/ID sizings with their analysis at the locked corners.

    The tables are read once before the first. Every cache of lookups is emptied before each
    sizing, so that no sizing reuses the lookups of the one before.
    """
    from .devices import GmId
    from .passives import load_passives
    from .spec import read_spec
    from .study import outcome

    spec = dataclasses.replace(read_spec(root, kit), study=())
    passives = load_passives(root, kit)
    model = GmId(root, kit)
    for corner in spec.corners:
        for role in model.devices:
            model._table(role, corner.name)
    found = []
    for number in range(1, count + 1):
        model.forget()
        started = time.perf_counter()
        result = outcome(spec, model, passives)
        found.append(time.perf_counter() - started)
        if "error" in result:
            raise GodwitError(f"{spec.path}: the sizing stopped: {result['error']}")
        say(f"godwit bench-size: {kit} sizing {number} of {count}, {found[-1]:.3f} s")
    return found


def time_command(root, kit, folder):
    """Seconds of godwit size --misses as a command of its own, and how it stopped, if it did.

    --misses writes a sizing that misses checks as well, so that a kit whose searched point is
    infeasible is timed over the whole sizing and its report. Status 1 with the sizing written
    means that it misses checks, status 2 or 1 without it that it stopped, and any other status
    that the tool crashed.
    """
    started = time.perf_counter()
    result = subprocess.run([sys.executable, "-m", "godwit", "--root", str(folder), "size", "--kit", kit, "--misses"],
                            cwd=Path(__file__).resolve().parents[1], capture_output=True, text=True)
    seconds = time.perf_counter() - started
    if result.returncode not in (0, 1, 2):
        raise GodwitError(f"godwit size --kit {kit} ended with status {result.returncode}: {result.stderr.strip()}")
    # a written sizing says so on stdout, and the first line of stderr says why one stopped
    if result.returncode in (0, 1) and "godwit size: wrote" in result.stdout:
        return seconds, ""
    return seconds, (result.stderr.strip().splitlines() or [f"status {result.returncode}"])[0]


def time_operating_point(root, kit, folder):
    """Seconds of one ngspice operating point, and what the deck holds.

    A kit with a committed netlist solves the regulator with its bench.inc at tt and 1 mA, the
    others one device of the characterisation's deck at tt.
    """
    from .operating import read_bench, read_cell, measure
    from .passives import corners

    setup = char_setup(kit)
    netlist = Path(root) / "design" / kit / "rfc_ldo.spice"
    if netlist.is_file():
        cell = read_cell(netlist, find_kit(kit))
        vout, vref = read_bench(netlist.with_name("bench.inc"))
        corner = next(corner for corner in corners(setup, root) if corner.name == "tt")
        started = time.perf_counter()
        measure(setup, cell, corner, "1m", vout, vref, ngspice.prepare(setup, folder))
        return time.perf_counter() - started, f"rfc_ldo from {netlist.relative_to(root)} at tt and 1 mA"
    condition = next(condition for condition in char.conditions(setup, root) if condition.name == "tt")
    device = setup.devices[0]
    point = tuple(DEVICE_POINT[key] for key in ("w", "l", "vgs", "vds", "vsb"))
    started = time.perf_counter()
    char.operate(setup, condition, device, ngspice.prepare(setup, folder), [point], noise=False)
    return time.perf_counter() - started, f"one {device.name} at tt (the characterisation's operating-point deck)"


def outcome_text(timing):
    """What godwit size made of the kit's choices."""
    if timing.stop:
        return "stopped"
    if timing.missed:
        return f"written, misses {timing.missed} of {timing.checks} checks"
    return f"meets all {timing.checks} checks"


def run(root, kits, count=5, say=print):
    """Time the sizing engine and godwit size for each kit against one ngspice operating point, on one core."""
    if count < 5:
        raise GodwitError(f"--count: at least 5 sizings give the median, not {count}")
    kits = [find_kit(kit, built=False).name for kit in kits]
    root = Path(root)
    core = one_core()
    say(f"godwit bench-size: every run on core {core}")
    rows = []
    for kit in kits:
        timing = Timing(kit)
        timing.sizings = time_sizings(root, kit, count, say)

        # ngspice runs that godwit size starts, counted in this process, which must be none
        before = len(ngspice.RUNS)
        try:
            paths = write_sizings(scratch(root, kit, root / "build" / "bench-size" / kit), kit, say=lambda text: None,
                                  misses=True)
            stop = ""
            timing.missed = len(failures(paths["gmid"].result))
            timing.checks = len(paths["gmid"].result["checks"])
        except GodwitError as error:
            stop = str(error)
        timing.ngspice_runs = len(ngspice.RUNS) - before

        timing.command, timing.stop = time_command(root, kit, scratch(root, kit, root / "build" / "bench-size" / kit))
        if bool(timing.stop) != bool(stop):
            raise GodwitError(f"godwit size --kit {kit} stopped in one run and not in the other: "
                              f"{timing.stop or stop}")
        timing.operating_point, timing.deck = time_operating_point(root, kit, root / "build" / "bench-size" /
                                                                   f"{kit}_operating_point")
        say(f"godwit bench-size: {kit} done")
        rows.append(timing)

    say(f"kit      sizings  median (s)  godwit size (s)  ngspice runs  operating point (s)  median / point  sizing")
    for timing in rows:
        command = f"{timing.command:.2f}" + (" stopped" if timing.stop else "")
        say(f"{timing.kit:8} {len(timing.sizings):7d}  {timing.median:10.3f}  {command:>15}  "
            f"{timing.ngspice_runs:12d}  {timing.operating_point:19.3f}  {timing.median / timing.operating_point:14.2f}"
            f"  {outcome_text(timing)}")
    for timing in rows:
        say(f"{timing.kit}: the operating point is {timing.deck}"
            + (f"; godwit size stopped: {timing.stop}" if timing.stop else ""))
    return rows
