* Stand-in arbiter that decides by which input crossed VDD/2 first

* Arbiter
* Nodes since_a and since_b count the ns since A and B last crossed VDD/2 upward, as the stand-in
* timer does. While the arbiter is armed and an input is high, held follows the sign of
* since_a - since_b - arbiter_offset_ps with a 5 ps time constant. Both inputs high disarm it and
* both low arm it again, so the falling edges leave the decision alone. Q sits at arbiter_q_low or
* arbiter_q_high of VDD, and the global node arbiter_decision carries held (1 when A came first).
.global arbiter_decision
.subckt arbiter A B Q VDD VSS
Ga 0 since_a A 0 {1m / vdd}
Ca since_a 0 1p
Sa since_a 0 VDD A standin_reset
Gb 0 since_b B 0 {1m / vdd}
Cb since_b 0 1p
Sb since_b 0 VDD B standin_reset

Barm 0 armed I = 0.2 * ((v(A) < 0.001 * vdd && v(B) < 0.001 * vdd ? 1 - v(armed) : 0)
+ - (v(A) > 0.999 * vdd && v(B) > 0.999 * vdd ? v(armed) : 0))
Carmed armed 0 1p
.nodeset v(armed)=1

Bchoice choice 0 V = (v(since_a) - v(since_b) - arbiter_offset_ps * 1m) * 1e4 + 0.5
Bheld 0 held I = 0.2 * v(armed) * max(v(A), v(B)) / vdd
+ * ((v(choice) < 0 ? 0 : v(choice) > 1 ? 1 : v(choice)) - v(held))
Cheld held 0 1p
Rheld held 0 1e12

* Give held_n a resistor to ground, because KLU cannot apply the bench's .ic to a node that only
* a source drives
Bheld_n held_n 0 V = vdd * (1 - v(held))
Rheld_n held_n 0 1meg

Bq Q 0 V = vdd * (arbiter_q_low + (arbiter_q_high - arbiter_q_low) * v(held))
Bdecision arbiter_decision 0 V = v(held)
.ends arbiter
