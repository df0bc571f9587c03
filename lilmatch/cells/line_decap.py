"""Line decoupling: MOS capacitors on a line's two control nets."""

from lilmatch.circuit import Circuit

# Finger width, length and count of each capacitor (um). The fingers match the delay cell's
# starving devices in width, so the cell is no taller than the row it heads.
CAP_N = (5.85, 4.0, 4)
CAP_P = (6.5, 4.0, 4)

# The p capacitor's gate crosses the n row to reach the control bus under the row
THROUGH = {"VP": "p"}


def circuit() -> Circuit:
    cell = Circuit("line_decap", ["VC", "VP", "VDD", "VSS"])
    cell.add("MCN", "nfet_01v8", "VSS", "VC", "VSS", *CAP_N, role="decoupling")
    cell.add("MCP", "pfet_01v8", "VDD", "VP", "VDD", *CAP_P, role="decoupling")
    return cell


def floorplan(cell):
    return ["MCN"], ["MCP"]
