import dataclasses
import hashlib
import math
import os
import shutil
from pathlib import Path

import pytest

from conftest import copy_project
from godwit.devices import GmId
from godwit.engine.analysis import saturation_checks
from godwit.engine.budgets import area_estimate
from godwit.engine.checks import Check, PROOF_MARGIN, thin
from godwit.engine.parts import headroom_bound, resistor_units
from godwit.errors import GodwitError
from godwit.kits import kit as find_kit
from godwit.passives import load_passives
from godwit.search import (choices_text, decode, encode, energy, first_population, holds, ordered, search,
                           shortfall)
from godwit.spec import read_choices, read_spec
from godwit.tables import Point

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def sky130():
    spec = read_spec(ROOT, "sky130", choices=False)
    small = dataclasses.replace(spec.search, population=1, generations=1)
    return dataclasses.replace(spec, search=small), GmId(ROOT, "sky130"), load_passives(ROOT, "sky130")


# the count and the workers

def test_one_seed_gives_the_same_point_on_one_and_on_four_workers(sky130):
    spec, model, passives = sky130
    one, _, facts_one = search(spec, model, passives, workers=1, seed=11, say=lambda text: None)
    four, _, facts_four = search(spec, model, passives, workers=4, seed=11, say=lambda text: None)
    assert one.chosen == four.chosen
    assert one.energy == four.energy
    assert facts_one["count"] == facts_four["count"] == spec.search.count


def test_two_seeds_each_make_the_count_that_the_specs_file_implies(sky130):
    spec, model, passives = sky130
    counts, points = [], []
    for seed in (2, 3):
        best, generations, facts = search(spec, model, passives, workers=4, seed=seed, say=lambda text: None)
        counts.append(facts["count"])
        points.append(best.chosen)
        assert len(generations) == spec.search.generations + 1
    # 20 free choices, one point each, the first population and one generation
    assert counts == [40, 40] == [spec.search.count] * 2
    assert points[0] != points[1]


def test_the_count_of_the_committed_search_settings():
    spec = read_spec(ROOT, "sky130", choices=False)
    plan = spec.search
    # by hand: 5 points for each of the 20 free choices, the first population and 59 generations
    assert len(plan.ranges) == 20
    assert plan.count == 5 * 20 * (59 + 1) == 6000


# the ranking

def check(value, limit, unit, sense="min"):
    return Check("x", "x", "tt", None, value, limit, sense, unit)


SCALES = {"V": 0.01, "deg": 1.0, "dB": 1.0, "uV": 1.0, "uA": 1.0, "kOhm": 10.0, "um2": 1000.0, "": 1.0}


@pytest.mark.parametrize("order", [0, 1])
def test_a_feasible_noisier_point_ranks_above_an_infeasible_quieter_one(order):
    feasible = (0.0, 40.0, 40.0)
    infeasible = (0.001, 0.0, 30.0)
    points = [feasible, infeasible] if order == 0 else [infeasible, feasible]
    assert min(points, key=ordered) == feasible
    assert min(points, key=energy) == feasible


@pytest.mark.parametrize("order", [0, 1])
def test_shortfalls_of_different_kinds_are_ranked_by_their_scales(order):
    # 20 mV short is two scales of 10 mV; 3 deg short is three scales of 1 deg
    volts = shortfall([check(0.03, 0.05, "V")], SCALES)
    degrees = shortfall([check(56.5, 59.5, "deg")], SCALES)
    assert math.isclose(volts, 2.0) and math.isclose(degrees, 3.0)
    points = [(volts, 10.0, 30.0), (degrees, 0.0, 20.0)]
    points = points if order == 0 else points[::-1]
    assert min(points, key=ordered)[0] == volts
    assert min(points, key=energy)[0] == volts


