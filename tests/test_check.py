"""Layout check tests."""

import json
import random
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lilmatch import check  # noqa: E402
from lilmatch.kit import LAYERS  # noqa: E402
SD = 0.29            # source/drain extent beside each gate (um)
MARGIN = 0.5         # ring centre line to diffusion
ENDCAP = 0.13        # poly past diffusion
TAP = 0.17           # tap ring width
LICON = 0.17
PITCH = check.RING_CONTACT_PITCH_UM
UNIT_PITCH = 2.5     # ring to ring in a pair row


def garbage(count, seed=7):
    """Deterministic random bytes."""
    return random.Random(seed).randbytes(count)


def log(message):
    print(message, flush=True)


class Synth:
    """A small cell of devices drawn as subcells (diff, poly, tap ring with licons, nwell), with labels."""

    def __init__(self, name="syn"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.expect = {"cell": name, "ports": {}, "devices": [], "pairs": []}

    def rect(self, cell, key, x1, y1, x2, y2):
        cell.shapes(self.layout.layer(*LAYERS[key])).insert(db.DBox(x1, y1, x2, y2))

    def device(self, name, x0, y0, w=1.0, l=0.5, nf=1, polarity="n", lengths=None, rotated=False,
               pitch=PITCH, skip=(), ring_gap=0.0, nwell=None, expect=None):
        """Draw a device whose ring centre lines start at (x0, y0); skip: (side, index) contacts left out."""
        lengths = lengths or [l] * nf
        cell = self.layout.create_cell(f"dev_{name}")
        span = SD + sum(length + SD for length in lengths)       # diffusion across the gates
        # Draw in (u, v): u across the gates, v along the poly; rotated swaps them onto (y, x)
        put = (lambda key, u1, v1, u2, v2: self.rect(cell, key, v1, u1, v2, u2)) if rotated else \
            (lambda key, u1, v1, u2, v2: self.rect(cell, key, u1, v1, u2, v2))
        put("diff", MARGIN, MARGIN, MARGIN + span, MARGIN + w)
        u = MARGIN + SD
        for length in lengths:
            put("poly", u, MARGIN - ENDCAP, u + length, MARGIN + w + ENDCAP)
            u += length + SD
        across, along = MARGIN + span + MARGIN, MARGIN + w + MARGIN
        rx, ry = (along, across) if rotated else (across, along)
        h = TAP / 2
        self.rect(cell, "tap", -h, -h, rx + h, h)
        self.rect(cell, "tap", -h, -h, h, ry + h)
        self.rect(cell, "tap", rx - h, -h, rx + h, ry + h)
        if ring_gap:
            self.rect(cell, "tap", -h, ry - h, rx / 2 - ring_gap / 2, ry + h)
            self.rect(cell, "tap", rx / 2 + ring_gap / 2, ry - h, rx + h, ry + h)
        else:
            self.rect(cell, "tap", -h, ry - h, rx + h, ry + h)
        for side, length, at in (("bottom", rx, lambda t: (t, 0)), ("top", rx, lambda t: (t, ry)),
                                 ("left", ry, lambda t: (0, t)), ("right", ry, lambda t: (rx, t))):
            # Centre the contacts on the side, as the generator does
            count = int((length - 1.0) / pitch + 1e-9) + 1
            index, t = 0, round((length - (count - 1) * pitch) / 2 / 0.005) * 0.005
            while index < count:
                x, y = at(round(t, 4))
                in_gap = side == "top" and ring_gap and abs(x - rx / 2) < ring_gap / 2 + LICON / 2
                if (side, index) not in skip and not in_gap:
                    self.rect(cell, "licon", x - LICON / 2, y - LICON / 2, x + LICON / 2, y + LICON / 2)
                index, t = index + 1, t + pitch
        if nwell if nwell is not None else polarity == "p":
            self.rect(cell, "nwell", -0.3, -0.3, rx + 0.3, ry + 0.3)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x0, y0)))
        entry = {"name": name, "kind": f"{polarity}fet_01v8", "polarity": polarity, "w": w, "l": l, "nf": nf,
                 "role": "", "ring": [round(x0, 4), round(y0, 4), round(x0 + rx, 4), round(y0 + ry, 4)]}
        entry.update(expect or {})
        self.expect["devices"].append(entry)
        return entry

    def port(self, name, x, y, label="met1", metal="met1", expect_layer="met1"):
        if metal:
            self.rect(self.top, metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        if label:
            self.top.shapes(self.layout.layer(*LAYERS[f"{label}_label"])).insert(db.DText(name, db.DTrans(x, y)))
        self.expect["ports"][name] = [x, y, expect_layer]

    def write(self, folder, name="syn"):
        gds, js = Path(folder) / f"{name}.gds", Path(folder) / f"{name}.json"
        self.layout.write(str(gds))
        js.write_text(json.dumps(self.expect, indent=1))
        return gds, js

    def check(self, folder):
        gds, js = self.write(folder)
        report = check.check_cell(gds, check.load_expectations(js))
        log(report.text())
        return report


def basic(**device):
    cell = Synth()
    cell.device("MN", 0.0, 0.0, **device)
    cell.device("MP", 0.0, 4.0, w=2.0, polarity="p")
    cell.port("A", -1.0, 1.0)
    return cell


def pair_row(order=("D1", "A1", "B1", "B2", "A2", "D2"), shift=None, dummies=("D1", "D2"), **kwargs):
    """An ABBA row of unit devices; shift: {device: (dx, dy)}; kwargs: {device: device() options}."""
    cell = Synth()
    for index, name in enumerate(order):
        dx, dy = (shift or {}).get(name, (0.0, 0.0))
        cell.device(name, round(index * UNIT_PITCH + dx, 4), round(dy, 4), **kwargs.get(name, {}))
    cell.port("A", -1.0, 1.0)
    cell.expect["pairs"].append({"name": "P", "a": [n for n in order if n.startswith("A")],
                                 "b": [n for n in order if n.startswith("B")], "dummies": list(dummies)})
    return cell


def rows(report, rule, item=None):
    return [r for r in report.rows if r.rule == rule and (item is None or r.item == item)]


def status(report, rule, item=None):
    found = rows(report, rule, item)
    assert found, f"no {rule} {item} row"
    return "FAIL" if any(r.status == "FAIL" for r in found) else "PASS"


def failing_rules(report):
    return sorted({r.rule for r in report.failures})


# Clean cases

def test_clean_cell_passes(tmp_path):
    log("clean synthetic cell")
    report = basic().check(tmp_path)
    assert report.ok and report.exit_code() == 0
    assert report.text().rstrip().endswith("RESULT PASS")
    assert {r.rule for r in report.rows} >= {"gds.read", "port.label", "device.count", "device.size",
                                              "device.orientation", "ring.closed", "ring.contacts", "cell.area"}
    area = rows(report, "cell.area")[0]
    assert area.status == "PASS" and area.value > 0


def test_clean_pair_passes(tmp_path):
    log("clean ABBA pair with dummies")
    report = pair_row().check(tmp_path)
    assert report.ok
    assert rows(report, "pair.centroid")[0].value == pytest.approx(0.0, abs=1e-9)
    for rule in ("pair.units", "pair.dummies", "pair.orientation"):
        assert status(report, rule) == "PASS"


def test_multi_finger_device_passes(tmp_path):
    log("nf=3 device")
    report = basic(nf=3, l=0.15).check(tmp_path)
    assert report.ok
    assert rows(report, "device.count")[0].value == 4


# Centroid

@pytest.mark.parametrize("unit", ["A1", "B1"])
@pytest.mark.parametrize("axis", [0, 1])
def test_centroid_at_limit_passes_one_step_past_fails(tmp_path, unit, axis):
    # Moving one of two units by d moves that side's centroid by d / 2
    for move, expected, verdict in ((0.010, 0.005, "PASS"), (0.020, 0.010, "FAIL")):
        log(f"centroid: {unit} moved {move} um along {'xy'[axis]}")
        shift = (move, 0.0) if axis == 0 else (0.0, move)
        folder = tmp_path / f"m{int(move * 1000)}"
        folder.mkdir()
        report = pair_row(shift={unit: shift}).check(folder)
        row = rows(report, "pair.centroid")[0]
        assert row.value == pytest.approx(expected, abs=1e-9)
        assert row.status == verdict
        assert status(report, "pair.units") == "PASS"


@pytest.mark.parametrize("dx, dy", [(0.020, 0.010), (0.010, 0.020)])
def test_centroid_reports_the_worse_axis(tmp_path, dx, dy):
    log(f"centroid: A2 moved by ({dx}, {dy})")
    report = pair_row(shift={"A2": (dx, dy)}).check(tmp_path)
    row = rows(report, "pair.centroid")[0]
    assert row.value == pytest.approx(0.010, abs=1e-9) and row.status == "FAIL"
    assert row.note == f"dx={check._fmt(dx / 2)} dy={check._fmt(dy / 2)}"


# Device size, count, well, orientation

@pytest.mark.parametrize("drawn, verdict", [(1.0, "PASS"), (1.005, "FAIL"), (0.995, "FAIL")])
def test_gate_width_one_grid_step_off_fails(tmp_path, drawn, verdict):
    log(f"gate W drawn {drawn}, expected 1.0")
    report = basic(w=drawn, expect={"w": 1.0}).check(tmp_path)
    row = rows(report, "device.size", "MN w")[0]
    assert row.value == pytest.approx(drawn) and row.status == verdict
    assert status(report, "device.size", "MN l") == "PASS"


@pytest.mark.parametrize("lengths", [[0.505, 0.5], [0.5, 0.505]])
def test_gate_length_worst_finger_in_either_position(tmp_path, lengths):
    log(f"finger lengths {lengths}")
    report = basic(nf=2, lengths=lengths).check(tmp_path)
    row = rows(report, "device.size", "MN l")[0]
    assert row.value == pytest.approx(0.505) and row.status == "FAIL"
    assert failing_rules(report) == ["device.size"]


def test_missing_finger_fails_count_and_size(tmp_path):
    log("expected nf=2, drawn nf=1")
    report = basic(expect={"nf": 2}).check(tmp_path)
    assert rows(report, "device.count")[0].status == "FAIL"
    assert rows(report, "device.size", "MN nf")[0].value == 1
    assert status(report, "device.size", "MN nf") == "FAIL"


def test_stray_gate_fails_count(tmp_path):
    log("one extra gate outside every ring")
    cell = basic()
    cell.rect(cell.top, "diff", 10.0, 0.0, 11.0, 1.0)
    cell.rect(cell.top, "poly", 10.3, -0.2, 10.5, 1.2)
    report = cell.check(tmp_path)
    assert failing_rules(report) == ["device.count"]


def test_pfet_outside_nwell_fails(tmp_path):
    log("pfet without nwell")
    cell = Synth()
    cell.device("MP", 0.0, 0.0, polarity="p", nwell=False)
    cell.port("A", -1.0, 1.0)
    report = cell.check(tmp_path)
    assert rows(report, "device.size", "MP nwell")[0].value == "outside"
    assert failing_rules(report) == ["device.size"]


def test_nfet_inside_nwell_fails(tmp_path):
    log("nfet in nwell")
    report = basic(nwell=True).check(tmp_path)
    assert rows(report, "device.size", "MN nwell")[0].value == "inside"
    assert failing_rules(report) == ["device.size"]


def test_rotated_gate_fails_orientation(tmp_path):
    log("device with its poly along x")
    report = basic(rotated=True).check(tmp_path)
    assert rows(report, "device.orientation", "MN")[0].value == "L along y"
    assert failing_rules(report) == ["device.orientation"]
    # W is still measured along the poly
    assert rows(report, "device.size", "MN w")[0].value == pytest.approx(1.0)


# Rings

def test_ring_opened_by_one_pitch_fails(tmp_path):
    log("ring with a gap of one contact pitch")
    report = basic(ring_gap=PITCH).check(tmp_path)
    assert rows(report, "ring.closed", "MN")[0].value == "open"
    assert failing_rules(report) == ["ring.closed", "ring.contacts"]


@pytest.mark.parametrize("missing", [("left", 1), ("top", 1), ("bottom", 2), ("right", 1)])
def test_ring_contact_missing_fails(tmp_path, missing):
    log(f"ring contact {missing} left out")
    report = basic(skip={missing}).check(tmp_path)
    row = rows(report, "ring.contacts", "MN")[0]
    assert row.value == pytest.approx(2 * PITCH) and row.status == "FAIL"
    assert missing[0] in row.note
    assert failing_rules(report) == ["ring.contacts"]


@pytest.mark.parametrize("pitch, verdict", [(check.RING_CONTACT_PITCH_MAX, "PASS"),
                                            (check.RING_CONTACT_PITCH_MAX + 0.005, "FAIL")])
def test_ring_contact_pitch_limit(tmp_path, pitch, verdict):
    log(f"ring contacts at pitch {pitch}")
    report = basic(pitch=round(pitch, 4), w=2.0).check(tmp_path)
    row = rows(report, "ring.contacts", "MN")[0]
    assert row.value == pytest.approx(pitch) and row.status == verdict


def test_ring_side_without_contacts_fails(tmp_path):
    log("ring with no contact on its right side")
    report = basic(skip={("right", i) for i in range(10)}).check(tmp_path)
    assert rows(report, "ring.contacts", "MN")[0].value == "none on right"


# Pairs

@pytest.mark.parametrize("order, dummies", [(("A1", "B1", "B2", "A2", "D2"), ("D2",)),
                                            (("D1", "A1", "B1", "B2", "A2"), ("D1",))])
def test_dummy_missing_at_one_end_fails(tmp_path, order, dummies):
    log(f"row {order}")
    report = pair_row(order=order, dummies=dummies).check(tmp_path)
    assert failing_rules(report) == ["pair.dummies"]


@pytest.mark.parametrize("unit", ["A1", "B2"])
def test_unequal_units_fail(tmp_path, unit):
    log(f"{unit} one grid step longer, expected so")
    report = pair_row(**{unit: {"l": 0.505}}).check(tmp_path)
    row = rows(report, "pair.units")[0]
    assert row.value == pytest.approx(0.005) and row.status == "FAIL"
    assert failing_rules(report) == ["pair.units"]


def test_pair_orientation_mixed_fails(tmp_path):
    log("A1 rotated in the pair")
    report = pair_row(A1={"rotated": True}).check(tmp_path)
    assert rows(report, "pair.orientation")[0].value == "L along x,y"
    assert "pair.orientation" in failing_rules(report)
    assert status(report, "device.orientation", "A1") == "FAIL"


# Ports

@pytest.mark.parametrize("case, label, metal, value", [
    ("missing", None, "met1", "missing"),
    ("label on met2", "met2", "met1", "on met2"),
    ("label off metal", "met1", "met2", "off met1 metal"),
])
def test_port_label_faults_fail(tmp_path, case, label, metal, value):
    log(f"port label: {case}")
    cell = basic()
    cell.port("B", 3.0, 3.0, label=label, metal=metal)
    report = cell.check(tmp_path)
    assert rows(report, "port.label", "B")[0].value == value
    assert status(report, "port.label", "A") == "PASS"
    assert failing_rules(report) == ["port.label"]


def test_port_label_on_li_and_met2_pass(tmp_path):
    log("ports labelled on li and met2")
    cell = basic()
    cell.port("B", 3.0, 3.0, label="li", metal="li", expect_layer="li")
    cell.port("C", 3.0, 3.5, label="met2", metal="met2", expect_layer="met2")
    assert cell.check(tmp_path).ok


def test_port_label_in_subcell_only_fails(tmp_path):
    log("port label drawn inside a device cell, not the top")
    cell = basic()
    sub = cell.layout.cell("dev_MN")
    cell.rect(cell.top, "met1", 0.8, 0.8, 1.2, 1.2)
    sub.shapes(cell.layout.layer(*LAYERS["met1_label"])).insert(db.DText("B", db.DTrans(1.0, 1.0)))
    cell.expect["ports"]["B"] = [1.0, 1.0, "met1"]
    assert rows(cell.check(tmp_path), "port.label", "B")[0].value == "missing"


# Unreadable inputs

def test_missing_gds(tmp_path):
    report = check.check_cell(tmp_path / "none.gds", basic().expect)
    log(report.text())
    assert report.input_error and report.exit_code() == 2 and not report.ok
    assert "does not exist" in report.text()


def test_garbled_truncated_and_empty_gds(tmp_path):
    good, _ = basic().write(tmp_path)
    for name, data in (("garbled", garbage(4096)), ("truncated", good.read_bytes()[:600]), ("empty", b"")):
        log(f"{name} GDS")
        path = tmp_path / f"{name}.gds"
        path.write_bytes(data)
        report = check.check_cell(path, basic().expect)
        log(report.text())
        assert report.exit_code() == 2 and rows(report, "gds.read")[0].status == "FAIL"
        assert "not a readable GDS" in report.input_error


def test_wrong_top_cell(tmp_path):
    cell = basic()
    gds, _ = cell.write(tmp_path)
    report = check.check_cell(gds, {**cell.expect, "cell": "other"})
    log(report.text())
    assert report.exit_code() == 2 and "no top cell 'other'" in report.input_error


def test_missing_and_garbled_expectations(tmp_path):
    with pytest.raises(check.InputError, match="does not exist"):
        check.load_expectations(tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    bad.write_text('{"cell": "syn", "ports": ')
    with pytest.raises(check.InputError, match="not valid JSON"):
        check.load_expectations(bad)
    bad.write_text(json.dumps({"cell": "syn", "ports": {}}))
    with pytest.raises(check.InputError, match="missing key 'devices'"):
        check.load_expectations(bad)
    bad.write_text(json.dumps({**basic().expect, "pairs": [{"name": "P", "a": ["X"], "b": ["MN"], "dummies": []}]}))
    with pytest.raises(check.InputError, match="unknown devices"):
        check.load_expectations(bad)


def test_cli_exit_codes(tmp_path):
    gds, js = basic().write(tmp_path)
    garbled = tmp_path / "garbled.json"
    garbled.write_bytes(garbage(64))
    report = tmp_path / "out" / "report.txt"
    cases = [((gds, js), 0, "RESULT PASS"),
             ((tmp_path / "none.gds", js), 2, "does not exist"),
             ((gds, tmp_path / "none.json"), 2, "does not exist"),
             ((gds, garbled), 2, "expectations"),
             ((js, js), 2, "not a readable GDS")]
    for (g, j), code, text in cases:
        log(f"cli (in process): {g.name} {j.name} -> {code}")
        assert check.main([str(g), str(j), str(report)]) == code
        assert text in report.read_text() and report.read_text().rstrip().split("\n")[-1].startswith("RESULT")
    failing = Synth()
    failing.device("MP", 0.0, 0.0, polarity="p", nwell=False)
    gds2, js2 = failing.write(tmp_path, "failing")
    assert check.main([str(gds2), str(js2), str(report)]) == 1
    assert report.read_text().rstrip().endswith("RESULT FAIL")
    log("cli (subprocess): garbled GDS -> 2")
    garbled_gds = tmp_path / "garbled.gds"
    garbled_gds.write_bytes(garbage(4096))
    result = subprocess.run([sys.executable, "-m", "lilmatch.check", str(garbled_gds), str(js), str(report)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    log(result.stdout + result.stderr)
    assert result.returncode == 2
    assert "check: reading" in result.stdout and "RESULT FAIL" in report.read_text()


# A real built cell

def test_real_tap_buffer_passes(tmp_path):
    assert shutil.which("magic"), "magic is not on PATH, so no real cell can be generated"
    from lilmatch.cells import tap_buffer
    from lilmatch.layout import RowBuilder, expectations
    log("building tap_buffer with magic")
    circuit = tap_buffer.circuit()
    n_order, p_order = tap_buffer.floorplan(circuit)
    built = RowBuilder("tap_buffer", circuit, n_order, p_order, tmp_path / "cache").build()
    built.write(tmp_path / "tap_buffer.gds")
    (tmp_path / "tap_buffer.json").write_text(json.dumps(expectations(built), indent=1))
    report = check.check_cell(tmp_path / "tap_buffer.gds", check.load_expectations(tmp_path / "tap_buffer.json"))
    log(report.text())
    assert report.ok, report.text()
    assert rows(report, "device.count")[0].value == 4
    assert all(r.value == pytest.approx(PITCH) for r in rows(report, "ring.contacts"))


# Bare ring ends

def test_ring_ends_pass_on_a_full_ring(tmp_path):
    report = basic().check(tmp_path)
    assert all(r.status == "PASS" for r in rows(report, "ring.ends"))


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
@pytest.mark.parametrize("end", ["first", "last"])
def test_ring_end_contact_missing_fails(tmp_path, side, end):
    ring = Synth().device("M1", 0.0, 0.0)["ring"]
    length = (ring[2] - ring[0]) if side in ("bottom", "top") else (ring[3] - ring[1])
    count = int((length - 1.0) / PITCH + 1e-9) + 1
    skip = {(side, 0 if end == "first" else count - 1)}
    synth = Synth()
    synth.device("M1", 0.0, 0.0, skip=skip)
    synth.port("A", -2.0, -2.0)
    report = synth.check(tmp_path)
    row = rows(report, "ring.ends")[0]
    log(f"{end} contact missing on the {side} side: bare end {row.value}")
    assert row.status == "FAIL" and side in row.note
