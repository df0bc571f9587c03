"""Arbiter offset share tests."""

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT, log
from lilmatch import arbiter_shares as parts_of
from lilmatch import shares
from lilmatch.arbiter_shares import STATES, Bracket, Copy
from lilmatch.cells import arbiter, tap_buffer
from lilmatch.shares import ShareError

CASES = Path(__file__).resolve().parent / "cases"
ROLES, PARTS = parts_of.roles(arbiter.circuit())
# Six arbiters of the one role mnax in arbiter_shares_run.txt, in the order of the plan
RUN_PLAN = parts_of.plan(["mnax"])


def bench():
    spec = importlib.util.spec_from_file_location("arbiter_shares_bench", ROOT / "benches" / "arbiter_shares.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def read_case(name):
    return shares.read_subcircuit((CASES / name).read_text(), "arbiter")


def records(name):
    return parts_of.read_records((CASES / name).read_text())


# Roles of the schematic

def test_roles_of_the_built_schematic():
    by_group = {}
    for name, part in PARTS.items():
        by_group.setdefault(part.group, []).append(name)
    log(", ".join(f"{group} {len(names)}" for group, names in by_group.items()))
    assert len(ROLES) == 44
    assert PARTS["mnax"].devices == ("MNAX1", "MNAX2") and PARTS["mnax"].fingers == 2
    assert {name for name in PARTS if name.startswith("xba_")} == {"xba_mn1", "xba_mp1", "xba_mn2", "xba_mp2"}
    assert sorted(by_group["buffer_first"]) == ["xba_mn1", "xba_mp1", "xbb_mn1", "xbb_mp1"]
    assert sorted(by_group["output"]) == ["mno", "mnod", "mpo", "mpod"]
    assert "other" not in by_group
    role = next(role for role in ROLES if role.name == "xba_mn1")
    assert (role.gate, role.drain, role.source, role.body) == ("A", "xxba_mid", "VSS", "VSS")


def test_dummies_carry_no_role():
    names = {device for part in PARTS.values() for device in part.devices}
    assert not names & {"MNDL", "MNDR", "MPDL", "MPDR"}


def test_roles_follow_a_redesign():
    # Widen the tap buffer's first n device and add a device that fits no group
    cell = arbiter.circuit(tap_buffer.circuit({"n1": (2.0, 0.3)}))
    cell.add("MKEEP", "nfet_01v8", "held", "Q", "VSS", 1.0, 0.15)
    roles, parts = parts_of.roles(cell)
    log(f"{len(roles)} roles, xba_mn1 {parts['xba_mn1'].width} um, mkeep in {parts['mkeep'].group}")
    assert len(roles) == 45
    assert parts["xba_mn1"].width == 2.0
    assert parts["mkeep"].group == "other"


def test_roles_refuse_devices_that_share_nets_but_not_size():
    cell = arbiter.circuit()
    cell.add("MNAX3", "nfet_01v8", "gan", "gbn", "xa", 2.0, 0.15, role="pair_n_A")
    with pytest.raises(ShareError, match="differ in group or size"):
        parts_of.roles(cell)


# Roles in the extracted arbiter

def test_case_netlist_fits_every_role():
    found = parts_of.match(read_case("arbiter_shares_cell.spice"), ROLES, PARTS)
    log(f"{sum(map(len, found.values()))} fingers under {len(found)} roles")
    assert [finger.name for finger in found["mnax"]] == ["X4", "X11"]
    assert [finger.name for finger in found["xba_mn1"]] == ["X42"]
    assert all(len(found[name]) == part.fingers for name, part in PARTS.items())


def test_fresh_extraction_fits_every_role(extracted_arbiter):
    found = parts_of.match(shares.read_subcircuit(extracted_arbiter.read_text(), "arbiter"), ROLES, PARTS)
    log(f"{extracted_arbiter.name}: {sum(map(len, found.values()))} fingers under {len(found)} roles")
    assert set(found) == set(PARTS)


@pytest.mark.parametrize("case, words", [
    ("arbiter_shares_missing_role.spice", "no device for the roles mpar"),
    ("arbiter_shares_missing_finger.spice", "role mnax .* has 1 fingers"),
    ("arbiter_shares_garbled.spice", "line 45: .* no transistor line"),
    ("arbiter_shares_wrong_size.spice", "role xba_mn1 is drawn 1/0.15"),
])
def test_a_bad_netlist_fails(case, words):
    with pytest.raises(ShareError, match=words) as caught:
        parts_of.match(read_case(case), ROLES, PARTS)
    log(f"{case}: {caught.value}")


def test_probe_shifts_one_role_with_a_parameter():
    cell = read_case("arbiter_shares_cell.spice")
    found = parts_of.match(cell, ROLES, PARTS)
    text = bench().probes(cell, found, ["mnax"])
    lines = text.split("\n")
    assert lines[0] == ".subckt arbiter_shift_mnax A B Q VDD VSS params: shift=0"
    assert "vshift_mnax shifted_mnax gbn dc {shift}" in lines
    assert [line.split()[0] for line in lines if line.startswith("X") and " shifted_mnax " in line] == ["X4", "X11"]


# Share arithmetic

def flat(value=0.1, sigma=1.0):
    return {(name, state): value for name in PARTS for state in STATES}, {name: sigma for name in PARTS}


def test_group_share_is_the_root_sum_square_of_its_roles():
    sensitivity, sigma = flat(0.0)
    sensitivity["xba_mn1", "zero"], sensitivity["xbb_mn1", "zero"] = -0.3, 0.4
    sigma["xba_mn1"], sigma["xbb_mn1"] = 3.0, 4.0
    table = parts_of.share_table(sensitivity, sigma, PARTS)
    log(f"buffer_first {table['group_share_ps']['buffer_first']}")
    assert table["group_share_ps"]["buffer_first"] == (pytest.approx(math.hypot(0.9, 1.6)), "zero")
    assert table["model_sigma_ps"] == (pytest.approx(math.hypot(0.9, 1.6)), "zero")


@pytest.mark.parametrize("zero, one", [(0.5, 0.3), (0.3, 0.5)])
def test_shares_take_the_larger_state(zero, one):
    sensitivity, sigma = flat(0.01)
    sensitivity["mnax", "zero"], sensitivity["mnax", "one"] = zero, -one
    table = parts_of.share_table(sensitivity, sigma, PARTS)
    value, state = table["group_share_ps"]["pair_n"]
    model, model_state = table["model_sigma_ps"]
    log(f"zero {zero}, one {one}: pair_n {value:.4f} from {state}, model {model:.4f} from {model_state}")
    assert state == model_state == ("zero" if zero > one else "one")
    assert value == pytest.approx(math.hypot(max(zero, one), 0.01))


def test_model_counts_a_role_of_no_group():
    parts = dict(PARTS)
    parts["mkeep"] = parts_of.Part(("MKEEP",), 1, 1.0, 0.15, "other")
    sensitivity, sigma = flat(0.0)
    sensitivity.update({("mkeep", "zero"): 0.2, ("mkeep", "one"): 0.2})
    sigma["mkeep"] = 1.0
    table = parts_of.share_table(sensitivity, sigma, parts)
    assert table["group_share_ps"]["other"][0] == pytest.approx(0.2)
    assert table["model_sigma_ps"][0] == pytest.approx(0.2)


@pytest.mark.parametrize("edit, words", [
    (lambda sensitivity, sigma: sensitivity.pop(("mpar", "one")), "sensitivity of mpar one"),
    (lambda sensitivity, sigma: sensitivity.update({("mnax", "zero"): math.nan}), "sensitivity of mnax zero"),
    (lambda sensitivity, sigma: sigma.pop("xbb_mp2"), "input-referred sigma of xbb_mp2"),
    (lambda sensitivity, sigma: sigma.update({"mpo": -0.1}), "mpo is negative"),
    (lambda sensitivity, sigma: sigma.update({"mpo": "5"}), "input-referred sigma of mpo"),
])
def test_shares_refuse_a_missing_or_garbled_figure(edit, words):
    sensitivity, sigma = flat()
    edit(sensitivity, sigma)
    with pytest.raises(ShareError, match=words):
        parts_of.share_table(sensitivity, sigma, PARTS)


# Hand check

def test_hand_ratio_turns_the_sign():
    # A 2 mV/ps edge moves the balance by 0.5 ps per mV of shift on both devices of A
    assert parts_of.hand_ratio(-0.5, 2.0) == pytest.approx(1.0)
    with pytest.raises(ShareError, match="not a rising edge"):
        parts_of.hand_ratio(-0.5, -2.0)
    with pytest.raises(ShareError, match="no finite number"):
        parts_of.hand_ratio(math.nan, 2.0)


@pytest.mark.parametrize("ratio, where", [(0.666, "below"), (0.667, "inside"), (1.5, "inside"), (1.501, "above")])
def test_hand_window_edges(ratio, where):
    log(f"{ratio} lies {parts_of.hand_window(ratio)}")
    assert parts_of.hand_window(ratio) == where


@pytest.mark.parametrize("zero, one, expected", [(0.7, 1.2, "zero"), (1.2, 0.7, "one"), (1.6, 0.9, "zero"),
                                                 (1.0, -0.1, "one")])
def test_worse_hand_is_farther_from_one(zero, one, expected):
    value, state = parts_of.worse_hand({"zero": zero, "one": one})
    log(f"zero {zero}, one {one}: {value} from {state}")
    assert state == expected


# Figures from the bench's records

def test_records_give_offsets_and_sensitivities():
    brackets = parts_of.read_brackets(records("arbiter_shares_run.txt"), [parts_of.start(0.0, 1.0)] * 6)
    found = parts_of.offsets(dict(zip(RUN_PLAN, brackets)), 0.1)
    sensitivity, bend = parts_of.sensitivities(found, 0.010)
    log(f"offsets {[round(value, 3) for value in found.values()]}, sensitivity {sensitivity}")
    assert found[Copy(None, 0, "zero")] == pytest.approx(-3.4)
    assert sensitivity == {("mnax", "zero"): pytest.approx(-0.1), ("mnax", "one"): pytest.approx(-0.1)}
    assert bend["mnax", "zero"] == pytest.approx(0.0, abs=1e-9)
    assert [bracket.late for bracket in brackets] == [0, 1, 0, 0, 0, 2]
    assert brackets[0].skew == pytest.approx(-10.425)


def test_counts_add_up_over_runs():
    before = Bracket(-1.0, 1.0, False, False, 0.0, 0.0, 1.0, bad=0, late=3, steps=8)
    after = parts_of.read_brackets(records("arbiter_shares_run.txt"), [before] * 6)
    assert (after[1].late, after[1].steps) == (4, 11)


def test_an_open_bracket_or_a_fault_fails():
    plan = RUN_PLAN[:3]
    brackets = parts_of.read_brackets(records("arbiter_shares_open.txt"), [parts_of.start(0.0, 1.0)] * 3)
    assert brackets[0].done(0.1) and not brackets[1].done(0.1)
    with pytest.raises(ShareError, match="mnax_plus_zero did not bracket its offset") as caught:
        parts_of.offsets(dict(zip(plan, brackets)), 0.1)
    log(str(caught.value))
    with pytest.raises(ShareError, match="mnax_minus_zero made 1 faulty decisions"):
        parts_of.offsets({plan[0]: brackets[0], plan[2]: brackets[2]}, 0.1)


def test_a_bracket_just_wider_than_the_resolution_is_open():
    bracket = Bracket(0.0, 0.1001, True, True, 0.0, 0.1, 0.2)
    assert not bracket.done(0.1) and bracket.done(0.1002)


def test_garbled_records_fail():
    found = records("arbiter_shares_garbled.txt")
    with pytest.raises(ShareError, match="arbiter 1 is .* not ten finite numbers"):
        parts_of.read_brackets(found, [parts_of.start(0.0, 1.0)] * 3)
    del found["copy", "1"]
    found["copy", "1"] = found.pop(("copy", "2"))
    with pytest.raises(ShareError, match="which is no bracket"):
        parts_of.read_brackets(found, [parts_of.start(0.0, 1.0)] * 2)
    with pytest.raises(ShareError, match="no record for arbiter 3"):
        parts_of.read_brackets(records("arbiter_shares_open.txt"), [parts_of.start(0.0, 1.0)] * 4)
    with pytest.raises(ShareError, match="twice"):
        parts_of.read_records("shares copy 0 1\nshares copy 0 2\n")


def test_sensitivity_needs_both_shifts_and_the_nominal():
    brackets = parts_of.read_brackets(records("arbiter_shares_run.txt"), [parts_of.start(0.0, 1.0)] * 6)
    found = parts_of.offsets(dict(zip(RUN_PLAN, brackets)), 0.1)
    del found[Copy("mnax", -1, "one")]
    with pytest.raises(ShareError, match="mnax from state one lacks"):
        parts_of.sensitivities(found, 0.010)
    with pytest.raises(ShareError, match="no positive number"):
        parts_of.sensitivities(found, 0.0)


def test_prediction_moves_each_state_by_the_shift():
    centres = parts_of.predict({"zero": -3.4, "one": 1.9}, {"zero": -10.4, "one": 11.8}, -4.4)
    log(f"centres {centres}")
    assert centres == {(-1, "zero"): pytest.approx(-9.4), (1, "one"): pytest.approx(10.8),
                       (-1, "one"): pytest.approx(12.8)}


def test_start_and_chunks_refuse_nonsense():
    assert parts_of.start(2.0, 0.5) == Bracket(1.75, 2.25, False, False, 0.0, 0.0, 0.5)
    with pytest.raises(ShareError, match="positive width"):
        parts_of.start(0.0, 0.0)
    assert parts_of.chunks(range(5), 2) == [[0, 1], [2, 3], [4]]
    with pytest.raises(ShareError, match="room for one"):
        parts_of.chunks(range(5), 0)


# Bench decks and failures that need no kit

def test_nominal_header_switches_mismatch_off():
    module = bench()
    text, sampled = module.nominal_header("* tt sample 1\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n")
    assert sampled and ".param MC_MM_SWITCH=0" in text
    assert module.nominal_header(text) == (text, False)
    with pytest.raises(ShareError, match="not exactly once"):
        module.nominal_header("* no switch\n.param MC_PR_SWITCH=0\n")


def test_deck_holds_every_arbiter_with_its_search():
    module = bench()
    entries = [(copy, parts_of.start(0.0, 0.2)) for copy in RUN_PLAN]
    text = module.deck(Path("header.spice"), Path("cells.spice"), entries, 3, 0.1, mid="xxba_mid")
    log(f"{len(text.splitlines())} lines for {len(entries)} arbiters")
    assert "xarb1 a1 b1 q1 vdd vss arbiter_shift_mnax shift=0.01" in text
    assert "xarb5 a5 b5 q5 vdd vss arbiter_shift_mnax shift=-0.01" in text
    assert "vb3 b_in3 b_one pulse" in text and "vb2 b_in2 b_zero pulse" in text
    assert "let group[3] = 1" in text and "let group[2]" not in text
    assert "meas tran mid_time when v(xarb3.xxba_mid)=$&vhalf fall=2" in text
    assert "let max_steps = 3" in text and "cvp vp vss 1.5n" in text


def test_mid_net_is_the_a_buffer_node():
    assert bench().mid_net(ROLES) == "xxba_mid"
    with pytest.raises(ShareError, match="not one inner node"):
        bench().mid_net([role for role in ROLES if role.gate != "A"])


def run_bench(tmp_path, netlist, header=None):
    header = header or tmp_path / "header.spice"
    if not header.exists():
        header.write_text("* nokit header\n.param MC_MM_SWITCH=0\n")
    env = {**os.environ, "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_HEADER": str(header),
           "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}
    return subprocess.run([sys.executable, str(ROOT / "benches" / "arbiter_shares.py")], env=env, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, timeout=60)


def test_bench_fails_without_signoff():
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "arbiter_shares.py")], env=env, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, timeout=60)
    log(done.stderr.strip())
    assert done.returncode != 0 and "run this bench under signoff" in done.stderr


