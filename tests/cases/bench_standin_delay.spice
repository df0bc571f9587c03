* Stand-in line for the delay bench, with tabled delays against VC

* Table
* The rise and fall delays are tabled in ps at every 0.1 V of VC from 0.3 to 1.5 V by the
* parameters rise_at_0p3 to fall_at_1p5. Between the points 1/sqrt(delay) is linear in VC, as the
* bench assumes when it interpolates, so a target between two points is reached exactly.
.param rise_inverse_0p3 = {1 / sqrt(rise_at_0p3)}
.param rise_inverse_0p4 = {1 / sqrt(rise_at_0p4)}
.param rise_inverse_0p5 = {1 / sqrt(rise_at_0p5)}
.param rise_inverse_0p6 = {1 / sqrt(rise_at_0p6)}
.param rise_inverse_0p7 = {1 / sqrt(rise_at_0p7)}
.param rise_inverse_0p8 = {1 / sqrt(rise_at_0p8)}
.param rise_inverse_0p9 = {1 / sqrt(rise_at_0p9)}
.param rise_inverse_1p0 = {1 / sqrt(rise_at_1p0)}
.param rise_inverse_1p1 = {1 / sqrt(rise_at_1p1)}
.param rise_inverse_1p2 = {1 / sqrt(rise_at_1p2)}
.param rise_inverse_1p3 = {1 / sqrt(rise_at_1p3)}
.param rise_inverse_1p4 = {1 / sqrt(rise_at_1p4)}
.param rise_inverse_1p5 = {1 / sqrt(rise_at_1p5)}
.param fall_inverse_0p3 = {1 / sqrt(fall_at_0p3)}
.param fall_inverse_0p4 = {1 / sqrt(fall_at_0p4)}
.param fall_inverse_0p5 = {1 / sqrt(fall_at_0p5)}
.param fall_inverse_0p6 = {1 / sqrt(fall_at_0p6)}
.param fall_inverse_0p7 = {1 / sqrt(fall_at_0p7)}
.param fall_inverse_0p8 = {1 / sqrt(fall_at_0p8)}
.param fall_inverse_0p9 = {1 / sqrt(fall_at_0p9)}
.param fall_inverse_1p0 = {1 / sqrt(fall_at_1p0)}
.param fall_inverse_1p1 = {1 / sqrt(fall_at_1p1)}
.param fall_inverse_1p2 = {1 / sqrt(fall_at_1p2)}
.param fall_inverse_1p3 = {1 / sqrt(fall_at_1p3)}
.param fall_inverse_1p4 = {1 / sqrt(fall_at_1p4)}
.param fall_inverse_1p5 = {1 / sqrt(fall_at_1p5)}

* Line bias
* Look the delays up once for the whole line and hand them to every cell on two global nodes,
* because a lookup in each cell tripled the run time. The bench has one line.
.global line_rise line_fall
.subckt line_bias VC VP VDD VSS
Bbias VP 0 V = v(VDD) - v(VC)
Brise line_rise 0 V = 1m / (
+ v(VC) < 0.4 ? rise_inverse_0p3 + (rise_inverse_0p4 - rise_inverse_0p3) * (v(VC) - 0.3) * 10
+ : v(VC) < 0.5 ? rise_inverse_0p4 + (rise_inverse_0p5 - rise_inverse_0p4) * (v(VC) - 0.4) * 10
+ : v(VC) < 0.6 ? rise_inverse_0p5 + (rise_inverse_0p6 - rise_inverse_0p5) * (v(VC) - 0.5) * 10
+ : v(VC) < 0.7 ? rise_inverse_0p6 + (rise_inverse_0p7 - rise_inverse_0p6) * (v(VC) - 0.6) * 10
+ : v(VC) < 0.8 ? rise_inverse_0p7 + (rise_inverse_0p8 - rise_inverse_0p7) * (v(VC) - 0.7) * 10
+ : v(VC) < 0.9 ? rise_inverse_0p8 + (rise_inverse_0p9 - rise_inverse_0p8) * (v(VC) - 0.8) * 10
+ : v(VC) < 1.0 ? rise_inverse_0p9 + (rise_inverse_1p0 - rise_inverse_0p9) * (v(VC) - 0.9) * 10
+ : v(VC) < 1.1 ? rise_inverse_1p0 + (rise_inverse_1p1 - rise_inverse_1p0) * (v(VC) - 1.0) * 10
+ : v(VC) < 1.2 ? rise_inverse_1p1 + (rise_inverse_1p2 - rise_inverse_1p1) * (v(VC) - 1.1) * 10
+ : v(VC) < 1.3 ? rise_inverse_1p2 + (rise_inverse_1p3 - rise_inverse_1p2) * (v(VC) - 1.2) * 10
+ : v(VC) < 1.4 ? rise_inverse_1p3 + (rise_inverse_1p4 - rise_inverse_1p3) * (v(VC) - 1.3) * 10
+ : rise_inverse_1p4 + (rise_inverse_1p5 - rise_inverse_1p4) * (v(VC) - 1.4) * 10
+ )^2
Bfall line_fall 0 V = 1m / (
+ v(VC) < 0.4 ? fall_inverse_0p3 + (fall_inverse_0p4 - fall_inverse_0p3) * (v(VC) - 0.3) * 10
+ : v(VC) < 0.5 ? fall_inverse_0p4 + (fall_inverse_0p5 - fall_inverse_0p4) * (v(VC) - 0.4) * 10
+ : v(VC) < 0.6 ? fall_inverse_0p5 + (fall_inverse_0p6 - fall_inverse_0p5) * (v(VC) - 0.5) * 10
+ : v(VC) < 0.7 ? fall_inverse_0p6 + (fall_inverse_0p7 - fall_inverse_0p6) * (v(VC) - 0.6) * 10
+ : v(VC) < 0.8 ? fall_inverse_0p7 + (fall_inverse_0p8 - fall_inverse_0p7) * (v(VC) - 0.7) * 10
+ : v(VC) < 0.9 ? fall_inverse_0p8 + (fall_inverse_0p9 - fall_inverse_0p8) * (v(VC) - 0.8) * 10
+ : v(VC) < 1.0 ? fall_inverse_0p9 + (fall_inverse_1p0 - fall_inverse_0p9) * (v(VC) - 0.9) * 10
+ : v(VC) < 1.1 ? fall_inverse_1p0 + (fall_inverse_1p1 - fall_inverse_1p0) * (v(VC) - 1.0) * 10
+ : v(VC) < 1.2 ? fall_inverse_1p1 + (fall_inverse_1p2 - fall_inverse_1p1) * (v(VC) - 1.1) * 10
+ : v(VC) < 1.3 ? fall_inverse_1p2 + (fall_inverse_1p3 - fall_inverse_1p2) * (v(VC) - 1.2) * 10
+ : v(VC) < 1.4 ? fall_inverse_1p3 + (fall_inverse_1p4 - fall_inverse_1p3) * (v(VC) - 1.3) * 10
+ : fall_inverse_1p4 + (fall_inverse_1p5 - fall_inverse_1p4) * (v(VC) - 1.4) * 10
+ )^2
.ends line_bias

* Delay cell
.subckt delay_cell IN OUT VC VP VDD VSS
xedge IN OUT VDD VSS line_rise line_fall standin_edge
.ends delay_cell
