"""Array and wire rules of the layout check."""

import klayout.db as db
import pytest

from conftest import log
from lilmatch import check
from lilmatch.kit import LAYERS
from test_check import UNIT_PITCH, Synth, rows

ORDER = ("D1", "A1", "B1", "B2", "A2", "D2")


def array_row(order=ORDER, shift=None, drawn=None, units=None, **kwargs):
    """A row of unit devices with an "arrays" entry; drawn: the units actually drawn (default all)."""
    cell = Synth()
    boxes = {}
    for index, name in enumerate(order):
        dx, dy = (shift or {}).get(name, (0.0, 0.0))
        x0 = round(index * UNIT_PITCH + dx, 4)
        entry = cell.device(name, x0, round(dy, 4), **kwargs.get(name, {}))
        boxes[name] = [index * UNIT_PITCH, 0.0, index * UNIT_PITCH + 2.0, 2.2]
        if drawn is not None and name not in drawn:
            cell.expect["devices"].remove(entry)
    if drawn is not None:
        keep = {cell.layout.cell(f"dev_{name}").cell_index() for name in drawn}
        for inst in list(cell.top.each_inst()):
            if inst.cell_index not in keep:
                inst.delete()
    group = units or {"A": [n for n in order if n[0] == "A"], "B": [n for n in order if n[0] == "B"],
                      "dummy": [n for n in order if n[0] == "D"]}
    cell.expect["arrays"] = [{"name": "row", "body": "gate", "dummies": "row_ends",
                              "units": {device: [boxes[n] for n in names] for device, names in group.items()}}]
    cell.port("A", -1.0, 1.0)
    return cell


def verdict(report, rule):
    found = rows(report, rule, "row")
    assert len(found) == 1, f"{rule}: {len(found)} rows"
    return found[0]


def test_clean_array_passes(tmp_path):
    log("ABBA row with dummies")
    report = array_row().check(tmp_path)
    assert report.ok
    for rule in ("array.units", "array.ratio", "array.centroid", "array.orientation", "array.dummies"):
        assert verdict(report, rule).status == "PASS"
    assert verdict(report, "array.centroid").value == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("unit", ["A1", "B2"])
def test_centroid_one_grid_step_past_the_limit(tmp_path, unit):
    # Moving one of two units by d moves that device's centroid by d / 2
    for move, expected, status in ((0.010, 0.005, "PASS"), (0.020, 0.010, "FAIL")):
        log(f"{unit} moved {move} um")
        folder = tmp_path / f"m{int(move * 1000)}"
        folder.mkdir()
        row = verdict(array_row(shift={unit: (move, 0.0)}).check(folder), "array.centroid")
        assert row.value == pytest.approx(expected, abs=1e-9) and row.status == status
        assert f"worst {unit[0]}" in row.note


@pytest.mark.parametrize("first, second", [("A1", "B2"), ("B2", "A1")])
def test_centroid_picks_the_worse_device_in_either_order(tmp_path, first, second):
    log(f"{first} moved 0.03 um, {second} moved 0.01 um")
    report = array_row(shift={first: (0.03, 0.0), second: (0.0, 0.01)}).check(tmp_path)
    row = verdict(report, "array.centroid")
    assert row.value == pytest.approx(0.015, abs=1e-9) and f"worst {first[0]}" in row.note


@pytest.mark.parametrize("missing", ["D1", "D2"])
def test_missing_dummy_fails(tmp_path, missing):
    log(f"{missing} not drawn")
    report = array_row(drawn=[n for n in ORDER if n != missing]).check(tmp_path)
    assert verdict(report, "array.dummies").status == "FAIL"
    assert verdict(report, "array.ratio").status == "PASS"


def test_device_at_a_row_end_fails(tmp_path):
    log("row A1 B1 B2 A2 D2: no dummy on the left")
    order = ("A1", "B1", "B2", "A2", "D2")
    report = array_row(order=order).check(tmp_path)
    row = verdict(report, "array.dummies")
    assert row.status == "FAIL" and "left end" in row.note


