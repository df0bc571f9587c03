"""Delay-cell row: build, netlist, row and shield rules."""

import copy
import json
import random
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from conftest import log
from lilmatch import check
from lilmatch.kit import LAYERS
from lilmatch.primitives import PrimitiveError
from lilmatch.primitives.delay_row import BUS, LINE_WIDTH, delay_row
from lilmatch.sizing import size_delay_cell

CASES = Path(__file__).resolve().parent / "cases"
SHIELDS = [y for net, y in BUS if net == "VSS"]       # below VC, between VC and VP, above VP

# Gates of one delay cell: four followers, the load twin and two of each starving device
_SIZES = size_delay_cell()
GATES_PER_CELL = 4 + 2 + 2 * _SIZES.starve_n[2] + 2 * _SIZES.starve_p[2]


@pytest.fixture(scope="module")
def rows(device_cache, tmp_path_factory):
    """Both row cells, built once: {stages: (built, gds path)}."""
    out = tmp_path_factory.mktemp("delay_rows")
    built = {}
    for stages in (4, 18):
        log(f"build delay_row_{stages}")
        cell = delay_row(stages, device_cache)
        _, gds, _ = cell.write(out)
        built[stages] = (cell, gds)
    return built


def run_check(gds, expect):
    return check.check_cell(gds, copy.deepcopy(expect))


def find(report, rule, item):
    found = [row for row in report.rows if row.rule == rule and row.item == item]
    assert len(found) == 1, f"{rule} {item}: {len(found)} rows"
    return found[0]


def variant(tmp_path, gds, edit, name="variant.gds"):
    """Copy of a built GDS with EDIT(layout, top) applied."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    edit(layout, top)
    path = tmp_path / name
    layout.write(str(path))
    return path


def row_instances(top):
    return sorted((inst for inst in top.each_inst() if inst.cell.name == "delay_cell"),
                  key=lambda inst: inst.trans.disp.x)


def met3_line(layout, top, y):
    """The top cell's met3 line whose centre lies at Y um, longest first."""
    index = layout.layer(*LAYERS["met3"])
    shapes = [s for s in top.shapes(index).each()
              if abs(s.dbox.center().y - y) < 1e-4 and s.dbox.height() == pytest.approx(LINE_WIDTH)]
    return max(shapes, key=lambda s: s.dbox.width())


def cut_line(y, right):
    def edit(layout, top):
        shape = met3_line(layout, top, y)
        box = shape.dbox
        shape.dbox = db.DBox(box.left, box.bottom, right, box.top)
    return edit


def move_line(y, dy):
    def edit(layout, top):
        shape = met3_line(layout, top, y)
        shape.dbox = shape.dbox.moved(0, dy)
    return edit


# Built cells

@pytest.mark.parametrize("stages", [4, 18])
def test_row_builds_with_its_netlist_and_passes(rows, stages):
    built, gds = rows[stages]
    log(f"delay_row_{stages}: netlist")
    text = (gds.parent.parent / "spice" / f"delay_row_{stages}.spice").read_text()
    block = text[text.index(f".subckt delay_row_{stages} "):]
    lines = [line for line in block.splitlines() if line.startswith("X")]
    assert len(lines) == stages + 2
    assert all(line.endswith(" delay_cell") and "m=" not in line for line in lines)
    ends = {line.split()[0]: line.split() for line in lines if line.split()[0] in ("XDL", "XDR")}
    assert sorted(ends) == ["XDL", "XDR"] and all(words[1] == "VSS" for words in ends.values())
    assert lines[0].startswith("XDL ") and lines[-1].startswith("XDR ")
    chain = [line.split() for line in lines[1:-1]]
    assert chain[0][1] == "IN" and chain[-1][2] == "OUT"
    assert all(after[1] == before[2] for before, after in zip(chain, chain[1:]))
    header = block.splitlines()[0].split()[2:]
    assert header == ["IN", "OUT"] + [f"T{k}" for k in range(stages - 1)] + ["VC", "VP", "VDD", "VSS"]

    log(f"delay_row_{stages}: rule report")
    report = run_check(gds, built.expect)
    assert report.ok, report.text()
    assert find(report, "device.count", f"delay_row_{stages}").value == GATES_PER_CELL * (stages + 2)
    for rule, item in (("row.dummies", "line left"), ("row.dummies", "line right"), ("row.orientation", "line"),
                       ("row.pitch", "line"), ("shield.sides", "VC"), ("shield.sides", "VP"),
                       ("shield.length", "VC"), ("shield.length", "VP")):
        assert find(report, rule, item).status == "PASS"
    log(f"delay_row_{stages}: {len(report.rows)} rows pass")


