#!/usr/bin/env python3
"""Transfer curve of the extracted fine stage, method A."""

import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lilmatch import transfer  # noqa: E402
from lilmatch.bench_env import Bench  # noqa: E402
from lilmatch.transfer_decks import method_a  # noqa: E402

FIGURES = ("lsb_ps", "dnl_lsb", "inl_max_lsb", "inl_min_lsb", "inl_in_window", "dnl_in_window", "offset_lsb",
           "offset_ps", "offset_zero_ps", "offset_one_ps", "lock_fast_ps", "lock_slow_ps", "vcf_v", "vcs_v",
           "block_fast_ps", "block_slow_ps", "fast_stage_ps", "slow_stage_ps")


BENCH = Bench("transfer")
say, fail = BENCH.say, BENCH.fail


def main():
    netlist, header, folder, _ = BENCH.environment()
    started = time.time()
    say(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}")

    # Measure and analyse
    try:
        measured = method_a(folder, header, netlist, say)
        found, curve = transfer.figures(measured.crossings, measured.offsets, measured.lock)
        transfer.write_edges(folder / "edges_a.txt", measured.crossings.sums(), measured.offsets)
    except transfer.LockMissed as missed:
        # Print the lock, so that its rows fail on the residual, and fail every figure of the block
        say(f"{missed}; every figure of the block is printed as {transfer.NOT_MEASURED:g}")
        found = transfer.unmeasured_figures(missed.lock)
        for name in FIGURES:
            print(f"{name} = {found[name]:.6g}", flush=True)
        return
    except transfer.TransferError as error:
        fail(str(error))

    # Print the curve and the figures
    say("edge  ps       INL (LSB)   DNL of the code above (LSB)")
    edges = transfer.edges(measured.crossings, found["offset_ps"])
    for stage, value in enumerate(edges):
        dnl = f"{curve.dnl[stage]:+.3f}" if stage < transfer.STAGES - 1 else ""
        say(f"{stage:4d}  {value:7.2f}  {curve.inl[stage]:+.3f}      {dnl}")
    for name in FIGURES:
        print(f"{name} = {found[name]:.6g}", flush=True)
    say(f"done in {time.time() - started:.0f} s")


if __name__ == "__main__":
    main()
