"""Bandgap cell layout."""

import tempfile
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as db

from lilmatch import kit as kitfacts
from lilmatch.cells import bandgap
from lilmatch.primitives import Built, PrimitiveError
from lilmatch.primitives.centroid import array_order, pnp_array, res_array
from lilmatch.primitives.draw import Canvas
from lilmatch.primitives.mirror import order as mirror_order
from lilmatch.primitives.pair import order as pair_order
from lilmatch.primitives.rings import draw_ring, ring_expect
from lilmatch.primitives.units import Terminals, UnitArray, check_sizes, load_unit

NAME = "bandgap"
P_ROWS = 3                # rows of the p bank
RES_ROWS = 3              # rows of the resistor array, odd for R3B's odd strip count
TIED = ("R3A2", "R3B2", "R4_2")

# Floorplan (um)
GAP = 1.5                 # between parts, over the kit's n-well spacing
TIER_GAP = 1.0            # between a tier and the channel
RING_MARGIN = 1.0         # parts to the outer ring's inner box

# Wiring: met3 tracks in one channel, met4 drops from each pin to its net's track
TRACK_WIDTH = 0.4
TRACK_PITCH = 0.7
TRACK_MARGIN = 0.6        # channel edge to the nearest track centre
TRACK_SPACE = 0.5         # between two nets' intervals on one track
TRACK_LEAST = 0.7         # shortest track, over the kit's minimum met3 area
DROP = 0.4                # met4 drop, and the met2 and met4 pads of a stack
MET3_PAD = 0.5            # met3 pad at a stack, at the kit's minimum met3 area
MET1_PAD = 0.32
DROP_PITCH = 0.85         # between drops whose spans overlap
DROP_MARGIN = 0.4         # a drop's span past its pin
DROP_STEP = 0.05
LEG_REACH = 6.0           # a resistor leg may be carried this far out on met2
STRAP = 0.5               # met1 straps between rings
LEG_HALF = 0.15           # half the resistor array's met2 leg
STRAP_CLEAR = 0.7         # strap centre to a rail via pad's centre

# Label and pin layers of the parts, cleared so that only the top cell names nets
PART_LABELS = ("li_label", "li_pin", "met1_label", "met1_pin", "met2_label", "met2_pin", "met3_label", "met3_pin")


@dataclass
class Pin:
    """A place where a net may rise to the channel: a span of x at one y on LAYER (um, top-cell)."""

    net: str
    layer: str
    y: float
    x1: float
    x2: float
    x: float = None
    origin: float = None      # where a resistor leg ends, to be carried on to the stack


@dataclass
class Part:
    """A built part of the cell, its cell in the block's layout and where it is placed."""

    name: str
    canvas: Canvas
    expect: dict
    ring: object
    pins: list
    devices: list
    tie: tuple = None         # a VSS pad to strap to the outer ring
    pads: tuple = ()          # y of the rail's via pads on the ring's sides
    ties: tuple = ()          # (x, y) of tied resistor ends' via pads on the ring
    flip: bool = False        # placed mirrored about the x axis; every other field is given mirrored
    x: float = 0.0
    y: float = 0.0
    cell: object = None

    @property
    def box(self):
        box = self.canvas.extent()
        return _flipped(box) if self.flip else box


def _unit_array(name, kind, size, rows, roles, lower, upper, rail, cache_dir, strapped=(), widths=None):
    """A UnitArray of one unit size; return it with its layout facts."""
    check_sizes(kind, *size, 1)
    unit = load_unit(kind, *size, 1, cache_dir)
    array = UnitArray(name, unit, rows, roles, lower, upper, rail, widths=widths, strapped=strapped)
    return array, array.build()


