Characterisation of the central cells
=====================================

The delay cell and the arbiter are characterised on their extracted netlists before the fine stage is drawn from them, so that the fine stage is built on measured margins. Every bench below is a deck or script under ``benches/`` that ``signoff run signoff/vdl_fine.toml`` runs at the locked corners, and every figure has a project row (``target_*``) in ``signoff/vdl_fine.toml``. A row that misses stands in ``signoff/pending`` with its reason.

The dense cells
---------------

The central cells were redrawn densely (the README's layout style), and the delay cell was resized from the refitted wire figure, so the figures of this release come from ``signoff run signoff/vdl_fine.toml`` on commit bf7a341. It gave SIGNOFF OPEN: DRC, LVS and PEX pass for the four cells, and every row that failed stands in ``signoff/pending``. The delay-cell and arbiter documents give their sizes, areas, wiring and the designs tried in the redraw.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Over the corners
     - Status
   * - target_range_fast
     - fast-end margin
     - at least 0.2
     - 0.237 (ss 1.7 V 85 °C) to 0.642
     - met
   * - target_range_slow
     - slow end above 0.3 V
     - at least 0 V
     - 0.597 to 0.667 V
     - met
   * - target_range_monotonic
     - wrong steps
     - 0
     - 0 at every corner
     - met
   * - target_rise_fall
     - rise against fall
     - at most 2%
     - 0.32 to 1.55% (ff 1.9 V −40 °C)
     - met
   * - target_pulse_width
     - 2.0 and 3.5 ns pulses over 18 stages
     - at most 10%
     - 1.27 to 4.68% (ff 1.9 V −40 °C)
     - met
   * - target_stage_sigma
     - stage-delay sigma, 40 samples
     - at most 3 ps
     - 2.59 ps
     - met
   * - target_share_followers
     - follower share
     - at most 2.4 ps
     - 1.77 to 2.16 ps
     - met
   * - target_share_starve_n
     - n starving share
     - at most 0.6 ps
     - 0.78 to 1.03 ps
     - missed
   * - target_share_starve_p
     - p starving share
     - at most 0.6 ps
     - 1.01 to 1.10 ps
     - missed
   * - target_share_hand_check
     - sensitivity against the hand figure
     - 0.667 to 1.5
     - 1.07 to 1.13
     - met
   * - target_tap_kick_ps
     - next stage's delay against the decision
     - at most 0.1 ps
     - 0.034 to 0.054 ps
     - met
   * - target_arbiter_offset
     - arbiter offset
     - within ±2.4 ps
     - −0.87 to −0.41 ps
     - met
   * - target_arbiter_state_offset
     - offset from either state
     - at most 2.4 ps
     - 2.36 to 5.34 ps
     - missed
   * - target_arbiter_sigma
     - arbiter offset sigma, 40 samples
     - at most 2.5 ps
     - 8.38 ps
     - missed
   * - target_arbiter_tau
     - resolution time constant
     - at most 100 ps
     - 49.3 to 97.1 ps, 223.9 ps at ss 1.7 V −40 °C
     - missed
   * - target_arbiter_wrong
     - wrong decisions of 24
     - 0
     - 3 at every corner
     - missed
   * - target_arbiter_pairs
     - largest A and B net difference
     - at most 3%
     - 12.14% (xa, xb)
     - missed
   * - target_supply_cells
     - fine-stage current at tt
     - at most 1.0 mA
     - 1.739 to 1.767 mA
     - missed
   * - target_supply_cells_code
     - wrong codes of four conversions
     - 0
     - 0 at 0.5 LSB, 1 at 8.5 and 15.5 LSB
     - missed
   * - target_supply_hand_ratio
     - current over the hand figure
     - 0.75 to 1.25
     - 1.009
     - met

Against the previous cells, the tap kick and the arbiter's offset now pass, because the B input no longer couples to the latch and the halves are mirror images. The stage-delay spread and the starving shares are about the same. The arbiter's decisions from the opposite state got worse, because the latch's nodes now cross the mutex. With the measured spreads (2.59 and 8.38 ps) the edge model gives an INL yield of 0.786, and 0.997 with the arbiter at its budget (``python3 -m lilmatch.edge_model`` on the measured case with these two spreads).

The sections below keep the figures of the previous cells, from ``signoff run signoff/vdl_fine.toml`` on commit c154f27, where a table does not say otherwise. They show how the delay cell came to its present sizes and how each bench reads.

Delay cell
----------

The sizing equations and the sizes are given in the delay-cell document. The previous cell had n followers of 4.7 × 0.15 µm, p followers of 9.4 × 0.15 µm, n starving devices of 3 × 4.75 × 1.8 µm, p starving devices of 4 × 5.35 × 1.1 µm and an inverter load twin of 1.0 and 5.0 µm. It was 658.7 µm².

Stage delay against VC
~~~~~~~~~~~~~~~~~~~~~~

The delay bench (``benches/delay.sp``) builds one line as the fine stage has it: a line_bias, an input dummy, 16 stages with a tap_buffer on every tap, and an output dummy. It sweeps VC down from VDD − 0.3 V in 0.1 V steps, with the edges 5 ns apart so that each starts from a settled line, and times stages 1 to 4. Stage 0 is left out because it follows a dummy whose own input is the ideal source. The sweep stops once the faster edge is past 1.2 × 415.0 ps.

.. list-table:: Rising-edge stage delay (ps) against VC
   :header-rows: 1

   * - VC (V)
     - tt
     - ss 1.7 V −40 °C
     - ss 1.7 V 85 °C
     - ff 1.9 V −40 °C
     - ff 1.9 V 85 °C
   * - 1.6
     -
     -
     -
     - 128
     - 163
   * - 1.5
     - 195
     -
     -
     - 132
     - 168
   * - 1.4
     - 202
     - 264
     - 268
     - 138
     - 175
   * - 1.2
     - 225
     - 294
     - 295
     - 157
     - 200
   * - 1.0
     - 298
     - 383
     - 365
     - 237
     - 295
   * - 0.9
     - 434
     - 560
     - 478
     - 397
     - 463
   * - 0.8
     - 855
     -
     - 829
     - 939
     - 894

The delay falls monotonically with VC at every corner (target_range_monotonic counts the steps at which an edge did not slow down: 0 at every corner).

Lock range
~~~~~~~~~~

Both targets must be reached inside the control range of 0.3 V to VDD − 0.3 V with 20% delay margin at each end. At the top of the range the slower edge must be at most 0.8 × 390.6 ps (target_range_fast, the margin 1 − t / 390.6 ps at least 0.2). At the bottom the faster edge must reach 1.2 × 415.0 ps at a VC above 0.3 V (target_range_slow, the headroom at least 0).

.. list-table::
   :header-rows: 1

   * - Corner
     - VC for 390.6 ps (V)
     - VC for 415.0 ps (V)
     - Stage at VDD − 0.3 V (ps)
     - Fast margin (row 0.2)
     - VC for 498.0 ps (V)
     - Headroom above 0.3 V
   * - tt, 1.8 V, 27 °C
     - 0.926
     - 0.911
     - 197.9
     - 0.49
     - 0.876
     - 0.58
   * - ss, 1.7 V, −40 °C
     - 0.995
     - 0.977
     - 269.8
     - 0.31
     - 0.928
     - 0.63
   * - ss, 1.7 V, 85 °C
     - 0.973
     - 0.950
     - 272.4
     - 0.30
     - 0.891
     - 0.59
   * - ff, 1.9 V, −40 °C
     - 0.903
     - 0.894
     - 130.2
     - 0.67
     - 0.868
     - 0.57
   * - ff, 1.9 V, 85 °C
     - 0.935
     - 0.922
     - 165.5
     - 0.58
     - 0.885
     - 0.59

The VCs for both targets are interpolated on 1/√t between sweep points, so they differ from the replica lock (delay-cell document) by up to 4 mV. The narrowest margin is at ss 1.7 V, where the fast end keeps 0.30 against 0.2.

Rise and fall
~~~~~~~~~~~~~

The rising and falling stage delays from rest must agree within 2% (target_rise_fall), taken on stages 1 to 4 and interpolated to both targets. The worse of the two targets is given.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss −40 °C
     - ss 85 °C
     - ff −40 °C
     - ff 85 °C
   * - Rise against fall (%)
     - 0.66
     - 0.56
     - 0.64
     - 0.88
     - 1.00

Pulse width
~~~~~~~~~~~

Pulses of 2.0 and 3.5 ns are sent down the whole line of 18 stages at both targets, and the width at VDD/2 at the output dummy's output is compared with the width at the source (2.05 and 3.55 ns at VDD/2, because the source's 50 ps edges add half of each). The change must stay within 10% (target_pulse_width). The worst of the four runs is given, negative where the pulse shrinks.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss −40 °C
     - ss 85 °C
     - ff −40 °C
     - ff 85 °C
   * - Worst width change (%)
     - −2.4
     - +3.1
     - +4.3
     - −6.1
     - +1.3
   * - In that run
     - 2.0 ns, slow line
     - 2.0 ns, fast line
     - 2.0 ns, fast line
     - 2.0 ns, slow line
     - 3.5 ns, slow line

