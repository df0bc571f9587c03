"""Layout check: rule report from a built GDS."""

import bisect
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from lilmatch.kit import LAYERS, RULES

GRID_UM = RULES["grid"]                   # manufacturing grid
SIZE_TOLERANCE_UM = GRID_UM / 2           # gate W and L, and unit equality, within half a grid step
CENTROID_LIMIT_UM = 0.005                 # common centroid of a pair, worst of x and y
RING_CONTACT_PITCH_UM = 0.34              # licon pitch on the tap ring from the kit's Magic generator
RING_CONTACT_TOLERANCE_UM = GRID_UM       # one grid step of slack on that pitch
RING_CONTACT_PITCH_MAX = RING_CONTACT_PITCH_UM + RING_CONTACT_TOLERANCE_UM
RING_BAND_UM = 0.5                        # a ring's contacts lie within this distance outside its hole
RING_END_MAX_UM = 0.7                     # ring hole corner to the nearest contact centre on each side
SLACK = 1e-6                              # float slack on comparisons (um)

# Port label layers: label purpose and the drawn metal it must lie on
LABEL_LAYERS = {name: (LAYERS[f"{name}_label"], LAYERS[name]) for name in ("met1", "met2", "li", "met3", "met4")}
AXES = ("x", "y")                         # axis along which a device's L is drawn
EXIT_PASS, EXIT_FAIL, EXIT_INPUT = 0, 1, 2


class InputError(ValueError):
    """An input the check cannot read: missing or garbled GDS or expectations, wrong top cell."""


# Report

@dataclass
class Row:
    rule: str
    item: str
    value: object
    limit: object
    status: str
    note: str = ""


def _fmt(value):
    if isinstance(value, float):
        return f"{value:.4f}".rstrip("0").rstrip(".") if math.isfinite(value) else str(value)
    return str(value)


@dataclass
class Report:
    cell: str
    gds: str
    rows: list = field(default_factory=list)
    input_error: str = ""       # set when an input could not be read

    def add(self, rule, item, value, limit, passed, note=""):
        self.rows.append(Row(rule, item, value, limit, "PASS" if passed else "FAIL", note))

    @property
    def ok(self) -> bool:
        return bool(self.rows) and all(row.status == "PASS" for row in self.rows)

    @property
    def failures(self):
        return [row for row in self.rows if row.status == "FAIL"]

    def exit_code(self) -> int:
        return EXIT_INPUT if self.input_error else (EXIT_PASS if self.ok else EXIT_FAIL)

    def text(self) -> str:
        head = ("rule", "item", "value", "limit", "status")
        cells = [head] + [(r.rule, r.item, _fmt(r.value), _fmt(r.limit), r.status) for r in self.rows]
        widths = [max(len(c[i]) for c in cells) for i in range(len(head))]
        lines = [f"lilmatch rule report: cell {self.cell or '?'} from {self.gds}"]
        if self.input_error:
            lines.append(f"unreadable input: {self.input_error}")
        for index, c in enumerate(cells):
            line = "  ".join(text.ljust(width) for text, width in zip(c, widths)).rstrip()
            note = self.rows[index - 1].note if index else ""
            lines.append(f"{line}  {note}".rstrip() if note else line)
        lines.append(f"{len(self.rows)} rows, {len(self.failures)} FAIL")
        lines.append(f"RESULT {'PASS' if self.ok else 'FAIL'}")
        return "\n".join(lines) + "\n"

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(self.text())


# Inputs

