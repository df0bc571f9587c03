"""Guard ring drawing, cells and rules."""

import json
from pathlib import Path

import klayout.db as db
import pytest

from conftest import log
from lilmatch import check
from lilmatch.primitives import PrimitiveError, draw, rings

CASES = Path(__file__).resolve().parent / "cases"
SIZES = {"s": (0.0, 0.0, 10.0, 6.0), "l": (0.0, 0.0, 40.0, 20.0)}
SMALL = (0.0, 0.0, 4.0, 3.0)
PITCH = check.RING_CONTACT_PITCH_UM
STEP = check.GRID_UM


# Helpers

def ring_cell(kind, inner=SMALL, name="ring"):
    canvas = draw.Canvas(name)
    ring = rings.draw_ring(canvas, kind, inner)
    expect = {"cell": name, "ports": {ring.net: [ring.port[0], ring.port[1], "met1"]}, "devices": [],
              "rings": [rings.ring_expect(ring, name)]}
    return canvas, ring, expect


def report_of(canvas, expect, tmp_path):
    path = tmp_path / f"{canvas.name}.gds"
    canvas.write(path)
    report = check.check_cell(path, json.loads(json.dumps(expect)))
    assert not report.input_error, report.input_error
    return report


def rows(report, rule, item=None):
    return [row for row in report.rows if row.rule == rule and (item is None or row.item == item)]


def one(report, rule, item):
    found = rows(report, rule, item)
    assert len(found) == 1, f"{rule} {item}: {len(found)} rows\n{report.text()}"
    return found[0]


def region(canvas, layer):
    return db.Region(canvas.top.shapes(canvas.layer(layer)))


def replace(canvas, layer, shapes):
    canvas.top.shapes(canvas.layer(layer)).clear()
    canvas.top.shapes(canvas.layer(layer)).insert(shapes)


def cut(canvas, layer, x1, y1, x2, y2):
    replace(canvas, layer, region(canvas, layer) - db.Region(draw.box(x1, y1, x2, y2)))


def centres(canvas, layer):
    return sorted((round(p.bbox().center().x / 1000, 4), round(p.bbox().center().y / 1000, 4))
                  for p in region(canvas, layer).each())


def redraw_side(canvas, ring, side, positions):
    """Replace the licons of one side (bottom or left) by licons at POSITIONS along it."""
    x1, y1 = ring.centre[0], ring.centre[1]
    half = ring.width / 2
    if side == "bottom":
        cut(canvas, "licon", x1 + half, y1 - half, ring.centre[2] - half, y1 + half)
        points = [(position, y1) for position in positions]
    else:
        cut(canvas, "licon", x1 - half, y1 + half, x1 + half, ring.centre[3] - half)
        points = [(x1, position) for position in positions]
    for x, y in points:
        canvas.square("licon", x, y, 0.17)


def pitched(start, stop, gap_at=None, gap=PITCH):
    """Positions from START at the ring pitch up to STOP, with one wider GAP after index GAP_AT."""
    positions, position, index = [], start, 0
    while position <= stop + 1e-9:
        positions.append(round(position, 4))
        position += gap if index == gap_at else PITCH
        index += 1
    return positions


def hole(ring):
    half = ring.width / 2
    return (ring.centre[0] + half, ring.centre[1] + half, ring.centre[2] - half, ring.centre[3] - half)


# Drawing

