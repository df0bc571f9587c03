"""Layout rules: rings."""

import klayout.db as db

from lilmatch.check import (GRID_UM, RING_CONTACT_PITCH_MAX, RING_END_MAX_UM, SLACK, InputError, _fmt, _holes,
                            _number)

KINDS = ("ptap", "nwell", "dnw")
IMPLANTS = {"ptap": "psdm", "nwell": "nsdm", "dnw": "nsdm"}
MCON_PITCH_UM = 0.36                      # ct.1 + ct.2, the closest mcon pitch
MCON_PITCH_MAX = MCON_PITCH_UM + GRID_UM
ENTRY_KEYS = {"name", "kind", "net", "inner", "centre", "width", "inside", "devices"}
INSIDE_KEYS = {"net", "centre", "width"}


def _require(condition, message):
    if not condition:
        raise InputError(f"expectations: rings: {message}")


def _box(value, what):
    _require(isinstance(value, list) and len(value) == 4 and all(_number(v) for v in value)
             and value[0] < value[2] and value[1] < value[3],
             f"{what} must be [x1, y1, x2, y2] with x1 < x2, y1 < y2, got {value!r}")
    return value


def _within(small, large):
    """True when box SMALL lies strictly inside box LARGE."""
    return large[0] < small[0] and large[1] < small[1] and small[2] < large[2] and small[3] < large[3]


def _tap_entry(entry, what, inner):
    _require(isinstance(entry.get("net"), str) and entry["net"], f"{what}: 'net' must be a non-empty name")
    _require(_number(entry.get("width")) and entry["width"] > 0, f"{what}: 'width' must be a positive number")
    centre = _box(entry.get("centre"), f"{what}: 'centre'")
    half = entry["width"] / 2
    _require(centre[0] + half <= inner[0] and centre[1] + half <= inner[1] and inner[2] <= centre[2] - half
             and inner[3] <= centre[3] - half,
             f"{what}: the tap (centre {centre}, width {entry['width']}) does not clear the inner box {inner}")
    return centre


# The section is a list of rings, each
#   {"name", "kind": ptap | nwell | dnw, "net", "inner": box, "centre": tap centre lines (box), "width": tap width,
#    "devices": [names of devices inside] (optional),
#    "inside": {"net", "centre", "width"} (dnw only: the p-tap ring in the deep n-well)}
# with boxes as [x1, y1, x2, y2] in um.
def validate(section, device_names):
    _require(isinstance(section, list) and section, "the section must be a non-empty list of rings")
    names = set()
    for index, entry in enumerate(section):
        _require(isinstance(entry, dict), f"rings[{index}] must be an object")
        name = entry.get("name")
        _require(isinstance(name, str) and name, f"rings[{index}] needs a non-empty 'name'")
        _require(name not in names, f"ring {name} is listed twice")
        names.add(name)
        unknown = sorted(set(entry) - ENTRY_KEYS)
        _require(not unknown, f"ring {name} has unknown keys {unknown}")
        _require(entry.get("kind") in KINDS, f"ring {name}: 'kind' must be one of {list(KINDS)}, "
                 f"got {entry.get('kind')!r}")
        inner = _box(entry.get("inner"), f"ring {name}: 'inner'")
        centre = _tap_entry(entry, f"ring {name}", inner)
        devices = entry.get("devices", [])
        _require(isinstance(devices, list) and all(isinstance(dev, str) for dev in devices),
                 f"ring {name}: 'devices' must be a list of device names")
        strangers = [dev for dev in devices if dev not in device_names]
        _require(not strangers, f"ring {name}: 'devices' names unknown devices {strangers}")
        if entry["kind"] != "dnw":
            _require("inside" not in entry, f"ring {name}: only a dnw ring has an 'inside' ring")
            continue
        inside = entry.get("inside")
        _require(isinstance(inside, dict), f"ring {name}: a dnw ring needs its 'inside' p-tap ring")
        unknown = sorted(set(inside) - INSIDE_KEYS)
        _require(not unknown, f"ring {name}: 'inside' has unknown keys {unknown}")
        inner_centre = _tap_entry(inside, f"ring {name} inside", inner)
        _require(_within(inner_centre, centre), f"ring {name}: the inside ring {inner_centre} must lie within "
                 f"the n-well ring {centre}")