@pytest.mark.parametrize("stages", [1, 0, -3, 4.0, "4", True, None])
def test_bad_stage_counts_are_refused(stages):
    log(f"stages={stages!r}")
    with pytest.raises(PrimitiveError, match="stages"):
        delay_row(stages)


@pytest.mark.parametrize("head", [-1, 5, True, 1.5])
def test_head_counts_out_of_range_are_refused(head):
    log(f"head={head!r}")
    with pytest.raises(PrimitiveError, match="head.range"):
        delay_row(4, head=head)


def test_row_with_a_bias_head_builds_and_passes(device_cache, tmp_path):
    log("delay_row 4 with two head cells on VCH and VPH and a bias head")
    built = delay_row(4, device_cache, head=2, bias=True, name="row_head_4")
    _, gds, _ = built.write(tmp_path)
    ports = built.expect["ports"]
    assert list(ports) == ["IN", "OUT", "T0", "T1", "T2", "VC", "VP", "VCH", "VPH", "VDD", "VSS"]
    assert ports["IN"][2] == "met3" and ports["IN"][0] == pytest.approx(built.facts["end"] + 0.2)
    assert len(built.facts["head_origins"]) == 2

    # Check the intent: end dummy and first stage on the head pair, the rest and the bias head on VC and VP
    text = (tmp_path / "spice" / "row_head_4.spice").read_text()
    block = text[text.index(".subckt row_head_4 "):].splitlines()
    nets = {line.split()[0]: line.split() for line in block if line.startswith("X")}
    assert nets["XDL"][3:5] == ["VCH", "VPH"] and nets["XS0"][3:5] == ["VCH", "VPH"]
    assert nets["XS1"][3:5] == ["VC", "VP"] and nets["XDR"][3:5] == ["VC", "VP"]
    assert nets["XLINE_BIAS"][1:3] == ["VC", "VP"] and nets["XLINE_DECAP"][1:3] == ["VC", "VP"]

    log("delay_row 4 with a bias head: rule report")
    report = run_check(gds, built.expect)
    assert report.ok, report.text()


# Rows

@pytest.mark.parametrize("end,index", [("left", 0), ("right", -1)])
def test_end_dummy_left_out_fails(rows, tmp_path, end, index):
    built, gds = rows[4]
    log(f"remove the {end} end dummy")
    path = variant(tmp_path, gds, lambda layout, top: row_instances(top)[index].delete())
    report = run_check(path, built.expect)
    row = find(report, "row.dummies", f"line {end}")
    assert row.status == "FAIL" and row.value == "missing"
    # The VSS label sits on the left dummy's rail, so only the right end can be left out alone
    if end == "right":
        assert find(report, "row.dummies", "line left").status == "PASS"


def test_end_dummy_input_off_vss_fails(rows, tmp_path):
    built, gds = rows[4]
    tie_x = built.expect["rows"][0]["tie"]["point"][0]

    # Cut the via that drops the dummy's IN stub onto the rail, the one on the rail nearest its port
    def edit(layout, top):
        via1 = layout.layer(*LAYERS["via1"])
        on_rail = [shape for shape in top.shapes(via1).each() if shape.dbox.center().y == 0.0]
        nearest = min(on_rail, key=lambda shape: abs(shape.dbox.center().x - tie_x))
        assert abs(nearest.dbox.center().x - tie_x) < 1.0, "no via on the rail under the dummy's input"
        top.shapes(via1).erase(nearest)
    log("cut the left dummy's input from the VSS rail")
    report = run_check(variant(tmp_path, gds, edit), built.expect)
    row = find(report, "row.dummies", "line left")
    assert row.status == "FAIL" and row.value == "delay_cell, input off VSS"
    assert find(report, "row.dummies", "line right").status == "PASS"


