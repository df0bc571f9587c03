"""Layout rules: shields."""

import klayout.db as db

from lilmatch.check import SLACK, InputError, _fmt, _number
from lilmatch.rules.wires import METALS, trace

GAP_MAX_UM = 0.5          # control line edge to shield edge, on each side
SEARCH_UM = 2.0           # how far from a line a shield is looked for, so a gap past the limit is measured
KEYS = {"name", "layer", "ground", "nets", "span", "points"}


# Section: one object, or a list of them for a block of several rows, each
#   {"layer": metal of the lines, "ground": shield net, "nets": [control nets],
#    "span": [x_left, x_right] of the row's outer cell edges,
#    "name": tells the items of one object from another's (optional),
#    "points": {net: [x, y, layer]} where to trace a net that has no port (optional)}
# Each net is traced from its point, and its piece on the layer under the point is its line; a net traced
# from its port label takes its longest piece.
# A list names its items "net name", or "net x left..right" without a name.

def _objects(section):
    return section if isinstance(section, list) else [section]


def _item(section, entry, net):
    if not isinstance(section, list):
        return net
    if entry.get("name"):
        return f"{net} {entry['name']}"
    return f"{net} x {_fmt(float(entry['span'][0]))}..{_fmt(float(entry['span'][1]))}"


def _validate_entry(entry, where):
    if not isinstance(entry, dict):
        raise InputError(f"expectations: {where} must be an object")
    for key in ("layer", "ground", "nets", "span"):
        if key not in entry:
            raise InputError(f"expectations: {where} has no '{key}'")
    unknown = sorted(set(entry) - KEYS)
    if unknown:
        raise InputError(f"expectations: {where} has unknown keys {unknown}")
    if entry["layer"] not in METALS:
        raise InputError(f"expectations: {where} layer must be one of {list(METALS)}, got {entry['layer']!r}")
    if not isinstance(entry["ground"], str) or not entry["ground"]:
        raise InputError(f"expectations: {where} 'ground' must be a net name")
    nets = entry["nets"]
    if not isinstance(nets, list) or not nets or not all(isinstance(net, str) and net for net in nets):
        raise InputError(f"expectations: {where} 'nets' must be a non-empty list of net names")
    if len(set(nets)) != len(nets) or entry["ground"] in nets:
        raise InputError(f"expectations: {where} 'nets' must be distinct and must not hold the ground net")
    span = entry["span"]
    if not (isinstance(span, list) and len(span) == 2 and all(_number(v) for v in span) and span[0] < span[1]):
        raise InputError(f"expectations: {where} 'span' must be [x_left, x_right] with x_left < x_right, "
                         f"got {span!r}")
    if "name" in entry and (not isinstance(entry["name"], str) or not entry["name"]):
        raise InputError(f"expectations: {where} 'name' must be a non-empty string")
    points = entry.get("points", {})
    if not isinstance(points, dict):
        raise InputError(f"expectations: {where} 'points' must be an object {{net: [x, y, layer]}}")
    for net, point in points.items():
        if net not in nets and net != entry["ground"]:
            raise InputError(f"expectations: {where} has a point for {net}, which is neither a net nor the ground")
        if not (isinstance(point, list) and len(point) == 3 and _number(point[0]) and _number(point[1])
                and point[2] in METALS):
            raise InputError(f"expectations: {where} point of {net} must be [x, y, layer] with a layer of "
                             f"{list(METALS)}, got {point!r}")


def validate(section, device_names):
    if isinstance(section, list):
        if not section:
            raise InputError("expectations: 'shields' must be an object or a non-empty list of objects")
        for index, entry in enumerate(section):
            _validate_entry(entry, f"shields[{index}]")
    else:
        _validate_entry(section, "shields")

    # Keep every report item apart across the list
    items = [_item(section, entry, net) for entry in _objects(section) for net in entry["nets"]]
    twice = sorted({item for item in items if items.count(item) > 1})
    if twice:
        raise InputError(f"expectations: shields items {twice} appear twice; give each object its own 'name' "
                         "or span")


def _covered(region, x1, x2, dbu):
    """Length of [x1, x2] um that REGION's polygons project onto."""
    spans = sorted((max(p.bbox().left * dbu, x1), min(p.bbox().right * dbu, x2)) for p in region.each())
    total, reach = 0.0, x1
    for left, right in spans:
        if right > reach:
            total += right - max(left, reach)
            reach = right
    return total


