import math
from bisect import bisect_left
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .char import COLUMNS, LEVELS, THRESHOLD_DENSITY, WIDTH_COLUMNS, measured_widths, read_summary, width_vds, widths_name
from .errors import GodwitError, TableError
from .files import read_numbers
from .kits import char_setup

AXES = COLUMNS[:4]
FIGURES = COLUMNS[4:]
# ID/W and gds/ID span decades, so they are interpolated as logarithms
LOGARITHMIC = {"id_w", "gds_id"}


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

    The blend is linear in VGS between breakpoints, which are the grid points of each of the eight
    curves shifted by its threshold. A VGS for a current or a gm/ID is therefore solved exactly on
    the segment between the breakpoints that bracket it.
    """

    def __init__(self, path, axes, values):
        self.path = Path(path)
        self.device = self.path.stem
        self.axes = axes
        self.width_min = 0.0
        # the width correction, which load attaches
        self.widths = None
        self._curves = {name: np.log(values[name]) if name in LOGARITHMIC else values[name] for name in FIGURES}
        density = np.log(values["id_w"] * axes["l"][:, None, None, None])
        self._thresholds = np.apply_along_axis(self._threshold, -1, density)

        # Every curve's figures and the slope of each VGS segment, one row per curve and VGS, so that a
        # lookup gathers its rows at once. The last row of a curve has no segment, and its slopes are zero.
        gates = axes["vgs"]
        self._gates = gates
        self._low, self._high = gates[0] - 1e-12, gates[-1] + 1e-12
        stack = np.stack([self._curves[name] for name in FIGURES], axis=-1)
        slopes = np.zeros_like(stack)
        slopes[:, :, :, :-1] = (stack[:, :, :, 1:] - stack[:, :, :, :-1]) / np.diff(gates)[:, None]
        self._rows = {None: np.concatenate([stack, slopes], axis=-1).reshape(-1, 2 * len(FIGURES))}
        for n, name in enumerate(FIGURES):
            self._rows[name] = np.stack([stack[..., n], slopes[..., n]], axis=-1).reshape(-1, 2)
        self._exponent = np.array([name in LOGARITHMIC for name in FIGURES])
        self._column = {name: n for n, name in enumerate(FIGURES)}
        self._grids = {"l": np.log(axes["l"]).tolist(), "vds": axes["vds"].tolist(), "vsb": axes["vsb"].tolist()}
        self._ranges = {name: (float(grid[0]), float(grid[-1])) for name, grid in axes.items()}
        self._blends = {}
        self._floor = None

    def forget(self):
        self._blends.clear()
        self._floor = None
        if self.widths is not None:
            self.widths.forget()

    def _threshold(self, log_density):
        target = math.log(THRESHOLD_DENSITY)
        if not target < log_density[-1] or np.any(np.diff(log_density) <= 0):
            raise GodwitError(f"{self.path}: a curve does not rise through ID = 100 nA W/L in the VGS range")
        gates = self.axes["vgs"]
        if log_density[0] >= target:
            # A curve that leaks more than the criterion at VGS = 0 (short SG13G2 devices at ff and
            # 125 C) has its threshold below zero, extrapolated along its first segment's slope.
            slope = (log_density[1] - log_density[0]) / (gates[1] - gates[0])
            return float(gates[0] - (log_density[0] - target) / slope)
        return float(np.interp(target, log_density, gates))

    def _brackets(self, l, vds, vsb):
        """Index and weight of the lower and upper tabled value along L (in log), VDS and VSB."""
        found = []
        for name, value in zip(AXES[:3], (l, vds, vsb)):
            grid = self._grids[name]
            if name == "l":
                value = math.log(value)
            upper = min(max(bisect_left(grid, value), 1), len(grid) - 1)
            weight = (value - grid[upper - 1]) / (grid[upper] - grid[upper - 1])
            found.append(((upper - 1, 1 - weight), (upper, weight)))
        return found

    def _corners(self, l, vds, vsb):
        lengths, drains, bodies = self._brackets(l, vds, vsb)
        corners = [((i, j, k), wi * wj * wk) for i, wi in lengths for j, wj in drains for k, wk in bodies]
        return [(index, weight) for index, weight in corners if weight > 0]

    def _blend(self, l, vds, vsb):
        """The bracketing curves of one bias: their first rows, weights and thresholds, and the blended threshold."""
        key = (l, vds, vsb)
        found = self._blends.get(key)
        if found is None:
            corners = self._corners(l, vds, vsb)
            threshold = sum(weight * self._thresholds[index] for index, weight in corners)
            _, drains, bodies = self._thresholds.shape
            gates = len(self._gates)
            rows = np.array([((i * drains + j) * bodies + k) * gates for (i, j, k), _ in corners])[:, None]
            weights = np.array([weight for _, weight in corners])[:, None, None]
            own = np.array([self._thresholds[index] for index, _ in corners])[:, None]
            # bounded by count; a search sizes thousands of points at new biases
            if len(self._blends) >= 20000:
                self._blends.clear()
            found = self._blends[key] = (rows, weights, own, threshold)
        return found

    def _read(self, l, vds, vsb, vgs, name=None):
        """The blended figures (ID/W and gds/ID as logarithms), or one named figure, at each VGS, and where
        every curve holds it.

        Each curve is read as np.interp reads it, so that a point on the grid gives the tabled value.
        """
        rows, weights, own, threshold = self._blend(l, vds, vsb)
        gates = self._gates
        last = len(gates) - 1
        shifted = (vgs - threshold) + own
        valid = ((shifted >= self._low) & (shifted <= self._high)).all(0)
        shifted = np.minimum(np.maximum(shifted, gates[0]), gates[-1])
        below = np.minimum(gates.searchsorted(shifted, side="right") - 1, last - 1)
        table = self._rows[name]
        half = table.shape[1] // 2
        found = table[rows + below]
        values = found[..., half:] * (shifted - gates[below])[..., None] + found[..., :half]
        top = shifted == gates[-1]
        if top.any():
            values = np.where(top[..., None], table[rows + last][..., :half], values)
        return (weights * values).sum(0), valid

    def threshold(self, l, vds, vsb):
        """The constant-current threshold (ID = 100 nA W/L) at one bias, blended like the figures."""
        l, vds, vsb = (self.within(name, value) for name, value in zip(AXES[:3], (l, vds, vsb)))
        return float(self._blend(l, vds, vsb)[3])

    def curve(self, l, vds, vsb, vgs):
        """Figures at each VGS; NaN where a bracketing curve would be read outside its VGS range."""
        vgs = np.atleast_1d(np.asarray(vgs, float))
        values, valid = self._read(l, vds, vsb, vgs)
        values[:, self._exponent] = np.exp(values[:, self._exponent])
        values[~valid] = np.nan
        return {name: values[:, n] for n, name in enumerate(FIGURES)}

    def vdsat_floor(self):
        """The least saturation voltage, the larger of vdsat and VGS - VTH, anywhere in the table above leakage.

        No width, length, bias or gm/ID read from this table gives a device a lower one.
        """
        if self._floor is None:
            self._floor = self._least_saturation()
        return self._floor

    def _least_saturation(self):
        density = np.exp(self._curves["id_w"]) * self.axes["l"][:, None, None, None]
        saturation = np.maximum(self._curves["vdsat"], self.axes["vgs"] - self._curves["vth"])
        usable = density >= THRESHOLD_DENSITY * 1e-3
        if not np.any(usable):
            raise GodwitError(f"{self.path}: {self.device} carries no current above leakage anywhere")
        return float(saturation[usable].min())

    def within(self, quantity, value):
        low, high = self._ranges[quantity]
        if not math.isfinite(value) or value < low - 1e-12 or value > high + 1e-12:
            raise GodwitError(f"{self.path}: {self.device} {quantity} {value:g} is outside the table's range "
                              f"{low:g} to {high:g}")
        return min(max(value, low), high)

    def at(self, l, vds, vsb, vgs):
        """ID/W (A/m), gm/ID, gds/ID (1/V), VTH and the saturation voltage (V) at one bias."""
        l, vds, vsb, vgs = (self.within(name, value) for name, value in zip(AXES, (l, vds, vsb, vgs)))
        values, valid = self._read(l, vds, vsb, np.array([vgs]))
        if not valid[0]:
            raise GodwitError(f"{self.path}: {self.device} VGS {vgs:g} at L {l:g} falls outside the VGS range "
                              "of a bracketing length once the thresholds are aligned")
        values = values[0]
        values[self._exponent] = np.exp(values[self._exponent])
        return dict(zip(FIGURES, values.tolist()))

    def _solve(self, l, vds, vsb, name, target, low, high, rising):
        """The first VGS between low and high at which the blended figure (a logarithm for ID/W), rising or
        falling, reaches target, and every blended figure there."""
        _, _, own, threshold = self._blend(l, vds, vsb)
        # the breakpoints of the blend inside the segment, where some curve passes one of its grid points
        breaks = (self._gates[None, :] - own) + threshold
        inner = breaks[(breaks > low) & (breaks < high)]
        points = np.concatenate(([low], np.sort(inner), [high]))
        values = self._read(l, vds, vsb, points)[0]
        excess = values[:, self._column[name]] - target
        crossed = excess >= 0 if rising else excess <= 0
        m = int(np.argmax(crossed))
        if not crossed[m]:
            raise GodwitError(f"{self.path}: {self.device} {name} does not reach {target:g} between VGS {low:g} "
                              f"and {high:g}")
        if m == 0:
            gate, found = low, values[0]
        else:
            a, b = excess[m - 1], excess[m]
            fraction = a / (a - b)
            gate = float(points[m - 1] + (points[m] - points[m - 1]) * fraction)
            found = values[m - 1] + (values[m] - values[m - 1]) * fraction
        found[self._exponent] = np.exp(found[self._exponent])
        return gate, dict(zip(FIGURES, found.tolist()))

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
        return self._solve(l, vds, vsb, "gm_id", gm_id, float(gates[below - 1]), float(gates[below]), rising=False)[0]

    def biased(self, current, w, l, vds, vsb):
        """The VGS at which a device of width w (um) carries current (A), by inverse interpolation of ID/W,
        and the figures there as at gives them."""
        if not (w > 0 and current > 0 and math.isfinite(w) and math.isfinite(current)):
            raise GodwitError(f"{self.path}: {self.device} needs a positive width and current, not {w!r} and "
                              f"{current!r}")
        l, vds, vsb = (self.within(name, value) for name, value in (("l", l), ("vds", vds), ("vsb", vsb)))
        gates = self._gates
        density, valid = self._read(l, vds, vsb, gates, "id_w")
        gates, density = gates[valid], density[valid, 0]
        wanted = math.log(current / (w * 1e-6))
        if not density[0] < wanted < density[-1]:
            low, high = math.exp(density[0]) * w * 1e-6, math.exp(density[-1]) * w * 1e-6
            raise GodwitError(f"{self.path}: {self.device} ID {current:.4g} A at W {w:g} um, L {l:g} um, "
                              f"VDS {vds:g} V, VSB {vsb:g} V is outside the table's range {low:.4g} to {high:.4g} A")
        above = int((density >= wanted).argmax())
        return self._solve(l, vds, vsb, "id_w", wanted, float(gates[above - 1]), float(gates[above]), rising=True)

    def vgs_at(self, current, w, l, vds, vsb):
        """The VGS at which a device of width w (um) carries current (A)."""
        return self.biased(current, w, l, vds, vsb)[0]

    def point(self, current, l, vds, vsb, gm_id=None, vgs=None, least=True):
        """Size the device for a drain current (A) from either its gm/ID or its VGS; with least, a width
        under the kit's least is refused."""
        if (gm_id is None) == (vgs is None):
            raise GodwitError(f"{self.path}: give either gm/ID or VGS, not both or neither")
        if not (current > 0 and math.isfinite(current)):
            raise GodwitError(f"{self.path}: {self.device} drain current must be positive, not {current!r}")
        if vgs is None:
            vgs = self.vgs_for(gm_id, l, vds, vsb)
        found = self.at(l, vds, vsb, vgs)
        width = current / found["id_w"] * 1e6
        if least and width < self.width_min:
            raise GodwitError(f"{self.path}: {self.device} W {width:.4g} um for {current:g} A is below the kit's "
                              f"minimum of {self.width_min:g} um")
        return Point(w=width, l=l, id=current, vgs=vgs, vds=vds, vsb=vsb, gm=found["gm_id"] * current,
                     gds=found["gds_id"] * current, gm_id=found["gm_id"], vth=found["vth"], vdsat=found["vdsat"])


