"""VDL fine stage layout."""

import tempfile
from pathlib import Path

import klayout.db as db

from lilmatch import kit as kitfacts
from lilmatch.cells import vdl_fine
from lilmatch.primitives import Built, PrimitiveError
from lilmatch.primitives.delay_row import LANDING, MET3_PAD, built_cell, delay_row
from lilmatch.primitives.draw import Canvas
from lilmatch.primitives.rings import draw_ring, ring_expect

NAME = "vdl_fine"
STAGES = vdl_fine.STAGES

# Rows: input dummy, 16 stages and output dummy between the end dummies; the end dummy and the
# input dummy take the fast line's control
ROW_STAGES = STAGES + 2
HEAD = 2

# Gap between the arbiters' ends and the rows' VDD edges, past the kit's n-well spacing (um)
ROW_GAP = 1.6

# Via stacks
PAD = 0.4                 # met2 and met4 pads
MET3_AREA_PAD = 0.5       # a met3 pad alone, at the kit's minimum met3 area
MET1_PAD = 0.32
PIN_WIDTH = 0.26          # met1 from an arbiter's input to its tap stack
TAP_WIDTH = 0.4           # met4 tap wires
MET2_SPACE = kitfacts.RULES["met2.space"]

# Control risers on met4 over the rows' left ends: shield, VCF, shield, VPF, shield
RISER_PITCH = 0.7
RISER_WIDTH = 0.4
RISERS = ("VSS", "VCF", "VSS", "VPF", "VSS")

# Q outputs on met4 over a VSS plane on met3 that covers the arbiters
Q_PITCH = 0.7
Q_WIDTH = 0.3
Q_CLEAR = 0.8             # from a Q stack to the nearest track
PLANE_HALF = 13.2         # half height of the plane about the mirror axis
PLANE_HOLE = 0.5          # plane clear of a stack's met3 pad
TIES = 3                  # plane ties to each arbiter's VSS rail, and their mirror images

# Rings and ports
RING_MARGIN = 0.75        # content to the ring's inner box, so no n-well comes near the ring's
LEAD = 2.6                # port leads past the ring's inner box
BRIDGE_PITCH = 20.0       # met1 bridges from a row's VSS rail to the p-tap ring
SUPPLY_TIES = (-10.0, 10.0)


def _r270(ax, ay, x, y):
    """A point of a cell placed rotated by 270 degrees at (AX, AY)."""
    return ax + y, ay - x


class Arbiter:
    """The built arbiter: its layout facts in its own coordinates."""

    def __init__(self, cell_layout, expect):
        layout, top = cell_layout.layout, cell_layout.cell
        self.dbu = layout.dbu
        self.region = {name: db.Region(top.begin_shapes_rec(layout.find_layer(*kitfacts.LAYERS[name]))).merged()
                       for name in ("met1", "via1", "met2")}
        self.ports = cell_layout.ports
        self.expect = expect
        self.bbox = top.dbbox()

    def net_met1(self, net):
        x, y = self.ports[net]
        probe = db.Region(db.Box(round(x / self.dbu) - 1, round(y / self.dbu) - 1, round(x / self.dbu) + 1,
                                 round(y / self.dbu) + 1))
        return self.region["met1"].interacting(probe)

    def via1_fits(self, net, x):
        """True when a via1 at X on NET's port line sits on its met1 and its met2 pad clears the cell's met2."""
        metal = self.net_met1(net)
        y = round(self.ports[net][1] / self.dbu)
        x = round(x / self.dbu)
        via = kitfacts.RULES["via1.size"] / 2
        along = round((via + kitfacts.RULES["via1.met1_enc_end"]) / self.dbu)
        across = round((via + kitfacts.RULES["via1.met1_enc"]) / self.dbu)
        reach = round((PAD / 2 + MET2_SPACE) / self.dbu)
        if not (db.Region(db.Box(x - along, y - across, x + along, y + across)) - metal).is_empty():
            return False
        return (self.region["met2"] & db.Region(db.Box(x - reach, y - reach, x + reach, y + reach))).is_empty()

    def met2_landings(self, net):
        """Points on NET's met2 stubs where a via2 sits with the kit's met2 enclosure (um)."""
        vias = self.region["via1"].interacting(self.net_met1(net))
        metal = self.region["met2"].interacting(vias)
        via = kitfacts.RULES["via2.size"] / 2
        wide = round((via + kitfacts.RULES["via2.met2_enc_end"]) / self.dbu)
        narrow = round((via + kitfacts.RULES["via2.met2_enc"]) / self.dbu)
        box = metal.bbox()
        step = round(0.05 / self.dbu)
        found = []
        for x in range(box.left, box.right + 1, step):
            for y in range(box.bottom, box.top + 1, step):
                for dx, dy in ((narrow, wide), (wide, narrow)):
                    if (db.Region(db.Box(x - dx, y - dy, x + dx, y + dy)) - metal).is_empty():
                        found.append((x * self.dbu, y * self.dbu))
                        break
        x_port, y_port = self.ports[net]
        found.sort(key=lambda point: abs(point[0] - x_port) + abs(point[1] - y_port))
        return found


