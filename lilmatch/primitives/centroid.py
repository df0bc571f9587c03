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
    return Built(name, circuit, canvas, expect)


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


CELLS = {
    "pnp_array_s": lambda cache_dir: pnp_array("W0p68L0p68", cache_dir, "pnp_array_s"),
    "pnp_array_l": lambda cache_dir: pnp_array("W3p40L3p40", cache_dir, "pnp_array_l"),
    "res_pair_s": lambda cache_dir: res_pair("0p35", 4.0, 4, cache_dir, "res_pair_s"),
    "res_pair_l": lambda cache_dir: res_pair("0p69", 8.0, 4, cache_dir, "res_pair_l"),
}
