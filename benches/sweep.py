#!/usr/bin/env python3
"""Transfer sweep of the extracted fine stage."""

import argparse
import csv
import hashlib
import math
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lilmatch import transfer  # noqa: E402
from lilmatch.transfer_decks import READ_AFTER_NS, BlockRun, block_deck, method_a, read_bit, run  # noqa: E402

CONFIG = "signoff/vdl_fine.toml"
CELLS = ("vdl_fine", "delay_cell", "tap_buffer", "arbiter", "line_bias")
VDD = 1.8
STEP_PS = 2.0
RANGE_LSB = transfer.STAGES
# The top edge lies about a quarter LSB past 16 LSB, so the range is stretched to hold this much
# beyond method A's edge 15, as the edges bench holds on either side of an edge
EDGE_MARGIN_PS = 6.0
STOP_AFTER_NS = 0.05
# A sweep run's later tap 15 may move from method A's by the kick of the decisions (0.03 ps at tt)
READ_SLACK_NS = 0.01

OUT = ROOT / "build" / "sweep"
TABLE = ROOT / "doc" / "vdl_fine_transfer.csv"
EDGE_TABLE = ROOT / "doc" / "vdl_fine_transfer_edges.csv"

HEADER = """* Models of the transfer sweep at tt, written by benches/sweep.py
.lib {models} tt
.temp 27
.param vdd={vdd}
"""


def say(message):
    print(f"sweep: {message}", flush=True)


def fail(message):
    print(f"sweep: cannot measure: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


# Netlists and header

def extract(out, fresh):
    """The five extracted cells in one netlist file, extracted afresh when stale or asked for."""
    folder = out / "extracted"
    layouts = [ROOT / "build" / "gds" / f"{cell}.gds" for cell in CELLS]
    if missing := [str(path) for path in layouts if not path.is_file()]:
        fail(f"{', '.join(missing)} missing; run make build first")
    netlists = [folder / f"{cell}.spice" for cell in CELLS]
    newest = max(path.stat().st_mtime for path in layouts)
    if fresh or not all(path.is_file() and path.stat().st_mtime >= newest for path in netlists):
        if not shutil.which("signoff"):
            fail("signoff is not on the PATH")
        say(f"extracting {', '.join(CELLS)}")
        done = subprocess.run(["signoff", "extract", CONFIG, *CELLS, "--to", str(folder), "--out",
                               str(out / "extract"), "-j", "4"], cwd=ROOT, text=True,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        if done.returncode != 0 or not all(path.is_file() for path in netlists):
            fail(f"extraction failed:\n{done.stdout[-1500:]}")
    else:
        say(f"reusing the netlists in {folder.relative_to(ROOT)}")

    # Gather the cells in one file
    parts = ["* Extracted cells of the fine stage, gathered by benches/sweep.py", ""]
    for cell, path in zip(CELLS, netlists):
        text = path.read_text(errors="replace")
        if f".subckt {cell} " not in text:
            fail(f"{path} holds no subcircuit {cell}")
        parts += [text.rstrip("\n"), ""]
    cells = out / "cells.spice"
    cells.write_text("\n".join(parts))
    return cells


def write_header(out):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not models.is_file():
        fail(f"{models} is missing")
    header = out / "header.spice"
    header.write_text(HEADER.format(models=models, vdd=VDD))
    return header


def commit():
    """The project's commit, marked when the tree holds changes."""
    if not shutil.which("git"):
        return "unknown (no git)"
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, text=True, capture_output=True)
    if head.returncode != 0:
        return "unknown (no git checkout)"
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, text=True, capture_output=True)
    return head.stdout.strip() + (" with local changes" if status.stdout.strip() else "")


# Runs

def sweep_points(lsb_ps, last_edge_ps):
    end = max(RANGE_LSB * lsb_ps, last_edge_ps + EDGE_MARGIN_PS)
    return [index * STEP_PS for index in range(math.ceil(end / STEP_PS - 1e-9) + 1)]


