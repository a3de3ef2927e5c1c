import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from .char import COLUMNS, read_summary, setup as char_setup
from .errors import GodwitError
from .files import read_rows

AXES = COLUMNS[:4]
FIGURES = COLUMNS[4:]
# ID/W and gds/ID span decades, so they are interpolated as logarithms
LOGARITHMIC = {"id_w", "gds_id"}
# ID/W times L in A/m um at the constant-current threshold, 100 nA W/L
THRESHOLD_DENSITY = 0.1


@dataclass(frozen=True)
class Point:
    """A device sized for a drain current: W in um, voltages in V, gm and gds in S."""
    w: float
    l: float
    id: float
    vgs: float
    vds: float
    vsb: float
    gm: float
    gds: float
    gm_id: float
    vth: float
    vdsat: float


class Table:
    """The gm/ID table of one device at one condition.

    A query is read from the eight tabled curves around it in (log L, VDS, VSB). Each curve is
    read at the query's distance above the curve's own constant-current threshold
    (ID = 100 nA W/L), and the eight readings are blended linearly. At a fixed VGS the threshold's
    shift with L, VSB and VDS would otherwise dominate the error.
    """

    def __init__(self, path, axes, values):
        self.path = Path(path)
        self.device = self.path.stem
        self.axes = axes
        self.width_min = 0.0
        self._curves = {name: np.log(values[name]) if name in LOGARITHMIC else values[name] for name in FIGURES}
        density = np.log(values["id_w"] * axes["l"][:, None, None, None])
        self._thresholds = np.apply_along_axis(self._threshold, -1, density)

    def _threshold(self, log_density):
        target = math.log(THRESHOLD_DENSITY)
        if not log_density[0] < target < log_density[-1] or np.any(np.diff(log_density) <= 0):
            raise GodwitError(f"{self.path}: a curve does not rise through ID = 100 nA W/L in the VGS range")
        return float(np.interp(target, log_density, self.axes["vgs"]))

    def _brackets(self, l, vds, vsb):
        """Index and weight of the lower and upper tabled value along L (in log), VDS and VSB."""
        found = []
        for name, value in zip(AXES[:3], (l, vds, vsb)):
            grid = self.axes[name]
            if name == "l":
                grid, value = np.log(grid), math.log(value)
            upper = min(max(int(np.searchsorted(grid, value)), 1), len(grid) - 1)
            weight = (value - grid[upper - 1]) / (grid[upper] - grid[upper - 1])
            found.append(((upper - 1, 1 - weight), (upper, weight)))
        return found

    def _corners(self, l, vds, vsb):
        lengths, drains, bodies = self._brackets(l, vds, vsb)
        corners = [((i, j, k), wi * wj * wk) for i, wi in lengths for j, wj in drains for k, wk in bodies]
        return [(index, weight) for index, weight in corners if weight > 0]

    def threshold(self, l, vds, vsb):
        """The constant-current threshold (ID = 100 nA W/L) at one bias, blended like the figures."""
        l, vds, vsb = (self.within(name, value) for name, value in zip(AXES[:3], (l, vds, vsb)))
        return float(sum(weight * self._thresholds[index] for index, weight in self._corners(l, vds, vsb)))

    def curve(self, l, vds, vsb, vgs):
        """Figures at each VGS; NaN where a bracketing curve would be read outside its VGS range."""
        vgs = np.atleast_1d(np.asarray(vgs, float))
        corners = self._corners(l, vds, vsb)
        threshold = sum(weight * self._thresholds[index] for index, weight in corners)
        gates = self.axes["vgs"]
        low, high = gates[0], gates[-1]
        found = {name: np.zeros_like(vgs) for name in FIGURES}
        valid = np.ones_like(vgs, dtype=bool)
        for index, weight in corners:
            shifted = vgs - threshold + self._thresholds[index]
            valid &= (shifted >= low - 1e-12) & (shifted <= high + 1e-12)
            for name in FIGURES:
                found[name] += weight * np.interp(shifted, gates, self._curves[name][index])
        for name in FIGURES:
            value = np.exp(found[name]) if name in LOGARITHMIC else found[name]
            found[name] = np.where(valid, value, np.nan)
        return found

    def vdsat_floor(self):
        """The least saturation voltage, the larger of vdsat and VGS - VTH, anywhere in the table above leakage.

        No width, length, bias or gm/ID read from this table gives a device a lower one.
        """
        density = np.exp(self._curves["id_w"]) * self.axes["l"][:, None, None, None]
        saturation = np.maximum(self._curves["vdsat"], self.axes["vgs"] - self._curves["vth"])
        usable = density >= THRESHOLD_DENSITY * 1e-3
        if not np.any(usable):
            raise GodwitError(f"{self.path}: {self.device} carries no current above leakage anywhere")
        return float(saturation[usable].min())

    def within(self, quantity, value):
        low, high = float(self.axes[quantity][0]), float(self.axes[quantity][-1])
        if not math.isfinite(value) or value < low - 1e-12 or value > high + 1e-12:
            raise GodwitError(f"{self.path}: {self.device} {quantity} {value:g} is outside the table's range "
                              f"{low:g} to {high:g}")
        return min(max(value, low), high)

    def at(self, l, vds, vsb, vgs):
        """ID/W (A/m), gm/ID, gds/ID (1/V), VTH and the saturation voltage (V) at one bias."""
        l, vds, vsb, vgs = (self.within(name, value) for name, value in zip(AXES, (l, vds, vsb, vgs)))
        found = {name: float(value[0]) for name, value in self.curve(l, vds, vsb, vgs).items()}
        if not all(math.isfinite(value) for value in found.values()):
            raise GodwitError(f"{self.path}: {self.device} VGS {vgs:g} at L {l:g} falls outside the VGS range "
                              "of a bracketing length once the thresholds are aligned")
        return found

    def vgs_for(self, gm_id, l, vds, vsb):
        """The VGS at which gm/ID falls to the given value, on the side above its peak."""
        l, vds, vsb = (self.within(name, value) for name, value in zip(AXES[:3], (l, vds, vsb)))
        gates = self.axes["vgs"]
        found = self.curve(l, vds, vsb, gates)
        curve = found["gm_id"]
        # Far below threshold the drain current is junction leakage, and gm/ID there can spike
        # to hundreds, so the peak is sought only above a thousandth of the threshold current.
        usable = np.isfinite(curve) & (found["id_w"] * l >= THRESHOLD_DENSITY * 1e-3)
        if not np.any(usable):
            raise GodwitError(f"{self.path}: {self.device} carries no current above leakage at L {l:g}, "
                              f"VDS {vds:g}, VSB {vsb:g}")
        gates, curve = gates[usable], curve[usable]
        peak = int(np.argmax(curve))
        falling = curve[peak:]
        if not math.isfinite(gm_id) or gm_id > falling[0] or gm_id < falling[-1]:
            raise GodwitError(f"{self.path}: {self.device} gm/ID {gm_id:g} is outside the table's range "
                              f"{falling[-1]:g} to {falling[0]:g} at L {l:g}, VDS {vds:g}, VSB {vsb:g}")
        below = peak + int(np.argmax(falling <= gm_id))
        if below == peak:
            return float(gates[peak])

        def excess(vgs):
            return self.curve(l, vds, vsb, vgs)["gm_id"][0] - gm_id

        return float(brentq(excess, gates[below - 1], gates[below], xtol=1e-9))

    def point(self, current, l, vds, vsb, gm_id=None, vgs=None):
        """Size the device for a drain current (A) from either its gm/ID or its VGS."""
        if (gm_id is None) == (vgs is None):
            raise GodwitError(f"{self.path}: give either gm/ID or VGS, not both or neither")
        if not (current > 0 and math.isfinite(current)):
            raise GodwitError(f"{self.path}: {self.device} drain current must be positive, not {current!r}")
        if vgs is None:
            vgs = self.vgs_for(gm_id, l, vds, vsb)
        found = self.at(l, vds, vsb, vgs)
        width = current / found["id_w"] * 1e6
        if width < self.width_min:
            raise GodwitError(f"{self.path}: {self.device} W {width:.4g} um for {current:g} A is below the kit's "
                              f"minimum of {self.width_min:g} um")
        return Point(w=width, l=l, id=current, vgs=vgs, vds=vds, vsb=vsb, gm=found["gm_id"] * current,
                     gds=found["gds_id"] * current, gm_id=found["gm_id"], vth=found["vth"], vdsat=found["vdsat"])


