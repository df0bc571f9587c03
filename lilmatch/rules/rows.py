"""Layout rules: rows."""

from dataclasses import dataclass

import klayout.db as db

from lilmatch.check import GRID_UM, SLACK, InputError, _fmt, _number
from lilmatch.rules.wires import METALS, trace

ORIENTATIONS = ("R0", "R90", "R180", "R270", "M0", "M45", "M90", "M135")
PITCH_TOLERANCE_UM = GRID_UM / 2
ROW_Y_TOLERANCE_UM = GRID_UM / 2          # an instance belongs to the row whose origin y lies this close
KEYS = {"name", "cell", "count", "origin", "pitch", "orientation", "tie", "control"}


# Section: a list of rows, each {"name", "cell": subcell name, "count": instances with both end
# dummies, "origin": [x, y] of the left end dummy, "pitch": x step (um), "orientation": one of
# ORIENTATIONS, "tie": {"point": [x, y] in the cell, "layer", "net"}, where an end dummy's input must lie,
# "control": {"point": [x, y] in the cell, "layer"} (optional), where the cell's control net lies}.
# Origin, pitch and orientation are in top-cell coordinates, and the cell may sit at any depth. A row
# owns only the instances whose origin y is its own, so two rows of one cell are checked apart.

def _point(value):
    return isinstance(value, list) and len(value) == 2 and all(_number(v) for v in value)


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
        unknown = sorted(set(row) - KEYS)
        if unknown:
            raise InputError(f"expectations: row {name} has unknown keys {unknown}")
        if not isinstance(row["cell"], str) or not row["cell"]:
            raise InputError(f"expectations: row {name}: 'cell' must be a cell name")
        count = row["count"]
        if isinstance(count, bool) or not isinstance(count, int) or count < 3:
            raise InputError(f"expectations: row {name}: 'count' must be an integer of at least 3, got {count!r}")
        if not _point(row["origin"]):
            raise InputError(f"expectations: row {name}: 'origin' must be [x, y], got {row['origin']!r}")
        if not _number(row["pitch"]) or row["pitch"] <= 0:
            raise InputError(f"expectations: row {name}: 'pitch' must be a positive number")
        if row["orientation"] not in ORIENTATIONS:
            raise InputError(f"expectations: row {name}: 'orientation' must be one of {list(ORIENTATIONS)}")
        tie = row["tie"]
        if not (isinstance(tie, dict) and isinstance(tie.get("net"), str) and tie.get("layer") in METALS
                and _point(tie.get("point"))):
            raise InputError(f"expectations: row {name}: 'tie' must be {{point: [x, y], layer: one of "
                             f"{list(METALS)}, net: name}}, got {tie!r}")
        if "control" in row:
            control = row["control"]
            if not (isinstance(control, dict) and set(control) == {"point", "layer"}
                    and control["layer"] in METALS and _point(control["point"])):
                raise InputError(f"expectations: row {name}: 'control' must be {{point: [x, y], layer: one of "
                                 f"{list(METALS)}}}, got {control!r}")


@dataclass
class Placed:
    cell: str
    x: int                    # origin in the top cell (dbu)
    y: int
    orientation: str
    trans: db.ICplxTrans      # cell to top cell


def _orientation(trans):
    # Name off-axis or magnified placements plainly, so they match no row orientation
    if trans.is_complex():
        return f"{'M' if trans.is_mirror() else 'R'}{_fmt(trans.angle)} x{_fmt(trans.mag)}"
    # klayout's code holds the mirror: 0 to 3 rotate, 4 to 7 mirror first
    return ORIENTATIONS[trans.s_trans().rot]


def _placed(flat):
    """Every instance under the top cell, at any depth, with its transform to the top cell."""
    found = []
    walk = flat.top.begin_instances_rec()
    while not walk.at_end():
        trans = walk.trans() * walk.inst_trans()
        found.append(Placed(walk.inst_cell().name, trans.disp.x, trans.disp.y, _orientation(trans), trans))
        walk.next()
    return found


def _kin(flat, cell):
    """Names of CELL, the cells that hold it and the cells it holds."""
    found = flat.layout.cell(cell)
    if found is None:
        return {cell}
    indices = set(found.caller_cells()) | set(found.called_cells())
    return {cell} | {flat.layout.cell(index).name for index in indices}


def _probe(point):
    return db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))


