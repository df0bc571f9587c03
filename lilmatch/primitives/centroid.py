"""Common-centroid pnp and resistor arrays."""

import klayout.db as db

from lilmatch import kit as kitfacts
from lilmatch.circuit import Circuit
from lilmatch.magicgen import BipolarSpec, ResistorSpec, generate
from lilmatch.primitives import Built, PrimitiveError
from lilmatch.primitives.draw import Canvas
from lilmatch.primitives.rings import draw_ring, ring_expect

PNP = "pnp_05v5"
RESISTOR = "res_xhigh_po"

# Strip spacing that the kit's resistor generator leaves between strips of one device (nx > 1)
RES_SPACING = 0.48

# Wiring (um)
EMITTER_BAR = 0.4          # met1 loop through the eight outer emitters
STRAP = 0.5                # li strap from a base ring to its collector ring
STUB = 0.32                # met1 stub on a strip end: one via1 with its end enclosure
TRACK = 0.3                # met2 link between strip ends
TRACK_PITCH = 0.6
TRACK_GAP = 0.5            # strip end to the first track
PORT_GAP = 0.6             # last track to a port pad
RING_MARGIN = 0.3          # drawn shapes to the ring's kept-clear box
PORT_PAD = 0.6             # met1 pad under the E1 label
CONTACT = 0.17             # mcon