def read_table(path):
    """A table file checked for its header, its numbers and a whole grid."""
    path = Path(path)
    rows = read_rows(path, COLUMNS, "godwit char", range(len(COLUMNS)))
    if not rows:
        raise GodwitError(f"{path}: no rows")
    data = np.array(rows)
    axes = {name: np.unique(data[:, n]) for n, name in enumerate(AXES)}
    shape = tuple(len(axes[name]) for name in AXES)
    if any(size < 2 for size in shape):
        raise GodwitError(f"{path}: each of {', '.join(AXES)} needs two values at least")
    if len(data) != math.prod(shape):
        raise GodwitError(f"{path}: {len(data)} rows do not fill the grid of {' x '.join(map(str, shape))}")
    order = np.lexsort(tuple(data[:, n] for n in reversed(range(len(AXES)))))
    data = data[order]
    expected = np.stack(np.meshgrid(*(axes[name] for name in AXES), indexing="ij"), axis=-1).reshape(-1, len(AXES))
    if not np.array_equal(data[:, :len(AXES)], expected):
        raise GodwitError(f"{path}: the rows do not fill the grid of {' x '.join(map(str, shape))} once each")
    values = {name: data[:, len(AXES) + n].reshape(shape) for n, name in enumerate(FIGURES)}
    for name in (*LOGARITHMIC, "gm_id", "vdsat"):
        if np.any(values[name] <= 0):
            raise GodwitError(f"{path}: {name} must be positive throughout")
    return Table(path, axes, values)


