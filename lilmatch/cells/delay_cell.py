"""Delay cell: two current-starved inverters, both edges starved."""

from lilmatch.circuit import Circuit
from lilmatch.sizing import size_delay_cell


def circuit(sizes=None) -> Circuit:
    sizes = sizes or size_delay_cell()
    wn, ln = sizes.follower_n
    wp, lp = sizes.follower_p
    cell = Circuit("delay_cell", ["IN", "OUT", "VC", "VP", "VDD", "VSS"])
    for stage, (inp, out) in enumerate((("IN", "mid"), ("mid", "OUT")), start=1):
        cell.add(f"MP{stage}S", "pfet_01v8", f"ps{stage}", "VP", "VDD", *sizes.starve_p, role="starve")
        cell.add(f"MP{stage}", "pfet_01v8", out, inp, f"ps{stage}", wp, lp, role="follower")
        cell.add(f"MN{stage}", "nfet_01v8", out, inp, f"ns{stage}", wn, ln, role="follower")
        cell.add(f"MN{stage}S", "nfet_01v8", f"ns{stage}", "VC", "VSS", *sizes.starve_n, role="starve")
    return cell


def floorplan(cell):
    return ["MN1S", "MN1", "MN2", "MN2S"], ["MP1S", "MP1", "MP2", "MP2S"]
