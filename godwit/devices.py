import dataclasses
import math
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from .errors import GodwitError
from .kits import char_setup
from .tables import SHIFT_BOUND, Point, Summary, load

# rounds of the fixed point between a device's width and the correction of its finger's width
NARROW_ROUNDS = 30
# how far above the tables' top VGS a narrow finger's current is extended, in V
BEYOND_TOP = 0.2


def finger_count(w, finger):
    """The fingers of a device of total width w drawn in fingers no wider than finger (None: one finger)."""
    return 1 if finger is None else max(1, math.ceil(w / finger - 1e-9))


class DeviceModel:
    """What the sizing engine asks of a device model, for a role (nfet or pfet) at a corner.

    size(role, corner, current, l, vds, vsb, overdrive= | gm_id= | vgs=) and
    bias(role, corner, w, l, current, vds, vsb) return a Point (W, VGS, gm, gds, gm/ID, VTH, VDSsat);
    current(role, corner, w, l, vgs, vds, vsb) gives the drain current at a gate voltage;
    vth(role, corner, l, vds, vsb) and flicker(role, corner, l) give the threshold and kf, af;
    vdsat_floor(role, corner) gives the least saturation voltage that the model can reach, and its source.
    name and method name the path and describe it in the report.

    A device whose finger is narrower than the tables' width is read with the width correction of
    godwit char: size takes finger, the widest finger that the device is drawn in, and bias, current
    and vth take the drawn finger count or width. Without them a device is one finger of its width.
    """

    name = ""
    method = ""

    def __init__(self, root, kit, tables=None):
        setup = char_setup(kit)
        self.root = Path(root)
        self.kit = kit
        self.summary = Summary(self.root / "char" / kit / "summary.csv")
        self.devices = {("nfet" if device.polarity > 0 else "pfet"): device.name for device in setup.devices}
        self.table_width = setup.width
        # tables read by another model of the same kit and root, by corner
        self._tables = {} if tables is None else tables
        self._biases = {}
        # the characterisation condition of a corner whose tables are another's (a crossing's)
        self.conditions = {}

    def alias(self, tables):
        """Read each corner named in tables from the characterisation condition that it maps to."""
        self.conditions.update(tables)

    def condition(self, corner):
        return self.conditions.get(corner, corner)

    def forget(self):
        """Empty every cache of lookups and keep the tables read, so that the next sizing is timed as the first."""
        self._biases.clear()
        self.summary.forget()
        for tables in self._tables.values():
            for table in tables.values():
                table.forget()

    def _table(self, role, corner):
        corner = self.condition(corner)
        if corner not in self._tables:
            self._tables[corner] = load(self.root, self.kit, corner)
        return self._tables[corner][self.devices[role]]

    def narrow(self, finger):
        """Whether a finger of that width (um) is read with the width correction."""
        return finger is not None and finger < self.table_width

    def reference_gate(self, role, corner, finger, l, vds, vsb, vgs):
        """The VGS at which the tables' finger carries the ID/W that a narrower finger carries at vgs."""
        table = self._table(role, corner)
        if not self.narrow(finger):
            return vgs
        threshold = table.threshold(l, vds, vsb)
        # the shifts are below SHIFT_BOUND, so the root lies within it of vgs
        return brentq(lambda gate: gate + table.widths.shift(finger, l, vds, gate - threshold) - vgs,
                      vgs - SHIFT_BOUND, vgs + SHIFT_BOUND, xtol=1e-9)

    def threshold_shift(self, role, corner, finger, l, vds):
        """How much higher a finger's threshold is than the tables' (V, a magnitude)."""
        if not self.narrow(finger):
            return 0.0
        return self._table(role, corner).widths.shift(finger, l, vds, 0.0)

    def _fixed_point(self, role, corner, finger, sized, settle):
        """sized(finger width or None) for the width that it gives, drawn in fingers no wider than finger.

        While the width is sought, a finger under the kit's least width is read at the least width, and
        the width found is then refused if its finger is under it. Where the width steps between two
        finger counts and never settles, the wider of the two is drawn and settle(w, fingers) gives its
        bias at the drawn finger count.
        """
        table = self._table(role, corner)
        least = table.widths.least if table.widths is not None else 0.0
        found, width = [], None
        for _ in range(NARROW_ROUNDS):
            point = sized(max(width, least) if self.narrow(width) else None)
            new = point.w / finger_count(point.w, finger)
            if width is not None and (abs(new - width) <= 1e-9 * new or not (self.narrow(new) or self.narrow(width))):
                break
            found.append(point)
            width = new
        else:
            wider = max(found[-2:], key=lambda point: point.w)
            point = settle(wider.w, finger_count(wider.w, finger))
        if point.w / finger_count(point.w, finger) < table.width_min - 1e-9:
            raise GodwitError(f"{table.path}: {table.device} W {point.w:.4g} um for {point.id:g} A is below the kit's "
                              f"minimum of {table.width_min:g} um")
        return point

    def vds_floor(self, role, corner):
        """The least VDS that the model reads; below it a device is out of saturation."""
        return float(self._table(role, corner).axes["vds"][0])

    def flicker(self, role, corner, l):
        """kf (V^2 um^2) and af of the gate-referred flicker density kf / (W L f^af)."""
        device = self.devices[role]
        corner = self.condition(corner)
        return self.summary.value(device, corner, "kf", l), self.summary.value(device, corner, "af", l)


