Delay cell and replica lock
===========================

The delay cell is a non-inverting stage of two current-starved inverters. Each inverter has a p starving device on VP, a p and an n follower driven by the stage input, and an n starving device on VC. Both edges are starved, because a rising input edge passes the n starving device of the first inverter and the p starving device of the second, and a falling edge passes the other two. The output node carries a tap_buffer in the fine stage, so the internal node carries an inverter of its own (the load twin, devices MNT and MPT), sized so that the rising and falling stage delays agree.

The line_bias cell at the head of each line makes VP from VC with a copy of each starving device, so the p starving current follows the n one.

Sizes
-----

``lilmatch.sizing.size_delay_cell()`` sizes the cell from the two target delays, the mismatch split and the settling of the virtual rails. You get these sizes (µm) from the default targets:

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - W × L, fingers
   * - MN1, MN2
     - n followers
     - 4.7 × 0.15
   * - MP1, MP2
     - p followers
     - 9.4 × 0.15
   * - MN1S, MN2S
     - n starving, on VC
     - 4.75 × 1.8, 3 fingers
   * - MP1S, MP2S
     - p starving, on VP
     - 5.35 × 1.1, 4 fingers
   * - MNT, MPT
     - load twin
     - 1.0 × 0.15 and 5.0 × 0.15

The line_bias cell holds one copy of each starving device, so the p starving current equals the n one.

The equations run in this order:

1. The followers set the stage-delay spread through their threshold mismatch divided by the slew at the node, VDD / t_slow. Their share is 2.4 ps for the two followers an edge passes, with A_VT of 3.4 mV·µm (nfet) and 5.9 mV·µm (pfet), times 1.62. That factor is the measured over the predicted follower share of the first layout (the stage_shares bench gave 1.5 to 1.8 times the A_VT figure), because short devices match worse than A_VT says. The p follower has twice the n area.
2. Each node holds the next followers and a tap load at half of Cox·W·L, because a follower's gate stays below threshold for most of the swing. It also holds 0.5 fF per µm of driving drain width and 36 fF of wire, coupling and lost rail charge. That last figure is fitted, so that the equations' current locks the extracted line at tt near the chosen overdrive. This gives 55.6 fF.
3. A node swings about 0.65 V before the next follower trips, so the starving current is I = 2 · C · 0.65 V / t. This is 185 µA at the fast target.
4. Each starving device carries I at its overdrive (0.5 V for the n device, 0.55 V for the p device) by the square law, which fixes W/L. Its share of 0.6 ps of delay spread, 1.8 · (t/2) · (2/V_ov) · A_VT / √(WL), fixes WL. The factor 1.8 is the measured over the predicted share of the n starving device on the first layout.
5. The length is capped so that the virtual rail settles between the edges of a 2.0 ns pulse. A starving device in triode holds its channel charge on the rail (ns or ps) it feeds, and the rail recovers after each edge with a time constant of about 0.85 · L² / (µ V_ov), so the length may be at most √(0.25 ns · µ V_ov / 0.85): 1.8 µm for the n device and 1.1 µm for the p device. Both caps bind, so neither starving device reaches its matching area, and the sizing says so in its notes (3.05 µm would be needed for each).
6. The control voltage for a target follows from the square law with the long-channel fit V_T = 0.48 V and µC_ox = 188 µA/V². It predicts 0.979 V for the fast line and 0.964 V for the slow line at tt.
7. The longest finger is 7 µm. At 8 µm the VC and VP stubs of the starving devices fell on one met2 column, and the delay row could not bring VP down to its control bus.

The load twin is not a copy of the tap load. Its n device sets the internal node's falling edge and its p device the rising one, and they were set on the extracted cell (1.0 and 5.0 µm against the tap buffer's 2.0 and 4.0 µm) until the rise and fall delays agreed within 1.2% at every corner. The characterisation document gives the designs that were tried.

The followers take the shortest length, against the plan's "at least 1 × 0.5 µm". A pfet_01v8 at L = 0.5 µm has a threshold near 1.0 V, against about 0.7 V at 0.15 µm. At V_SG = 1.2 V a 2 µm wide device carries 9.2 µA at L = 0.5 µm and 87 µA at L = 0.15 µm (ngspice, tt). With followers at L = 0.5 µm the schematic stage did not get faster than about 750 ps at tt, and with them at 0.25 µm not faster than 430 ps, for any VC.

Second method
-------------

``tests/test_sizing.py`` simulates a 16-stage line of extracted cells (from ``signoff extract``) at tt, at the VC that the equations predict for the fast target. On commit c154f27 the simulated stage was 315.7 ps at 0.9785 V, 0.808 of the predicted 390.6 ps, so the equations' square law puts the fast lock about 57 mV high (the replica locks at 0.922 V). The test holds the ratio between 0.7 and 1.4, which catches a factor of 2 in either direction.

Replica lock
------------

``benches/replica.sp`` locks a fast and a slow replica line in one ngspice process. Each line has a line_bias, an input dummy, 16 stages with a tap_buffer on every tap, and an output dummy. Both lines share one transient per step. A secant search on VCF and VCS stops when both residuals are within 0.1 ps, or after 10 steps, starting from the tt lock of the present sizes. Every step is clamped to 0.3 V to VDD − 0.3 V, and a guess outside the bracket of measured points is replaced by bisection. A line whose edge does not reach its end within 9.5 ns counts as one window long, so its residual fails the rows. The maximum time step is 4 ps, because halving it moved the line delay by 0.06 to 0.085 ps at tt.

These figures come from ``signoff run signoff/vdl_fine.toml`` on commit c154f27, on the extracted cells:

.. list-table::
   :header-rows: 1

   * - Corner
     - Fast residual (ps)
     - Slow residual (ps)
     - VCF (V)
     - VCS (V)
     - Headroom to VDD − 0.3 V (V)
     - Steps
   * - tt, 1.8 V, 27 °C
     - 0.006
     - −0.004
     - 0.922
     - 0.909
     - 0.578
     - 3
   * - ss, 1.7 V, −40 °C
     - 0.012
     - 0.007
     - 0.992
     - 0.971
     - 0.408
     - 5
   * - ss, 1.7 V, 85 °C
     - 0.002
     - 0.001
     - 0.965
     - 0.941
     - 0.435
     - 5
   * - ff, 1.9 V, −40 °C
     - −0.047
     - −0.027
     - 0.903
     - 0.894
     - 0.697
     - 4
   * - ff, 1.9 V, 85 °C
     - 0.009
     - −0.011
     - 0.933
     - 0.921
     - 0.667
     - 4

The project rows target_replica_fast and target_replica_slow hold each residual within 0.5 ps. target_replica_vcf_low, _vcs_low, _vcf_high and _vcs_high hold both voltages inside 0.3 V to VDD − 0.3 V.

The replica deck's single-core run time is given with the other decks' in the characterisation document.

Known limits
------------

* The lock range, rise and fall, pulse width and stage-delay spread are measured and given in the characterisation document.
* The arbiter's wiring, decisions and open area row are described in the arbiter document.