def check(report, flat, expect, owned):
    section = expect["shields"]
    for entry in _objects(section):
        _check_entry(report, flat, expect, entry, lambda net, entry=entry: _item(section, entry, net))


def _where(expect, entry, net):
    """Where to trace NET from, [x, y, layer] and what that is, or (None, None)."""
    point = entry.get("points", {}).get(net)
    if point:
        return point, "point"
    port = expect["ports"].get(net)
    return (port, "port") if port else (None, None)


def _check_entry(report, flat, expect, entry, label):
    layer, ground = entry["layer"], entry["ground"]
    x_left, x_right = entry["span"]
    length = x_right - x_left
    dbu = flat.dbu
    band = round(GAP_MAX_UM / dbu)
    reach = round(SEARCH_UM / dbu)
    start, _ = _where(expect, entry, ground)
    if start is None:
        for net in entry["nets"]:
            for rule in ("shield.sides", "shield.length"):
                report.add(rule, label(net), "no ground port", ground, False,
                           f"{ground} is neither a port of the cell nor given a point")
        return
    shield = trace(flat, start[0], start[1], start[2])[layer]

    for net in entry["nets"]:
        start, source = _where(expect, entry, net)
        lines = trace(flat, start[0], start[1], start[2])[layer] if start else db.Region()
        if lines.is_empty():
            why = "no port label position or point" if not start else f"no {layer} reached from its {source}"
            for rule in ("shield.sides", "shield.length"):
                report.add(rule, label(net), "no line", f"{ground} both sides", False, why)
            continue
        line = max((p.bbox() for p in lines.each()), key=lambda b: b.width())
        if source == "point":
            # Judge the piece under the point, as one net may run on several shielded lines
            x, y = round(start[0] / dbu), round(start[1] / dbu)
            under = [p.bbox() for p in lines.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).each()]
            line = under[0] if under else line
        if not (shield & db.Region(line)).is_empty():
            for rule in ("shield.sides", "shield.length"):
                report.add(rule, label(net), f"shorted to {ground}", f"{ground} both sides", False)
            continue

        # Nearest ground line above and below; pieces shorter than half the line, such as tie pads, are no shield
        gaps = {}
        for side in ("below", "above"):
            if side == "below":
                window = db.Box(line.left, line.bottom - reach, line.right, line.bottom)
            else:
                window = db.Box(line.left, line.top, line.right, line.top + reach)
            near = [p.bbox() for p in (shield & db.Region(window)).each() if p.bbox().width() >= line.width() / 2]
            if side == "below":
                found = [line.bottom - b.top for b in near]
            else:
                found = [b.bottom - line.top for b in near]
            gaps[side] = min(found) * dbu if found else None
        missing = [side for side, gap in gaps.items() if gap is None]
        note = ", ".join(f"{side} {_fmt(gap) if gap is not None else 'none'}" for side, gap in gaps.items())
        if missing:
            report.add("shield.sides", label(net), "none " + ",".join(missing), f"<= {_fmt(GAP_MAX_UM)}", False,
                       note)
        else:
            side, gap = max(gaps.items(), key=lambda item: item[1])
            report.add("shield.sides", label(net), gap, f"<= {_fmt(GAP_MAX_UM)}", gap <= GAP_MAX_UM + SLACK,
                       f"{note}; widest gap {side}")

        # Span of the row not covered by the line and by the ground metal beside it
        x1, x2 = round(x_left / dbu), round(x_right / dbu)
        uncovered = {"line": length - _covered(lines & db.Region(db.Box(x1, line.bottom, x2, line.top)),
                                                x_left, x_right, dbu)}
        for side, (y1, y2) in (("below", (line.bottom - band, line.bottom)), ("above", (line.top, line.top + band))):
            beside = shield & db.Region(db.Box(x1, y1, x2, y2))
            uncovered[side] = length - _covered(beside, x_left, x_right, dbu)
        part, worst = max(uncovered.items(), key=lambda item: item[1])
        note = ", ".join(f"{name} {_fmt(value)}" for name, value in uncovered.items())
        report.add("shield.length", label(net), round(worst, 4), f"0 of {_fmt(length)} uncovered",
                   worst <= SLACK + 1e-3, f"uncovered: {note}; worst {part}")