Most of the change comes from the input dummy, whose input is the source's sharp edge. At ff 1.9 V −40 °C a 2.0 ns pulse loses about 100 ps in the input dummy and 30 ps in stage 0, and the 15 stages after it move it by less than 15 ps (scratch probe of the same cells, not a sign-off run). Note that the START and STOP pins will also be driven by sharp gate edges in the fine stage.

Stage-delay spread under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The stage_mc bench (``benches/stage_mc.sp``) runs two lines of ten stages, with their dummies and tap buffers, at the tt lock voltages (VCF 0.922 V, VCS 0.909 V) in each of 40 fixed-seed mismatch samples. It takes the rising stage delays 1 to 9 of each line, and prints their σ about each line's own mean, pooled over both lines. Stage 0 is left out for the reason given above (it runs about 15 ps faster than the others in every sample), and VP carries a 100 pF bench capacitor as the fine stage's decoupled VP will. Each sample also repeats its first stages after a reset and prints the change of stage 1's delay (target_stage_repeat_ps, at most 0.01 ps).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Row
   * - Stage-delay σ, mean over 40 samples
     - 2.53 ps
     - target_stage_sigma, 3.0 ps
   * - Largest repeat change
     - 0.0005 ps
     - target_stage_repeat_ps, 0.01 ps

