"""Stage-delay share tests."""

import math
from pathlib import Path

import pytest

from conftest import extract, log
from lilmatch import shares
from lilmatch.cells import delay_cell
from lilmatch.shares import ShareError
from lilmatch.sizing import size_delay_cell

CASES = Path(__file__).resolve().parent / "cases"
ROLES = shares.roles(delay_cell.circuit())
# The case netlist is an extraction of an earlier delay cell, with two n and three p starving
# fingers. The load twin's MOS capacitors carry no current, so they belong to no role.
CASE_FINGERS = {"MN1": 1, "MP1": 1, "MN2": 1, "MP2": 1, "MN1S": 2, "MN2S": 2, "MP1S": 3, "MP2S": 3}
_SIZES = size_delay_cell()
FINGERS = {"MN1": 1, "MP1": 1, "MN2": 1, "MP2": 1,
           "MN1S": _SIZES.starve_n[2], "MN2S": _SIZES.starve_n[2], "MP1S": _SIZES.starve_p[2], "MP2S": _SIZES.starve_p[2]}


def read_case(name):
    return shares.read_subcircuit((CASES / name).read_text(), "delay_cell")


def flat(sensitivity=0.1, sigma=1.0):
    """Equal sensitivities and sigmas for every role on both edges."""
    names = [role.name for role in ROLES]
    return ({(name, edge): sensitivity for name in names for edge in shares.EDGES}, {name: sigma for name in names})


# Roles of the extracted cell

def test_classifier_puts_every_finger_under_its_role():
    found = shares.classify(read_case("shares_cell.spice"), ROLES)
    log("fingers per role: " + ", ".join(f"{name} {len(fingers)}" for name, fingers in found.items()))
    assert {name: len(fingers) for name, fingers in found.items()} == CASE_FINGERS
    assert [finger.name for finger in found["MP1S"]] == ["X3", "X4", "X5"]
    assert found["MN1"][0].parameters.endswith("ps=7.28 w=3.35 l=0.15")


def test_classifier_reads_the_extracted_cell():
    # Extract the built cell here, so that the test does not rest on an earlier test's extraction
    path = extract("signoff/vdl_fine.toml", ["delay_cell"])["delay_cell"]
    found = shares.classify(shares.read_subcircuit(path.read_text(), "delay_cell"), ROLES)
    log(f"{path.name}: {sum(map(len, found.values()))} devices under {len(found)} roles")
    assert {name: len(fingers) for name, fingers in found.items()} == FINGERS


@pytest.mark.parametrize("case, words", [
    ("shares_missing_role.spice", "no device for the roles MP2"),
    ("shares_unknown_device.spice", "device X16"),
    ("shares_garbled_nets.spice", "no transistor line"),
    ("shares_garbled_width.spice", "line 14: '3.3.5' is not a number"),
])
def test_classifier_refuses_a_bad_netlist(case, words):
    with pytest.raises(ShareError, match=words) as caught:
        shares.classify(read_case(case), ROLES)
    log(f"{case}: {caught.value}")


def test_reader_refuses_a_missing_cell_and_an_unknown_element():
    text = (CASES / "shares_cell.spice").read_text()
    with pytest.raises(ShareError, match="0 definitions"):
        shares.read_subcircuit(text, "tap_buffer")
    with pytest.raises(ShareError, match="does not hold"):
        shares.read_subcircuit(text.replace("Cw0 IN VC", "D0 IN VC"), "delay_cell")


def test_probe_puts_one_shift_source_on_each_role():
    cell = read_case("shares_cell.spice")
    text = shares.probe(cell, shares.classify(cell, ROLES), "delay_cell_probe", lambda name: f"shift_{name.lower()}")
    lines = text.split("\n")
    sources = [line for line in lines if line.startswith("vshift_")]
    log(f"{len(sources)} shift sources, first: {sources[0]}")
    assert lines[0] == ".subckt delay_cell_probe IN OUT VC VP VDD VSS"
    assert len(sources) == len(ROLES)
    assert "vshift_mp1s shifted_mp1s VP dc {shift_mp1s}" in sources
    assert [line.split()[2] for line in lines if line.split()[:1] in (["X3"], ["X4"], ["X5"])] == ["shifted_mp1s"] * 3
    assert "X6 VSS shifted_mn1s ns1 VSS sky130_fd_pr__nfet_01v8" in text
    assert "Cw46 mid ns1 1.09797e-15" in lines


