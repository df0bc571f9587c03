"""Transfer analysis tests."""

import math
import re

import numpy as np
import pytest

from conftest import ROOT, log
from lilmatch import transfer, transfer_decks
from lilmatch.bench_env import Bench
from lilmatch.edge_model import SPEC
from lilmatch.transfer import (INNER_NETS, STAGES, Crossings, Loads, TransferError, agreement, context_loads,
                               edges, figures, grid, kick, read_edges, read_results, swept_edge, write_edges)
from lilmatch.transfer_decks import (BlockRun, block_deck, block_instance, context_cell, lock_deck, offset_deck,
                                     read_bit, read_lock, read_offsets)

CASES = ROOT / "tests" / "cases"
BLOCK_CASE = CASES / "transfer_tt_block.txt"
OFFSETS_CASE = CASES / "transfer_tt_offsets.txt"
LOCK_CASE = CASES / "transfer_tt_lock.txt"
EDGES_CASE = CASES / "transfer_tt_edges.txt"

# Hand-built crossings use a 25 ps LSB on a 390.625 ps fast stage, so that every tap, edge and step
# is exact in binary and a value on a window limit stays on it
LSB = 25.0
FAST_PS = 390.625
PIN_PS = 500.0
NO_OFFSET = {"zero": 0.0, "one": 0.0}
LOCK = {"fast_residual_ps": 0.038, "slow_residual_ps": -0.002, "vcf_v": 0.995701, "vcs_v": 0.976923,
        "fast_stage_ps": 390.6274, "slow_stage_ps": 415.0389}


def crossings_of(differences):
    """Crossings whose slow stage k is DIFFERENCES[k] (ps) slower than fast stage k."""
    fast = PIN_PS + np.cumsum(np.full(STAGES, FAST_PS))
    slow = PIN_PS + np.cumsum(FAST_PS + np.asarray(differences, dtype=float))
    return Crossings(PIN_PS, PIN_PS, tuple(fast), tuple(slow))


def crossings_from_edges(values):
    return crossings_of(np.diff(np.concatenate([[0.0], values])))


def ideal(lsb=LSB):
    return np.full(STAGES, lsb)


def with_inl(inl):
    """Crossings whose edges have the given INL (LSB) at inner edges, end points on the ideal line."""
    values = LSB * np.arange(1, STAGES + 1, dtype=float)
    for edge, value in inl.items():
        values[edge] += LSB * value
    return crossings_from_edges(values)


def with_dnl(dnl):
    """Crossings whose codes 1 to 15 have the given DNL (LSB); the values must sum to zero."""
    assert sum(dnl.values()) == pytest.approx(0.0)
    differences = ideal()
    for code, value in dnl.items():
        differences[code] = LSB * (1.0 + value)
    return crossings_of(differences)


def figures_of(crossings, offsets=NO_OFFSET):
    return figures(crossings, offsets, LOCK)[0]


def case_crossings():
    return Crossings.read(BLOCK_CASE.read_text(), "a_")


def case_offsets():
    return read_offsets(OFFSETS_CASE.read_text())


# LSB window

@pytest.mark.parametrize("lsb, inside", [(20.741, 1), (20.739, 0), (28.059, 1), (28.061, 0)])
def test_lsb_window_edges(lsb, inside):
    found = figures_of(crossings_of(ideal(lsb)))
    log(f"stage difference {lsb} ps: LSB {found['lsb_ps']}, in window {found['lsb_in_window']}")
    assert found["lsb_ps"] == pytest.approx(lsb, abs=1e-9)
    assert found["lsb_in_window"] == inside


def test_doubled_stage_differences_leave_the_lsb_window():
    found = figures_of(crossings_of(2 * ideal()))
    log(f"every difference doubled: LSB {found['lsb_ps']} ps, in window {found['lsb_in_window']}")
    assert found["lsb_ps"] == 2 * LSB
    assert found["lsb_in_window"] == 0


def test_doubled_stage_differences_of_the_tt_run_leave_the_lsb_window():
    measured = case_crossings()
    fast = np.asarray(measured.fast)
    slow = measured.start + np.cumsum(2 * measured.stages("slow") - measured.stages("fast"))
    doubled = Crossings(measured.start, measured.stop, measured.fast, tuple(slow))
    found = figures(doubled, case_offsets(), LOCK)[0]
    log(f"tt run with doubled differences: LSB {found['lsb_ps']:.3f} ps, in window {found['lsb_in_window']}")
    assert np.all(slow > fast)
    assert found["lsb_ps"] == pytest.approx(2 * 23.6847, abs=0.01)
    assert found["lsb_in_window"] == 0


# DNL window