@pytest.mark.parametrize("size", SIZES)
@pytest.mark.parametrize("kind", rings.KINDS)
def test_draw_ring_geometry(kind, size):
    inner = SIZES[size]
    log(f"draw_ring {kind} around {inner}")
    canvas = draw.Canvas("geometry")
    ring = rings.draw_ring(canvas, kind, inner)
    assert ring.kind == kind and ring.net == rings.NETS[kind] and ring.width == 0.17
    assert ring.inner == inner

    # Tap keeps the diffusion spacing from the inner box
    tap = ring.inside or ring
    assert round(inner[0] - (tap.centre[0] + tap.width / 2), 4) == 0.27
    extent = canvas.extent()
    assert all(abs(a - b) < 1e-6 for a, b in zip(extent, ring.outer)), (extent, ring.outer)

    # Every contact lies on the grid at the kit's pitch along its side
    for layer, pitch in (("licon", PITCH), ("mcon", rings.MCON_PITCH / 1000)):
        points = centres(canvas, layer)
        assert all(abs(v / STEP - round(v / STEP)) < 1e-6 for point in points for v in point)
        bottom = sorted(x for x, y in points if y == tap.centre[1])
        gaps = {round(b - a, 4) for a, b in zip(bottom, bottom[1:])}
        assert gaps == {pitch}, (layer, gaps)
        middle = (hole(tap)[0] + hole(tap)[2]) / 2
        assert abs((bottom[0] + bottom[-1]) / 2 - middle) <= STEP / 2 + 1e-9
    log(f"  outer {ring.outer}, {len(centres(canvas, 'licon'))} licons")

    if kind == "nwell":
        assert ring.well == ring.outer
        assert round(ring.well[0] - (ring.centre[0] - 0.085), 4) == -0.18
    if kind == "dnw":
        assert ring.inside.kind == "ptap" and ring.inside.net == "VSS"
        assert round(ring.dnw[0] - ring.well[0], 4) == 0.4
        well_hole = ring.inside.centre[0] - 0.085 - 0.13
        assert round(well_hole - ring.dnw[0], 4) == 1.03


@pytest.mark.parametrize("kind, inner", [("dnw", (1.005, 2.5, 7.3, 4.0)), ("dnw", (0.0, 0.0, 0.13, 0.13)),
                                         ("ptap", (0.0, 0.0, 0.09, 0.09)), ("nwell", (-3.0, -2.0, -1.0, 5.555))])
def test_draw_ring_odd_boxes_pass_the_rules(kind, inner, tmp_path):
    log(f"{kind} ring around {inner}")
    canvas, ring, expect = ring_cell(kind, inner)
    report = report_of(canvas, expect, tmp_path)
    assert report.ok, report.text()


@pytest.mark.parametrize("kind, inner", [("ptap", (0.0, 0.0, 0.085, 1.0)), ("nwell", (0.0, 0.0, 1.0, 0.085)),
                                         ("dnw", (0.0, 0.0, 1.0, 0.125))])
def test_draw_ring_refuses_a_box_under_the_smallest(kind, inner):
    log(f"{kind} ring around {inner}, one grid step under its smallest box")
    with pytest.raises(PrimitiveError, match="ring.small"):
        rings.draw_ring(draw.Canvas("small"), kind, inner)


@pytest.mark.parametrize("inner, reason", [
    ((0.0, 0.0, 0.0, 3.0), "ring.empty"),
    ((0.0, 3.0, 4.0, 3.0), "ring.empty"),
    ((4.0, 0.0, 0.0, 3.0), "ring.inverted"),
    ((0.0, 3.0, 4.0, 0.0), "ring.inverted"),
    ((0.0, 0.0, 4.001, 3.0), "ring.grid"),
    ((0.0, 0.0, 4.0), "ring.inner"),
    ((0.0, 0.0, "4", 3.0), "ring.inner"),
    ((0.0, 0.0, float("nan"), 3.0), "ring.inner"),
])
def test_draw_ring_refuses_bad_boxes(inner, reason):
    log(f"draw_ring around {inner}: {reason}")
    with pytest.raises(PrimitiveError, match=reason):
        rings.draw_ring(draw.Canvas("bad"), "ptap", inner)


def test_draw_ring_refuses_unknown_kind_and_bad_net():
    log("draw_ring kind pwell, net ''")
    with pytest.raises(PrimitiveError, match="ring.kind"):
        rings.draw_ring(draw.Canvas("bad"), "pwell", SMALL)
    with pytest.raises(PrimitiveError, match="ring.net"):
        rings.draw_ring(draw.Canvas("bad"), "ptap", SMALL, net="")


