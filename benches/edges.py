#!/usr/bin/env python3
"""Code edges of the extracted fine stage swept in 2 ps steps, method B, against method A."""

import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lilmatch import transfer  # noqa: E402
from lilmatch.bench_env import Bench  # noqa: E402
from lilmatch.transfer_decks import (BLOCK_STOP_NS, READ_AFTER_NS, BlockRun, block_deck, method_a,  # noqa: E402
                                     read_bit, run)

# Swept edges and the latch state each starts from, so that both states are swept. Method A's
# edges take the mean of the offsets from both states, so the sweeps are compared with those.
SWEPT = ((0, "zero"), (7, "one"), (15, "zero"))
STEP_PS = 2.0
# Leads at 1 and 3 ps on either side: an edge more than 3 ps from method A's fails its row, whether the
# sweep finds it or not, so wider leads would only spend block transients
EACH_SIDE = 2
# A figure that fails every row, for an edge that a sweep did not hold
NO_EDGE = transfer.NOT_MEASURED


BENCH = Bench("edges")
say, fail = BENCH.say, BENCH.fail


def sweep_runs(measured, lsb_ps):
    """The runs of every swept edge, then the run at 16 LSB for the kick."""
    crossings, sums = measured.crossings, measured.crossings.sums()
    runs, plan = [], {}
    for edge, state in SWEPT:
        centre = sums[edge] + (measured.offsets["zero"] + measured.offsets["one"]) / 2
        states = tuple(int(stage == edge and state == "one") for stage in range(transfer.STAGES))
        leads = transfer.grid(centre, STEP_PS, EACH_SIDE)
        plan[edge] = (state, centre, leads)
        for index, dt in enumerate(leads):
            later = max(crossings.slow[edge], crossings.fast[edge] + dt) * 1e-3
            read_ns = later + READ_AFTER_NS
            runs.append(BlockRun(f"b{edge}_{index}", dt, read_ns + 0.05, states, ((edge, read_ns),),
                                 crossings=False, taps=(edge,)))
    runs.append(BlockRun("k", transfer.STAGES * lsb_ps, BLOCK_STOP_NS))
    return runs, plan


def main():
    netlist, header, folder, vdd = BENCH.environment()
    started = time.time()
    say(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}")
    try:
        # Derive the edges from stage delays and offsets
        measured = method_a(folder, header, netlist, say)
        found, curve = transfer.figures(measured.crossings, measured.offsets, measured.lock)
        transfer.write_edges(folder / "edges_a.txt", measured.crossings.sums(), measured.offsets)
        derived = transfer.read_edges(folder / "edges_a.txt")

        # Sweep each edge on the block
        runs, plan = sweep_runs(measured, curve.lsb_ps)
        say(f"sweeping edges {', '.join(str(edge) for edge, _ in SWEPT)} in {STEP_PS:g} ps steps, "
            f"{len(runs)} runs with the kick run")
        output = run(folder, "block_b.sp", block_deck(header, netlist, measured.instance, measured.lock, runs), say)
        swept, insitu = {}, {}
        for edge, (state, centre, leads) in plan.items():
            bits, taps = [], []
            for index, dt in enumerate(leads):
                bits.append(read_bit(output, f"b{edge}_{index}_q{edge}", vdd))
                times = transfer.read_results(output, [f"b{edge}_{index}_tap_fast_{edge}",
                                                       f"b{edge}_{index}_tap_slow_{edge}"])
                taps.append((times[f"b{edge}_{index}_tap_fast_{edge}"] - times[f"b{edge}_{index}_tap_slow_{edge}"]) * 1e12)
            swept[edge] = transfer.swept_edge(leads, bits)
            say(f"edge {edge} from Q = {0 if state == 'zero' else 1}: method A {centre:.2f} ps, leads "
                + " ".join(f"{dt:.2f}:{bit}" for dt, bit in zip(leads, bits))
                + (f", swept {swept[edge]:.2f} ps" if swept[edge] is not None else ", no single edge in the sweep"))

            # Take the in-situ offset as the lead at the taps where Q turned
            if swept[edge] is not None:
                turn = [index for index in range(1, len(bits)) if bits[index] != bits[index - 1]][0]
                insitu[edge] = (taps[turn - 1] + taps[turn]) / 2
        quiet = measured.crossings
        flipped = transfer.Crossings.read(output, "k_")
        kick, stage = transfer.kick(quiet, flipped)
        say(f"kick: slow stage {stage} moved by {kick:.3f} ps between no decision and all 16")

        # Compare the methods
        wanted = {edge: derived["mean"][edge] for edge, _ in SWEPT}
        error, worst = transfer.agreement(swept, wanted)
    except transfer.LockMissed as missed:
        say(f"{missed}; every figure is printed as {NO_EDGE:g}")
        for name in ("edge_error_ps", "code0_width_lsb", "carry_edge_lsb", "kick_ps"):
            print(f"{name} = {NO_EDGE:.4f}", flush=True)
        return
    except transfer.TransferError as error:
        fail(str(error))

    # Print the figures
    for edge, state in SWEPT:
        print(f"edge_a_{edge}_ps = {wanted[edge]:.4f}", flush=True)
        print(f"edge_b_{edge}_ps = {swept[edge] if swept[edge] is not None else NO_EDGE:.4f}", flush=True)
        if edge in insitu:
            print(f"insitu_offset_{edge}_ps = {insitu[edge]:.4f}", flush=True)
            print(f"offset_{state}_ps = {measured.offsets[state]:.4f}", flush=True)
    if swept[0] is None or swept[15] is None:
        say("an end edge was not swept, so code 0 and the carry edge are printed as failing figures")
        width, carry = NO_EDGE, NO_EDGE
    else:
        lsb = (swept[15] - swept[0]) / (transfer.STAGES - 1)
        width, carry = swept[0] / lsb, swept[15] / lsb
        print(f"lsb_b_ps = {lsb:.4f}", flush=True)
    print(f"edge_error_ps = {min(error, NO_EDGE):.4f}", flush=True)
    print(f"code0_width_lsb = {width:.5f}", flush=True)
    print(f"carry_edge_lsb = {carry:.5f}", flush=True)
    print(f"kick_ps = {kick:.4f}", flush=True)
    say(f"largest difference {min(error, NO_EDGE):.2f} ps at edge {worst}; done in {time.time() - started:.0f} s")


if __name__ == "__main__":
    main()
