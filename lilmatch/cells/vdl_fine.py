"""VDL fine stage schematic: two lines of delay cells and sixteen arbiters."""

from lilmatch.cells import arbiter, delay_cell, line_bias, line_decap, tap_buffer
from lilmatch.circuit import Circuit

STAGES = 16


def circuit() -> Circuit:
    cell_delay = delay_cell.circuit()
    cell_bias = line_bias.circuit()
    cell_decap = line_decap.circuit()
    cell_arbiter = arbiter.circuit(tap_buffer.circuit())
    cell = Circuit("vdl_fine", ["START", "STOP", "VCS", "VCF"] + [f"Q[{k}]" for k in range(STAGES)] + ["VDD", "VSS"])
    supplies = {"VDD": "VDD", "VSS": "VSS"}
    for line, control, bias in (("S", "VCS", "VPS"), ("F", "VCF", "VPF")):
        cell.place(f"XBIAS{line}", cell_bias, VC=control, VP=bias, **supplies)
        cell.place(f"XCAP{line}", cell_decap, VC=control, VP=bias, **supplies)

    # Both input dummies take the fast control, so START and STOP are delayed alike. Each end
    # dummy has its input on VSS and the control of its neighbour.
    for line, pin, control, bias in (("S", "START", "VCS", "VPS"), ("F", "STOP", "VCF", "VPF")):
        fast = {"VC": "VCF", "VP": "VPF", **supplies}
        own = {"VC": control, "VP": bias, **supplies}
        cell.place(f"XE{line}IN", cell_delay, IN="VSS", OUT=f"E{line}IN", **fast)
        cell.place(f"XD{line}IN", cell_delay, IN=pin, OUT=f"T{line}IN", **fast)
        previous = f"T{line}IN"
        for k in range(STAGES):
            cell.place(f"X{line}{k}", cell_delay, IN=previous, OUT=f"T{line}[{k}]", **own)
            previous = f"T{line}[{k}]"
        cell.place(f"XD{line}OUT", cell_delay, IN=previous, OUT=f"T{line}END", **own)
        cell.place(f"XE{line}OUT", cell_delay, IN="VSS", OUT=f"E{line}OUT", **own)

    # Arbiter k compares the lines after stage k
    for k in range(STAGES):
        cell.place(f"XA{k}", cell_arbiter, A=f"TS[{k}]", B=f"TF[{k}]", Q=f"Q[{k}]", **supplies)
    return cell
