from ..engine.checks import failures, PROOF_MARGIN
from .cells import table, where_text


def checks(sizings):
    """The gm/ID path's misses and its ten met checks of least margin, then the square-law path's misses."""
    spec, other, result = sizings.spec, sizings.other, sizings.main.result
    ordered = sorted(result["checks"], key=lambda check: check.margin / (abs(check.limit) or 1.0))
    missed = [check for check in ordered if not check.met]
    met = [check for check in ordered if check.met]
    row = lambda check: [check.name, where_text(check), f"{check.value:.4g} {check.unit}", f"{check.limit:.4g}",
                         f"{check.margin:+.3g}"]
    if missed:
        lines = ["## Checks", "",
                 f"The gm/ID path holds {len(result['checks'])} inequalities at the {len(spec.corners)} corners and "
                 f"the {len(spec.crossings)} crossings, and this sizing misses {len(missed)} of them. It is written "
                 "with every miss, least relative margin first:", ""]
        lines += table(["check", "where", "value", "limit", "margin"], [row(check) for check in missed])
        lines += ["The ten met checks with the least relative margin:", ""]
    else:
        lines = ["## Checks", "",
                 f"The gm/ID path holds {len(result['checks'])} inequalities at the {len(spec.corners)} corners and "
                 f"the {len(spec.crossings)} crossings, and every one is met. The ten with the least relative "
                 "margin:", ""]
    lines += table(["check", "where", "value", "limit", "margin"], [row(check) for check in met[:10]])
    if other.result:
        failed = failures(other.result)
        lines += [f"The square-law path holds {len(other.result['checks'])} inequalities by its own model, and "
                  + (f"{len(failed)} fail:" if failed else "every one is met."), ""]
        lines += [f"- {check.text()}" for check in failed] + ([""] if failed else [])
    return lines


def thin_rows(kit_name, result):
    """The godwit:miss: row of each device under the proof's saturation margin, by name."""
    return {f"godwit:miss:thin_saturation_{kit_name}_{device}": entries for device, entries in result["thin"].items()}


def thin_margins(sizings):
    """The devices under the proof's saturation margin, each with its pending row."""
    spec, result = sizings.spec, sizings.main.result
    lines = ["## Saturation margins under 50 mV", ""]
    if not result["thin"]:
        return lines + [f"Every device keeps at least {PROOF_MARGIN * 1e3:g} mV of saturation margin at every locked "
                        "corner and crossing.", ""]
    kit_name = spec.design["kit"]
    locked = {corner.name for corner in spec.corners}
    lines += [f"The proof holds every device to {PROOF_MARGIN * 1e3:g} mV of saturation margin at the corners that "
              "it runs. The sizing steers by the margin of each locked corner in the specs file and holds the "
              "crossings to 0 mV, so these devices are predicted under 50 mV (VDS - VDSsat, least first). Each is "
              "a row of `signoff/pending` named in the last column.", ""]
    rows = []
    for name, entries in thin_rows(kit_name, result).items():
        device = name.rsplit("_", 1)[1]
        for margin, corner, load in entries:
            kind = "corner" if corner in locked else "crossing"
            rows.append([device, f"{corner} ({kind})", f"{load * 1e3:g}" if load is not None else "",
                         f"{margin * 1e3:.1f}", name])
    return lines + table(["device", "where", "load (mA)", "margin (mV)", "pending row"], rows)


def starved(sizings):
    """The devices read at the tables' least VDS."""
    result = sizings.main.result
    if not result["starved"]:
        return []
    lines = ["These devices were driven below the tables' least VDS, where the model can't tell saturation, "
             "so each was read there and held to that VDS as its saturation voltage (the least VDS of each "
             "device and corner, V):", ""]
    return lines + table(["device", "corner", "VDS"], [[name, corner, f"{value:.3f}"] for (name, corner), value
                                                       in sorted(result["starved"].items())])


def clamped(sizings):
    """The bodies read at the tables' largest VSB."""
    result = sizings.main.result
    if not result["clamped"]:
        return []
    lines = [f"The tables end at VSB {result['vsb_max']:g} V. The "
             "gm/ID path read these bodies there, because their source sits further above the bulk (the "
             "largest VSB of each device and corner, V):", ""]
    return lines + table(["device", "corner", "VSB"], [[name, corner, f"{value:.3f}"] for (name, corner), value
                                                       in sorted(result["clamped"].items())])