@pytest.mark.parametrize("order", [0, 1])
def test_two_feasible_points_are_ranked_by_stretch_then_area(order):
    quieter, larger = (0.0, 5.0, 45.0), (0.0, 6.0, 30.0)
    points = [quieter, larger] if order == 0 else [larger, quieter]
    assert min(points, key=ordered) == quieter
    assert min(points, key=energy) == quieter
    smaller = (0.0, 5.0, 44.0)
    points = [quieter, smaller] if order == 0 else [smaller, quieter]
    assert min(points, key=energy) == smaller


def test_a_unit_without_a_scale_fails():
    with pytest.raises(GodwitError, match="no scale for the unit 'ohm'"):
        shortfall([check(1.0, 2.0, "ohm")], SCALES)


# the choices and their ranges

def test_decode_and_encode_are_inverse_and_choices_text_reads_back(sky130, tmp_path):
    spec, *_ = sky130
    vector = first_population(spec.search, 4)[0]
    chosen = decode(spec.search, vector)
    assert encode(spec.search, decode(spec.search, encode(spec.search, chosen))) == encode(spec.search, chosen)
    path = tmp_path / "choices.toml"
    path.write_text(choices_text(chosen, "godwit search --kit sky130 --seed 4 (count 40)"))
    _, read = read_choices(path)
    assert read == chosen
    assert holds(spec.search, [vector], chosen)


# The SKY130 choices that the sizing had before the search, chosen by hand and by doc/crossing_choices.py.
# Its mirrors of 3 um lie between the tabled lengths, so no point of the search can equal it.
BEFORE = {"k": 3, "ib": 2.5e-05, "crossover": 1.94e6, "divider": {"units": 9, "units_in": 3}, "pass": {"l": 0.15},
          "bias": {"leg_l": 4.0, "vbp2_l": 1.0},
          "ota": {"input": {"l": 0.5, "gm_id": 16.2}, "mirror": {"l": 3.0, "gm_id": 13.5},
                  "mirror_cascode": {"l": 3.0, "gm_id": 16.5}, "fold_cascode": {"l": 2.0, "gm_id": 13.8},
                  "load_cascode": {"l": 0.5, "gm_id": 15.4}, "load": {"l": 2.0, "gm_id": 16.5}}}


def test_the_first_population_holds_neither_the_committed_choices_nor_those_before_the_search():
    spec = read_spec(ROOT, "sky130", choices=False)
    population = first_population(spec.search, spec.search.seed)
    _, chosen = read_choices(ROOT / "design" / "sky130" / "choices.toml")
    assert not holds(spec.search, population, chosen)
    # the mirrors' 3 um is no tabled length, so that point has no place in the search's space at all
    assert None in encode(spec.search, BEFORE)
    assert not holds(spec.search, population, BEFORE)
    # a population that holds a point is told so
    assert holds(spec.search, [encode(spec.search, chosen)], chosen)


