import argparse
import sys
import traceback
from pathlib import Path

from .bench import run as run_bench
from .char import run as run_char
from .chardoc import write as write_char_doc
from .compare import comparisons_text, compare as run_compare
from .errors import GodwitError, Infeasible
from .kits import KITS, kit as find_kit
from .measured import write_measured
from .netlist import check_views, write_views
from .operating import run as run_operating
from .passives import run as run_passives
from .sizer import write_sizings
from .sizing import read_sizing
from .times import report


def _out(args, kit, default=None):
    """The folder that a command writes: --out, else default, else design/<kit>."""
    folder = Path(args.root) / (args.out if args.out else default or Path("design") / kit.name)
    if folder.exists() and not folder.is_dir():
        raise GodwitError(f"--out: {folder} is not a folder")
    return folder


def size(args):
    from .engine.checks import failures

    kit = find_kit(args.kit, built=False)
    out = _out(args, kit)
    try:
        paths = write_sizings(args.root, kit.name, out=out, misses=args.misses)
    except Infeasible as error:
        error.hint = f"--misses writes the sizing anyway, with every miss listed in {out / 'sizing_report.md'}"
        raise
    return 1 if failures(paths["gmid"].result) else 0


def _design(args):
    kit = find_kit(args.kit)
    folder = _out(args, kit)
    if not (folder / "sizing.json").is_file():
        out = f" --out {args.out}" if args.out else ""
        raise GodwitError(f"{folder / 'sizing.json'}: no such file; run godwit size --kit {kit.name}{out} first")
    return kit, folder, read_sizing(folder / "sizing.json")


def netlist(args):
    kit, folder, sizing = _design(args)
    write_views(sizing, kit, folder)
    print(f"godwit netlist: wrote {folder / 'rfc_ldo.spice'} and {folder / 'bench.inc'}")


def check(args):
    kit, folder, sizing = _design(args)
    check_views(sizing, kit, folder)
    print(f"godwit check: the views in {folder} are those of its sizing.json")


def char(args):
    conditions = args.condition.split(",") if args.condition is not None else None
    devices = args.device.split(",") if args.device is not None else None
    run_char(args.kit, args.root, jobs=args.jobs, only_conditions=conditions, only_devices=devices)


def compare(args):
    kit_name = args.kit
    rows = run_compare(kit_name, args.root, Path(args.root) / "build" / "compare" / kit_name)
    target = Path(args.root) / "char" / kit_name / "comparisons.csv"
    target.write_text(comparisons_text(kit_name, rows))
    outside = []
    for device, figure, point, tabled, simulated, error, bound, unit in rows:
        mark = "within" if abs(error) <= bound else "OUTSIDE"
        if mark == "OUTSIDE":
            outside.append(f"{device} {figure}")
        print(f"godwit compare: {device} {figure}: {tabled:.4g} against {simulated:.4g}, "
              f"{error:+.2f} {unit}, {mark} {bound:g} {unit} ({point})")
    print(f"godwit compare: wrote {target}")
    if outside:
        raise GodwitError(f"{target}: outside its bound: {', '.join(outside)}")


def measured(args):
    import hashlib

    kit = find_kit(args.kit)
    folder = Path(args.root) / "design" / kit.name
    if args.first_cut and args.crossings:
        raise GodwitError("--crossings: the crossings are measured on the tool's sizing, not on the first cut")
    config, corners = f"signoff/ldo_{kit.name}.toml", None
    if args.crossings:
        from .spec import read_spec

        config = f"signoff/ldo_{kit.name}_crossings.toml"
        corners = [crossing.name for crossing in read_spec(args.root, kit.name).crossings]
    if args.first_cut:
        target, digest = folder / "first_cut_measured.csv", None
    else:
        source = folder / "sizing.json"
        if not source.is_file():
            raise GodwitError(f"{source}: no such file; run godwit size first")
        target = folder / ("crossings_measured.csv" if args.crossings else "measured.csv")
        digest = hashlib.sha256(source.read_bytes()).hexdigest()[:12]
    count = write_measured(args.run, target, args.commit, digest, None if args.first_cut else folder / "rfc_ldo.spice",
                           config=config, corners=corners)
    print(f"godwit measured: wrote {count} figures to {target}")


