"""Tap-loading sweep on the schematic cells, with and without the tap buffers."""

import os
import re
import shutil
import time
from pathlib import Path

import pytest

from conftest import ROOT, log, stream_ngspice

LIMIT_PS = 0.1
BENCH = ROOT / "benches/tap_kick.sp"
SPICE = ROOT / "build/spice"
BUFFERED = ("a", "b")
UNBUFFERED = ("ua", "ub")


class KickOverLimit(AssertionError):
    """The next stage moved by more than the limit."""


def arbiter_block(text):
    """Return the arbiter subcircuit of a schematic netlist, without the tap_buffer it carries."""
    found = re.search(r"^\.subckt arbiter A B Q VDD VSS\n.*?^\.ends arbiter\n", text, re.M | re.S)
    assert found, "no arbiter subcircuit in the schematic netlist"
    return found.group(0)


def unbuffered_arbiter(block):
    """Wire the mutex and gating inputs straight to A and B in place of the two tap_buffers."""
    lines = block.splitlines()
    for instance in ("XXBA A ra VDD VSS tap_buffer", "XXBB B rb VDD VSS tap_buffer"):
        assert lines.count(instance) == 1, f"{instance!r} is not in the arbiter"
        lines.remove(instance)
    wired = []
    for line in lines:
        tokens = line.split()
        if line.startswith("X"):
            tokens = [{"ra": "A", "rb": "B"}.get(token, token) for token in tokens]
        wired.append(" ".join(tokens))
    text = "\n".join(wired) + "\n"
    assert not re.search(r"\br[ab]\b", text), "a request net is left in the unbuffered arbiter"
    return text.replace(".subckt arbiter ", ".subckt arbiter_unbuffered ").replace(
        ".ends arbiter", ".ends arbiter_unbuffered")


def unbuffered_copy(section):
    """Copy the bench's two lines and arbiter under new names, on the same edge sources."""
    copy = []
    for line in section.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        line = re.sub(r"\b([ab])_(?!edge\b)", r"u\1_", line)
        line = re.sub(r"^([xc])", r"\1u", line)
        line = line.replace("v(xarbiter.", "v(xuarbiter.")
        if line.startswith("xuarbiter "):
            tokens = line.split()
            assert tokens[3] == "q" and tokens[-1] == "arbiter", f"unexpected arbiter line {line!r}"
            tokens[3], tokens[-1] = "uq", "arbiter_unbuffered"
            line = " ".join(tokens)
        copy.append(line)
    assert any(line.startswith("xuarbiter ") for line in copy), "the bench has no arbiter instance"
    return "\n".join(copy) + "\n"


def sweep_deck(folder):
    """Write the bench's sweep on the schematic cells, with a buffered and an unbuffered arbiter."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert models.is_file(), f"{models} is missing"
    cells = [SPICE / f"{name}.spice" for name in ("delay_cell", "line_bias", "tap_buffer", "arbiter")]
    for cell in cells:
        assert cell.is_file(), f"{cell} is missing"

    # Write both arbiters into one copy, taking the tap_buffer from its own netlist
    block = arbiter_block(cells[-1].read_text())
    arbiters = folder / "arbiters.spice"
    arbiters.write_text(block + "\n" + unbuffered_arbiter(block))

    # Add the models and cells, and a copy of the device under test on the unbuffered arbiter
    bench = BENCH.read_text()
    title, body = bench.split("\n", 1)
    head, rest = body.split("* Device under test\n", 1)
    device, control = rest.split("* Control\n", 1)
    includes = "".join(f".include {cell}\n" for cell in cells[:-1]) + f".include {arbiters}\n"
    header = f"{title}\n.lib {models} tt\n.temp 27\n{includes}"

    # Measure all four lines, and wait for all of them
    save = "save a_k a_next b_k b_next q vdd"
    stop = "when v(b_next) < $&low"
    for old, new in (("set lines = ( a b )", "set lines = ( a b ua ub )"),
                     (save, f"{save} ua_k ua_next ub_k ub_next"),
                     (stop, f"{stop} when v(ua_next) < $&low when v(ub_next) < $&low")):
        assert control.count(old) == 1, f"{old!r} is not in the bench's control block"
        control = control.replace(old, new)
    deck = folder / "tap_kick.sp"
    deck.write_text(header + head + "* Device under test\n" + device + unbuffered_copy(device)
                    + "\n* Control\n" + control)
    return deck


@pytest.fixture(scope="module")
def kicks(tmp_path_factory):
    """Run the sweep in one ngspice process; return each line's rising and falling kick in ps."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("tap_kick")
    deck = sweep_deck(folder)
    log(f"running the tap_kick sweep on the schematic cells at tt, deck {deck}")

    # Stream the log, so each lead shows as it finishes
    began = time.monotonic()
    returncode, text, _ = stream_ngspice(["ngspice", "-b", str(deck)], folder, "lead ", 600)
    log(f"sweep done in {time.monotonic() - began:.0f} s")
    assert returncode == 0, f"ngspice exited with {returncode} (-9 after 600 s): {text[-2000:]}"
    assert not re.search(r"\berror\b", text, re.I), f"ngspice reported an error: {text[-2000:]}"

    # Read every kick
    found = {(line, edge): float(value) for line, edge, value in
             re.findall(r"^(u?[ab])_(rise|fall)_kick_ps = (\S+)", text, re.M)}
    for line in BUFFERED + UNBUFFERED:
        for edge in ("rise", "fall"):
            assert (line, edge) in found, f"no {line}_{edge}_kick_ps in the log: {text[-2000:]}"
            log(f"line {line}, {edge}: kick {found[line, edge]:.4f} ps")
    return found


def check_kick(kicks, lines, name):
    kick = max(kicks[line, edge] for line in lines for edge in ("rise", "fall"))
    log(f"{name} kick {kick:.4f} ps against {LIMIT_PS} ps")
    if kick > LIMIT_PS:
        raise KickOverLimit(f"{name} kick {kick:.4f} ps, over {LIMIT_PS} ps")


def test_buffered_control(kicks):
    check_kick(kicks, BUFFERED, "buffered")


# Without the buffers a NAND2 input and two gating inputs load each tap, and their charge follows the
# decision. This case stays in to show why the buffers are there. Only the limit may fail it, so that
# a sweep that cannot run is never taken for the listed miss.
@pytest.mark.xfail(strict=True, raises=KickOverLimit,
                   reason="listed miss: without the tap buffers the schematic's next stage moves with the lead "
                   "at tt, 1.60 ps rising and 2.18 ps falling; best figure 2.18 ps")
def test_unbuffered_moves_next_stage(kicks):
    check_kick(kicks, UNBUFFERED, "unbuffered")
