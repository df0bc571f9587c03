"""Block rules of the layout check: rows in sub-cells, shield lists, met4 wires, device axis."""

import copy
import json
import re
import time
from pathlib import Path

import klayout.db as db
import pytest

from conftest import log
from lilmatch import check
from lilmatch.kit import LAYERS
from lilmatch.rules import rings as ring_rules
from test_check import Synth, basic, garbage, rows

CASES = Path(__file__).resolve().parent / "cases"

# Stand-in delay cell: input and control stubs on its diagonal, so an M45 placement leaves them in place
PITCH_X = 4.0
TIE = (1.0, 1.0)
CONTROL = (2.5, 2.5)
COUNT = 5
ROWS = {"slow": (10.0, "M0"), "fast": (20.0, "R0")}


def square(centre, size):
    half = size / 2
    return centre[0] - half, centre[1] - half, centre[0] + half, centre[1] + half


def one(report, rule, item):
    found = rows(report, rule, item)
    assert len(found) == 1, f"{rule} {item}: {len(found)} rows\n{report.text()}"
    return found[0]


class Block(Synth):
    """Two rows of one cell in their own row cells, slow mirrored (M0) and fast not, with a VSS rail each.

    odd: (row, index) placed M45 in its row cell; apart: (row, index) whose control sits on its own net;
    shift: (row, index, dy) moved in y; naive_rail: the slow rail under the untransformed tie.
    """

    def __init__(self, odd=None, apart=None, shift=None, naive_rail=False, control=True):
        super().__init__("blk")
        self.cell = self.layout.create_cell("dcell")
        self.rect(self.cell, "met1", *square(TIE, 0.4))
        self.rect(self.cell, "met1", *square(CONTROL, 0.4))
        self.expect["rows"] = []
        rails = []
        for name, (y, orientation) in ROWS.items():
            holder = self.row_cell(name, odd, apart, shift)
            self.top.insert(db.DCellInstArray(holder.cell_index(), db.DTrans(getattr(db.DTrans, orientation),
                                                                              0.0, y)))
            mirrored = orientation == "M0" and not naive_rail
            rails.append(y - TIE[1] if mirrored else y + TIE[1])
            row = {"name": name, "cell": "dcell", "count": COUNT, "origin": [0.0, y], "pitch": PITCH_X,
                   "orientation": orientation, "tie": {"point": list(TIE), "layer": "met1", "net": "VSS"}}
            if control:
                row["control"] = {"point": list(CONTROL), "layer": "met1"}
            self.expect["rows"].append(row)

        # Draw the tie rails on met1, joined at the left
        for y in rails:
            self.rect(self.top, "met1", -1.0, y - 0.2, COUNT * PITCH_X, y + 0.2)
        self.rect(self.top, "met1", -1.0, min(rails) - 0.2, -0.6, max(rails) + 0.2)
        self.port("VSS", -0.8, 15.0)
        self.device("MN", 30.0, 0.0)

    def row_cell(self, name, odd, apart, shift):
        holder = self.layout.create_cell(f"row_{name}")
        for index in range(COUNT):
            dy = shift[2] if shift and shift[:2] == (name, index) else 0.0
            rotation = db.DTrans.M45 if odd == (name, index) else db.DTrans.R0
            holder.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(rotation, index * PITCH_X, dy)))

        # Draw the control bus on met2, a via1 on every stub
        x = [index * PITCH_X + CONTROL[0] for index in range(COUNT)]
        joined = [index for index in range(COUNT) if apart != (name, index)]
        self.rect(holder, "met2", x[joined[0]] - 0.2, CONTROL[1] - 0.15, x[joined[-1]] + 0.2, CONTROL[1] + 0.15)
        for index in range(COUNT):
            self.rect(holder, "via1", *square((x[index], CONTROL[1]), 0.15))
        if apart and apart[0] == name:
            self.rect(holder, "met2", *square((x[apart[1]], CONTROL[1]), 0.4))
        return holder


END_INDEX = {"left": 0, "right": COUNT - 1}


# Rows through the hierarchy

