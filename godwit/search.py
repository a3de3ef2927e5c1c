import math
import os
import platform
import shutil
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .engine.analysis import analyse
from .engine.checks import failures
from .engine.circuit import Circuit
from .engine.size import size
from .errors import GodwitError, TableError
from .spec import WHOLE, read_choices, read_spec, with_choices

# energy of a point that stops before its analysis, above every analysed point
STOPPED = 1e6
# weights that order the energy by shortfall, then the stretch rows, then area
STRETCH_WEIGHT = 1e-4
AREA_WEIGHT = 1e-7
# significant digits to which a continuous choice is rounded before it is sized, so that
# choices.toml holds exactly the point that was evaluated
DIGITS = 4


@dataclass
class Outcome:
    """One evaluated point: its choices, rank key and failed checks, or the reason it stopped."""
    chosen: dict
    key: tuple = None
    failed: list = None
    error: str = None
    result: dict = None
    sizing: object = None

    @property
    def energy(self):
        return STOPPED if self.key is None else energy(self.key)


def _round(value):
    return float(f"{value:.{DIGITS}g}")


def decode(search, vector):
    """The choices of a parameter vector in the form of choices.toml."""
    chosen = {}
    for item, value in zip(search.ranges, vector):
        if item.among:
            value = item.among[min(max(int(round(value)), 0), len(item.among) - 1)]
        elif item.kind == WHOLE:
            value = int(round(value))
        else:
            value = _round(value)
        parts = item.key.split(".")
        table = chosen
        for part in parts[:-1]:
            table = table.setdefault(part, {})
        table[parts[-1]] = value
    return chosen


def encode(search, chosen):
    """The parameter vector of a set of choices; a length outside its range is None."""
    vector = []
    for item in search.ranges:
        value = chosen
        for part in item.key.split("."):
            value = value[part]
        if item.among:
            found = [n for n, length in enumerate(item.among) if math.isclose(length, value, rel_tol=1e-9)]
            vector.append(found[0] if found else None)
        else:
            vector.append(value)
    return vector


def bounds(search):
    """The bounds and integrality of each parameter: a length's index among its values, a whole
    number, or a continuous value."""
    low, high, whole = [], [], []
    for item in search.ranges:
        if item.among:
            low.append(0), high.append(len(item.among) - 1), whole.append(True)
        else:
            low.append(item.low), high.append(item.high), whole.append(item.kind == WHOLE)
    return np.array(low, float), np.array(high, float), np.array(whole)


def shortfall(checks, scales):
    """Every failed check's shortfall divided by the scale of its unit, summed."""
    total = 0.0
    for check in checks:
        if check.unit not in scales:
            raise GodwitError(f"search.scales: no scale for the unit {check.unit!r} of {check.name}")
        total += -check.margin / scales[check.unit] if math.isfinite(check.margin) else STOPPED / 2
    return total


def stretch(result, spec):
    """How far the worst predicted noise and quiescent current exceed their stretch rows, each over
    the scale of its unit."""
    scales = spec.search.scales
    corners = result["corners"].values()
    noise = max(found["noise"][load]["total"] * 1e6 for found in corners for load in found["noise"])
    quiescent = max(sum(found["quiescent"].values()) * 1e6 for found in corners)
    return (max(0.0, noise - spec.rows["noise_stretch"].limit) / scales["uV"]
            + max(0.0, quiescent - spec.rows["quiescent_stretch"].limit) / scales["uA"])


def rank_key(result, spec):
    """(shortfall, stretch, area): feasibility first, then the stretch rows, then area."""
    return (shortfall(failures(result), spec.search.scales), stretch(result, spec),
            result["area"][1] / spec.search.scales["um2"])


def ordered(key):
    """A key that sorts points as the search ranks them: every feasible point before any infeasible one."""
    return (key[0] > 0, *key)


