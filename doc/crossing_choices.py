"""The exploration behind the SKY130 OTA choices of specs/sky130.toml (build/venv/bin/python doc/crossing_choices.py).

Its run with the engine of commit 267da8e (python 3.11.7, numpy 2.4.6, scipy 1.17.1, eight cores, 1 min 53 s) scored
1400 drawn points and then a grid of twelve, and the first grid point without a failed check
(crossover 1.94 MHz, Ib 25 uA, with the best drawn point's other choices) went into the specs file.
"""
import copy
import dataclasses
import itertools
import random
import sys
from multiprocessing import Pool

import numpy
import scipy

from godwit.devices import GmId
from godwit.engine.analysis import analyse
from godwit.engine.checks import failures
from godwit.engine.circuit import Circuit
from godwit.engine.size import size
from godwit.passives import load_passives
from godwit.spec import read_spec

SEED = 2
COUNT = 1400
SCALE = {"V": 0.01, "deg": 1.0, "dB": 1.0, "uV": 1.0, "uA": 1.0, "kOhm": 10.0, "um2": 1000.0, "": 1.0}
SPEC = read_spec(".", "sky130")
model = passives = None


def start():
    global model, passives
    model, passives = GmId(".", "sky130"), load_passives(".", "sky130")


def changed(choice):
    design = copy.deepcopy(SPEC.design)
    for key, value in choice.items():
        table, parts = design, key.split(".")
        for part in parts[:-1]:
            table[part] = dict(table[part])
            table = table[part]
        table[parts[-1]] = value
    return dataclasses.replace(SPEC, design=design, study=())


def score(choice):
    spec = changed(choice)
    try:
        sizing = size(spec, model, passives, say=lambda *args: None, strict=False)
        result = analyse(spec, Circuit(spec, model, passives, sizing))
    except Exception as error:
        return choice, float("inf"), [str(error)[:100]]
    failed = failures(result)
    shortfall = sum(-check.margin / SCALE.get(check.unit, 1.0) for check in failed)
    return choice, shortfall, [f"{check.name} at {check.corner}" for check in failed]


def draw(rng):
    between = lambda low, high: round(rng.uniform(low, high), 1)
    return {"ota.input": {"l": rng.choice([0.35, 0.5, 0.7, 1.0]), "gm_id": between(13, 20)},
            "ota.mirror": {"l": rng.choice([2.0, 3.0, 4.0, 6.0]), "gm_id": between(8, 16)},
            "ota.mirror_cascode": {"l": rng.choice([1.0, 2.0, 3.0]), "gm_id": between(10, 18)},
            "ota.fold_cascode": {"l": rng.choice([1.0, 2.0, 3.0]), "gm_id": between(10, 18)},
            "ota.load": {"l": rng.choice([1.0, 2.0, 4.0]), "gm_id": between(10, 18)},
            "ota.load_cascode": {"l": rng.choice([0.5, 1.0, 2.0]), "gm_id": between(12, 20)},
            "crossover": round(rng.uniform(1.8e6, 2.3e6), -4),
            "ib": round(rng.uniform(12e-6, 25e-6), 7),
            "k": rng.choice([2, 3, 4]),
            "bias.leg_l": rng.choice([2.0, 3.0, 4.0, 8.0]), "bias.vbp2_l": rng.choice([0.5, 1.0, 1.5, 2.0])}


if __name__ == "__main__":
    print(f"python {sys.version.split()[0]}, numpy {numpy.__version__}, scipy {scipy.__version__}")
    rng = random.Random(SEED)
    choices = [draw(rng) for _ in range(COUNT)]
    with Pool(initializer=start) as pool:
        found = sorted(pool.map(score, choices, chunksize=4), key=lambda item: item[1])
        for choice, shortfall, failed in found[:5]:
            print(f"draw: {shortfall:.3f} {choice} {failed[:6]}")
        best = found[0][0]
        grid = [dict(best, crossover=crossover, ib=ib)
                for crossover, ib in itertools.product((1.92e6, 1.94e6, 1.96e6, 1.98e6), (2.2e-5, 2.36e-5, 2.5e-5))]
        for choice, shortfall, failed in pool.map(score, grid):
            print(f"grid: crossover {choice['crossover']:g}, ib {choice['ib']:g}: {shortfall:.3f} {failed[:6]}")
