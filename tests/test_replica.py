"""Replica lock search tests."""

import math
import os
import re
import shutil

import pytest

from conftest import ROOT, log, stream_ngspice
from lilmatch.kit import load_kit

DECK = ROOT / "benches" / "replica.sp"
CELLS = ("delay_cell", "line_bias", "tap_buffer")
FIGURES = ("fast_residual_ps", "slow_residual_ps", "vcf_v", "vcs_v", "vcf_headroom_v", "vcs_headroom_v",
           "steps", "fast_stage_ps", "slow_stage_ps")
SEARCH_MEASURES = ("tline_fast", "tline_slow")
TOLERANCE_PS = 0.5
VDD = 1.8
MARGIN = 0.3
TIMEOUT = 120

# Start ngspice with the settings that signoff gives it for this kit
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TROUBLE = re.compile(r"^\s*(Error|Fatal)\b|Timestep too small|simulation\(s\) aborted|no such command|"
                     r"Warning from checkvalid|Undefined parameter", re.I)
SEARCH_FAILURE = re.compile(rf"^\s*Error: measure\s+({'|'.join(SEARCH_MEASURES)})\b", re.I)


def model_cards(library, section):
    """The cards of one section of the kit's model library, with its .lib calls expanded and whole paths."""
    found = re.search(rf"^\.lib {section}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    assert found, f"{library} has no section {section}"
    cards = []
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            cards += model_cards(library.parent / words[1], words[2])
        elif line.startswith(".include "):
            cards.append(f".include {library.parent / words[1]}")
        elif line.startswith("."):
            cards.append(line)
    return cards


def edited(text, old, new):
    """The deck with one exact line replaced; a deck without that line fails the test."""
    assert text.count(old) == 1, f"{DECK.name} no longer holds exactly one line '{old}'"
    return text.replace(old, new)


def simulator_and_netlists():
    """The ngspice program and the cells' schematic netlists; either one missing fails the test."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on the PATH")
    netlists = [ROOT / "build" / "spice" / f"{cell}.spice" for cell in CELLS]
    missing = [str(path) for path in netlists if not path.is_file()]
    if missing:
        pytest.fail(f"missing netlists {missing}: run python3 -m lilmatch.build --out build")
    return ngspice, netlists


def run_deck(folder, text):
    """Run a deck at tt on the schematic cells as signoff runs a bench, and return ngspice's output."""
    ngspice, netlists = simulator_and_netlists()

    # Put models, temperature and vdd first, the cells next and the corner's vdd last
    body = re.sub(r"(?mi)^\.end\s*$", "", text.split("\n", 1)[1])
    lines = ["* replica bench at tt", *model_cards(load_kit().spice_lib, "tt"), ".temp 27", f".param vdd={VDD}",
             *(f".include {path}" for path in netlists), body, f".param vdd={VDD}", ".end"]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")

    # Run one ngspice process, passing the search's progress on
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    returncode, text, expired = stream_ngspice([ngspice, "-b", "run.sp"], folder, "lock ", TIMEOUT, environment)
    (folder / "run.log").write_text(text)
    if expired:
        pytest.fail(f"ngspice ran past {TIMEOUT} s; see {folder / 'run.log'}")
    if returncode != 0:
        pytest.fail(f"ngspice exited with {returncode}; see {folder / 'run.log'}")
    trouble = [line for line in text.split("\n") if TROUBLE.search(line) and not SEARCH_FAILURE.match(line)]
    if trouble:
        pytest.fail(f"ngspice reported {trouble[:3]}; see {folder / 'run.log'}")
    return text


def figures(text):
    """The figures the deck printed, each exactly once as 'name = number'."""
    found = {}
    for name in FIGURES:
        values = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", text)
        assert len(values) == 1, f"{name} printed {len(values)} times"
        assert re.fullmatch(NUMBER, values[0]), f"{name} = {values[0]} is not a number"
        found[name] = float(values[0])
        assert math.isfinite(found[name]), f"{name} = {values[0]}"
    log(", ".join(f"{name} {value:g}" for name, value in found.items()))
    return found


def assert_unlocked(result):
    for name in ("fast_residual_ps", "slow_residual_ps"):
        assert abs(result[name]) > TOLERANCE_PS, f"{name} = {result[name]} would pass the lock row"


def test_one_step_leaves_failing_residuals(tmp_path):
    log("lock search cut to one step")
    text = edited(DECK.read_text(), "let max_steps = 10\n", "let max_steps = 1\n")
    result = figures(run_deck(tmp_path, text))
    assert result["steps"] == 1
    assert_unlocked(result)


def test_target_out_of_range_stops_at_the_top(tmp_path):
    log("lock targets of 1 ns, beyond the top of the control range")
    text = edited(DECK.read_text(), "let target[0] = 6.25e-9\n", "let target[0] = 1e-9\n")
    text = edited(text, "let target[1] = 6.640625e-9\n", "let target[1] = 1.0625e-9\n")
    result = figures(run_deck(tmp_path, text))
    assert result["fast_residual_ps"] > TOLERANCE_PS
    assert result["slow_residual_ps"] > TOLERANCE_PS
    for line in ("vcf", "vcs"):
        assert result[f"{line}_headroom_v"] == 0, "the search stopped short of the top of the range"
        assert result[f"{line}_v"] == pytest.approx(VDD - MARGIN, abs=1e-6)
    assert result["steps"] < 10, "the search went on after it could no longer move"


def test_missing_edge_leaves_failing_residuals(tmp_path):
    log("input edge held low, so neither line's edge reaches its end")
    text = edited(DECK.read_text(), "vedge edge 0 pulse(0 {vdd} 100p 50p 50p 20n 40n)\n", "vedge edge 0 0\n")
    result = figures(run_deck(tmp_path, text))
    assert_unlocked(result)
    assert result["fast_residual_ps"] > 0 and result["slow_residual_ps"] > 0
    assert result["vcf_headroom_v"] >= 0 and result["vcs_headroom_v"] >= 0