def _mirror_axis(expect):
    """The axis of the arbiter's two halves: the middle of each tap buffer device and its mirror image."""
    boxes = {device["name"]: device["box"] for device in expect["devices"]}
    middles = {round((boxes[name][0] + boxes[name][2] + boxes[twin][0] + boxes[twin][2]) / 4, 4)
               for name, twin in ((name, name.replace("XBA/", "XBB/")) for name in boxes if name.startswith("XBA/"))
               if twin in boxes}
    if len(middles) != 1:
        raise PrimitiveError(f"arbiter: its tap buffers give no single mirror axis ({sorted(middles)})")
    return middles.pop()


def _read(canvas, path, name):
    """Read a cell's GDS into the block, sharing the subcells that an earlier cell brought in."""
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.SkipNewCell
    canvas.layout.read(str(path), options)
    cell = canvas.layout.cell(name)
    if cell is None:
        raise PrimitiveError(f"{path}: no cell {name}")
    canvas.subcells[name] = cell
    return cell


def _stack(canvas, x, y, top="met4", pad=True):
    """Pads and vias from met1 up to TOP at (x, y); without PAD, the via1 lands on met1 already there."""
    canvas.square("met2", x, y, PAD)
    if pad:
        canvas.square("met1", x, y, MET1_PAD)
    canvas.via1(x, y)
    canvas.via2(x, y)
    canvas.square("met3", x, y, MET3_AREA_PAD)
    if top == "met4":
        canvas.via3(x, y)
        canvas.square("met4", x, y, PAD)


def _hole(region, x, y, dbu):
    half = round((MET3_AREA_PAD / 2 + PLANE_HOLE) / dbu)
    return region - db.Region(db.Box(round(x / dbu) - half, round(y / dbu) - half, round(x / dbu) + half,
                                     round(y / dbu) + half))