def _mos_part(name, kind, size, rows, roles, lower, upper, rail, cache_dir, pins, strapped=(), names=None,
              arrays=None, widths=None):
    """A part made of one UnitArray; PINS lists the nets that leave it, each on its first track."""
    array, facts = _unit_array(name, kind, size, rows, roles, lower, upper, rail, cache_dir, strapped, widths)
    polarity = kitfacts.DEVICES[kind].polarity
    devices, units, counts = [], {}, {}
    totals = {}
    for _unit_name, role, _row, _column, _box in facts.units:
        totals[role] = totals.get(role, 0) + 1
    for _unit_name, role, _row, _column, box in facts.units:
        counts[role] = counts.get(role, 0) + 1
        if role == "dummy":
            label = f"{name}_dummy{counts[role]}"
        elif totals[role] == 1:
            label = role
        else:
            label = (names or {}).get(role, role + "{}").format(counts[role])
        devices.append({"name": label, "polarity": polarity, "w": size[0], "l": size[1], "nf": 1, "box": box,
                        "role": role})
        units.setdefault(role, []).append(box)
    expect = {"arrays": []}
    for array_name, members in (arrays or {}).items():
        expect["arrays"].append({"name": array_name, "body": "gate", "dummies": "row_ends",
                                 "units": {role: units[role] for role in members + ["dummy"]}})
    found = []
    for net in pins:
        track = next(track for track in facts.tracks if track.net == net)
        found.append(Pin(net, "met2", track.y, track.x1 + DROP / 2, track.x2 - DROP / 2))
    pads = tuple(track.y for track in facts.tracks if track.net == rail)
    return Part(name, array.canvas, expect, facts.ring, found, devices, pads=pads)


