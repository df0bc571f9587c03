#!/usr/bin/env python3
"""Headroom of every MOS device of the extracted bandgap."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lilmatch import headroom  # noqa: E402
from lilmatch.bench_env import Bench  # noqa: E402
from lilmatch.cells import bandgap  # noqa: E402
from lilmatch.transfer_decks import TROUBLE  # noqa: E402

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


def run(folder, text):
    """Run the deck with one thread; its echoes go to one file and ngspice's notes to another, so that no note
    lands inside a printed line."""
    (folder / "headroom.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    with open(folder / "headroom.out", "w") as out, open(folder / "headroom.err", "w") as err:
        done = subprocess.run(["ngspice", "-b", "headroom.sp"], cwd=folder, stdout=out, stderr=err,
                              stdin=subprocess.DEVNULL, env=environment)
    output = (folder / "headroom.out").read_text(errors="replace")
    notes = (folder / "headroom.err").read_text(errors="replace")
    if done.returncode != 0:
        fail(f"ngspice exited with {done.returncode}; see {folder / 'headroom.err'}")
    if trouble := [line.strip() for line in (output + notes).split("\n") if TROUBLE.search(line)]:
        fail(f"ngspice: {trouble[0]}; see {folder / 'headroom.err'}")
    return output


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
        output = run(folder, deck(header, netlist, vdd, temps, headroom.probe_lines(devices, matched, "xdut")))
        results = {temp: headroom.read(output, matched, f"t{temp:g}") for temp in temps}
    except headroom.HeadroomError as error:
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
