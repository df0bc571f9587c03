"""Row placement and channel routing in klayout.db."""

from dataclasses import dataclass, field, replace
from pathlib import Path

import klayout.db as db

from lilmatch import channel
from lilmatch import kit as kitfacts
from lilmatch.magicgen import DeviceSpec, generate
from lilmatch.primitives.rings import draw_strip
from lilmatch.placement import (EDGE_MARGIN, FAR, RAIL_WIDTH, SLIDE_MAX, SLIDE_STEP, STRIP_TAP, THROUGH_CLEAR,
                                PlacementError, check_mirror, make_unit, mirror, mirror_axis, place_row,
                                row_extent)

DBU = 0.001

# Times the mirrored placement may widen its axis and place the p row again
AXIS_ATTEMPTS = 6

# Rails, strips and wells (um)
IMPLANT_ENCLOSURE = 0.125
NWELL_PDIFF_ENCLOSURE = 0.18
NWELL_TAP_ENCLOSURE = 0.18
NWELL_TO_NDIFF = 0.34


class LayoutError(RuntimeError):
    """A placement or routing that this builder cannot complete."""


def _box(x1, y1, x2, y2):
    return db.Box(round(min(x1, x2) / DBU), round(min(y1, y2) / DBU),
                  round(max(x1, x2) / DBU), round(max(y1, y2) / DBU))


@dataclass
class DeviceGeometry:
    """Where a generated device's contacts lie, in its own coordinates (um)."""

    ring: tuple          # tap ring centre lines: x_left, y_bottom, x_right, y_top
    stripes: list        # met1 source/drain stripes, left to right: (x1, y1, x2, y2)
    gate_pads: list      # met1 gate contact pads
    extent: tuple        # bounding box of every layer


def analyse(gds_path) -> DeviceGeometry:
    """Read a generated device and find its ring, stripes and gate pads."""
    layout = db.Layout()
    layout.read(str(gds_path))
    cell = layout.top_cell()

    def shapes(name):
        index = layout.find_layer(*kitfacts.LAYERS[name])
        if index is None:
            return []
        region = db.Region(cell.begin_shapes_rec(index))
        return [(b.left * layout.dbu, b.bottom * layout.dbu, b.right * layout.dbu, b.top * layout.dbu)
                for b in (p.bbox() for p in region.each())]

    taps = shapes("tap")
    diffs = shapes("diff")
    if not taps or not diffs:
        raise LayoutError(f"{gds_path}: no guard ring or no diffusion")
    tap_box = (min(t[0] for t in taps), min(t[1] for t in taps), max(t[2] for t in taps), max(t[3] for t in taps))
    half = 0.085
    ring = (tap_box[0] + half, tap_box[1] + half, tap_box[2] - half, tap_box[3] - half)
    diff_y1 = min(d[1] for d in diffs)
    diff_y2 = max(d[3] for d in diffs)
    metal = [m for m in shapes("met1") if m[0] > ring[0] + half and m[2] < ring[2] - half]
    stripes = sorted((m for m in metal if m[1] >= diff_y1 - 0.01 and m[3] <= diff_y2 + 0.01), key=lambda m: m[0])
    pads = sorted((m for m in metal if m[1] > diff_y2 or m[3] < diff_y1), key=lambda m: m[0])
    extent = cell.dbbox()
    return DeviceGeometry(ring, stripes, pads, (extent.left, extent.bottom, extent.right, extent.top))


@dataclass
class CellLayout:
    """A placed and routed cell: its klayout cell and facts for reports."""

    name: str
    layout: db.Layout
    cell: db.Cell
    placements: list
    tracks: dict = field(default_factory=dict)
    ports: dict = field(default_factory=dict)

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


