import hashlib
import json
from dataclasses import dataclass
from pathlib import Path

from .devices import GmId, SquareLaw, check_corners
from .engine.analysis import analyse, predicted_deviation
from .engine.checks import failures, least
from .engine.circuit import ROLES, Circuit
from .engine.noise import k_choices
from .engine.size import size
from .engine.sizes import read_first_cut
from .errors import GodwitError, Infeasible, read_toml
from .kits import kit as find_kit
from .measured import read_measured, run_name
from .operating import load_operating
from .passives import check_settings, load_passives
from .report.document import document
from .sizing import sizing_text, validate, write_sizing
from .spec import read_spec


@dataclass
class Sized:
    """One path's sizing and its analysis, or the reason it found none."""
    name: str
    model: object
    sizing: object = None
    result: dict = None
    error: str = None


@dataclass
class Sizings:
    """Both paths of one sizing with what the report sets beside them.

    main is the gm/ID path and other the square-law path. first_results holds the analysis of the
    first cut on each path by name, first_measured and first_operating the figures of its signoff
    run and its ngspice operating points, and measured and crossings_measured those of the signoff
    runs of this sizing. quarter is the VSG of a quarter of MP at the full load of each corner on
    the gm/ID path, deviations the output deviation that its loop's DC gain leaves at each corner,
    least_loops the least phase margin and PSRR over the corners and crossings at each load of their
    rows (where there are crossings), and k_choices the OTA's figures for each K at the drawn gm1 and
    Ib. names holds the files and runs that the report names. The first cut's fields
    are None for a kit without a hand sizing, and a run's figures are None where no run of this sizing
    is recorded, as is accuracy, which the crossings' run alone needs.
    """
    spec: object
    kit: object
    main: Sized
    other: Sized
    names: dict
    quarter: dict
    deviations: dict
    least_loops: list
    k_choices: list
    first_cut: object
    first_results: dict
    first_measured: dict
    first_operating: dict
    measured: dict
    crossings_measured: dict
    accuracy: dict

    @property
    def corners(self):
        """The names of the locked corners, in the order of the limits file."""
        return [corner.name for corner in self.spec.corners]

    def by_corner(self):
        """Each locked corner's name with its figures on the gm/ID path and on the square-law path, which
        are None where that path found no sizing."""
        other = self.other.result
        return [(name, self.main.result["corners"][name], other["corners"][name] if other else None)
                for name in self.corners]


def check_feasible(result, path):
    """Stop with the count of the inequalities that failed, then each with its numbers and its corner."""
    failed = failures(result)
    if failed:
        raise Infeasible(f"{path}: no sizing meets the specification; it misses {len(failed)} of "
                         f"{len(result['checks'])} checks:", [check.text() for check in failed])


def operating_map(operating, corners, loads):
    """Measured VGS and gm by (corner, load, device), MP summed over its instances."""
    found = {}
    paths = {name: [path for path in operating.devices() if path.rsplit(".", 1)[-1].upper() == f"X{name}".upper()]
             for name in ROLES if name != "MP"}
    paths["MP"] = [path for path in operating.devices() if path.upper().startswith("XMP")]
    for corner in corners:
        for load in loads:
            text = f"{load * 1e3:g}m"
            for name, found_paths in paths.items():
                if not found_paths:
                    continue
                gm = sum(operating.device(corner, text, path, "gm") for path in found_paths)
                found[(corner, load, name)] = {"gm": gm,
                                               "vgs": operating.device(corner, text, found_paths[0], "vgs")}
    return found


def sizing_data(sized, kit):
    """The gm/ID path's sizes in the form of sizing.json, checked as the netlist writer reads them."""
    width = sized.divider["unit_width"]
    if width != kit.divider_width:
        raise GodwitError(f"divider: the sizing chose units {width:g} um wide, but the {kit.name} netlist draws "
                          f"{kit.divider_width:g} um units of {kit.divider_resistor}")
    data = {"kit": sized.kit, "vout": sized.vout, "vdd": sized.vdd, "iload_max": sized.iload_max,
            "divider": {key: sized.divider[key] for key in ("unit_length", "units", "units_in")},
            "compensation": sized.compensation, "pass": sized.passes, "bias": sized.bias, "devices": sized.devices}
    return validate(f"design/{kit.name}/sizing.json", data)