def test_one_cell_mirrored_fails(rows, tmp_path):
    built, gds = rows[4]

    def edit(layout, top):
        inst = row_instances(top)[2]
        inst.trans = db.Trans(db.Trans.M0, inst.trans.disp)
    log("mirror the third cell")
    report = run_check(variant(tmp_path, gds, edit), built.expect)
    row = find(report, "row.orientation", "line")
    assert row.status == "FAIL" and row.value == "M0,R0"


@pytest.mark.parametrize("shift_um,passed", [(0.002, True), (0.003, False)])
def test_pitch_at_limit_passes_one_step_past_fails(rows, tmp_path, shift_um, passed):
    built, gds = rows[4]

    def edit(layout, top):
        inst = row_instances(top)[2]
        inst.trans = db.Trans(inst.trans.disp + db.Vector(round(shift_um / layout.dbu), 0))
    log(f"move the third cell by {shift_um} um")
    report = run_check(variant(tmp_path, gds, edit), built.expect)
    row = find(report, "row.pitch", "line")
    assert row.value == pytest.approx(shift_um) and (row.status == "PASS") == passed


@pytest.mark.parametrize("first,second", [(0.01, 0.02), (0.02, 0.01)])
def test_pitch_reports_the_worst_step(rows, tmp_path, first, second):
    built, gds = rows[4]

    def edit(layout, top):
        cells = row_instances(top)
        for inst, shift in ((cells[1], first), (cells[4], second)):
            inst.trans = db.Trans(inst.trans.disp + db.Vector(round(shift / layout.dbu), 0))
    log(f"move cells 1 and 4 by {first} and {second} um")
    report = run_check(variant(tmp_path, gds, edit), built.expect)
    row = find(report, "row.pitch", "line")
    assert row.status == "FAIL" and row.value == pytest.approx(0.02)
    pitch = built.expect["rows"][0]["pitch"]
    worst_from = 0 if first > second else 3 * pitch
    assert f"from x = {check._fmt(worst_from)}" in row.note


# Shields

def test_shield_one_cell_short_fails(rows, tmp_path):
    built, gds = rows[18]
    right = built.expect["shields"]["span"][1]
    pitch = built.expect["rows"][0]["pitch"]
    log("stop the shield above VP one cell short")
    report = run_check(variant(tmp_path, gds, cut_line(SHIELDS[2], right - pitch)), built.expect)
    row = find(report, "shield.length", "VP")
    assert row.status == "FAIL" and row.value == pytest.approx(pitch) and row.note.endswith("worst above")
    assert find(report, "shield.length", "VC").status == "PASS"


@pytest.mark.parametrize("short_um,passed", [(0.0, True), (0.005, False)])
def test_shield_at_the_row_edge_passes_one_step_short_fails(rows, tmp_path, short_um, passed):
    built, gds = rows[4]
    right = built.expect["shields"]["span"][1]
    log(f"end the shield below VC {short_um} um before the row's right edge")
    report = run_check(variant(tmp_path, gds, cut_line(SHIELDS[0], right - short_um)), built.expect)
    row = find(report, "shield.length", "VC")
    assert (row.status == "PASS") == passed and row.value == pytest.approx(short_um)