# the largest VGS shift of a narrow finger that the paths read; the widest measured is 0.38 V, at
# SKY130's shortest nfet, 0.55 um wide, at VDS 0.15 V and 0.6 V above threshold at fast_cold
SHIFT_BOUND = 0.55


class Widths:
    """The width correction of one device at one condition, from godwit char.

    A finger narrower than the tables' width needs shift(overdrive) more VGS than the tabled finger for
    the same ID/W, where overdrive is the tabled finger's VGS above its constant-current threshold.
    The shifts are measured at the tables' lengths, the drain voltages of godwit char's width deck and
    VSB 0, and read in log W and log L between the measured widths and lengths, linearly in VDS between
    the measured drain voltages (at the nearer one outside them), and linearly in overdrive between the
    levels (at the nearer end outside them).
    """

    def __init__(self, path, device, lengths, drains, widths, shifts, refused=()):
        self.path = Path(path)
        # the notes of the (length, width) pairs that the kit's model refuses, whose shifts are NaN
        self.refused = tuple(refused)
        self.device = device
        self.lengths, self.drains, self.widths = (np.asarray(values, float) for values in (lengths, drains, widths))
        self.shifts = np.asarray(shifts, float)
        self.levels = np.asarray(LEVELS, float)
        self._logs = (np.log(self.lengths), np.log(self.widths))
        self._found = {}

    @property
    def least(self):
        return float(self.widths[0])

    def at(self, finger, l, vds):
        """The shift (V) at each level for one finger width (um), length (um) and VDS (V)."""
        key = (finger, l, vds)
        found = self._found.get(key)
        if found is None:
            # bounded by count; a search reads thousands of fingers
            if len(self._found) >= 20000:
                self._found.clear()
            found = self._found[key] = self._at(finger, l, vds)
        return found

    def forget(self):
        self._found.clear()

    def _at(self, finger, l, vds):
        if not (math.isfinite(finger) and finger > 0):
            raise GodwitError(f"{self.path}: {self.device} finger width {finger!r} is not a positive width")
        if finger < self.widths[0] - 1e-9:
            raise GodwitError(f"{self.path}: {self.device} finger W {finger:.4g} um is below the kit's least width "
                              f"of {self.widths[0]:g} um")
        if finger >= self.widths[-1]:
            return np.zeros(len(self.levels))
        blend = np.zeros(len(self.levels))
        for i, wi in self._bracket(self._logs[0], math.log(min(max(l, self.lengths[0]), self.lengths[-1]))):
            for j, wj in self._bracket(self.drains, min(max(vds, self.drains[0]), self.drains[-1])):
                for k, wk in self._bracket(self._logs[1], math.log(finger)):
                    if np.isnan(self.shifts[i, j, k]).any():
                        raise GodwitError(
                            f"{self.path}: {self.device} finger W {finger:.4g} um at L {l:g} um is read from the "
                            f"measured W {self.widths[k]:g} um at L {self.lengths[i]:g} um, which the kit's model "
                            f"refuses at this condition ({'; '.join(self.refused)})")
                    blend += wi * wj * wk * self.shifts[i, j, k]
        return blend

    @staticmethod
    def _bracket(grid, value):
        upper = min(max(int(np.searchsorted(grid, value, side="right")), 1), len(grid) - 1)
        weight = (value - grid[upper - 1]) / (grid[upper] - grid[upper - 1])
        return [(index, w) for index, w in ((upper - 1, 1 - weight), (upper, weight)) if w != 0]

    def shift(self, finger, l, vds, overdrive):
        """The extra VGS (V, a magnitude) of a finger at an overdrive above the tabled finger's threshold."""
        return float(np.interp(overdrive, self.levels, self.at(finger, l, vds)))

    def slope(self, finger, l, vds, overdrive, step=0.01):
        """d shift / d overdrive, over a step either side."""
        shifts = np.interp((overdrive - step, overdrive + step), self.levels, self.at(finger, l, vds))
        return float(shifts[1] - shifts[0]) / (2 * step)