def test_search_refuses_nokit(tmp_path):
    import subprocess
    import sys

    result = subprocess.run([sys.executable, "-m", "godwit", "--root", str(tmp_path), "search", "--kit", "nokit"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2 and "unknown kit 'nokit'" in result.stderr, result.stderr


def godwit(root, *args):
    import subprocess
    import sys

    environment = {**os.environ, "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}
    return subprocess.run([sys.executable, "-m", "godwit", "--root", str(root), *args], cwd=ROOT,
                          capture_output=True, text=True, env=environment)


def digests(folder):
    return {str(path.relative_to(folder)): hashlib.sha256(path.read_bytes()).hexdigest()
            for path in sorted(folder.rglob("*")) if path.is_file()}


@pytest.fixture(scope="module")
def searched(tmp_path_factory):
    """A copy of the project with every committed file of design/, after a search of 40 evaluations on SKY130."""
    root = copy_project(tmp_path_factory.mktemp("searched"))
    shutil.copytree(ROOT / "design", root / "design", dirs_exist_ok=True)
    edit(root / "specs" / "sky130.toml", "population = 5\n", "population = 1\n")
    edit(root / "specs" / "sky130.toml", "generations = 59\n", "generations = 1\n")
    before = digests(root / "design")
    result = godwit(root, "search", "--kit", "sky130", "--workers", "3")
    return root, before, result


def test_a_search_whose_best_point_misses_writes_its_own_folder_and_not_design(searched):
    root, before, result = searched
    # the best of 40 evaluations misses checks, which is status 1 once its files are written
    assert result.returncode == 1, result.stderr
    assert "build/search/sky130/search.md: the best point of the search misses checks" in result.stderr
    assert "godwit adopt --kit sky130" in result.stdout
    folder = root / "build" / "search" / "sky130"
    assert sorted(path.name for path in folder.iterdir()) == ["choices.toml", "search.md"]
    assert "(count 40)" in (folder / "choices.toml").read_text().splitlines()[0]
    assert digests(root / "design") == before
    assert (root / "design" / "sky130" / "choices.toml").read_bytes() == \
        (ROOT / "design" / "sky130" / "choices.toml").read_bytes()


def test_adopt_copies_the_search_into_design_and_nothing_else(searched, tmp_path):
    source, before, _ = searched
    root = tmp_path / "project"
    shutil.copytree(source, root, symlinks=True)
    result = godwit(root, "adopt", "--kit", "sky130")
    assert result.returncode == 0, result.stderr
    folder = root / "build" / "search" / "sky130"
    after = digests(root / "design")
    changed = {name for name in before if after[name] != before[name]}
    assert changed == {"sky130/choices.toml", "sky130/search.md"} and set(after) == set(before)
    for name in ("choices.toml", "search.md"):
        assert (root / "design" / "sky130" / name).read_bytes() == (folder / name).read_bytes()
    # the report's sentence on the choices before the run names the file that held them, true after adoption
    assert "the choices that `design/sky130/choices.toml` held before the run" in (folder / "search.md").read_text()
    assert read_spec(root, "sky130").choices_path == root / "design" / "sky130" / "choices.toml"


@pytest.mark.parametrize("kept, missing", [(("search.md",), "choices.toml"), (("choices.toml",), "search.md"),
                                           (None, "choices.toml")])
def test_adopt_refuses_a_folder_without_a_search_and_names_the_missing_file(tmp_path, kept, missing):
    root = project(tmp_path)
    folder = root / "build" / "search" / "sky130"
    # None stands for a project in which no search has run, so that the folder is missing too
    if kept is not None:
        folder.mkdir(parents=True)
        for name in kept:
            shutil.copy(ROOT / "design" / "sky130" / name, folder / name)
    before = digests(root / "design")
    result = godwit(root, "adopt", "--kit", "sky130")
    assert result.returncode == 2
    assert f"build/search/sky130/{missing}: no such file" in result.stderr, result.stderr
    assert digests(root / "design") == before


@pytest.mark.parametrize("kits", [("sky130", "sg13g2"), ("sg13g2", "sky130")])
def test_adopt_refuses_the_files_of_two_searches(tmp_path, kits):
    root = project(tmp_path)
    folder = root / "search"
    folder.mkdir()
    shutil.copy(ROOT / "design" / kits[0] / "choices.toml", folder / "choices.toml")
    shutil.copy(ROOT / "design" / kits[1] / "search.md", folder / "search.md")
    before = digests(root / "design")
    result = godwit(root, "adopt", "--kit", kits[0], "--from", "search")
    assert result.returncode == 2
    assert f"search/search.md: the first line does not name godwit search --kit {kits[0]}" in result.stderr, \
        result.stderr
    assert digests(root / "design") == before


def test_adopt_refuses_two_runs_of_one_kit(tmp_path):
    root = project(tmp_path)
    folder = root / "search"
    folder.mkdir()
    shutil.copy(ROOT / "design" / "sky130" / "search.md", folder / "search.md")
    edit(folder / "search.md", "--seed 1 ", "--seed 3 ")
    shutil.copy(ROOT / "design" / "sky130" / "choices.toml", folder / "choices.toml")
    result = godwit(root, "adopt", "--kit", "sky130", "--from", "search")
    assert result.returncode == 2 and "were written by different runs" in result.stderr, result.stderr


def test_a_search_into_design_is_refused(tmp_path):
    root = project(tmp_path)
    result = godwit(root, "search", "--kit", "sky130", "--out", "design/sky130")
    assert result.returncode == 2 and "--out: " in result.stderr and "only godwit adopt" in result.stderr


def project(tmp_path, kit="sky130"):
    for name in ("specs", "signoff"):
        shutil.copytree(ROOT / name, tmp_path / name)
    (tmp_path / "design" / kit).mkdir(parents=True)
    shutil.copy(ROOT / "design" / kit / "choices.toml", tmp_path / "design" / kit / "choices.toml")
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("old, new, message", [
    ("ib = { min = 1e-05, max = 4e-05 }", "ib = { min = 4e-05, max = 1e-05 }",
     r"search.range.ib: min \(4e-05\) must lie below max \(1e-05\)"),
    ('"bias.leg_l" =', '"bias.leg_w" =', "unknown key search.range.bias.leg_w"),
    ('"ota.input.l" = { among = [0.35,', '"ota.input.l" = { among = [0.3,',
     r"search.range.ota.input.l: 0.3 um is not one of the tabled lengths"),
    ('"pass.l" = { among = [0.15,', '"pass.l" = { among = [0.27,',
     r"search.range.pass.l: 0.27 um is not one of the pass device's measured lengths"),
    ("k = { min = 2, max = 4 }", "k = { min = 2, max = 5 }", "search.range.k: K must lie from 2 to 4"),
    ("generations = 59", "generations = 0", "search.generations must be a positive number"),
    ("um2 = 1000.0, ", "", "missing key search.scales.um2"),
    ('"ota.load.gm_id" = { min = 8, max = 24 }\n', "", "missing key search.range.ota.load.gm_id"),
    ("saturation = { tt = 0.05, slow_hot = 0.05, fast_cold = 0.05 }",
     "saturation = { tt = 0.05, slow_hot = 0.05 }", "missing key margins.saturation.fast_cold"),
    ("saturation = { tt = 0.05,", "saturation = { typical = 0.05, tt = 0.05,",
     "unknown key margins.saturation.typical"),
])
def test_a_bad_search_table_is_refused_with_its_file_and_key(tmp_path, old, new, message):
    root = project(tmp_path)
    edit(root / "specs" / "sky130.toml", old, new)
    with pytest.raises(GodwitError, match=message) as caught:
        read_spec(root, "sky130")
    assert "specs/sky130.toml" in str(caught.value)


@pytest.mark.parametrize("old, new, message", [
    ("k = ", "k = 1.5 #", "k must be a positive number|k must be a whole number"),
    ("[ota]", "[ota]\nspare = 1", "unknown key ota.spare"),
    ("units_in = ", "units_in = 40 #", r"divider.units_in \(40\) must be less than divider.units"),
    ("[pass]\nl = ", "[pass]\nl = 0.18\nl = ", "choices.toml"),
    ("crossover = ", "crossover = \"fast\" #", "crossover must be a positive number"),
    ("\nload = { l = 1.4, ", "\nload = { l = 1.2, ", "ota.load.l: 1.2 um is not one of the tabled lengths"),
    ("leg_l = 2\n", "leg_l = 0.9\n", "bias.leg_l: 0.9 um is not one of the tabled lengths"),
    ("vbp2_l = 2\n", "vbp2_l = 1.5\n", "bias.vbp2_l: 1.5 um is not one of the tabled lengths"),
    ("[pass]\nl = 0.18", "[pass]\nl = 0.2",
     r"pass.l: 0.2 um is not one of the pass device's measured lengths, 0.15, 0.18, 0.22"),
])
def test_a_garbled_choices_file_is_refused_with_its_file_and_key(tmp_path, old, new, message):
    root = project(tmp_path)
    edit(root / "design" / "sky130" / "choices.toml", old, new)
    with pytest.raises(GodwitError, match=message) as caught:
        read_spec(root, "sky130")
    assert "design/sky130/choices.toml" in str(caught.value)


def test_a_missing_choices_file_names_the_file(tmp_path):
    root = project(tmp_path)
    (root / "design" / "sky130" / "choices.toml").unlink()
    with pytest.raises(GodwitError,
                       match=r"design/sky130/choices.toml: no such file; run godwit search and godwit adopt"):
        read_spec(root, "sky130")


def test_an_unknown_kit_is_refused():
    with pytest.raises(GodwitError, match="nokit"):
        read_spec(ROOT, "nokit", choices=False)


# the margins of each corner

def point(vds, vdsat):
    return Point(w=1.0, l=1.0, id=1e-6, vgs=0.5, vds=vds, vsb=0.0, gm=1e-5, gds=1e-7, gm_id=10.0, vth=0.4,
                 vdsat=vdsat)


@pytest.mark.parametrize("corner, steering", [("slow_hot", 0.020), ("tt", 0.050)])
def test_sg13g2_holds_each_corner_to_its_own_margin_one_millivolt_either_side(corner, steering):
    spec = read_spec(ROOT, "sg13g2", choices=False)
    assert spec.margin(corner) == steering
    checks = []
    states = {0.001: {"devices": {"M9": point(0.2 + steering + 0.001, 0.2), "M10": point(0.2 + steering - 0.001,
                                                                                          0.2)}}}
    saturation_checks(checks, corner, states, (0.001,), spec.margin(corner))
    met = {item.name: item.met for item in checks}
    assert met == {"saturation M9": True, "saturation M10": False}
    # under the proof's 50 mV both are listed, whatever the steering margin
    listed = thin(checks, spec)
    assert set(listed) == ({"M9", "M10"} if steering < PROOF_MARGIN else {"M10"})


def test_a_device_just_above_fifty_millivolts_is_not_listed():
    spec = read_spec(ROOT, "sg13g2", choices=False)
    checks = []
    states = {0.001: {"devices": {"M9": point(0.251, 0.2), "M10": point(0.249, 0.2)}}}
    saturation_checks(checks, "tt", states, (0.001,), spec.margin("tt"))
    assert set(thin(checks, spec)) == {"M10"}
    assert thin(checks, spec)["M10"][0][0] == pytest.approx(0.049)


def test_a_crossing_holds_no_steering_margin():
    spec = read_spec(ROOT, "sky130", choices=False)
    assert spec.margin("ss_cold") == 0.0 and spec.margin("fast_cold") == 0.05


def test_the_headroom_bound_uses_the_margin_of_its_corner():
    spec = read_spec(ROOT, "sg13g2")
    from godwit.engine.circuit import Circuit
    from godwit.engine.size import size

    model, passives = GmId(ROOT, "sg13g2"), load_passives(ROOT, "sg13g2")
    sizing = size(spec, model, passives, say=lambda text: None, strict=False)
    found = headroom_bound(spec, model, Circuit(spec, model, passives, sizing))
    for corner, margin in (("tt", 0.05), ("slow_hot", 0.02), ("fast_cold", 0.02)):
        assert found[corner]["need"] == pytest.approx(2 * found[corner]["floor"] + 2 * margin)


# parallel units and the area

class Fixed:
    def __init__(self, end, per_um):
        self.values = {"ohm_end": end, "ohm_per_um": per_um}

    def value(self, corner, element, quantity):
        return self.values[quantity]


class Bench:
    def __init__(self, end, per_um):
        self.passives = Fixed(end, per_um)


def test_a_resistor_shorter_than_the_least_length_is_drawn_as_parallel_units():
    # 293 ohm of a poly of 20 ohm at its ends and 260 ohm per um: one unit would be 1.05 um, so one unit
    circuit = Bench(20.0, 260.0)
    length, units = resistor_units(circuit, "tt", "poly", 293.0, "Rz")
    assert units == 1 and length == pytest.approx(1.05)
    # with 400 ohm per um one unit would be 0.68 um; two units of 586 ohm are 1.42 um each
    circuit = Bench(20.0, 400.0)
    length, units = resistor_units(circuit, "tt", "poly", 293.0, "Rz")
    assert units == 2 and length == pytest.approx(1.42)
    assert (20.0 + 400.0 * length) / units == pytest.approx(293.0, rel=0.01)
    assert length >= 1.0


FACTORS = {"capacitor": 1.36, "pass": 5.09, "resistors": 2.97, "devices": 7.18, "closure": 1.26}


@pytest.mark.parametrize("order", [0, 1])
def test_the_area_takes_the_larger_of_the_array_and_what_sits_under_it(order):
    # the SKY130 sizing before the search, on whose layout (38951 um2 drawn) the factors were measured:
    # 10710 um2 of MIM, 375 of MP, 1350 of resistors, 2276 of devices
    small = {"devices": 2276.0, "MP": 375.0, "Cc": 10710.0, "resistors": 1350.0}
    # by hand: 1.26 x (max(14566, 1909 + 4010) + 16342) = 1.26 x 30907 = 38943 um2
    assert area_estimate(small, FACTORS) == pytest.approx(38943, rel=2e-3)
    large = dict(small, MP=4000.0)
    # 5.09 x 4000 + 2.97 x 1350 = 24370 exceeds the array's 14566
    assert area_estimate(large, FACTORS) == pytest.approx(1.26 * (24370 + 16342), rel=2e-3)
    cases = [small, large] if order == 0 else [large, small]
    assert max(cases, key=lambda parts: area_estimate(parts, FACTORS)) is large


def test_the_pass_length_must_be_one_of_the_measured_ones():
    from godwit.kits import RECIPES

    for kit in ("sky130", "sg13g2"):
        recipe = RECIPES[kit]
        assert len(recipe.pass_lengths) >= 3
        with pytest.raises(GodwitError, match="measured at L"):
            recipe.pass_element(0.5)


def test_the_kit_of_each_specs_file_is_known():
    for kit in ("sky130", "sg13g2"):
        assert find_kit(kit, built=False).name == kit
        assert read_spec(ROOT, kit, choices=False).design["kit"] == kit


# the pending rows of the devices under 50 mV

@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_every_device_under_fifty_millivolts_stands_in_pending_and_no_other(kit):
    import json

    from godwit.engine.analysis import analyse
    from godwit.engine.circuit import Circuit
    from godwit.engine.sizes import as_sizing
    from godwit.report.checks import thin_rows

    spec = read_spec(ROOT, kit)
    model, passives = GmId(ROOT, kit), load_passives(ROOT, kit)
    path = ROOT / "design" / kit / "sizing.json"
    sizing = as_sizing(json.loads(path.read_text()), path)
    result = analyse(spec, Circuit(spec, model, passives, sizing))
    rows = thin_rows(kit, result)
    pending = [line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines() if line.strip()]
    listed = {name for name in pending if name.startswith(f"godwit:miss:thin_saturation_{kit}_")}
    assert set(rows) == listed


# every point of a small search scores as the committed record of it

@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_a_small_search_scores_every_point_as_its_committed_record(kit):
    import importlib.util

    source = ROOT / "tests" / "cases" / "small_search.py"
    found = importlib.util.spec_from_file_location("small_search", source)
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    expected = module.target(kit).read_text().splitlines()
    assert expected[0].startswith("# written by tests/cases/small_search.py"), expected[0]
    assert module.lines(kit) == expected[1:]