The stage_shares bench (``benches/stage_shares.py``, product code in ``lilmatch.shares``) splits the spread by device. In a short line of extracted cells it moves the gate of every device of one role by ±10 mV and times the probed stage, which gives each role's sensitivity. It takes each role's input-referred mismatch (σ of I_D over g_m) from 30 copies of the role's device at its operating point in the same sample. A role's share is the product, and the model σ is the root sum of squares of every role on an edge. It runs two mismatch samples at tt, and the worse sample is given.

.. list-table::
   :header-rows: 1

   * - Share
     - Value (ps)
     - Budget (ps)
   * - Followers (two per edge)
     - 2.25
     - 2.4
   * - n starving device
     - 1.18
     - 0.6
   * - p starving device
     - 1.18
     - 0.6
   * - Model σ, every role together
     - 2.94
     - 3.0 (printed only)

The model's 2.64 to 2.94 ps lies above the 2.53 ps measured by stage_mc, because each role is counted at its worst edge and line. As a second method, the bench compares MP2's sensitivity on the rising edge with one over the slew of the internal node at VDD/2 (target_share_hand_check, between 0.667 and 1.5).

Both starving devices miss their 0.6 ps shares, and both are held short by the settling of their virtual rails. A starving device in triode holds its channel charge on the rail it feeds, and the rail recovers after each edge with a time constant that grows as L². With the first layout's long devices (2.5 and 2.55 µm) the rail took about 0.85 ns, so a 2.0 ns pulse was swallowed by the line at tt. At a fixed current the delay spread of a starving device falls as 1/L, while its settling time grows as L², so the two cannot both be met at this current. The total stays within its budget because the larger followers carry their share with room.

Designs tried
~~~~~~~~~~~~~

Five designs of the delay cell were run through the benches above. The first is the layout of the first release. The figures of the first three come from ``signoff sim`` runs of the same benches on scratch builds, with stage_mc on 16-stage lines, and the 2.0 ns figures of designs 1 and 2 are corrected to the 2.05 ns source width. Design 3 gave 2.45 ps on 16-stage lines and 2.53 ps in the release run on 10-stage lines.

.. list-table::
   :header-rows: 1

   * - Design
     - Starving n, p (µm)
     - Followers n, p (µm)
     - line_bias p over cell p
     - Twin n, p (µm)
     - Rise against fall, worst
     - Pulse change, worst
     - Stage σ (samples)
   * - 0, first release
     - 2 × 4.45 × 2.5, 3 × 7.45 × 2.55
     - 3.35, 6.7
     - 1
     - 2.0, 4.0
     - 4.9% (tt)
     - 2.0 ns pulse lost at tt, 3.5 ns −21%
     - 3.60 ps (8)
   * - 1
     - 2 × 5.55 × 2.1, 3 × 5.85 × 1.35
     - 3.35, 6.7
     - 0.75
     - 1.0, 5.0
     - 1.6% (ff 85 °C)
     - −17% (ff 85 °C)
     - 3.04 ps (40)
   * - 2
     - 3 × 4.75 × 1.8, 4 × 5.35 × 1.1
     - 4.7, 9.4
     - 0.6
     - 1.0, 4.0
     - 1.0% (ff 85 °C)
     - −13.7% (ff −40 °C)
     - 2.45 ps (40)
   * - 3, previous cell
     - 3 × 4.75 × 1.8, 4 × 5.35 × 1.1
     - 4.7, 9.4
     - 1
     - 1.0, 5.0
     - 1.0% (ff 85 °C)
     - 6.1% (ff −40 °C)
     - 2.45 ps (40)
   * - 4, dense cell (16750fa)
     - 2 × 5.85 × 1.8, 3 × 5.85 × 1.1
     - 4.7, 9.4
     - 1, a quarter copy
     - MOS capacitors 0.42 × 0.3, 2.4 × 0.3
     - 1.55% (ff −40 °C)
     - 4.7% (ff −40 °C)
     - 2.59 ps (40, 10-stage lines)

