"""Delay-cell row with end dummies and shielded control nets."""

import importlib
import tempfile
from pathlib import Path

import klayout.db as db

from lilmatch import kit as kitfacts
from lilmatch.cells import delay_cell
from lilmatch.circuit import Circuit
from lilmatch.layout import build_module
from lilmatch.primitives import Built, PrimitiveError
from lilmatch.placement import RAIL_WIDTH
from lilmatch.primitives.draw import Canvas

CELL = "delay_cell"

# Control bus over the n row (um, from the VSS rail's centre line): shield, VC, shield, VP, shield
LINE_WIDTH = 0.4
BUS = (("VSS", 0.0), ("VC", 0.7), ("VSS", 1.4), ("VP", 2.1), ("VSS", 2.8))

# Second control pair over the row's first cells, for head cells biased from another line
HEAD_BUS = (("VCH", 3.5), ("VSS", 4.2), ("VPH", 4.9), ("VSS", 5.6))

# Bias cells at the row's head: the gap between neighbours keeps their n-wells, which run to each
# cell's edge, the kit's n-well spacing apart; the bus runs on past them for the block's risers
HEAD_CELLS = ("line_decap", "line_bias")
CELL_GAP = 1.3
LANDING = 4.2

# Shield frame past the row's outer cell edges
STRAP_OUTSET = 0.6
STRAP_WIDTH = 0.4
BUS_OUTSET = 0.3

# Half a met2 stub's width, as the cell's router draws it
STUB_HALF = 0.14

# Via stack pads
MET2_PAD = (0.3, 0.4)        # across and along a stub
MET2_TIE = 0.4               # square pad under a via1 and via2 stack
MET3_PAD = 0.4
DROP_WIDTH = 0.3

# Shield ties onto the VSS rail, as fractions of the cell's pitch, kept this far from the IN tie (um)
TIE_AT = (0.25, 0.75)
TIE_CLEAR = 0.8


