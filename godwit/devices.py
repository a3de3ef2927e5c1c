import math
from pathlib import Path

import numpy as np

from .errors import GodwitError
from .kits import char_setup
from .tables import Point, Summary, load


class DeviceModel:
    """What the sizing engine asks of a device model, for a role (nfet or pfet) at a corner.

    size(role, corner, current, l, vds, vsb, overdrive= | gm_id= | vgs=) and
    bias(role, corner, w, l, current, vds, vsb) return a Point (W, VGS, gm, gds, gm/ID, VTH, VDSsat);
    current(role, corner, w, l, vgs, vds, vsb) gives the drain current at a gate voltage;
    vth(role, corner, l, vds, vsb) and flicker(role, corner, l) give the threshold and kf, af;
    vdsat_floor(role, corner) gives the least saturation voltage that the model can reach, and its source.
    name and method name the path and describe it in the report.
    """

    name = ""
    method = ""

    def __init__(self, root, kit, tables=None):
        self.root = Path(root)
        self.kit = kit
        self.summary = Summary(self.root / "char" / kit / "summary.csv")
        self.devices = {("nfet" if device.polarity > 0 else "pfet"): device.name
                        for device in char_setup(kit).devices}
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
              "overdrive.")

    def vds_floor(self, role, corner):
        # the square law reads any VDS, and the tables' corrections at their nearest edge
        return -math.inf

    def vdsat_floor(self, role, corner):
        # the overdrive, and with it the saturation voltage, falls to zero as the width grows
        return 0.0, "the square law"

    def _edge(self, table, name, value):
        grid = table.axes[name]
        return min(max(value, float(grid[0])), float(grid[-1]))

    def vth(self, role, corner, l, vds, vsb):
        table = self._table(role, corner)
        vds, vsb = self._edge(table, "vds", vds), self._edge(table, "vsb", vsb)
        shift = table.threshold(l, vds, vsb) - table.threshold(l, vds, 0.0)
        return self.summary.value(self.devices[role], self.condition(corner), "vth", l) + shift

    def _point(self, role, corner, w, l, current, vds, vsb, overdrive):
        vth = self.vth(role, corner, l, vds, vsb)
        table = self._table(role, corner)
        drain, body = self._edge(table, "vds", vds), self._edge(table, "vsb", vsb)
        gate = table.threshold(l, drain, body) + overdrive
        found = table.curve(l, drain, body, table.axes["vgs"])
        valid = np.isfinite(found["gds_id"])
        gds_id = float(np.interp(gate, table.axes["vgs"][valid], found["gds_id"][valid]))
        return Point(w=w, l=l, id=current, vgs=vth + overdrive, vds=vds, vsb=vsb, gm=2 * current / overdrive,
                     gds=gds_id * current, gm_id=2 / overdrive, vth=vth, vdsat=overdrive)

    def size(self, role, corner, current, l, vds, vsb, overdrive=None, gm_id=None, vgs=None):
        """W and the bias of a device that carries current at the given overdrive, gm/ID or VGS."""
        if sum(value is not None for value in (overdrive, gm_id, vgs)) != 1:
            raise GodwitError("size: give exactly one of an overdrive, a gm/ID and a VGS")
        if gm_id is not None:
            overdrive = 2 / gm_id
        elif vgs is not None:
            overdrive = vgs - self.vth(role, corner, l, vds, vsb)
        if not overdrive > 0 or not current > 0:
            raise GodwitError(f"size: {role} needs a positive current and overdrive, not {current!r} and {overdrive!r}")
        beta = self.summary.value(self.devices[role], self.condition(corner), "beta_prime", l)
        width = 2 * current * l / (beta * overdrive ** 2)
        return self._point(role, corner, width, l, current, vds, vsb, overdrive)

    def bias(self, role, corner, w, l, current, vds, vsb):
        """The bias of a drawn device that carries current."""
        if not current > 0 or not w > 0:
            raise GodwitError(f"bias: {role} needs a positive current and width, not {current!r} and {w!r}")
        beta = self.summary.value(self.devices[role], self.condition(corner), "beta_prime", l)
        overdrive = math.sqrt(2 * current * l / (beta * w))
        return self._point(role, corner, w, l, current, vds, vsb, overdrive)


    def current(self, role, corner, w, l, vgs, vds, vsb):
        """The drain current of a drawn device at a gate voltage, zero below threshold."""
        beta = self.summary.value(self.devices[role], self.condition(corner), "beta_prime", l)
        overdrive = vgs - self.vth(role, corner, l, vds, vsb)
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
              "The flicker coefficients come from the summary.")

    def _point(self, point):
        return Point(**{**point.__dict__, "vdsat": max(point.vdsat, point.vgs - point.vth)})

    def vdsat_floor(self, role, corner):
        table = self._table(role, corner)
        return table.vdsat_floor(), str(table.path)

    def vth(self, role, corner, l, vds, vsb):
        key = ("vth", role, corner, l, vds, vsb)
        if key not in self._biases:
            table = self._table(role, corner)
            self._biases[key] = table.at(l, vds, vsb, table.threshold(l, vds, vsb) + 0.2)["vth"]
        return self._biases[key]

    def size(self, role, corner, current, l, vds, vsb, overdrive=None, gm_id=None, vgs=None):
        if sum(value is not None for value in (overdrive, gm_id, vgs)) != 1:
            raise GodwitError("size: give exactly one of an overdrive, a gm/ID and a VGS")
        table = self._table(role, corner)
        if overdrive is not None:
            if not overdrive > 0:
                raise GodwitError(f"{table.path}: {table.device} needs a positive overdrive, not {overdrive!r}")
            vgs = self.vth(role, corner, l, vds, vsb) + overdrive
        if gm_id is not None:
            return self._point(table.point(current, l, vds, vsb, gm_id=gm_id))
        return self._point(table.point(current, l, vds, vsb, vgs=vgs))

    def current(self, role, corner, w, l, vgs, vds, vsb):
        return self._table(role, corner).at(l, vds, vsb, vgs)["id_w"] * w * 1e-6

    def bias(self, role, corner, w, l, current, vds, vsb):
        key = (role, corner, w, l, current, vds, vsb)
        found = self._biases.get(key)
        if found is None:
            table = self._table(role, corner)
            gate, figures = table.biased(current, w, l, vds, vsb)
            l, vds, vsb = (table.within(name, value) for name, value in (("l", l), ("vds", vds), ("vsb", vsb)))
            found = self._point(Point(w=w, l=l, id=current, vgs=gate, vds=vds, vsb=vsb,
                                      gm=figures["gm_id"] * current, gds=figures["gds_id"] * current,
                                      gm_id=figures["gm_id"], vth=figures["vth"], vdsat=figures["vdsat"]))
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