def test_block_rows_pass(tmp_path):
    report = Block().check(tmp_path)
    assert report.ok, report.text()
    assert one(report, "row.orientation", "slow").value == "M0"
    assert one(report, "row.orientation", "fast").value == "R0"

    # Expect the mirrored row's tie below its origin
    assert one(report, "row.dummies", "slow left").note == "input at (1, 9)"
    assert one(report, "row.dummies", "slow right").note == f"input at ({check._fmt(4 * PITCH_X + 1)}, 9)"
    assert one(report, "row.dummies", "fast left").note == "input at (1, 21)"
    for name in ROWS:
        assert one(report, "row.pitch", name).note.startswith(f"{COUNT} of {COUNT} instances")


def test_mirrored_tie_not_transformed_fails(tmp_path):
    log("slow rail drawn under the tie as if the row were not mirrored")
    report = Block(naive_rail=True).check(tmp_path)
    for end in END_INDEX:
        row = one(report, "row.dummies", f"slow {end}")
        assert row.status == "FAIL" and row.value == "dcell, input off VSS"
        assert row.note.endswith("failed: input off VSS")
        assert one(report, "row.dummies", f"fast {end}").status == "PASS"


@pytest.mark.parametrize("end", END_INDEX)
def test_end_dummy_wrong_orientation_fails(tmp_path, end):
    log(f"slow {end} end dummy placed M45 in its row cell")
    report = Block(odd=("slow", END_INDEX[end])).check(tmp_path)
    row = one(report, "row.dummies", f"slow {end}")
    assert row.status == "FAIL" and row.value == "dcell, input on VSS"
    assert "failed: orientation R270 beside M0" in row.note and "control" not in row.note
    other = "right" if end == "left" else "left"
    assert one(report, "row.dummies", f"slow {other}").status == "PASS"
    assert one(report, "row.orientation", "slow").status == "FAIL"
    assert one(report, "row.orientation", "fast").status == "PASS"


def test_end_dummy_orientation_unchecked_without_control(tmp_path):
    report = Block(odd=("fast", 0), control=False).check(tmp_path)
    assert one(report, "row.dummies", "fast left").status == "PASS"
    assert one(report, "row.orientation", "fast").value == "M45,R0"


@pytest.mark.parametrize("end", END_INDEX)
def test_end_dummy_control_on_another_net_fails(tmp_path, end):
    log(f"slow {end} end dummy's control on its own net")
    report = Block(apart=("slow", END_INDEX[end])).check(tmp_path)
    row = one(report, "row.dummies", f"slow {end}")
    assert row.status == "FAIL" and row.note.endswith("failed: control net apart from its neighbour's")
    other = "right" if end == "left" else "left"
    assert one(report, "row.dummies", f"slow {other}").status == "PASS"
    assert one(report, "row.orientation", "slow").status == "PASS"
    assert [r.rule for r in report.failures] == ["row.dummies"]


@pytest.mark.parametrize("dy, passed", [(0.002, True), (0.003, False)])
def test_rows_of_one_cell_kept_apart(tmp_path, dy, passed):
    log(f"fast row's middle cell moved up by {dy} um")
    report = Block(shift=("fast", 2, dy)).check(tmp_path)
    assert one(report, "row.pitch", "slow").status == "PASS"
    assert one(report, "row.orientation", "slow").value == "M0"
    row = one(report, "row.pitch", "fast")
    if passed:
        assert report.ok and row.value == pytest.approx(dy)
    else:
        assert row.status == "FAIL" and row.note.startswith(f"{COUNT - 1} of {COUNT} instances")


# Device axis

@pytest.mark.parametrize("rotated, passed", [(True, True), (False, False)])
def test_device_axis_y(tmp_path, rotated, passed):
    cell = Synth()
    cell.device("MA", 0.0, 0.0, rotated=rotated, expect={"axis": "y"})
    cell.port("A", -1.0, 1.0)
    report = cell.check(tmp_path)
    row = one(report, "device.orientation", "MA")
    assert row.limit == "L along y" and row.value == f"L along {'y' if rotated else 'x'}"
    assert row.status == ("PASS" if passed else "FAIL") and report.ok == passed