def test_probe_refuses_a_net_that_clashes_with_a_shifted_gate():
    text = (CASES / "shares_cell.spice").read_text().replace("ns1", "shifted_mn1")
    renamed = [shares.Role(role.name, role.model, role.polarity, role.gate, role.drain.replace("ns1", "shifted_mn1"),
                           role.source.replace("ns1", "shifted_mn1"), role.body, role.bias) for role in ROLES]
    cell = shares.read_subcircuit(text, "delay_cell")
    with pytest.raises(ShareError, match="already has a net shifted_mn1"):
        shares.probe(cell, shares.classify(cell, renamed), "delay_cell_probe", str.lower)


# Share arithmetic

def test_one_follower_share_by_hand():
    sensitivity, sigma = flat(0.0, 1.0)
    sensitivity["MN1", "rise"], sensitivity["MP2", "rise"] = -0.3, 0.4
    sigma["MN1"], sigma["MP2"] = 3.0, 4.0
    result = shares.shares(sensitivity, sigma)
    log(f"followers {result['follower_share_ps']}")
    assert result["follower_share_ps"] == (pytest.approx(math.sqrt(0.9 ** 2 + 1.6 ** 2)), "rise")
    assert result["model_sigma_ps"][0] == pytest.approx(1.8358, abs=1e-4)


@pytest.mark.parametrize("part, rise_roles, fall_roles", [
    ("follower_share_ps", ("MN1", "MP2"), ("MP1", "MN2")),
    ("starve_n_share_ps", ("MN1S",), ("MN2S",)),
    ("starve_p_share_ps", ("MP2S",), ("MP1S",)),
])
@pytest.mark.parametrize("rise, fall", [(0.5, 0.3), (0.3, 0.5)])
def test_shares_take_the_worse_edge(part, rise_roles, fall_roles, rise, fall):
    sensitivity, sigma = flat(0.01, 1.0)
    for name in rise_roles:
        sensitivity[name, "rise"] = rise
    for name in fall_roles:
        sensitivity[name, "fall"] = -fall
    value, edge = shares.shares(sensitivity, sigma)[part]
    log(f"{part}: rise {rise}, fall {fall} gives {value:.4f} on the {edge} edge")
    assert edge == ("rise" if rise > fall else "fall")
    assert value == pytest.approx(max(rise, fall) * math.sqrt(len(rise_roles)))


@pytest.mark.parametrize("fast, slow", [(1.2, 0.8), (0.8, 1.2)])
def test_worst_line_takes_the_larger_share(fast, slow):
    results = {}
    for line, sensitivity_value in (("fast", fast), ("slow", slow)):
        sensitivity, sigma = flat(0.01, 1.0)
        sensitivity["MN1S", "rise"] = sensitivity_value
        results[line] = shares.shares(sensitivity, sigma)
    value, line, edge = shares.worst_line(results)["starve_n_share_ps"]
    log(f"fast {fast}, slow {slow}: {value} from the {line} line")
    assert (line, edge, value) == ("fast" if fast > slow else "slow", "rise", pytest.approx(max(fast, slow)))


def test_model_sigma_takes_roles_that_the_edge_does_not_name():
    sensitivity, sigma = flat(0.0, 1.0)
    sensitivity["MP1", "rise"] = 0.2
    sensitivity["MN1", "rise"] = 0.1
    edges = shares.shares(sensitivity, sigma)["edges"]["rise"]
    assert edges["others"] == pytest.approx(0.2)
    assert edges["model"] == pytest.approx(math.hypot(0.1, 0.2))