def _require(condition, message):
    if not condition:
        raise InputError(f"expectations: {message}")


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def validate(expect) -> dict:
    """Check the shape of an expectations dict; return it with 'pairs' defaulted, or raise InputError."""
    _require(isinstance(expect, dict), "top level must be an object")
    for key in ("cell", "ports", "devices"):
        _require(key in expect, f"missing key '{key}'")
    _require(isinstance(expect["cell"], str) and expect["cell"], "'cell' must be a non-empty name")
    _require(isinstance(expect["ports"], dict), "'ports' must be an object {name: [x, y, layer]}")
    for name, port in expect["ports"].items():
        _require(isinstance(port, list) and len(port) == 3 and _number(port[0]) and _number(port[1])
                 and isinstance(port[2], str), f"port {name} must be [x, y, layer], got {port!r}")
    _require(isinstance(expect["devices"], list), "'devices' must be a list")
    names = set()
    for index, dev in enumerate(expect["devices"]):
        _require(isinstance(dev, dict), f"devices[{index}] must be an object")
        for key in ("name", "polarity", "w", "l", "nf"):
            _require(key in dev, f"devices[{index}] has no '{key}'")
        _require(("ring" in dev) != ("box" in dev),
                 f"devices[{index}] needs exactly one of 'ring' (its own guard ring) and 'box' (no own ring)")
        _require(dev["polarity"] in ("n", "p"), f"device {dev['name']}: polarity must be 'n' or 'p'")
        _require(_number(dev["w"]) and _number(dev["l"]) and dev["w"] > 0 and dev["l"] > 0,
                 f"device {dev['name']}: w and l must be positive numbers")
        _require(isinstance(dev["nf"], int) and dev["nf"] >= 1, f"device {dev['name']}: nf must be >= 1")
        _require(dev.get("axis", "x") in AXES,
                 f"device {dev['name']}: axis must be one of {list(AXES)}, got {dev.get('axis')!r}")
        key = "ring" if "ring" in dev else "box"
        ring = dev[key]
        _require(isinstance(ring, list) and len(ring) == 4 and all(_number(v) for v in ring)
                 and ring[0] < ring[2] and ring[1] < ring[3],
                 f"device {dev['name']}: {key} must be [x1, y1, x2, y2] with x1 < x2, y1 < y2")
        _require(dev["name"] not in names, f"device {dev['name']} is listed twice")
        names.add(dev["name"])
    pairs = expect.setdefault("pairs", [])
    _require(isinstance(pairs, list), "'pairs' must be a list")
    for index, pair in enumerate(pairs):
        _require(isinstance(pair, dict) and "name" in pair, f"pairs[{index}] must be an object with a name")
        for key in ("a", "b", "dummies"):
            group = pair.get(key)
            _require(isinstance(group, list), f"pair {pair['name']}: '{key}' must be a list of device names")
            unknown = [name for name in group if name not in names]
            _require(not unknown, f"pair {pair['name']}: '{key}' names unknown devices {unknown}")
        _require(pair["a"] and pair["b"], f"pair {pair['name']}: 'a' and 'b' must not be empty")
    for section, module in _sections(expect):
        try:
            module.validate(expect[section], names)
        except InputError:
            raise
        except (TypeError, KeyError, ValueError, AttributeError) as err:
            raise InputError(f"expectations: section '{section}' is malformed ({err})") from None
    return expect


# Rule families of the primitives, each a module of lilmatch.rules run when its section is expected
SECTIONS = ("arrays", "wires", "rings", "rows", "shields")


def _sections(expect):
    import importlib
    for section in SECTIONS:
        if section in expect:
            yield section, importlib.import_module(f"lilmatch.rules.{section}")