def read_inputs(root, kit_name):
    """The specification and the passives, with every corner and crossing checked against the
    passives and the tables."""
    spec = read_spec(root, kit_name)
    passives = load_passives(root, kit_name)
    check_settings(passives, (*spec.corners, *spec.crossings))
    check_corners(root, kit_name, (*spec.corners, *spec.crossings), f"{spec.limits_path} or {spec.path}", spec.tables)
    return spec, passives


def read_first_cut_figures(root, kit, spec, folder):
    """The first cut, its measured figures, the run that measured them and its operating points."""
    if not kit.first_cut:
        return None, None, "", None
    first_cut = read_first_cut(folder / "first_sizing.toml")
    measured, run = read_measured(folder / "first_cut_measured.csv")
    operating = operating_map(load_operating(root, kit.name, first_cut=True),
                              [corner.name for corner in spec.corners], tuple(spec.design["load"]))
    return first_cut, measured, run, operating


def size_path(spec, path, passives, say, misses):
    path.sizing = size(spec, path.model, passives, say=say, strict=not misses)
    path.result = analyse(spec, Circuit(spec, path.model, passives, path.sizing))


def size_gmid(spec, path, passives, say, misses):
    """The gm/ID path, refused where it misses a check unless misses is set."""
    say("godwit size: gm/ID path")
    size_path(spec, path, passives, say, misses)
    if not misses:
        check_feasible(path.result, f"{spec.path} held to {spec.limits_path}")


def size_square(spec, path, passives, say, misses):
    """The square-law path, which keeps the reason where it finds no sizing."""
    say("godwit size: square-law path")
    try:
        size_path(spec, path, passives, say, misses)
    except GodwitError as error:
        path.error = str(error)
        say(f"godwit size: the square-law path found no sizing: {error}")


def analyse_first_cut(spec, paths, passives, first_cut):
    """The analysis of the first cut on each path, by name."""
    if not first_cut:
        return None
    return {name: analyse(spec, Circuit(spec, path.model, passives, first_cut)) for name, path in paths.items()}


def read_run(path, digest, say):
    """The figures of a signoff run and its first line, with no figures where the run measured
    another sizing."""
    if not path.is_file():
        return None, ""
    measured, run = read_measured(path)
    if f"sizing {digest}" not in run:
        say(f"godwit size: {path} was measured on another sizing, so the report leaves it out")
        measured = None
    return measured, run


def accuracy_limits(spec):
    """The limits of the accuracy row, which the crossings' measured deviation is held to."""
    accuracy = next((row for row in read_toml(spec.limits_path).get("spec", [])
                     if isinstance(row, dict) and row.get("name") == "accuracy"), None)
    if accuracy is None or not {"min", "max"} <= set(accuracy):
        raise GodwitError(f"{spec.limits_path}: missing key spec.accuracy.min or spec.accuracy.max, the limits that "
                          "the crossings' measured deviation is held to")
    return accuracy


def quarter_gates(spec, path):
    """VSG of a quarter of MP at the full load of each corner."""
    sizing, high = path.sizing, spec.design["load"][1]
    width = sizing.passes["w"] * sizing.passes["instances"] / 4
    fingers = sizing.passes["nf"] * sizing.passes["instances"] / 4
    return {corner.name: path.model.bias("pfet", corner.name, width, sizing.passes["l"], high,
                                         corner.vdd - sizing.vout, 0.0, fingers).vgs for corner in spec.corners}


def predictions(spec, path):
    """What the report sets beside the analysis of a path: the VSG of a quarter of MP, the output
    deviation at each corner, the least loop figures and the OTA's figures for each K."""
    result, low = path.result, spec.design["load"][0]
    deviations = {corner.name: predicted_deviation(result, corner.name) for corner in spec.corners}
    least_loops = [(row, load, unit, least(result, quantity, load))
                   for quantity, row, unit in (("phase_margin", "phase_margin", "deg"), ("psrr_10k_db", "psrr", "dB"))
                   for load in spec.rows[row].loads] if spec.crossings else []
    gm1 = result["corners"]["tt"]["states"][low]["devices"]["M1a"].gm
    return {"quarter": quarter_gates(spec, path), "deviations": deviations, "least_loops": least_loops,
            "k_choices": k_choices(gm1, spec.design["ib"])}