Design 4 is the dense redraw. On its way, the tap load at 0.3 µm with the old inverter twin at 0.15 µm left rise and fall 4.4% apart at tt and 7.0% at ff 1.9 V −40 °C, because the twin no longer tracked the load over the corners. Sixteen variants of the twin at 0.3 µm (inverters and MOS capacitors), the quarter line bias and the starving sizes were probed for rise and fall on extracted cells outside sign-off, and three twins were run through the delay bench at four corners (n 0.6 and p 2.0, n 0.6 and p 3.0, n 0.42 and p 2.5 µm, worst 2.28%, 1.83% and 1.67%) before the released 0.42 and 2.4 µm.

Between designs 0 and 3, 22 variants of the starving lengths, the line_bias ratio and the twin were probed for rise and fall at the five corners on extracted cells, outside sign-off. Shorter starving devices removed the pulse loss, larger followers brought the spread under 3 ps, and the line_bias ratio and the twin set the balance of rise and fall. A stronger p starving current (line_bias p at 0.6 of the cell's) held rise and fall within 0.5% but made the input dummy shorten a sharp-edged pulse by up to 160 ps, which design 3 cuts to about 100 ps with the 1:1 bias.

Arbiter
-------

Offset, spread and resolution
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The arbiter_offset bench (``benches/arbiter_offset.sp``) drives four extracted arbiters, each through a pair of extracted delay cells at VC = 0.95 V, with 14 fF on each pin in place of the next stage (315 ps rising slew from 20% to 80% at tt, against 313 ps with a delay cell as the load). It finds each arbiter's offset at its own pins by an 11-step bisection on the source skew over ±51.2 ps (0.05 ps resolution). Two arbiters decide from Q = 0 and two from Q = 1, each preset by a first conversion. The resolution time constant τ comes from the delay of Q at two leads past the balance point.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset, mean (ps)
     - From Q = 0 (ps)
     - From Q = 1 (ps)
     - Larger of the two (row 2.4 ps)
     - τ (row 100 ps)
   * - tt, 1.8 V, 27 °C
     - 0.04
     - −4.18
     - 4.26
     - 4.26
     - 84.8
   * - ss, 1.7 V, −40 °C
     - −2.81
     - −10.43
     - 4.80
     - 10.43
     - 268.4
   * - ss, 1.7 V, 85 °C
     - 0.67
     - −6.93
     - 8.27
     - 8.27
     - 118.0
   * - ff, 1.9 V, −40 °C
     - −0.47
     - −3.07
     - 2.12
     - 3.07
     - 60.9
   * - ff, 1.9 V, 85 °C
     - 0.37
     - −2.11
     - 2.85
     - 2.85
     - 64.8

A positive offset means that A must lead by that much to win. The mean offset (target_arbiter_offset, ±2.4 ps) misses only at ss 1.7 V −40 °C. Over 40 mismatch samples at tt the four arbiters' offsets spread by 8.08 ps on average (target_arbiter_sigma, 2.5 ps), 7.05 ps within one starting state, and τ stays between 82.2 and 85.8 ps. No decision was faulty in any run, and at the two ss corners 26 and 6 of the bisection's decisions settled late and were read from the mutex.

The extracted arbiter's offset depends on the state its last decision left. Deciding from Q = 0 it needs B to lead by a few ps, and from Q = 1 it needs A to lead by a few ps, so each decision favours a change of state. The schematic arbiter shows about 1 ps of this, and presetting only the latch (with .ic) shows about 1.5 ps, so the extracted mutex carries the memory. target_arbiter_state_offset holds the larger of the two states' offsets to 2.4 ps.

The resolution time constant misses 100 ps at both ss corners, where the cross-coupled devices sit near their threshold at the metastable point. A 1 fs lead then needs about 6.9 τ. The two-rank capture of design review R2 reads Q[7] and Q[15] four fast stages (1.56 ns) after their taps, while 6.9 τ alone is 1.54 ns on the dense cells at ss 1.7 V −40 °C (τ = 223.9 ps, target_arbiter_tau), before the filter, the gating, the latch and the output inverter add their delay. The capture instants as written therefore do not leave the built arbiters time to settle at ss 1.7 V −40 °C.

As a second method, the offset at tt was compared with a plain sweep of the source skew in 0.5 ps steps on the same deck, outside sign-off, with the delay cell of design 2 at VC = 1.0 V and 18 fF on each pin: the decision flipped between −4.24 and −3.73 ps from Q = 0 (bisection −3.83 ps) and between 4.09 and 4.61 ps from Q = 1 (bisection 4.20 ps).

Offset shares and the fine stage's current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The arbiter_shares bench (``benches/arbiter_shares.py``) gives each device's share of the offset spread. The arbiter document describes it, with the four designs tried against the spread. These figures come from ``signoff run signoff/vdl_fine.toml`` on commit 47a86a8, whose cells are those of commit 309c41b.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Measured
     - Status
   * - target_arbiter_share_buffer_first
     - tap buffers' first inverters
     - at most 1.5 ps
     - 5.56 to 7.28 ps
     - missed
   * - target_arbiter_share_request
     - mutex request devices
     - at most 1.2 ps
     - 3.70 to 4.88 ps
     - missed
   * - target_arbiter_share_buffer_second
     - tap buffers' second inverters
     - at most 0.9 ps
     - 2.12 to 2.35 ps
     - missed
   * - target_arbiter_share_pair_n
     - cross-coupled n units
     - at most 0.9 ps
     - 1.78 to 2.35 ps
     - missed
   * - target_arbiter_share_model_sigma
     - all roles (stretch)
     - at most 2.5 ps
     - 7.86 to 8.75 ps
     - printed
   * - target_arbiter_share_hand_check
     - sensitivity against the slope of A
     - 0.667 to 1.5
     - 1.22 to 1.49
     - met
   * - target_model_inl_yield
     - edge model at the measured sigmas
     - at least 0.95
     - 0.787
     - missed
   * - target_model_dnl_yield
     - edge model at the measured sigmas
     - at least 0.90
     - 0.017
     - missed

The two model rows are the project's own and are judged after the sign-off run by ``python3 -m lilmatch.model_yield``, which reads the stage_mc and arbiter_offset figures of all 40 samples of that run (2.589 and 8.376 ps), draws 20,000 curves with seed 1 and compares the yields with the rows. A missed row must stand in ``signoff/pending`` as a ``lilmatch:miss:`` row. The DNL row asks more than the specification, which holds DNL at nominal only.

The current is that of the supply_cells bench in the same run, at ΔT = 8.5 LSB, and the charge is that current times the 6.25 ns conversion period.

.. list-table::
   :header-rows: 1

   * - Group
     - Current (mA)
     - Charge per conversion
     - Per cell
   * - Delay cells (36)
     - 0.966
     - 6.04 pC
     - 168 fC
   * - Arbiters (16)
     - 0.715
     - 4.47 pC
     - 279 fC
   * - Line bias (2)
     - 0.059
     - 0.37 pC
     - 183 fC
   * - Total
     - 1.739
     - 10.87 pC
     -

The total lies over the specification's 1.5 mA for the whole fine stage before the block's tap wires (about 4 fF on each of 32 taps, some 0.04 mA) are added, and over the project's 1.0 mA row. The delay cells' charge is mostly their followers' gates, which the stage-delay spread sizes, and the arbiters' is mostly the request and mutex nets, which switch in every conversion. Of the designs tried against the spread, design 1 drew 1.717 mA and design 4 1.81 to 1.84 mA.

Decisions under pulses
~~~~~~~~~~~~~~~~~~~~~~

The arbiter_pulses bench (``benches/arbiter_pulses.sp``, design review R1) sends pulse pairs of 2.0/2.0, 3.5/2.0 and 2.0/3.5 ns with leads of ±1, ±25, ±100 and ±390 ps, two conversions per transient so that each decision starts from the opposite state, and reads Q after both pulses have fallen. target_arbiter_wrong holds the count of wrong decisions at 0.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss −40 °C
     - ss 85 °C
     - ff −40 °C
     - ff 85 °C
   * - Wrong decisions of 24
     - 0
     - 4
     - 0
     - 0
     - 0

At ss 1.7 V −40 °C the four wrong decisions all have leads of 1 ps, which lie inside that corner's state-dependent offset. The same four stand as a listed miss of ``tests/test_arbiter.py``.

Tap loading
~~~~~~~~~~~

The tap_kick bench (``benches/tap_kick.sp``, design review R3) runs two segments of extracted cells at VC = 0.95 V, each an input dummy, stage k, stage k + 1 and an output dummy, with tap k of one segment on input A of an extracted arbiter and tap k of the other on input B. It sweeps the lead from −400 to +400 ps and prints the largest move of stage k + 1's delay on either segment and edge (target_tap_kick_ps, at most 0.1 ps). Halving its 2 ps step moved the figure by 0.0013 ps.

.. list-table:: Largest move of stage k + 1 over the sweep (ps)
   :header-rows: 1

   * - Corner
     - A side, rise
     - A side, fall
     - B side, rise
     - B side, fall
   * - tt, 1.8 V, 27 °C
     - 0.006
     - 0.029
     - 0.070
     - 0.495
   * - ss, 1.7 V, −40 °C
     - 0.010
     - 0.009
     - 0.096
     - 0.487
   * - ss, 1.7 V, 85 °C
     - 0.014
     - 0.017
     - 0.114
     - 0.406
   * - ff, 1.9 V, −40 °C
     - 0.002
     - 0.016
     - 0.034
     - 0.500
   * - ff, 1.9 V, 85 °C
     - 0.006
     - 0.014
     - 0.074
     - 0.501

The A side stays within 0.03 ps, which shows that the tap_buffer does its job. The B side's falling edge moves by about 0.5 ps, because the extracted arbiter's B input wire couples to the latch inputs (0.73 fF to rn and 0.08 fF to sn, against 1e-18 F between A and ra): when the leading pulse falls first, the mutex hands its grant over and sn rises while B falls. The compact arbiter of the next step must route B away from them.

Without the buffers the same sweep moves the next stage by 2.18 ps (``tests/test_tap_kick.py``, on the schematic cells at tt, with the arbiter's tap_buffers replaced by wires). That case is kept as a listed miss, because it shows why the buffers are there. The buffered schematic arbiter moves it by 0.0165 ps.

Statistical edge model
----------------------

The INL yield of the fine stage depends mainly on two spreads, the stage-delay σ of the delay cell (budget 3 ps) and the time-offset σ of the arbiter (budget 2.5 ps). ``lilmatch.edge_model`` draws the 16 code edges many times from these two spreads and reports the share of curves that meet the specification's windows. Sign-off does not run the model. It gives the yield that the budgets promise, and transfer_mc measures the yield of the extracted stage.

Each draw takes 16 slow and 16 fast stage delays, each normal about its nominal (t_s = 415.039 ps, t_f = 390.625 ps) with σ_stage. It also takes the two input dummies, both nominal t_f because both are biased from VCF, with the same σ, and 16 arbiter offsets, normal about the systematic offset with σ_arbiter. Code edge k, measured from the START and STOP pins, is then

.. math::

   e_k = (d_s - d_f) + \sum_{i=0}^{k} (t_{s,i} - t_{f,i}) + o_k

The dummies and the systematic offset move every edge alike, so they change the position of code 0 but cancel in the LSB, the DNL and the end-point INL. numpy's ``default_rng`` draws the terms in a fixed order, so the same seed always gives the same curves.

Transfer analysis
~~~~~~~~~~~~~~~~~

``transfer(edges)`` analyses one set of 16 edges (ps). The model uses the same arithmetic on every draw, and you can call it on edges measured by a bench. It raises ``InputError`` for a count other than 16, for a value that is not a finite number, and for edges whose LSB is not positive.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - lsb_ps
     - (e_15 − e_0) / 15
   * - dnl_lsb
     - largest \|DNL_k\| over k = 1 to 15, where DNL_k = (e_k − e_(k−1)) / LSB − 1
   * - inl_max_lsb, inl_min_lsb
     - greatest and least INL_k = (e_k − e_0) / LSB − k over k = 0 to 15
   * - inl_in_window
     - 1 when every INL lies within −1.5 and +1.0 LSB, both bounds included
   * - dnl_in_window
     - 1 when every \|DNL\| is 0.55 LSB or less
   * - lsb_in_window
     - 1 when the LSB lies within 20.74 and 28.06 ps

The windows are held in the ``Windows`` record, whose defaults are the rows lsb, dnl, inl_high and inl_low of ``signoff/vdl_fine.limits.toml``. A test compares the two, so a change to either shows up at once. The comparisons carry no tolerance.

Running the model
~~~~~~~~~~~~~~~~~

You run the model on a TOML file::

   python3 -m lilmatch.edge_model tests/cases/edge_model_plan.toml

A ``[model]`` table holds one model point. Each ``[[case]]`` entry is a further point that takes any key it does not set from ``[model]``, and a file with cases prints a table as well as the figures.

.. list-table::
   :header-rows: 1

   * - Key
     - Unit
     - Description
   * - sigma_stage_ps
     - ps
     - σ of every stage delay, both lines and both input dummies
   * - sigma_arbiter_ps
     - ps
     - σ of every arbiter's time offset
   * - offset_ps
     - ps
     - systematic arbiter offset, 0 when left out
   * - draws
     -
     - number of drawn curves, at least 1
   * - seed
     -
     - seed of the generator, 0 or more
   * - name
     -
     - case name (letters, digits and underscores), used as the prefix of its figures

A missing file, text that is not TOML, a missing, unknown or non-numeric key, a negative σ or fewer than one draw ends the run with exit code 2 before anything is drawn. The figures are printed as ``name = number`` lines, prefixed by the case name when the file has cases.

.. list-table::
   :header-rows: 1

   * - Figure
     - Description
   * - inl_yield
     - share of curves with inl_in_window = 1 (the specification's inl_yield)
   * - dnl_yield
     - share of curves with dnl_in_window = 1
   * - both_yield
     - share of curves that meet both windows
   * - inl_worst_mean_lsb, inl_worst_p99_lsb
     - mean and 99th percentile over the draws of each curve's largest \|INL\|
   * - dnl_worst_mean_lsb, dnl_worst_p99_lsb
     - the same for \|DNL\|
   * - lsb_mean_ps
     - mean LSB of the drawn curves

A run of 20,000 draws takes well under a second.

Yields at the budgets
~~~~~~~~~~~~~~~~~~~~~

These figures come from ``python3 -m lilmatch.edge_model tests/cases/edge_model_plan.toml`` (20,000 draws, seed 1). The plan's column gives the yields that the architecture quotes for the same points.

.. list-table::
   :header-rows: 1

   * - σ_stage (ps)
     - σ_arbiter (ps)
     - inl_yield
     - Plan
     - dnl_yield
     - both_yield
     - 99th percentile of worst \|INL\| (LSB)
     - 99th percentile of worst \|DNL\| (LSB)
   * - 3.0
     - 2.5
     - 0.9888
     - 0.987
     - 0.8206
     - 0.8152
     - 1.09
     - 0.75
   * - 3.0
     - 4.9
     - 0.9501
     - 0.95
     - 0.2617
     - 0.2585
     - 1.31
     - 1.13
   * - 4.0
     - 4.9
     - 0.8764
     - 0.87
     - 0.1592
     - 0.1542
     - 1.58
     - 1.25

The model agrees with the plan within 0.7 points. Over ten seeds (1 to 10) the INL yield at the three points was 0.9879, 0.9501 and 0.8736 on average, with a spread of 0.0007, 0.0015 and 0.0028.

The next figures come from ``python3 -m lilmatch.edge_model tests/cases/edge_model_sweep.toml`` (20,000 draws, seed 1, σ_arbiter = 2.5 ps).

.. list-table::
   :header-rows: 1

   * - σ_stage (ps)
     - inl_yield
     - dnl_yield
   * - 2.0
     - 0.9997
     - 0.9605
   * - 3.0
     - 0.9888
     - 0.8206
   * - 3.5
     - 0.9694
     - 0.6953
   * - 4.0
     - 0.9375
     - 0.5577
   * - 4.5
     - 0.8966
     - 0.4222
   * - 5.0
     - 0.8461
     - 0.3031

With the arbiter at its budget, the inl_yield row (0.9) holds up to a stage-delay σ of about 4.4 ps. The DNL window is far tighter under mismatch. At the two budgets only 82% of the curves keep every \|DNL\| within 0.55 LSB, because each code width carries two stage delays and two arbiter offsets (σ of 5.5 ps, 0.23 LSB) and the window must hold for 15 codes. Note that the dnl row is held by the transfer bench at the corners, without mismatch, so dnl_yield is not a sign-off figure.

Yields of the measured cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These figures come from ``python3 -m lilmatch.edge_model tests/cases/edge_model_measured.toml`` (20,000 draws, seed 1), with the spreads that ``signoff run signoff/vdl_fine.toml`` measured on commit c154f27: σ_stage = 2.53 ps from stage_mc, and σ_arbiter = 8.08 ps from arbiter_offset (7.05 ps within one starting state).

.. list-table::
   :header-rows: 1

   * - Case
     - σ_stage (ps)
     - σ_arbiter (ps)
     - inl_yield
     - dnl_yield
   * - budget
     - 3.0
     - 2.5
     - 0.9888
     - 0.8206
   * - measured
     - 2.53
     - 8.08
     - 0.8134
     - 0.0233
   * - measured, within one state
     - 2.53
     - 7.05
     - 0.8834
     - 0.0584
   * - measured cell, arbiter at budget
     - 2.53
     - 2.5
     - 0.9978
     - 0.9060

The delay cell now leaves room in the INL yield (0.998 with the arbiter at its budget), but the arbiter's measured spread would bring the fine stage under the 0.9 row. The arbiter's spread and its state-dependent offset are therefore the first things the compact arbiter must fix.

Checks
~~~~~~

``tests/test_edge_model.py`` runs in about 3 s. It places edges just inside and just past each window, picks the worst code from unequal values in both orders, and requires every bad input above to fail. Its hand-built edges use a 25 ps LSB, because every edge and quotient is then exact in binary, and at 24.414 ps an INL of exactly 1.0 can come out one rounding step over the bound.

As a second method, the test compares the drawn variance of INL_k · LSB at 20,000 draws with a hand calculation at k = 1, 4, 7, 11 and 14, within 5%. With σ_arbiter = 0 the curve is a Brownian bridge over 15 steps, with a variance of 2 σ_stage² k (15 − k) / 15. With σ_stage = 0 it is o_k − o_0 − (k / 15)(o_15 − o_0), with a variance of σ_arbiter² (1 + (1 − k/15)² + (k/15)²). The first edge must have a variance of 4 σ_stage², which counts both dummies. The test also holds the INL yield at the three budget points within 2 points of the plan's figures.

Checks of the decks
-------------------

The figures that the decks compute in their control scripts (worsts, interpolations, counts and spreads) are tested in ``tests/test_bench_logic.py`` without the kit's models. The test runs the delay, stage_mc, tap_kick and arbiter_pulses decks on stand-in cells built from ideal elements, whose rise and fall delays, stage spreads, decision-dependent delays and arbiter offsets it sets exactly, and compares every figure with the value worked out from the stand-in. It covers unequal values in both orders wherever a deck picks a worst, a lost edge and a line that never switches (each must end in a failing figure or a failed run), and a case on each side of a row where a deck compares with one. Two faults of the delay deck were found this way and mended: with an edge lost at the top of the range, range_fast_margin came from the other edge alone and wrong_steps read 0. The arbiter_offset, replica, repeat and stage_shares decks are not covered by it. The stage_shares arithmetic and its role finder have tests of their own (``tests/test_shares.py``).

Run time of the decks
---------------------

Every deck was timed on one core (``taskset -c N ngspice -b run.sp`` in a copy of its run folder from the signoff runs of vdl_fine and primitives on commit c154f27, seven decks at a time on seven cores). The stage_shares bench is a script, and it was timed whole with ``taskset``. One run is one corner or one mismatch sample, and the runs are those of one ``signoff run``.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Bench
     - One run at tt (s)
     - Runs
     - Core-minutes
   * - vdl_fine
     - replica (3 secant steps at tt)
     - 96.4
     - 5
     - 8.0
   * - vdl_fine
     - repeat
     - 4.4
     - 3
     - 0.2
   * - vdl_fine
     - delay
     - 149.9
     - 5
     - 12.5
   * - vdl_fine
     - stage_mc
     - 21.3
     - 40
     - 14.2
   * - vdl_fine
     - stage_shares
     - 47.2
     - 2
     - 1.6
   * - vdl_fine
     - tap_kick
     - 48.4
     - 5
     - 4.0
   * - vdl_fine
     - arbiter_offset (corner, sample)
     - 25.9, 29.4
     - 5 + 40
     - 21.8
   * - vdl_fine
     - arbiter_pulses
     - 9.6
     - 5
     - 0.8
   * - primitives
     - delay_row
     - 36.4
     - 3
     - 1.8
   * - primitives
     - pair_offset, mirror_ratio, pnp_array, res_pair
     - 0.2 to 0.9
     - 3 each
     - 0.1

The whole ``signoff run signoff/vdl_fine.toml`` on commit c154f27 took 8 min 21 s on eight cores and 64.3 core-minutes (user time), and ``signoff run signoff/primitives.toml`` took 50 s and 3.1 core-minutes. The plan's budget is 100 core-minutes for all of CI and 75 s on one core for each transfer_mc sample. No deck is over a budget of its own, and the characterisation benches leave about 25 core-minutes for the tests, the primitives and the fine stage's benches. ``.ci/run`` on a clean clone of commit 3cca2d7 took 1026 s on eight cores and 2646 s on two (``taskset -c 0,1``), where the 60-minute limit and the plan's 55 minutes on two cores hold.

Two decks came with the dense cells. supply_cells took 63 to 67 s of user time per ΔT on one core (``taskset``, measured on the cells of commit c4de7fe), three runs, about 3.3 core-minutes. arbiter_pairs reads a netlist and takes 0.2 s. The whole ``signoff run signoff/vdl_fine.toml`` took 529 s on eight cores on commit 16750fa (54.4 core-minutes of user time in a run of the same tree before the bench voltages were set to the new lock) and 541 s on six cores (``taskset -c 2-7``) on commit bf7a341, and ``signoff run signoff/primitives.toml`` took 31 s. ``.ci/run`` on a clean clone took 1930 s on two cores (``taskset -c 0,1``, commit bf7a341) and 739 s on eight (commit 4cc0628, which changes only documents and the tests' extraction helper), inside the 60-minute limit and the plan's 55 minutes on two cores.

The arbiter_shares bench took 21 to 25 s at each corner, where it measures only the hand check, and 250 and 252 s in each of its two samples (28 ngspice runs of up to eight arbiters, 469 arbiter transients), about 10.5 core-minutes in all. The whole ``signoff run signoff/vdl_fine.toml`` took 10 min 26 s on eight cores and 58.7 core-minutes of user time on commit 47a86a8.

The transfer and edges benches of the fine stage came next (the fine-stage document gives their run times). In the CI run of commit ff038bd on eight cores, the fine stage's spec check took 970 s and its faults check 551 s, with the two transfer faults, and ``.ci/run`` took 2068 s. The whole ``signoff run signoff/vdl_fine.toml`` beside the sweep and other runs (commit ff038bd's working tree) took 104 core-minutes of user time, so CI is now over the plan's 100 core-minutes.

Note that this will not hold once the fine stage's transfer_mc runs 40 samples at up to 75 s each (50 core-minutes). stage_mc was cut from two 16-stage lines to two 10-stage lines, which halved its samples (41.6 s to 21.3 s), and the rest of the 100 core-minutes must come from arbiter_offset's samples (about 20 core-minutes), which the compact arbiter's bench can take over, or from fewer characterisation samples once transfer_mc measures the same spreads on the whole stage.