def energy(key):
    """The scalar that the search minimises: 1 and the shortfall for an infeasible point, else 0; then a
    small weight of the stretch and a smaller one of the area, each held below the next tier."""
    short, over, area = key
    tier = 1.0 + short if short > 0 else 0.0
    return tier + min(STRETCH_WEIGHT * over, 0.5) + min(AREA_WEIGHT * area, 0.25)


def evaluate(spec, model, passives, chosen):
    """Size and analyse one set of choices as godwit size does, holding every check."""
    try:
        candidate = with_choices(spec, chosen)
        sizing = size(candidate, model, passives, say=lambda text: None, strict=False)
        result = analyse(candidate, Circuit(candidate, model, passives, sizing))
    except TableError:
        raise
    except GodwitError as error:
        return Outcome(chosen, error=str(error))
    return Outcome(chosen, key=rank_key(result, candidate), failed=failures(result), result=result, sizing=sizing)


# the state of each worker, set before the pool forks
_STATE = {}


def _score(vector):
    spec, model, passives = _STATE["spec"], _STATE["model"], _STATE["passives"]
    found = evaluate(spec, model, passives, decode(spec.search, vector))
    return found.energy, found.key, len(found.failed) if found.failed is not None else None, found.error


def first_population(search, seed):
    """A Latin hypercube of the search's size over the bounds, whole parameters spread over their
    range as scipy spreads them."""
    from scipy.stats import qmc

    low, high, whole = bounds(search)
    low, high = low.copy(), high.copy()
    low[whole] -= 0.5 - 1e-9
    high[whole] += 0.5 - 1e-9
    sample = qmc.LatinHypercube(d=len(search.ranges), rng=np.random.default_rng(seed)).random(search.size)
    return low + sample * (high - low)


def holds(search, population, chosen):
    """Whether a population holds the point of a set of choices, after rounding."""
    target = encode(search, chosen)
    if any(value is None for value in target):
        return False
    for vector in population:
        point = encode(search, decode(search, vector))
        if all(math.isclose(a, b, rel_tol=1e-9) for a, b in zip(point, target)):
            return True
    return False


def search(spec, model, passives, workers=1, seed=None, say=print):
    """Differential evolution over the free choices of spec.search with a fixed count of evaluations.

    Returns the best Outcome, the record of each generation and the run's facts."""
    import multiprocessing

    import scipy
    from scipy.optimize import differential_evolution

    plan = spec.search
    seed = plan.seed if seed is None else seed
    low, high, whole = bounds(plan)
    population = first_population(plan, seed)
    _STATE.update(spec=spec, model=model, passives=passives)
    generations, started = [], time.monotonic()

    # Each generation is one call of the map, so the mapper records what every point scored; it
    # returns the same energies as the objective would.
    def mapper(mapping):
        def run(function, vectors):
            found = list(mapping(_score, [np.asarray(vector) for vector in vectors]))
            generations.append(found)
            best = min((item for group in generations for item in group), key=lambda item: item[0])
            state = "feasible" if best[1] is not None and best[1][0] == 0 else \
                ("stopped" if best[1] is None else f"shortfall {best[1][0]:.3f}")
            say(f"godwit search: generation {len(generations) - 1} of {plan.generations}: "
                f"{sum(len(group) for group in generations)} of {plan.count} evaluations, best {state}, "
                f"{time.monotonic() - started:.0f} s")
            return [item[0] for item in found]
        return run

    pool = None
    try:
        if workers > 1:
            pool = multiprocessing.get_context("fork").Pool(workers)
            mapping = lambda function, vectors: pool.map(function, vectors, chunksize=1)
        else:
            mapping = map
        # tol and atol below zero never end the run early, so the count is exact
        found = differential_evolution(lambda vector: _score(vector)[0], list(zip(low, high)), maxiter=plan.generations,
                                       init=population, integrality=whole, polish=False, updating="deferred",
                                       workers=mapper(mapping), rng=seed, tol=-1.0, atol=-1.0)
    finally:
        if pool is not None:
            pool.close()
            pool.join()
    elapsed = time.monotonic() - started
    evaluations = sum(len(group) for group in generations)
    if found.nfev != plan.count or evaluations != plan.count:
        raise GodwitError(f"the search made {found.nfev} evaluations, not the {plan.count} that its population of "
                          f"{plan.size} and {plan.generations} generations imply")
    best = evaluate(spec, model, passives, decode(plan, found.x))
    if not math.isclose(best.energy, found.fun, rel_tol=1e-12, abs_tol=1e-15):
        raise GodwitError(f"the best point scores {best.energy!r} again, not the {found.fun!r} of the search")
    facts = {"seed": seed, "count": evaluations, "workers": workers, "time": elapsed, "population": plan.size,
             "generations": plan.generations, "scipy": scipy.__version__, "numpy": np.__version__,
             "python": platform.python_version(), "first": population}
    return best, generations, facts


