"""Rows of bare MOS units and their channel routing."""

from dataclasses import dataclass, field

import klayout.db as db

from lilmatch import kit as kitfacts
from lilmatch.circuit import Circuit
from lilmatch.magicgen import DeviceSpec, GenerationError, generate
from lilmatch.primitives import Built, PrimitiveError
from lilmatch.primitives.draw import Canvas
from lilmatch.primitives.rings import draw_ring, ring_expect

# Placement and routing (um)
UNIT_SPACE = 0.34           # diffusion to diffusion between neighbouring units
STUB_WIDTH = 0.26           # met1 stub: via1 plus 0.055 on each side
STUB_OVERLAP = 0.1          # stub into its stripe or pad
TRACK_SPACE = 0.2           # met2 track to track
ROW_CLEAR = 0.2             # unit body to the nearest track
STUB_END = 0.06             # stub past the outermost track
CHANNEL_SPACE = 0.3         # upper channel of one row to the lower channel of the next
STRAP_WIDTH = 0.3           # met1 strap joining the rows' tracks of one net
STRAP_SPACE = 0.2
STRAP_CLEAR = 0.3           # last unit's stubs to the first strap
VIA_PAD = (0.26, 0.32)      # met1 under a via1 on the ring: 0.055 across, 0.085 along
VIA_END = 0.16              # met2 past the last via centre: half a via plus 0.085
RING_KINDS = {"n": "ptap", "p": "nwell"}
IMPLANTS = {"n": "nsdm", "p": "psdm"}


def _snap(value):
    return kitfacts.snap(value)


@dataclass(frozen=True)
class Terminals:
    """The nets on one role's units; diode ties each unit's drain to its gate in met1."""

    d: str
    g: str
    s: str
    diode: bool = False


@dataclass
class UnitShape:
    """A generated bare unit, in its own coordinates (um)."""

    spec: DeviceSpec
    path: object
    diff: tuple
    poly: list
    stripes: list
    pads: list
    implant: tuple
    extent: tuple

    @property
    def top(self):
        return max(box[3] for box in self.pads + self.poly)

    @property
    def bottom(self):
        return min(box[1] for box in self.poly + [self.diff])


def check_sizes(kind, w, l, nf):
    """Refuse an unknown device or an illegal size with the kit's reason."""
    try:
        return kitfacts.check_mos(kind, w, l, nf)
    except kitfacts.KitError as err:
        raise PrimitiveError(str(err)) from None


def _boxes(layout, cell, name):
    index = layout.find_layer(*kitfacts.LAYERS[name])
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return sorted(((b.left * layout.dbu, b.bottom * layout.dbu, b.right * layout.dbu, b.top * layout.dbu)
                   for b in (polygon.bbox() for polygon in region.each())), key=lambda b: (b[0], b[1]))


def load_unit(kind, w, l, nf, cache_dir) -> UnitShape:
    """Generate a bare unit, gate contacts on top, and find its stripes and gate pads."""
    spec = DeviceSpec(kind, w, l, nf, gate="top", guard=False)
    try:
        path = generate([spec], cache_dir)[spec]
    except kitfacts.KitError as err:
        raise PrimitiveError(str(err)) from None
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    diffs = _boxes(layout, cell, "diff")
    if len(diffs) != 1:
        raise GenerationError(f"{spec.cell_name}: expected one diffusion, found {len(diffs)}")
    diff = diffs[0]
    polarity = kitfacts.DEVICES[kind].polarity
    metal = _boxes(layout, cell, "met1")
    stripes = [m for m in metal if m[1] >= diff[1] - 0.01 and m[3] <= diff[3] + 0.01]
    pads = [m for m in metal if m[1] > diff[3]]
    if any(m[3] < diff[1] for m in metal):
        raise PrimitiveError(f"unit.gate_side: the generator puts gate contacts of {kind} {w}/{l} um with "
                             f"nf={nf} on both sides of the diffusion, where the source and drain stubs run; "
                             f"use fewer fingers or a longer gate")
    poly = [p for p in _boxes(layout, cell, "poly") if p[1] < diff[1] and p[3] > diff[3]]
    implants = _boxes(layout, cell, IMPLANTS[polarity])
    # Short fingers get one gate bar across all of them instead of a pad each
    if len(stripes) != nf + 1 or len(pads) not in (1, nf) or len(poly) != nf or len(implants) != 1:
        raise GenerationError(f"{spec.cell_name}: found {len(stripes)} stripes, {len(pads)} gate pads, "
                              f"{len(poly)} gates and {len(implants)} implants for nf={nf}")
    box = cell.dbbox()
    return UnitShape(spec, path, diff, poly, stripes, pads, implants[0], (box.left, box.bottom, box.right, box.top))