class SquareLaw(DeviceModel):
    """Devices sized from VTH and beta-prime of the summary, ID = beta'/2 W/L VOV^2.

    The summary holds VTH at VSB = 0 only, so the threshold's shift with VSB is read from the
    gm/ID tables' constant-current thresholds, and gds/ID is read from the tables at the same
    overdrive. The saturation voltage is the overdrive. A VDS or VSB outside the tables is read
    at the nearest edge of the grid for those two corrections alone, and so is a gate voltage beyond
    the tabled curves, so that a device driven out of saturation still gets a figure and is caught
    by its saturation check.
    """

    name = "square"
    method = ("Devices follow the square law, ID = beta'/2 W/L VOV^2, with VTH and beta-prime read per length "
              "and corner from the summary. The summary holds VTH at VSB = 0 only, so the threshold's shift with "
              "VSB and gds/ID are read from the gm/ID tables of the same corner. The saturation voltage is the "
              "overdrive. A finger narrower than the tables' 10 um has VTH raised by the width correction's "
              "shift at the threshold and beta-prime scaled by the current of the shifted curve 0.2 V above it.")

    def vds_floor(self, role, corner):
        # the square law reads any VDS, and the tables' corrections at their nearest edge
        return -math.inf

    def vdsat_floor(self, role, corner):
        # the overdrive, and with it the saturation voltage, falls to zero as the width grows
        return 0.0, "the square law"

    def _edge(self, table, name, value):
        grid = table.axes[name]
        return min(max(value, float(grid[0])), float(grid[-1]))

    def vth(self, role, corner, l, vds, vsb, finger=None):
        table = self._table(role, corner)
        vds, vsb = self._edge(table, "vds", vds), self._edge(table, "vsb", vsb)
        shift = table.threshold(l, vds, vsb) - table.threshold(l, vds, 0.0)
        return (self.summary.value(self.devices[role], self.condition(corner), "vth", l) + shift
                + self.threshold_shift(role, corner, finger, l, vds))

    def beta(self, role, corner, l, vds, finger=None):
        """beta-prime of the summary, for a narrower finger scaled by the ratio of its current to the
        tables' at 0.2 V above each one's threshold, at VSB 0."""
        beta = self.summary.value(self.devices[role], self.condition(corner), "beta_prime", l)
        if not self.narrow(finger):
            return beta
        table = self._table(role, corner)
        drain = self._edge(table, "vds", vds)
        gate = self.summary.value(self.devices[role], self.condition(corner), "vth", l) + 0.2
        narrow = self.reference_gate(role, corner, finger, l, drain, 0.0,
                                     gate + self.threshold_shift(role, corner, finger, l, drain))
        return beta * table.at(l, drain, 0.0, narrow)["id_w"] / table.at(l, drain, 0.0, gate)["id_w"]

    def _point(self, role, corner, w, l, current, vds, vsb, overdrive, finger=None):
        vth = self.vth(role, corner, l, vds, vsb, finger)
        table = self._table(role, corner)
        drain, body = self._edge(table, "vds", vds), self._edge(table, "vsb", vsb)
        gate = table.threshold(l, drain, body) + overdrive
        found = table.curve(l, drain, body, table.axes["vgs"])
        valid = np.isfinite(found["gds_id"])
        gds_id = float(np.interp(gate, table.axes["vgs"][valid], found["gds_id"][valid]))
        return Point(w=w, l=l, id=current, vgs=vth + overdrive, vds=vds, vsb=vsb, gm=2 * current / overdrive,
                     gds=gds_id * current, gm_id=2 / overdrive, vth=vth, vdsat=overdrive)

    def size(self, role, corner, current, l, vds, vsb, overdrive=None, gm_id=None, vgs=None, finger=None):
        """W and the bias of a device that carries current at the given overdrive, gm/ID or VGS, drawn in
        fingers no wider than finger."""
        if sum(value is not None for value in (overdrive, gm_id, vgs)) != 1:
            raise GodwitError("size: give exactly one of an overdrive, a gm/ID and a VGS")
        if not current > 0:
            raise GodwitError(f"size: {role} needs a positive current, not {current!r}")

        def sized(narrow):
            chosen = overdrive
            if gm_id is not None:
                chosen = 2 / gm_id
            elif vgs is not None:
                chosen = vgs - self.vth(role, corner, l, vds, vsb, narrow)
            if not chosen > 0:
                raise GodwitError(f"size: {role} needs a positive overdrive, not {chosen!r}")
            width = 2 * current * l / (self.beta(role, corner, l, vds, narrow) * chosen ** 2)
            return self._point(role, corner, width, l, current, vds, vsb, chosen, narrow)

        return self._fixed_point(role, corner, finger, sized,
                                 lambda w, fingers: self.bias(role, corner, w, l, current, vds, vsb, fingers))

    def bias(self, role, corner, w, l, current, vds, vsb, fingers=1):
        """The bias of a drawn device of that many fingers that carries current."""
        if not current > 0 or not w > 0:
            raise GodwitError(f"bias: {role} needs a positive current and width, not {current!r} and {w!r}")
        beta = self.beta(role, corner, l, vds, w / fingers)
        overdrive = math.sqrt(2 * current * l / (beta * w))
        return self._point(role, corner, w, l, current, vds, vsb, overdrive, w / fingers)

    def current(self, role, corner, w, l, vgs, vds, vsb, fingers=1):
        """The drain current of a drawn device at a gate voltage, zero below threshold; with fingers None,
        as the tables' finger carries it."""
        finger = None if fingers is None else w / fingers
        overdrive = vgs - self.vth(role, corner, l, vds, vsb, finger)
        beta = self.beta(role, corner, l, vds, finger)
        return beta / 2 * w / l * overdrive ** 2 if overdrive > 0 else 0.0