@pytest.mark.parametrize("dnl, worst, inside", [
    ({5: 0.55, 6: -0.55}, 0.55, 1),
    ({5: 0.551, 6: -0.551}, 0.551, 0),
    ({5: -0.55, 6: 0.55}, 0.55, 1),
    ({5: -0.551, 6: 0.551}, 0.551, 0),
])
def test_dnl_window_edges(dnl, worst, inside):
    found = figures_of(with_dnl(dnl))
    log(f"DNL {dnl}: dnl_lsb {found['dnl_lsb']}, in window {found['dnl_in_window']}")
    assert found["lsb_ps"] == LSB
    assert found["dnl_lsb"] == pytest.approx(worst, abs=1e-12)
    assert found["dnl_in_window"] == inside


@pytest.mark.parametrize("dnl", [
    {3: 0.4, 9: -0.5, 12: 0.1},
    {3: -0.5, 9: 0.4, 12: 0.1},
    {3: 0.5, 9: -0.4, 12: -0.1},
    {3: -0.4, 9: 0.5, 12: -0.1},
])
def test_dnl_picks_the_larger_magnitude_of_either_sign_in_either_order(dnl):
    found, curve = figures(with_dnl(dnl), NO_OFFSET, LOCK)
    log(f"DNL {dnl}: dnl_lsb {found['dnl_lsb']}")
    assert found["dnl_lsb"] == pytest.approx(0.5)
    assert curve.dnl[[2, 8, 11]] == pytest.approx(list(dnl.values()))


# INL window

@pytest.mark.parametrize("value, inside", [(1.0, 1), (1.001, 0), (-1.5, 1), (-1.501, 0)])
def test_inl_window_edges(value, inside):
    found = figures_of(with_inl({7: value}))
    log(f"INL {value} at edge 7: max {found['inl_max_lsb']}, min {found['inl_min_lsb']}, "
        f"in window {found['inl_in_window']}")
    assert found["lsb_ps"] == LSB
    assert found["inl_max_lsb" if value > 0 else "inl_min_lsb"] == pytest.approx(value, abs=1e-12)
    assert found["inl_in_window"] == inside


@pytest.mark.parametrize("first, second", [(0.8, 0.6), (0.6, 0.8)])
def test_inl_max_picks_the_larger_excursion_in_either_order(first, second):
    found = figures_of(with_inl({3: first, 10: second}))
    log(f"INL {first} at 3, {second} at 10: max {found['inl_max_lsb']}")
    assert found["inl_max_lsb"] == pytest.approx(0.8)
    assert found["inl_min_lsb"] == pytest.approx(0.0)


@pytest.mark.parametrize("first, second", [(-1.2, -0.9), (-0.9, -1.2)])
def test_inl_min_picks_the_deeper_excursion_in_either_order(first, second):
    found = figures_of(with_inl({4: first, 12: second}))
    log(f"INL {first} at 4, {second} at 12: min {found['inl_min_lsb']}")
    assert found["inl_min_lsb"] == pytest.approx(-1.2)
    assert found["inl_max_lsb"] == pytest.approx(0.0)


# Offsets and stage figures

def test_figures_take_the_mean_of_both_offsets():
    found = figures_of(crossings_of(ideal()), {"zero": -1.5, "one": 4.5})
    log(f"offsets -1.5 and 4.5 ps: offset {found['offset_ps']} ps, {found['offset_lsb']} LSB")
    assert (found["offset_ps"], found["offset_zero_ps"], found["offset_one_ps"]) == (1.5, -1.5, 4.5)
    assert found["offset_lsb"] == 1.5 / LSB
    assert found["lsb_ps"] == LSB


def test_figures_report_stages_against_the_lock_targets():
    found = figures_of(crossings_of(ideal()))
    log(f"stages {found['fast_stage_ps']} and {found['slow_stage_ps']} ps, "
        f"errors {found['block_fast_ps']} and {found['block_slow_ps']} ps")
    assert (found["fast_stage_ps"], found["slow_stage_ps"]) == (FAST_PS, FAST_PS + LSB)
    assert found["block_fast_ps"] == 0.0
    assert found["block_slow_ps"] == pytest.approx(FAST_PS + LSB - 6640.625 / 16, abs=1e-12)


def test_edges_take_one_offset_for_each_arbiter():
    offsets = np.arange(STAGES) / 4
    assert edges(crossings_of(ideal()), offsets).tolist() == (LSB * np.arange(1, STAGES + 1) + offsets).tolist()


@pytest.mark.parametrize("offsets", [np.zeros(STAGES - 1), np.zeros(STAGES + 1),
                                     np.where(np.arange(STAGES) == 4, np.nan, 0.0)])
def test_edges_refuse_wrong_offsets(offsets):
    with pytest.raises(TransferError, match="finite arbiter offsets"):
        edges(crossings_of(ideal()), offsets)


@pytest.mark.parametrize("offsets", [{"zero": 0.0}, {"one": 0.0}, {"zero": float("nan"), "one": 0.0},
                                     {"zero": 0.0, "one": float("inf")}])
