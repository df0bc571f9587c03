#!/usr/bin/env python3
"""Headroom of every MOS device of the extracted bandgap."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lilmatch import headroom  # noqa: E402
from lilmatch.bench_env import Bench  # noqa: E402
from lilmatch.cells import bandgap  # noqa: E402
from lilmatch.transfer import TransferError  # noqa: E402
from lilmatch.transfer_decks import run  # noqa: E402

BENCH = Bench("headroom")
say, fail = BENCH.say, BENCH.fail


def temperatures(corner_temp):
    """The corner's own temperature first, then each end of -40 to 85 C that it is not."""
    return [corner_temp] + [temp for temp in (-40.0, 85.0) if temp != corner_temp]


def deck(header, netlist, vdd, temps, probes):
    lines = ["Headroom of the extracted bandgap", f".include {header}", f".include {netlist}",
             ".option reltol=1e-4 itl1=500 itl2=500",
             f"vsupply vdd 0 {vdd}", "vground vss 0 0",
             f".nodeset v(xdut.G)={vdd - 1.2:.3f} v(xdut.NA)=0.9 v(xdut.NB)=0.9 v(vref)=1.25",
             "xdut vref vcf0 vcs0 vdd vss bandgap", ".control", "set num_threads=1"]
    for temp in temps:
        lines += [f"option temp = {temp:g}", "op", f"set label = t{temp:g}", "let vref_now = v(vref)",
                  'echo "headroom: VREF $&vref_now V at $label"']
        lines += probes
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main():
    netlist, header, folder, vdd = BENCH.environment()
    try:
        corner_temp = float(os.environ.get("SIGNOFF_TEMP", ""))
    except ValueError:
        fail(f"SIGNOFF_TEMP is {os.environ.get('SIGNOFF_TEMP')!r}, which is no number")
    temps = temperatures(corner_temp)

    # Match the extracted devices to the intent and probe each one
    try:
        devices = headroom.instances(netlist.read_text(), "bandgap")
        matched = headroom.match(devices, bandgap.circuit())
        say(f"{len(matched)} devices matched of {len(devices)} extracted; the rest are dummies")
        output = run(folder, "headroom.sp", deck(header, netlist, vdd, temps,
                                                  headroom.probe_lines(devices, matched, "xdut")), say)
        results = {temp: headroom.read(output, matched, f"t{temp:g}") for temp in temps}
    except (headroom.HeadroomError, TransferError) as error:
        fail(str(error))

    # Print the table and the least margin at each temperature
    for temp in temps:
        say(f"{vdd:g} V, {temp:g} C: group, role, overdrive (mV), saturation margin (mV), judged")
        for row in headroom.table(results[temp]):
            say("  " + "  ".join(str(value) for value in row))
        worst = headroom.least(results[temp])
        say(f"{vdd:g} V, {temp:g} C: least margin {worst.saturation * 1e3:.0f} mV in {worst.group}")
        print(f"margin_mv = {worst.saturation * 1e3:.1f}", flush=True)


if __name__ == "__main__":
    main()