def build(cache_dir=None) -> Built:
    """Lay out the fine stage; return its intent, layout and expectations."""
    with tempfile.TemporaryDirectory(prefix="vdl_fine_") as work:
        cache_dir = cache_dir or Path(work) / "devices"
        rows = {line: delay_row(ROW_STAGES, cache_dir, head=HEAD, bias=True, name=f"{line}_line")
                for line in ("slow", "fast")}
        _, arbiter_layout, arbiter_expect, arbiter_gds = built_cell(cache_dir, work, "arbiter")
        canvas = Canvas(NAME)
        for line, row in rows.items():
            path = Path(work) / f"{line}_line.gds"
            row.canvas.write(path)
            _read(canvas, path, f"{line}_line")
        arbiter_sub = _read(canvas, arbiter_gds, "arbiter")
    arbiter = Arbiter(arbiter_layout, arbiter_expect)
    for layer in ("met1_label", "met1_pin", "met2_label", "met2_pin", "li_label", "li_pin"):
        arbiter_sub.shapes(canvas.layer(layer)).clear()
    facts = rows["slow"].facts
    dbu = canvas.layout.dbu

    # Place the arbiters about the mirror axis y = 0, A towards the slow row, then the rows
    ay = _mirror_axis(arbiter_expect)
    a_pin = arbiter.ports["A"]
    b_pin = (round(2 * ay - a_pin[0], 4), a_pin[1])
    top_end = _r270(0.0, ay, arbiter.bbox.left, 0.0)[1]
    bottom_end = _r270(0.0, ay, arbiter.bbox.right, 0.0)[1]
    cell_top = facts["bbox"][3]
    y_slow = kitfacts.snap(top_end + ROW_GAP + cell_top)
    y_fast = -y_slow
    taps = [facts["origins"][stage + 1] + facts["x_out"] for stage in range(1, STAGES + 1)]
    origins = [kitfacts.snap(x - a_pin[1]) for x in taps]
    for x in origins:
        canvas.top.insert(db.CellInstArray(arbiter_sub.cell_index(), db.Trans(db.Trans.R270, round(x / dbu),
                                                                              round(ay / dbu))))
    slow_cell, fast_cell = canvas.subcells["slow_line"], canvas.subcells["fast_line"]
    canvas.top.insert(db.CellInstArray(slow_cell.cell_index(), db.Trans(db.Trans.M0, 0, round(y_slow / dbu))))
    canvas.top.insert(db.CellInstArray(fast_cell.cell_index(), db.Trans(db.Trans.R0, 0, round(y_fast / dbu))))

    def slow_y(y):
        return y_slow - y

    def fast_y(y):
        return y_fast + y

    # Run each tap down or up to its arbiter input on met4, through a stack in the gap
    gap_slow = (top_end + slow_y(cell_top)) / 2
    stack_y = kitfacts.snap(gap_slow)
    hop = facts["hop_y"]
    for stage, (x, x0) in enumerate(zip(taps, origins)):
        for line, y_row, y_stack, pin in (("S", slow_y(hop), stack_y, a_pin), ("F", fast_y(hop), -stack_y, b_pin)):
            pin_y = _r270(x0, ay, *pin)[1]
            canvas.via3(x, y_row)
            canvas.rect("met4", x - TAP_WIDTH / 2, min(y_row, y_stack) - PAD / 2, x + TAP_WIDTH / 2,
                        max(y_row, y_stack) + PAD / 2)
            _stack(canvas, x, y_stack)
            canvas.rect("met1", x - PIN_WIDTH / 2, min(pin_y, y_stack) - PIN_WIDTH / 2, x + PIN_WIDTH / 2,
                        max(pin_y, y_stack) + PIN_WIDTH / 2)
            canvas.label(f"T{line}[{stage}]", x, y_stack, "met2")

    # Join each arbiter's VDD rail to both rows' VDD rails
    rail = kitfacts.RULES["met1.width"]
    vdd_cell_y = arbiter.ports["VDD"][1]
    half_rail = 0.24
    for x0 in origins:
        x = _r270(x0, ay, 0.0, vdd_cell_y)[0]
        canvas.rect("met1", x - half_rail, slow_y(facts["vdd_y"]), x + half_rail, top_end - rail)
        canvas.rect("met1", x - half_rail, bottom_end + rail, x + half_rail, fast_y(facts["vdd_y"]))

    # Find where each arbiter's Q and VSS can rise, the same in every arbiter
    q_points = arbiter.met2_landings("Q")
    if not q_points:
        raise PrimitiveError("arbiter: no clear place on Q for a via stack")
    q_cell = q_points[0]
    ties = []
    y = PLANE_HALF - 1.0
    while y > 1.0 and len(ties) < TIES:
        if all(arbiter.via1_fits("VSS", ay + sign * y) for sign in (-1, 1)):
            ties.append(y)
            y -= 3.0
        else:
            y = round(y - 0.05, 4)
    if len(ties) < TIES:
        raise PrimitiveError(f"arbiter: only {len(ties)} mirrored places on its VSS rail for plane ties")

    # Cover the arbiters with a VSS plane on met3, tied to each arbiter's VSS rail
    right_edge = facts["right"]
    inner = [facts["end"] - RING_MARGIN, fast_y(0.0) + facts["bbox"][1] - RING_MARGIN,
             facts["bbox"][2] + RING_MARGIN, slow_y(facts["bbox"][1]) + RING_MARGIN]
    inner = [kitfacts.snap(value) for value in inner]
    ring = draw_ring(canvas, "dnw", tuple(inner))
    ring_right = ring.inside.centre[2]
    plane = db.Region(db.DBox(origins[0] - 1.0, -PLANE_HALF, ring_right + PAD / 2, PLANE_HALF).to_itype(dbu))
    q_stacks = []
    for x0 in origins:
        qx, qy = _r270(x0, ay, *q_cell)
        q_stacks.append((qx, qy))
        plane = _hole(_hole(plane, qx, qy, dbu), qx, -qy, dbu)
        vss_x = _r270(x0, ay, 0.0, arbiter.ports["VSS"][1])[0]
        for y in ties:
            for tie_y in (y, -y):
                _stack(canvas, vss_x, tie_y, top="met3", pad=False)
    canvas.top.shapes(canvas.layer("met3")).insert(plane)

    # Tie the plane to the p-tap ring, and the rows' VDD rails to the n-well ring, at the right
    bar = right_edge + 0.2
    for y in (slow_y(facts["vdd_y"]), fast_y(facts["vdd_y"])):
        canvas.rect("met1", right_edge - 0.1, y - half_rail, bar + 2 * half_rail, y + half_rail)
    canvas.rect("met1", bar, fast_y(facts["vdd_y"]) - half_rail, bar + 2 * half_rail, slow_y(facts["vdd_y"]) + half_rail)
    for y in SUPPLY_TIES:
        _stack(canvas, ring_right, y, top="met3")
        x_well = ring.centre[2]
        canvas.square("met1", bar + half_rail, y + 3.0, MET1_PAD)
        canvas.via1(bar + half_rail, y + 3.0)
        canvas.via1(x_well, y + 3.0)
        canvas.square("met1", x_well, y + 3.0, MET1_PAD)
        canvas.rect("met2", bar + half_rail - PAD / 2, y + 3.0 - PAD / 2, x_well + PAD / 2, y + 3.0 + PAD / 2)

    # Bring each Q up to its own met4 track and out past the ring on the right
    x_out = inner[2] + LEAD
    tracks = {}
    for stage, (qx, qy) in enumerate(q_stacks):
        y = kitfacts.snap(qy + Q_CLEAR + (STAGES - 1 - stage) * Q_PITCH)
        tracks[stage] = y
        canvas.via2(qx, qy)
        canvas.square("met3", qx, qy, MET3_AREA_PAD)
        canvas.via3(qx, qy)
        canvas.square("met4", qx, qy, PAD)
        canvas.rect("met4", qx - Q_WIDTH / 2, qy - PAD / 2, qx + Q_WIDTH / 2, y + Q_WIDTH / 2)
        canvas.rect("met4", qx - Q_WIDTH / 2, y - Q_WIDTH / 2, x_out, y + Q_WIDTH / 2)
        canvas.label(f"Q[{stage}]", x_out - 0.2, y, "met4")

    # Tie the rows' VSS rails to the p-tap ring along their outer edges
    for y_rail, y_ring in ((slow_y(facts["vss_y"]), ring.inside.centre[3]), (fast_y(facts["vss_y"]), ring.inside.centre[1])):
        x = facts["end"] + LANDING + 1.0
        while x < right_edge:
            canvas.rect("met1", x - 0.2, min(y_rail, y_ring), x + 0.2, max(y_rail, y_ring))
            x += BRIDGE_PITCH

    # Raise VCF and VPF from the fast row's head to the slow row's head, between VSS risers
    bus, shields = facts["bus"], facts["shields"]
    landing = {"VCF": [fast_y(bus["VC"]), fast_y(bus["VCH"]), slow_y(bus["VCH"])],
               "VPF": [fast_y(bus["VP"]), fast_y(bus["VPH"]), slow_y(bus["VPH"])],
               "VSS": [fast_y(y) for y in shields] + [slow_y(y) for y in shields]}
    low, high = fast_y(shields[0]) - facts["line_width"] / 2, slow_y(shields[0]) + facts["line_width"] / 2
    for index, net in enumerate(RISERS):
        x = kitfacts.snap(facts["end"] + RISER_PITCH / 2 + index * RISER_PITCH)
        canvas.rect("met4", x - RISER_WIDTH / 2, low, x + RISER_WIDTH / 2, high)
        for y in landing[net]:
            canvas.via3(x, y)

    # Lead the inputs and controls out past the ring on the left
    x_in = inner[0] - LEAD
    half = facts["line_width"] / 2
    leads = {"START": slow_y(facts["hop_y"]), "STOP": fast_y(facts["hop_y"]), "VCS": slow_y(bus["VC"]),
             "VCF": fast_y(bus["VC"])}
    for net, y in leads.items():
        canvas.rect("met3", x_in, y - half, facts["end"] + MET3_PAD / 2, y + half)
        canvas.label(net, x_in + 0.2, y, "met3")

    ports = {net: [round(x_in + 0.2, 4), round(y, 4), "met3"] for net, y in leads.items()}
    ports.update({f"Q[{stage}]": [round(x_out - 0.2, 4), round(y, 4), "met4"] for stage, y in tracks.items()})
    ports["VDD"] = [ring.port[0], ring.port[1], "met1"]
    ports["VSS"] = [ring.inside.port[0], ring.inside.port[1], "met1"]
    circuit = vdl_fine.circuit()
    ports = {port: ports[port] for port in circuit.ports}
    places = {"y_slow": y_slow, "y_fast": y_fast, "arbiters": origins, "ay": ay, "taps": taps, "stack_y": stack_y,
              "inner": inner}
    expect = _expectations(ports, rows, arbiter_expect, places, ring, facts)
    return Built(NAME, circuit, canvas, expect, places)