# Shields for several rows

def shield_cell(gaps, names=("slow", "fast"), points=True):
    """Control lines VPS and VPF on met3, each between two VSS lines GAPS[i] away, traced from points."""
    cell = Synth("shl")
    sections, low, high = [], None, None
    for (net, y), gap, name in zip((("VPS", 10.0), ("VPF", 20.0)), gaps, names):
        cell.rect(cell.top, "met3", 0.0, y, 20.0, y + 0.3)
        cell.rect(cell.top, "met3", -1.0, round(y - gap - 0.3, 4), 20.0, round(y - gap, 4))
        cell.rect(cell.top, "met3", -1.0, round(y + 0.3 + gap, 4), 20.0, round(y + 0.6 + gap, 4))
        low = round(y - gap - 0.3, 4) if low is None else low
        high = round(y + 0.6 + gap, 4)
        entry = {"layer": "met3", "ground": "VSS", "nets": [net], "span": [0.0, 20.0]}
        if name:
            entry["name"] = name
        if points:
            entry["points"] = {net: [5.0, y + 0.15, "met3"]}
        sections.append(entry)
    cell.rect(cell.top, "met3", -1.0, low, -0.7, high)
    cell.port("VSS", -0.85, 15.0, label="met3", metal="met3", expect_layer="met3")
    cell.expect["shields"] = sections
    return cell


@pytest.mark.parametrize("gaps", [(0.495, 0.505), (0.505, 0.495)])
def test_shield_list_gap_under_and_past_the_limit(tmp_path, gaps):
    log(f"shield gaps slow {gaps[0]}, fast {gaps[1]} um")
    report = shield_cell(gaps).check(tmp_path)
    for item, gap in (("VPS slow", gaps[0]), ("VPF fast", gaps[1])):
        row = one(report, "shield.sides", item)
        assert row.value == pytest.approx(gap) and row.status == ("PASS" if gap < 0.5 else "FAIL")
        assert one(report, "shield.length", item).status == row.status


def test_shield_list_items_named_by_span(tmp_path):
    report = shield_cell((0.3, 0.3), names=(None, None)).check(tmp_path)
    assert report.ok, report.text()
    assert one(report, "shield.sides", "VPS x 0..20").value == pytest.approx(0.3)
    assert one(report, "shield.sides", "VPF x 0..20").value == pytest.approx(0.3)


def test_shield_net_without_port_or_point_fails(tmp_path):
    report = shield_cell((0.3, 0.3), points=False).check(tmp_path)
    for item in ("VPS slow", "VPF fast"):
        row = one(report, "shield.sides", item)
        assert row.status == "FAIL" and row.value == "no line" and "no port label position or point" in row.note


def test_shield_point_judges_the_piece_under_it(tmp_path):
    """VPF on a short shielded line and a long bare one, joined on met4: each point judges its own piece."""
    results = {}
    for where, y in (("shielded", 10.15), ("bare", 20.15)):
        cell = Synth("pce")
        cell.rect(cell.top, "met3", 0.0, 10.0, 5.0, 10.3)
        cell.rect(cell.top, "met3", -1.0, 9.4, 5.0, 9.7)
        cell.rect(cell.top, "met3", -1.0, 10.6, 5.0, 10.9)
        cell.rect(cell.top, "met3", -1.0, 9.4, -0.7, 10.9)
        cell.rect(cell.top, "met3", 0.0, 20.0, 20.0, 20.3)
        cell.rect(cell.top, "via3", 4.65, 10.05, 4.85, 10.25)
        cell.rect(cell.top, "via3", 19.65, 20.05, 19.85, 20.25)
        cell.rect(cell.top, "met4", 4.6, 9.95, 4.9, 20.35)
        cell.rect(cell.top, "met4", 4.6, 19.95, 19.9, 20.35)
        cell.port("VSS", -0.85, 10.15, label="met3", metal="met3", expect_layer="met3")
        span = [0.0, 5.0] if where == "shielded" else [0.0, 20.0]
        cell.expect["shields"] = [{"name": where, "layer": "met3", "ground": "VSS", "nets": ["VPF"], "span": span,
                                   "points": {"VPF": [2.0 if where == "shielded" else 12.0, y, "met3"]}}]
        folder = tmp_path / where
        folder.mkdir()
        results[where] = one(cell.check(folder), "shield.sides", f"VPF {where}")
    log(f"shielded piece: {results['shielded'].value}, bare piece: {results['bare'].value}")
    assert results["shielded"].status == "PASS" and results["shielded"].value == pytest.approx(0.3)
    assert results["bare"].status == "FAIL"