@dataclass
class Track:
    net: str
    y: float
    width: float
    x1: float
    x2: float


@dataclass
class Layout:
    """Facts of a placed and routed array, in top-cell um."""

    units: list = field(default_factory=list)        # (name, role, row, column, diffusion box)
    tracks: list = field(default_factory=list)
    ports: dict = field(default_factory=dict)
    ring: object = None
    inner: tuple = None


class UnitArray:
    """Rows of one unit placed by translation, inside one guard ring.

    Each row has a source and drain channel below it and a gate channel above it, with one met2
    track per net (LOWER and UPPER, nearest the row first) across the whole row. Every met1 stub
    runs to the far edge of its channel, so nets with equal units get equal metal. The tracks of
    STRAPPED nets are joined from row to row by met1 straps on the right.
    """

    def __init__(self, name, unit, rows, roles, lower, upper, rail, widths=None, strapped=()):
        self.name = name
        self.unit = unit
        self.rows = rows
        self.roles = roles
        self.lower = list(lower) + [rail]
        self.upper = list(upper)
        self.rail = rail
        self.widths = widths or {}
        self.strapped = list(strapped)
        self.polarity = kitfacts.DEVICES[unit.spec.kind].polarity
        self.canvas = Canvas(name)
        self.cell = self.canvas.read_cell(unit.path, unit.spec.cell_name)
        self.facts = Layout()

    def width(self, net):
        return self.widths.get(net, 0.3)

    def stripe_nets(self, role):
        if role == "dummy":
            return [self.rail] * len(self.unit.stripes)
        terms = self.roles[role]
        return [terms.s if index % 2 == 0 else terms.d for index in range(len(self.unit.stripes))]

    def build(self) -> Layout:
        unit, canvas = self.unit, self.canvas
        pitch = _snap(unit.diff[2] - unit.diff[0] + UNIT_SPACE)
        columns = len(self.rows[0])
        if any(len(row) != columns for row in self.rows):
            raise PrimitiveError(f"{self.name}: every row must hold the same number of units")
        stripe_x1 = unit.stripes[0][0] - (STUB_WIDTH - (unit.stripes[0][2] - unit.stripes[0][0])) / 2
        stripe_x2 = unit.stripes[-1][2] + (STUB_WIDTH - (unit.stripes[-1][2] - unit.stripes[-1][0])) / 2
        row_x1 = _snap(stripe_x1 - 0.1)
        row_x2 = _snap((columns - 1) * pitch + stripe_x2 + 0.1)
        strap_x = [_snap(row_x2 + STRAP_CLEAR + STRAP_WIDTH / 2 + index * (STRAP_WIDTH + STRAP_SPACE))
                   for index in range(len(self.strapped))]
        side_x2 = _snap(strap_x[-1] + max(STRAP_WIDTH / 2, VIA_END)) if strap_x else row_x2

        # Stack the rows: lower channel, units, upper channel
        lower_depth = ROW_CLEAR + sum(self.width(net) + TRACK_SPACE for net in self.lower) - TRACK_SPACE + STUB_END
        upper_depth = ROW_CLEAR + sum(self.width(net) + TRACK_SPACE for net in self.upper) - TRACK_SPACE + STUB_END
        row_height = _snap(lower_depth + (unit.top - unit.bottom) + upper_depth)
        row_pitch = _snap(row_height + CHANNEL_SPACE)
        y_first = _snap(lower_depth - unit.bottom)

        bottoms, tops = [], []
        for index, roles in enumerate(self.rows):
            y0 = _snap(y_first + index * row_pitch)
            bottom, top = self._row(index, roles, y0, pitch, row_x1, row_x2, side_x2)
            bottoms.append(bottom)
            tops.append(top)
        low, high = min(bottoms), max(tops)

        # Join the rows' tracks of each strapped net
        for net, x in zip(self.strapped, strap_x):
            canvas.rect("met1", x - STRAP_WIDTH / 2, low, x + STRAP_WIDTH / 2, high)
            for track in self.facts.tracks:
                if track.net == net:
                    canvas.via1(x, track.y)

        # Draw the ring around everything
        x1 = min(row_x1, unit.implant[0], unit.extent[0])
        x2 = max(side_x2, (columns - 1) * pitch + max(unit.implant[2], unit.extent[2]))
        inner = tuple(_snap(value) for value in (x1, low, x2, high))
        ring = draw_ring(canvas, RING_KINDS[self.polarity], inner, label=False)
        self.facts.ring, self.facts.inner = ring, inner

        # Tie each row's rail track to both sides of the ring
        for track in (t for t in self.facts.tracks if t.net == self.rail):
            for x in (ring.centre[0], ring.centre[2]):
                canvas.rect("met1", x - VIA_PAD[0] / 2, track.y - VIA_PAD[1] / 2,
                            x + VIA_PAD[0] / 2, track.y + VIA_PAD[1] / 2)
                canvas.via1(x, track.y)
            canvas.rect("met2", ring.centre[0] - VIA_END, track.y - track.width / 2,
                        ring.centre[2] + VIA_END, track.y + track.width / 2)

        # Label every track net once, in the middle of the first row
        middle = _snap((row_x1 + row_x2) / 2)
        for track in self.facts.tracks:
            if track.net not in self.facts.ports:
                canvas.label(track.net, middle, track.y, "met2")
                self.facts.ports[track.net] = [middle, track.y, "met2"]
        return self.facts

    def _row(self, index, roles, y0, pitch, row_x1, row_x2, side_x2):
        unit, canvas = self.unit, self.canvas

        # Lay the tracks below and above the units
        lower, y = [], y0 + unit.bottom - ROW_CLEAR
        for net in self.lower:
            width = self.width(net)
            lower.append(Track(net, _snap(y - width / 2), width, row_x1, row_x2))
            y -= width + TRACK_SPACE
        bottom = _snap(y + TRACK_SPACE - STUB_END)
        upper, y = [], y0 + unit.top + ROW_CLEAR
        for net in self.upper:
            width = self.width(net)
            upper.append(Track(net, _snap(y + width / 2), width, row_x1, row_x2))
            y += width + TRACK_SPACE
        top = _snap(y - TRACK_SPACE + STUB_END) if self.upper else _snap(y0 + unit.top)
        for track in lower + upper:
            if track.net in self.strapped:
                track.x2 = side_x2
            canvas.rect("met2", track.x1, track.y - track.width / 2, track.x2, track.y + track.width / 2)
        self.facts.tracks += lower + upper
        by_net = {track.net: track for track in lower}
        gate_tracks = {track.net: track for track in upper}

        # Place the units with their stubs and vias
        counts = {}
        for column, role in enumerate(roles):
            x0 = _snap(column * pitch)
            canvas.place(self.cell, x0, y0)
            counts[role] = counts.get(role, 0) + 1
            name = f"{role}{counts[role]}" if index == 0 else f"{role}{counts[role]}r{index}"
            diff = _shift(unit.diff, x0, y0)
            self.facts.units.append((name, role, index, column, diff))
            for stripe, net in zip(unit.stripes, self.stripe_nets(role)):
                x = x0 + (stripe[0] + stripe[2]) / 2
                canvas.rect("met1", x - STUB_WIDTH / 2, bottom, x + STUB_WIDTH / 2, y0 + stripe[1] + STUB_OVERLAP)
                canvas.via1(x, by_net[net].y)
            self._gate(role, x0, y0, top, gate_tracks)

        # Fill the implant along the row, over the gaps between units
        implant = unit.implant
        canvas.rect(IMPLANTS[self.polarity], implant[0], y0 + implant[1],
                    (len(roles) - 1) * pitch + implant[2], y0 + implant[3])
        return bottom, top

    def _gate(self, role, x0, y0, top, gate_tracks):
        unit, canvas = self.unit, self.canvas
        pads, stripes = unit.pads, unit.stripes
        pad_y1, pad_y2 = min(p[1] for p in pads), max(p[3] for p in pads)
        stripe_top = max(s[3] for s in stripes)
        if role == "dummy":
            # Short the dummy's gate to its stripes
            canvas.rect("met1", x0 + stripes[0][0], y0 + stripe_top - STUB_OVERLAP, x0 + stripes[-1][2], y0 + pad_y2)
            return
        terms = self.roles[role]
        bar_x1, bar_x2 = pads[0][0], pads[-1][2]
        if terms.diode:
            # Tie every drain stripe up into the gate bar
            for index, stripe in enumerate(stripes):
                if index % 2:
                    canvas.rect("met1", x0 + stripe[0], y0 + stripe[3] - STUB_OVERLAP, x0 + stripe[2], y0 + pad_y2)
                    bar_x1, bar_x2 = min(bar_x1, stripe[0]), max(bar_x2, stripe[2])
        if len(pads) > 1 or terms.diode:
            canvas.rect("met1", x0 + bar_x1, y0 + pad_y1, x0 + bar_x2, y0 + pad_y2)
        if terms.g not in gate_tracks:
            return
        x = x0 + (pads[0][0] + pads[-1][2]) / 2
        canvas.rect("met1", x - STUB_WIDTH / 2, y0 + pad_y1, x + STUB_WIDTH / 2, top)
        canvas.via1(x, gate_tracks[terms.g].y)