def load_expectations(path) -> dict:
    """Read and validate an expectations JSON file; raise InputError with the reason."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"expectations: {path} does not exist")
    try:
        data = json.loads(path.read_text())
    except UnicodeDecodeError as err:
        raise InputError(f"expectations: {path} is not text ({err.reason})") from None
    except json.JSONDecodeError as err:
        raise InputError(f"expectations: {path} is not valid JSON (line {err.lineno} column {err.colno}: "
                         f"{err.msg})") from None
    return validate(data)


def read_gds(path, cell_name):
    """Return (layout, top cell) of a GDS file whose top cell is CELL_NAME, or raise InputError."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"gds: {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as err:  # klayout raises RuntimeError; be safe on any reader failure
        raise InputError(f"gds: {path} is not a readable GDS ({str(err).splitlines()[0]})") from None
    tops = [cell.name for cell in layout.top_cells()]
    if cell_name not in tops:
        raise InputError(f"gds: {path} has no top cell '{cell_name}' (top cells: {', '.join(tops) or 'none'})")
    return layout, layout.cell(cell_name)


# What is drawn

@dataclass
class Gate:
    box: db.Box          # dbu
    x: float             # centre (um)
    y: float
    w: float             # extent along the poly (um)
    l: float             # extent across the poly (um)
    axis: str            # axis along which L is measured: "x", "y", or "?" when the poly runs both ways
    nwell: str           # "inside", "outside" or "partly"


class Flat:
    """The flattened, merged layers of a built cell."""

    def __init__(self, layout, top):
        self.layout, self.top, self.dbu = layout, top, layout.dbu
        self._regions = {}

    def region(self, name):
        if name not in self._regions:
            index = self.layout.find_layer(*LAYERS[name])
            region = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            self._regions[name] = region.merged()
        return self._regions[name]

    def um(self, value):
        return value * self.dbu

    def gates(self):
        poly, diff, nwell = self.region("poly"), self.region("diff"), self.region("nwell")
        gates = poly & diff
        # Where a gate's edge borders poly outside diff, the poly runs on across that edge
        ends = gates.edges() & (poly - diff).edges()
        runs_y = {p.bbox() for p in gates.interacting(ends.with_angle(0, False)).each()}
        runs_x = {p.bbox() for p in gates.interacting(ends.with_angle(90, False)).each()}
        inside = {p.bbox() for p in gates.inside(nwell).each()}
        touching = {p.bbox() for p in gates.overlapping(nwell).each()}
        found = []
        for polygon in gates.each():
            b = polygon.bbox()
            along_y, along_x = b in runs_y, b in runs_x
            axis = "x" if along_y and not along_x else "y" if along_x and not along_y else "?"
            width, height = self.um(b.width()), self.um(b.height())
            w, l = (width, height) if axis == "y" else (height, width)
            state = "inside" if b in inside else "partly" if b in touching else "outside"
            found.append(Gate(b, self.um(b.center().x), self.um(b.center().y), w, l, axis, state))
        return sorted(found, key=lambda g: (g.x, g.y))


def _in_ring(gate, ring):
    return ring[0] - SLACK <= gate.x <= ring[2] + SLACK and ring[1] - SLACK <= gate.y <= ring[3] + SLACK


# Rules

def rule_port_labels(report, flat, expect):
    texts = {}
    for layer_name, (label_layer, _) in LABEL_LAYERS.items():
        index = flat.layout.find_layer(*label_layer)
        if index is None:
            continue
        for shape in flat.top.shapes(index).each():
            if shape.is_text():
                texts.setdefault(shape.text_string, []).append((layer_name, shape.text.trans.disp))
    for name, (_, _, layer) in expect["ports"].items():
        limit = f"label on {layer}"
        found = texts.get(name, [])
        if layer not in LABEL_LAYERS:
            report.add("port.label", name, "unknown layer", limit, False, f"{layer} is not one of {list(LABEL_LAYERS)}")
            continue
        on_layer = [point for layer_name, point in found if layer_name == layer]
        if not on_layer:
            value = f"on {', '.join(sorted({l for l, _ in found}))}" if found else "missing"
            report.add("port.label", name, value, limit, False, "no label of that name in the top cell on "
                       f"{layer} ({LABEL_LAYERS[layer][0][0]}/{LABEL_LAYERS[layer][0][1]})")
            continue
        metal = flat.region(layer)
        on_metal = [p for p in on_layer
                    if not (metal & db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))).is_empty()]
        point = (on_metal or on_layer)[0]
        note = f"at ({_fmt(flat.um(point.x))}, {_fmt(flat.um(point.y))})"
        report.add("port.label", name, f"on {layer}" if on_metal else f"off {layer} metal", limit,
                   bool(on_metal), note)


def _gates_in(gates, xs, box):
    """Gates whose centre lies in BOX, in the order of GATES; XS holds their centre x, sorted."""
    first = bisect.bisect_left(xs, box[0] - SLACK)
    last = bisect.bisect_right(xs, box[2] + SLACK)
    return [g for g in gates[first:last] if _in_ring(g, box)]