def file_names(root, kit_name, spec, run, first_run, crossings_run):
    """The files that the report names, and the runs that measured its figures."""
    folder = f"design/{kit_name}"
    return {"command": f"godwit size --kit {kit_name}", "spec": f"specs/{kit_name}.toml",
            "choices": f"{folder}/choices.toml", "limits": str(spec.limits_path.relative_to(root)),
            "summary": f"char/{kit_name}/summary.csv", "passives": f"char/{kit_name}/passives.csv",
            "target": f"{folder}/sizing.json", "square": f"{folder}/sizing_square.json",
            "first_cut": f"{folder}/first_sizing.toml", "first_measured": f"{folder}/first_cut_measured.csv",
            "first_run": run_name(first_run), "first_operating": f"{folder}/first_cut_operating.csv",
            "measured": f"{folder}/measured.csv", "run": run_name(run),
            "crossings_file": f"{folder}/crossings_measured.csv", "crossings_run": run_name(crossings_run)}


def write_outputs(out, sizings, data, digest, say):
    """sizing.json from the gm/ID path, sizing_square.json and sizing_report.md."""
    main, other = sizings.main, sizings.other
    text = document(sizings)
    out.mkdir(parents=True, exist_ok=True)
    write_sizing(data, out / "sizing.json")
    # where the square-law path finds no sizing, its file says why, so that the rebuilt check
    # compares that outcome too
    square = other.sizing.as_json() if other.sizing is not None else {"stopped": other.error}
    (out / "sizing_square.json").write_text(
        json.dumps({"generator": sizings.names["command"], **square}, indent=1) + "\n")
    (out / "sizing_report.md").write_text(text + "\n")
    say(f"godwit size: wrote {out / 'sizing.json'} (sizing {digest}), {out / 'sizing_square.json'} and "
        f"{out / 'sizing_report.md'}")
    missed = failures(main.result)
    if missed:
        say(f"godwit size: the sizing misses {len(missed)} of {len(main.result['checks'])} checks, each listed in "
            f"{out / 'sizing_report.md'}")


def write_sizings(root, kit_name, say=print, out=None, misses=False):
    """Size rfc_ldo on both paths; write sizing.json from the gm/ID path, sizing_square.json and the report.

    They go into out, which defaults to design/<kit>, the folder whose inputs are read. Nothing is
    written unless the gm/ID path meets every check, or misses is set, in which case the sizing is
    written with every check that it misses.
    """
    root = Path(root)
    kit = find_kit(kit_name, built=False)
    spec, passives = read_inputs(root, kit_name)
    folder = root / "design" / kit_name
    first_cut, first_measured, first_run, first_operating = read_first_cut_figures(root, kit, spec, folder)

    gmid = GmId(root, kit_name)
    main = Sized("gmid", gmid)
    other = Sized("square", SquareLaw(root, kit_name, tables=gmid._tables))
    paths = {"gmid": main, "square": other}
    size_gmid(spec, main, passives, say, misses)
    data = sizing_data(main.sizing, kit)
    size_square(spec, other, passives, say, misses)
    first_results = analyse_first_cut(spec, paths, passives, first_cut)

    digest = hashlib.sha256(sizing_text(data).encode()).hexdigest()[:12]
    measured, run = read_run(folder / "measured.csv", digest, say)
    crossings_measured, crossings_run = read_run(folder / "crossings_measured.csv", digest, say)
    accuracy = accuracy_limits(spec) if spec.crossings and crossings_measured else None
    names = file_names(root, kit_name, spec, run, first_run, crossings_run)

    sizings = Sizings(spec, kit, main, other, names, **predictions(spec, main), first_cut=first_cut,
                      first_results=first_results, first_measured=first_measured, first_operating=first_operating,
                      measured=measured, crossings_measured=crossings_measured, accuracy=accuracy)
    write_outputs(folder if out is None else Path(out), sizings, data, digest, say)
    return paths