def test_figures_refuse_a_missing_or_non_finite_offset(offsets):
    with pytest.raises(TransferError, match="offset"):
        figures_of(crossings_of(ideal()), offsets)


# Swapped lines

def test_swapped_lines_cannot_pass():
    right = crossings_of(ideal())
    swapped = Crossings(right.stop, right.start, right.slow, right.fast)
    log(f"swapped sums {swapped.sums()[0]} to {swapped.sums()[-1]} ps")
    assert np.all(swapped.sums() < 0)
    with pytest.raises(TransferError, match="must be positive"):
        figures_of(swapped)


def test_swapped_lines_of_the_tt_run_cannot_pass():
    right = case_crossings()
    swapped = Crossings(right.stop, right.start, right.slow, right.fast)
    with pytest.raises(TransferError, match="must be positive"):
        figures(swapped, case_offsets(), LOCK)


# Hand check at tt

def test_edge_3_of_the_tt_run_by_hand():
    # Crossings of transfer_tt_block.txt (ps): a_start 525, a_stop 525, a_fast_2 1988.57,
    # a_fast_3 2382.11, a_slow_2 2066.05, a_slow_3 2483.26. Offsets of transfer_tt_offsets.txt:
    # offset_ps 2.36175 and hysteresis_ps -5.3605, so Q = 0 gives 2.36175 - 2.68025 = -0.3185 ps
    # and Q = 1 gives 2.36175 + 2.68025 = 5.042 ps.
    zero = 2.36175 + -5.3605 / 2
    one = 2.36175 - -5.3605 / 2
    edge_3 = (2483.26 - 525.0) - (2382.11 - 525.0) + (zero + one) / 2
    stage_pair_3 = (2483.26 - 2066.05) - (2382.11 - 1988.57)
    log(f"by hand: offsets {zero:.4f} and {one:.4f} ps, edge 3 {edge_3:.5f} ps, stage pair 3 {stage_pair_3:.2f} ps")
    assert (zero, one) == (pytest.approx(-0.3185, abs=1e-9), pytest.approx(5.042, abs=1e-9))
    assert edge_3 == pytest.approx(103.51175, abs=1e-9)
    assert stage_pair_3 == pytest.approx(23.67, abs=1e-9)

    measured, offsets = case_crossings(), case_offsets()
    derived = edges(measured, (offsets["zero"] + offsets["one"]) / 2)
    log(f"method A: offsets {offsets['zero']:.4f} and {offsets['one']:.4f} ps, edge 3 {derived[3]:.5f} ps")
    assert offsets["zero"] == pytest.approx(zero, abs=0.01)
    assert offsets["one"] == pytest.approx(one, abs=0.01)
    assert derived[3] == pytest.approx(edge_3, abs=0.01)
    assert measured.stages("slow")[3] - measured.stages("fast")[3] == pytest.approx(stage_pair_3, abs=0.01)


def test_figures_of_the_tt_run_match_the_record():
    found = figures(case_crossings(), case_offsets(), read_lock(LOCK_CASE.read_text()))[0]
    log(f"tt: LSB {found['lsb_ps']:.4f} ps, DNL {found['dnl_lsb']:.6f}, INL {found['inl_max_lsb']:.5f} "
        f"{found['inl_min_lsb']:.5f}")
    assert found["lsb_ps"] == pytest.approx(23.6847, abs=1e-3)
    assert found["dnl_lsb"] == pytest.approx(0.154756, abs=1e-3)
    assert found["inl_max_lsb"] == pytest.approx(0.30557, abs=1e-3)
    assert found["inl_min_lsb"] == pytest.approx(0.0, abs=1e-3)
    assert (found["lsb_in_window"], found["dnl_in_window"], found["inl_in_window"]) == (1, 1, 1)


def test_edge_file_of_the_tt_run_matches_method_a():
    measured, offsets = case_crossings(), case_offsets()
    recorded = read_edges(EDGES_CASE)
    for state, offset in (("mean", (offsets["zero"] + offsets["one"]) / 2), ("zero", offsets["zero"]),
                          ("one", offsets["one"])):
        assert recorded[state] == pytest.approx(edges(measured, offset), abs=1e-4)


# Edge files

def test_edge_file_round_trip(tmp_path):
    sums = LSB * np.arange(1, STAGES + 1) + 0.123
    offsets = {"zero": -0.3185, "one": 5.042}
    write_edges(tmp_path / "edges.txt", sums, offsets)
    read = read_edges(tmp_path / "edges.txt")
    log(f"edge 15: {read['mean'][15]}, {read['zero'][15]}, {read['one'][15]} ps")
    assert read["mean"] == pytest.approx(sums + 2.36175, abs=1e-4)
    assert read["zero"] == pytest.approx(sums - 0.3185, abs=1e-4)
    assert read["one"] == pytest.approx(sums + 5.042, abs=1e-4)