def rule_devices(report, gates, expect):
    wanted = sum(dev["nf"] for dev in expect["devices"])
    report.add("device.count", expect["cell"], len(gates), wanted, len(gates) == wanted, "gates = poly AND diff")

    # Sort the gates by x for the look-up
    gates = sorted(gates, key=lambda g: (g.x, g.y))
    xs = [g.x for g in gates]
    owned = {}
    for dev in expect["devices"]:
        mine = _gates_in(gates, xs, dev.get("ring") or dev["box"])
        owned[dev["name"]] = mine
        name = dev["name"]
        report.add("device.size", f"{name} nf", len(mine), dev["nf"], len(mine) == dev["nf"], "gates inside its ring")
        for key in ("w", "l"):
            limit = f"{_fmt(float(dev[key]))} ± {_fmt(SIZE_TOLERANCE_UM)}"
            if not mine:
                report.add("device.size", f"{name} {key}", "no gate", limit, False)
                continue
            worst = max((getattr(g, key) for g in mine), key=lambda v: abs(v - dev[key]))
            report.add("device.size", f"{name} {key}", worst, limit,
                       abs(worst - dev[key]) <= SIZE_TOLERANCE_UM + SLACK)
        want = "inside" if dev["polarity"] == "p" else "outside"
        states = sorted({g.nwell for g in mine}) or ["no gate"]
        report.add("device.size", f"{name} nwell", ",".join(states), f"{want} nwell", states == [want])
        axis = dev.get("axis", "x")
        axes = sorted({g.axis for g in mine}) or ["no gate"]
        report.add("device.orientation", name, "L along " + ",".join(axes), f"L along {axis}", axes == [axis])
    return owned


def _holes(polygon):
    for index in range(polygon.holes()):
        yield db.Polygon(list(polygon.each_point_hole(index)))


def rule_rings(report, flat, expect, owned):
    tap, diff, licon = flat.region("tap"), flat.region("diff"), flat.region("licon")
    band = round(RING_BAND_UM / flat.dbu)
    limit = f"<= {_fmt(RING_CONTACT_PITCH_MAX)}"
    for dev in (dev for dev in expect["devices"] if "ring" in dev):
        name, mine = dev["name"], owned[dev["name"]]
        if not mine:
            report.add("ring.closed", name, "no gate", "closed", False, "no gate inside the expected ring box")
            report.add("ring.contacts", name, "no ring", limit, False)
            continue
        found = next(((p, h) for p in tap.each() for h in _holes(p) if h.inside(mine[0].box.center())), None)
        if found is None:
            report.add("ring.closed", name, "open", "closed", False, "no tap polygon has a hole around its gates")
            report.add("ring.contacts", name, "no ring", limit, False)
            continue
        ring, hole = found
        outside = diff.interacting(db.Region([g.box for g in mine])) - db.Region(hole)
        report.add("ring.closed", name, "closed" if outside.is_empty() else "diff outside", "closed",
                   outside.is_empty(), "" if outside.is_empty() else "diffusion crosses the ring")
        # Contacts on this ring: licons on the same tap polygon, within a band around this hole
        h = hole.bbox()
        near = [c for c in (p.bbox().center() for p in (licon & db.Region(ring)).each())
                if h.left - band <= c.x <= h.right + band and h.bottom - band <= c.y <= h.top + band]
        sides = {"left": [c.y for c in near if c.x < h.left], "right": [c.y for c in near if c.x > h.right],
                 "bottom": [c.x for c in near if c.y < h.bottom], "top": [c.x for c in near if c.y > h.top]}
        bare = [side for side, along in sides.items() if not along]
        if bare:
            report.add("ring.contacts", name, "none on " + ",".join(bare), limit, False, f"{len(near)} contacts")
            continue
        gaps = [(flat.um(b - a), side) for side, along in sides.items()
                for a, b in zip(sorted(along), sorted(along)[1:])]
        gap, side = max(gaps, key=lambda item: item[0], default=(0.0, "any"))
        report.add("ring.contacts", name, gap, limit, gap <= RING_CONTACT_PITCH_MAX + SLACK,
                   f"{len(near)} contacts; widest gap on the {side} side")

        # Bare ends: from each hole corner to the first contact along the side
        spans = {"left": (h.bottom, h.top), "right": (h.bottom, h.top),
                 "bottom": (h.left, h.right), "top": (h.left, h.right)}
        ends = [(flat.um(max(min(along) - spans[side][0], spans[side][1] - max(along))), side)
                for side, along in sides.items()]
        end, side = max(ends, key=lambda item: item[0])
        report.add("ring.ends", name, end, f"<= {_fmt(RING_END_MAX_UM)}", end <= RING_END_MAX_UM + SLACK,
                   f"longest bare end on the {side} side")


def _centroid(gates):
    return (sum(g.x for g in gates) / len(gates), sum(g.y for g in gates) / len(gates))


