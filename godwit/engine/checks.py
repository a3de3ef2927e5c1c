import math
from dataclasses import dataclass

from ..errors import GodwitError

# the saturation margin that the proof holds every device to at every corner that it runs
PROOF_MARGIN = 0.05


@dataclass(frozen=True)
class Check:
    """One inequality of the sizing at one corner, with its margin (negative when it fails)."""
    name: str
    rule: str
    corner: str
    load: float | None
    value: float
    limit: float
    sense: str
    unit: str

    @property
    def margin(self):
        return self.value - self.limit if self.sense == "min" else self.limit - self.value

    @property
    def met(self):
        return self.margin >= 0

    def text(self):
        where = self.corner + (f", {self.load * 1e3:g} mA" if self.load is not None else "")
        sign = ">=" if self.sense == "min" else "<="
        return (f"{self.name}: {self.rule}, {self.value:.4g} {sign} {self.limit:.4g} {self.unit} at {where} "
                f"(margin {self.margin:+.4g} {self.unit})")


def require(checks, name, rule, corner, load, value, limit, sense, unit):
    if sense not in ("min", "max") or not math.isfinite(limit):
        raise GodwitError(f"{name}: a check needs a finite limit and a sense of min or max")
    check = Check(name, rule, corner, load, float(value) if math.isfinite(value) else -math.inf
                  if sense == "min" else math.inf, limit, sense, unit)
    checks.append(check)
    return check


def thin(checks, spec):
    """Every device whose saturation margin falls under the proof's 50 mV at a locked corner or a
    crossing, with its least margin: {device: [(margin, corner, load), ...]}, least first."""
    found = {}
    for check in checks:
        if check.name.startswith("saturation ") and check.value < PROOF_MARGIN:
            found.setdefault(check.name.split(" ", 1)[1], []).append((check.value, check.corner, check.load))
    return {device: sorted(entries, key=lambda item: (item[0], item[1], item[2]))
            for device, entries in sorted(found.items())}


def least(result, quantity, load):
    """The corner or crossing with the least figure of the loop (phase_margin or psrr_10k_db) at a
    load, and the figure: (value, name, "corner" or "crossing")."""
    figures = [(entry["loops"][load][quantity], name, kind)
               for kind, group in (("corner", result["corners"]), ("crossing", result.get("crossings", {})))
               for name, entry in group.items() if load in entry["loops"]]
    if not figures:
        raise GodwitError(f"no corner or crossing holds the loop at {load * 1e3:g} mA")
    return min(figures, key=lambda item: (item[0], item[1]))


def failures(result):
    return [check for check in result["checks"] if not check.met]