def _parts(sizes, cache_dir):
    """Every part of the cell, built from SIZES."""
    parts = {}
    p_unit = sizes.p_unit

    # Gather every p copy of the core current, the gate capacitor and the op-amp loads in one bank, the
    # loads and the core pair next to its centre
    counts = {"MPA": sizes.core_units, "MPB": sizes.core_units, "MPR": sizes.ref_units,
              "MPT": sizes.tail_units, "MPF": sizes.fast_units, "MPS": sizes.slow_units,
              "MPC": sizes.gate_cap_units, "MPL1": sizes.load_units, "MPL2": sizes.load_units}
    partners = {"MPL1": "MPL2"} if sizes.load_units % 2 else {}
    middle = ("MPL1", "MPA", "MPB") if partners else ("MPL1", "MPL2", "MPA", "MPB")
    order = array_order(counts, P_ROWS, partners=partners, middle=middle)
    grid = [["dummy"] + row + ["dummy"] for row in order]
    drains = {"MPA": "NA", "MPB": "NB", "MPR": "VREF", "MPT": "VN", "MPF": "VCF0", "MPS": "VCS0", "MPC": "VDD"}
    roles = {role: Terminals(net, "G", "VDD") for role, net in drains.items()}
    roles["MPL1"] = Terminals("LD", "LD", "VDD", diode=True)
    roles["MPL2"] = Terminals("G", "LD", "VDD")
    nets = ["NA", "NB", "VREF", "VN", "VCF0", "VCS0", "LD", "G"]
    parts["pbank"] = _mos_part(
        "bandgap_pbank", "pfet_01v8", p_unit, grid, roles, nets, ["G", "LD"], "VDD", cache_dir,
        pins=nets, strapped=nets,
        arrays={"core": ["MPA", "MPB"], "start": ["MPF", "MPS"],
                "bank": ["MPA", "MPB", "MPR", "MPT", "MPF", "MPS", "MPC"]})

    # Interleave the op-amp's input pair, ABBA
    row = ["dummy"] + ["MN1" if unit == "A" else "MN2" for unit in pair_order(sizes.pair_units, "abba")] + ["dummy"]
    roles = {"MN1": Terminals("LD", "NB", "TAIL"), "MN2": Terminals("G", "NA", "TAIL")}
    parts["pair"] = _mos_part("bandgap_pair", "nfet_01v8", sizes.pair_unit, [row], roles, ["LD", "G", "TAIL"],
                              ["NB", "NA"], "VSS", cache_dir, pins=["LD", "G", "TAIL", "NB", "NA"],
                              names={"MN1": "MN1_{}", "MN2": "MN2_{}"},
                              arrays={"pair": ["MN1", "MN2"]})

    # Draw the tail and its bias diode as a 1:1 mirror
    row = ["dummy"] + ["MND" if unit == "IN" else "MNT" for unit in
                       mirror_order((sizes.tail_n_units, sizes.tail_n_units))] + ["dummy"]
    roles = {"MND": Terminals("VN", "VN", "VSS", diode=True), "MNT": Terminals("TAIL", "VN", "VSS")}
    parts["tail"] = _mos_part("bandgap_tail", "nfet_01v8", sizes.tail_unit, [row], roles, ["TAIL", "VN"], ["VN"],
                              "VSS", cache_dir, pins=["TAIL", "VN"], arrays={"tail": ["MND", "MNT"]})

    # Interleave the two output diodes, ABBA
    row = ["dummy"] + ["MNF" if unit == "A" else "MNS" for unit in pair_order(sizes.diode_units, "abba")] + ["dummy"]
    roles = {"MNF": Terminals("VCF0", "VCF0", "VSS", diode=True), "MNS": Terminals("VCS0", "VCS0", "VSS", diode=True)}
    parts["diodes"] = _mos_part("bandgap_diodes", "nfet_01v8", sizes.diode, [row], roles, ["VCF0", "VCS0"], [],
                                "VSS", cache_dir, pins=["VCF0", "VCS0"], arrays={"diodes": ["MNF", "MNS"]})

    # Decouple the reference
    row = ["dummy"] + ["MNC"] * sizes.ref_cap_units + ["dummy"]
    parts["refcap"] = _mos_part("bandgap_refcap", "nfet_01v8", sizes.ref_cap_unit, [row],
                                {"MNC": Terminals("VSS", "VREF", "VSS")}, [], ["VREF"], "VSS", cache_dir,
                                pins=["VREF"])

    # Draw the start-up: the inverter's two long p devices in series, its n device and the pull-down
    sense = sizes.start_sense
    roles = {"MSP1": Terminals("SU1", sense, "VDD"), "MSP2": Terminals("SU", sense, "SU1")}
    parts["startp"] = _mos_part("bandgap_startp", "pfet_01v8", sizes.start_p, [["MSP1", "MSP2"]], roles,
                                ["SU1", "SU"], [sense], "VDD", cache_dir, pins=["SU", sense])
    parts["startn"] = _mos_part("bandgap_startn", "nfet_01v8", sizes.start_n, [["dummy", "MSN", "dummy"]],
                                {"MSN": Terminals("SU", sense, "VSS")}, ["SU"], [sense], "VSS", cache_dir,
                                pins=["SU", sense])
    parts["pull"] = _mos_part("bandgap_pull", "nfet_01v8", sizes.start_pull, [["dummy", "MSS", "dummy"]],
                              {"MSS": Terminals("G", "SU", "VSS")}, ["G"], ["SU"], "VSS", cache_dir,
                              pins=["G", "SU"])

    # Take the pnp array with E1 on X
    pnp = pnp_array(sizes.emitter, cache_dir, name="bandgap_pnp")
    cx, exit_y = pnp.facts["e1"]
    left, bottom, right, top = pnp.facts["loop"]
    pins = [Pin("X", "met1", exit_y, cx, cx), Pin("E8", "met1", top, cx + 1.5, right)]
    parts["pnp"] = Part("bandgap_pnp", pnp.canvas, {"arrays": pnp.expect["arrays"]}, None, pins, [],
                        tie=pnp.facts["vss"])

    # Put the level shifts, R1, both R3 and R4 in one resistor array
    chains = {"RLA": sizes.level_units, "RLB": sizes.level_units, "R1_": sizes.ptat_units, "R3A": sizes.vbe_units,
              "R3B": sizes.vbe_units_b, "R4_": sizes.ref_units_r}
    resistors = res_array(sizes.res_variant, sizes.res_length, chains, RES_ROWS, tied=TIED, cache_dir=cache_dir,
                          name="bandgap_res")
    nets = {"RLA1": "NA", "RLA2": "X", "RLB1": "NB", "RLB2": "Y", "R1_1": "Y", "R1_2": "E8", "R3A1": "X",
            "R3B1": "Y", "R4_1": "VREF"}
    ring = resistors.facts["ring"]
    pins = []
    for port, (x, y, _) in resistors.expect["ports"].items():
        if port in nets:
            outward = 1 if x > ring.centre[2] else -1
            span = sorted((x + outward * DROP, x + outward * LEG_REACH))
            pins.append(Pin(nets[port], "met2", -y, *span, origin=x))

    # Mirror the array so that the channel that holds its free ends faces the op-amp
    arrays = [dict(array, units={role: [_flipped(box) for box in boxes] for role, boxes in array["units"].items()})
              for array in resistors.expect["arrays"]]
    ring = replace(ring, inner=_flipped(ring.inner), centre=_flipped(ring.centre), outer=_flipped(ring.outer),
                   port=(ring.port[0], -ring.port[1]))
    parts["res"] = Part("bandgap_res", resistors.canvas, {"arrays": arrays}, ring, pins, [],
                        ties=tuple((x, -y) for x, y in resistors.facts["ties"]), flip=True)
    return parts


def _flipped(box):
    return tuple(round(value, 4) for value in (box[0], -box[3], box[2], -box[1]))