@pytest.mark.parametrize("below_um,above_um", [(1.0, 2.0), (2.0, 1.0)])
def test_shield_length_reports_the_worse_side(rows, tmp_path, below_um, above_um):
    built, gds = rows[4]
    right = built.expect["shields"]["span"][1]
    log(f"shorten the shields around VP by {below_um} and {above_um} um")

    def edit(layout, top):
        cut_line(SHIELDS[1], right - below_um)(layout, top)
        cut_line(SHIELDS[2], right - above_um)(layout, top)
    report = run_check(variant(tmp_path, gds, edit), built.expect)
    row = find(report, "shield.length", "VP")
    assert row.status == "FAIL" and row.value == pytest.approx(2.0)
    assert row.note.endswith("worst " + ("above" if above_um > below_um else "below"))


@pytest.mark.parametrize("index,net,side", [(2, "VP", "above"), (0, "VC", "below")])
def test_shield_removed_from_one_side_fails(rows, tmp_path, index, net, side):
    built, gds = rows[4]
    log(f"remove the shield {side} {net}")
    report = run_check(variant(tmp_path, gds, lambda layout, top: met3_line(layout, top, SHIELDS[index]).delete()),
                       built.expect)
    row = find(report, "shield.sides", net)
    assert row.status == "FAIL" and row.value.startswith("none ") and side in row.value[5:].split(",")
    assert find(report, "shield.length", net).status == "FAIL"


@pytest.mark.parametrize("shift_um,passed", [(0.2, True), (0.205, False)])
def test_shield_gap_at_limit_passes_one_step_past_fails(rows, tmp_path, shift_um, passed):
    built, gds = rows[4]
    log(f"move the shield above VP up by {shift_um} um")
    report = run_check(variant(tmp_path, gds, move_line(SHIELDS[2], shift_um)), built.expect)
    row = find(report, "shield.sides", "VP")
    assert row.value == pytest.approx(0.3 + shift_um) and (row.status == "PASS") == passed


@pytest.mark.parametrize("below_um,above_um", [(0.05, 0.1), (0.1, 0.05)])
def test_shield_sides_reports_the_wider_gap(rows, tmp_path, below_um, above_um):
    built, gds = rows[4]
    log(f"widen the gaps below and above VP by {below_um} and {above_um} um")

    def edit(layout, top):
        move_line(SHIELDS[1], -below_um)(layout, top)
        move_line(SHIELDS[2], above_um)(layout, top)
    report = run_check(variant(tmp_path, gds, edit), built.expect)
    row = find(report, "shield.sides", "VP")
    assert row.status == "PASS" and row.value == pytest.approx(0.4)
    assert row.note.endswith("widest gap " + ("above" if above_um > below_um else "below"))


# Inputs

def test_missing_gds_fails(rows, tmp_path):
    built, _ = rows[4]
    log("check a GDS that does not exist")
    report = run_check(tmp_path / "none.gds", built.expect)
    assert not report.ok and "does not exist" in report.input_error


def test_garbled_gds_fails(rows, tmp_path):
    built, gds = rows[4]
    path = tmp_path / "garbled.gds"
    data = bytearray(gds.read_bytes())
    data[4:4096] = random.Random(11).randbytes(4092)
    path.write_bytes(bytes(data))
    log("check a garbled GDS")
    report = run_check(path, built.expect)
    assert not report.ok and report.input_error


def _malformed():
    return json.loads((CASES / "delay_row_bad_sections.json").read_text())


@pytest.mark.parametrize("case", _malformed(), ids=lambda case: re.sub(r"\W+", "_", case["case"]))
def test_malformed_section_fails(rows, case):
    built, gds = rows[4]
    expect = copy.deepcopy(built.expect)
    section = case["section"]
    if "value" in case:
        expect[section] = case["value"]
    else:
        target = expect[section][0] if section == "rows" else expect[section]
        if "drop" in case:
            del target[case["drop"]]
        target.update(case.get("set", {}))
    log(f"section {section}: {case['case']}")
    with pytest.raises(check.InputError):
        check.validate(copy.deepcopy(expect))
    report = check.check_cell(gds, expect)
    assert not report.ok and report.input_error


# Bench arithmetic, on ideal taps