def test_edge_file_that_is_missing_fails(tmp_path):
    with pytest.raises(TransferError, match="does not exist"):
        read_edges(tmp_path / "edges.txt")


def edge_rows():
    return EDGES_CASE.read_text().splitlines()[2:]


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows[:3] + [rows[3].replace("103.5117", "103.5x17")] + rows[4:], "no number"),
    (lambda rows: rows[:3] + [rows[3].replace("100.8315", "1e3e3")] + rows[4:], "no number"),
    (lambda rows: rows[:3] + [rows[4], rows[3]] + rows[5:], "stands where"),
    (lambda rows: rows[:15], "15 edges"),
    (lambda rows: rows + ["    16  408.0000  405.0000  410.0000"], "17 edges"),
    (lambda rows: rows[:3] + [rows[3].replace("106.1920", "nan")] + rows[4:], "not finite"),
    (lambda rows: rows[:3] + [rows[3].replace("103.5117", "inf")] + rows[4:], "not finite"),
    (lambda rows: rows[:3] + [rows[3].rsplit(None, 1)[0]] + rows[4:], "no edge row"),
])
def test_edge_file_that_is_garbled_fails(tmp_path, change, message):
    path = tmp_path / "edges.txt"
    path.write_text("\n".join([transfer.EDGE_HEADER] + change(edge_rows())) + "\n")
    with pytest.raises(TransferError, match=message):
        read_edges(path)


# Run output

RESULTS = "result a = 1.5e-9\nresult b = -2E-12\n"


def test_results_are_read_by_name():
    assert read_results(RESULTS + "result c = 7\n", ["b", "a"]) == {"a": 1.5e-9, "b": -2e-12}


@pytest.mark.parametrize("text, message", [
    (RESULTS, "printed no c"),
    ("", "printed no"),
    (RESULTS + "result c = 1.2.3\n", "no number"),
    (RESULTS + "result c = \n", "no number"),
    (RESULTS + "result c = 4\nresult c = 4\n", "twice"),
    (RESULTS + "result c = nan\n", "not finite"),
    (RESULTS + "result c = -inf\n", "not finite"),
])
def test_results_that_are_missing_or_garbled_fail(text, message):
    with pytest.raises(TransferError, match=message):
        read_results(text, ["a", "b", "c"])


@pytest.mark.parametrize("name, value", [("a_fast_5", "2.77576E-09"), ("a_slow_9", "4.5E-09"),
                                         ("a_start", "1.25E-09"), ("a_stop", "1.3E-09")])
def test_crossings_that_do_not_rise_fail(name, value):
    text = re.sub(rf"(?m)^result {name} = .*$", f"result {name} = {value}", BLOCK_CASE.read_text())
    with pytest.raises(TransferError, match="do not rise"):
        Crossings.read(text, "a_")


def test_crossings_of_another_run_fail():
    with pytest.raises(TransferError, match="printed no"):
        Crossings.read(BLOCK_CASE.read_text(), "b_")


@pytest.mark.parametrize("level, bit", [(1.8, 1), (1.441, 1), (0.359, 0), (0.0, 0)])
def test_bit_reads_past_the_thresholds(level, bit):
    assert read_bit(f"result b0_q0 = {level}\n", "b0_q0", 1.8) == bit


@pytest.mark.parametrize("level", [1.439, 0.9, 0.361])
def test_bit_between_the_thresholds_fails(level):
    with pytest.raises(TransferError, match="between the rails"):
        read_bit(f"result b0_q0 = {level}\n", "b0_q0", 1.8)


def test_bit_that_is_missing_fails():
    with pytest.raises(TransferError, match="printed no"):
        read_bit("result b0_q1 = 1.8\n", "b0_q0", 1.8)


def test_offsets_split_by_state():
    offsets = case_offsets()
    log(f"offsets {offsets}")
    assert offsets == {"zero": pytest.approx(-0.3185, abs=1e-9), "one": pytest.approx(5.042, abs=1e-9)}


@pytest.mark.parametrize("name, value, message", [
    ("bad_decisions", "1.000000e+00", "1 faulty"),
    ("unbracketed", "1.000000e+00", "1 open"),
    ("unbracketed", "2.500000e-01", "open"),
    ("hysteresis_ps", "-5.3605x", "no number"),
    ("offset_ps", "nan", "not finite"),
])
def test_offsets_of_a_failed_search_fail(name, value, message):
    text = re.sub(rf"(?m)^{name} = .*$", f"{name} = {value}", OFFSETS_CASE.read_text())
    with pytest.raises(TransferError, match=message):
        read_offsets(text)