def read_widths(path, setup, device, condition):
    """A width correction file of one device (a kit's Device) at one condition, checked for the kit, device
    and condition that its first lines name, its header, its numbers and the grid of the kit's settings."""
    path = Path(path)
    data = read_numbers(path, WIDTH_COLUMNS, "godwit char")
    lines = path.read_text(errors="replace").splitlines()[:2]
    if len(lines) < 2 or lines[0].split()[-1] != setup.kit or not lines[1].startswith(f"# {device.model} at {condition} ("):
        raise GodwitError(f"{path}: its first lines do not name kit {setup.kit}, {device.model} and condition {condition}")
    marker = "# the kit's model refuses "
    refused = [line[len(marker):].split(", so no row")[0] for line in path.read_text(errors="replace").splitlines()
               if line.startswith(marker)]
    grid = (setup.lengths, width_vds(setup), measured_widths(setup))
    shape = tuple(len(axis) for axis in grid)
    # each row's place in the grid; a (length, width) pair that the kit's model refuses has no rows
    places = []
    for row in data:
        place = tuple(int(np.argmin(np.abs(np.asarray(axis) / value - 1))) for axis, value in zip(grid, row[:3]))
        if not all(math.isclose(grid[n][place[n]], row[n], rel_tol=1e-4) for n in range(3)):
            raise GodwitError(f"{path}: the rows are not the lengths, drain voltages and widths of godwit char "
                              f"--kit {setup.kit}, once each")
        places.append(place)
    if len(set(places)) != len(places):
        raise GodwitError(f"{path}: the rows are not the lengths, drain voltages and widths of godwit char "
                          f"--kit {setup.kit}, once each")
    shifts = np.full((*shape, len(LEVELS)), np.nan)
    for place, row in zip(places, data):
        shifts[place] = row[3:]
    missing = {(i, k) for i in range(shape[0]) for k in range(shape[2]) if np.isnan(shifts[i, :, k]).any()}
    if len(missing) != len(refused) or any(k == shape[2] - 1 for _, k in missing):
        raise GodwitError(f"{path}: {len(data)} rows do not fill the grid of {' x '.join(map(str, shape))} lengths, "
                          f"drain voltages and widths less the {len(refused)} pairs that the kit's model refuses")
    if np.any(np.abs(np.nan_to_num(shifts)) >= SHIFT_BOUND):
        raise GodwitError(f"{path}: a shift reaches {SHIFT_BOUND:g} V, beyond the gate voltages that the gm/ID path "
                          "searches for a narrow finger")
    if np.any(np.nan_to_num(shifts[:, :, -1], nan=1.0) != 0):
        raise GodwitError(f"{path}: the tables' own width {grid[2][-1]:g} um must have no shift")
    return Widths(path, device.name, *grid, shifts, refused)


