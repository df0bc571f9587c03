"""Matched primitives: each function takes sizes and returns a cell with its three views."""

import importlib
import json
from dataclasses import dataclass, field
from pathlib import Path

from lilmatch import netlist

# Modules that define primitive cells, each with a CELLS table {cell name: builder(cache_dir)}
MODULES = ("pair", "mirror", "mos_array", "centroid", "delay_row", "rings")


class PrimitiveError(ValueError):
    """Sizes, ratios or names that a primitive cannot be built from; the message names the reason."""


@dataclass
class Built:
    """A primitive cell: intent for the schematic, drawn layout, and what the layout check must find."""

    name: str
    circuit: object          # lilmatch.circuit.Circuit
    canvas: object           # lilmatch.primitives.draw.Canvas
    expect: dict = field(default_factory=dict)
    facts: dict = field(default_factory=dict)   # geometry a block built on the cell needs

    def write(self, out):
        """Write schematic, GDS and expectations under OUT; return the three paths."""
        out = Path(out)
        paths = (out / "spice" / f"{self.name}.spice", out / "gds" / f"{self.name}.gds",
                 out / "expect" / f"{self.name}.json")
        for path in paths:
            path.parent.mkdir(parents=True, exist_ok=True)
        netlist.write(self.circuit, paths[0])
        self.canvas.write(paths[1])
        paths[2].write_text(json.dumps(self.expect, indent=1) + "\n")
        return paths


def catalog():
    """Every primitive cell that the project builds and signs off, {name: builder(cache_dir)}."""
    cells = {}
    for name in MODULES:
        module = importlib.import_module(f"lilmatch.primitives.{name}")
        for cell, builder in module.CELLS.items():
            if cell in cells:
                raise PrimitiveError(f"catalog: cell {cell} is defined twice")
            cells[cell] = builder
    return cells