def test_offsets_with_a_missing_figure_fail():
    text = re.sub(r"(?m)^unbracketed = .*\n", "", OFFSETS_CASE.read_text())
    with pytest.raises(TransferError, match="unbracketed"):
        read_offsets(text)


# Method B

def test_grid_straddles_the_centre():
    assert grid(100.0) == [95.0, 97.0, 99.0, 101.0, 103.0, 105.0]


@pytest.mark.parametrize("leads, bits", [
    ([95, 97, 99, 101, 103, 105], [0, 0, 0, 1, 1, 1]),
    ([105, 103, 101, 99, 97, 95], [1, 1, 1, 0, 0, 0]),
    ([101, 95, 105, 99, 97, 103], [1, 0, 1, 0, 0, 1]),
])
def test_swept_edge_lies_between_the_last_0_and_the_first_1(leads, bits):
    assert swept_edge(leads, bits) == 100.0


@pytest.mark.parametrize("bits", [[0] * 6, [1] * 6, [1, 1, 1, 0, 0, 0], [0, 1, 1, 0, 0, 0], [0, 0, 1, 0, 1, 1]])
def test_swept_edge_without_one_turn_is_none(bits):
    assert swept_edge(grid(100.0), bits) is None


@pytest.mark.parametrize("leads, bits, message", [
    ([95, 97, 99], [0, 1], "do not make"),
    ([95], [0], "do not make"),
    ([95, 97, 99], [0, 2, 1], "0 or 1"),
    ([95, 97, 97], [0, 0, 1], "repeats"),
])
def test_swept_edge_refuses_a_bad_sweep(leads, bits, message):
    with pytest.raises(TransferError, match=message):
        swept_edge(leads, bits)


@pytest.mark.parametrize("swept, worst, where", [
    ({0: 31.0, 7: 203.5, 15: 383.0}, 4.0, 0),
    ({0: 28.0, 7: 203.5, 15: 386.0}, 4.0, 15),
    ({0: 28.0, 7: 209.0, 15: 383.0}, 3.5, 7),
    ({0: 28.0, 7: None, 15: 383.0}, float("inf"), 7),
])
def test_agreement_picks_the_worst_edge_in_either_order(swept, worst, where):
    derived = {0: 27.0, 7: 205.5, 15: 382.0}
    assert agreement(swept, derived) == (worst, where)


@pytest.mark.parametrize("swept", [{0: 27.0, 7: 205.5}, {}])
def test_agreement_refuses_unmatched_edges(swept):
    derived = {0: 27.0, 7: 205.5, 15: 382.0} if swept else {}
    with pytest.raises(TransferError, match="swept"):
        agreement(swept, derived)


@pytest.mark.parametrize("changes, stage", [
    ({2: 0.5, 12: 0.25}, 2),
    ({2: 0.25, 12: 0.5}, 12),
    ({2: -0.5, 12: 0.25}, 2),
    ({2: 0.25, 12: -0.5}, 12),
])
def test_kick_picks_the_largest_change_in_either_order_and_sign(changes, stage):
    differences = ideal()
    for index, change in changes.items():
        differences[index] += change
    assert kick(crossings_of(ideal()), crossings_of(differences)) == (0.5, stage)


# Context loads

PORTS = "START STOP VCS VCF " + " ".join(f"Q[{k}]" for k in range(STAGES)) + " VDD VSS"
CELL_WIRE = {"IN": 1.0, "OUT": 2.0, "mid": 0.5, "ns1": 0.25, "ns2": 0.25, "ps1": 0.375, "ps2": 0.375}
BUFFER_IN, ARBITER_A, ARBITER_B = 0.5, 0.25, 0.5
INNER_EXTRA = {"mid": 0.75, "ns1": 0.5, "ns2": 0.5, "ps1": 0.25, "ps2": 0.25}
TAP_TOTAL = {"fast": 7.5, "slow": 8.0}
DUMMY_TOTAL = {"fast": 3.75, "slow": 4.0}


def block_wire():
    """Wire to VSS (fF) on each net of the stand-in block, as the extraction names the nets."""
    wire = {}
    for line in ("fast", "slow"):
        letter = line[0]
        wire[f"t{letter}in"] = DUMMY_TOTAL[line]
        for stage in range(STAGES):
            wire[f"t{letter}[{stage}]"] = TAP_TOTAL[line]
            wire |= {f"xx{letter}{stage}_{net}": CELL_WIRE[net] + INNER_EXTRA[net] for net in INNER_NETS}
    for stage in range(STAGES):
        wire |= {f"xxa{stage}_held": 1.0, f"xxa{stage}_held_n": 1.0}
    return wire


def subcircuit(name, ports, wire, devices=()):
    capacitors = [f"Cw{index} {net} VSS {value * 1e-15:.6e}" for index, (net, value) in enumerate(wire.items())]
    return [f".subckt {name} {ports}", *devices, *capacitors, f".ends {name}"]