def passives(args):
    run_passives(args.kit, args.root)


def operating(args):
    run_operating(args.kit, args.root, first_cut=args.first_cut)


def char_doc(args):
    files = write_char_doc(args.root)
    print(f"godwit char-doc: wrote {', '.join(sorted(files))}")


def bench_size(args):
    rows = run_bench(args.root, args.kit or ["sky130", "sg13g2"], count=args.count)
    started = [timing.kit for timing in rows if timing.ngspice_runs]
    if started:
        raise GodwitError(f"godwit size started ngspice for {', '.join(started)}; it must size from the tables alone")
    stopped = [timing.kit for timing in rows if timing.stop]
    if stopped:
        raise GodwitError(f"godwit size stopped for {', '.join(stopped)}, so its time is not that of a whole sizing")


def study(args):
    from .study import run as run_study

    run_study(args.root, find_kit(args.kit, built=False).name)


def search(args):
    from .search import run as run_search

    kit = find_kit(args.kit, built=False)
    folder = _out(args, kit, default=Path("build") / "search" / kit.name)
    design = (Path(args.root) / "design").resolve()
    if folder.resolve() == design or design in folder.resolve().parents:
        raise GodwitError(f"--out: {folder} lies in design/, which only godwit adopt writes")
    met = run_search(args.root, kit.name, folder, workers=args.workers, seed=args.seed)
    source = f" --from {args.out}" if args.out else ""
    print(f"godwit search: godwit adopt --kit {kit.name}{source} copies them into design/{kit.name}/")
    if not met:
        raise Infeasible(f"{folder / 'search.md'}: the best point of the search misses checks; it is written "
                         "with every check that it misses")


def adopt(args):
    from .search import adopt as adopt_search

    kit = find_kit(args.kit, built=False)
    source = Path(args.root) / (args.source if args.source else Path("build") / "search" / kit.name)
    written = adopt_search(args.root, kit.name, source)
    print(f"godwit adopt: copied {' and '.join(path.name for path in written)} from {source} into "
          f"{written[0].parent}")


def crossings(args):
    from .corners import crossings_config_text
    from .spec import read_spec

    kit = find_kit(args.kit)
    spec = read_spec(args.root, kit.name)
    if not spec.crossings:
        raise GodwitError(f"{spec.path}: missing key crossing")
    target = Path(args.root) / "signoff" / f"ldo_{kit.name}_crossings.toml"
    target.write_text(crossings_config_text(spec, kit.name))
    print(f"godwit crossings: wrote {target}")


def times(args):
    print(report(args.folder))


# the exit statuses that each command's help lists
DONE = "Exit status: 0 when it is done, 2 for a refused input or a usage error."
CHECKED = ("Exit status: 0 when the {what} meets every check, 1 when it misses a check ({written}), 2 for a refused "
           "input or a usage error.")


def _command(commands, name, summary, status=DONE, kit=True, built=False, description=None):
    """A subcommand with its one-line summary and its exit statuses, and --kit unless kit is false.

    --kit lists the kits in its help and is left to godwit.kits to check, whose error names the
    option and every kit, and says why a kit without a netlist is refused where one is needed.
    """
    description = description or summary[0].upper() + summary[1:] + "."
    command = commands.add_parser(name, help=summary, description=description, epilog=status)
    if kit:
        names = [key for key, found in KITS.items() if found.built or not built]
        command.add_argument("--kit", default="sky130", metavar="{" + ",".join(names) + "}",
                             help="the kit" + (", whose regulator netlist is built" if built else "")
                                  + " (default: sky130)")
    return command


