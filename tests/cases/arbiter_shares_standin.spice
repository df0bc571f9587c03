* Stand-in cells for the offset share bench: drivers, bias and an arbiter with a set offset

* Line bias
.subckt line_bias VC VP VDD VSS
Bbias VP 0 V = v(VDD) - v(VC)
.ends line_bias

* Delay cell
* Pass IN through six buffered RC sections of 50 ps, so that the test edges reach the pins after
* the bench's first read as the kit's cells do, and the preset edges have died away by then. Both
* pins carry the same edge, and their lead is the skew of the sources.
.subckt delay_cell IN OUT VC VP VDD VSS
R1 IN n1 1k
C1 n1 0 50f
B1 b1 0 V = v(n1)
R2 b1 n2 1k
C2 n2 0 50f
B2 b2 0 V = v(n2)
R3 b2 n3 1k
C3 n3 0 50f
B3 b3 0 V = v(n3)
R4 b3 n4 1k
C4 n4 0 50f
B4 b4 0 V = v(n4)
R5 b4 n5 1k
C5 n5 0 50f
B5 b5 0 V = v(n5)
R6 b5 n6 1k
C6 n6 0 50f
B6 OUT 0 V = v(n6)
.ends delay_cell

* Arbiter
* Node gap counts the ns by which A has been above VDD/2 longer than B, 1 V to the ns, and is
* cleared while both are low. Counting the difference keeps it small, so the solver's relative
* tolerance does not blur it. While the arbiter is armed and both inputs are above VDD/2, held
* follows the sign of gap less the offset. Both inputs above 95% of VDD disarm it and both below 5%
* arm it again. The mutex nets follow held, and the A buffer's inner node is A inverted. The tests
* copy this subcircuit under other names with other offsets.
.subckt arbiter A B Q VDD VSS
Bgap 0 gap I = 1m * ((tanh((v(A) - 0.5 * vdd) * 50) - tanh((v(B) - 0.5 * vdd) * 50)) / 2
+ - (v(A) < 0.05 * vdd && v(B) < 0.05 * vdd ? v(gap) : 0))
Cgap gap 0 1p
Rgap gap 0 1e12

Barm 0 armed I = 0.2 * ((v(A) < 0.05 * vdd && v(B) < 0.05 * vdd ? 1 - v(armed) : 0)
+ - (v(A) > 0.95 * vdd && v(B) > 0.95 * vdd ? v(armed) : 0))
Carmed armed 0 1p
.nodeset v(armed)=1

* Keep the offset in parentheses, because ngspice pastes a braced expression into a B source
* without them
Bchoice choice 0 V = (v(gap) * 1e3 - ({standin_offset_ps})) * 10 + 0.5
Bheld 0 held I = 0.2 * v(armed) * (v(A) > 0.5 * vdd && v(B) > 0.5 * vdd ? 1 : 0)
+ * ((v(choice) < 0 ? 0 : v(choice) > 1 ? 1 : v(choice)) - v(held))
Cheld held 0 1p
Rheld held 0 1e12

Bq Q 0 V = vdd * v(held)
Bga ga 0 V = vdd * v(held)
Bgb gb 0 V = vdd * (1 - v(held))
Bgan gan 0 V = vdd * (1 - v(held))
Bgbn gbn 0 V = vdd * v(held)
Bmid xxba_mid 0 V = vdd - v(A)
.ends arbiter
