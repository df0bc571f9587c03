"""Layout rules: common-centroid arrays."""

from dataclasses import dataclass

from lilmatch.check import CENTROID_LIMIT_UM, SIZE_TOLERANCE_UM, SLACK, InputError, _fmt, _number

BODIES = ("gate", "emitter", "resistor")
DUMMIES = ("row_ends", "none")
DUMMY = "dummy"


@dataclass
class Body:
    x: float             # centre (um)
    y: float
    w: float             # width across the current (um)
    l: float             # length along the current (um)
    axis: str            # axis along which l is measured


def _box(value):
    return (isinstance(value, list) and len(value) == 4 and all(_number(v) for v in value)
            and value[0] < value[2] and value[1] < value[3])


# Section: a list of {"name", "body", "units": {device: [[x1, y1, x2, y2], ...], "dummy": [...]}, "dummies"}
def validate(section, device_names):
    if not isinstance(section, list) or not section:
        raise InputError("expectations: 'arrays' must be a non-empty list")
    for index, array in enumerate(section):
        where = f"arrays[{index}]"
        if not isinstance(array, dict) or not isinstance(array.get("name"), str) or not array["name"]:
            raise InputError(f"expectations: {where} must be an object with a name")
        where = f"array {array['name']}"
        if array.get("body") not in BODIES:
            raise InputError(f"expectations: {where}: body must be one of {', '.join(BODIES)}")
        if array.get("dummies") not in DUMMIES:
            raise InputError(f"expectations: {where}: dummies must be one of {', '.join(DUMMIES)}")
        units = array.get("units")
        if not isinstance(units, dict):
            raise InputError(f"expectations: {where}: units must be an object {{device: [boxes]}}")
        devices = [name for name in units if name != DUMMY]
        if len(devices) < 2:
            raise InputError(f"expectations: {where}: an array needs at least two devices, got {devices}")
        boxes = []
        for device, group in units.items():
            if not isinstance(group, list) or not group or not all(_box(b) for b in group):
                raise InputError(f"expectations: {where}: units of {device} must be a list of "
                                 "[x1, y1, x2, y2] boxes with x1 < x2 and y1 < y2")
            boxes += group
        for first in range(len(boxes)):
            for second in range(first + 1, len(boxes)):
                a, b = boxes[first], boxes[second]
                if a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]:
                    raise InputError(f"expectations: {where}: unit boxes {a} and {b} overlap")
        if array["dummies"] == "row_ends" and DUMMY not in units:
            raise InputError(f"expectations: {where}: dummies at the row ends need 'dummy' units")


# Bodies found in the GDS
def bodies(flat, kind):
    if kind == "gate":
        return [Body(g.x, g.y, g.w, g.l, g.axis) for g in flat.gates()]
    if kind == "emitter":
        region = flat.region("diff") & flat.region("nwell")
    else:
        region = flat.region("poly") & flat.region("poly_res")
    found = []
    for polygon in region.merged().each():
        b = polygon.bbox()
        width, height = flat.um(b.width()), flat.um(b.height())
        if kind == "emitter":
            axis = "square" if abs(width - height) <= SLACK else "x" if width > height else "y"
            w, l = min(width, height), max(width, height)
        else:
            axis = "y" if height >= width else "x"
            w, l = (width, height) if axis == "y" else (height, width)
        found.append(Body(flat.um(b.center().x), flat.um(b.center().y), w, l, axis))
    return found


def _inside(body, box):
    return box[0] - SLACK <= body.x <= box[2] + SLACK and box[1] - SLACK <= body.y <= box[3] + SLACK


def _mean(points):
    return (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))


def check(report, flat, expect, owned):
    cache = {}
    for array in expect["arrays"]:
        name = array["name"]
        if array["body"] not in cache:
            cache[array["body"]] = bodies(flat, array["body"])
        found = cache[array["body"]]

        # Assign bodies to unit boxes
        units = {device: [[b for b in found if _inside(b, box)] for box in boxes]
                 for device, boxes in array["units"].items()}
        devices = [device for device in units if device != DUMMY]
        every = [b for group in units.values() for unit in group for b in unit]
        empty = {device: sum(1 for unit in group if not unit) for device, group in units.items()}

        # Equal units
        counts = sorted({len(unit) for group in units.values() for unit in group if unit})
        if not every:
            report.add("array.units", name, "no body", f"<= {_fmt(SIZE_TOLERANCE_UM)}", False,
                       f"no {array['body']} body inside any unit box")
        else:
            spread = max(max(getattr(b, key) for b in every) - min(getattr(b, key) for b in every)
                         for key in ("w", "l"))
            blank = sum(empty.values())
            report.add("array.units", name, spread, f"<= {_fmt(SIZE_TOLERANCE_UM)}",
                       spread <= SIZE_TOLERANCE_UM + SLACK and len(counts) == 1 and not blank,
                       f"worst W or L spread; bodies per unit {counts}; {blank} empty unit boxes")

        # Units found per device
        ratio = ", ".join(f"{device} {len(units[device]) - empty[device]}/{len(units[device])}"
                          for device in devices)
        report.add("array.ratio", name, ratio, "every unit found", not any(empty[d] for d in devices))

        # Centroid of every device against the array centre
        limit = CENTROID_LIMIT_UM
        if not every:
            report.add("array.centroid", name, "no body", limit, False)
        else:
            centre = ((min(b.x for b in every) + max(b.x for b in every)) / 2,
                      (min(b.y for b in every) + max(b.y for b in every)) / 2)
            worst, note = -1.0, ""
            for device in devices:
                centres = [_mean([(b.x, b.y) for b in unit]) for unit in units[device] if unit]
                if not centres:
                    worst, note = float("inf"), f"{device} has no body"
                    break
                x, y = _mean(centres)
                dx, dy = abs(x - centre[0]), abs(y - centre[1])
                if max(dx, dy) > worst:
                    worst, note = max(dx, dy), f"worst {device}: dx={_fmt(dx)} dy={_fmt(dy)}"
            report.add("array.centroid", name, worst, limit, worst <= limit + SLACK,
                       f"{note}; centre ({_fmt(centre[0])}, {_fmt(centre[1])})")

        # One orientation
        axes = sorted({b.axis for b in every}) or ["no body"]
        report.add("array.orientation", name, "along " + ",".join(axes), "one orientation",
                   len(axes) == 1 and axes[0] not in ("?", "no body"))

        # Dummies at both ends of every row
        if array["dummies"] == "none":
            report.add("array.dummies", name, "none expected", "none expected", True)
            continue
        placed = [(device, box) for device, boxes in array["units"].items()
                  for box, unit in zip(boxes, units[device]) if unit]
        rows = {}
        for device, box in placed:
            rows.setdefault(round((box[1] + box[3]) / 2, 3), []).append((box[0], device))
        ends = []
        for y, row in sorted(rows.items()):
            row.sort()
            ends += [(y, "left", row[0][1]), (y, "right", row[-1][1])]
        wrong = [f"{side} end of row y={_fmt(y)} is {device}" for y, side, device in ends if device != DUMMY]
        missing = empty.get(DUMMY, 0)
        value = "at both ends" if not wrong and not missing else f"{missing} missing, {len(wrong)} ends wrong"
        report.add("array.dummies", name, value, "dummy at both ends of every row", not wrong and not missing,
                   "; ".join(wrong))