class GmId(DeviceModel):
    """Devices read from the measured gm/ID tables of each corner, by interpolation.

    A lookup outside a table's range stops the tool with the device, the quantity and the range.
    The saturation voltage is the larger of VGS - VTH and the model's own vdsat, as the proof
    measures it, and VTH is the model's vth read from the tables.
    """

    name = "gmid"
    method = ("Devices are read from the gm/ID tables of each corner by interpolation in log L, VDS and VSB at "
              "the same distance above each tabled curve's constant-current threshold. VTH is the model's vth "
              "from the tables, and the saturation voltage is the larger of VGS - VTH and the model's vdsat. "
              "A finger narrower than the tables' 10 um needs the width correction's VGS shift at equal ID/W "
              "more, and its gm/ID is the table's divided by one plus the shift's slope. The flicker "
              "coefficients come from the summary.")

    def _point(self, point):
        return Point(**{**point.__dict__, "vdsat": max(point.vdsat, point.vgs - point.vth)})

    def vdsat_floor(self, role, corner):
        table = self._table(role, corner)
        return table.vdsat_floor(), str(table.path)

    def vth(self, role, corner, l, vds, vsb, finger=None):
        key = ("vth", role, corner, l, vds, vsb)
        if key not in self._biases:
            table = self._table(role, corner)
            self._biases[key] = table.at(l, vds, vsb, table.threshold(l, vds, vsb) + 0.2)["vth"]
        return self._biases[key] + self.threshold_shift(role, corner, finger, l, vds)

    def _narrowed(self, role, corner, point, finger):
        """A point of the tables' finger as a narrower finger carries the same current: VGS and VTH
        raised by the finger's shifts, and gm/ID divided by 1 plus the shift's slope."""
        if not self.narrow(finger):
            return point
        table = self._table(role, corner)
        overdrive = point.vgs - table.threshold(point.l, point.vds, point.vsb)
        widths = table.widths
        stretch = 1 + widths.slope(finger, point.l, point.vds, overdrive)
        if not stretch > 0:
            raise GodwitError(f"{widths.path}: {table.device} finger W {finger:g} um: the shift falls faster than "
                              "VGS rises, so the current does not rise with VGS")
        return dataclasses.replace(point, vgs=point.vgs + widths.shift(finger, point.l, point.vds, overdrive),
                                   gm=point.gm / stretch, gm_id=point.gm_id / stretch,
                                   vth=point.vth + widths.shift(finger, point.l, point.vds, 0.0))

    def size(self, role, corner, current, l, vds, vsb, overdrive=None, gm_id=None, vgs=None, finger=None):
        """W and the bias of a device that carries current at the given overdrive, gm/ID or VGS, drawn in
        fingers no wider than finger."""
        if sum(value is not None for value in (overdrive, gm_id, vgs)) != 1:
            raise GodwitError("size: give exactly one of an overdrive, a gm/ID and a VGS")
        table = self._table(role, corner)
        if overdrive is not None and not overdrive > 0:
            raise GodwitError(f"{table.path}: {table.device} needs a positive overdrive, not {overdrive!r}")

        def sized(narrow):
            if gm_id is not None:
                gate = table.vgs_for(gm_id, l, vds, vsb)
                if narrow is not None:
                    threshold = table.threshold(l, vds, vsb)
                    # the tables' finger at the gm/ID that the slope of the shift brings down to gm_id
                    for _ in range(NARROW_ROUNDS):
                        stretch = 1 + table.widths.slope(narrow, l, vds, gate - threshold)
                        new = table.vgs_for(gm_id * stretch, l, vds, vsb)
                        if abs(new - gate) < 1e-9:
                            break
                        gate = new
            else:
                target = vgs if vgs is not None else self.vth(role, corner, l, vds, vsb, narrow) + overdrive
                gate = self.reference_gate(role, corner, narrow, l, vds, vsb, target)
            return self._narrowed(role, corner, table.point(current, l, vds, vsb, vgs=gate, least=False), narrow)

        return self._point(self._fixed_point(role, corner, finger, sized,
                                             lambda w, fingers: self.bias(role, corner, w, l, current, vds, vsb, fingers)))

    def current(self, role, corner, w, l, vgs, vds, vsb, fingers=1):
        """The drain current at a gate voltage; with fingers None, as the tables' finger carries it.

        A narrow finger that carries more than the tables' one (a SKY130 PMOS) is read at a VGS above
        the one asked. Where that VGS lies above the highest that the tables read at the bias, by up to
        BEYOND_TOP above their top, the current is extended along the slope of the last step that they
        read, as the start-up device MS1 with VSG = VDD needs.
        """
        table = self._table(role, corner)
        gate = self.reference_gate(role, corner, None if fingers is None else w / fingers, l, vds, vsb, vgs)
        try:
            return table.at(l, vds, vsb, gate)["id_w"] * w * 1e-6
        except GodwitError:
            gates = table.axes["vgs"]
            if not vgs < gate <= gates[-1] + BEYOND_TOP:
                raise
            found = table.curve(l, vds, vsb, gates)["id_w"]
            last = int(np.flatnonzero(np.isfinite(found))[-1]) if np.isfinite(found).any() else 0
            if last < 1 or not np.isfinite(found[last - 1]) or gates[last] > gate:
                raise
            slope = (found[last] - found[last - 1]) / (gates[last] - gates[last - 1])
            return (found[last] + slope * (gate - gates[last])) * w * 1e-6

    def bias(self, role, corner, w, l, current, vds, vsb, fingers=1):
        key = (role, corner, w, l, current, vds, vsb, fingers)
        found = self._biases.get(key)
        if found is None:
            table = self._table(role, corner)
            gate, figures = table.biased(current, w, l, vds, vsb)
            l, vds, vsb = (table.within(name, value) for name, value in (("l", l), ("vds", vds), ("vsb", vsb)))
            point = Point(w=w, l=l, id=current, vgs=gate, vds=vds, vsb=vsb, gm=figures["gm_id"] * current,
                          gds=figures["gds_id"] * current, gm_id=figures["gm_id"], vth=figures["vth"],
                          vdsat=figures["vdsat"])
            found = self._point(self._narrowed(role, corner, point, w / fingers))
            # bounded by count, because a search biases new devices at every point
            if len(self._biases) >= 100000:
                self._biases.clear()
            self._biases[key] = found
        return found