def _sizing_commands(commands):
    """size, netlist, check and measured: the sizing of design/<kit>/ and its views."""
    out = "the folder to {}, relative to the root (default: design/<kit>)"
    command = _command(commands, "size", "size rfc_ldo and write its sizing and report into design/<kit>/",
                       CHECKED.format(what="sizing", written="refused, or written with --misses"),
                       description="Size rfc_ldo from specs/<kit>.toml, design/<kit>/choices.toml and the limits "
                                   "file, and write sizing.json, sizing_square.json and sizing_report.md.")
    command.add_argument("--out", metavar="FOLDER", help=out.format("write"))
    command.add_argument("--misses", action="store_true",
                         help="write the sizing even where it misses checks, each listed in the report "
                              "(a searched point that no choice makes feasible)")
    command.set_defaults(action=size)

    command = _command(commands, "netlist", "write rfc_ldo.spice and bench.inc from the folder's sizing.json",
                       built=True)
    command.add_argument("--out", metavar="FOLDER", help=out.format("read and write"))
    command.set_defaults(action=netlist)

    command = _command(commands, "check", "check that rfc_ldo.spice and bench.inc are those of sizing.json",
                       "Exit status: 0 when the views are those of the sizing, 2 when they are not or for a refused "
                       "input or a usage error.", built=True)
    command.add_argument("--out", metavar="FOLDER", help=out.format("check"))
    command.set_defaults(action=check)

    command = _command(commands, "measured", "copy the figures of a signoff run into design/<kit>/",
                       built=True,
                       description="Copy the figures of the rows that the sizing report predicts from a signoff "
                                   "run into design/<kit>/measured.csv for a run of the tool's sizing, "
                                   "first_cut_measured.csv for a run of the hand sizing (--first-cut) or "
                                   "crossings_measured.csv for a run of the crossings (--crossings).")
    command.add_argument("--run", required=True, help="the run's folder, such as build/signoff/ldo_sky130")
    command.add_argument("--commit", required=True, help="the commit that the run was made on")
    command.add_argument("--first-cut", action="store_true",
                         help="the run was made on the hand sizing; its figures go into first_cut_measured.csv")
    command.add_argument("--crossings", action="store_true",
                         help="the run was made with signoff/ldo_<kit>_crossings.toml; its crossings' figures go "
                              "into crossings_measured.csv")
    command.set_defaults(action=measured)


def _characterisation_commands(commands):
    """char, compare, passives, operating and char-doc: the device data in ngspice and its document."""
    command = _command(commands, "char", "characterise the kit's devices in ngspice and write char/<kit>/")
    command.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: one per core)")
    command.add_argument("--condition", help="comma-separated conditions to run (default: all)")
    command.add_argument("--device", help="comma-separated devices to run (default: both)")
    command.set_defaults(action=char)

    command = _command(commands, "compare", "hold each kind of tabled figure against a second ngspice run",
                       "Exit status: 0 when every figure lies within its bound, 2 when one lies outside it "
                       "(char/<kit>/comparisons.csv is written either way) or for a refused input or a usage "
                       "error.")
    command.set_defaults(action=compare)

    command = _command(commands, "passives", "measure the passives and the pass gate capacitances in ngspice")
    command.set_defaults(action=passives)

    command = _command(commands, "operating", "solve rfc_ldo in ngspice and write its operating points",
                       built=True, description="Solve rfc_ldo at each corner and load in ngspice and write its "
                                               "operating points into design/<kit>/operating.csv, or "
                                               "first_cut_operating.csv for the hand sizing.")
    command.add_argument("--first-cut", action="store_true", help="solve the hand sizing of first_sizing.toml")
    command.set_defaults(action=operating)

    command = _command(commands, "char-doc", "write doc/characterisation.md and its plots from char/", kit=False)
    command.set_defaults(action=char_doc)


