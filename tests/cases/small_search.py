#!/usr/bin/env python3
"""Write tests/cases/small_search_<kit>.txt: every point of a small search of each kit, as scored.

The search is that of specs/<kit>.toml with one point per free choice and one generation (40
evaluations) from seed 5 on two workers. The first line of each file names the commit whose godwit
wrote it. A change of the tool that moves no prediction must score every point as that file does,
and a change that moves one (as the width correction did) writes the files again.
"""
import argparse
import dataclasses
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
KITS = ("sky130", "sg13g2")
SEED = 5
WORKERS = 2


def target(kit):
    return Path(__file__).with_name(f"small_search_{kit}.txt")


def lines(kit):
    """The search's best point, then each evaluation as generation, index, energy, rank key, count of
    failed checks and the reason it stopped, each number as Python writes it in full."""
    from godwit.devices import GmId
    from godwit.passives import load_passives
    from godwit.spec import read_spec

    spec = read_spec(ROOT, kit, choices=False)
    spec = dataclasses.replace(spec, search=dataclasses.replace(spec.search, population=1, generations=1))
    from godwit.search import search

    best, generations, facts = search(spec, GmId(ROOT, kit), load_passives(ROOT, kit), workers=WORKERS, seed=SEED,
                                      say=lambda text: None)
    found = [f"count {facts['count']}", f"best energy {best.energy!r}", f"best key {best.key!r}",
             f"best chosen {best.chosen!r}"]
    for generation, group in enumerate(generations):
        for index, (energy, key, failed, error) in enumerate(group):
            found.append(f"{generation} {index} {energy!r} {key!r} {failed!r} {error!r}")
    # a reason that names a table names it under the project root, written as ROOT
    return [line.replace(str(ROOT), "ROOT") for line in found]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=Path(__import__("godwit").__file__).parent,
                            capture_output=True, text=True).stdout.strip()
    for kit in KITS:
        text = [f"# written by tests/cases/small_search.py with the godwit of commit {commit}: the search of "
                f"specs/{kit}.toml with one point per free choice, one generation, seed {SEED}, {WORKERS} workers"]
        text += lines(kit)
        target(kit).write_text("\n".join(text) + "\n")
        print(f"small_search.py: wrote {len(text) - 1} lines to {target(kit)}", file=sys.stderr)


if __name__ == "__main__":
    main()
