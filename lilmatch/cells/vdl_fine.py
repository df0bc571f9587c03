"""VDL fine stage schematic: two lines of delay cells and sixteen arbiters."""

from lilmatch.cells import arbiter, delay_cell, line_bias, tap_buffer
from lilmatch.circuit import Circuit

STAGES = 16


def circuit() -> Circuit:
    cell_delay = delay_cell.circuit()
    cell_bias = line_bias.circuit()
    cell_arbiter = arbiter.circuit(tap_buffer.circuit())
    cell = Circuit("vdl_fine", ["START", "STOP", "VCS", "VCF"] + [f"Q[{k}]" for k in range(STAGES)] + ["VDD", "VSS"])
    cell.place("XBIASS", cell_bias, VC="VCS", VP="VPS", VDD="VDD", VSS="VSS")
    cell.place("XBIASF", cell_bias, VC="VCF", VP="VPF", VDD="VDD", VSS="VSS")

    # Both input dummies take the fast control, so START and STOP are delayed alike
    for line, pin, control, bias in (("S", "START", "VCS", "VPS"), ("F", "STOP", "VCF", "VPF")):
        cell.place(f"XD{line}IN", cell_delay, IN=pin, OUT=f"T{line}IN", VC="VCF", VP="VPF", VDD="VDD", VSS="VSS")
        previous = f"T{line}IN"
        for k in range(STAGES):
            cell.place(f"X{line}{k}", cell_delay, IN=previous, OUT=f"T{line}[{k}]", VC=control, VP=bias,
                       VDD="VDD", VSS="VSS")
            previous = f"T{line}[{k}]"
        cell.place(f"XD{line}OUT", cell_delay, IN=previous, OUT=f"T{line}END", VC=control, VP=bias,
                   VDD="VDD", VSS="VSS")

    # Arbiter k compares the lines after stage k
    for k in range(STAGES):
        cell.place(f"XA{k}", cell_arbiter, A=f"TS[{k}]", B=f"TF[{k}]", Q=f"Q[{k}]", VDD="VDD", VSS="VSS")
    return cell