@pytest.mark.parametrize("case, words", [
    ("arbiter_shares_missing_role.spice", "no device for the roles mpar"),
    ("arbiter_shares_garbled.spice", "no transistor line"),
    ("arbiter_shares_cell.spice", "does not define delay_cell, line_bias"),
])
def test_bench_fails_on_a_bad_netlist(tmp_path, case, words):
    done = run_bench(tmp_path, CASES / case)
    log(f"{case}: {done.stderr.strip()}")
    assert done.returncode != 0 and words in done.stderr
    assert not list(tmp_path.glob("arbiters_*.sp"))


# The search on stand-in cells

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def standin_search(tmp_path, monkeypatch, offset, gain, max_steps=None):
    """Search the six arbiters of mnax on stand-ins whose offset is OFFSET + GAIN * shift (ps, ps/V)."""
    module = bench()
    module.MAX_STEPS = max_steps or module.MAX_STEPS
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    header = tmp_path / "header.spice"
    header.write_text(f"* nokit stand-in header\n.temp 27\n.param vdd=1.8\n.param standin_offset_ps={offset}\n"
                      f".param standin_gain_ps_per_v={gain}\n")
    cells = CASES / "arbiter_shares_standin.spice"
    text = cells.read_text()
    shifted = (text[text.index(".subckt arbiter "):]
               .replace(".subckt arbiter A B Q VDD VSS", ".subckt arbiter_shift_mnax A B Q VDD VSS params: shift=0")
               .replace(".ends arbiter", ".ends arbiter_shift_mnax")
               .replace("{standin_offset_ps}", "{standin_offset_ps + shift * standin_gain_ps_per_v}"))
    (tmp_path / "probes.spice").write_text(shifted)
    search = module.Search(tmp_path, header, cells, "xxba_mid")
    found = search.close([(copy, parts_of.start(0.0, module.RESOLUTION_PS)) for copy in RUN_PLAN],
                         module.RESOLUTION_PS, module.FIRST_STEPS, hand=True)
    log(f"{search.runs} runs, {search.arbiter_steps} arbiter transients, brackets "
        + ", ".join(f"{bracket.low:+.2f}..{bracket.high:+.2f}" for bracket in found.values()))
    return module, search, found


