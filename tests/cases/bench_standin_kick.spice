* Stand-in line for the tap_kick bench, with a delay that follows the arbiter's decision

* Line bias
.subckt line_bias VC VP VDD VSS
Bbias VP 0 V = v(VDD) - v(VC)
.ends line_bias

* Delay cell
* An instance adds kick_rise_ps and kick_fall_ps to its delays while the stand-in arbiter holds
* Q = 1 (A first).
.subckt delay_cell IN OUT VC VP VDD VSS rise_ps=350 fall_ps=350 kick_rise_ps=0 kick_fall_ps=0
Brise rise 0 V = 1m * (rise_ps + kick_rise_ps * v(arbiter_decision))
Bfall fall 0 V = 1m * (fall_ps + kick_fall_ps * v(arbiter_decision))
xedge IN OUT VDD VSS rise fall standin_edge
.ends delay_cell