def choices_text(chosen, command):
    lines = [f"# written by {command}", f"k = {chosen['k']}", f"ib = {chosen['ib']:g}",
             f"crossover = {chosen['crossover']:g}", "", "[divider]",
             f"units = {chosen['divider']['units']}", f"units_in = {chosen['divider']['units_in']}", "", "[pass]",
             f"l = {chosen['pass']['l']:g}", "", "[bias]", f"leg_l = {chosen['bias']['leg_l']:g}",
             f"vbp2_l = {chosen['bias']['vbp2_l']:g}", "", "[ota]"]
    for role, value in chosen["ota"].items():
        lines.append(f"{role} = {{ l = {value['l']:g}, gm_id = {value['gm_id']:g} }}")
    return "\n".join(lines) + "\n"


def _where(check):
    return check.corner + (f", {check.load * 1e3:g} mA" if check.load is not None else "")


def _value(check):
    scale, unit = (1e3, "mV") if check.unit == "V" else (1.0, check.unit)
    return f"{check.value * scale:.4g}", f"{check.limit * scale:.4g}", f"{check.margin * scale:+.3g} {unit}".rstrip()


def _summary(spec, best, facts, command, previous):
    """The title, how the search was run, whether it held the previous choices and what its best point met."""
    plan = spec.search
    kit = spec.design["kit"]
    lines = [f"<!-- written by {command} -->", f"# Search of the free choices on {kit.upper()}", "",
             f"`{command}` searched the free choices of `specs/{kit}.toml` by differential evolution (scipy "
             f"{facts['scipy']}, numpy {facts['numpy']}, python {facts['python']}) with a population of "
             f"{facts['population']} points ({plan.population} per free choice), {facts['generations']} generations, "
             f"deferred updating and no polishing, from a Latin hypercube of seed {facts['seed']}. It made "
             f"{facts['count']} evaluations on {facts['workers']} worker(s) in {facts['time']:.0f} s. Each point is "
             "sized and analysed as `godwit size` does, at every locked corner and crossing, and ranked by the sum of "
             "its checks' shortfalls, each divided by the scale of its unit, then by how far its worst noise and "
             "quiescent current exceed their stretch rows, then by its area.", ""]
    if previous is not None:
        lines += [f"The first population {'holds' if previous[1] else 'does not hold'} the point of the choices that "
                  f"`{previous[0]}` held before the run.", ""]
    if best.key is None:
        lines += [f"The best point stops before its analysis: {best.error}", ""]
    elif best.key[0] == 0:
        lines += [f"The best point meets every one of its {len(best.result['checks'])} checks.", ""]
    else:
        lines += [f"The best point misses {len(best.failed)} of its {len(best.result['checks'])} checks "
                  f"(summed shortfall {best.key[0]:.3f} scales), every one of them listed below.", ""]
    return lines


def _point(plan, best):
    """The best point's value of each free choice and its range."""
    lines = ["## Point", "", "| choice | value | range |", "|---|---|---|"]
    for item, value in zip(plan.ranges, encode(plan, best.chosen)):
        shown = best.chosen
        for part in item.key.split("."):
            shown = shown[part]
        span = ("among " + ", ".join(f"{length:g}" for length in item.among)) if item.among else \
            f"{item.low:g} to {item.high:g}"
        lines.append(f"| {item.key} | {shown:g} | {span} |")
    lines.append("")
    return lines


