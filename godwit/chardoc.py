import csv
import math
from pathlib import Path

from .char import LEVELS, OVERDRIVE, WIDTH_COUNT, WIDTH_VDS, read_summary
from .compare import FIELDS
from .errors import GodwitError
from .kits import char_setup
from .tables import load

KITS = ("sky130", "sg13g2")
TITLES = {"sky130": "SKY130", "sg13g2": "IHP SG13G2"}
PLOT_VDS = 0.6
PLOT_LENGTHS = {"sky130": (0.15, 0.27, 0.5, 1.0, 2.0, 8.0), "sg13g2": (0.13, 0.25, 0.5, 1.0, 2.0, 8.0)}
COLOURS = ("#1b5e9b", "#c0392b", "#2e8b57", "#8e44ad", "#d4a017", "#555555")
GENERATOR = "godwit char-doc"


def _svg(title, x_range, y_range, ticks, labels, curves, legend, notes=(), right=150):
    """SVG text of curves on a log x axis and a linear y axis.

    x_range is in decades and y_range in the y unit; ticks holds the x ticks and the y ticks as (value,
    text); curves are (points, colour, dash) with points as (x, y); legend is (colour, text) a line, and
    notes are lines of text under it.
    """
    width, height, left, top, bottom = 640, 420, 60, 30, 50
    (x_low, x_high), (y_low, y_high) = x_range, y_range

    def x(value):
        return left + (math.log10(value) - x_low) / (x_high - x_low) * (width - left - right)

    def y(value):
        return height - bottom - (value - y_low) / (y_high - y_low) * (height - top - bottom)

    parts = [f"<!-- written by {GENERATOR} -->",
             f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
             f'font-family="sans-serif" font-size="12">',
             f'<rect width="{width}" height="{height}" fill="white"/>',
             f'<text x="{left}" y="18">{title}</text>']
    x_ticks, y_ticks = ticks
    for value, text in x_ticks:
        position = x(value)
        parts.append(f'<line x1="{position:.1f}" y1="{top}" x2="{position:.1f}" y2="{height - bottom}" stroke="#ddd"/>')
        parts.append(f'<text x="{position:.1f}" y="{height - bottom + 16}" text-anchor="middle">{text}</text>')
    for value, text in y_ticks:
        position = y(value)
        parts.append(f'<line x1="{left}" y1="{position:.1f}" x2="{width - right}" y2="{position:.1f}" stroke="#ddd"/>')
        parts.append(f'<text x="{left - 6}" y="{position + 4:.1f}" text-anchor="end">{text}</text>')
    x_label, y_label = labels
    parts.append(f'<text x="{(left + width - right) / 2}" y="{height - 12}" text-anchor="middle">{x_label}</text>')
    parts.append(f'<text x="16" y="{(top + height - bottom) / 2}" text-anchor="middle" '
                 f'transform="rotate(-90 16 {(top + height - bottom) / 2})">{y_label}</text>')
    for points, colour, dash in curves:
        path = " L ".join(f"{x(a):.1f} {y(b):.1f}" for a, b in points)
        parts.append(f'<path d="M {path}" fill="none" stroke="{colour}" stroke-width="1.6"{dash}/>')
    for n, (colour, text) in enumerate(legend):
        parts.append(f'<line x1="{width - right + 12}" y1="{top + 14 + 18 * n}" x2="{width - right + 32}" '
                     f'y2="{top + 14 + 18 * n}" stroke="{colour}" stroke-width="2"/>')
        parts.append(f'<text x="{width - right + 38}" y="{top + 18 + 18 * n}">{text}</text>')
    for n, text in enumerate(notes):
        parts.append(f'<text x="{width - right + 12}" y="{top + 28 + 18 * (len(legend) + n)}">{text}</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


def plot(table, lengths, title):
    """SVG text of gm/ID against ID/W, one curve per length, at VDS = PLOT_VDS and VSB = 0."""
    x_low, x_high, y_high = -2.0, 3.0, 35.0
    curves, legend = [], []
    for length, colour in zip(lengths, COLOURS):
        found = table.curve(length, PLOT_VDS, 0.0, table.axes["vgs"])
        keep = (found["id_w"] >= 10.0 ** x_low) & (found["id_w"] <= 10.0 ** x_high)
        points = [(current, min(ratio, y_high)) for current, ratio in zip(found["id_w"][keep], found["gm_id"][keep])]
        curves.append((points, colour, ""))
        legend.append((colour, f"L {length:g} um"))
    ticks = ([(10.0 ** decade, f"1e{decade}") for decade in range(int(x_low), int(x_high) + 1)],
             [(level, level) for level in range(0, int(y_high) + 1, 5)])
    return _svg(title, (x_low, x_high), (0.0, y_high), ticks, ("ID/W (A/m)", "gm/ID (1/V)"), curves, legend)


WIDTH_LENGTHS = {"sky130": (0.15, 0.5, 1.0, 8.0), "sg13g2": (0.13, 0.5, 1.0, 8.0)}
# the drain voltage of the width correction's plot and table, near the saturation edge
PLOT_WIDTH_VDS = 0.3
WIDTH_LEVELS = (0.0, 0.2)


def width_plot(widths, lengths, title):
    """SVG text of the VGS shift of a finger against its width, one colour per length, solid at the
    threshold and dashed at 0.2 V above it, at VDS = PLOT_WIDTH_VDS."""
    def shift(w, length, level):
        try:
            return 1e3 * widths.shift(w, length, PLOT_WIDTH_VDS, level)
        except GodwitError:
            # a width that the kit's model refuses is left out of the curve
            return math.nan

    curves, legend, values = [], [], [0.0]
    for length, colour in zip(lengths, COLOURS):
        for level, dash in zip(WIDTH_LEVELS, ("", ' stroke-dasharray="6 4"')):
            points = [(w, shift(w, length, level)) for w in widths.widths]
            points = [(w, value) for w, value in points if math.isfinite(value)]
            values += [value for _, value in points]
            curves.append((points, colour, dash))
        legend.append((colour, f"L {length:g} um"))
    y_low, y_high = 25 * math.floor(min(values) / 25), 25 * math.ceil(max(values) / 25)
    if y_high == y_low:
        y_high = y_low + 25
    step = 25 if y_high - y_low <= 200 else 50
    ticks = ([(tick, f"{tick:g}") for tick in (0.2, 0.5, 1.0, 2.0, 5.0, 10.0) if widths.least <= tick <= widths.widths[-1]],
             [(level, level) for level in range(int(y_low), int(y_high) + 1, step)])
    return _svg(title, (math.log10(widths.least), math.log10(widths.widths[-1])), (y_low, y_high), ticks,
                ("finger width (um)", "VGS shift (mV)"), curves, legend,
                notes=("solid: at threshold", "dashed: 0.2 V above"), right=170)


def _width_grid(widths, lengths):
    """The threshold shift (mV) at tt and VDS = PLOT_WIDTH_VDS by length and measured width."""
    head = ["| L (um) | " + " | ".join(f"W {w:g}" for w in widths.widths) + " |",
            "|---|" + "---|" * len(widths.widths)]
    body = []
    for length in lengths:
        cells = []
        for w in widths.widths:
            try:
                cells.append(f"{1e3 * widths.shift(w, length, PLOT_WIDTH_VDS, 0.0):+.0f}")
            except GodwitError:
                cells.append("refused")
        body.append(f"| {length:g} | " + " | ".join(cells) + " |")
    return head + body


def _grid(rows, key, lengths, scale, digits):
    conditions = list(dict.fromkeys(row["condition"] for row in rows))
    head = ["| condition | " + " | ".join(f"L {length:g}" for length in lengths) + " |",
            "|---|" + "---|" * len(lengths)]
    body = []
    for condition in conditions:
        values = {row["l"]: row[key] for row in rows if row["condition"] == condition}
        body.append(f"| {condition} | " + " | ".join(f"{values[length] * scale:.{digits}f}" for length in lengths) + " |")
    return head + body


def _comparisons(root, kit):
    path = Path(root) / "char" / kit / "comparisons.csv"
    if not path.is_file():
        raise GodwitError(f"{path}: no such file; run godwit compare --kit {kit}")
    with open(path) as handle:
        reader = csv.DictReader(line for line in handle if not line.startswith("#"))
        rows = list(reader)
        if tuple(reader.fieldnames or ()) != FIELDS:
            raise GodwitError(f"{path}: the header is not {','.join(FIELDS)}")
    if not rows:
        raise GodwitError(f"{path}: no rows")
    lines = ["| device | figure | point | tabled | simulated | error | bound |", "|---|---|---|---|---|---|---|"]
    for number, row in enumerate(rows, start=2):
        try:
            tabled, simulated, error, bound = (float(row[key]) for key in ("tabled", "simulated", "error", "bound"))
        except (TypeError, ValueError):
            raise GodwitError(f"{path}: row {number} holds a figure that is not a number") from None
        lines.append(f"| {row['device']} | {row['figure']} | {row['point']} | {tabled:.4g} | "
                     f"{simulated:.4g} | {error:+.2f} {row['unit']} | {bound:g} {row['unit']} |")
    return lines


def _introduction():
    """The title and the files that every figure is read from."""
    return [f"<!-- written by {GENERATOR} from char/sky130 and char/sg13g2 -->",
            "# Device characterisation",
            "",
            "The sizing tool reads device data that it measures itself in ngspice. `godwit char --kit K` "
            "sweeps each core device of a kit at every condition and writes `char/<kit>/<condition>/<device>.csv` "
            "and `char/<kit>/summary.csv`. `godwit compare --kit K` holds each kind of figure against a second "
            "simulation at one point and writes `char/<kit>/comparisons.csv`. Every figure below is read from "
            "those files, so it comes from the last `godwit char` and `godwit compare` runs of the kit.",
            ""]


def _method():
    """How each device is drawn and biased, and how each figure and the gm/ID lookup are made."""
    return ["## Method",
            "",
            "Each device is drawn 10 um wide in one finger. The conditions are the three corners of the locked "
            "limits file and the process corners tt, ss, ff, sf and fs at nominal supply and 27 C. Every voltage "
            "is a magnitude referred to the source, so PMOS figures read as VSG, VSD and VBS.",
            "",
            "The threshold VTH is where the tangent to the square root of the drain current, at its steepest "
            "point, meets zero. The drain current comes from a 1 mV sweep of VGS with VSB = 0 and VDS at half "
            "the nominal supply (0.9 V on SKY130, 0.6 V on SG13G2), and the steepest point is checked to lie in "
            f"saturation. beta-prime is 2 ID L / (W VOV^2) from one operating point at VOV = {OVERDRIVE:g} V above "
            "that threshold, with the drawn W and L. At the same bias a .noise run gives the input-referred "
            "density S(f), and the flicker coefficient kf and exponent af fit S(f) = kf / (W L f^af) at 10 Hz "
            "and 1 kHz after the white floor at 100 MHz is removed. The drain current is read through a "
            "current-controlled source, which adds no noise.",
            "",
            "The gm/ID tables hold ID/W, gm/ID, gds/ID, the model's vth and its saturation voltage against VGS "
            "in 25 mV steps, at each tabled length, drain voltage and source-bulk voltage. The lookup reads the "
            "eight tabled curves around a query in log L, VDS and VSB at the same distance above each curve's "
            "own constant-current threshold (ID = 100 nA W/L), and blends them linearly. A query outside the "
            "grid is refused.",
            "",
            f"A finger narrower than the tables' 10 um carries a different ID/W. `godwit char` measures one finger "
            f"at {WIDTH_COUNT} widths spaced in log from the kit's least width to 10 um, at every tabled length "
            f"and condition, VSB 0 and the tables' drain voltages from {WIDTH_VDS:g} V, near the saturation edge, to "
            "the threshold VDS, deep in saturation, and writes `char/<kit>/<condition>/<device>_widths.csv`. The "
            "correction is a VGS shift at equal ID/W: at each of the overdrives "
            f"{', '.join(f'{level:+g}' for level in LEVELS)} V about the 10 um finger's constant-current "
            "threshold, the VGS that the narrower finger needs for the same ID/W, less the 10 um finger's VGS. "
            "The gm/ID path reads a finger's shift in log W and log L between the measured widths and lengths, "
            "linearly in VDS and in overdrive, raises VGS and VTH by it, and divides gm/ID by one plus its slope "
            "against the overdrive; the square-law path raises VTH by the shift at the threshold and scales "
            "beta-prime by the current that the shifted curve carries 0.2 V above it. Where the kit's model "
            "refuses a width and length at a condition, ngspice stops on its parameter check; that pair has no "
            "row, the file names it, and a finger read from it is refused.",
            "",
            "A factor on ID/W with one threshold shift, fitted by least squares for each finger, was tried first "
            "and does not fit: the VGS shift at equal current changes along the curve, because a narrow finger's "
            "subthreshold slope and its loss of current in strong inversion differ from the wide one's. The "
            "comparison Two forms of the width correction (written by `doc/width_forms.py`, run on commit "
            "84148f8) held both forms to the measured current of the 2304 narrower fingers of the four devices at "
            "tt, from 0.1 V below threshold to a gm/ID of 5 1/V: the factor and shift missed it by more than 3 % on "
            "542 of them, by up to 17.6 % (nfet_01v8, L 0.15 um, VDS 0.9 V, W 4.53 um), and the shift curve on "
            "none, by up to 1.8 %.",
            ""]


def _kit_section(root, kit, files):
    """The section of one kit: its grid, each device's figures and gm/ID plot, and its comparisons.

    The plots are added to files by path relative to root."""
    setup = char_setup(kit)
    rows = read_summary(root / "char" / kit / "summary.csv")
    lengths = PLOT_LENGTHS[kit]
    text = [f"## {TITLES[kit]}", "",
            f"Lengths {', '.join(f'{length:g}' for length in setup.lengths)} um; VDS "
            f"{', '.join(f'{value:g}' for value in setup.vds)} V; VSB {', '.join(f'{value:g}' for value in setup.vsb)} V; "
            f"VGS 0 to {setup.vgs_max:g} V. The summary holds every length; the tables below show six.", ""]
    tables = load(root, kit, "tt")
    for device in setup.devices:
        mine = [row for row in rows if row["device"] == device.name]
        if not mine:
            raise GodwitError(f"{root / 'char' / kit / 'summary.csv'}: no rows for {device.name}")
        text += [f"### {device.name}", "", "VTH in V:", ""]
        text += _grid(mine, "vth", lengths, 1, 3)
        text += ["", "beta-prime in uA/V^2:", ""]
        text += _grid(mine, "beta_prime", lengths, 1e6, 1)
        text += ["", "Flicker coefficient kf in 1e-10 V^2 um^2 (af in the summary):", ""]
        text += _grid(mine, "kf", lengths, 1e10, 2)
        name = f"char/{kit}_{device.name}_gmid.svg"
        files[f"doc/{name}"] = plot(tables[device.name], PLOT_LENGTHS[kit],
                                    f"{device.name} at tt, VDS {PLOT_VDS:g} V, VSB 0")
        text += ["", f"![gm/ID of {device.name} at tt]({name})", ""]
        widths = tables[device.name].widths
        name = f"char/{kit}_{device.name}_widths.svg"
        files[f"doc/{name}"] = width_plot(widths, WIDTH_LENGTHS[kit],
                                          f"{device.name} at tt, VDS {PLOT_WIDTH_VDS:g} V, VSB 0: VGS shift of a narrower finger")
        text += [f"Width correction at tt and VDS {PLOT_WIDTH_VDS:g} V: the threshold shift in mV of a finger of each "
                 f"measured width (um) against the {setup.width:g} um finger of the tables"
                 + (f"; the kit's model refuses {'; '.join(widths.refused)}" if widths.refused else "") + ":", ""]
        text += _width_grid(widths, WIDTH_LENGTHS[kit])
        text += ["", f"![VGS shift of a narrower {device.name} finger at tt]({name})", ""]
    text += ["### Against a second simulation", ""]
    text += _comparisons(root, kit)
    text.append("")
    return text


def _threshold_gap(root):
    """How the extracted VTH differs from ngspice's vth, with SKY130's nfet_01v8 against length."""
    gaps = [1e3 * (row["vth"] - row["vth_model"]) for kit in KITS
            for row in read_summary(root / "char" / kit / "summary.csv") if row["condition"] == "tt" and row["l"] == 1.0]
    text = ["## How the threshold differs from ngspice's vth", "",
            "The tabled VTH is a property of the drain current, while ngspice's vth is the model's own threshold "
            f"at the bias. At tt and 1 um the extrapolated VTH lies {min(gaps):+.0f} to {max(gaps):+.0f} mV from "
            "the model's vth on the four devices. The mobility falls as the overdrive rises, so the square root "
            "of the current is steepest just above threshold and its tangent there meets zero below the model's "
            "threshold. A weak-inversion tail alone does not move the intercept. At SKY130's shortest lengths "
            "the gap grows (see the table below), because the current includes the drain's lowering of the "
            "barrier at VDS 0.9 V while the model's vth barely changes "
            "with VDS.", ""]
    tables = load(root, "sky130", "tt")
    table = tables["nfet_01v8"]
    low, high = table.axes["vds"][0], table.axes["vds"][-1]
    rows = read_summary(root / "char" / "sky130" / "summary.csv")
    text += ["| nfet_01v8 at tt, L (um) | VTH (V) | vth at VDS 0.9 V (V) | table's vth at VDS "
             f"{low:g} V | at VDS {high:g} V |", "|---|---|---|---|---|"]
    for row in rows:
        if row["device"] == "nfet_01v8" and row["condition"] == "tt" and row["l"] in (0.15, 0.35, 1.0, 8.0):
            gate = row["vth"] + OVERDRIVE
            model = [table.curve(row["l"], vds, 0.0, gate)["vth"][0] for vds in (low, high)]
            text.append(f"| {row['l']:g} | {row['vth']:.3f} | {row['vth_model']:.3f} | "
                        f"{model[0]:.3f} | {model[1]:.3f} |")
    text.append("")
    return text


def _limits():
    """The known misses of the lookup and where the extracted VTH is held."""
    return ["## Limits", "",
            "The lookup is held to 2 % of a direct operating point at one off-grid point per device. A probe of "
            "the tables found four kinds of miss, each kept as failing tests and listed in `signoff/pending`:",
            "",
            "| miss | where | largest error seen |",
            "|---|---|---|",
            "| `godwit:miss:gmid_short_length` | gm/ID between SKY130 lengths below 0.35 um, where the threshold "
            "moves by over 100 mV between neighbouring lengths | 3.5 % |",
            "| `godwit:miss:gmid_vds_midpoint` | gm/ID between tabled drain voltages near the saturation edge | 6.9 % |",
            "| `godwit:miss:narrow_width` | drain current of a width sized by the gm/ID path below the tabled 10 um "
            "finger, with the width correction, at VDS 0.45 V between the tabled drain voltages | 2.4 % |",
            "| `godwit:miss:flicker_other_sizes` | 10 Hz density predicted by kf and af at other sizes | 23 % |",
            "",
            "The width correction is held to ngspice by devices sized by the gm/ID path and run alone, within 3 % "
            "of current and 5 mV of VGS. The cases that it misses (fingers drawn with nf above 1 on SKY130, a body "
            "bias, drain voltages above the measured ones, overdrives beyond 0.6 V and a single finger wider than "
            "10 um among them) are kept as failing tests and listed in `signoff/pending` under "
            "`godwit:miss:width_`.",
            "",
            "The extracted VTH is held to ngspice's vth within 50 mV at 1 um only. At SKY130's shortest lengths "
            "the two differ by up to 112 mV (nfet_01v8 at tt and 0.15 um), for the reason given above. Far below "
            "threshold the drain current of the PMOS devices at high VBS is junction leakage, and the tabled gm/ID "
            "there is meaningless, so the gm/ID lookup only reads curves above a thousandth of the threshold "
            "current.",
            ""]


def document(root):
    """The text of doc/characterisation.md and of each plot, by path relative to root."""
    root = Path(root)
    files = {}
    text = _introduction()
    text += _method()
    for kit in KITS:
        text += _kit_section(root, kit, files)
    text += _threshold_gap(root)
    text += _limits()
    files["doc/characterisation.md"] = "\n".join(text)
    return files


def write(root):
    files = document(root)
    for name, text in files.items():
        path = Path(root) / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return files