def sweep_runs(points, crossings):
    """One run per point from Q = 0, every Q read once the later tap 15 has settled."""
    runs = []
    for index, dt in enumerate(points):
        later = max(crossings.slow[-1], crossings.fast[-1] + dt) * 1e-3
        read_ns = later + READ_AFTER_NS
        reads = tuple((stage, read_ns) for stage in range(transfer.STAGES))
        runs.append(BlockRun(f"p{index}", dt, read_ns + STOP_AFTER_NS, reads=reads, crossings=False,
                             taps=(transfer.STAGES - 1,)))
    return runs


def worker(number, folder, header, netlist, measured, runs):
    folder.mkdir(parents=True, exist_ok=True)
    began = time.time()
    deck = block_deck(header, netlist, measured.instance, measured.lock, runs)
    output = run(folder, f"sweep_{number}.sp", deck, say=lambda message: None)
    return number, output, time.time() - began


def read_point(output, block_run):
    """Q[0] to Q[15] of one run; an undecided arbiter or an early read fails."""
    last = transfer.STAGES - 1
    names = [f"{block_run.name}_tap_{line}_{last}" for line in transfer.LINES]
    taps = transfer.read_results(output, names)
    later_ns = max(taps.values()) * 1e9
    read_ns = block_run.reads[0][1]
    if later_ns > read_ns - READ_AFTER_NS + READ_SLACK_NS:
        raise transfer.TransferError(f"{block_run.name}: tap {last} passed at {later_ns:.4f} ns, too late for "
                                     f"the read at {read_ns:.4f} ns")
    return [read_bit(output, f"{block_run.name}_q{stage}", VDD) for stage, _ in block_run.reads]


def sweep(out, header, netlist, measured, runs, jobs):
    """Every run, split over JOBS ngspice processes; the bits by run name."""
    shares = [runs[number::jobs] for number in range(jobs)]
    outputs, failures = {}, []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        started = [pool.submit(worker, number, out / f"worker_{number}", header, netlist, measured, share)
                   for number, share in enumerate(shares)]
        for finished in as_completed(started):
            try:
                number, output, seconds = finished.result()
            except transfer.TransferError as error:
                failures.append(str(error))
                say(f"a worker failed: {error}")
                continue
            outputs[number] = output
            say(f"worker {number} finished {len(shares[number])} runs in {seconds:.0f} s "
                f"({len(outputs) + len(failures)} of {jobs} done)")
    if failures:
        raise transfer.TransferError("; ".join(failures))
    return {block_run.name: read_point(outputs[number], block_run)
            for number, share in enumerate(shares) for block_run in share}


# Analysis

def bubbles(bits):
    """Stages that read 1 above a stage that read 0."""
    first_zero = bits.index(0) if 0 in bits else len(bits)
    return [stage for stage in range(first_zero, len(bits)) if bits[stage]]


def write_tables(points, words, edges_a, swept, origin):
    with TABLE.open("w", newline="") as handle:
        handle.write(f"# Generated by benches/sweep.py: {origin}\n")
        table = csv.writer(handle, lineterminator="\n")
        table.writerow(["dt_ps", "code", "q0_to_q15"])
        for dt, bits in zip(points, words):
            table.writerow([f"{dt:.1f}", sum(bits), "".join(map(str, bits))])
    with EDGE_TABLE.open("w", newline="") as handle:
        handle.write(f"# Generated by benches/sweep.py: {origin}\n")
        table = csv.writer(handle, lineterminator="\n")
        table.writerow(["edge", "swept_ps", "method_a_ps", "difference_ps"])
        for edge, value in enumerate(edges_a):
            if swept[edge] is None:
                table.writerow([edge, "", f"{value:.3f}", ""])
            else:
                table.writerow([edge, f"{swept[edge]:.3f}", f"{value:.3f}", f"{swept[edge] - value:+.3f}"])