def test_draw_ring_label_and_net():
    log("ptap ring on net GND, then without a label")
    canvas = draw.Canvas("labels")
    ring = rings.draw_ring(canvas, "ptap", SMALL, net="GND")
    texts = [s.text_string for s in canvas.top.shapes(canvas.layer("met1_label")).each()]
    assert texts == ["GND"] and ring.net == "GND"
    canvas = draw.Canvas("labels")
    rings.draw_ring(canvas, "ptap", SMALL, label=False)
    assert canvas.top.shapes(canvas.layer("met1_label")).is_empty()


# Sign-off cells

@pytest.fixture(scope="module")
def built(device_cache):
    return {name: builder(device_cache) for name, builder in rings.CELLS.items()}


def test_cells_are_listed(built):
    log(f"ring cells: {sorted(built)}")
    assert sorted(built) == sorted(f"ring_{kind}_{size}" for kind in rings.KINDS for size in ("s", "l"))


@pytest.mark.parametrize("name", [f"ring_{kind}_{size}" for kind in rings.KINDS for size in ("s", "l")])
def test_cell_netlist_and_rules(name, built, tmp_path):
    log(f"{name}: netlist and rule report")
    cell = built[name]
    spice, gds, expect = cell.write(tmp_path)
    text = spice.read_text()
    ports = {"ptap": "D G VSS", "nwell": "D G VDD", "dnw": "D G VDD VSS"}[name.split("_")[1]]
    assert f".subckt {name} {ports}\n" in text
    model = "pfet" if "nwell" in name else "nfet"
    net = "VDD" if "nwell" in name else "VSS"
    assert f"XM1 D G {net} {net} sky130_fd_pr__{model}_01v8 w=1 l=0.15 nf=1" in text
    report = check.check_cell(gds, check.load_expectations(expect))
    log(f"  {len(report.rows)} rows, {len(report.failures)} FAIL")
    assert report.ok, report.text()
    wanted = {"ring.closed", "ring.contacts", "ring.ends", "ring.metal", "ring.implant", "ring.devices"}
    wanted |= {"nwell": {"ring.well"}, "dnw": {"ring.well", "ring.dnw"}}.get(name.split("_")[1], set())
    assert wanted <= {row.rule for row in report.rows}


# Rules: closed ring

@pytest.mark.parametrize("gap", [STEP, PITCH])
@pytest.mark.parametrize("kind", rings.KINDS)
def test_ring_gap_fails_closed(kind, gap, tmp_path):
    log(f"{kind} ring with a {gap} um gap in its bottom tap")
    canvas, ring, expect = ring_cell(kind)
    x, y = 2.0, ring.centre[1]
    assert report_of(canvas, expect, tmp_path).ok
    cut(canvas, "tap", x, y - 0.1, x + gap, y + 0.1)
    report = report_of(canvas, expect, tmp_path)
    assert one(report, "ring.closed", "ring").status == "FAIL"


def test_dnw_inside_gap_fails(tmp_path):
    log("dnw ring with a cut p-tap ring inside")
    canvas, ring, expect = ring_cell("dnw")
    y = ring.inside.centre[1]
    cut(canvas, "tap", 2.0, y - 0.1, 2.0 + STEP, y + 0.1)
    report = report_of(canvas, expect, tmp_path)
    assert one(report, "ring.closed", "ring/inside").status == "FAIL"
    assert one(report, "ring.dnw", "ring inside").status == "FAIL"
    assert one(report, "ring.closed", "ring").status == "PASS"


# Rules: contacts and ends