@pytest.mark.parametrize("unit", ["A1", "B2"])
def test_unequal_unit_fails(tmp_path, unit):
    log(f"{unit} one grid step longer")
    report = array_row(**{unit: {"l": 0.505, "expect": {"l": 0.505}}}).check(tmp_path)
    row = verdict(report, "array.units")
    assert row.value == pytest.approx(0.005) and row.status == "FAIL"


def test_empty_unit_box_fails_ratio(tmp_path):
    log("B1 not drawn")
    report = array_row(drawn=[n for n in ORDER if n != "B1"]).check(tmp_path)
    assert verdict(report, "array.ratio").value == "A 2/2, B 1/2"
    assert verdict(report, "array.ratio").status == "FAIL"


def test_rotated_unit_fails_orientation(tmp_path):
    log("A2 rotated")
    report = array_row(A2={"rotated": True}).check(tmp_path)
    assert verdict(report, "array.orientation").status == "FAIL"


def draw_bodies(kind, positions, size=(1.0, 1.0)):
    """Emitters (diff in n-well) or resistor bodies (poly under the resistor marker) at POSITIONS."""
    cell = Synth()
    w, h = size
    for x, y in positions:
        if kind == "emitter":
            cell.rect(cell.top, "diff", x, y, x + w, y + h)
            cell.rect(cell.top, "nwell", x - 1.0, y - 1.0, x + w + 1.0, y + h + 1.0)
        else:
            cell.rect(cell.top, "poly", x, y - 1.0, x + w, y + h + 1.0)
            cell.rect(cell.top, "poly_res", x - 0.1, y, x + w + 0.1, y + h)
    return cell


@pytest.mark.parametrize("kind, size", [("emitter", (1.0, 1.0)), ("resistor", (0.35, 4.0))])
def test_emitter_and_resistor_bodies(tmp_path, kind, size):
    log(f"{kind} bodies in a 3 x 3 array, unit in the centre")
    grid = [(x * 5.0, y * 8.0) for y in range(3) for x in range(3)]
    for move, status in ((0.0, "PASS"), (0.08, "FAIL")):
        positions = [(x + (move if (x, y) == (0.0, 0.0) else 0.0), y) for x, y in grid]
        cell = draw_bodies(kind, positions, size)
        boxes = [[x - 0.5, y - 0.5, x + size[0] + 0.5, y + size[1] + 0.5] for x, y in grid]
        cell.expect["arrays"] = [{"name": "row", "body": kind, "dummies": "none",
                                  "units": {"E1": [boxes[4]], "E8": boxes[:4] + boxes[5:]}}]
        folder = tmp_path / f"{kind}{int(move * 100)}"
        folder.mkdir()
        report = cell.check(folder)
        assert verdict(report, "array.units").status == "PASS"
        assert verdict(report, "array.centroid").status == status
        assert verdict(report, "array.dummies").value == "none expected"


@pytest.mark.parametrize("section, reason", [
    ([], "non-empty list"),
    ([{"name": "x", "body": "fin", "dummies": "none", "units": {"A": [[0, 0, 1, 1]], "B": [[2, 0, 3, 1]]}}], "body"),
    ([{"name": "x", "body": "gate", "dummies": "none", "units": {"A": [[0, 0, 1, 1]]}}], "two devices"),
    ([{"name": "x", "body": "gate", "dummies": "none", "units": {"A": [[0, 0, 2, 1]], "B": [[1, 0, 3, 1]]}}],
     "overlap"),
    ([{"name": "x", "body": "gate", "dummies": "row_ends", "units": {"A": [[0, 0, 1, 1]], "B": [[2, 0, 3, 1]]}}],
     "dummy"),
    ([{"name": "x", "body": "gate", "dummies": "none", "units": {"A": [[1, 0, 0, 1]], "B": [[2, 0, 3, 1]]}}],
     "boxes"),
])
def test_malformed_arrays_section(section, reason):
    expect = {"cell": "syn", "ports": {}, "devices": [], "arrays": section}
    with pytest.raises(check.InputError, match=reason):
        check.validate(expect)