@pytest.mark.parametrize("edit, words", [
    (lambda sensitivity, sigma: sensitivity.pop(("MP2S", "fall")), "sensitivity of MP2S fall"),
    (lambda sensitivity, sigma: sensitivity.update({("MN1", "rise"): math.nan}), "sensitivity of MN1 rise"),
    (lambda sensitivity, sigma: sigma.pop("MN2S"), "input-referred sigma of MN2S"),
    (lambda sensitivity, sigma: sigma.update({"MP1": -0.1}), "MP1 is negative"),
    (lambda sensitivity, sigma: sigma.update({"MP1": "5"}), "input-referred sigma of MP1"),
])
def test_shares_refuse_a_missing_or_garbled_figure(edit, words):
    sensitivity, sigma = flat()
    edit(sensitivity, sigma)
    with pytest.raises(ShareError, match=words):
        shares.shares(sensitivity, sigma)


def test_worst_line_needs_a_line():
    with pytest.raises(ShareError, match="no line"):
        shares.worst_line({})


# Input-referred mismatch of copies

def test_input_sigma_by_hand():
    # Three copies at 99, 100 and 101 uA with a g_m of 1 mS: sigma 1 uA over 1 mS is 1 mV
    currents = [(middle - 1e-6, middle, middle + 1e-6) for middle in (99e-6, 100e-6, 101e-6)]
    sigma, gain, current = shares.input_sigma(currents, 1e-3)
    log(f"sigma {sigma:.4f} mV, g_m {gain * 1e3:.4f} mS, {current * 1e6:.2f} uA")
    assert (sigma, gain, current) == (pytest.approx(1.0), pytest.approx(1e-3), pytest.approx(100e-6))


def test_input_sigma_needs_three_copies():
    copy = (1e-6, 2e-6, 3e-6)
    with pytest.raises(ShareError, match="2 copies are too few"):
        shares.input_sigma([copy, copy], 1e-3)
    assert shares.input_sigma([copy] * 3, 1e-3)[0] == 0.0


@pytest.mark.parametrize("copies, step, words", [
    ([(1e-6, 2e-6, 3e-6)] * 2 + [(1e-6, math.nan, 3e-6)], 1e-3, "not three finite currents"),
    ([(1e-6, 2e-6, 3e-6)] * 2 + [(1e-6, 2e-6)], 1e-3, "not three finite currents"),
    ([(1e-6, 2e-6, 3e-6)] * 3, 0.0, "no positive number"),
    ([(2e-6, 2e-6, 2e-6)] * 3, 1e-3, "no transconductance"),
])
def test_input_sigma_refuses_garbled_copies(copies, step, words):
    with pytest.raises(ShareError, match=words):
        shares.input_sigma(copies, step)


# Copies read from a wrdata file

def copies_file(folder, text):
    path = folder / "copies.txt"
    path.write_text(text)
    return path


GOOD_COPIES = ("v-sweep vcopy_mn1_00#branch vcopy_mn1_01#branch\n"
               "-1e-3 1.0e-6 1.1e-6\n0 2.0e-6 2.2e-6\n1e-3 3.0e-6 3.3e-6\n")


def test_copies_are_read_per_group(tmp_path):
    currents = shares.read_copies(copies_file(tmp_path, GOOD_COPIES), ["mn1"], 2)
    log(f"mn1 copies: {currents['mn1']}")
    assert currents == {"mn1": [(1.0e-6, 2.0e-6, 3.0e-6), (1.1e-6, 2.2e-6, 3.3e-6)]}


@pytest.mark.parametrize("text, words", [
    (None, "ngspice wrote no copies.txt"),
    (GOOD_COPIES.rsplit("\n", 2)[0] + "\n", "holds 2 sweep points, not 3"),
    (GOOD_COPIES.replace("2.2e-6", "2.2.e-6"), "column vcopy_mn1_01#branch is not three numbers"),
    (GOOD_COPIES.replace("vcopy_mn1_01", "vcopy_mn2_01"), "lacks vcopy_mn1_01#branch"),
])
def test_bad_copies_file_fails(tmp_path, text, words):
    path = tmp_path / "copies.txt" if text is None else copies_file(tmp_path, text)
    with pytest.raises(ShareError, match=words.replace(".", r"\.")):
        shares.read_copies(path, ["mn1"], 2)
    log(f"refused: {words}")
