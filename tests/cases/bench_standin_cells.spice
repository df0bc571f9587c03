* Stand-in edge timer and tap_buffer for the bench logic tests

* Models
.model standin_reset sw vt={0.998 * vdd} vh={0.001 * vdd} ron=10 roff=1e12
.model standin_ceiling d is=1e-14

* Edge timer
* RISE and FALL carry the rise and fall delays as voltages, 1 V to the ns. Node high counts the ns
* since IN crossed VDD/2 upward and node low since it crossed downward, because the integral of a
* symmetric input edge reaches exactly that once the edge is over. The output edge is a smoothstep,
* 200 ps wide and centred where a count reaches its delay, so the next stage sees a symmetric edge
* as well. A count is cleared through two switches once IN and OUT agree again, when OUT no longer
* depends on it. Every node is taken against ground, as every bench ties VSS to it.
.subckt standin_edge IN OUT VDD VSS RISE FALL
* Count from the rising crossing
Ghigh 0 high IN 0 {1m / vdd}
Chigh high 0 1p
Shigh_in high high_mid VDD IN standin_reset
Shigh_out high_mid 0 VDD OUT standin_reset

* Count from the falling crossing
* Stop the count near 100 ns through Dlow, so that it has an operating point while IN rests low
Glow 0 low VDD IN {1m / vdd}
Clow low 0 1p
Slow_in low low_mid IN 0 standin_reset
Slow_out low_mid 0 OUT 0 standin_reset
Dlow low low_ceiling standin_ceiling
Vlow low_ceiling 0 100
.nodeset v(low)=100 v(high)=0

* Shape the output edges
Vhalf half 0 0.5
Eup up half high RISE 5
Edown down half low FALL 5
Bout OUT 0 V = v(IN) * (v(up) < 0 ? 0 : v(up) > 1 ? 1 : v(up) * v(up) * (3 - 2 * v(up)))
+ + (vdd - v(IN)) * (v(down) < 0 ? 1 : v(down) > 1 ? 0 : 1 - v(down) * v(down) * (3 - 2 * v(down)))
.ends standin_edge

* Tap load
.subckt tap_buffer IN OUT VDD VSS
Rfollow IN OUT 1
.ends tap_buffer