# Wires

def wire_cell(lengths, via_net=None, labels=None):
    """One met1 strap per net, of the given lengths; via_net also gets a met2 strap through a via1."""
    cell = Synth()
    cell.device("MN", 0.0, 0.0)
    cell.port("A", -1.0, 1.0)
    for index, (net, length) in enumerate(lengths.items()):
        y = 10.0 + 2.0 * index
        cell.rect(cell.top, "met1", 0.0, y, length, y + 0.3)
        if net == via_net:
            cell.rect(cell.top, "via1", 0.075, y + 0.075, 0.225, y + 0.225)
            cell.rect(cell.top, "met2", 0.0, y + 0.3, 0.3, y - 5.0)
        where = (labels or {}).get(net, (0.1, y + 0.15))
        if where is not None:
            cell.top.shapes(cell.layout.layer(*LAYERS["met1_label"])).insert(db.DText(net, db.DTrans(*where)))
    cell.expect["wires"] = [{"name": "drains", "nets": list(lengths)}]
    return cell


def wire_row(report):
    found = rows(report, "wire.equal", "drains")
    assert len(found) == 1
    return found[0]


@pytest.mark.parametrize("first, second", [(10.0, 10.1), (10.1, 10.0), (10.0, 10.15), (10.15, 10.0)])
def test_wire_lengths_just_inside_and_past_one_percent(tmp_path, first, second):
    log(f"straps of {first} and {second} um")
    row = wire_row(wire_cell({"DA": first, "DB": second}).check(tmp_path))
    difference = abs(first - second) / max(first, second)
    assert row.status == ("PASS" if difference <= 0.01 else "FAIL")


def test_wire_trace_follows_vias(tmp_path):
    log("DA has a met2 strap through a via; DB has none")
    row = wire_row(wire_cell({"DA": 10.0, "DB": 10.0}, via_net="DA").check(tmp_path))
    assert row.status == "FAIL" and row.note.startswith("met2")


@pytest.mark.parametrize("labels, note", [({"DB": None}, "DB: no label"), ({"DB": (50.0, 50.0)}, "not on metal")])
def test_wire_net_without_a_label_on_metal_fails(tmp_path, labels, note):
    log(f"DB label {labels['DB']}")
    row = wire_row(wire_cell({"DA": 10.0, "DB": 10.0}, labels=labels).check(tmp_path))
    assert row.status == "FAIL" and note in row.note


@pytest.mark.parametrize("section", [[], [{"name": "g", "nets": ["DA"]}], [{"name": "g", "nets": ["DA", "DA"]}],
                                     [{"nets": ["DA", "DB"]}]])
def test_malformed_wires_section(section):
    with pytest.raises(check.InputError, match="wire"):
        check.validate({"cell": "syn", "ports": {}, "devices": [], "wires": section})


# Devices without their own ring

def test_device_with_a_box_has_no_ring_rows(tmp_path):
    log("device listed with a box instead of a ring")
    cell = Synth()
    entry = cell.device("MN", 0.0, 0.0)
    entry["box"] = entry.pop("ring")
    cell.port("A", -1.0, 1.0)
    report = cell.check(tmp_path)
    assert report.ok and not rows(report, "ring.closed")
    assert rows(report, "device.size", "MN w")[0].status == "PASS"


@pytest.mark.parametrize("keys", [("ring", "box"), ()])
def test_device_needs_exactly_one_of_ring_and_box(keys):
    device = {"name": "MN", "polarity": "n", "w": 1.0, "l": 0.5, "nf": 1}
    device.update({key: [0, 0, 1, 1] for key in keys})
    with pytest.raises(check.InputError, match="exactly one"):
        check.validate({"cell": "syn", "ports": {}, "devices": [device]})
