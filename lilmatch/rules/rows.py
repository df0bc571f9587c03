"""Layout rules: rows."""

import klayout.db as db

from lilmatch.check import GRID_UM, SLACK, InputError, _fmt, _number
from lilmatch.rules.shields import METALS
from lilmatch.rules.wires import trace

ORIENTATIONS = ("R0", "R90", "R180", "R270", "M0", "M45", "M90", "M135")
PITCH_TOLERANCE_UM = GRID_UM / 2


# Section: a list of rows, each {"name", "cell": subcell name, "count": instances with both end
# dummies, "origin": [x, y] of the left end dummy, "pitch": x step (um), "orientation": one of
# ORIENTATIONS, "tie": {"point": [x, y] in the cell, "layer", "net"}, where an end dummy's input must lie}

def validate(section, device_names):
    if not isinstance(section, list) or not section:
        raise InputError("expectations: 'rows' must be a non-empty list of rows")
    names = set()
    for index, row in enumerate(section):
        if not isinstance(row, dict):
            raise InputError(f"expectations: rows[{index}] must be an object")
        for key in ("name", "cell", "count", "origin", "pitch", "orientation", "tie"):
            if key not in row:
                raise InputError(f"expectations: rows[{index}] has no '{key}'")
        name = row["name"]
        if not isinstance(name, str) or not name or name in names:
            raise InputError(f"expectations: rows[{index}] needs a distinct name, got {name!r}")
        names.add(name)
        if not isinstance(row["cell"], str) or not row["cell"]:
            raise InputError(f"expectations: row {name}: 'cell' must be a cell name")
        count = row["count"]
        if isinstance(count, bool) or not isinstance(count, int) or count < 3:
            raise InputError(f"expectations: row {name}: 'count' must be an integer of at least 3, got {count!r}")
        origin = row["origin"]
        if not (isinstance(origin, list) and len(origin) == 2 and all(_number(v) for v in origin)):
            raise InputError(f"expectations: row {name}: 'origin' must be [x, y], got {origin!r}")
        if not _number(row["pitch"]) or row["pitch"] <= 0:
            raise InputError(f"expectations: row {name}: 'pitch' must be a positive number")
        if row["orientation"] not in ORIENTATIONS:
            raise InputError(f"expectations: row {name}: 'orientation' must be one of {list(ORIENTATIONS)}")
        tie = row["tie"]
        if not (isinstance(tie, dict) and isinstance(tie.get("net"), str) and tie.get("layer") in METALS
                and isinstance(tie.get("point"), list) and len(tie["point"]) == 2
                and all(_number(v) for v in tie["point"])):
            raise InputError(f"expectations: row {name}: 'tie' must be {{point: [x, y], layer: one of "
                             f"{list(METALS)}, net: name}}, got {tie!r}")


def _orientation(trans):
    # klayout's code holds the mirror: 0 to 3 rotate, 4 to 7 mirror first
    return ORIENTATIONS[trans.rot]


def _instances(flat, cell):
    """Instances of CELL in the top cell: [(x, y, orientation)] in um, sorted by x."""
    found = []
    for inst in flat.top.each_inst():
        if inst.cell.name != cell:
            continue
        for trans in inst.cell_inst.each_trans():
            found.append((flat.um(trans.disp.x), flat.um(trans.disp.y), _orientation(trans)))
    return sorted(found)


def _children(flat):
    """Every instance of the top cell: {(x, y) in dbu: cell name}."""
    placed = {}
    for inst in flat.top.each_inst():
        for trans in inst.cell_inst.each_trans():
            placed.setdefault((trans.disp.x, trans.disp.y), []).append(inst.cell.name)
    return placed


def check(report, flat, expect, owned):
    for row in expect["rows"]:
        name, cell, pitch = row["name"], row["cell"], row["pitch"]
        x0, y0 = row["origin"]
        found = _instances(flat, cell)
        placed = _children(flat)

        def at(index):
            key = (round((x0 + index * pitch) / flat.dbu), round(y0 / flat.dbu))
            return placed.get(key, [])

        # End dummies: the row's cell at each end, the same cell as the neighbour, input on the tie net
        tie = row["tie"]
        port = expect["ports"].get(tie["net"])
        ground = trace(flat, *port) if port else None
        for end, index, neighbour in (("left", 0, 1), ("right", row["count"] - 1, row["count"] - 2)):
            item = f"{name} {end}"
            here, beside = at(index), at(neighbour)
            if not here:
                report.add("row.dummies", item, "missing", f"{cell} at both ends", False,
                           f"no instance at x = {_fmt(x0 + index * pitch)}")
                continue
            if cell not in here or cell not in beside:
                report.add("row.dummies", item, ",".join(here), f"{cell} at both ends", False,
                           f"neighbour: {','.join(beside) or 'none'}")
                continue
            if ground is None:
                report.add("row.dummies", item, f"no {tie['net']} port", f"input on {tie['net']}", False)
                continue
            px = round((x0 + index * pitch + tie["point"][0]) / flat.dbu)
            py = round((y0 + tie["point"][1]) / flat.dbu)
            tied = not ground[tie["layer"]].interacting(db.Region(db.Box(px - 1, py - 1, px + 1, py + 1))).is_empty()
            report.add("row.dummies", item, f"{cell}, input {'on' if tied else 'off'} {tie['net']}",
                       f"{cell} at both ends", tied, f"input at ({_fmt(flat.um(px))}, {_fmt(flat.um(py))})")

        # One orientation for every instance
        kinds = sorted({orientation for _, _, orientation in found})
        odd = [f"{_fmt(x)}" for x, _, orientation in found if orientation != row["orientation"]]
        report.add("row.orientation", name, ",".join(kinds) or "no instance", row["orientation"],
                   kinds == [row["orientation"]], f"{len(found)} instances" + (f"; off at x = {', '.join(odd)}"
                                                                              if odd else ""))

        # Pitch: every step from one instance to the next
        if len(found) < 2:
            report.add("row.pitch", name, f"{len(found)} instances", f"{_fmt(pitch)} ± {_fmt(PITCH_TOLERANCE_UM)}",
                       False)
            continue
        steps = [(abs(b[0] - a[0] - pitch) + abs(b[1] - a[1]), a[0]) for a, b in zip(found, found[1:])]
        worst, where = max(steps, key=lambda step: step[0])
        report.add("row.pitch", name, round(worst, 4), f"{_fmt(pitch)} ± {_fmt(PITCH_TOLERANCE_UM)}",
                   worst <= PITCH_TOLERANCE_UM + SLACK and len(found) == row["count"],
                   f"{len(found)} of {row['count']} instances; worst step from x = {_fmt(where)}")