def _read(canvas, part, work):
    """Bring a part's cell into the block, sharing device cells, and clear its labels."""
    path = Path(work) / f"{part.name}.gds"
    part.canvas.write(path)
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.SkipNewCell
    canvas.layout.read(str(path), options)
    cell = canvas.layout.cell(part.name)
    if cell is None:
        raise PrimitiveError(f"{path}: no cell {part.name}")
    for layer in PART_LABELS:
        cell.shapes(canvas.layer(layer)).clear()
    part.cell = cell


def _place(parts, columns, y_edge, above):
    """Place a tier on Y_EDGE, above or below it: COLUMNS from left to right, each a list of rows
    stacked away from the edge, each row a list of part names side by side."""
    x = 0.0
    for column in columns:
        y, right = y_edge, x
        for row in column:
            x_row, far = x, y
            for name in row:
                part = parts[name]
                box = part.box
                part.x = kitfacts.snap(x_row - box[0])
                part.y = kitfacts.snap(y - box[1] if above else y - box[3])
                x_row = part.x + box[2] + GAP
                far = max(far, part.y + box[3]) if above else min(far, part.y + box[1])
            right = max(right, x_row)
            y = far + GAP if above else far - GAP
        x = right


def _moved(part, box):
    return [round(box[0] + part.x, 4), round(box[1] + part.y, 4), round(box[2] + part.x, 4), round(box[3] + part.y, 4)]


def _assign_drops(pins, channel_low, channel_high):
    """Choose each pin's x so that no two drops come closer than DROP_PITCH where their spans overlap."""
    taken = []

    def span(pin):
        if pin.y > channel_high:
            return channel_low, pin.y + DROP_MARGIN
        return pin.y - DROP_MARGIN, channel_high

    def free(x, low, high):
        return all(abs(x - other) >= DROP_PITCH or high < b_low or b_high < low for other, b_low, b_high in taken)

    for pin in sorted(pins, key=lambda item: (item.x2 - item.x1, item.net)):
        placed = [other.x for other in pins if other.net == pin.net and other.x is not None]
        goal = sum(placed) / len(placed) if placed else (pin.x1 + pin.x2) / 2
        goal = min(max(goal, pin.x1), pin.x2)
        low, high = span(pin)
        steps = int((pin.x2 - pin.x1) / DROP_STEP) + 1
        candidates = sorted((kitfacts.snap(pin.x1 + index * DROP_STEP) for index in range(steps)),
                            key=lambda x: abs(x - goal))
        pin.x = next((x for x in candidates + [pin.x2] if free(x, low, high)), None)
        if pin.x is None:
            raise PrimitiveError(f"bandgap: no room for a drop from {pin.net} at y={pin.y} "
                                 f"between x={pin.x1} and x={pin.x2}")
        taken.append((pin.x, low, high))


def _pack(nets):
    """Tracks of the channel: {net: track}, with nets on one track TRACK_SPACE apart."""
    ends, tracks = [], {}
    for net, (x1, x2) in sorted(nets.items(), key=lambda item: item[1]):
        track = next((index for index, end in enumerate(ends) if end + TRACK_SPACE <= x1), len(ends))
        if track == len(ends):
            ends.append(x2)
        ends[track] = x2
        tracks[net] = track
    return tracks, len(ends)


def _stack(canvas, pin, y_track):
    """Vias from the pin's layer to met4 at the pin, and the met4 drop to the channel track."""
    x, y = pin.x, pin.y
    if pin.layer == "met1":
        canvas.square("met1", x, y, MET1_PAD)
        canvas.via1(x, y)
    canvas.square("met2", x, y, DROP)
    canvas.via2(x, y)
    canvas.square("met3", x, y, MET3_PAD)
    canvas.via3(x, y)
    canvas.rect("met4", x - DROP / 2, min(y, y_track) - DROP / 2, x + DROP / 2, max(y, y_track) + DROP / 2)
    canvas.via3(x, y_track)


