#!/usr/bin/env python3
"""Generator of doc/vdl_fine_transfer.png, the swept transfer curve of the fine stage."""

import csv
import math
import sys
from pathlib import Path

DOC = Path(__file__).resolve().parent
sys.path.insert(0, str(DOC.parent))

from lilmatch.transfer import STAGES, TARGET_STAGE_PS  # noqa: E402

TABLE = DOC / "vdl_fine_transfer.csv"
EDGE_TABLE = DOC / "vdl_fine_transfer_edges.csv"
PICTURE = DOC / "vdl_fine_transfer.png"
LSB_PS = TARGET_STAGE_PS["slow"] - TARGET_STAGE_PS["fast"]
LARGEST_BYTES = 100_000


def fail(message):
    print(f"transfer figure: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def rows(path, columns):
    """The rows of a generated CSV table below its comment line."""
    if not path.is_file():
        fail(f"{path} is missing; run benches/sweep.py first")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    table = list(csv.DictReader(lines))
    if not table or list(table[0]) != columns:
        fail(f"{path} does not hold the columns {columns}")
    return table


def number(row, column, path):
    try:
        value = float(row[column])
    except (TypeError, ValueError):
        fail(f"{path}: {column} {row[column]!r} is no number")
    if not math.isfinite(value):
        fail(f"{path}: {column} {row[column]!r} is not finite")
    return value


def main():
    # Read the sweep and method A's edges
    points = rows(TABLE, ["dt_ps", "code", "q0_to_q15"])
    dt = [number(row, "dt_ps", TABLE) for row in points]
    codes = [number(row, "code", TABLE) for row in points]
    edges = rows(EDGE_TABLE, ["edge", "swept_ps", "method_a_ps", "difference_ps"])
    if [row["edge"] for row in edges] != [str(edge) for edge in range(STAGES)]:
        fail(f"{EDGE_TABLE} does not hold edges 0 to {STAGES - 1} in order")
    method_a = [number(row, "method_a_ps", EDGE_TABLE) for row in edges]
    print(f"transfer figure: {len(dt)} points from {dt[0]:g} to {dt[-1]:g} ps", flush=True)

    try:
        import matplotlib
    except ImportError:
        fail("matplotlib is not installed, so the figure cannot be drawn")
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    # Draw the staircase, method A's edges and the ideal line
    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    axes.step(dt, codes, where="mid", color="#1f5fa8", linewidth=1.2, label="swept code, 2 ps steps")
    axes.plot(method_a, [edge + 0.5 for edge in range(STAGES)], linestyle="none", marker="|", markersize=9,
              color="#c0392b", label="method A edges")
    axes.plot([0, dt[-1]], [-0.5, dt[-1] / LSB_PS - 0.5], color="0.55", linewidth=0.8, linestyle="--",
              label=f"ideal, edge k at (k + 1) × {LSB_PS:.2f} ps")
    axes.set_xlabel("ΔT = t(STOP) - t(START) (ps)")
    axes.set_ylabel("code (ones of Q)")
    axes.set_xlim(0, dt[-1])
    axes.set_ylim(-0.5, STAGES + 0.5)
    axes.set_yticks(range(0, STAGES + 1, 2))
    axes.grid(color="0.9", linewidth=0.6)
    axes.legend(loc="upper left", fontsize=8, frameon=False)
    axes.set_title("Fine stage transfer at tt, extracted", fontsize=10)
    figure.tight_layout()
    figure.savefig(PICTURE, dpi=100, metadata={"Software": "doc/vdl_fine_transfer.py"})
    pyplot.close(figure)

    # Check the picture's size
    size = PICTURE.stat().st_size
    if size >= LARGEST_BYTES:
        fail(f"{PICTURE} is {size} bytes, over {LARGEST_BYTES}")
    print(f"transfer figure: wrote {PICTURE.relative_to(DOC.parent)}, {size / 1000:.0f} kB", flush=True)


if __name__ == "__main__":
    main()
