"""Line bias: the branch that makes VP from VC at the head of a line."""

from lilmatch.circuit import Circuit
from lilmatch.sizing import size_delay_cell


def circuit(sizes=None) -> Circuit:
    # Copy the starving devices so the p starving current tracks the n one
    sizes = sizes or size_delay_cell()
    cell = Circuit("line_bias", ["VC", "VP", "VDD", "VSS"])
    cell.add("MN", "nfet_01v8", "VP", "VC", "VSS", *sizes.starve_n, role="starve")
    cell.add("MP", "pfet_01v8", "VP", "VP", "VDD", *sizes.starve_p, role="starve")
    return cell


def floorplan(cell):
    return ["MN"], ["MP"]