def build(cache_dir=None, sizes=None) -> Built:
    """Lay out the bandgap cell from SIZES; return its intent, layout and expectations."""
    sizes = sizes or bandgap.Sizes()
    with tempfile.TemporaryDirectory(prefix="bandgap_") as work:
        cache_dir = cache_dir or Path(work) / "devices"
        parts = _parts(sizes, cache_dir)
        canvas = Canvas(NAME)
        for part in parts.values():
            _read(canvas, part, work)

    # Stack the tiers: the p parts above the channel, the op-amp's n parts and the start-up below it,
    # the resistors, the pnp array and the decoupling at the bottom
    top = [[["pbank"]], [["startp"]]]
    middle = [[["diodes"]], [["pair"]], [["tail"]], [["startn"]], [["pull"]]]
    bottom = [[["res"]], [["pnp"], ["refcap"]]]
    _place(parts, top, TIER_GAP, above=True)
    _place(parts, middle, -TIER_GAP, above=False)
    middle_names = [name for column in middle for row in column for name in row]
    middle_low = min(parts[name].y + parts[name].box[1] for name in middle_names)
    _place(parts, bottom, middle_low - GAP, above=False)

    # Find each pin with the channel at y = 0, then give it a drop and its net a track
    pins = []
    for part in parts.values():
        for pin in part.pins:
            origin = None if pin.origin is None else round(pin.origin + part.x, 4)
            pins.append(Pin(pin.net, pin.layer, round(pin.y + part.y, 4), round(pin.x1 + part.x, 4),
                            round(pin.x2 + part.x, 4), origin=origin))
    lonely = sorted(net for net in {pin.net for pin in pins} if sum(pin.net == net for pin in pins) < 2)
    if lonely:
        raise PrimitiveError(f"bandgap: nets {lonely} have a single pin, so nothing joins them")
    _assign_drops(pins, 0.0, 0.0)
    spans = {}
    for pin in pins:
        low, high = spans.get(pin.net, (pin.x, pin.x))
        spans[pin.net] = (min(low, pin.x - DROP / 2), max(high, pin.x + DROP / 2))
    for net, (low, high) in spans.items():
        if high - low < TRACK_LEAST:
            centre = (low + high) / 2
            spans[net] = (kitfacts.snap(centre - TRACK_LEAST / 2), kitfacts.snap(centre + TRACK_LEAST / 2))
    tracks, count = _pack(spans)
    height = kitfacts.snap(2 * TRACK_MARGIN + max(count - 1, 0) * TRACK_PITCH)

    # Open the channel: move the top tier and its pins up by its height
    lift = {id(pin) for pin in pins if pin.y > 0}
    for name in (name for column in top for row in column for name in row):
        parts[name].y = kitfacts.snap(parts[name].y + height)
    for pin in pins:
        if id(pin) in lift:
            pin.y = kitfacts.snap(pin.y + height)
    track_y = {net: kitfacts.snap(TRACK_MARGIN + track * TRACK_PITCH) for net, track in tracks.items()}

    # Place the parts' cells
    dbu = canvas.layout.dbu
    for part in parts.values():
        turn = db.Trans.M0 if part.flip else db.Trans.R0
        canvas.top.insert(db.CellInstArray(part.cell.cell_index(),
                                           db.Trans(turn, round(part.x / dbu), round(part.y / dbu))))

    # Draw the tracks, the stacks and the drops, and carry resistor legs out to their stacks
    for net, (x1, x2) in spans.items():
        canvas.rect("met3", x1, track_y[net] - TRACK_WIDTH / 2, x2, track_y[net] + TRACK_WIDTH / 2)
    for pin in pins:
        _stack(canvas, pin, track_y[pin.net])
    for pin in (pin for pin in pins if pin.origin is not None):
        x1, x2 = sorted((pin.origin, pin.x))
        canvas.rect("met2", x1, pin.y - LEG_HALF, x2, pin.y + LEG_HALF)

    # Close the outer p-tap ring around every part
    extent = canvas.extent()
    inner = tuple(kitfacts.snap(value) for value in (extent[0] - RING_MARGIN, extent[1] - RING_MARGIN,
                                                     extent[2] + RING_MARGIN, extent[3] + RING_MARGIN))
    ring = draw_ring(canvas, "ptap", inner, label=False)
    _straps(canvas, parts, ring, middle_names)

    # Label VREF, VCF0 and VCS0 on their tracks, VDD on the p bank's ring and VSS on the outer ring
    ports = {}
    for net in ("VREF", "VCF0", "VCS0"):
        x = kitfacts.snap((spans[net][0] + spans[net][1]) / 2)
        canvas.label(net, x, track_y[net], "met3")
        ports[net] = [x, track_y[net], "met3"]
    bank = parts["pbank"]
    vdd = (kitfacts.snap(bank.ring.port[0] + bank.x), kitfacts.snap(bank.ring.port[1] + bank.y))
    canvas.label("VDD", *vdd, "met1")
    ports["VDD"] = [*vdd, "met1"]
    canvas.label("VSS", *ring.port, "met1")
    ports["VSS"] = [ring.port[0], ring.port[1], "met1"]

    circuit = bandgap.circuit(sizes)
    ports = {port: ports[port] for port in circuit.ports}
    expect = _expectations(parts, ring, ports)
    facts = {"parts": {name: (part.x, part.y, part.box) for name, part in parts.items()}, "tracks": count,
             "channel": height}
    return Built(NAME, circuit, canvas, expect, facts)


