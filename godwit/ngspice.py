import math
import os
import re
import shutil
from pathlib import Path

import numpy as np

from .errors import GodwitError

# every deck that ngspice was started on in this process, which the sizing benchmark counts
RUNS = []


def expand(text):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise GodwitError("PDK_ROOT: not set; the kits' models are found through it")
    return text.replace("$PDK_ROOT", pdk_root)


def _simulator(setup):
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator

    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise GodwitError("ngspice: not on PATH")
    environment = {"OMP_NUM_THREADS": "1", **setup.environment}

    class Ngspice(NGspiceSimulator):
        spice_exe = ["env", *(f"{key}={value}" for key, value in environment.items()), ngspice]
        _compatibility_mode = ""

    return Ngspice


def prepare(setup, folder):
    """A clean run folder, with the kit's spiceinit and one thread per ngspice run."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    text = ""
    if setup.spiceinit:
        source = Path(expand(setup.spiceinit))
        if not source.is_file():
            raise GodwitError(f"{source}: no such file; the {setup.kit} models need it")
        text = source.read_text()
    (folder / ".spiceinit").write_text(text + "\nset num_threads=1\n")
    return folder


def run_deck(setup, folder, name, text, outputs):
    """Run one deck in folder and return {output file: {trace: array}}."""
    from spicelib import RawRead

    folder = Path(folder).resolve()
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    RUNS.append(deck)
    status = _simulator(setup).run(deck, cwd=folder, exe_log=True)
    log = deck.with_suffix(".exe.log")
    if status != 0:
        raise GodwitError(f"{deck}: ngspice ended with status {status}; see {log}")
    found = {}
    for output in outputs:
        path = folder / output
        if not path.is_file():
            raise GodwitError(f"{deck}: ngspice wrote no {output}; see {log}")
        raw = RawRead(str(path), verbose=False)
        traces = {}
        for trace in raw.get_trace_names():
            bare = re.sub(r"^[iv]\((.*)\)$", r"\1", trace)
            traces[bare] = np.real(np.asarray(raw.get_trace(trace).get_wave(), dtype=complex))
        found[output] = traces
    return found


def scalar(results, output, name, deck):
    """The first value of a vector in one output of run_deck, refused when missing or not finite."""
    traces = results[output]
    if name not in traces:
        raise GodwitError(f"{deck}: no vector {name} in {output}")
    value = float(traces[name][0])
    if not math.isfinite(value):
        raise GodwitError(f"{deck}: {name} is not finite")
    return value
