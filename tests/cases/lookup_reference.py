#!/usr/bin/env python3
"""Write tests/cases/lookup_reference.csv from the lookups of the godwit that python imports.

The committed file was written on the tree of commit 56123f1, before the grid lookups, with
PYTHONPATH set to that tree, so that the tests hold the new lookups to the old ones.
"""
import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TARGET = Path(__file__).with_suffix(".csv")
FIELDS = ("kind", "kit", "condition", "device", "l", "vds", "vsb", "input", "figure", "value")
CONDITIONS = ("tt", "slow_hot")
# a tabled bias and one between the grid lines, the same for both kits
BIASES = ((1.0, 0.6, 0.0), (0.6, 0.5, 0.1))
OVERDRIVES = (0.05, 0.25)
GM_IDS = (10.0, 18.0)
WIDTH = 10.0


def rows(kit):
    from godwit.devices import GmId
    from godwit.tables import load

    model = GmId(ROOT, kit)
    roles = {name: role for role, name in model.devices.items()}
    for condition in CONDITIONS:
        for device, table in load(ROOT, kit, condition).items():
            role = roles[device]
            for l, vds, vsb in BIASES:
                where = (kit, condition, device, f"{l:g}", f"{vds:g}", f"{vsb:g}")
                threshold = table.threshold(l, vds, vsb)
                yield ("threshold", *where, "", "threshold", repr(threshold))
                for overdrive in OVERDRIVES:
                    vgs = round(threshold + overdrive, 6)
                    for figure, value in table.at(l, vds, vsb, vgs).items():
                        yield ("at", *where, repr(vgs), figure, repr(value))
                    current = float(f"{table.at(l, vds, vsb, vgs)['id_w'] * WIDTH * 1e-6:.6g}")
                    point = model.bias(role, condition, WIDTH, l, current, vds, vsb)
                    yield ("bias", *where, repr(current), "vgs", repr(point.vgs))
                    yield ("bias", *where, repr(current), "gm", repr(point.gm))
                if vsb == 0.0:
                    for gm_id in GM_IDS:
                        yield ("vgs_for", *where, f"{gm_id:g}", "vgs", repr(table.vgs_for(gm_id, l, vds, vsb)))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=Path(__import__("godwit").__file__).parent,
                            capture_output=True, text=True).stdout.strip()
    lines = [f"# written by tests/cases/lookup_reference.py with the godwit of commit {commit}; widths in um, "
             "currents in A, the rest as in the tables", ",".join(FIELDS)]
    for kit in ("sky130", "sg13g2"):
        lines += [",".join(row) for row in rows(kit)]
    TARGET.write_text("\n".join(lines) + "\n")
    print(f"lookup_reference.py: wrote {len(lines) - 2} rows to {TARGET}", file=sys.stderr)


if __name__ == "__main__":
    main()