def _in_cell(flat, placed, point):
    """POINT [x, y] um in the cell's own coordinates, moved to the top cell by PLACED's transform (dbu)."""
    return placed.trans * db.Point(round(point[0] / flat.dbu), round(point[1] / flat.dbu))


def check(report, flat, expect, owned):
    placed = _placed(flat)
    for row in expect["rows"]:
        _check_row(report, flat, expect, row, placed)


def _check_row(report, flat, expect, row, placed):
    name, cell, pitch, count = row["name"], row["cell"], row["pitch"], row["count"]
    x0, y0 = row["origin"]

    # Collect the row's own instances: its cell, origin at the row's y
    found = sorted((p for p in placed if p.cell == cell and abs(flat.um(p.y) - y0) <= ROW_Y_TOLERANCE_UM + SLACK),
                   key=lambda p: (p.x, p.y))
    kin = _kin(flat, cell)

    def at(index):
        key = (round((x0 + index * pitch) / flat.dbu), round(y0 / flat.dbu))
        mine = [p for p in found if (p.x, p.y) == key]
        others = sorted({p.cell for p in placed if (p.x, p.y) == key and p.cell not in kin})
        return mine, others

    # Check the end dummies: the row's cell at each end beside another, input on the tie net
    tie, control = row["tie"], row.get("control")
    port = expect["ports"].get(tie["net"])
    ground = trace(flat, *port) if port else None
    for end, index, neighbour in (("left", 0, 1), ("right", count - 1, count - 2)):
        item = f"{name} {end}"
        (here, strangers), (beside, strangers_beside) = at(index), at(neighbour)
        if not here and not strangers:
            report.add("row.dummies", item, "missing", f"{cell} at both ends", False,
                       f"no instance at x = {_fmt(x0 + index * pitch)}")
            continue
        if not here or not beside:
            value = cell if here else ",".join(strangers)
            near = cell if beside else ",".join(strangers_beside) or "none"
            report.add("row.dummies", item, value, f"{cell} at both ends", False, f"neighbour: {near}")
            continue
        if ground is None:
            report.add("row.dummies", item, f"no {tie['net']} port", f"input on {tie['net']}", False)
            continue
        dummy, next_to = here[0], beside[0]
        point = _in_cell(flat, dummy, tie["point"])
        tied = not ground[tie["layer"]].interacting(_probe(point)).is_empty()
        failed = [] if tied else [f"input off {tie['net']}"]

        # Compare orientation and control net with the neighbour
        if control:
            if dummy.orientation != next_to.orientation:
                failed.append(f"orientation {dummy.orientation} beside {next_to.orientation}")
            start = _in_cell(flat, dummy, control["point"])
            net = trace(flat, flat.um(start.x), flat.um(start.y), control["layer"])[control["layer"]]
            target = _in_cell(flat, next_to, control["point"])
            if net.is_empty():
                failed.append(f"no {control['layer']} at its control point")
            elif net.interacting(_probe(target)).is_empty():
                failed.append("control net apart from its neighbour's")
        note = f"input at ({_fmt(flat.um(point.x))}, {_fmt(flat.um(point.y))})"
        report.add("row.dummies", item, f"{cell}, input {'on' if tied else 'off'} {tie['net']}",
                   f"{cell} at both ends", not failed, f"{note}; failed: {', '.join(failed)}" if failed else note)

    # Require one orientation for every instance
    kinds = sorted({p.orientation for p in found})
    odd = [_fmt(flat.um(p.x)) for p in found if p.orientation != row["orientation"]]
    report.add("row.orientation", name, ",".join(kinds) or "no instance", row["orientation"],
               kinds == [row["orientation"]], f"{len(found)} instances" + (f"; off at x = {', '.join(odd)}"
                                                                          if odd else ""))

    # Measure every step from one instance to the next
    limit = f"{_fmt(pitch)} ± {_fmt(PITCH_TOLERANCE_UM)}"
    if len(found) < 2:
        report.add("row.pitch", name, f"{len(found)} instances", limit, False)
        return
    steps = [(abs(flat.um(b.x - a.x) - pitch) + abs(flat.um(b.y - a.y)), flat.um(a.x))
             for a, b in zip(found, found[1:])]
    worst, where = max(steps, key=lambda step: step[0])
    report.add("row.pitch", name, round(worst, 4), limit,
               worst <= PITCH_TOLERANCE_UM + SLACK and len(found) == count,
               f"{len(found)} of {count} instances; worst step from x = {_fmt(where)}")