def rule_pairs(report, expect, owned):
    for pair in expect["pairs"]:
        name = pair["name"]
        a = [g for dev in pair["a"] for g in owned[dev]]
        b = [g for dev in pair["b"] for g in owned[dev]]
        if not a or not b:
            for rule in ("pair.centroid", "pair.units", "pair.dummies", "pair.orientation"):
                report.add(rule, name, "no gate", "-", False, f"a: {len(a)} gates, b: {len(b)} gates")
            continue
        (ax, ay), (bx, by) = _centroid(a), _centroid(b)
        dx, dy = abs(ax - bx), abs(ay - by)
        report.add("pair.centroid", name, max(dx, dy), CENTROID_LIMIT_UM, max(dx, dy) <= CENTROID_LIMIT_UM + SLACK,
                   f"dx={_fmt(dx)} dy={_fmt(dy)}")
        spread = max(max(getattr(g, key) for g in a + b) - min(getattr(g, key) for g in a + b) for key in ("w", "l"))
        report.add("pair.units", name, spread, f"<= {_fmt(SIZE_TOLERANCE_UM)}",
                   spread <= SIZE_TOLERANCE_UM + SLACK and len(a) == len(b),
                   f"a: {len(a)} gates, b: {len(b)} gates; worst W or L spread")
        group = sorted(((g.x, dev) for key in ("a", "b", "dummies") for dev in pair[key] for g in owned[dev]))
        left, right = group[0][1], group[-1][1]
        report.add("pair.dummies", name, f"left {left}, right {right}", "dummy at both ends",
                   len(group) > 1 and left in pair["dummies"] and right in pair["dummies"])
        axes = sorted({g.axis for g in a + b})
        report.add("pair.orientation", name, "L along " + ",".join(axes), "one orientation",
                   len(axes) == 1 and axes != ["?"])


def check_cell(gds_path, expect: dict, log=None) -> Report:
    """Check the built GDS against the builder's expectations; return the rule report."""
    log = log or (lambda message: None)
    report = Report(expect.get("cell", "") if isinstance(expect, dict) else "", str(gds_path))
    try:
        validate(expect)
    except InputError as err:
        report.input_error = str(err)
        report.add("expect.read", "expectations", "unreadable", "valid", False, str(err))
        return report
    log(f"check: reading {gds_path}")
    try:
        layout, top = read_gds(gds_path, expect["cell"])
    except InputError as err:
        report.input_error = str(err)
        report.add("gds.read", str(gds_path), "unreadable", f"top cell {expect['cell']}", False, str(err))
        return report
    report.add("gds.read", Path(gds_path).name, f"top cell {top.name}", f"top cell {expect['cell']}", True)
    flat = Flat(layout, top)
    log(f"check: {expect['cell']}: ports")
    rule_port_labels(report, flat, expect)
    gates = flat.gates()
    log(f"check: {expect['cell']}: {len(gates)} gates, {len(expect['devices'])} devices")
    owned = rule_devices(report, gates, expect)
    log(f"check: {expect['cell']}: guard rings")
    rule_rings(report, flat, expect, owned)
    log(f"check: {expect['cell']}: {len(expect['pairs'])} pairs")
    rule_pairs(report, expect, owned)
    for section, module in _sections(expect):
        log(f"check: {expect['cell']}: {section}")
        module.check(report, flat, expect, owned)
    box = top.dbbox()
    report.add("cell.area", expect["cell"], round(box.area(), 4), "info", True,
               f"{_fmt(box.width())} x {_fmt(box.height())} um")
    log(f"check: {expect['cell']}: {len(report.rows)} rows, {len(report.failures)} FAIL")
    return report


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m lilmatch.check CELL.gds CELL.json REPORT.txt", file=sys.stderr)
        return EXIT_INPUT
    gds_path, json_path, report_path = argv
    print(f"check: reading {json_path}", flush=True)
    try:
        expect = load_expectations(json_path)
    except InputError as err:
        report = Report("", gds_path, input_error=str(err))
        report.add("expect.read", json_path, "unreadable", "valid expectations", False, str(err))
    else:
        report = check_cell(gds_path, expect, log=lambda message: print(message, flush=True))
    report.write(report_path)
    for row in report.failures:
        print(f"check: FAIL {row.rule} {row.item}: {_fmt(row.value)} (limit {_fmt(row.limit)}) {row.note}".rstrip(),
              flush=True)
    result = "PASS" if report.ok else "FAIL"
    print(f"check: wrote {report_path}: RESULT {result}", flush=True)
    return report.exit_code()


if __name__ == "__main__":
    sys.exit(main())
