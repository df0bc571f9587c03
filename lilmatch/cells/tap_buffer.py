"""Tap buffer: two inverters between a delay-line tap and the arbiter."""

from lilmatch.circuit import Circuit

# Default sizes (um): the first inverter follows a slow tap, so its devices are matched ones
SIZES = {"n1": (1.0, 0.5), "p1": (2.0, 0.5), "n2": (1.0, 0.15), "p2": (2.0, 0.15)}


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