DECK = Path(__file__).resolve().parents[1] / "benches" / "delay_row.sp"
EDGE_S = 50e-12
FALL_START_S = 12e-9


def tap_times(stages, rise_ps, fall_ps):
    """Crossing times of k{stages}_0 onwards from stage delays {k: ps}, 400 ps where not given."""
    rise, fall, t_rise, t_fall = [], [], 1e-9, FALL_START_S
    for stage in range(stages):
        t_rise += rise_ps.get(stage, 400.0) * 1e-12
        t_fall += fall_ps.get(stage, 400.0) * 1e-12
        rise.append(t_rise)
        fall.append(t_fall)
    return rise, fall


def run_bench_control(tmp_path, taps, drop=()):
    """The bench's control section on ideal taps {stages: (rise times, fall times)}; return its output."""
    text = DECK.read_text()
    control = re.search(r"^\.control$.*?^\.endc$", text, re.S | re.M)
    assert control, f"{DECK.name} has no .control section"
    lines = ["ideal taps for the delay_row bench", "vsupply vdd 0 1.8"]
    for stages, (rise, fall) in taps.items():
        lines += [f"vin{stages} in{stages} 0 0"]
        for stage, (t_rise, t_fall) in enumerate(zip(rise, fall)):
            node = f"k{stages}_{stage}"
            if node in drop:
                continue
            # Cross the half supply at t_rise and t_fall
            lines.append(f"v{node} {node} 0 pwl(0 0 {t_rise - EDGE_S / 2:.6e} 0 {t_rise + EDGE_S / 2:.6e} 1.8 "
                         f"{t_fall - EDGE_S / 2:.6e} 1.8 {t_fall + EDGE_S / 2:.6e} 0)")
    deck = tmp_path / "control.sp"
    deck.write_text("\n".join(lines) + "\n" + control[0] + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120,
                            cwd=tmp_path, stdin=subprocess.DEVNULL)
    return result.stdout + result.stderr


def printed(output):
    return {name: float(value) for name, value in re.findall(r"^(\w+_ps) = (\S+)$", output, re.M)}


@pytest.mark.parametrize("slow,fast", [(2, 14), (14, 2)])
@pytest.mark.parametrize("rise_off,fall_off", [(0.6, 0.3), (0.3, 0.6)])
def test_bench_spread_is_the_worse_edge(tmp_path, slow, fast, rise_off, fall_off):
    log(f"ideal taps: stage {slow} {rise_off} ps slow on the rising edge, "
        f"stage {fast} {fall_off} ps fast on the falling edge")
    taps = {18: tap_times(18, {slow: 400.0 + rise_off, 17: 480.0}, {fast: 400.0 - fall_off, 0: 300.0}),
            4: tap_times(4, {1: 400.2}, {2: 400.1})}
    figures = printed(run_bench_control(tmp_path, taps))
    assert figures[f"row18_rise_{slow}_ps"] == pytest.approx(400.0 + rise_off, abs=1e-3)
    assert figures[f"row18_fall_{fast}_ps"] == pytest.approx(400.0 - fall_off, abs=1e-3)
    assert "row18_rise_17_ps" not in figures and "row18_rise_0_ps" not in figures
    assert figures["spread_18_rise_ps"] == pytest.approx(rise_off, abs=1e-3)
    assert figures["spread_18_fall_ps"] == pytest.approx(fall_off, abs=1e-3)
    assert figures["spread_18_ps"] == pytest.approx(max(rise_off, fall_off), abs=1e-3)
    assert figures["spread_4_ps"] == pytest.approx(0.2, abs=1e-3)


def test_bench_with_a_missing_tap_fails(tmp_path):
    log("ideal taps without k18_5")
    taps = {18: tap_times(18, {}, {}), 4: tap_times(4, {}, {})}
    output = run_bench_control(tmp_path, taps, drop=("k18_5",))
    assert re.search(r"^\s*Error\b", output, re.M | re.I)
    assert "spread_18_ps" not in printed(output)