def _um(box, dbu):
    return (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


class CellPorts:
    """Where the row reaches a built delay cell's nets: its met2 stubs, in cell coordinates."""

    def __init__(self, cell_layout):
        layout, top = cell_layout.layout, cell_layout.cell
        self.dbu = layout.dbu
        self.met1 = db.Region(top.shapes(layout.find_layer(*kitfacts.LAYERS["met1"]))).merged()
        self.via1 = db.Region(top.shapes(layout.find_layer(*kitfacts.LAYERS["via1"])))
        self.met2 = db.Region(top.shapes(layout.find_layer(*kitfacts.LAYERS["met2"]))).merged()
        self.ports = cell_layout.ports
        self.bbox = _um(top.bbox(), self.dbu)

    def stubs(self, net):
        x, y = self.ports[net]
        point = db.Box(round(x / self.dbu) - 1, round(y / self.dbu) - 1, round(x / self.dbu) + 1,
                       round(y / self.dbu) + 1)
        track = self.met1.interacting(db.Region(point))
        stubs = []
        for via in self.via1.overlapping(track).each():
            # Take the stub's own column, as close stubs of one net are filled together
            centre = via.bbox().center()
            half = round(STUB_HALF / self.dbu)
            column = db.Region(db.Box(centre.x - half, -10 ** 9, centre.x + half, 10 ** 9))
            piece = self.met2.interacting(db.Region(via.bbox())) & column
            if not piece.is_empty():
                stubs.append(_um(piece.merged().bbox(), self.dbu))
        return stubs

    def clear_below(self, stub, bottom):
        """True when a drop from STUB down to BOTTOM keeps met2 spacing to the cell's other met2."""
        x = (stub[0] + stub[2]) / 2
        space = kitfacts.RULES["met2.space"] + 0.05
        path = db.Region(db.DBox(x - DROP_WIDTH / 2 - space, bottom - space, x + DROP_WIDTH / 2 + space,
                                 stub[1]).to_itype(self.dbu))
        own = db.Region(db.DBox(*stub).to_itype(self.dbu))
        return (path & (self.met2 - own)).is_empty()


def built_cell(cache_dir, work, name=CELL):
    """Build a cell as lilmatch.build does; return its intent, layout, expectations and GDS path."""
    circuit, cell, expect = build_module(name, importlib.import_module(f"lilmatch.cells.{name}"), cache_dir)
    path = Path(work) / f"{name}.gds"
    cell.write(path)
    return circuit, cell, expect, path


def _check_stages(stages):
    if isinstance(stages, bool) or not isinstance(stages, int):
        raise PrimitiveError(f"stages.type: the stage count must be an integer, got {stages!r}")
    if stages < 2:
        raise PrimitiveError(f"stages.min: a row needs at least 2 stages, got {stages}")


def _intent(name, stages, cell_circuit, taps, head=0, heads=()):
    ports = ["IN", "OUT"] + taps + ["VC", "VP"] + (["VCH", "VPH"] if head else []) + ["VDD", "VSS"]
    circuit = Circuit(name, ports)
    main = {"VC": "VC", "VP": "VP", "VDD": "VDD", "VSS": "VSS"}
    first = {"VC": "VCH", "VP": "VPH", "VDD": "VDD", "VSS": "VSS"} if head else main
    for head_name, head_circuit in heads:
        circuit.place(head_name.upper(), head_circuit, **main)
    circuit.place("DL", cell_circuit, IN="VSS", OUT="DL_OUT", **(first if head else main))
    for stage in range(stages):
        inp = "IN" if stage == 0 else taps[stage - 1]
        out = "OUT" if stage == stages - 1 else taps[stage]
        circuit.place(f"S{stage}", cell_circuit, IN=inp, OUT=out, **(first if stage + 1 < head else main))
    circuit.place("DR", cell_circuit, IN="VSS", OUT="DR_OUT", **main)
    return circuit


def delay_row(stages, cache_dir=None, head=0, bias=False, name=None):
    """STAGES delay cells in one row, IN to OUT, with a tied-off end dummy at each end.

    HEAD cells from the left (the end dummy first) take the second control pair VCH and VPH. With
    BIAS, a line_decap and a line_bias head the row on VC and VP, and the bus, the shields and the
    input run on to the row's left end, where a block lands its control risers and its input.
    """
    _check_stages(stages)
    if isinstance(head, bool) or not isinstance(head, int) or not 0 <= head <= stages:
        raise PrimitiveError(f"head.range: head must be an integer from 0 to {stages}, got {head!r}")
    name = name or f"delay_row_{stages}"
    taps = [f"T{stage}" for stage in range(stages - 1)]
    with tempfile.TemporaryDirectory(prefix="delay_row_") as work:
        cache_dir = cache_dir or Path(work) / "devices"
        cell_circuit, cell_layout, cell_expect, cell_gds = built_cell(cache_dir, work)
        heads = [built_cell(cache_dir, work, head_name) for head_name in (HEAD_CELLS if bias else ())]
        circuit = _intent(name, stages, cell_circuit, taps, head,
                          [(head_name, built[0]) for head_name, built in zip(HEAD_CELLS, heads)])
        canvas = Canvas(name)
        sub = canvas.read_cell(cell_gds, CELL)
        head_subs = [canvas.read_cell(built[3], head_name) for head_name, built in zip(HEAD_CELLS, heads)]
    ports = CellPorts(cell_layout)
    head_ports = [CellPorts(built[1]) for built in heads]

    # Drop the cells' own labels, so only the row's labels name nets
    for cell in [sub] + head_subs:
        for layer in ("met1_label", "met1_pin", "met2_label", "met2_pin", "li_label", "li_pin"):
            cell.shapes(canvas.layer(layer)).clear()

    # Pick the stubs: IN low on the n side, OUT overlapping it, control stubs with a clear way down
    vss_y = ports.ports["VSS"][1]
    vdd_y = ports.ports["VDD"][1]
    lines = BUS + (HEAD_BUS if head else ())
    bus = {net: vss_y + offset for net, offset in lines if net != "VSS"}
    shields = [vss_y + offset for net, offset in lines if net == "VSS"]
    in_stub = min(ports.stubs("IN"), key=lambda s: s[1])

    def overlap(stub):
        return min(stub[3], in_stub[3]) - max(stub[1], in_stub[1])

    out_stub = max((s for s in ports.stubs("OUT") if s[0] != in_stub[0]), key=overlap)
    if overlap(out_stub) < MET2_PAD[1] + 0.2:
        raise PrimitiveError(f"{CELL}: OUT and IN stubs share no height for a met3 hop")
    hop_y = kitfacts.snap((max(out_stub[1], in_stub[1]) + min(out_stub[3], in_stub[3])) / 2)

    def drops_of(cell_ports, cell_name, lowest):
        found = {}
        for net in ("VC", "VP"):
            clear = [s for s in cell_ports.stubs(net) if cell_ports.clear_below(s, lowest[net] - MET2_PAD[1] / 2)]
            if not clear:
                raise PrimitiveError(f"{cell_name}: no {net} stub has a clear met2 way down to the control bus")
            found[net] = max(clear, key=lambda s: s[0])
        return found

    drops = drops_of(ports, CELL, {"VC": bus["VC"], "VP": bus["VP"]})
    head_drops = [drops_of(cell_ports, head_name, {"VC": bus["VC"], "VP": bus["VP"]})
                  for head_name, cell_ports in zip(HEAD_CELLS, head_ports)]
    if not ports.clear_below(in_stub, vss_y - MET2_TIE / 2):
        raise PrimitiveError(f"{CELL}: the IN stub has no clear met2 way down to the VSS rail")
    x_in = (in_stub[0] + in_stub[2]) / 2
    x_out = (out_stub[0] + out_stub[2]) / 2

    # Place the cells by abutment, translation only
    pitch = kitfacts.snap(ports.bbox[2] - ports.bbox[0])
    count = stages + 2
    origins = [round(index * pitch, 4) for index in range(count)]
    for x in origins:
        canvas.place(sub, x, 0.0)
    left, right = ports.bbox[0], origins[-1] + ports.bbox[2]

    # Place the head cells leftwards from the end dummy, a well gap apart, rails on the row's
    head_origins = []
    edge = left
    for head_sub, cell_ports in reversed(list(zip(head_subs, head_ports))):
        x0 = kitfacts.snap(edge - CELL_GAP - cell_ports.bbox[2])
        canvas.place(head_sub, x0, 0.0)
        head_origins.insert(0, x0)
        edge = x0 + cell_ports.bbox[0]
    end = kitfacts.snap(edge - LANDING) if bias else left
    if bias:
        half_rail = RAIL_WIDTH / 2
        canvas.rect("met1", edge, vss_y - half_rail, left, vss_y + half_rail)
        canvas.rect("met1", edge, vdd_y - half_rail, left, vdd_y + half_rail)
        for x0, cell_ports in zip(head_origins, head_ports):
            # Bring each head cell's VDD rail up to the row's in the gap on its right
            rail = cell_ports.ports["VDD"][1]
            x1 = x0 + cell_ports.bbox[2]
            canvas.rect("met1", x1, rail - half_rail, x1 + RAIL_WIDTH, vdd_y + half_rail)

    # Draw the control bus and its shield frame on met3; with a head, the frame stays open on the left
    frame = (left - STRAP_OUTSET - STRAP_WIDTH, right + STRAP_OUTSET + STRAP_WIDTH)
    start = end if bias else frame[0]
    half = LINE_WIDTH / 2
    for y in shields:
        canvas.rect("met3", start, y - half, frame[1], y + half)
    straps = (right + STRAP_OUTSET,) if bias else (frame[0], right + STRAP_OUTSET)
    for x1 in straps:
        canvas.rect("met3", x1, shields[0] - half, x1 + STRAP_WIDTH, shields[-1] + half)
    for net in ("VC", "VP"):
        canvas.rect("met3", end if bias else left - BUS_OUTSET, bus[net] - half, right + BUS_OUTSET, bus[net] + half)
    if head:
        head_end = origins[head] + min((s[0] + s[2]) / 2 for s in drops.values()) - MET3_PAD
        for net in ("VCH", "VPH"):
            canvas.rect("met3", end if bias else left - BUS_OUTSET, bus[net] - half, head_end, bus[net] + half)

    def via_stack(x, y, pad, lower=True):
        """Met2 pad with a via2 to met3, and a via1 to met1 when LOWER."""
        canvas.rect("met2", x - pad[0] / 2, y - pad[1] / 2, x + pad[0] / 2, y + pad[1] / 2)
        canvas.via2(x, y)
        canvas.square("met3", x, y, MET3_PAD)
        if lower:
            canvas.via1(x, y)

    def drop(x, y, stub):
        canvas.rect("met2", x - DROP_WIDTH / 2, y - MET2_PAD[1] / 2, x + DROP_WIDTH / 2, stub[1] + 0.1)
        via_stack(x, y, MET2_PAD, lower=False)

    ties = [kitfacts.snap(pitch * at) for at in TIE_AT]
    ties = [x + TIE_CLEAR if abs(x - x_in) < TIE_CLEAR else x for x in ties]
    label_at = {}
    for index, x0 in enumerate(origins):
        # Tie the shields to the VSS rail
        for x in ties:
            via_stack(x0 + x, vss_y, (MET2_TIE, MET2_TIE))

        # Drop each control net to its stub, the head cells' to the second pair
        for net, stub in drops.items():
            x = x0 + (stub[0] + stub[2]) / 2
            target = net + "H" if index < head else net
            drop(x, bus[target], stub)
            label_at.setdefault(target, (x, (bus[target] + stub[1]) / 2))

        # Tie an end dummy's input to the VSS rail
        if index in (0, count - 1):
            canvas.rect("met2", x0 + x_in - DROP_WIDTH / 2, vss_y - MET2_TIE / 2, x0 + x_in + DROP_WIDTH / 2,
                        in_stub[1] + 0.1)
            canvas.rect("met2", x0 + x_in - MET2_TIE / 2, vss_y - MET2_TIE / 2, x0 + x_in + MET2_TIE / 2,
                        vss_y + MET2_TIE / 2)
            canvas.via1(x0 + x_in, vss_y)

        # Hop from this cell's OUT to the next cell's IN on met3
        # Draw the hops beside the end dummies too, with no via on the dummy, so IN and OUT carry the same wire
        if index < count - 1:
            next_x = origins[index + 1] + x_in
            if index > 0:
                via_stack(x0 + x_out, hop_y, MET2_PAD, lower=False)
            if index < count - 2:
                via_stack(next_x, hop_y, MET2_PAD, lower=False)
            first_x = end if bias and index == 0 else x0 + x_out - MET3_PAD / 2
            canvas.rect("met3", first_x, hop_y - half, next_x + MET3_PAD / 2, hop_y + half)

    # Drop the head cells' control nets to the row's main pair
    for x0, cell_drops in zip(head_origins, head_drops):
        for net, stub in cell_drops.items():
            drop(x0 + (stub[0] + stub[2]) / 2, bus[net], stub)

    # Label the ports
    first, last = origins[1], origins[count - 2]
    at = {"IN": (end + MET3_PAD / 2, hop_y) if bias else (first + x_in, hop_y), "OUT": (last + x_out, hop_y)}
    at.update({tap: (origins[stage + 1] + x_out, hop_y) for stage, tap in enumerate(taps)})
    at.update(label_at)
    layers = {"IN": "met3" if bias else "met2"}
    for net, (x, y) in at.items():
        canvas.label(net, x, y, layers.get(net, "met2"))
    canvas.label("VSS", left + 0.5, vss_y, "met1")
    canvas.label("VDD", left + 0.5, vdd_y, "met1")

    ports = {net: [round(x, 4), round(y, 4), layers.get(net, "met2")] for net, (x, y) in at.items()}
    ports["VSS"] = [round(left + 0.5, 4), round(vss_y, 4), "met1"]
    ports["VDD"] = [round(left + 0.5, 4), round(vdd_y, 4), "met1"]
    ports = {port: ports[port] for port in circuit.ports}
    expect = _expectations(name, ports, cell_expect, origins, pitch, (left, right),
                           [(head_name.upper(), built[2], x0) for head_name, built, x0 in zip(HEAD_CELLS, heads, head_origins)])
    facts = {
        "origins": origins, "pitch": pitch, "x_in": x_in, "x_out": x_out, "hop_y": hop_y, "bus": bus,
        "shields": shields, "line_width": LINE_WIDTH, "end": end, "left": left, "right": right, "frame": frame,
        "head_origins": head_origins, "vss_y": vss_y, "vdd_y": vdd_y,
        "control": cell_expect["ports"]["VC"], "tie": cell_expect["ports"]["IN"],
        "bbox": ports_bbox(canvas),
    }
    return Built(name, circuit, canvas, expect, facts)


def ports_bbox(canvas):
    box = canvas.top.dbbox()
    return (box.left, box.bottom, box.right, box.top)


def _expectations(name, ports, cell_expect, origins, pitch, span, heads=()):
    # List the devices of every instance, boxes offset to where it sits
    instances = ["DL"] + [f"S{stage}" for stage in range(len(origins) - 2)] + ["DR"]
    placed = [(instance, cell_expect, x0) for instance, x0 in zip(instances, origins)] + list(heads)
    devices = []
    for instance, expect, x0 in placed:
        for device in expect["devices"]:
            box = device["box"]
            devices.append(dict(device, name=f"{instance}/{device['name']}",
                                box=[round(box[0] + x0, 4), box[1], round(box[2] + x0, 4), box[3]]))
    cell_in = cell_expect["ports"]["IN"]
    return {
        "cell": name,
        "ports": ports,
        "devices": devices,
        "pairs": [],
        "rows": [{
            "name": "line", "cell": CELL, "count": len(origins), "origin": [origins[0], 0.0],
            "pitch": pitch, "orientation": "R0",
            "tie": {"point": [cell_in[0], cell_in[1]], "layer": cell_in[2], "net": "VSS"},
        }],
        "shields": {
            "layer": "met3", "ground": "VSS", "nets": ["VC", "VP"],
            "span": [round(span[0], 4), round(span[1], 4)],
        },
    }


CELLS = {
    "delay_row_4": lambda cache_dir: delay_row(4, cache_dir),
    "delay_row_18": lambda cache_dir: delay_row(18, cache_dir),
}