def _search_commands(commands):
    """bench-size, study, search and adopt: the commands that size many points."""
    command = _command(commands, "bench-size", "time godwit size against one ngspice operating point",
                       "Exit status: 0 when godwit size sizes every kit from the tables alone, 2 when it starts "
                       "ngspice or stops or for a refused input or a usage error.", kit=False,
                       description="Time the sizing engine and godwit size for each kit against one ngspice "
                                   "operating point, with every run on one core.")
    command.add_argument("--kit", action="append", metavar="{" + ",".join(KITS) + "}",
                         help="a kit to size, given once for each (default: both)")
    command.add_argument("--count", type=int, default=5, help="sizings whose median is printed (at least 5)")
    command.set_defaults(action=bench_size)

    command = _command(commands, "study", "size each alternative of the specs file's [[study]] list",
                       description="Size each alternative of the [[study]] list of specs/<kit>.toml, hold it to "
                                   "every check and write design/<kit>/study.md.")
    command.set_defaults(action=study)

    command = _command(commands, "search", "search the free choices and write them into build/search/<kit>/",
                       CHECKED.format(what="best point", written="its files are written either way"),
                       description="Search the free choices of specs/<kit>.toml within its [search] table and "
                                   "write choices.toml and search.md into build/search/<kit>/. Only godwit "
                                   "adopt copies them into design/<kit>/.")
    command.add_argument("--out", metavar="FOLDER",
                         help="the folder to write, relative to the root and outside design/ (default: "
                              "build/search/<kit>)")
    command.add_argument("--workers", type=int, default=None, help="processes that size points at once (default: "
                                                                   "one per core)")
    command.add_argument("--seed", type=int, default=None, help="the first population's seed (default: "
                                                                "search.seed of the specs file)")
    command.set_defaults(action=search)

    command = _command(commands, "adopt", "copy a search's choices.toml and search.md into design/<kit>/",
                       description="Copy the choices.toml and search.md of a search into design/<kit>/, whether "
                                   "or not its best point meets every check. Both files must be there and name "
                                   "the same search of the kit.")
    command.add_argument("--from", dest="source", metavar="FOLDER",
                         help="the search's folder, relative to the root (default: build/search/<kit>)")
    command.set_defaults(action=adopt)


def _signoff_commands(commands):
    """crossings and times: the sign-off configuration and the times of a signoff run."""
    command = _command(commands, "crossings", "write the sign-off configuration of the crossings",
                       built=True, description="Write signoff/ldo_<kit>_crossings.toml, the sign-off configuration "
                                               "with each crossing of the specs file as a corner.")
    command.set_defaults(action=crossings)

    command = _command(commands, "times", "print the time of each bench and fault of a signoff run", kit=False)
    command.add_argument("folder", help="the run's folder, such as build/signoff/ldo_sky130")
    command.set_defaults(action=times)


def parser():
    """The command line: a one-line summary of each command, and its options and exit statuses."""
    top = argparse.ArgumentParser(
        prog="godwit", description="Size, netlist and check the rfc_ldo low-dropout regulator on the SKY130 and IHP "
                                   "SG13G2 kits.",
        epilog="Exit status: 0 when everything is met, 1 when a design misses a check (size and search), 2 for a "
               "refused input or a usage error, 3 when the tool itself fails. Each command's help lists its own.")
    top.add_argument("--root", default=".", help="the project's root folder")
    commands = top.add_subparsers(dest="command", required=True, metavar="command")

    # in the order that the help lists them
    _sizing_commands(commands)
    _characterisation_commands(commands)
    _search_commands(commands)
    _signoff_commands(commands)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        return args.action(args) or 0
    except Infeasible as error:
        print(f"godwit {args.command}: {error}", file=sys.stderr)
        for line in error.misses:
            print(f"  {line}", file=sys.stderr)
        if error.hint:
            print(f"godwit {args.command}: {error.hint}", file=sys.stderr)
        return 1
    except GodwitError as error:
        print(f"godwit {args.command}: {error}", file=sys.stderr)
        return 2
    # Python's own status for an uncaught exception is 1, which here means a design that misses a check
    except Exception:
        traceback.print_exc()
        print(f"godwit {args.command}: stopped by an error of the tool itself (status 3)", file=sys.stderr)
        return 3


if __name__ == "__main__":
    sys.exit(main())