def _predicted_figures(result):
    """Each corner's and crossing's phase margin, PSRR, noise and quiescent current, and the area."""
    lines = ["## Predicted figures", "",
             "Phase margin (deg), PSRR at 10 kHz (dB), output noise from 10 Hz to 100 kHz (uV) and quiescent "
             "current (uA) at each locked corner and load, then at each crossing.", "",
             "| corner | load (mA) | PM | PSRR | noise | Iq |", "|---|---|---|---|---|---|"]
    for group in ("corners", "crossings"):
        for name, found in result[group].items():
            loads = sorted(set(found["loops"]) | set(found.get("noise", {})))
            for load in loads:
                loop = found["loops"].get(load)
                noise = found.get("noise", {}).get(load)
                quiescent = sum(found["quiescent"].values()) * 1e6 if "quiescent" in found else None
                lines.append(f"| {name} | {load * 1e3:g} | {loop['phase_margin']:.1f} | "
                             f"{loop['psrr_10k_db']:.1f} | " if loop else f"| {name} | {load * 1e3:g} | | | ")
                lines[-1] += (f"{noise['total'] * 1e6:.1f} | " if noise else " | ") + \
                    (f"{quiescent:.1f} |" if quiescent is not None else " |")
    lines += ["", f"Area estimate {result['area'][1]:.0f} um2.", ""]
    return lines


def _missed_checks(plan, result):
    """Every check that the best point misses, the worst first; none when it meets them all."""
    failed = failures(result)
    if not failed:
        return []
    return ["## Missed checks", ""] + _check_table(plan, failed)


def _nearest_checks(plan, result):
    """The ten met checks with the least margin over the scale of their unit."""
    met = sorted((check for check in result["checks"] if check.met),
                 key=lambda check: check.margin / plan.scales[check.unit])
    return (["## Checks nearest their limits", "",
             "The ten met checks with the least margin, each over the scale of its unit.", ""]
            + _check_table(plan, met[:10]))


def _check_table(plan, checks):
    """A table of checks with their values, limits and margins, the least margin over the scale of its unit
    first."""
    lines = ["| check | where | value | limit | margin |", "|---|---|---|---|---|"]
    for check in sorted(checks, key=lambda check: check.margin / plan.scales[check.unit]):
        value, limit, margin = _value(check)
        lines.append(f"| {check.name} | {_where(check)} | {value} | {limit} | {margin} |")
    return lines + [""]


def _rank_by_generation(plan, generations):
    """The best rank found up to each generation, with its feasible and stopped points."""
    lines = ["## Best rank by generation", "",
             "Generation 0 is the first population. A shortfall of 0 marks a feasible point, and its stretch and "
             "area then rank it. Stopped points ended before their analysis.", "",
             "| generation | evaluations | best shortfall | stretch | area (um2) | feasible points | stopped |",
             "|---|---|---|---|---|---|---|"]
    seen, best_so_far = 0, None
    for number, group in enumerate(generations):
        seen += len(group)
        for item in group:
            if item[1] is not None and (best_so_far is None or ordered(item[1]) < ordered(best_so_far)):
                best_so_far = item[1]
        feasible = sum(1 for item in group if item[1] is not None and item[1][0] == 0)
        stopped = sum(1 for item in group if item[1] is None)
        if best_so_far is None:
            lines.append(f"| {number} | {seen} | | | | {feasible} | {stopped} |")
        else:
            lines.append(f"| {number} | {seen} | {best_so_far[0]:.3f} | {best_so_far[1]:.1f} | "
                         f"{best_so_far[2] * plan.scales['um2']:.0f} | {feasible} | {stopped} |")
    return lines


def search_text(spec, best, generations, facts, command, previous):
    plan = spec.search
    lines = _summary(spec, best, facts, command, previous)
    lines += _point(plan, best)
    if best.result is not None:
        lines += _predicted_figures(best.result)
        lines += _missed_checks(plan, best.result)
        lines += _nearest_checks(plan, best.result)
    lines += _rank_by_generation(plan, generations)
    return "\n".join(lines) + "\n"


