"""Row placement and channel routing in klayout.db."""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from lilmatch import kit as kitfacts
from lilmatch.magicgen import DeviceSpec, generate

DBU = 0.001

# Placement pitches (um)
DEVICE_GAP = 1.4          # ring centre line to the next device's ring centre line
GATE_STUB_OFFSET = 0.7    # gate stub left of the ring centre line
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.3
STUB_WIDTH = 0.26
PAD = 0.32                # via1 landing pad on met1
CHANNEL_MARGIN = 0.6      # ring centre line to the nearest track edge
RAIL_WIDTH = 0.48
EDGE_MARGIN = 1.2         # outermost ring centre line to the cell edge
STRAP_OFFSET = 0.7        # rail strap outside the outermost gate stub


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
class Terminal:
    net: str
    x: float
    y: float             # where the stub leaves the device (um)
    side: str            # "n" stubs go up, "p" stubs go down


@dataclass
class Placement:
    device: object       # circuit.Mos
    spec: DeviceSpec
    geometry: DeviceGeometry
    x: float
    y: float

    def at(self, x, y):
        return (x + self.x, y + self.y)

    @property
    def ring(self):
        r = self.geometry.ring
        return (r[0] + self.x, r[1] + self.y, r[2] + self.x, r[3] + self.y)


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
    """Places devices in an n row and a p row and routes their nets in the channel between."""

    def __init__(self, name, circuit, n_order, p_order, cache_dir, kit=None):
        self.name = name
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

    def label(self, net, x, y, layer="met1"):
        text = db.Text(net, db.Trans(round(x / DBU), round(y / DBU)))
        self.top.shapes(self.layers[f"{layer}_label"]).insert(text)

    # Device cells
    def _specs(self):
        specs = {}
        for name in self.n_order:
            device = self.devices[name]
            specs[name] = DeviceSpec(device.kind, device.w, device.l, device.nf, gate="top", rail="bottom")
        for name in self.p_order:
            device = self.devices[name]
            specs[name] = DeviceSpec(device.kind, device.w, device.l, device.nf, gate="bottom", rail="top")
        return specs

    def _device_cell(self, spec, path):
        if spec.cell_name not in self.device_cells:
            source = db.Layout()
            source.read(str(path))
            target = self.layout.create_cell(spec.cell_name)
            target.copy_tree(source.top_cell())
            self.device_cells[spec.cell_name] = target
        return self.device_cells[spec.cell_name]

    def build(self) -> CellLayout:
        specs = self._specs()
        paths = generate(set(specs.values()), self.cache_dir, kit=self.kit)
        geometry = {spec: analyse(path) for spec, path in paths.items()}
        for spec, geo in geometry.items():
            if len(geo.stripes) != spec.nf + 1 or len(geo.gate_pads) != spec.nf:
                raise LayoutError(f"{spec.cell_name}: found {len(geo.stripes)} stripes and "
                                  f"{len(geo.gate_pads)} gate pads")

        # Place the n row, ring bottoms on y = 0
        placements, x = [], 0.0
        for name in self.n_order:
            spec = specs[name]
            geo = geometry[spec]
            px = x - geo.ring[0]
            placements.append(Placement(self.devices[name], spec, geo, px, -geo.ring[1]))
            x = px + geo.ring[2] + DEVICE_GAP
        n_top = max(p.ring[3] for p in placements) if placements else 0.0

        # Collect n terminals
        n_terms = [t for p in placements for t in self._terminals(p, "n")]

        # Place the p row, trying offsets that route without a cycle
        p_geometry = [(name, specs[name], geometry[specs[name]]) for name in self.p_order]
        best = None
        for shift in (0.0, 0.35, 0.7, 1.05, 0.175, 0.525, 0.875, 1.225):
            trial, x = [], shift
            for name, spec, geo in p_geometry:
                px = x - geo.ring[0]
                trial.append(Placement(self.devices[name], spec, geo, px, -geo.ring[3]))
                x = px + geo.ring[2] + DEVICE_GAP
            p_terms = [t for p in trial for t in self._terminals(p, "p")]
            order = self._track_order(n_terms, p_terms)
            if order is not None:
                best = (trial, p_terms, order)
                break
        if best is None:
            raise LayoutError(f"{self.name}: no p-row offset routes without a vertical-constraint cycle")
        p_places, p_terms, order = best

        # Stack the channel and the p row
        channel_y0 = n_top + CHANNEL_MARGIN + TRACK_WIDTH / 2
        tracks = {net: channel_y0 + index * TRACK_PITCH for index, net in enumerate(order)}
        channel_top = channel_y0 + (len(order) - 1) * TRACK_PITCH + TRACK_WIDTH / 2 if order else n_top
        p_height = max((geo.ring[3] - geo.ring[1]) for _, _, geo in p_geometry) if p_geometry else 0.0
        p_rail = channel_top + CHANNEL_MARGIN + p_height
        for p in p_places:
            p.y += p_rail
        for t in p_terms:
            t.y += p_rail
        placements += p_places

        # Instantiate the devices
        for p in placements:
            cell = self._device_cell(p.spec, paths[p.spec])
            self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(round(p.x / DBU), round(p.y / DBU))))

        # Bounds of the cell
        rings = [p.ring for p in placements]
        left = min(r[0] for r in rings) - GATE_STUB_OFFSET - STRAP_OFFSET - EDGE_MARGIN / 2
        right = max(r[2] for r in rings) + EDGE_MARGIN
        self._draw_rails(left, right, p_rail, placements)
        self._draw_terminals(placements, tracks)
        self._draw_tracks(n_terms + p_terms, tracks, left, right, p_rail)
        self._draw_nwell(p_places)

        # Label the ports
        ports = {}
        for port in self.circuit.ports:
            if port == "VSS":
                ports[port] = (left + 0.5, 0.0)
            elif port == "VDD":
                ports[port] = (left + 0.5, p_rail)
            elif port in tracks:
                xs = [t.x for t in n_terms + p_terms if t.net == port]
                ports[port] = (min(xs), tracks[port])
            else:
                raise LayoutError(f"{self.name}: port {port} has no device terminal")
            self.label(port, *ports[port])
            px, py = ports[port]
            self.rect("met1_pin", px - 0.1, py - 0.1, px + 0.1, py + 0.1)
        return CellLayout(self.name, self.layout, self.top, placements, tracks, ports)

    # Terminals of one device
    def _terminals(self, placement, side):
        device, geo = placement.device, placement.geometry
        rail = "VSS" if side == "n" else "VDD"
        terms = []
        pad = geo.gate_pads[0]
        terms.append(Terminal(device.g, placement.ring[0] - GATE_STUB_OFFSET,
                              placement.y + (pad[1] + pad[3]) / 2, side))
        nets = [device.s, device.d]
        for index, stripe in enumerate(geo.stripes):
            net = nets[index % 2]
            if net == rail:
                continue
            end = stripe[3] if side == "n" else stripe[1]
            terms.append(Terminal(net, placement.x + (stripe[0] + stripe[2]) / 2, placement.y + end, side))
        return terms

    def _track_order(self, n_terms, p_terms):
        """Order nets bottom to top so no up stub meets a down stub of another net; None on a cycle."""
        nets = []
        for t in n_terms + p_terms:
            if t.net not in nets:
                nets.append(t.net)
        after = {net: set() for net in nets}
        reach = STUB_WIDTH + kitfacts.RULES["met2.space"] + 0.01
        for up in n_terms:
            for down in p_terms:
                if up.net != down.net and abs(up.x - down.x) < reach:
                    after[up.net].add(down.net)
        order, done, busy = [], set(), set()

        def visit(net):
            if net in done:
                return True
            if net in busy:
                return False
            busy.add(net)
            for above in sorted(after[net], key=nets.index):
                if not visit(above):
                    return False
            busy.discard(net)
            done.add(net)
            order.append(net)
            return True

        for net in nets:
            if not visit(net):
                return None
        return list(reversed(order))

    # Drawing passes
    def _draw_rails(self, left, right, p_rail, placements):
        half = RAIL_WIDTH / 2
        self.rect("met1", left, -half, right, half)
        self.rect("met1", left, p_rail - half, right, p_rail + half)
        for p in placements:
            rail_net = "VSS" if p.device.polarity == "n" else "VDD"
            nets = [p.device.s, p.device.d]
            for index, stripe in enumerate(p.geometry.stripes):
                if nets[index % 2] != rail_net:
                    continue
                x1, y1 = p.at(stripe[0], stripe[1])
                x2, y2 = p.at(stripe[2], stripe[3])
                if p.device.polarity == "n":
                    self.rect("met1", x1, 0.0, x2, y2)
                else:
                    self.rect("met1", x1, y1, x2, p_rail)

    def _draw_terminals(self, placements, tracks):
        for p in placements:
            side = p.device.polarity
            rail_net = "VSS" if side == "n" else "VDD"
            geo = p.geometry
            nets = [p.device.s, p.device.d]
            for index, stripe in enumerate(geo.stripes):
                net = nets[index % 2]
                if net == rail_net:
                    continue
                x1, y1 = p.at(stripe[0], stripe[1])
                x2, y2 = p.at(stripe[2], stripe[3])
                xc = (x1 + x2) / 2
                if side == "n":
                    self._stub(xc, y2 - PAD, y2, tracks[net], up=True)
                else:
                    self._stub(xc, y1, y1 + PAD, tracks[net], up=False)
            # Gate bar out to the left of the ring
            gx = p.ring[0] - GATE_STUB_OFFSET
            pads = [(p.at(pad[0], pad[1]), p.at(pad[2], pad[3])) for pad in geo.gate_pads]
            y1 = min(a[1] for a, _ in pads)
            y2 = max(b[1] for _, b in pads)
            right = max(b[0] for _, b in pads)
            self.rect("met1", gx - PAD / 2, y1, right, y2)
            yc = (y1 + y2) / 2
            self.rect("met1", gx - PAD / 2, yc - PAD / 2, gx + PAD / 2, yc + PAD / 2)
            self._stub(gx, yc - PAD / 2, yc + PAD / 2, tracks[p.device.g], up=(side == "n"))

    def _stub(self, x, pad_y1, pad_y2, track_y, up):
        """Via1 on a met1 pad, then met2 to the track; the track pass places the via onto it."""
        half = STUB_WIDTH / 2
        self.rect("met1", x - half, pad_y1, x + half, pad_y2)
        yc = (pad_y1 + pad_y2) / 2
        self.via1(x, yc)
        end = kitfacts.RULES["via1.size"] / 2 + kitfacts.RULES["via1.met2_enc_end"]
        if up:
            self.rect("met2", x - half, pad_y1, x + half, track_y + end)
        else:
            self.rect("met2", x - half, track_y - end, x + half, pad_y2)

    def _draw_tracks(self, terms, tracks, left, right, p_rail):
        half = TRACK_WIDTH / 2
        # Strap VSS at the left end and VDD at the right end, so the two straps never overlap
        straps = {"VSS": (left + EDGE_MARGIN / 2, 0.0), "VDD": (right - EDGE_MARGIN / 2, p_rail)}
        for net, y in tracks.items():
            xs = [t.x for t in terms if t.net == net]
            if net in straps:
                strap_x, rail_y = straps[net]
                xs.append(strap_x)
                end = kitfacts.RULES["via1.size"] / 2 + kitfacts.RULES["via1.met2_enc_end"]
                self.rect("met2", strap_x - STUB_WIDTH / 2, min(y, rail_y) - end,
                          strap_x + STUB_WIDTH / 2, max(y, rail_y) + end)
                self.via1(strap_x, rail_y)
            x1 = min(xs) - PAD / 2
            x2 = max(max(xs) + PAD / 2, x1 + 0.5)
            self.rect("met1", x1, y - half, x2, y + half)

            # Bridge stubs of one net that meet the track too close to keep apart
            reach = STUB_WIDTH + kitfacts.RULES["met2.space"]
            end = kitfacts.RULES["via1.size"] / 2 + kitfacts.RULES["via1.met2_enc_end"]
            ordered = sorted(set(xs))
            for left_x, right_x in zip(ordered, ordered[1:]):
                if right_x - left_x < reach:
                    self.rect("met2", left_x - STUB_WIDTH / 2, y - end, right_x + STUB_WIDTH / 2, y + end)

            # Drop a via onto the track once for each cluster of close stubs
            via_pitch = kitfacts.RULES["via1.size"] + kitfacts.RULES["via1.space"]
            placed = []
            for x in ordered:
                if not placed or x - placed[-1] >= via_pitch:
                    self.via1(x, y)
                    placed.append(x)

    def _draw_nwell(self, p_places):
        if not p_places:
            return
        boxes = [p.geometry.extent for p in p_places]
        x1 = min(p.x + e[0] for p, e in zip(p_places, boxes))
        x2 = max(p.x + e[2] for p, e in zip(p_places, boxes))
        y1 = min(p.y + e[1] for p, e in zip(p_places, boxes))
        y2 = max(p.y + e[3] for p, e in zip(p_places, boxes))
        self.rect("nwell", x1, y1, x2, y2)


def expectations(cell_layout, pairs=()):
    """What the layout check should find in the built GDS: ports, devices in their rings, pairs."""
    devices = []
    for p in cell_layout.placements:
        device = p.device
        devices.append({
            "name": device.name, "kind": device.kind, "polarity": device.polarity,
            "w": device.w, "l": device.l, "nf": device.nf, "role": device.role,
            "ring": [round(value, 4) for value in p.ring],
        })
    return {
        "cell": cell_layout.name,
        "ports": {name: [round(x, 4), round(y, 4), "met1"] for name, (x, y) in cell_layout.ports.items()},
        "devices": devices,
        "pairs": [dict(pair) for pair in pairs],
    }