def test_one_missing_contact_fails(tmp_path):
    canvas, ring, expect = ring_cell("ptap")
    bottom = [x for x, y in centres(canvas, "licon") if y == ring.centre[1]]
    x = bottom[len(bottom) // 2]
    log(f"licon at ({x}, {ring.centre[1]}) removed")
    cut(canvas, "licon", x - 0.085, ring.centre[1] - 0.085, x + 0.085, ring.centre[1] + 0.085)
    row = one(report_of(canvas, expect, tmp_path), "ring.contacts", "ring licon")
    assert row.status == "FAIL" and round(row.value, 4) == 2 * PITCH and "bottom" in row.note


@pytest.mark.parametrize("gap, passed", [(PITCH + STEP, True), (PITCH + 2 * STEP, False)])
def test_contact_gap_at_limit(gap, passed, tmp_path):
    log(f"one licon gap of {gap} um on the bottom side")
    canvas, ring, expect = ring_cell("ptap")
    h = hole(ring)
    redraw_side(canvas, ring, "bottom", pitched(h[0] + 0.3, h[2] - 0.3, gap_at=3, gap=gap))
    row = one(report_of(canvas, expect, tmp_path), "ring.contacts", "ring licon")
    assert (row.status == "PASS") == passed and abs(row.value - gap) < 1e-6, row


@pytest.mark.parametrize("bottom, left", [(PITCH + 2 * STEP, PITCH + STEP), (PITCH + STEP, PITCH + 2 * STEP)])
def test_contacts_report_the_widest_gap_of_two_sides(bottom, left, tmp_path):
    log(f"licon gaps: bottom {bottom}, left {left}")
    canvas, ring, expect = ring_cell("ptap")
    h = hole(ring)
    redraw_side(canvas, ring, "bottom", pitched(h[0] + 0.3, h[2] - 0.3, gap_at=2, gap=bottom))
    redraw_side(canvas, ring, "left", pitched(h[1] + 0.3, h[3] - 0.3, gap_at=1, gap=left))
    row = one(report_of(canvas, expect, tmp_path), "ring.contacts", "ring licon")
    worst, side = max((bottom, "bottom"), (left, "left"))
    assert row.status == "FAIL" and abs(row.value - worst) < 1e-6 and f"on the {side} side" in row.note, row


def test_side_without_contacts_fails(tmp_path):
    log("every licon of the left side removed")
    canvas, ring, expect = ring_cell("nwell")
    redraw_side(canvas, ring, "left", [])
    row = one(report_of(canvas, expect, tmp_path), "ring.contacts", "ring licon")
    assert row.status == "FAIL" and row.value == "none on left"


def test_missing_mcon_fails(tmp_path):
    canvas, ring, expect = ring_cell("ptap")
    x, y = [point for point in centres(canvas, "mcon") if point[1] == ring.centre[1]][2]
    log(f"mcon at ({x}, {y}) removed")
    cut(canvas, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    row = one(report_of(canvas, expect, tmp_path), "ring.contacts", "ring mcon")
    assert row.status == "FAIL" and abs(row.value - 2 * rings.MCON_PITCH / 1000) < 1e-6


@pytest.mark.parametrize("end, passed", [(check.RING_END_MAX_UM, True), (check.RING_END_MAX_UM + STEP, False)])
def test_bare_end_at_limit(end, passed, tmp_path):
    log(f"first bottom licon {end} um from the hole corner")
    canvas, ring, expect = ring_cell("ptap")
    h = hole(ring)
    redraw_side(canvas, ring, "bottom", pitched(h[0] + end, h[2] - 0.3))
    row = one(report_of(canvas, expect, tmp_path), "ring.ends", "ring")
    assert (row.status == "PASS") == passed and abs(row.value - end) < 1e-6, row


@pytest.mark.parametrize("bottom, left", [(0.705, 0.7), (0.7, 0.705)])
def test_ends_report_the_longest_of_two_sides(bottom, left, tmp_path):
    log(f"bare ends: bottom {bottom}, left {left}")
    canvas, ring, expect = ring_cell("ptap")
    h = hole(ring)
    redraw_side(canvas, ring, "bottom", pitched(h[0] + bottom, h[2] - 0.3))
    redraw_side(canvas, ring, "left", pitched(h[1] + left, h[3] - 0.3))
    row = one(report_of(canvas, expect, tmp_path), "ring.ends", "ring")
    side = "bottom" if bottom > left else "left"
    assert row.status == "FAIL" and abs(row.value - 0.705) < 1e-6 and f"on the {side} side" in row.note, row


# Rules: metal, implant, wells and deep n-well

@pytest.mark.parametrize("layer", ["met1", "li"])
def test_metal_gap_fails(layer, tmp_path):
    log(f"{layer} cut by one grid step across the bottom side")
    canvas, ring, expect = ring_cell("ptap")
    cut(canvas, layer, 2.0, ring.centre[1] - 0.2, 2.0 + STEP, ring.centre[1] + 0.2)
    report = report_of(canvas, expect, tmp_path)
    assert one(report, "ring.metal", f"ring {layer}").status == "FAIL"
    other = {"met1": "li", "li": "met1"}[layer]
    assert one(report, "ring.metal", f"ring {other}").status == "PASS"


@pytest.mark.parametrize("kind, implant", [("ptap", "psdm"), ("nwell", "nsdm")])
def test_implant_gap_fails(kind, implant, tmp_path):
    log(f"{implant} cut across the {kind} ring")
    canvas, ring, expect = ring_cell(kind)
    cut(canvas, implant, 2.0, ring.centre[1] - 0.3, 2.0 + STEP, ring.centre[1] + 0.3)
    assert one(report_of(canvas, expect, tmp_path), "ring.implant", "ring").status == "FAIL"


def test_cut_nwell_fails_well(tmp_path):
    log("n-well of an nwell ring cut by one grid step")
    canvas, ring, expect = ring_cell("nwell")
    assert one(report_of(canvas, expect, tmp_path), "ring.well", "ring tap").status == "PASS"
    cut(canvas, "nwell", 2.0, ring.well[1] - 1, 2.0 + STEP, ring.well[3] + 1)
    report = report_of(canvas, expect, tmp_path)
    assert one(report, "ring.well", "ring tap").status == "FAIL"
    assert one(report, "ring.well", "ring inner").status == "FAIL"


def test_cut_nwell_ring_of_dnw_fails(tmp_path):
    log("n-well ring of a dnw ring cut on its bottom side")
    canvas, ring, expect = ring_cell("dnw")
    cut(canvas, "nwell", 2.0, ring.well[1] - 1, 2.0 + STEP, ring.inside.centre[1])
    report = report_of(canvas, expect, tmp_path)
    assert one(report, "ring.well", "ring tap").status == "FAIL"
    assert one(report, "ring.dnw", "ring edge").status == "FAIL"


def test_nwell_short_of_the_inner_box_fails(tmp_path):
    log("n-well of an nwell ring cut back inside the ring")
    canvas, ring, expect = ring_cell("nwell")
    cut(canvas, "nwell", 1.0, 1.0, 1.0 + STEP, 2.0)
    report = report_of(canvas, expect, tmp_path)
    assert one(report, "ring.well", "ring inner").status == "FAIL"
    assert one(report, "ring.well", "ring tap").status == "PASS"


@pytest.mark.parametrize("inset, passed", [(STEP, True), (-STEP, False), (1.43 - STEP, True), (1.43 + STEP, False)])
def test_dnw_edge_under_the_nwell_ring(inset, passed, tmp_path):
    canvas, ring, expect = ring_cell("dnw")
    well = ring.well
    box = tuple(round(value, 4) for value in (well[0] + inset, well[1] + inset, well[2] - inset, well[3] - inset))
    log(f"deep n-well redrawn {inset} um inside the n-well ring's outer edge: {box}")
    replace(canvas, "dnwell", db.Region(draw.box(*box)))
    row = one(report_of(canvas, expect, tmp_path), "ring.dnw", "ring edge")
    assert (row.status == "PASS") == passed, row


def test_dnw_edge_past_the_outer_edge_by_one_step_fails(tmp_path):
    canvas, ring, expect = ring_cell("dnw")
    well = ring.well
    box = (well[0] - STEP, well[1], well[2], well[3])
    log(f"deep n-well left edge one grid step outside the n-well ring: {box}")
    replace(canvas, "dnwell", db.Region(draw.box(*box)))
    row = one(report_of(canvas, expect, tmp_path), "ring.dnw", "ring edge")
    assert row.status == "FAIL" and row.value > 0


def test_missing_dnw_fails(tmp_path):
    log("deep n-well left out")
    canvas, ring, expect = ring_cell("dnw")
    replace(canvas, "dnwell", db.Region())
    report = report_of(canvas, expect, tmp_path)
    assert one(report, "ring.dnw", "ring present").status == "FAIL"
    assert one(report, "ring.dnw", "ring edge").status == "FAIL"


def test_device_outside_its_ring_fails(built, tmp_path):
    log("ring_ptap_s expecting its device in a ring drawn elsewhere")
    cell = built["ring_ptap_s"]
    expect = json.loads(json.dumps(cell.expect))
    _, gds, _ = cell.write(tmp_path)
    assert one(check.check_cell(gds, expect), "ring.devices", "ring_ptap_s M1").status == "PASS"
    canvas = draw.Canvas("ring_ptap_s")
    for index in cell.canvas.layout.layer_indexes():
        canvas.top.shapes(index).insert(cell.canvas.top.begin_shapes_rec(index))
    moved = rings.draw_ring(canvas, "ptap", (20.0, 0.0, 24.0, 3.0), label=False)
    expect["rings"].append(rings.ring_expect(moved, "moved", ["M1"]))
    report = report_of(canvas, expect, tmp_path)
    assert one(report, "ring.devices", "moved M1").status == "FAIL"
    assert one(report, "ring.devices", "ring_ptap_s M1").status == "PASS"


# Unreadable inputs

def test_missing_gds_is_an_input_error(tmp_path):
    log("check against a GDS that does not exist")
    _, _, expect = ring_cell("ptap")
    report = check.check_cell(tmp_path / "nothing.gds", expect)
    assert report.input_error and report.exit_code() == check.EXIT_INPUT and not report.ok


def test_garbled_gds_is_an_input_error():
    log("check against rings_garbled.bin")
    _, _, expect = ring_cell("ptap")
    report = check.check_cell(CASES / "rings_garbled.bin", expect)
    assert "not a readable GDS" in report.input_error and report.exit_code() == check.EXIT_INPUT


SECTIONS = json.loads((CASES / "rings_sections.json").read_text())


@pytest.mark.parametrize("case", sorted(SECTIONS["malformed"]))
def test_malformed_section_is_refused(case):
    log(f"malformed rings section: {case}")
    case = SECTIONS["malformed"][case]
    expect = {"cell": "ring", "ports": {}, "devices": [], "rings": case["section"]}
    with pytest.raises(check.InputError) as error:
        check.validate(expect)
    assert "expectations: rings: " in str(error.value) and case["reason"] in str(error.value), str(error.value)


def test_valid_sections_are_read():
    log("valid rings sections from rings_sections.json")
    check.validate({"cell": "ring", "ports": {}, "devices": [], "rings": SECTIONS["valid"]})


def test_malformed_section_exits_two(tmp_path):
    log("python3 -m lilmatch.check with a dnw ring that has no inside ring")
    canvas, _, expect = ring_cell("dnw")
    del expect["rings"][0]["inside"]
    canvas.write(tmp_path / "ring.gds")
    (tmp_path / "ring.json").write_text(json.dumps(expect))
    code = check.main([str(tmp_path / "ring.gds"), str(tmp_path / "ring.json"), str(tmp_path / "report.txt")])
    assert code == check.EXIT_INPUT
    assert "inside" in (tmp_path / "report.txt").read_text()