def _shift(box, x, y):
    return [round(box[0] + x, 4), round(box[1] + y, 4), round(box[2] + x, 4), round(box[3] + y, 4)]


def built(name, array, facts, kind, w, l, nf, roles, ports, array_name, wires=()):
    """Circuit intent and expectations of a built array; every unit is its own device."""
    dev = kitfacts.DEVICES[kind]
    circuit = Circuit(name, list(ports))
    devices, units = [], {}
    for unit_name, role, _row, _column, diff in facts.units:
        if role == "dummy":
            d = g = s = array.rail
        else:
            terms = roles[role]
            d, g, s = terms.d, terms.g, terms.s
        circuit.add(unit_name, kind, d, g, s, w, l, nf, role)
        devices.append({"name": unit_name, "kind": kind, "polarity": dev.polarity, "w": w, "l": l, "nf": nf,
                        "role": role, "box": diff})
        units.setdefault(role, []).append(diff)
    expect = {
        "cell": name,
        "ports": {net: facts.ports[net] for net in ports},
        "devices": devices,
        "arrays": [{"name": array_name, "body": "gate", "units": units, "dummies": "row_ends"}],
        "rings": [ring_expect(facts.ring, f"{name}_ring")],
    }
    if wires:
        expect["wires"] = [{"name": group, "nets": list(nets)} for group, nets in wires]
    return Built(name, circuit, array.canvas, expect)
