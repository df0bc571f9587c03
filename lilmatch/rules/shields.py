"""Layout rules: shields."""

import klayout.db as db

from lilmatch.check import SLACK, InputError, _fmt, _number
from lilmatch.rules.wires import trace

GAP_MAX_UM = 0.5          # control line edge to shield edge, on each side
SEARCH_UM = 2.0           # how far from a line a shield is looked for, so a gap past the limit is measured
METALS = ("met1", "met2", "met3")


# Section: {"layer": metal of the lines, "ground": shield net, "nets": [control nets],
#           "span": [x_left, x_right] of the row's outer cell edges}
# Each net is traced from its port label; its longest piece on the layer is its line.

def validate(section, device_names):
    if not isinstance(section, dict):
        raise InputError("expectations: 'shields' must be an object")
    for key in ("layer", "ground", "nets", "span"):
        if key not in section:
            raise InputError(f"expectations: shields has no '{key}'")
    if section["layer"] not in METALS:
        raise InputError(f"expectations: shields layer must be one of {list(METALS)}, got {section['layer']!r}")
    if not isinstance(section["ground"], str) or not section["ground"]:
        raise InputError("expectations: shields 'ground' must be a net name")
    nets = section["nets"]
    if not isinstance(nets, list) or not nets or not all(isinstance(net, str) and net for net in nets):
        raise InputError("expectations: shields 'nets' must be a non-empty list of net names")
    if len(set(nets)) != len(nets) or section["ground"] in nets:
        raise InputError("expectations: shields 'nets' must be distinct and must not hold the ground net")
    span = section["span"]
    if not (isinstance(span, list) and len(span) == 2 and all(_number(v) for v in span) and span[0] < span[1]):
        raise InputError(f"expectations: shields 'span' must be [x_left, x_right] with x_left < x_right, got {span!r}")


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
    layer, ground = section["layer"], section["ground"]
    x_left, x_right = section["span"]
    length = x_right - x_left
    dbu = flat.dbu
    band = round(GAP_MAX_UM / dbu)
    reach = round(SEARCH_UM / dbu)
    if ground not in expect["ports"]:
        for net in section["nets"]:
            for rule in ("shield.sides", "shield.length"):
                report.add(rule, net, "no ground port", ground, False, f"{ground} is not a port of the cell")
        return
    gx, gy, glayer = expect["ports"][ground]
    shield = trace(flat, gx, gy, glayer)[layer]

    for net in section["nets"]:
        port = expect["ports"].get(net)
        lines = trace(flat, port[0], port[1], port[2])[layer] if port else db.Region()
        if lines.is_empty():
            why = "no port label position" if not port else f"no {layer} reached from its port"
            for rule in ("shield.sides", "shield.length"):
                report.add(rule, net, "no line", f"{ground} both sides", False, why)
            continue
        line = max((p.bbox() for p in lines.each()), key=lambda b: b.width())
        if not (shield & db.Region(line)).is_empty():
            for rule in ("shield.sides", "shield.length"):
                report.add(rule, net, f"shorted to {ground}", f"{ground} both sides", False)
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
            report.add("shield.sides", net, "none " + ",".join(missing), f"<= {_fmt(GAP_MAX_UM)}", False, note)
        else:
            side, gap = max(gaps.items(), key=lambda item: item[1])
            report.add("shield.sides", net, gap, f"<= {_fmt(GAP_MAX_UM)}", gap <= GAP_MAX_UM + SLACK,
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
        report.add("shield.length", net, round(worst, 4), f"0 of {_fmt(length)} uncovered", worst <= SLACK + 1e-3,
                   f"uncovered: {note}; worst {part}")