MODELS = {"square": SquareLaw, "gmid": GmId}


def model(name, root, kit):
    if name not in MODELS:
        raise GodwitError(f"--path: unknown path {name!r}; the paths are {', '.join(MODELS)}")
    return MODELS[name](root, kit)


def check_corners(root, kit, corners, source, tables=None):
    """Every corner of the limits file, and every crossing, is characterised at the process and
    temperature that it names, and at its supply where the tables are its own.

    tables maps a crossing to the condition whose tables it reads (spec.tables).
    """
    summary = Summary(Path(root) / "char" / kit / "summary.csv")
    tables = tables or {}
    for corner in corners:
        condition = tables.get(corner.name, corner.name)
        for device in char_setup(kit).devices:
            rows = [row for row in summary.rows if row["device"] == device.name and row["condition"] == condition]
            if not rows:
                raise GodwitError(f"{summary.path}: no rows for {device.name} at corner {condition}")
            found = (rows[0]["process"], rows[0]["temp"], rows[0]["vdd"])
            wanted = (corner.process, corner.temp, corner.vdd)
            if condition != corner.name:
                found, wanted = found[:2], wanted[:2]
            if found != wanted:
                text = ", ".join(f"{value:g} {unit}" if unit else value for value, unit in zip(found, ("", "C", "V")))
                raise GodwitError(f"{summary.path}: corner {condition} is {text}, not as {corner.name} in {source}")