def _region(layout, cell, layer):
    index = layout.find_layer(*kitfacts.LAYERS[layer])
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def _bbox(region, dbu):
    box = region.bbox()
    return (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


def _unit_geometry(canvas, cell, layer):
    return _bbox(_region(canvas.layout, cell, layer), canvas.layout.dbu)


def _via1(canvas, x, y):
    canvas.via1(x, y)
    half = STUB / 2
    canvas.rect("met1", x - half, y - half, x + half, y + half)
    canvas.rect("met2", x - half, y - half, x + half, y + half)


def _snap_out(box):
    grid = kitfacts.RULES["grid"]
    down = [round((value // grid) * grid, 4) for value in box[:2]]
    up = [round(-((-value) // grid) * grid, 4) for value in box[2:]]
    return (*down, *up)


# 1:8 pnp array

def pnp_array(emitter="W3p40L3p40", cache_dir="build/devices", name=None):
    """Nine pnp_05v5 in 3 x 3: E1 in the centre, the eight units of E8 around it, bases and collectors on VSS."""
    spec = BipolarSpec(PNP, emitter).check()
    name = name or f"pnp_array_{emitter}"
    path = generate([spec], cache_dir)[spec]

    canvas = Canvas(name)
    unit = canvas.read_cell(path, spec.cell_name)
    tap = _unit_geometry(canvas, unit, "tap")
    emitter_box = _unit_geometry(canvas, unit, "diff")
    pad = _unit_geometry(canvas, unit, "met1")
    li_shapes = [shape.bbox().to_dtype(canvas.layout.dbu)
                 for shape in _region(canvas.layout, unit, "li").each()]

    # Place units so that the collector rings abut, outer ring edge at the origin
    pitch = round(tap[2] - tap[0], 4)
    offset = (-tap[0], -tap[1])
    centres = {}
    for column in range(3):
        for row in range(3):
            x, y = column * pitch + offset[0], row * pitch + offset[1]
            canvas.place(unit, x, y)
            centres[column, row] = (x + (emitter_box[0] + emitter_box[2]) / 2,
                                    y + (emitter_box[1] + emitter_box[3]) / 2)

    # Strap each base ring to its collector ring on all four sides
    edges = sorted({round(b.left, 4) for b in li_shapes})
    outer_width = min(b.width() for b in li_shapes if abs(b.left - edges[0]) < 1e-6)
    near, far = outer_width - 0.1, edges[1] - edges[0] + 0.2
    half = STRAP / 2
    for (column, row), (cx, cy) in centres.items():
        x0, y0 = column * pitch, row * pitch
        canvas.rect("li", x0 + near, cy - half, x0 + far, cy + half)
        canvas.rect("li", x0 + pitch - far, cy - half, x0 + pitch - near, cy + half)
        canvas.rect("li", cx - half, y0 + near, cx + half, y0 + far)
        canvas.rect("li", cx - half, y0 + pitch - far, cx + half, y0 + pitch - near)

    # Join the eight outer emitters in a met1 loop
    (left, bottom), (right, top) = centres[0, 0], centres[2, 2]
    half = EMITTER_BAR / 2
    canvas.rect("met1", left - half, bottom - half, right + half, bottom + half)
    canvas.rect("met1", left - half, top - half, right + half, top + half)
    canvas.rect("met1", left - half, bottom - half, left + half, top + half)
    canvas.rect("met1", right - half, bottom - half, right + half, top + half)

    # Take E1 out over the top row in met2
    cx, cy = centres[1, 1]
    vias = 3 if min(pad[2] - pad[0], pad[3] - pad[1]) >= 1.0 else 1
    for index in range(vias):
        _via1(canvas, cx, cy + (index - (vias - 1) / 2) * STUB)
    exit_y = 3 * pitch + 0.8
    canvas.rect("met2", cx - TRACK / 2, cy - (vias - 1) / 2 * STUB - TRACK / 2, cx + TRACK / 2, exit_y + TRACK / 2)
    _via1(canvas, cx, exit_y)
    canvas.square("met1", cx, exit_y, PORT_PAD)
    canvas.label("E1", cx, exit_y)

    # E8 port on the bottom bar, VSS on a pad over the bottom collector ring
    canvas.label("E8", centres[0, 0][0], bottom)
    vss = (centres[1, 0][0], kitfacts.snap(outer_width / 2))
    for dx in (-0.19, 0.19):
        canvas.square("mcon", vss[0] + dx, vss[1], CONTACT)
    canvas.rect("met1", vss[0] - 0.35, vss[1] - 0.15, vss[0] + 0.35, vss[1] + 0.15)
    canvas.label("VSS", *vss)

    # Intent
    circuit = Circuit(name, ["E1", "E8", "VSS"])
    circuit.add_bipolar("Q1", PNP, emitter, "VSS", "VSS", "E1", role="unit")
    outer_units = [key for key in sorted(centres) if key != (1, 1)]
    for index, _ in enumerate(outer_units, start=1):
        circuit.add_bipolar(f"Q8_{index}", PNP, emitter, "VSS", "VSS", "E8", role="eight")

    # Expectations
    def unit_box(key):
        x, y = centres[key]
        size = (emitter_box[2] - emitter_box[0]) / 2 + 0.5
        return [round(x - size, 4), round(y - size, 4), round(x + size, 4), round(y + size, 4)]

    expect = {
        "cell": name,
        "ports": {"E1": [cx, exit_y, "met1"], "E8": [centres[0, 0][0], bottom, "met1"],
                  "VSS": [vss[0], vss[1], "met1"]},
        "devices": [],
        "arrays": [{"name": "pnp", "body": "emitter",
                    "units": {"E1": [unit_box((1, 1))], "E8": [unit_box(key) for key in outer_units]},
                    "dummies": "none"}],
    }
    facts = {"e1": (cx, exit_y), "loop": (left, bottom, right, top), "vss": vss}
    return Built(name, circuit, canvas, expect, facts)


# Interleaved resistor pair

def centroid_order(units):
    """Slot order of one row: A B B A repeated, so both devices share one centroid."""
    if not isinstance(units, int) or isinstance(units, bool):
        raise PrimitiveError(f"units.value: units must be a whole number, got {units!r}")
    if units < 2:
        raise PrimitiveError(f"units.min: a common-centroid pair needs at least 2 units each, got {units}")
    if units % 2:
        raise PrimitiveError(f"units.centroid: {units} units each cannot share one centroid in one row; "
                             "an odd count leaves the two devices' centroids apart, so use an even count")
    return list("ABBA" * (units // 2))


def _chain(slots):
    """Links of one device's strips in series: (first slot, second slot, 'top' or 'bottom')."""
    links = []
    for index in range(len(slots) - 1):
        links.append((slots[index], slots[index + 1], "top" if index % 2 == 0 else "bottom"))
    return links


def _tracks(links):
    """Give each link a track so that links on one track never overlap in x."""
    placed = []
    for link in sorted(links, key=lambda item: (min(item[:2]), max(item[:2]))):
        low, high = min(link[:2]), max(link[:2])
        track = 0
        while any(t == track and not (high < a or b < low) for (a, b, t) in placed):
            track += 1
        placed.append((low, high, track))
        yield link, track


def res_pair(variant="0p35", length=4.0, units=4, cache_dir="build/devices", name=None):
    """Two equal res_xhigh_po resistors RA and RB, each of UNITS strips in series, in one interleaved row."""
    order = centroid_order(units)
    spec = ResistorSpec(RESISTOR, variant, length).check()
    name = name or f"res_pair_{variant}"
    path = generate([spec], cache_dir)[spec]

    canvas = Canvas(name)
    strip = canvas.read_cell(path, spec.cell_name)
    poly = _unit_geometry(canvas, strip, "poly")
    body = _unit_geometry(canvas, strip, "poly_res")
    pads = sorted((b.bbox().to_dtype(canvas.layout.dbu) for b in _region(canvas.layout, strip, "met1").each()),
                  key=lambda b: b.bottom)
    low_pad, high_pad = pads[0], pads[-1]
    width = poly[2] - poly[0]
    pitch = round(width + RES_SPACING, 4)

    # Place dummies at both ends
    slots = ["dummy"] + order + ["dummy"]
    xs = []
    for index, _ in enumerate(slots):
        x = index * pitch
        canvas.place(strip, x - poly[0], -poly[1])
        xs.append(x + width / 2)

    # Fill the implant between strips, as the kit's generator does for nx > 1
    implant = _unit_geometry(canvas, strip, "psdm")
    canvas.rect("psdm", implant[0] - poly[0], implant[1] - poly[1],
                (len(slots) - 1) * pitch + implant[2] - poly[0], implant[3] - poly[1])
    low_end = low_pad.bottom - poly[1]
    high_end = high_pad.top - poly[1]

    # Series links in met2 on tracks above and below the row
    links = []
    for device in "AB":
        links += [(a, b, side, device) for a, b, side in _chain([i for i, s in enumerate(slots) if s == device])]
    depth = {"top": 0, "bottom": 0}
    for side in ("top", "bottom"):
        mine = [(a, b, d) for a, b, s, d in links if s == side]
        for (a, b, _), track in _tracks(mine):
            depth[side] = max(depth[side], track + 1)
            if side == "top":
                y = high_end + TRACK_GAP + track * TRACK_PITCH
                canvas.rect("met1", xs[a] - STUB / 2, high_pad.bottom - poly[1], xs[a] + STUB / 2, y)
                canvas.rect("met1", xs[b] - STUB / 2, high_pad.bottom - poly[1], xs[b] + STUB / 2, y)
            else:
                y = low_end - TRACK_GAP - track * TRACK_PITCH
                canvas.rect("met1", xs[a] - STUB / 2, y, xs[a] + STUB / 2, low_pad.top - poly[1])
                canvas.rect("met1", xs[b] - STUB / 2, y, xs[b] + STUB / 2, low_pad.top - poly[1])
            _via1(canvas, xs[a], y)
            _via1(canvas, xs[b], y)
            canvas.rect("met2", xs[a] - TRACK / 2 - 0.03, y - TRACK / 2, xs[b] + TRACK / 2 + 0.03, y + TRACK / 2)

    # Ports at the free bottom ends of each chain
    port_y = low_end - TRACK_GAP - max(depth["bottom"] - 1, 0) * TRACK_PITCH - PORT_GAP
    ports = {}
    for device in "AB":
        mine = [i for i, s in enumerate(slots) if s == device]
        for net, slot in ((f"{device}1", mine[0]), (f"{device}2", mine[-1])):
            canvas.rect("met1", xs[slot] - STUB / 2, port_y - STUB / 2, xs[slot] + STUB / 2, low_pad.top - poly[1])
            canvas.label(net, xs[slot], port_y)
            ports[net] = [round(xs[slot], 4), round(port_y, 4), "met1"]

    # Guard ring around the row; dummy ends run out to it
    top_y = high_end + TRACK_GAP + max(depth["top"] - 1, 0) * TRACK_PITCH + TRACK / 2
    drawn = canvas.extent()
    inner = _snap_out((drawn[0] - RING_MARGIN, port_y - STUB / 2 - RING_MARGIN,
                       drawn[2] + RING_MARGIN, max(top_y, drawn[3]) + RING_MARGIN))
    ring = draw_ring(canvas, "ptap", inner)
    for slot in (0, len(slots) - 1):
        canvas.rect("met1", xs[slot] - STUB / 2, ring.centre[1], xs[slot] + STUB / 2, low_pad.top - poly[1])
        canvas.rect("met1", xs[slot] - STUB / 2, high_pad.bottom - poly[1], xs[slot] + STUB / 2, ring.centre[3])
    ports["VSS"] = [ring.port[0], ring.port[1], "met1"]

    # Intent: strips in chain order, dummies shorted to VSS
    circuit = Circuit(name, ["A1", "A2", "B1", "B2", "VSS"])
    for device in "AB":
        count = order.count(device)
        nets = [f"{device}1"] + [f"r{device.lower()}{index}" for index in range(1, count)] + [f"{device}2"]
        for index in range(count):
            circuit.add_resistor(f"R{device}{index + 1}", RESISTOR, variant, nets[index], nets[index + 1], "VSS",
                                 length, role=f"R{device}")
    for index in (1, 2):
        circuit.add_resistor(f"RD{index}", RESISTOR, variant, "VSS", "VSS", "VSS", length, role="dummy")

    # Expectations
    def unit_box(slot):
        return [round(xs[slot] - width / 2 - 0.2, 4), round(body[1] - poly[1] - 0.1, 4),
                round(xs[slot] + width / 2 + 0.2, 4), round(body[3] - poly[1] + 0.1, 4)]

    units_expect = {"RA": [], "RB": [], "dummy": []}
    for slot, kind in enumerate(slots):
        units_expect["dummy" if kind == "dummy" else f"R{kind}"].append(unit_box(slot))
    expect = {"cell": name, "ports": ports, "devices": [],
              "arrays": [{"name": "resistors", "body": "resistor", "units": units_expect, "dummies": "row_ends"}],
              "rings": [ring_expect(ring)]}
    return Built(name, circuit, canvas, expect)


# Multi-device resistor array

ARRAY_PITCH = 0.5          # met2 tracks in a channel between rows
ARRAY_TRACK = 0.3
ARRAY_STUB = 0.26          # met1 stub: one via1 with 0.055 on each side
STUB_OFFSET = 0.205        # stubs leave a pad this far left (upwards) or right (downwards) of its centre
TRACK_CLEAR = 0.35         # pad edge to the nearest track centre
CHANNEL_MIN = 1.2          # channel height with no track
SEGMENT_END = 0.16         # met2 past a via1 centre: half a via plus 0.085
SEGMENT_SPACE = 0.3        # between segments on one track
RISER = 0.37               # met3 riser, via2 enclosed by 0.085 all round
RISER_END = 0.19           # met2 past a via2 centre: half a via plus 0.09
RISER_PITCH = 0.7
RISER_STEP = 0.55          # riser beside its lower stub
RISER_COST = 100.0         # chain cost of a riser against um of met2
LEG_PAST = 0.4             # port leg past the ring's outer edge
PAD_OVERLAP = 0.3          # stub into its strip's pad
FILLER = "dummy"


def _whole(value, least):
    return isinstance(value, int) and not isinstance(value, bool) and value >= least


def array_order(devices, rows, partners=None, middle=()):
    """Rows of device names, end dummies excluded, every device point-symmetric about the array centre.

    DEVICES maps names to unit counts. A device with an odd count takes the centre slot, so at most one
    count may be odd, and the rows must then be odd too. PARTNERS maps single devices to a partner of
    equal count that takes the mirror image of each of its slots; such a pair is symmetric as a whole.
    Devices named in MIDDLE take the slots next to the centre, in that order, and the others are spread
    evenly over the rest. Slots left over are dummies at the row ends.
    """
    if not isinstance(devices, dict) or len(devices) < 2:
        raise PrimitiveError(f"array.devices: devices must map two or more names to unit counts, got {devices!r}")
    for device, units in devices.items():
        if not isinstance(device, str) or not device.isidentifier() or device == FILLER:
            raise PrimitiveError(f"array.devices: device names must be identifiers other than "
                                 f"'{FILLER}', got {device!r}")
        if not _whole(units, 1):
            raise PrimitiveError(f"array.units: {device} needs a whole number of units of at least 1, "
                                 f"got {units!r}")
    if not _whole(rows, 1):
        raise PrimitiveError(f"array.rows: rows must be a whole number of at least 1, got {rows!r}")
    partners = dict(partners or {})
    for first, second in partners.items():
        if first not in devices or second not in devices or first == second or second in partners:
            raise PrimitiveError(f"array.partners: {first!r} and {second!r} must be two devices of the array, "
                                 "each in one pair only")
        if devices[first] != devices[second]:
            raise PrimitiveError(f"array.partners: {first} ({devices[first]}) and {second} "
                                 f"({devices[second]}) need equal counts to take each other's mirror slots")
    strangers = [device for device in middle if device not in devices or device in partners.values()]
    if strangers or len(set(middle)) != len(middle):
        raise PrimitiveError(f"array.middle: {list(middle)} must name devices of the array once each, "
                             "and of a partner pair only the first")
    paired = set(partners) | set(partners.values())
    odd = [device for device, units in devices.items() if units % 2 and device not in paired]
    if len(odd) > 1:
        counts = ", ".join(f"{device} ({devices[device]})" for device in odd)
        raise PrimitiveError(f"array.centroid: {counts} have odd unit counts; point symmetry leaves one "
                             "centre slot, so only one device may have an odd count")
    if odd and rows % 2 == 0:
        raise PrimitiveError(f"array.centroid: {odd[0]} ({devices[odd[0]]}) has an odd unit count and needs "
                             f"the centre slot, which {rows} rows do not have; use an odd number of rows")

    # Size the rows, with the centre slot for an odd device and none when every count is even
    total = sum(devices.values())
    columns = -(-total // rows)
    if (rows * columns) % 2 != len(odd):
        columns += 1
    slots = rows * columns
    half = slots // 2
    mirror = {**partners, **{second: first for first, second in partners.items()}}

    # Fill the first half: dummies at the ends, the middle devices next to the centre, then the rest
    # spread evenly between them
    quota = {device: units // 2 for device, units in devices.items() if device not in mirror}
    quota.update({first: devices[first] for first in partners})
    inner = [device for device in reversed(middle) for _ in range(quota.pop(device))]
    flat = [FILLER] * ((slots - total) // 2)
    spread = half - len(flat) - len(inner)
    placed = dict.fromkeys(quota, 0)
    for step in range(spread):
        device = max(quota, key=lambda name: quota[name] * (step + 1) / spread - placed[name])
        placed[device] += 1
        flat.append(device)
    flat += inner
    grid = flat + (odd if slots % 2 else []) + [mirror.get(device, device) for device in reversed(flat)]
    return [grid[row * columns:(row + 1) * columns] for row in range(rows)]


def _reachable(start, edges):
    """Channels reachable from START over EDGES, each a pair of channels."""
    seen, todo = {start}, [start]
    while todo:
        node = todo.pop()
        for a, b in edges:
            for here, there in ((a, b), (b, a)):
                if here == node and there not in seen:
                    seen.add(there)
                    todo.append(there)
    return seen


def _walk(cells, xs):
    """Chain a device's strips (row, column) as a walk over the channels; return [(slot, entry side)].

    A strip in row r joins channels r and r + 1, so the chain is an Euler walk over the channels, and a
    link that stays in one channel costs only met2. Where the channels' degrees leave more than two odd
    ends, risers on met3 join pairs of them. From each channel the nearest strip is taken that leaves
    the rest of the walk connected.
    """
    edges = [(row, row + 1, (row, column)) for row, column in cells]
    degree = {}
    for a, b, _ in edges:
        degree[a] = degree.get(a, 0) + 1
        degree[b] = degree.get(b, 0) + 1

    # Join the parts of the walk, then pair odd channels with risers, keeping the pair of ends that
    # leaves the least riser span
    channels = sorted(degree)
    for lower, upper in zip(channels, channels[1:]):
        if upper not in _reachable(lower, [(a, b) for a, b, _ in edges]):
            edges.append((lower, upper, None))
            degree[lower] += 1
            degree[upper] += 1
    odd = sorted(channel for channel, count in degree.items() if count % 2)
    choices = []
    for first in range(0, len(odd), 2):
        rest = odd[:first] + odd[first + 2:]
        pairs = list(zip(rest[0::2], rest[1::2]))
        choices.append((sum(b - a for a, b in pairs), odd[first:first + 2], pairs))
    if choices:
        _, ends, pairs = min(choices, key=lambda choice: choice[0])
        edges += [(a, b, None) for a, b in pairs]
        here = ends[0]
    else:
        here = min(channels)

    # Walk, taking the nearest strip that is no bridge to edges left behind
    x, walk, left = xs[0], [], list(edges)
    while left:
        options = []
        for edge in left:
            a, b, slot = edge
            if here not in (a, b):
                continue
            there = b if here == a else a
            rest = [item for item in left if item is not edge]
            bridge = bool(rest) and any(node not in _reachable(there, [(p, q) for p, q, _ in rest])
                                        for p, q, _ in rest for node in (p, q))
            cost = RISER_COST if slot is None else abs(xs[slot[1]] - x)
            options.append((bridge, cost, slot or (-1, -1), edge, there))
        bridge, cost, _, edge, there = min(options, key=lambda option: option[:3])
        left.remove(edge)
        if edge[2] is not None:
            walk.append((edge[2], "bottom" if edge[2][0] == here else "top"))
            x = xs[edge[2][1]]
        here = there
    return walk


def _pack(segments):
    """Give each (x1, x2, key) segment a track so that segments on one track keep SEGMENT_SPACE apart."""
    ends, tracks = [], {}
    for x1, x2, key in sorted(segments):
        track = next((index for index, end in enumerate(ends) if end + SEGMENT_SPACE <= x1), len(ends))
        if track == len(ends):
            ends.append(x2)
        ends[track] = x2
        tracks[key] = track
    return tracks, len(ends)


def res_array(variant="0p69", length=8.0, devices=None, rows=2, tied=(), cache_dir="build/devices", name=None):
    """Series chains of equal res_xhigh_po strips in one common-centroid array with end dummies.

    DEVICES maps each device to its strip count, and its chain ends are the ports DEVICE1 and DEVICE2.
    Ends named in TIED are joined to the p-tap ring (VSS) instead of leaving as ports.
    """
    devices = dict(devices or {"A": 4, "B": 4})
    grid = array_order(devices, rows)
    ends = [f"{device}{end}" for device in devices for end in "12"]
    unknown = [port for port in tied if port not in ends]
    if unknown:
        raise PrimitiveError(f"res_array.tied: {unknown} are not chain ends (the ends are {', '.join(ends)})")
    spec = ResistorSpec(RESISTOR, variant, length).check()
    name = name or f"res_array_{variant}"
    path = generate([spec], cache_dir)[spec]

    canvas = Canvas(name)
    strip = canvas.read_cell(path, spec.cell_name)
    poly = _unit_geometry(canvas, strip, "poly")
    body = _unit_geometry(canvas, strip, "poly_res")
    implant = _unit_geometry(canvas, strip, "psdm")
    metal = sorted((b.bbox().to_dtype(canvas.layout.dbu) for b in _region(canvas.layout, strip, "met1").each()),
                   key=lambda b: b.bottom)
    low_pad, high_pad = [(pad.left - poly[0], pad.bottom - poly[1], pad.right - poly[0], pad.top - poly[1])
                         for pad in (metal[0], metal[-1])]
    width = poly[2] - poly[0]
    pitch = round(width + RES_SPACING, 4)
    slots = [["dummy"] + row + ["dummy"] for row in grid]
    columns = len(slots[0])
    xs = [round(column * pitch + width / 2, 4) for column in range(columns)]
    flip = {"bottom": "top", "top": "bottom"}

    def channel(end):
        (row, _), side = end
        return row + (side == "top")

    def stub_x(end):
        (_, column), side = end
        return round(xs[column] + (-STUB_OFFSET if side == "top" else STUB_OFFSET), 4)

    # Chain each device through its strips, and note the links and the two free ends
    chains, links, legs = {}, [], []
    for device in devices:
        chains[device] = _walk([(row, column) for row, line in enumerate(slots) for column, item in enumerate(line)
                                if item == device], xs)
        order, sides = [slot for slot, _ in chains[device]], [side for _, side in chains[device]]
        for (slot, side), (after, entry) in zip(chains[device], chains[device][1:]):
            links.append(((slot, flip[side]), (after, entry)))
        legs.append((f"{device}1", (order[0], sides[0])))
        legs.append((f"{device}2", (order[-1], flip[sides[-1]])))

    # Segments on met2 in each channel: links, riser feet and port legs
    segments = {index: [] for index in range(rows + 1)}

    def add(end, x, key, past=SEGMENT_END):
        start = stub_x(end)
        x1, x2 = (start - SEGMENT_END, x + past) if x >= start else (x - past, start + SEGMENT_END)
        segments[channel(end)].append((round(x1, 4), round(x2, 4), key))

    # Rise on met3 where a link joins two channels, clear of the other risers
    risers = {}
    for index, (first, second) in enumerate(links):
        if channel(first) == channel(second):
            add(first, stub_x(second), ("link", index))
            continue
        low, high = sorted((first, second), key=channel)
        span = (channel(low), channel(high))
        x = stub_x(low) + (RISER_STEP if stub_x(high) >= stub_x(low) else -RISER_STEP)
        while any(abs(x - other) < RISER_PITCH and span[0] <= top and bottom <= span[1]
                  for other, bottom, top in risers.values()):
            x += RISER_PITCH
        risers[index] = (kitfacts.snap(x), *span)
        for end in (first, second):
            add(end, risers[index][0], ("rise", index, channel(end)), RISER_END)

    # Lead each free end on met2 towards the nearer side
    middle = (xs[0] + xs[-1]) / 2
    side_x = {"left": xs[0] - pitch, "right": xs[-1] + pitch}
    for port, end in legs:
        add(end, side_x["left" if stub_x(end) < middle else "right"], ("leg", port))

    # Stack the channels and rows upwards, channels of mirror rows equally high so the rows stay symmetric
    packed = [_pack(segments[index]) for index in range(rows + 1)]
    heights = [CHANNEL_MIN if count == 0 else 2 * TRACK_CLEAR + (count - 1) * ARRAY_PITCH for _, count in packed]
    track_y, row_y, y = {}, [], 0.0
    for index in range(rows + 1):
        for key, track in packed[index][0].items():
            track_y[key] = kitfacts.snap(y + TRACK_CLEAR + track * ARRAY_PITCH)
        y = kitfacts.snap(y + max(heights[index], heights[rows - index]))
        if index < rows:
            row_y.append(kitfacts.snap(y - low_pad[1]))
            y = kitfacts.snap(row_y[-1] + high_pad[3])

    # Place the strips, and fill the implant along each row as the generator does for nx > 1
    for row in range(rows):
        for column in range(columns):
            canvas.place(strip, column * pitch - poly[0], row_y[row] - poly[1])
        canvas.rect("psdm", implant[0] - poly[0], row_y[row] + implant[1] - poly[1],
                    (columns - 1) * pitch + implant[2] - poly[0], row_y[row] + implant[3] - poly[1])

    # Draw the stubs with their vias, then the segments and risers
    def stub(end, y):
        (row, _), side = end
        x = stub_x(end)
        if side == "top":
            y1, y2 = row_y[row] + high_pad[3] - PAD_OVERLAP, y + SEGMENT_END
        else:
            y1, y2 = y - SEGMENT_END, row_y[row] + low_pad[1] + PAD_OVERLAP
        canvas.rect("met1", x - ARRAY_STUB / 2, y1, x + ARRAY_STUB / 2, y2)
        canvas.via1(x, y)

    for index in range(rows + 1):
        for x1, x2, key in segments[index]:
            canvas.rect("met2", x1, track_y[key] - ARRAY_TRACK / 2, x2, track_y[key] + ARRAY_TRACK / 2)
    for index, (first, second) in enumerate(links):
        if index not in risers:
            for end in (first, second):
                stub(end, track_y[("link", index)])
            continue
        x, bottom, top = risers[index]
        ys = []
        for end in (first, second):
            ys.append(track_y[("rise", index, channel(end))])
            stub(end, ys[-1])
            canvas.via2(x, ys[-1])
        canvas.rect("met3", x - RISER / 2, min(ys) - RISER / 2, x + RISER / 2, max(ys) + RISER / 2)

    # Short the end dummies to each other and to row-end dummies beside them
    for row, line in enumerate(slots):
        for start, step in ((0, 1), (columns - 1, -1)):
            last = start
            while 0 <= last + step < columns and line[last + step] == "dummy":
                last += step
            if last != start:
                for pad in (low_pad, high_pad):
                    y_mid = kitfacts.snap(row_y[row] + (pad[1] + pad[3]) / 2)
                    canvas.rect("met1", min(xs[start], xs[last]), y_mid - STUB / 2, max(xs[start], xs[last]),
                                y_mid + STUB / 2)

    # Ring around the strips and channels; the end dummy columns run out to it
    drawn = canvas.extent()
    inner = _snap_out((drawn[0] - RING_MARGIN, drawn[1] - RING_MARGIN, drawn[2] + RING_MARGIN,
                       drawn[3] + RING_MARGIN))
    ring = draw_ring(canvas, "ptap", inner)
    for column in (0, columns - 1):
        canvas.rect("met1", xs[column] - STUB / 2, ring.centre[1], xs[column] + STUB / 2, ring.centre[3])

    # Port legs: stub and met2 out past the ring, or onto the ring's metal for a tied end
    ports, ties = {}, []
    for port, end in legs:
        y = track_y[("leg", port)]
        stub(end, y)
        left = stub_x(end) < middle
        if port in tied:
            x = ring.centre[0] if left else ring.centre[2]
            canvas.rect("met1", x - ARRAY_STUB / 2, y - SEGMENT_END, x + ARRAY_STUB / 2, y + SEGMENT_END)
            canvas.via1(x, y)
            ties.append((x, y))
            x_end = x - SEGMENT_END if left else x + SEGMENT_END
        else:
            x = ring.outer[0] - LEG_PAST if left else ring.outer[2] + LEG_PAST
            canvas.label(port, x, y, "met2")
            ports[port] = [round(x, 4), round(y, 4), "met2"]
            x_end = x - SEGMENT_END if left else x + SEGMENT_END
        x1, x2 = sorted((stub_x(end), x_end))
        canvas.rect("met2", x1, y - ARRAY_TRACK / 2, x2, y + ARRAY_TRACK / 2)
    ports["VSS"] = [ring.port[0], ring.port[1], "met1"]

    # Intent: strips in chain order, dummies shorted to VSS
    circuit = Circuit(name, [port for port in ends if port not in tied] + ["VSS"])
    for device, chain in chains.items():
        first, last = (f"{device}{end}" for end in "12")
        nets = ["VSS" if first in tied else first] + [f"{device.lower()}_{index}" for index in range(1, len(chain))]
        nets.append("VSS" if last in tied else last)
        for index in range(len(chain)):
            circuit.add_resistor(f"R{device}_{index + 1}", RESISTOR, variant, nets[index], nets[index + 1], "VSS",
                                 length, role=device)
    dummies = sum(line.count("dummy") for line in slots)
    for index in range(dummies):
        circuit.add_resistor(f"Rdummy{index + 1}", RESISTOR, variant, "VSS", "VSS", "VSS", length, role="dummy")

    # Expectations
    def unit_box(row, column):
        return [round(xs[column] - width / 2 - 0.2, 4), round(row_y[row] + body[1] - poly[1] - 0.1, 4),
                round(xs[column] + width / 2 + 0.2, 4), round(row_y[row] + body[3] - poly[1] + 0.1, 4)]

    units = {device: [] for device in list(devices) + ["dummy"]}
    for row, line in enumerate(slots):
        for column, item in enumerate(line):
            units[item].append(unit_box(row, column))
    expect = {"cell": name, "ports": ports, "devices": [],
              "arrays": [{"name": "resistors", "body": "resistor", "units": units, "dummies": "row_ends"}],
              "rings": [ring_expect(ring)]}
    facts = {"ring": ring, "slots": slots, "risers": len(risers), "ties": ties}
    return Built(name, circuit, canvas, expect, facts)


CELLS = {
    "pnp_array_s": lambda cache_dir: pnp_array("W0p68L0p68", cache_dir, "pnp_array_s"),
    "pnp_array_l": lambda cache_dir: pnp_array("W3p40L3p40", cache_dir, "pnp_array_l"),
    "res_pair_s": lambda cache_dir: res_pair("0p35", 4.0, 4, cache_dir, "res_pair_s"),
    "res_pair_l": lambda cache_dir: res_pair("0p69", 8.0, 4, cache_dir, "res_pair_l"),
    "res_array_s": lambda cache_dir: res_array("0p35", 4.0, {"A": 4, "B": 4, "C": 1}, 3, cache_dir=cache_dir,
                                               name="res_array_s"),
    "res_array_l": lambda cache_dir: res_array("0p69", 8.0, {"A": 4, "B": 4, "C": 2, "D": 6, "E": 6}, 3,
                                               tied=("E2",), cache_dir=cache_dir, name="res_array_l"),
}