def _expectations(ports, rows, arbiter_expect, places, ring, facts):
    """Devices of every instance with boxes where they sit, the rows, the ring, shields and taps."""
    devices = []
    y_slow, y_fast, ay = places["y_slow"], places["y_fast"], places["ay"]
    for line, prefix in (("slow", "S"), ("fast", "F")):
        for device in rows[line].expect["devices"]:
            x1, y1, x2, y2 = device["box"]
            box = [x1, y_slow - y2, x2, y_slow - y1] if line == "slow" else [x1, y_fast + y1, x2, y_fast + y2]
            devices.append(dict(device, name=f"{prefix}/{device['name']}", box=[round(v, 4) for v in box]))
    for stage, x0 in enumerate(places["arbiters"]):
        for device in arbiter_expect["devices"]:
            x1, y1, x2, y2 = device["box"]
            box = [x0 + y1, ay - x2, x0 + y2, ay - x1]
            devices.append(dict(device, name=f"A{stage}/{device['name']}", box=[round(v, 4) for v in box],
                                axis="y"))
    row_common = {"cell": "delay_cell", "count": ROW_STAGES + 2, "pitch": facts["pitch"],
                  "tie": {"point": facts["tie"][:2], "layer": facts["tie"][2], "net": "VSS"},
                  "control": {"point": facts["control"][:2], "layer": facts["control"][2]}}
    bus = facts["bus"]
    span = [round(facts["left"], 4), round(facts["right"], 4)]
    head_span = [round(facts["left"], 4), round(facts["origins"][HEAD] - 0.5, 4)]
    x_probe = round(facts["left"] + 1.0, 4)

    def shield(name, line_span, points):
        return {"name": name, "layer": "met3", "ground": "VSS", "nets": list(points), "span": line_span,
                "points": {net: [x_probe, round(y, 4), "met3"] for net, y in points.items()}}

    shields = [
        shield("slow", span, {"VCS": y_slow - bus["VC"], "VPS": y_slow - bus["VP"]}),
        shield("slow head", head_span, {"VCF": y_slow - bus["VCH"], "VPF": y_slow - bus["VPH"]}),
        shield("fast", span, {"VCF": y_fast + bus["VC"], "VPF": y_fast + bus["VP"]}),
        shield("fast head", head_span, {"VCF": y_fast + bus["VCH"], "VPF": y_fast + bus["VPH"]}),
    ]
    return {
        "cell": NAME,
        "ports": ports,
        "devices": devices,
        "pairs": [],
        "rings": [ring_expect(ring, "dnw", [device["name"] for device in devices])],
        "rows": [dict(row_common, name="slow", origin=[0.0, y_slow], orientation="M0"),
                 dict(row_common, name="fast", origin=[0.0, y_fast], orientation="R0")],
        "shields": shields,
        "wires": [{"name": f"taps {stage}", "nets": [f"TS[{stage}]", f"TF[{stage}]"]} for stage in range(STAGES)],
    }


CELLS = {NAME: build}


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="Write the fine stage's schematic, layout and expectations.")
    parser.add_argument("--out", default="build", help="build folder")
    args = parser.parse_args(argv)
    out = Path(args.out)
    print(f"vdl_fine: building into {out}", flush=True)
    for path in build(out / "devices").write(out):
        print(f"vdl_fine: wrote {path}", flush=True)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
