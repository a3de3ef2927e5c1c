ORDER = ("M0", "M1a", "M1b", "M2a", "M2b", "M3a", "M3b", "M4a", "M4b", "M11", "M12", "M5", "M6", "M7", "M8",
         "M9", "M10", "MB1", "MB2", "MB3", "MB4", "MB5", "MB6", "MB7", "MB8", "MB9", "MB10", "MS1", "MS2", "MS3",
         "MP")

LABELS = {"gmid": "gm/ID", "square": "square law"}


def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(str(entry) for entry in row) + " |" for row in rows]
    return lines + [""]


def mv(value):
    return f"{value * 1e3:.0f}"


def _size(size):
    return f"{size['w']:g} / {size['l']:g} / {size['nf']}"


def where_text(check):
    return check.corner + (f" {check.load * 1e3:g} mA" if check.load is not None else "")


def path_label(name):
    return LABELS.get(name, name)


def drawn_size(sizing, name):
    """W, L and nf of a device as drawn, MP's instances together."""
    if name == "MP":
        return {"w": sizing.passes["w"] * sizing.passes["instances"], "l": sizing.passes["l"],
                "nf": sizing.passes["nf"] * sizing.passes["instances"]}
    return sizing.devices[name]


def size_text(sizing, name):
    if sizing is None:
        return "none"
    return _size(drawn_size(sizing, name))


def device_at(path, corner, load, name):
    if path.result is None:
        return None
    return path.result["corners"][corner]["states"][load]["devices"].get(name)


def cell(value, form, scale=1.0):
    return "" if value is None else format(value * scale, form)


def difference(main, other, form, scale=1.0, relative=False):
    if main is None or other is None:
        return ""
    if relative:
        return format(100 * (main / other - 1), "+.0f") if other else ""
    return format((main - other) * scale, form)


def figure_text(value, form):
    return "not measured" if value is None else format(value, form)


def corner_setting(spec, name):
    corner = next(corner for corner in spec.corners if corner.name == name)
    return f"{corner.process}, {corner.vdd:g} V, {corner.temp:g} C"

