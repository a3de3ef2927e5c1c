import dataclasses
import time
from pathlib import Path

from .engine.analysis import analyse
from .engine.checks import failures
from .engine.circuit import Circuit
from .engine.size import size
from .errors import GodwitError, TableError


def outcome(spec, model, passives):
    """Size and analyse one set of design choices: the failed checks and the figures, or the error."""
    try:
        sizing = size(spec, model, passives, say=lambda text: None, strict=False)
        result = analyse(spec, Circuit(spec, model, passives, sizing))
    except TableError:
        raise
    except GodwitError as error:
        return {"error": str(error)}
    return {"failed": ranked(failures(result)),
            "checks": len(result["checks"]), "figures": worst_figures(result), "sizing": sizing}


def ranked(checks):
    """Checks by their margin relative to their limit, the largest shortfall first.

    Margins that agree to six digits, such as M8's saturation and the OTA output's headroom, which
    are one inequality, are listed by name, so that rounding does not decide their order.
    """
    return sorted(checks, key=lambda check: (float(f"{check.margin / (abs(check.limit) or 1.0):.6g}"), check.name))


def worst_figures(result):
    """The worst of each predicted figure over the corners and loads of an analysis."""
    corners = result["corners"].values()
    return {
        "noise": max(noise["total"] * 1e6 for found in corners for noise in found["noise"].values()),
        "quiescent": max(sum(found["quiescent"].values()) * 1e6 for found in corners),
        "phase_margin": min(loop["phase_margin"] for found in corners for loop in found["loops"].values()),
        "psrr": min(loop["psrr_10k_db"] for found in corners for loop in found["loops"].values()),
        "area": result["area"][1],
    }


def _changes(base, design, prefix=""):
    """The keys of design that differ from base, as dotted names and values."""
    found = []
    for key, value in design.items():
        # a device's choice (its l with a gm_id or an overdrive) is shown whole
        if isinstance(value, dict) and isinstance(base.get(key), dict) and set(value) not in ({"l", "gm_id"},
                                                                                            {"l", "overdrive"}):
            found += _changes(base[key], value, f"{prefix}{key}.")
        elif base.get(key) != value:
            found.append(f"{prefix}{key} = {value}")
    return found


def _describe(check):
    where = check.corner + (f" {check.load * 1e3:g} mA" if check.load is not None else "")
    scale, unit = (1e3, "mV") if check.unit == "V" else (1.0, check.unit)
    return f"{check.name} at {where} by {-check.margin * scale:.3g} {unit}".rstrip()


def study_text(spec, rows, command):
    d = spec.design
    lines = [f"<!-- written by {command} -->", f"# Study of the design choices on {d['kit']}", "",
             f"`{command}` sizes `rfc_ldo` on the gm/ID path for the free choices of `{spec.choices_path.name}` "
             f"(the searched point) and for each alternative of the `[[study]]` list of `{spec.path.name}`, its "
             "neighbours, and holds every one to the same checks as `godwit size`, with the corners and rows of "
             f"`{spec.limits_path.name}`. The headroom bound at which `godwit size` stops (below) does not stop the "
             "sizing, so that every check that a choice misses is listed. A row that stops before the analysis gives "
             "the reason. Figures are predictions at the worst locked corner and load: output noise (uV), "
             "quiescent current (uA), phase margin (deg), PSRR at 10 kHz (dB) and area (um2).", ""]
    lines += ["| choice | changes | checks failed | noise | Iq | PM | PSRR | area |", "|---|---|---|---|---|---|---|---|"]
    for name, changes, found in rows:
        if "error" in found:
            lines.append(f"| {name} | {'; '.join(changes) or 'none'} | stopped | | | | | |")
            continue
        f = found["figures"]
        lines.append(f"| {name} | {'; '.join(changes) or 'none'} | {len(found['failed'])} of {found['checks']} | "
                     f"{f['noise']:.1f} | {f['quiescent']:.1f} | {f['phase_margin']:.1f} | {f['psrr']:.1f} | "
                     f"{f['area']:.0f} |")
    lines += ["", "## The bound from the tables", ""]
    first = rows[0][2] if rows else {}
    if "sizing" not in first:
        lines += ["Not computed: the searched choices stop before the pass device is sized."]
    else:
        lines += ["For the searched choices: at each corner, what MP leaves between vdd and ng at "
                  f"{d['load'][0] * 1e3:g} mA, against what M10 and M8 above ng need at the least saturation "
                  "voltage that the pfet table of the corner holds, with their two saturation margins at that corner. No width, "
                  "length or gm/ID of M10 and M8 needs less, and K, Ib and the bias change neither side.", "",
                  "| corner | MP leaves (V) | least VDSsat (V) | M10 and M8 need (V) | left (mV) |",
                  "|---|---|---|---|---|"]
        for corner, f in first["sizing"].notes["headroom"].items():
            lines.append(f"| {corner} | {f['room']:.3f} | {f['floor']:.3f} | {f['need']:.3f} | "
                         f"{(f['room'] - f['need']) * 1e3:.0f} |")
    lines += ["", "## What each choice misses", ""]
    for name, _, found in rows:
        if "error" in found:
            lines += [f"- {name}: stopped: {found['error']}"]
        elif not found["failed"]:
            lines += [f"- {name}: every check is met."]
        else:
            shown = found["failed"][:8]
            more = len(found["failed"]) - len(shown)
            lines += [f"- {name}: " + "; ".join(_describe(check) for check in shown)
                      + (f"; and {more} more" if more else "")]
    return "\n".join(lines) + "\n"


def run(root, kit_name, say=print):
    """Size every alternative of the kit's study and write design/<kit>/study.md."""
    from .devices import GmId, check_corners
    from .passives import check_settings, load_passives
    from .spec import read_spec

    root = Path(root)
    spec = read_spec(root, kit_name)
    if not spec.study:
        raise GodwitError(f"{spec.path}: missing key study, the alternatives to size")
    passives = load_passives(root, kit_name)
    check_settings(passives, (*spec.corners, *spec.crossings))
    check_corners(root, kit_name, (*spec.corners, *spec.crossings), f"{spec.limits_path} or {spec.path}", spec.tables)
    model = GmId(root, kit_name)
    choices = [("as searched", spec.design)] + list(spec.study)
    rows = []
    for number, (name, design) in enumerate(choices, start=1):
        started = time.monotonic()
        found = outcome(dataclasses.replace(spec, design=design, study=()), model, passives)
        rows.append((name, _changes(spec.design, design), found))
        state = "stopped" if "error" in found else f"{len(found['failed'])} checks failed"
        say(f"godwit study: {name}: {state} ({number} of {len(choices)}, {time.monotonic() - started:.1f} s)")
    target = root / "design" / kit_name / "study.md"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(study_text(spec, rows, f"godwit study --kit {kit_name}"))
    say(f"godwit study: wrote {target}")
    return rows