def main():
    parser = argparse.ArgumentParser(description="Sweep the extracted fine stage's transfer curve at tt.")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice processes side by side (default 4)")
    parser.add_argument("--extract", action="store_true", help="extract the cells afresh")
    options = parser.parse_args()
    if options.jobs < 1:
        fail("--jobs must be at least 1")
    if not shutil.which("ngspice"):
        fail("ngspice is not on the PATH")
    started = time.time()
    OUT.mkdir(parents=True, exist_ok=True)

    # Prepare the netlists and the models
    netlist = extract(OUT, options.extract)
    header = write_header(OUT)
    digest = hashlib.sha256(netlist.read_bytes()).hexdigest()[:12]
    origin = (f"{netlist.relative_to(ROOT)} (sha256 {digest}) extracted at commit {commit()}, "
              f"tt 27 C VDD {VDD} V, every arbiter from Q = 0")

    try:
        # Lock the lines and derive method A's edges
        folder = OUT / "method_a"
        folder.mkdir(exist_ok=True)
        measured = method_a(folder, header, netlist, say)
        _, curve = transfer.figures(measured.crossings, measured.offsets, measured.lock)
        transfer.write_edges(folder / "edges_a.txt", measured.crossings.sums(), measured.offsets)
        edges_a = transfer.read_edges(folder / "edges_a.txt")["mean"]

        # Sweep every point
        points = sweep_points(curve.lsb_ps, edges_a[-1])
        runs = sweep_runs(points, measured.crossings)
        jobs = min(options.jobs, len(runs))
        say(f"method A: LSB {curve.lsb_ps:.3f} ps, edge 15 at {edges_a[-1]:.2f} ps; sweeping {points[0]:g} to "
            f"{points[-1]:g} ps in {STEP_PS:g} ps steps, {len(runs)} runs on {jobs} workers")
        bits = sweep(OUT, header, netlist, measured, runs, jobs)
        words = [bits[block_run.name] for block_run in runs]

        # Find the edges
        swept = {stage: transfer.swept_edge(points, [word[stage] for word in words])
                 for stage in range(transfer.STAGES)}
    except transfer.TransferError as error:
        fail(str(error))

    # Check the thermometer code
    bubbled = [(dt, word, bubbles(word)) for dt, word in zip(points, words) if bubbles(word)]
    for dt, word, stages in bubbled:
        say(f"bubble at {dt:g} ps: Q[0:15] {''.join(map(str, word))}, ones at {stages} above a zero")
    codes = [sum(word) for word in words]
    falls = [dt for dt, code, previous in zip(points[1:], codes[1:], codes) if code < previous]

    write_tables(points, words, edges_a, swept, origin)
    say(f"wrote {TABLE.relative_to(ROOT)} and {EDGE_TABLE.relative_to(ROOT)}")

    # Print the edges
    say("edge  swept ps  method A ps  difference ps")
    for stage in range(transfer.STAGES):
        if swept[stage] is None:
            say(f"{stage:4d}  missing   {edges_a[stage]:9.2f}")
        else:
            say(f"{stage:4d}  {swept[stage]:8.2f}  {edges_a[stage]:11.2f}  {swept[stage] - edges_a[stage]:+13.2f}")
    differences = {stage: abs(value - edges_a[stage]) for stage, value in swept.items() if value is not None}
    if differences:
        worst = max(differences, key=differences.get)
        say(f"largest difference {differences[worst]:.2f} ps at edge {worst}")
    missing = [stage for stage, value in swept.items() if value is None]
    say(f"{len(bubbled)} points with bubbles, {len(falls)} falls of the code; done in {time.time() - started:.0f} s")
    problems = []
    if missing:
        problems.append(f"edges {missing} have no single turn from 0 to 1")
    if bubbled or falls:
        problems.append(f"the code is no thermometer at {len(bubbled)} points and falls at {len(falls)}")
    if problems:
        fail(", and ".join(problems))


if __name__ == "__main__":
    main()