def standin(block=None, cell=None):
    """A netlist of vdl_fine and its cells; a wire of None leaves its net out."""
    block = {net: value for net, value in (block_wire() | (block or {})).items() if value is not None}
    cell = {net: value for net, value in (CELL_WIRE | (cell or {})).items() if value is not None}
    lines = ["* vdl_fine stand-in"]
    lines += subcircuit("vdl_fine", PORTS, block)
    lines += subcircuit("delay_cell", "IN OUT VC VP VDD VSS", cell,
                        ["X0 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=4.7 l=0.15"])
    lines += subcircuit("tap_buffer", "IN OUT VDD VSS", {"IN": BUFFER_IN, "OUT": 0.5})
    lines += subcircuit("arbiter", "A B Q VDD VSS", {"A": ARBITER_A, "B": ARBITER_B, "Q": 1.0})
    return "\n".join(lines) + "\n"


def test_context_loads_of_the_standin():
    loads = context_loads(standin())
    log(f"taps {loads.taps['fast'][0]:.3e} and {loads.taps['slow'][0]:.3e} F, pins {loads.pins}")
    own = CELL_WIRE["IN"] + CELL_WIRE["OUT"]
    for line in ("fast", "slow"):
        assert loads.taps[line] == pytest.approx([(TAP_TOTAL[line] - own - BUFFER_IN) * 1e-15] * STAGES, rel=1e-9)
        assert loads.dummy[line] == pytest.approx((DUMMY_TOTAL[line] - own) * 1e-15, rel=1e-9)
    assert loads.pins["fast"] == pytest.approx((TAP_TOTAL["fast"] - own - ARBITER_B) * 1e-15, rel=1e-9)
    assert loads.pins["slow"] == pytest.approx((TAP_TOTAL["slow"] - own - ARBITER_A) * 1e-15, rel=1e-9)
    assert loads.inner == pytest.approx({net: value * 1e-15 for net, value in INNER_EXTRA.items()}, rel=1e-9)


@pytest.mark.parametrize("block, cell", [({"tf[5]": None}, None), ({"ts[15]": None}, None), ({"tsin": None}, None),
                                         ({"xxs7_ps2": None}, None), ({"xxf0_mid": None}, None),
                                         (None, {"ns1": None})])
def test_context_loads_fail_on_a_missing_net(block, cell):
    with pytest.raises(TransferError, match="has no net"):
        context_loads(standin(block, cell))


@pytest.mark.parametrize("net, line", [("tf[0]", "fast"), ("tf[15]", "fast"), ("ts[0]", "slow"), ("ts[15]", "slow")])
def test_context_loads_keep_an_unequal_tap_and_average_the_pins(net, line):
    # A planted fault widens one stage and moves its taps' wire, and the bench must still measure
    equal = context_loads(standin())
    loads = context_loads(standin({net: block_wire()[net] + 1.8}))
    stage = int(net[3:-1])
    log(f"{net}: {equal.taps[line][stage] * 1e15:.2f} to {loads.taps[line][stage] * 1e15:.2f} fF")
    assert loads.taps[line][stage] == pytest.approx(equal.taps[line][stage] + 1.8e-15)
    assert loads.spread(line) == pytest.approx(1.8e-15)
    assert loads.pins[line] == pytest.approx(equal.pins[line] + 1.8e-15 / STAGES)


@pytest.mark.parametrize("block, cell", [
    ({"tfin": 2.9}, None),
    ({f"ts[{stage}]": 3.4 for stage in range(STAGES)}, None),
    (None, {"mid": 1.5}),
])
def test_context_loads_fail_on_a_negative_extra(block, cell):
    with pytest.raises(TransferError, match="must not be negative"):
        context_loads(standin(block, cell))


def test_context_cell_adds_the_inner_wire():
    text = context_cell(standin(), context_loads(standin()))
    assert ".subckt delay_cell_ctx IN OUT VC VP VDD VSS" in text
    assert "cctx_mid mid VSS 7.5000e-16" in text
    assert text.rstrip().endswith(".ends delay_cell_ctx")


# Decks

LOADS = Loads(taps={"fast": [4.0e-15] * STAGES, "slow": [4.25e-15] * STAGES},
              dummy={"fast": 1.0e-15, "slow": 1.25e-15},
              inner={net: 0.5e-15 for net in INNER_NETS},
              pins={"fast": 3.5e-15, "slow": 4.5e-15})


def test_lock_deck_loads_the_replica():
    deck = lock_deck("header.spice", "cells.spice", "context.spice", LOADS)
    lines = deck.splitlines()
    assert "* Includes\n.include header.spice\n.include cells.spice\n.include context.spice\n" in deck
    assert ".option reltol=1e-4\n.option klu\n" in deck
    assert sum(line.endswith(" delay_cell_ctx") for line in lines) == 36
    assert not [line for line in lines if line.endswith(" delay_cell")]
    assert "cfin f_in vss 1.0000e-15" in lines and "csin s_in vss 1.2500e-15" in lines
    for stage in range(STAGES):
        assert f"cftap{stage} tf{stage} vss 4.0000e-15" in lines
        assert f"cstap{stage} ts{stage} vss 4.2500e-15" in lines


