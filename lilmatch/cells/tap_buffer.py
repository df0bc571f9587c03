"""Tap buffer: two inverters between a delay-line tap and the arbiter."""

from lilmatch.circuit import Circuit
from lilmatch.sizing import LOAD_N, LOAD_P

# The first inverter is the load the tap sees, so the delay cell copies it onto its internal node
SIZES = {"n1": LOAD_N, "p1": LOAD_P, "n2": (1.0, 0.15), "p2": (2.0, 0.15)}


def circuit(sizes=None) -> Circuit:
    sizes = {**SIZES, **(sizes or {})}
    cell = Circuit("tap_buffer", ["IN", "OUT", "VDD", "VSS"])
    cell.add("MN1", "nfet_01v8", "mid", "IN", "VSS", *sizes["n1"], role="follower")
    cell.add("MP1", "pfet_01v8", "mid", "IN", "VDD", *sizes["p1"], role="follower")
    cell.add("MN2", "nfet_01v8", "OUT", "mid", "VSS", *sizes["n2"])
    cell.add("MP2", "pfet_01v8", "OUT", "mid", "VDD", *sizes["p2"])
    return cell


def floorplan(cell):
    return ["MN1", "MN2"], ["MP1", "MP2"]