def run(root, kit_name, folder=None, workers=None, seed=None, say=print):
    """Search the kit's free choices and write choices.toml and search.md into folder, build/search/<kit>
    unless given; godwit adopt copies them into design/<kit>/.

    Returns True when the best point meets every check. The files are written either way."""
    from .devices import GmId, check_corners
    from .passives import check_settings, load_passives

    root = Path(root)
    folder = root / "build" / "search" / kit_name if folder is None else Path(folder)
    spec = read_spec(root, kit_name, choices=False)
    if spec.search is None:
        raise GodwitError(f"{spec.path}: missing key search")
    workers = workers or os.cpu_count() or 1
    if workers < 1:
        raise GodwitError(f"--workers must be at least 1, not {workers}")
    passives = load_passives(root, kit_name)
    check_settings(passives, (*spec.corners, *spec.crossings))
    check_corners(root, kit_name, (*spec.corners, *spec.crossings), f"{spec.limits_path} or {spec.path}", spec.tables)
    model = GmId(root, kit_name)

    # the choices that the sizing reads now, against which the first population is held
    committed = root / "design" / kit_name / "choices.toml"
    previous = None
    if committed.is_file():
        previous = read_choices(committed)[1]
    seed = spec.search.seed if seed is None else seed
    say(f"godwit search: {kit_name}: {spec.search.count} evaluations ({spec.search.size} points, "
        f"{spec.search.generations} generations), seed {seed}, {workers} worker(s)")
    best, generations, facts = search(spec, model, passives, workers=workers, seed=seed, say=say)
    command = f"godwit search --kit {kit_name} --seed {seed} (count {facts['count']})"
    held = None if previous is None else (str(committed.relative_to(root)),
                                          holds(spec.search, facts["first"], previous))
    text = search_text(spec, best, generations, facts, command, held)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "choices.toml").write_text(choices_text(best.chosen, command))
    (folder / "search.md").write_text(text)
    say(f"godwit search: wrote {folder / 'choices.toml'} and {folder / 'search.md'}")
    if best.key is None or best.key[0] > 0:
        missed = "stops: " + best.error if best.key is None else f"misses {len(best.failed)} checks"
        say(f"godwit search: the best point {missed}")
        return False
    return True


# the text around the command in the first line of each file of a search
HEADS = {"choices.toml": ("# written by ", ""), "search.md": ("<!-- written by ", " -->")}


def adopt(root, kit_name, source):
    """Copy a search's choices.toml and search.md from its folder into design/<kit>/.

    Nothing is copied unless both files are there, both name the same run of godwit search on
    the kit, and the choices read back, so that design/<kit>/ never holds half of a search or the
    search of another kit.
    """
    root, source = Path(root), Path(source)
    target = root / "design" / kit_name
    if target.exists() and source.resolve() == target.resolve():
        raise GodwitError(f"--from: {source} is the folder that godwit adopt writes")
    commands = set()
    for name, (head, tail) in HEADS.items():
        path = source / name
        if not path.is_file():
            raise GodwitError(f"{path}: no such file; godwit adopt copies the choices.toml and search.md that "
                              f"godwit search --kit {kit_name} writes")
        first = (path.read_text(errors="replace").splitlines() or [""])[0]
        if not (first.startswith(f"{head}godwit search --kit {kit_name} ") and first.endswith(tail)):
            raise GodwitError(f"{path}: the first line does not name godwit search --kit {kit_name}")
        commands.add(first[len(head):len(first) - len(tail)])
    if len(commands) > 1:
        raise GodwitError(f"{source}: choices.toml and search.md were written by different runs "
                          f"({' and '.join(sorted(commands))})")
    read_choices(source / "choices.toml")
    target.mkdir(parents=True, exist_ok=True)
    for name in HEADS:
        shutil.copyfile(source / name, target / name)
    return [target / name for name in HEADS]