def _clear(low, high, pads):
    """The lowest y from LOW to HIGH at which a strap keeps clear of the via pads at PADS."""
    y = kitfacts.snap(low)
    while any(abs(y - pad) < STRAP_CLEAR for pad in pads):
        y = kitfacts.snap(y + 0.05)
    if y > high:
        raise PrimitiveError(f"bandgap: no room between y={low} and y={high} for a ring strap")
    return y


def _straps(canvas, parts, ring, middle):
    """Tie the parts' p-tap rings to the outer ring, and the two n-well rings to each other, in met1.

    Each strap ends on the centre lines of the rings it joins, so it never reaches into a ring.
    """
    half = STRAP / 2

    def centre(part):
        return [round(value + offset, 4) for value, offset in zip(part.ring.centre, (part.x, part.y) * 2)]

    def pads(part):
        return [y + part.y for y in part.pads]

    # Chain the middle tier's rings from the outer ring's left side to its right side
    boxes = [centre(parts[name]) for name in middle]
    y = _clear(max(box[1] for box in boxes) + STRAP, min(box[3] for box in boxes) - STRAP,
               [y for name in middle for y in pads(parts[name])])
    edges = [ring.centre[0]] + [x for box in boxes for x in (box[0], box[2])] + [ring.centre[2]]
    for x1, x2 in zip(edges[0::2], edges[1::2]):
        canvas.rect("met1", x1, y - half, x2, y + half)

    # Tie the resistor ring to the outer ring's left side
    res = parts["res"]
    box = centre(res)
    y = _clear((box[1] + box[3]) / 2, box[3] - STRAP, [y + res.y for _, y in res.ties])
    canvas.rect("met1", ring.centre[0], y - half, box[0], y + half)

    # Tie the pnp's collector pad to the decoupling's ring, and that ring to the outer ring
    pnp, refcap = parts["pnp"], parts["refcap"]
    box = centre(refcap)
    x, y = pnp.tie[0] + pnp.x, pnp.tie[1] + pnp.y
    if not box[0] < x < box[2]:
        raise PrimitiveError("bandgap: the decoupling part no longer lies under the pnp array's collector pad")
    canvas.rect("met1", x - half, box[3], x + half, y + half)
    canvas.rect("met1", x - half, ring.centre[1], x + half, box[1])

    # Tie the start-up p ring to the p bank's ring
    bank, startp = centre(parts["pbank"]), centre(parts["startp"])
    y = _clear(max(bank[1], startp[1]) + STRAP, min(bank[3], startp[3]) - STRAP,
               pads(parts["pbank"]) + pads(parts["startp"]))
    canvas.rect("met1", bank[2], y - half, startp[0], y + half)


def _expectations(parts, ring, ports):
    """Devices, arrays and rings of every part where it is placed, and the outer ring."""
    devices, arrays, rings = [], [], []
    for part in parts.values():
        for device in part.devices:
            entry = {key: value for key, value in device.items() if key != "role"}
            entry["box"] = _moved(part, device["box"])
            devices.append(entry)
        for array in part.expect.get("arrays", []):
            units = {role: [_moved(part, box) for box in boxes] for role, boxes in array["units"].items()}
            arrays.append(dict(array, name=f"{part.name}/{array['name']}", units=units))
        if part.ring is not None:
            entry = ring_expect(part.ring, part.name, [device["name"] for device in part.devices])
            entry["inner"] = _moved(part, entry["inner"])
            entry["centre"] = _moved(part, entry["centre"])
            rings.append(entry)
    rings.append(ring_expect(ring, NAME, [device["name"] for device in devices]))
    return {"cell": NAME, "ports": ports, "devices": devices, "arrays": arrays, "rings": rings}


CELLS = {NAME: build}


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="Write the bandgap cell's schematic, layout and expectations.")
    parser.add_argument("--out", default="build", help="build folder")
    args = parser.parse_args(argv)
    out = Path(args.out)
    print(f"bandgap: building into {out}", flush=True)
    for path in build(out / "devices").write(out):
        print(f"bandgap: wrote {path}", flush=True)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