def _dbu(box, flat):
    return db.Box(*(round(value / flat.dbu) for value in box))


def _find_ring(flat, inner, centre):
    """The merged tap polygon whose hole holds INNER and whose body runs along CENTRE."""
    inner_region = db.Region(_dbu(inner, flat))
    centre_box = _dbu(centre, flat)
    for polygon in flat.region("tap").each():
        if not polygon.bbox().contains(centre_box.p1) or not polygon.bbox().contains(centre_box.p2):
            continue
        for hole in _holes(polygon):
            if (inner_region - db.Region(hole)).is_empty() and centre_box.contains(hole.bbox().p1) \
                    and centre_box.contains(hole.bbox().p2):
                return polygon, hole
    return None, None


def _sides(points, hole):
    h = hole.bbox()
    return {"left": [p.y for p in points if p.x < h.left], "right": [p.y for p in points if p.x > h.right],
            "bottom": [p.x for p in points if p.y < h.bottom], "top": [p.x for p in points if p.y > h.top]}


def _pitch(report, flat, item, sides, limit):
    bare = [side for side, along in sides.items() if not along]
    count = sum(len(along) for along in sides.values())
    if bare:
        report.add("ring.contacts", item, "none on " + ",".join(bare), f"<= {_fmt(limit)}", False,
                   f"{count} contacts")
        return False
    gaps = [(flat.um(b - a), side) for side, along in sides.items()
            for a, b in zip(sorted(along), sorted(along)[1:])]
    gap, side = max(gaps, key=lambda found: found[0], default=(0.0, "any"))
    passed = gap <= limit + SLACK
    report.add("ring.contacts", item, gap, f"<= {_fmt(limit)}", passed,
               f"{count} contacts; widest gap on the {side} side")
    return passed


def _uncovered(flat, shape, layer):
    return flat.um(flat.um((db.Region(shape) - flat.region(layer)).area()))


def _check_tap(report, flat, name, implant, inner, centre):
    """Rows of one tap ring; return its merged tap polygon and hole (None when open), and whether contacted."""
    polygon, hole = _find_ring(flat, inner, centre)
    if polygon is None:
        report.add("ring.closed", name, "open", "closed", False, "no tap polygon has a hole around the inner box")
        report.add("ring.contacts", f"{name} licon", "no ring", f"<= {_fmt(RING_CONTACT_PITCH_MAX)}", False)
        return None, None, False
    report.add("ring.closed", name, "closed", "closed", True)

    # Implant and metal over the whole tap
    bare = _uncovered(flat, polygon, implant)
    report.add("ring.implant", name, bare, f"0 um2 outside {implant}", bare <= SLACK)
    for layer in ("li", "met1"):
        bare = _uncovered(flat, polygon, layer)
        report.add("ring.metal", f"{name} {layer}", bare, f"0 um2 of tap outside {layer}", bare <= SLACK)

    # Contacts along each side, and the bare ends at the corners
    ring = db.Region(polygon)
    licons = [p.bbox().center() for p in (flat.region("licon") & ring).each()]
    mcons = [p.bbox().center() for p in (flat.region("mcon") & ring).each()]
    sides = _sides(licons, hole)
    contacted = _pitch(report, flat, f"{name} licon", sides, RING_CONTACT_PITCH_MAX)
    _pitch(report, flat, f"{name} mcon", _sides(mcons, hole), MCON_PITCH_MAX)
    h = hole.bbox()
    spans = {"left": (h.bottom, h.top), "right": (h.bottom, h.top), "bottom": (h.left, h.right),
             "top": (h.left, h.right)}
    ends = [(flat.um(max(min(along) - spans[side][0], spans[side][1] - max(along))), side)
            for side, along in sides.items() if along]
    if ends:
        end, side = max(ends, key=lambda found: found[0])
        report.add("ring.ends", name, end, f"<= {_fmt(RING_END_MAX_UM)}", end <= RING_END_MAX_UM + SLACK,
                   f"longest bare end on the {side} side")
    return polygon, hole, contacted


