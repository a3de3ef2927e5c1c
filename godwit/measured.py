import csv
import hashlib
import json
from pathlib import Path

from .errors import GodwitError
from .files import read_rows

MEASURED = ("phase_margin", "psrr", "noise", "quiescent", "area", "accuracy")
MEASURED_FIELDS = ("row", "corner", "load", "value", "unit")
# the rows that the comparisons divide by
POSITIVE = ("noise", "quiescent", "area")
# bounds of the proof, and of the design review's comparison with the benches
BOUNDS = {"gm": 25.0, "cm_edge": 0.05, "phase_margin": 10.0, "psrr": 3.0, "noise": 30.0}


def read_measured(path):
    """Figures of a signoff run, as {(row, corner, load): value}, and the file's first line."""
    rows = read_rows(path, MEASURED_FIELDS, "godwit measured", numeric=(3,), key=(0, 1, 2))
    found = {}
    for row, corner, load, value, _ in rows:
        if row in POSITIVE and not value > 0:
            raise GodwitError(f"{path}: {row} at {corner}: the figure {value:g} is not positive")
        try:
            found[(row, corner, float(load) if load else None)] = value
        except ValueError:
            raise GodwitError(f"{path}: {row} at {corner}: the load {load!r} is not a number") from None
    return found, Path(path).read_text().splitlines()[0][2:]


def write_measured(folder, target, commit, sizing=None, netlist=None, config="signoff/ldo_sky130.toml",
                   corners=None):
    """Copy the figures of the rows that the engine predicts from a signoff run's spec/values.csv.

    The accuracy row keeps the largest deviation of each corner, and sizing, the digest of the
    sizing.json that was measured, goes into the first line. With netlist, the run must have been
    made on that netlist. config names the configuration that the run used, and corners, if given,
    the corners whose figures are kept; each of them must have a figure of every row.
    """
    folder = Path(folder)
    source = folder / "spec" / "values.csv"
    if not source.is_file():
        raise GodwitError(f"{source}: no such file; run signoff run first")
    if netlist is not None:
        report = folder / "report.json"
        try:
            inputs = json.loads(report.read_text())["inputs"]
        except (OSError, ValueError, KeyError):
            raise GodwitError(f"{report}: no inputs recorded, so the run's netlist can't be matched") from None
        # the run simulates the netlist that the build wrote under build/
        key = f"build/design/{Path(netlist).parent.name}/{Path(netlist).name}"
        if inputs.get(key) != hashlib.sha256(Path(netlist).read_bytes()).hexdigest():
            raise GodwitError(f"{report}: the run was made on another {key} than the project's "
                              f"{Path(netlist).parent.name}/{Path(netlist).name}")
    rows, worst_deviation = [], {}
    with open(source) as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise GodwitError(f"{source}: the header does not hold row, where, value and unit")
        for entry in reader:
            if entry["row"] not in MEASURED:
                continue
            where = entry["where"].split()
            corner = where[0] if where and where[0] != "the" else "all"
            if corners is not None and corner not in corners:
                continue
            load = ""
            for word in where[1:]:
                if word.startswith("iload="):
                    text = word.split("=", 1)[1]
                    load = f"{float(text[:-1]) * 1e-3:g}" if text.endswith("m") else text
            try:
                value = float(entry["value"])
            except ValueError:
                raise GodwitError(f"{source}: {entry['row']} at {entry['where']}: the value is not a number") from None
            if entry["row"] == "accuracy":
                worst = worst_deviation.get(corner)
                worst_deviation[corner] = value if worst is None or abs(value) > abs(worst) else worst
                continue
            rows.append(f"{entry['row']},{corner},{load},{value:.6g},{entry['unit']}")
    rows += [f"accuracy,{corner},,{value:.6g},%" for corner, value in worst_deviation.items()]
    if corners is None:
        missing = [row for row in MEASURED if not any(line.startswith(row + ",") for line in rows)]
    else:
        # the cell's area is measured once, for no corner
        missing = [f"{row} at {corner}" for corner in corners for row in MEASURED if row != "area"
                   and not any(line.startswith(f"{row},{corner},") for line in rows)]
    if missing:
        raise GodwitError(f"{source}: no figure of {', '.join(missing)}")
    measured = f", sizing {sizing}" if sizing else ""
    text = (f"# written by godwit measured from {folder} (signoff run {config} on commit {commit}"
            f"{measured}, layout netlist with C extraction)\nrow,corner,load,value,unit\n" + "\n".join(rows) + "\n")
    Path(target).write_text(text)
    return len(rows)


def run_name(first_line):
    """The run named in a measured file's first line."""
    return first_line.split("(", 1)[-1].rstrip(")") if "(" in first_line else first_line


def outside(row, predicted, actual):
    """A prediction of a row that misses its measured figure by more than the comparison bound: the
    quiescent current is held to the bound of gm, and any other row to a factor of 2."""
    if row in ("phase_margin", "psrr"):
        return abs(predicted - actual) > BOUNDS[row]
    if row in ("noise", "quiescent", "gm"):
        return abs(predicted / actual - 1) * 100 > BOUNDS["noise" if row == "noise" else "gm"]
    return not 0.5 <= predicted / actual <= 2


def largest_errors(rows):
    """The largest error, whichever its sign, of each loop figure and the noise among rows of corner, load,
    row, predicted and measured: in deg and dB, and for the noise as a fraction of the measured figure. Each
    is the error with its corner and load, or missing where no row of that figure was measured."""
    largest = {}
    for corner, load, row, predicted, actual, *_ in rows:
        predicted, actual = float(predicted), float(actual)
        if row in ("phase_margin", "psrr"):
            error = abs(predicted - actual)
        elif row == "noise":
            error = abs(predicted / actual - 1)
        else:
            continue
        if row not in largest or error > largest[row][0]:
            largest[row] = (error, corner, load)
    return largest