# Tap wires through met4

def tap_cell(lengths, label_layers=("met1", "met1")):
    """One via stack per net from a met1 pad to a met4 strap of the given length, labelled on LABEL_LAYERS."""
    cell = Synth("tap")
    for index, ((net, length), label) in enumerate(zip(lengths.items(), label_layers)):
        y = 3.0 * index
        for layer in ("met1", "met2", "met3"):
            cell.rect(cell.top, layer, *square((0.0, y), 0.5))
        for layer, size in (("via1", 0.15), ("via2", 0.2), ("via3", 0.2)):
            cell.rect(cell.top, layer, *square((0.0, y), size))
        cell.rect(cell.top, "met4", -0.15, y - 0.15, round(length - 0.15, 4), y + 0.15)
        x = 0.0 if label == "met1" else round(length - 0.5, 4)
        cell.top.shapes(cell.layout.layer(*LAYERS[f"{label}_label"])).insert(db.DText(net, db.DTrans(x, y)))
    cell.expect["wires"] = [{"name": "taps", "nets": list(lengths)}]
    return cell


@pytest.mark.parametrize("first, second, passed", [(10.0, 10.0, True), (10.0, 10.1, True),
                                                   (10.0, 10.105, False), (10.105, 10.0, False)])
def test_met4_tap_wires_equal_and_past_one_percent(tmp_path, first, second, passed):
    log(f"met4 straps of {first} and {second} um")
    report = tap_cell({"TA": first, "TB": second}).check(tmp_path)
    row = one(report, "wire.equal", "taps")
    assert row.status == ("PASS" if passed else "FAIL")
    if first != second:
        assert row.note.startswith("met4")


def test_met4_wire_traced_down_from_a_met4_label(tmp_path):
    report = tap_cell({"TA": 10.0, "TB": 10.0}, label_layers=("met1", "met4")).check(tmp_path)
    row = one(report, "wire.equal", "taps")
    assert row.status == "PASS" and row.value == "0%"


# Port labels on met3 and met4

@pytest.mark.parametrize("label, metal, value", [("met4", "met4", "on met4"), ("met3", "met3", "on met3"),
                                                 ("met4", "met3", "off met4 metal")])
def test_port_label_on_met4(tmp_path, label, metal, value):
    cell = basic()
    cell.port("T", 3.0, 3.0, label=label, metal=metal, expect_layer="met4")
    row = one(cell.check(tmp_path), "port.label", "T")
    assert row.value == value and row.status == ("PASS" if value == "on met4" else "FAIL")


def test_port_label_on_met3_passes(tmp_path):
    cell = basic()
    cell.port("V", 3.0, 3.0, label="met3", metal="met3", expect_layer="met3")
    assert cell.check(tmp_path).ok


# Speed on a block-sized cell

