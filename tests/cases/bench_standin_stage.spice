* Stand-in line for the stage_mc bench, with delays set on each instance

* Draw
* Draw one gaussian number per transient on a global node. A stage with jitter_ps moves its rise
* delay by that many ps times the draw, so a second transient gives it a new delay, as a mismatch
* sample that a reset does not keep would.
.global stage_draw
Vdraw stage_draw 0 dc 0 trrandom(2 1u 0 1 0)

* Line bias
.subckt line_bias VC VP VDD VSS
Bbias VP 0 V = v(VDD) - v(VC)
.ends line_bias

* Delay cell
.subckt delay_cell IN OUT VC VP VDD VSS rise_ps=400 fall_ps=400 jitter_ps=0
Brise rise 0 V = 1m * (rise_ps + jitter_ps * v(stage_draw))
Vfall fall 0 {fall_ps * 1m}
xedge IN OUT VDD VSS rise fall standin_edge
.ends delay_cell