def test_offset_deck_drives_a_slow_and_b_fast():
    deck = offset_deck("header.spice", "cells.spice", LOCK, LOADS)
    lines = deck.splitlines()
    assert "* Includes\n.include header.spice\n.include cells.spice\n" in deck
    assert ".option reltol=1e-4\n.option klu\n" in deck
    assert ".param vcf=0.995701 vcs=0.976923" in lines
    assert "xbias_fast vcf vpf vdd vss line_bias" in lines and "xbias_slow vcs vps vdd vss line_bias" in lines
    for index in range(4):
        assert f"xda{index} a_in a{index} vcs vps vdd vss delay_cell" in lines
        assert f"xdb{index} b_in{index} b{index} vcf vpf vdd vss delay_cell" in lines
        assert f"cla{index} a{index} vss 2.3500e-14" in lines
        assert f"clb{index} b{index} vss 2.2500e-14" in lines
    assert not [line for line in lines if re.search(r"\bvc vp\b|^vcontrol vc ", line)]

    # Start B's test pulses later by the slow stage's extra 24.4115 ps
    centred = [line for line in lines if re.match(r"vb\d ", line)]
    assert len(centred) == 4 and all("{second+2.441150e-11}" in line for line in centred)


def without(source, pattern, tmp_path):
    """A copy of SOURCE with the first line that matches PATTERN left out."""
    lines = source.read_text().splitlines(keepends=True)
    index = next(index for index, line in enumerate(lines) if re.match(pattern, line))
    copy = tmp_path / source.name
    copy.write_text("".join(lines[:index] + lines[index + 1:]))
    return copy


def test_decks_take_the_supply_from_the_header():
    # The corner's header sets vdd; a deck's own 1.8 V once ran the replicas at 1.8 V at every corner
    for deck in (lock_deck("header.spice", "cells.spice", "context.spice", LOADS),
                 offset_deck("header.spice", "cells.spice", LOCK, LOADS)):
        assert not re.search(r"(?m)^\.param vdd\b", deck)


@pytest.mark.parametrize("pattern", [r"\* Includes", r"\.option reltol", r"xf7 ", r"xsout ", r"\* Control", r"\.param vdd="])
def test_lock_deck_fails_on_a_changed_replica(tmp_path, monkeypatch, pattern):
    monkeypatch.setattr(transfer_decks, "REPLICA", without(transfer_decks.REPLICA, pattern, tmp_path))
    with pytest.raises(TransferError, match="expected"):
        lock_deck("header.spice", "cells.spice", "context.spice", LOADS)


@pytest.mark.parametrize("pattern", [r"\* Includes", r"\.option reltol", r"\.param vdd=", r"\.param vc=", r"vcontrol ", r"cvp ",
                                     r"xda2 ", r"xdb0 ", r"cla1 ", r"clb3 ", r"vb2 "])
def test_offset_deck_fails_on_a_changed_bench(tmp_path, monkeypatch, pattern):
    monkeypatch.setattr(transfer_decks, "ARBITER_OFFSET",
                        without(transfer_decks.ARBITER_OFFSET, pattern, tmp_path))
    with pytest.raises(TransferError, match="expected"):
        offset_deck("header.spice", "cells.spice", LOCK, LOADS)


def test_block_instance_wires_ports_by_name():
    ports = "VDD VSS " + " ".join(f"Q[{k}]" for k in reversed(range(STAGES))) + "\n+ STOP START VCF VCS"
    text = standin().replace(f".subckt vdl_fine {PORTS}", f".subckt vdl_fine {ports}")
    instance = block_instance(text)
    log(instance)
    assert instance == ("xfine vdd 0 " + " ".join(f"q{k}" for k in reversed(range(STAGES)))
                        + " stop start vcf vcs vdl_fine")


@pytest.mark.parametrize("ports", [PORTS.replace(" VCF", ""), PORTS + " EN", PORTS.replace("Q[15]", "Q[16]")])
def test_block_instance_fails_on_wrong_ports(ports):
    with pytest.raises(TransferError, match="has ports"):
        block_instance(standin().replace(f".subckt vdl_fine {PORTS}", f".subckt vdl_fine {ports}"))


@pytest.mark.parametrize("net", ["xxa0_held", "xxa9_held_n", "xxa15_held"])
def test_block_instance_fails_on_a_missing_latch_net(net):
    with pytest.raises(TransferError, match=net):
        block_instance(standin({net: None}))


