"""Time step of the block runs at tt."""

import os
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from conftest import ROOT, extract, log
from lilmatch import transfer_decks
from lilmatch.transfer import Crossings
from lilmatch.transfer_decks import BLOCK_STOP_NS, BlockRun, block_deck, block_instance, read_lock, run

LOCK_CASE = ROOT / "tests" / "cases" / "transfer_tt_lock.txt"
STEPS_PS = (10, 5)
LIMIT_PS = 0.1


def header(folder):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert models.is_file(), f"{models} is missing"
    path = folder / "header.spice"
    path.write_text(f"* tt\n.lib {models} tt\n.temp 27\n.param vdd=1.8\n")
    return path


def test_halving_the_step_keeps_the_edge_sums(tmp_path, monkeypatch):
    began = time.monotonic()
    netlist = extract("signoff/vdl_fine.toml", ["vdl_fine"])["vdl_fine"]
    lock = read_lock(LOCK_CASE.read_text())
    instance = block_instance(netlist.read_text(errors="replace"))
    log(f"extracted in {time.monotonic() - began:.0f} s; lock VCF {lock['vcf_v']:.6f} V, VCS {lock['vcs_v']:.6f} V")

    # Write one deck for each maximum step
    decks = {}
    for step in STEPS_PS:
        monkeypatch.setattr(transfer_decks, "TIME_STEP_PS", step)
        folder = tmp_path / f"step_{step}ps"
        folder.mkdir()
        text = block_deck(header(folder), netlist, instance, lock, [BlockRun("a", 0.0, BLOCK_STOP_NS)])
        assert f"tran 2p {BLOCK_STOP_NS:.4f}n 0 {step}p" in text
        decks[step] = (folder, text)

    # Run both side by side, one thread each
    log(f"running the block at maximum steps of {' and '.join(map(str, STEPS_PS))} ps")
    with ThreadPoolExecutor(max_workers=len(STEPS_PS)) as pool:
        outputs = {step: pool.submit(run, folder, f"block_{step}ps.sp", text, log)
                   for step, (folder, text) in decks.items()}
    sums = {step: Crossings.read(output.result(), "a_").sums() for step, output in outputs.items()}

    # Compare the sums. ngspice prints each crossing to six digits, which is 10 fs at the later taps.
    change = np.abs(sums[5] - sums[10])
    for stage in range(len(change)):
        log(f"edge sum {stage:2d}: {sums[10][stage]:8.3f} ps at 10 ps, {sums[5][stage]:8.3f} ps at 5 ps")
    log(f"largest change {change.max():.3f} ps at sum {int(np.argmax(change))}; "
        f"done in {time.monotonic() - began:.0f} s")
    assert change.max() <= LIMIT_PS, f"halving the step moved sum {int(np.argmax(change))} by {change.max():.3f} ps"
