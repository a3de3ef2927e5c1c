import math
import shutil
from pathlib import Path

import numpy as np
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


def run_alone(folder, kit, corner, role, w, l, vgs, vds, vsb, current, fingers=1):
    """The current at vgs, and the VGS at current, of one drawn device alone in ngspice at a corner."""
    from godwit.char import _header, conditions
    from godwit.kits import char_setup
    from godwit.ngspice import prepare, run_deck

    setup = char_setup(kit)
    condition = next(c for c in conditions(setup, ROOT) if c.name == corner)
    device = next(d for d in setup.devices if (d.polarity > 0) == (role == "nfet"))
    p = device.polarity
    # the kits' instance line draws one finger; nf on SKY130 and ng on SG13G2 set the count
    instance = setup.instance.replace("nf=1", f"nf={fingers}").replace("ng=1", f"ng={fingers}")
    probe = setup.probe.format(name="x0", model=device.model, param=setup.params["id"])
    lines = _header(setup, condition, device, "single device")
    lines += ["vg g 0 0", f"vd d 0 {p * vds:.6f}", f"vb b 0 {-p * vsb:.6f}",
              instance.format(name="x0", d="d", g="g", s="0", b="b", model=device.model, w=w, l=l),
              ".save " + probe,
              f".dc vg {p * (vgs - 0.15):.6f} {p * (vgs + 0.15):.6f} {p * 0.0005:g}", ".end"]
    traces = run_deck(setup, prepare(setup, folder), "alone", "\n".join(lines) + "\n", ["alone.raw"])["alone.raw"]
    gates = np.abs(traces["v-sweep"])
    currents = np.abs(traces[probe])
    order = np.argsort(gates)
    gates, currents = gates[order], currents[order]
    return float(np.interp(vgs, gates, currents)), float(np.interp(math.log(current), np.log(currents), gates))