def test_block_instance_fails_without_the_block():
    with pytest.raises(TransferError, match="no subcircuit vdl_fine"):
        block_instance(standin().replace(".subckt vdl_fine", ".subckt vdl_coarse"))


def test_block_deck_presets_every_latch_and_sets_each_run():
    states = tuple(int(stage == 7) for stage in range(STAGES))
    runs = [BlockRun("a", 0.0, 9.0),
            BlockRun("b7_0", 200.45, 5.5, states, ((7, 5.45),), crossings=False, taps=(7,))]
    deck = block_deck("header.spice", "vdl_fine.spice", "xfine vdl_fine", LOCK, runs)
    lines = deck.splitlines()
    presets = [line for line in lines if line.startswith(".ic ")]
    assert len(presets) == STAGES
    for stage in range(STAGES):
        assert (f".ic v(xfine.xxa{stage}_held)={{hold{stage}*vdd}} "
                f"v(xfine.xxa{stage}_held_n)={{vdd-hold{stage}*vdd}}") in presets

    # Take each run's settings, up to its transient
    first, second = (lines[start:lines.index("reset", start)] for start in
                     (lines.index("* Run a: STOP 0.000 ps after START"),
                      lines.index("* Run b7_0: STOP 200.450 ps after START")))
    assert "alterparam dt=0.000000e+00" in first
    assert [line for line in first if line.startswith("alterparam hold")] == [
        f"alterparam hold{stage}=0" for stage in range(STAGES)]
    assert "alterparam dt=2.004500e-10" in second
    assert [line for line in second if line.startswith("alterparam hold")] == [
        f"alterparam hold{stage}={state}" for stage, state in enumerate(states)]
    assert lines.count("reset") == 2
    assert "meas tran b7_0_q7 find v(q7) at=5.4500n" in lines
    assert "meas tran b7_0_tap_slow_7 when v(xfine.ts[7])=$&vhalf rise=1" in lines
    assert not [line for line in lines if line.startswith("meas tran b7_0_fast_")]
    assert sum(line.startswith("meas tran a_") for line in lines) == 2 + 2 * STAGES


# Signoff environment

def test_bench_environment_reads_the_run(tmp_path, monkeypatch):
    for name in ("netlist", "header"):
        (tmp_path / name).write_text("*\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.7")
    assert Bench("transfer").environment() == (tmp_path / "netlist", tmp_path / "header", tmp_path, 1.7)


@pytest.mark.parametrize("name, value", [("SIGNOFF_NETLIST", None), ("SIGNOFF_DIR", "missing"), ("SIGNOFF_VDD", "1.8 V")])
def test_bench_environment_fails_on_a_missing_or_garbled_entry(tmp_path, monkeypatch, capsys, name, value):
    for entry in ("netlist", "header"):
        (tmp_path / entry).write_text("*\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    if value is None:
        monkeypatch.delenv(name)
    else:
        monkeypatch.setenv(name, str(tmp_path / value) if name == "SIGNOFF_DIR" else value)
    with pytest.raises(SystemExit) as stopped:
        Bench("edges").environment()
    assert stopped.value.code == 1
    assert "edges: cannot measure" in capsys.readouterr().err


# Lock too far off to measure the block

@pytest.mark.parametrize("line, residual, usable", [
    ("fast", 16.0, True), ("fast", 16.001, False), ("fast", -16.001, False),
    ("slow", -16.0, True), ("slow", 16.001, False), ("slow", -622.859, False), ("slow", math.nan, False),
])
def test_lock_check_either_side_of_the_usable_residual(line, residual, usable):
    lock = dict(LOCK, **{f"{line}_residual_ps": residual})
    if usable:
        transfer.check_lock(lock)
    else:
        with pytest.raises(transfer.LockMissed, match=f"the {line} replica") as missed:
            transfer.check_lock(lock)
        assert missed.value.lock is lock


def test_unmeasured_figures_fail_every_row_but_keep_the_lock():
    found = transfer.unmeasured_figures(dict(LOCK, slow_residual_ps=622.859))
    log(found)
    assert found["lock_slow_ps"] == 622.859 and found["lock_fast_ps"] == LOCK["fast_residual_ps"]
    assert found["vcf_v"] == LOCK["vcf_v"] and found["vcs_v"] == LOCK["vcs_v"]
    assert not SPEC.lsb_low <= found["lsb_ps"] <= SPEC.lsb_high
    assert found["dnl_lsb"] > SPEC.dnl
    assert found["inl_max_lsb"] > SPEC.inl_high and found["inl_min_lsb"] < SPEC.inl_low
    assert abs(found["offset_lsb"]) > 0.2
    assert abs(found["block_fast_ps"]) > 0.5 and abs(found["block_slow_ps"]) > 0.5
    assert found["inl_in_window"] == 0 and found["dnl_in_window"] == 0