def load(root, kit, condition):
    """The tables of every device of a kit at one condition, by device name."""
    setup = char_setup(kit)
    folder = Path(root) / "char" / kit / condition
    if not condition or not folder.is_dir():
        raise GodwitError(f"{folder}: no such condition; run godwit char --kit {kit}")
    tables = {}
    for device in setup.devices:
        path = folder / f"{device.name}.csv"
        table = read_table(path)
        lines = path.read_text(errors="replace").splitlines()[:2]
        if lines[0].split()[-1] != kit or len(lines) < 2 or f" at {condition} (" not in lines[1]:
            raise GodwitError(f"{path}: its first lines do not name kit {kit} and condition {condition}")
        table.width_min = setup.width_min
        tables[device.name] = table
    return tables


class Summary:
    """VTH, beta-prime and flicker figures of a kit by device, condition and length."""

    def __init__(self, path):
        self.path = Path(path)
        self.rows = read_summary(self.path)

    def value(self, device, condition, key, l):
        """One figure at a length, interpolated in log L between the tabled lengths."""
        rows = sorted((row for row in self.rows if row["device"] == device and row["condition"] == condition),
                      key=lambda row: row["l"])
        if not rows:
            raise GodwitError(f"{self.path}: no rows for {device} at {condition}")
        if key not in rows[0] or isinstance(rows[0][key], str):
            raise GodwitError(f"{self.path}: no figure {key}")
        lengths = np.array([row["l"] for row in rows])
        if not math.isfinite(l) or l < lengths[0] - 1e-12 or l > lengths[-1] + 1e-12:
            raise GodwitError(f"{self.path}: {device} L {l:g} is outside the summary's range "
                              f"{lengths[0]:g} to {lengths[-1]:g}")
        return float(np.interp(math.log(l), np.log(lengths), [row[key] for row in rows]))