def many_devices(folder, count=2500, doubled=1500):
    """COUNT devices on a grid, the first DOUBLED with two gates; return the GDS and expectations."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("many")
    cells = {}
    for fingers in (1, 2):
        cell = cells[fingers] = layout.create_cell(f"nf{fingers}")
        cell.shapes(layout.layer(*LAYERS["diff"])).insert(db.DBox(0.0, 0.0, 0.5 + 0.5 * fingers, 0.5))
        for finger in range(fingers):
            x = 0.3 + 0.6 * finger
            cell.shapes(layout.layer(*LAYERS["poly"])).insert(db.DBox(x, -0.13, x + 0.15, 0.63))
    devices = []
    for index in range(count):
        x, y = (index % 50) * 2.0, (index // 50) * 2.0
        fingers = 2 if index < doubled else 1
        top.insert(db.DCellInstArray(cells[fingers].cell_index(), db.DTrans(x, y)))
        devices.append({"name": f"M{index}", "polarity": "n", "w": 0.5, "l": 0.15, "nf": fingers,
                        "box": [x - 0.3, y - 0.3, x + 1.8, y + 0.8]})
    path = Path(folder) / "many.gds"
    layout.write(str(path))
    return path, {"cell": "many", "ports": {}, "devices": devices}


def test_block_sized_device_check_is_fast_and_exact(tmp_path):
    gds, expect = many_devices(tmp_path)
    began = time.monotonic()
    report = check.check_cell(gds, expect)
    spent = time.monotonic() - began
    log(f"2500 devices, 4000 gates checked in {spent:.2f} s")
    assert report.ok and one(report, "device.count", "many").value == 4000
    assert spent < 10.0

    # Compare with a plain search over every gate
    layout = db.Layout()
    layout.read(str(gds))
    gates = check.Flat(layout, layout.top_cell()).gates()
    owned = check.rule_devices(check.Report("many", str(gds)), gates, expect)
    for device in expect["devices"][::97] + expect["devices"][-3:]:
        plain = [g for g in gates if check._in_ring(g, device["box"])]
        assert owned[device["name"]] == plain and len(plain) == device["nf"]


@pytest.mark.parametrize("hole", [db.Polygon(db.Box(0, 0, 1000, 1000)),
                                  db.Polygon([db.Point(0, 0), db.Point(1000, 0), db.Point(1000, 500),
                                              db.Point(500, 500), db.Point(500, 1000), db.Point(0, 1000)])])
def test_ring_device_test_matches_region_subtraction(hole):
    boxes = [db.Box(0, 0, 200, 200), db.Box(800, 800, 1000, 1000), db.Box(900, 100, 1001, 200),
             db.Box(-1, 0, 100, 100), db.Box(600, 600, 700, 700), db.Box(400, 400, 500, 500)]
    outside = ring_rules._outside(hole)
    for box in boxes:
        assert outside(box) == (not (db.Region(box) - db.Region(hole)).is_empty()), box


# Unreadable inputs

def test_missing_and_garbled_gds_exit_2(tmp_path):
    gds, js = Block().write(tmp_path, "blk")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(garbage(4096, seed=3))
    report = tmp_path / "report.txt"
    for path, reason in ((tmp_path / "none.gds", "does not exist"), (garbled, "not a readable GDS")):
        log(f"block check of {path.name}")
        assert check.main([str(path), str(js), str(report)]) == 2
        text = report.read_text()
        assert reason in text and text.rstrip().endswith("RESULT FAIL")
    assert check.main([str(gds), str(js), str(report)]) == 0


def _bad_sections():
    return json.loads((CASES / "block_bad_sections.json").read_text())


def block_expect():
    expect = copy.deepcopy(Block().expect)
    expect["devices"][0]["axis"] = "x"
    expect["shields"] = shield_cell((0.3, 0.3)).expect["shields"]
    expect["ports"]["VSS"] = [-0.8, 15.0, "met1"]
    return expect


def test_block_expectations_are_valid():
    check.validate(block_expect())


@pytest.mark.parametrize("case", _bad_sections(), ids=lambda case: re.sub(r"\W+", "_", case["case"]))
def test_malformed_block_keys_fail(tmp_path, case):
    cell = Block()
    gds, _ = cell.write(tmp_path, "blk")
    expect = block_expect()
    target = expect
    for key in case["path"]:
        target = target[key]
    target.update(case["set"])
    with pytest.raises(check.InputError, match=case["match"]):
        check.validate(copy.deepcopy(expect))
    report = check.check_cell(gds, expect)
    assert report.exit_code() == 2 and not report.ok
