"""Build every cell: schematic, layout, expectations and rule report."""

import argparse
import json
import sys
from pathlib import Path

from lilmatch import netlist, primitives
from lilmatch.blocks import bandgap, vdl_fine
from lilmatch.cells import arbiter, delay_cell, line_bias, line_decap, tap_buffer
from lilmatch.layout import build_module

LAID_OUT = {
    "delay_cell": delay_cell,
    "line_bias": line_bias,
    "line_decap": line_decap,
    "tap_buffer": tap_buffer,
    "arbiter": arbiter,
}
BLOCKS = {**vdl_fine.CELLS, **bandgap.CELLS}


def build_cell(name, module, out):
    circuit, cell, expect = build_module(name, module, out / "devices")
    netlist.write(circuit, out / "spice" / f"{name}.spice")
    cell.write(out / "gds" / f"{name}.gds")
    (out / "expect" / f"{name}.json").write_text(json.dumps(expect, indent=1) + "\n")
    return cell


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build", help="build folder")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    args = parser.parse_args(argv)
    out = Path(args.out)
    for folder in ("spice", "gds", "expect", "reports"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    catalog = primitives.catalog()
    names = args.cells or list(LAID_OUT) + list(catalog) + list(BLOCKS)
    unknown = [name for name in names if name not in LAID_OUT and name not in BLOCKS and name not in catalog]
    if unknown:
        print(f"build: unknown cells {unknown}", file=sys.stderr)
        return 2

    # Write schematics and layouts
    for name in names:
        if name in BLOCKS:
            print(f"build: {name} block schematic, layout", flush=True)
            BLOCKS[name](out / "devices").write(out)
            continue
        if name in catalog:
            print(f"build: {name} primitive schematic, layout", flush=True)
            catalog[name](out / "devices").write(out)
            continue
        print(f"build: {name} schematic, layout", flush=True)
        build_cell(name, LAID_OUT[name], out)

    # Check each layout against its expectations
    from lilmatch import check
    failed = []
    for name in names:
        report = check.check_cell(out / "gds" / f"{name}.gds", check.load_expectations(out / "expect" / f"{name}.json"))
        report.write(out / "reports" / f"{name}.rules.txt")
        print(f"build: {name} rule report {'PASS' if report.ok else 'FAIL'}", flush=True)
        if not report.ok:
            failed.append(name)
    if failed:
        print(f"build: rule report fails for {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