class RowBuilder:
    """Places bare devices in an n row and a p row beside tap strips and routes their nets in the channel."""

    def __init__(self, name, circuit, n_order, p_order, cache_dir, kit=None, through=(), mirror=False, pairs=(),
                 apart=None):
        self.name = name
        self.pairs = tuple(pairs)
        self.apart = {net: set(nets) for net, nets in (apart or {}).items()}
        self.mirror = mirror
        self.through = dict(through)
        self.circuit = circuit
        self.devices = {device.name: device for device in circuit.flat()}
        for order in (n_order, p_order):
            unknown = [name for name in order if name not in self.devices]
            if unknown:
                raise LayoutError(f"{name}: floorplan names unknown devices {unknown}")
        placed = list(n_order) + list(p_order)
        missing = sorted(set(self.devices) - set(placed))
        if missing or len(placed) != len(set(placed)):
            raise LayoutError(f"{name}: floorplan must place each device once (missing {missing})")
        for device_name in n_order:
            if self.devices[device_name].polarity != "n":
                raise LayoutError(f"{name}: {device_name} is not an n device")
        for device_name in p_order:
            if self.devices[device_name].polarity != "p":
                raise LayoutError(f"{name}: {device_name} is not a p device")
        self.n_order = list(n_order)
        self.p_order = list(p_order)
        self.cache_dir = cache_dir
        self.kit = kit
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*value) for key, value in kitfacts.LAYERS.items()}
        self.device_cells = {}

    # Drawing helpers
    def rect(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(_box(x1, y1, x2, y2))

    def via1(self, x, y):
        size = kitfacts.RULES["via1.size"] / 2
        self.rect("via1", x - size, y - size, x + size, y + size)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, net, x, y, layer="met1"):
        text = db.Text(net, db.Trans(round(x / DBU), round(y / DBU)))
        self.top.shapes(self.layers[f"{layer}_label"]).insert(text)

    def _device_cell(self, spec, path):
        if spec.cell_name not in self.device_cells:
            source = db.Layout()
            source.read(str(path))
            target = self.layout.create_cell(spec.cell_name)
            target.copy_tree(source.top_cell())
            self.device_cells[spec.cell_name] = target
        return self.device_cells[spec.cell_name]

    def _units(self):
        specs = {}
        for name in self.n_order:
            device = self.devices[name]
            specs[name] = DeviceSpec(device.kind, device.w, device.l, device.nf, gate="top", rail="bottom", guard=False)
        for name in self.p_order:
            device = self.devices[name]
            specs[name] = DeviceSpec(device.kind, device.w, device.l, device.nf, gate="bottom", rail="top", guard=False)
        paths = generate(set(specs.values()), self.cache_dir, kit=self.kit)
        try:
            n_wide = [net for net, row in self.through.items() if row == "n"]
            p_wide = [net for net, row in self.through.items() if row == "p"]
            n_units = [make_unit(self.devices[name], specs[name], paths[specs[name]], "VSS", n_wide)
                       for name in self.n_order]
            p_units = [make_unit(self.devices[name], specs[name], paths[specs[name]], "VDD", p_wide)
                       for name in self.p_order]
        except PlacementError as error:
            raise LayoutError(f"{self.name}: {error}") from error
        return n_units, p_units, paths

    def _place_plain(self, n_units, p_units):
        place_row(n_units, "n")

        # Slide each p device right until the channel still routes without a vertical-constraint cycle
        n_stubs = [s for u in n_units for s in u.placed_stubs()]

        def routes(placed):
            # Keep a p-row through net's column clear of every n stub, so it can cross the n row
            for stub in placed[-1].placed_stubs():
                if self.through.get(stub.net) == "p" and any(abs(stub.x - other.x) < THROUGH_CLEAR - 1e-6 for other in n_stubs):
                    return False
            return channel.assign(n_stubs + [s for u in placed for s in u.placed_stubs()], split=True) is not None

        place_row(p_units, "p", accept=routes)

    def _place_mirrored(self, n_units, p_units):
        """Place the left halves, and the right halves as their mirror images about one axis."""
        halves = []
        for units in (n_units, p_units):
            if len(units) % 2:
                raise PlacementError(f"a mirrored row needs an even number of devices, got {len(units)}")
            half = len(units) // 2
            right = [mirror(unit) for unit in units[half:]]
            check_mirror(units[:half], right)
            units[half:] = right
            halves.append((units[:half], right))
        (n_left, n_right), (p_left, p_right) = halves
        place_row(n_left, "n")
        axis = mirror_axis(n_left, n_right)

        # Slide the p devices until the channel routes about the current axis; widen the axis and
        # start again while the p row's middle needs more room than the n row's
        for attempt in range(AXIS_ATTEMPTS):
            for unit, partner in zip(n_right, reversed(n_left)):
                unit.x = round(2 * axis - partner.x, 4)

            def routes(placed, axis=axis):
                partners = [replace(unit) for unit in p_right[len(p_right) - len(placed):]]
                for unit, partner in zip(partners, reversed(placed)):
                    unit.x, unit.y = round(2 * axis - partner.x, 4), partner.y
                stubs = [s for u in n_left + n_right + placed + partners for s in u.placed_stubs()]
                return channel.assign(stubs, split=True) is not None

            place_row(p_left, "p", accept=routes)
            p_axis = mirror_axis(p_left, p_right)
            if p_axis <= axis + 1e-6:
                break
            axis = p_axis

        # Widen the middle until the whole channel routes
        first = axis = max(axis, p_axis)
        for step in range(int(SLIDE_MAX / SLIDE_STEP)):
            for left, right in ((n_left, n_right), (p_left, p_right)):
                for unit, partner in zip(right, reversed(left)):
                    unit.x = round(2 * axis - partner.x, 4)
            if channel.assign([s for u in n_units + p_units for s in u.placed_stubs()], split=True) is not None:
                return axis
            axis = round(axis + SLIDE_STEP / 2, 4)
        raise PlacementError(f"no mirror axis within {SLIDE_MAX} um of {first} routes the channel")

    def build(self) -> CellLayout:
        n_units, p_units, paths = self._units()
        try:
            axis = None
            if self.mirror:
                axis = self._place_mirrored(n_units, p_units)
            else:
                self._place_plain(n_units, p_units)
        except PlacementError as error:
            raise LayoutError(f"{self.name}: {error}") from error
        stubs = [s for u in n_units + p_units for s in u.placed_stubs()]
        tracks = channel.route(stubs, axis, self.apart)
        if tracks is None:
            raise LayoutError(f"{self.name}: the channel has a vertical-constraint cycle")
        if axis is not None:
            tracks = channel.balance(stubs, tracks, self.pairs, axis)

        # Stack the channel above the n row and the p row above the channel
        space = kitfacts.RULES["met1.space"]
        n_box = row_extent(n_units)
        y0 = kitfacts.snap(n_box[3] + space + channel.TRACK_WIDTH / 2 + 0.005)
        track_y = [round(y0 + index * channel.TRACK_PITCH, 4) for index in range(len(tracks))]
        channel_top = track_y[-1] + channel.TRACK_WIDTH / 2
        p_box = row_extent(p_units)
        well_low = min([u.box[1] - NWELL_PDIFF_ENCLOSURE for u in p_units] + [u.well_box[1] for u in p_units if u.well])
        n_diff_high = max(u.box[3] for u in n_units)
        p_rail = max(channel_top + space - p_box[1], n_diff_high + NWELL_TO_NDIFF - well_low)
        p_rail = kitfacts.snap(p_rail + 0.0025)
        for unit in p_units:
            unit.y = round(unit.y + p_rail, 4)
        p_diff_low = min(u.box[1] for u in p_units)
        well_low = min([p_diff_low - NWELL_PDIFF_ENCLOSURE] + [u.well_box[1] for u in p_units if u.well])

        # Instantiate the devices and draw their added contacts
        units = n_units + p_units
        for unit in units:
            cell = self._device_cell(unit.spec, paths[unit.spec])
            turn = db.Trans.M90 if unit.mirrored else db.Trans.R0
            self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(turn, round(unit.x / DBU), round(unit.y / DBU))))
            for shape in unit.placed():
                if not shape.added or shape.layer == "met2":
                    continue
                x1, y1, x2, y2 = shape.box
                if y1 < -FAR / 2:
                    y1 = p_rail if unit.device.polarity == "p" else 0.0
                if y2 > FAR / 2:
                    y2 = p_rail if unit.device.polarity == "p" else 0.0
                self.rect(shape.layer, x1, y1, x2, y2)
        stubs = [s for u in units for s in u.placed_stubs()]
        level = channel.draw(self.rect, self.via1, stubs, tracks, track_y)

        # Bounds of the cell
        spans = channel.spans(stubs)
        boxes = [row_extent(n_units), row_extent(p_units)] + [u.well_box for u in p_units if u.well]
        left = kitfacts.snap(min([b[0] for b in boxes] + [x1 for x1, _ in spans.values()]) - EDGE_MARGIN - 0.0025)
        right = kitfacts.snap(max([b[2] for b in boxes] + [x2 for _, x2 in spans.values()]) + EDGE_MARGIN + 0.0025)

        # Tap strips under the rails, implants across each row, and the well
        draw_strip(self.rect, "ptap", 0.0, left, right, RAIL_WIDTH)
        draw_strip(self.rect, "nwell", p_rail, left, right, RAIL_WIDTH)
        strip_implant = STRIP_TAP / 2 + IMPLANT_ENCLOSURE
        self.rect("nsdm", left, strip_implant, right, n_diff_high + IMPLANT_ENCLOSURE)
        self.rect("psdm", left, p_diff_low - IMPLANT_ENCLOSURE, right, p_rail - strip_implant)
        self.rect("nwell", left, well_low, right, p_rail + STRIP_TAP / 2 + NWELL_TAP_ENCLOSURE)

        # Label the ports
        ports = {}
        for port in self.circuit.ports:
            if port == "VSS":
                ports[port] = (kitfacts.snap(left + 0.5), 0.0)
            elif port == "VDD":
                ports[port] = (kitfacts.snap(left + 0.5), p_rail)
            elif port in level:
                xs = [s.x for s in stubs if s.net == port]
                ports[port] = (min(xs), level[port])
            else:
                raise LayoutError(f"{self.name}: port {port} has no device terminal")
            self.label(port, *ports[port])
            px, py = ports[port]
            self.rect("met1_pin", px - 0.1, py - 0.1, px + 0.1, py + 0.1)
        return CellLayout(self.name, self.layout, self.top, units, level, ports)


def expectations(cell_layout, pairs=()):
    """What the layout check should find in the built GDS: ports, devices in their rings, pairs."""
    devices = []
    for p in cell_layout.placements:
        device = p.device
        devices.append({
            "name": device.name, "kind": device.kind, "polarity": device.polarity,
            "w": device.w, "l": device.l, "nf": device.nf, "role": device.role,
            "box": [round(value, 4) for value in p.box],
        })
    return {
        "cell": cell_layout.name,
        "ports": {name: [round(x, 4), round(y, 4), "met1"] for name, (x, y) in cell_layout.ports.items()},
        "devices": devices,
        "pairs": [dict(pair) for pair in pairs],
    }


def build_module(name, module, cache_dir):
    """Place and route the cell that a module of lilmatch.cells describes; return intent, layout, expectations."""
    circuit = module.circuit()
    n_row, p_row = module.floorplan(circuit)
    cell = RowBuilder(name, circuit, n_row, p_row, cache_dir, through=getattr(module, "THROUGH", ()),
                      mirror=getattr(module, "MIRROR", False), pairs=getattr(module, "MIRROR_NETS", ()),
                      apart=getattr(module, "APART", None)).build()
    return circuit, cell, expectations(cell, getattr(module, "PAIRS", ()))