def _check_well(report, flat, name, polygon):
    nwell = flat.region("nwell")
    held = not db.Region(polygon).inside(nwell).is_empty()
    bare = _uncovered(flat, polygon, "nwell")
    report.add("ring.well", f"{name} tap", "in one n-well" if held else f"{_fmt(bare)} um2 outside",
               "in one n-well", held)
    return nwell.interacting(db.Region(polygon))


def _check_dnw(report, flat, name, inner, well):
    dnwell = flat.region("dnwell")
    found = dnwell.interacting(db.Region(_dbu(inner, flat)))
    missing = _uncovered(flat, _dbu(inner, flat), "dnwell")
    report.add("ring.dnw", f"{name} present", "over the inner box" if missing <= SLACK else
               f"{_fmt(missing)} um2 of the inner box bare", "over the inner box", missing <= SLACK)
    if found.is_empty() or well is None:
        report.add("ring.dnw", f"{name} edge", "no deep n-well" if found.is_empty() else "no n-well ring",
                   "under the n-well ring", False)
        return

    # Edge of the deep n-well as a band one database unit each side
    edge = found.sized(1) - found.sized(-1)
    length = flat.um((edge - well).area() / 2)
    report.add("ring.dnw", f"{name} edge", length, "0 um outside the n-well ring", length <= SLACK,
               "length of deep n-well edge not under the n-well ring")


def _outside(hole):
    """Test whether a gate box reaches out of HOLE."""
    if hole.is_box():
        inner = hole.bbox()
        return lambda box: not (inner.contains(box.p1) and inner.contains(box.p2))
    inner = db.Region(hole)
    return lambda box: not (db.Region(box) - inner).is_empty()


def _check_devices(report, name, hole, devices, owned):
    outside_of = _outside(hole) if hole is not None else None
    for device in devices:
        gates = owned.get(device, [])
        if hole is None:
            report.add("ring.devices", f"{name} {device}", "no ring", "gates inside the ring", False)
            continue
        outside = [gate for gate in gates if outside_of(gate.box)]
        value = "no gate" if not gates else f"{len(outside)} of {len(gates)} gates outside"
        report.add("ring.devices", f"{name} {device}", value, "gates inside the ring", bool(gates) and not outside)


def check(report, flat, expect, owned):
    for entry in expect["rings"]:
        name, kind, inner = entry["name"], entry["kind"], entry["inner"]
        polygon, hole, _ = _check_tap(report, flat, name, IMPLANTS[kind], inner, entry["centre"])
        well = None
        if kind in ("nwell", "dnw") and polygon is not None:
            well = _check_well(report, flat, name, polygon)
        elif kind in ("nwell", "dnw"):
            report.add("ring.well", f"{name} tap", "no ring", "in one n-well", False)
        if kind == "nwell":
            bare = _uncovered(flat, _dbu(inner, flat), "nwell")
            report.add("ring.well", f"{name} inner", bare, "0 um2 outside the n-well", bare <= SLACK)
        if kind == "dnw":
            _check_dnw(report, flat, name, inner, well)
            inside = entry["inside"]
            ring, hole, contacted = _check_tap(report, flat, f"{name}/inside", "psdm", inner, inside["centre"])
            passed = ring is not None and contacted
            report.add("ring.dnw", f"{name} inside", "closed, contacted" if passed else
                       "open" if ring is None else "contacts apart", "closed p-tap ring at pitch", passed)
        _check_devices(report, name, hole, entry.get("devices", []), owned)
