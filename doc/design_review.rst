Design review findings
======================

This table lists findings R1 to R9 of the design review of the plan, and R10 to R12 of its second reading. For each finding it gives the failing case, the fix now in the design and the test or run that covers it. Where that test or run does not exist yet, the table names the step that brings it, numbered as in the order of work of the lilmatch architecture. When you add a bench row, a planted fault or a test that covers a finding, replace the step in the same change with the name of that row, fault or test. Never name anything here as covering a finding before it runs.

.. list-table::
   :header-rows: 1
   :widths: 14 8 30 26 22

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1. The arbiter latch takes the mutex hand-over as a new decision
     - serious
     - With equal pulse widths, the input that rose first also falls first, and the NAND2 mutex then grants the other side for the length of the lead. At tt with ΔT = 1.5 LSB and 2.5 ns pulses, arbiters 5 to 15 are set when STOP falls 110 to 354 ps before START, so the word reads 12 to 15 ones instead of 1.
     - The SR latch takes a grant only while both requests are high. Its set input is NAND3(grant_A, A_buffered, B_buffered) and its reset input is NAND3(grant_B, A_buffered, B_buffered). The request path to this gating must be faster than the NAND and filter path at every corner. The gated latch is part of the arbiter from step 1.
     - Step 1: tests/test_arbiter.py runs pulse pairs of 2.0 and 3.5 ns with leads of ±1, ±25, ±100 and ±390 ps, each decision starting from the opposite latch state, on the schematic at tt and on the extracted arbiter at every locked corner. No decision is wrong, except 4 of 24 at ss 1.7 V −40 °C with ±1 ps leads, a listed miss. The arbiter_pulses bench runs the same cases on the extracted arbiter under signoff, and target_arbiter_wrong holds the count at 0: 0 at four corners and 4 at ss 1.7 V −40 °C, an open row (characterisation document). Step 4: code_errors in the supply bench at tt and both extreme corners, and the fault latch_ungated, which must fail code_errors.
   * - R2. At one conversion per 6.25 ns no single readout window exists
     - serious
     - When locked, the slow line is 16 t_s = T_CLK + t_f = 6640.6 ps long, so the last arbiter of one conversion settles while the first arbiter of the next can already change. With ΔT = 15.5 LSB followed by 0.5 LSB, the common window is at most 24.4 ps, less the settling time of an arbiter 12 ps from its edge.
     - The word is read in two ranks from DLL phases that track the lock. Q[7:0] is captured 13 fast stages after STOP and retimed to the second capture, and Q[15:8] is captured 21 fast stages after STOP.
     - Step 4: code_errors in the supply bench, which runs the worst pairs back to back and reads the word in two ranks. These instants read Q[7] and Q[15] 1.56 ns after their taps, too soon for the built arbiters to settle at ss 1.7 V −40 °C, where 6.9 τ is 1.54 ns (Characterisation of the central cells, Offset, spread and resolution).
   * - R3. An unbuffered arbiter input makes the next stage's delay depend on the decision
     - serious
     - A NAND2 input on a tap node draws a different charge when its output falls. In two probes the next tap moved by 3.0 ps at a 1 LSB lead and 13.7 ps at 16 LSB, and by 1.8 to 11 ps over four device sizes. Near edge k this shift adds to the real LSB and passes the +15% row at 4.3 ps, yet method A and the replica lock cannot see it.
     - Each tap drives its arbiter through a tap_buffer of two inverters, identical on both lines, and the replica carries the same buffer. With the buffer the next tap stayed within 0.02 ps over the whole sweep. The tap_buffer cell and the replica's buffer load on every tap exist from step 1.
     - The tap_kick bench sweeps the other input's lead from −400 to +400 ps on the extracted cells, and target_tap_kick_ps holds the next stage's move to 0.1 ps. On the dense cells of commit bf7a341 both sides move by 0.034 to 0.054 ps, and the row passes. The first layout's STOP side moved by 0.41 to 0.50 ps, because its B input coupled to the latch inputs. ``tests/test_tap_kick.py`` keeps the unbuffered arbiter as a listed case (2.18 ps at tt on the schematic). Step 4: kick_ps in the edges bench (at most 0.5 ps), method A against method B within 3 ps at edges 0, 7 and 15, and the fault taps_unbuffered, which must fail the kick row.
   * - R4. Input dummies on their own row's control shift every edge by one LSB
     - serious
     - With each input dummy on its own line's control, the slow dummy delays START by 415.0 ps and the fast dummy delays STOP by 390.6 ps, so the lead at stage 0 is ΔT − 24.4 ps. Edge k moves to (k + 2) LSB, code 0 becomes two LSB wide and code 15 needs ΔT ≥ 16 LSB. LSB, DNL and end-point INL all hide this shift.
     - Both input dummies take VCF, and method A counts from the pins.
     - The fine stage's layout (``lilmatch.blocks.vdl_fine``) takes VCF and VPF to both input dummies and the end dummies beside them on each row's second control pair, and LVS against the schematic, where both input dummies take VCF, passes (``signoff run signoff/vdl_fine.toml`` on commit 4994745). tests/test_vdl_fine_convert.py reads codes 0, 8 and 15 at 0.5, 8.5 and 15.5 LSB from the pins on the extracted block at its own lock. Step 4: code0_width_lsb (1 ± 0.5 LSB) and carry_edge_lsb (16 ± 0.5 LSB) in the edges bench, measured from the pins by method B.
   * - R5. A PTAT start current on res_xhigh_po starts the DLL outside its capture range
     - serious
     - With tc1 = −1.47e-3 − 5e-7 · rs (about −2.5e-3/K), a ΔV_BE/R start current is 0.57 of typical at −40 °C with high resistors and 1.6 at 85 °C with low ones. The fast line then starts at 1.76 and 0.62 T_CLK, outside both a nearest-edge window (0.5 to 1.5 T_CLK) and a PFD window (1 to 2 T_CLK). A lock at 2 T_CLK doubles the LSB.
     - The start current is a weighted sum of ΔV_BE/R and V_BE/R currents, held so that 16 t_f at VCF0 lies between 0.7 and 1.4 T_CLK at every corner. A lock check on fast tap 8 forces VCF back to VCF0.
     - The bandgap's start_ratio row (0.7 to 1.4 at every locked corner, resistor corners included), 0.83 to 1.13 on the extracted cell in ``signoff run signoff/bandgap.toml`` on the sizes and benches of 3e66d51, with start_ok from 0 V on a 0.1 µs and a 10 µs supply ramp, the fault startup_removed, and the rows target_mc_start_ratio and target_mc_start_ratio_corners over ten mismatch samples at tt and at three outer corners (bandgap document, which also gives the schematic's larger spread). Step 6: the dual DLL schematic run from power-up at ss cold with high resistors, ff hot with low resistors, and tt.
   * - R6. CI does not fit 60 minutes on two cores
     - serious
     - Every corner and each of the 40 mismatch samples is its own ngspice run with a 9 s model load. At 2.25 minutes or more per transfer run, transfer alone needs at least 112 core-minutes, without extraction, DRC, LVS or the planted faults.
     - Mismatch samples use their own bench, transfer_mc, which starts from the tt lock voltages and takes at most two secant steps. Both replicas share one transient per step, and every bench uses the largest time step that passes the halving test. Deck run times are measured on the extracted cells and kept in the budget table. The target is 100 core-minutes.
     - Step 1: the single-core run time of the replica deck at tt on the extracted cells, 114.7 s for 8 secant steps on commit 51771cb, and ``.ci/run`` on a clean clone pinned to two cores (``taskset -c 0,1``), 667 s on commit e3d14b6 against 381 s on eight cores. Step 2 (the primitives): 623 s on two cores against 441 s on eight, on commit 2d37ae3, of which signoff/primitives.toml took 69 s and 38 s. Each later step repeats the two-core run. Step 3 (characterisation): 2646 s on two cores against 1026 s on eight, on commit 3cca2d7, of which signoff/vdl_fine.toml took 2035 s and 527 s, and the single-core time of every deck in the characterisation document, where the stage spread lines were cut to ten stages to halve that bench. The compact cells: 1930 s on two cores on commit bf7a341, of which the tests took 354 s, signoff/vdl_fine.toml 1497 s and signoff/primitives.toml 64 s, and 739 s on eight cores on commit 4cc0628, which changes only documents and the tests' extraction helper. The transfer curve (step 4, without transfer_mc) and the bandgap (step 5): 3899 s on two cores on commit 24d8e6d, where ``make check`` runs the tests beside the sign-off (tests 1151 s, signoff/vdl_fine.toml 3526 s, signoff/primitives.toml 58 s, signoff/bandgap.toml 296 s), against 2244 s on four cores, and 4526 s on two cores on bc016ee with the tests run first. This misses the 55 minutes on two cores. Most of it goes to the edges bench, which repeats method A at three corners before its block transients, to the 40 mismatch samples of stage_mc and arbiter_offset, and to the two transfer faults, which rerun the transfer bench at every corner. Step 4: transfer_mc and its run time.
   * - R7. The lock search has no range limit and no failing outcome
     - moderate
     - At ss, 1.7 V and −40 °C the VP branch leaves saturation above VCF ≈ 1.08 V, and a secant step on the flattened curve can go past VDD, where an ideal source still applies it. A search that stops 40 ps short gives LSB = 21.9 ps, which passes the ±15% row with DNL and INL unchanged.
     - The search stays inside the charge pump's output range and prints both residuals and both control voltages. Locked rows hold both residuals within 0.5 ps, and a search that runs out of steps or range leaves a failing figure.
     - Step 1: the replica bench, whose secant search on VC is limited to 0.3 V to VDD − 0.3 V, and the rows target_replica_*, which hold the residuals within 0.5 ps and the voltages inside that range. Step 4: the lock_fast and lock_slow rows, and the fault lock_one_step, which must fail lock_slow.
   * - R8. The supply-current hand check used power instead of current
     - moderate
     - C · V² · f is a power. For 2.16 pF at 160 MHz and 1.8 V it gives 1.12 where the current is 0.62 mA, so a bench that counts the current twice would agree with it within 11%.
     - The hand figure is f · VDD times the switched capacitance, plus the bias-branch currents.
     - The supply_cells bench, which assembles the fine stage from the extracted cells, and the row target_supply_hand_ratio, which holds its current within 25% of that hand figure (``lilmatch.supply_hand``, 1.009 at 8.5 LSB on commit bf7a341, with 1.739 mA measured). ``tests/test_supply_hand.py`` fails a figure that counts VDD twice. Step 4: idd_ma from the supply bench against the same hand figure within 25% at tt.
   * - R9. Two followers per stage already exceed the stage-delay share at 10 mV
     - moderate
     - A rising edge passes two follower thresholds in each stage, so 10 mV of threshold mismatch at 4.5 mV/ps costs 3.1 ps before the starving devices are counted. The INL row still passes (98.2% modelled yield), but the 3 ps share is missed.
     - The share is split as 2.4 ps for the followers and 0.6 ps for each starving device, and lilmatch.sizing sizes both from the kit's matching constants. The followers run at L = 0.15 µm with at least 0.5 µm² of gate each (now 4.7 × 0.15 µm n and 9.4 × 0.15 µm p, from the measured matching), because a pfet at L = 0.5 µm cannot pass the starving current at 1.7 V. The reason is given in the delay-cell document.
     - The stage_mc bench measures the stage-delay σ over 40 samples (target_stage_sigma, 3 ps), and the stage_shares bench splits it by device. The followers were grown to 4.7 and 9.4 µm, because the short devices matched 1.5 to 1.8 times worse than A_VT, and the σ is within its row (characterisation document). Step 4: stage_sigma_ps from transfer_mc.
   * - R10. The fine code was joined to the coarse count instead of taken from it
     - serious
     - STOP is the phase that follows the input edge, so the input lies ΔT before that phase. For phase 5 (80 LSB) and ΔT = 100 ps (code 4) the word must be 76, but joining the two counts gives 84. An input 393 ps before phase 5 (code 16) must read 64, and a carry gives 96.
     - The converter's word is (16 · p − code) modulo 256, and code 16 borrows from the coarse count. Code 16 of phase p and code 0 of phase p − 1 then give the same word, which leaves one code of redundancy for a late sampler decision.
     - Step 6: the encoder's tests with input times on both sides of every phase boundary. Until then the rule stands in the pending rows lilmatch:model:encoder and lilmatch:test:encoder_icarus.
   * - R11. STOP must be an edge that has already been selected, and START must wait for it
     - serious
     - The sampler knows which phase follows the input only after that phase has passed, so the selected edge itself can never be STOP. Passing the next edge of that phase without delaying START makes ΔT about 6.26 ns, after START has fallen, so the arbiters keep the old word. Taking STOP from a flop output adds its delay instead (300 ps is 12 LSB).
     - STOP is the next edge of the selected phase, and START passes one period of delay (16 delay cells on VCF) and a replica of the select gate. The mismatch of that path is an offset of the fine stage.
     - Step 6: the dual DLL and sampler schematic bench at three corners. Until then the rule stands in the pending row lilmatch:schematic:dual_dll.
   * - R12. A reset in plain ngspice draws new mismatch
     - serious
     - A sample's lock steps, transfer run and offset bisection would each see other devices, so a 6 ps arbiter spread could bisect to about 4.3 ps and pass. In plain ngspice with the kit's tt_mm section and a fixed rndseed, three extracted delay cells at tt moved by 10.5 ps between a first run, a run after reset and a run after alterparam and reset.
     - Mismatch benches run under signoff, which keeps a sample's mismatch across alterparam and reset, and each prints the change of one delay between identical runs of a sample. A deck run outside signoff uses no reset within a sample.
     - The row target_repeat_ps of signoff/vdl_fine.toml (benches/repeat.sp, three samples at tt, at most 0.01 ps), which gave 0.0003 ps on two samples with ``signoff sim``. tests/test_repeat.py runs the same deck in plain ngspice with tt_mm and requires more than 0.01 ps, so the figure is shown able to fail. Steps 3 and 4 add repeat_ps to the delay-cell, arbiter and transfer_mc mismatch benches.