def test_search_finds_set_offsets(tmp_path, monkeypatch):
    module, search, found = standin_search(tmp_path, monkeypatch, 7.0, 100.0)
    offsets = parts_of.offsets(found, module.RESOLUTION_PS)
    sensitivity, _ = parts_of.sensitivities(offsets, module.SHIFT)
    log(f"offsets {[round(value, 3) for value in offsets.values()]}, sensitivity {sensitivity}")
    for copy, value in offsets.items():
        assert value == pytest.approx(7.0 + copy.sign * 1.0, abs=module.RESOLUTION_PS)
    assert sensitivity["mnax", "zero"] == pytest.approx(0.1, abs=0.02)
    slews = {state: values[1] * 1e-9 for state, values in search.hand.items()}
    log(f"slope of A where its inverse crosses VDD/2: {slews} mV/ps")
    assert all(4.0 < slew < 6.5 for slew in slews.values())
    assert all(values[2] == pytest.approx(values[1], rel=0.01) for values in search.hand.values())


def test_search_that_cannot_bracket_fails(tmp_path, monkeypatch):
    # Set the offset past the skew limit, so that the bracket keeps one end unseen. From Q = 1 the
    # preset, 100 ps ahead, then fails too.
    module, search, found = standin_search(tmp_path, monkeypatch, 150.0, 0.0, max_steps=8)
    assert all(bracket.steps == 8 and not bracket.seen_high for bracket in found.values())
    assert [bracket.bad > 0 for bracket in found.values()] == [False] * 3 + [True] * 3
    with pytest.raises(ShareError, match="did not bracket its offset") as caught:
        parts_of.offsets(found, module.RESOLUTION_PS)
    log(str(caught.value))