def read_table(path):
    """A table file checked for its header, its numbers and a whole grid."""
    path = Path(path)
    data = read_numbers(path, COLUMNS, "godwit char")
    if not len(data):
        raise GodwitError(f"{path}: no rows")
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
    """The tables of every device of a kit at one condition, by device name, or a TableError that
    names the file at fault."""
    try:
        return _load(root, kit, condition)
    except GodwitError as error:
        raise TableError(str(error)) from None


def _load(root, kit, condition):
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
    for device in setup.devices:
        tables[device.name].widths = read_widths(folder / widths_name(device.name), setup, device, condition)
    return tables


class Summary:
    """VTH, beta-prime and flicker figures of a kit by device, condition and length."""

    def __init__(self, path):
        self.path = Path(path)
        self.rows = read_summary(self.path)
        self._columns = {}
        # a search reads few lengths, so this cache stays small
        self._values = {}

    def forget(self):
        self._columns.clear()
        self._values.clear()

    def _column(self, device, condition, key):
        found = self._columns.get((device, condition, key))
        if found is None:
            rows = sorted((row for row in self.rows if row["device"] == device and row["condition"] == condition),
                          key=lambda row: row["l"])
            if not rows:
                raise GodwitError(f"{self.path}: no rows for {device} at {condition}")
            if key not in rows[0] or isinstance(rows[0][key], str):
                raise GodwitError(f"{self.path}: no figure {key}")
            lengths = np.array([row["l"] for row in rows])
            found = self._columns[(device, condition, key)] = (lengths, np.log(lengths), [row[key] for row in rows])
        return found

    def value(self, device, condition, key, l):
        """One figure at a length, interpolated in log L between the tabled lengths."""
        found = self._values.get((device, condition, key, l))
        if found is None:
            lengths, logarithms, values = self._column(device, condition, key)
            if not math.isfinite(l) or l < lengths[0] - 1e-12 or l > lengths[-1] + 1e-12:
                raise GodwitError(f"{self.path}: {device} L {l:g} is outside the summary's range "
                                  f"{lengths[0]:g} to {lengths[-1]:g}")
            found = self._values[(device, condition, key, l)] = float(np.interp(math.log(l), logarithms, values))
        return found
