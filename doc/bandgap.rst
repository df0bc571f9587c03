=================
Bandgap bias cell
=================

The bandgap cell sits beside the fine stage and gives the two delay lines their starting control voltages. Its core is a Banba-type bandgap. Two equal p copies of one current I feed a 1:8 pair of pnp_05v5 diodes through level-shift resistors, an op-amp with an n-type input pair holds the two level-shifted nodes equal, and the sum of a ΔV_BE/R1 and a V_BE/R3 current sets I. Copies of I in the ratio 17:16 flow into two diode-connected nfets and give VCF0 and VCS0, so that both lines start near lock. A third copy into R4 gives VREF. The cell is drawn from the sizes in ``lilmatch.cells.bandgap.Sizes`` by ``python3 -m lilmatch.blocks.bandgap``, and every figure below is from its extracted netlist unless a column says otherwise.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - VREF
     - met3
     - reference, R4 · I (about 1.23 V), decoupled by 16 n units of 4/4 µm
   * - VCF0
     - met3
     - initial control voltage of the fast line, 17 units of I into two 0.85/1.8 µm diodes
   * - VCS0
     - met3
     - initial control voltage of the slow line, 16 units of I into two 0.85/1.8 µm diodes
   * - VDD
     - met1
     - 1.7 to 1.9 V, on the p bank's n-tap ring
   * - VSS
     - met1
     - ground, on the outer p-tap ring

VCF0 and VCS0 are diode nodes, so the DLL's charge pumps can take over from them. The start current is meant for the fine stage's line_bias inputs, and the start bench loads VCF0 with exactly that (a line_bias and 18 delay cells).

Design
------

With the op-amp holding NA = NB and equal currents through equal level-shift resistors, X = Y, and

    I_Q1 = I − V_X / R3A,  I_Q8 = I − V_X / R3B,  V_T ln(8 I_Q1 / I_Q8) = I_Q8 · R1,

so I = ΔV_BE / R1 + V_BE / R3B and VREF = R4 · I. R3B is three strips shorter than R3A, so that while both pnp are still off at power-up the op-amp sees NB below NA and drives the core up. With equal R3 the extracted cell had a dead zone there (X = Y = I · R3, no error signal) and the start-up oscillated. R3B also sets the V_BE weight in VREF. With 22 strips VREF rose by 10 mV from −40 to 85 °C, and with 21 it bows by about 4 mV.

.. list-table::
   :header-rows: 1

   * - Devices
     - Role
     - Size (µm)
     - Units
   * - MPA, MPB
     - core branches
     - pfet 3/2
     - 2 each
   * - MPR
     - reference branch
     - pfet 3/2
     - 2
   * - MPF, MPS
     - start outputs to VCF0 and VCS0
     - pfet 3/2
     - 17 and 16
   * - MPT
     - tail bias branch
     - pfet 3/2
     - 4
   * - MPL1, MPL2
     - op-amp load mirror
     - pfet 3/2
     - 2 each
   * - MPC
     - gate line to VDD
     - pfet 3/2
     - 16
   * - MN1, MN2
     - op-amp input pair (NB, NA)
     - nfet 4/1
     - 2 each
   * - MNT, MND
     - op-amp tail and its diode
     - nfet 2/2
     - 4 each
   * - MNF, MNS
     - output diodes, interleaved ABBA
     - nfet 0.85/1.8
     - 2 each
   * - MSP1, MSP2, MSN, MSS
     - start-up inverter on NA and its pull-down on G
     - pfet 0.42/4, nfet 0.42/1, nfet 0.42/8
     - 1 each
   * - MNC
     - VREF decoupling
     - nfet 4/4
     - 16
   * - Q1, Q8
     - V_BE of one and of eight units
     - pnp_05v5 W3p40L3p40
     - 1 and 8
   * - RLA, RLB
     - level shift, NA to X and NB to Y
     - res_xhigh_po 0.69 × 8
     - 4 each
   * - R1
     - ΔV_BE resistor, Y to E8
     - res_xhigh_po 0.69 × 8
     - 2
   * - R3A, R3B
     - V_BE resistors, X and Y to VSS
     - res_xhigh_po 0.69 × 8
     - 24 and 21
   * - R4
     - VREF to VSS
     - res_xhigh_po 0.69 × 8
     - 20

Every resistor is built from the strip of the large res_pair primitive (res_xhigh_po 0.69 × 8 µm), whose two four-strip devices differed by 1.63% σ against 3.25% for the small 0.35 × 4 µm strip (primitives document). Scaled by strip count from that figure, R1 with its two strips carries about 1.6% σ, the largest of the resistors and small against the core pair's share below. Every p copy is one unit of the same pfet, so each ratio is a unit count. The level shift turns any difference of the two core currents into an offset at the op-amp's inputs, RLA · ΔI, which R1 then sees against ΔV_BE. The p unit is 3/2 µm, with 1.5 times the area of the earlier 2/2 and 30 mV less overdrive. Longer units match better but need more gate drive, which lowers the gate line, and the op-amp pair, whose drains sit on that line, cannot give it up at ss 1.7 V −40 °C (see Designs tried).

The start-up is an inverter on NA, with two 0.42/4 µm p devices in series to keep its current small, driving MSS, which pulls the gate line G down while NA is low. Once the core runs, NA sits about 0.9 V above VSS, the inverter's output SU falls to within 6 mV of VSS (row target_start_released, at most 0.1 V) and MSS is off. The inverter itself still draws 4 to 122 nA (see Open items). The whole cell draws 57 µA at tt, 1.8 V, 27 °C in an operating point of its schematic.

The layout is described in the README. The cell measures 135.2 × 100.5 µm (13,589 µm²). The extracted netlist carries capacitance only (``parasitics = "c"``), because Magic's resistance extraction runs the eight E8 emitters and the output diodes' drains through diffusion, where the metal joins them in a few ohms.

Benches
-------

Every bench guides its first operating point with a node set at the running state, so each also has to show that this state is the one reached from 0 V.

.. list-table::
   :header-rows: 1

   * - Bench
     - Deck
     - Figures
   * - start
     - ``benches/bandgap_start.sp``
     - start_ok (VREF within 1% of the operating point after a 0.1 µs and a 10 µs supply ramp and 20 µs of hold), start_su_v (SU after the slow ramp), start_ratio (16 fast-line stages at VCF0 over T_CLK = 6.25 ns), VCF0, VCS0
   * - headroom
     - ``benches/bandgap_headroom.py``
     - margin_mv, the least V_DS − V_DSAT of the current sources, mirrors and op-amp devices at the corner's temperature and at −40 and 85 °C
   * - tempco
     - ``benches/bandgap_tempco.sp``
     - VREF at 27 °C, and the box tempco from one operating point every 5 °C from −40 to 85 °C at 1.7, 1.8 and 1.9 V
   * - psrr
     - ``benches/bandgap_psrr.sp``
     - −20 log10 of VREF over VDD at 1 MHz
   * - mc
     - ``benches/bandgap_mc.sp``
     - VREF, VCF0, VCS0 and start_ratio in each mismatch sample

The transient decks use gear integration and every deck raises the iteration limits, because the kit's xhigh_po body resistance falls with the voltage across it and turns negative far from the running state. With trapezoidal integration one start-up transient ran to −2000 V, and a dc temperature sweep jumped to −4756 V or 1.77 V at one point of some sweeps. So the tempco bench starts each temperature's operating point afresh from a node set at that temperature, and any point more than 5% from VREF at 27 °C prints 1e6, which fails the row.

Headroom
--------

The headroom bench runs an operating point of the extracted cell at the corner, matches every extracted device to its intent by its terminals, and prints each group's gate overdrive and saturation margin. The switches of the start-up, the gate-line capacitor MPC and the decoupling MNC are not judged. The table comes from ``signoff run signoff/bandgap.toml`` on the sizes and benches of 3e66d51, at ss 1.7 V.

.. list-table::
   :header-rows: 1

   * - Group
     - Role
     - Overdrive at −40 °C (mV)
     - Margin at −40 °C (mV)
     - Overdrive at 85 °C (mV)
     - Margin at 85 °C (mV)
   * - MPA, MPB
     - core
     - 104
     - 526
     - 120
     - 717
   * - MPR
     - reference
     - 104
     - 354
     - 120
     - 321
   * - MPF
     - start, fast
     - 104
     - 568
     - 120
     - 515
   * - MPS
     - start, slow
     - 104
     - 579
     - 120
     - 531
   * - MPT
     - tail bias
     - 104
     - 874
     - 120
     - 913
   * - MPL1, MPL2
     - op-amp load
     - 101
     - 1118, 1122
     - 115
     - 901, 906
   * - MN1, MN2
     - op-amp pair
     - −18
     - 83, **80**
     - 2
     - 357, 352
   * - MNT
     - op-amp tail
     - 59
     - 249
     - 113
     - **99**
   * - MND
     - tail diode
     - 59
     - 626
     - 113
     - 516
   * - MNF, MNS
     - output diodes
     - 349, 338
     - 712, 709
     - 490, 474
     - 612, 608

The op-amp pair and its tail trade the level shift between them. At −40 °C V_BE is high and the pair's drains, which sit at the core's gate voltage, leave it the least room, and at 85 °C V_BE is low and the tail is squeezed under the pair. Over the five corners the least margin is 63 mV (MN2, ss 1.7 V −40 °C with low resistors), against the project's row target_headroom_mv of 50 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least at −40 °C (mV)
     - Least at 85 °C (mV)
   * - tt
     - 171 (MN2)
     - 102 (MNT)
   * - ss 1.7 V −40 °C
     - 80 (MN2)
     - 99 (MNT)
   * - ff 1.9 V 85 °C
     - 260 (MN2)
     - 103 (MNT)
   * - ss 1.7 V −40 °C, low resistors
     - 63 (MN2)
     - 71 (MNT)
   * - ff 1.9 V 85 °C, high resistors
     - 276 (MN2)
     - 130 (MNT)

Rows over the corners
---------------------

The extracted columns come from ``signoff run signoff/bandgap.toml`` on the sizes and benches of 3e66d51 (SIGNOFF PASS, spec check 218 s and faults 42 s on two cores). The schematic columns come from ``signoff sim signoff/bandgap.toml BENCH --schematic`` on 3e66d51. In the schematic the line cells have no wiring capacitance, so the line at VCF0 runs faster and the start ratio reads low. The specification holds the extracted cell.

.. list-table:: Start-up and start ratio (rows start_ok, 1, and start_ratio, 0.7 to 1.4)
   :header-rows: 1

   * - Corner
     - start_ok, schematic / extracted
     - start_ratio, schematic
     - start_ratio, extracted
     - VCF0, VCS0 extracted (V)
     - SU after the slow ramp, extracted (mV)
   * - tt
     - 1 / 1
     - 0.592
     - 0.853
     - 1.018, 1.004
     - 0.14
   * - ss 1.7 V −40 °C
     - 1 / 1
     - 0.773
     - 1.088
     - 1.010, 0.999
     - 0.00
   * - ff 1.9 V 85 °C
     - 1 / 1
     - 0.590
     - 0.832
     - 1.036, 1.019
     - 5.08
   * - ss 1.7 V −40 °C, low resistors
     - 1 / 1
     - 0.693
     - 0.965
     - 1.072, 1.058
     - 0.00
   * - ff 1.9 V 85 °C, high resistors
     - 1 / 1
     - 0.823
     - 1.131
     - 0.955, 0.941
     - 5.06

The start ratio spans 0.83 to 1.13 over the corners. It is highest with high resistors, where the core current is smallest, and at ss 1.7 V −40 °C, where the line's devices are slow. On the schematic it reads 0.59 to 0.82, and three corners fall below 0.7, which is why the row is judged on the extracted cell only.

.. list-table:: Reference (stretch rows tempco, at most 50 ppm/°C, and psrr_1mhz, at least 40 dB)
   :header-rows: 1

   * - Corner
     - VREF at 27 °C (V)
     - tempco at 1.7, 1.8, 1.9 V, schematic (ppm/°C)
     - tempco at 1.7, 1.8, 1.9 V, extracted (ppm/°C)
     - PSRR at 1 MHz, schematic (dB)
     - PSRR at 1 MHz, extracted (dB)
   * - tt
     - 1.2258
     - 29.4, 26.9, 25.0
     - 29.5, 26.9, 25.0
     - 34.1
     - 28.3
   * - ss 1.7 V −40 °C
     - 1.2253
     - 29.8, 27.3, 25.5
     - 29.8, 27.3, 25.5
     - 41.2
     - 31.2
   * - ff 1.9 V 85 °C
     - 1.2259
     - 29.2, 26.5, 24.5
     - 29.2, 26.5, 24.5
     - 32.0
     - 27.1
   * - ss 1.7 V −40 °C, low resistors
     - 1.2243
     - 29.6, 26.9, 25.0
     - 29.6, 27.0, 25.0
     - 39.8
     - 31.3
   * - ff 1.9 V 85 °C, high resistors
     - 1.2266
     - 29.5, 27.0, 25.1
     - 29.5, 27.0, 25.2
     - 32.1
     - 27.0

The tempco row is met at every corner and supply. VREF bows with its maximum inside the range (near 10 °C in the schematic probe below) and spreads by about 4 mV over −40 to 85 °C, the curvature of V_BE that a first-order bandgap leaves. VREF moves by only 2.3 mV over the corners, because the pnp and the resistor ratios set it. PSRR at 1 MHz misses its stretch row by 9 to 13 dB in the extracted cell and by up to 8 dB on the schematic. The extracted cell differs from the schematic only by its extracted capacitances, and which of them couple VDD into VREF has not been traced.

Mismatch
--------

The mc bench runs 10 fixed-seed mismatch samples at tt for rows target_mc_start_ratio (0.7 to 1.4 in every sample) and target_mc_vref_sigma (stretch, σ/mean at most 3%), and 10 more at each of ss 1.7 V −40 °C, ff 1.9 V 85 °C and ff 1.9 V 85 °C with high resistors for row target_mc_start_ratio_corners, the corners of the lowest and highest start ratios. The figures come from the same run as the extracted columns above.

.. list-table::
   :header-rows: 1

   * - Corner
     - start_ratio, least to greatest
     - start_ratio σ/mean
     - VREF, least to greatest (V)
     - VREF σ/mean
     - VCF0 σ (mV)
   * - tt
     - 0.805 to 0.900
     - 3.2%
     - 1.136 to 1.332
     - 5.2%
     - 13.6
   * - ss 1.7 V −40 °C
     - 1.042 to 1.140
     - 2.7%
     - 1.109 to 1.334
     - 5.8%
     - 12.2
   * - ff 1.9 V 85 °C
     - 0.767 to 0.893
     - 4.3%
     - 1.145 to 1.326
     - 4.8%
     - 15.4
   * - ff 1.9 V 85 °C, high resistors
     - 1.013 to 1.243
     - 5.7%
     - 1.137 to 1.331
     - 5.1%
     - 13.8

Every sample keeps its start ratio inside 0.7 to 1.4, and at three times these sigmas the two outer corners would reach 0.74 (ff 1.9 V 85 °C) and 1.37 (high resistors). Ten samples give a sigma to about ±25%, though, and the same benches on the schematic (``signoff sim signoff/bandgap.toml mc --schematic`` on 3e66d51) spread more: VREF by 9.7% at tt and the start ratio by 6.5% at tt and 12.7% with high resistors. A probe outside CI of 40 mismatch draws of the schematic's operating point at tt, in plain ngspice with the kit's tt_mm section, gave VREF a spread of 8.5% and 10.6% in two runs (its draws do not repeat), VCF0 21 to 26 mV, and X − Y 7.3 to 9.3 mV against 2.0 to 2.6 mV at the op-amp's inputs. So the level shift's RLA · ΔI dominates, and the extracted samples above are a favourable draw. At the schematic's spread the start ratio with high resistors would pass 1.4 at about 1.9 sigma, so the row target_mc_start_ratio_corners holds only for these ten samples (see Open items).

Designs tried
-------------

Each row below is a ``signoff run signoff/bandgap.toml``. The first is of commit 1ed090a, with its tempco from ``signoff sim`` of the tempco bench of a79eaa7 and its sample at 1.63 from ``signoff sim ... mc --corner ff_1v9_hot_reshigh --samples 10`` on 4444543. The others are of working trees with the sizes given, on the benches of 3e66d51.

.. list-table::
   :header-rows: 1

   * - p unit (µm), gate-line units, R3B strips
     - Least headroom (mV)
     - tempco (ppm/°C)
     - VREF σ/mean at tt, 10 samples
     - start_ratio over mismatch
   * - 2/2, 24, 22 (commit 1ed090a, tempco from a79eaa7's bench)
     - 52
     - 66.6 to 72.6
     - 13.2%
     - 0.79 to 1.09 at tt, one sample of 10 at 1.63 with high resistors
   * - 2/4, 12, 21
     - −25 (MN2)
     - up to 331 at ss 1.7 V −40 °C with low resistors
     - 6.3%
     - inside the window
   * - 3/3, 12, 21
     - 26 (MN2)
     - 21.3 to 33.3
     - 6.3%
     - inside the window, but one sample at ss 1.7 V −40 °C with VREF at 1.67 V
   * - 3/2, 16, 21 (3e66d51)
     - 63
     - 24.5 to 29.8
     - 5.2%
     - 0.77 to 1.24 over the four corners

A longer p unit needs more gate drive and so lowers the gate line, which is the op-amp pair's drain, and at 2/4 the pair left saturation at −40 °C, taking the op-amp's gain and with it the tempco and PSRR at that corner. Units 3.5 or 4 µm wide put the p bank's middle row more than 15 µm from its n-tap ring (Magic's LU.3). The R3B counts came from a schematic probe at tt, 1.8 V, outside CI, in which 24/22 rose by 10 mV over temperature (69 ppm/°C), 24/21 bowed at 26 ppm/°C and 24/20 fell at 92 ppm/°C. Pairs with both counts odd, such as 23/21 (17.5 ppm/°C in that probe), cannot be centred in the point-symmetric resistor array.

The 40-draw mismatch probe of the Mismatch section, on the schematic with R3B at 21 strips (22 for 2/2), gave these spreads of VREF at tt. Its draws do not repeat from run to run, and 3/2 gave 8.5% and 10.6% in two runs.

.. list-table::
   :header-rows: 1

   * - p unit (µm)
     - 2/2
     - 3/2
     - 3/3
     - 2/4
     - 4/4
     - 3/4
   * - VREF σ/mean
     - 12.2%
     - 8.5%, 10.6%
     - 6.9%
     - 5.4%
     - 5.1%
     - 4.6%

A unit that keeps 3/2's gate drive and matches like 3/4 needs about twice 3/2's width per unit. That needs either two fingers per unit or n-tap strips inside the p bank, which the bank's generator does not draw yet.

Second method
-------------

``tests/test_bandgap_hand.py`` solves the core's equations by fixed-point iteration, as a hand calculation would (``lilmatch.bandgap_hand``), from the unit counts, the kit's strip resistance (25.23 kΩ for 0.69 × 8 µm) and V_BE of Q1 as the one simulated input, and compares the result with one operating point of the schematic at tt, 1.8 V, 27 °C, whose test copy puts a 0 V source in series with R1 to read the PTAT current. On 3e66d51:

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand
     - Simulated
     - Difference
     - Tolerance
   * - ΔV_BE
     - 57.24 mV
     - 57.89 mV
     - +1.13%
     - 3%
   * - PTAT current through R1
     - 1.134 µA
     - 1.147 µA
     - +1.11%
     - 3%
   * - VREF
     - 1.2263 V
     - 1.2259 V
     - −0.04%
     - 5%

The simulated ΔV_BE reads about 1.1% high because the kit's pnp is not ideal (reverse Early voltage, a β of about 13 and high injection). A factor of 2 in the PTAT current, X and E8 swapped or R1 and R3 swapped each fail the comparison, and the test holds cases just past each tolerance.

``tests/test_headroom.py`` checks the headroom figure the same way. It runs the headroom bench's own deck on the schematic at tt, 1.8 V, 27 °C, and compares the reader's margin for one core p device and one op-amp pair device with a hand margin. The hand margin takes V_DS from the node voltages and V_DSAT as the overdrive, but never less than 4·U_T.

.. list-table::
   :header-rows: 1

   * - Device
     - Hand V_DS (V)
     - Hand V_DSAT (mV)
     - Hand margin (mV)
     - Bench margin (mV)
   * - XMPA1 (core)
     - 0.867
     - 124 (overdrive)
     - 742.9
     - 717.3
   * - XMN2_1 (op-amp pair)
     - 0.376
     - 103.5 (4·U_T)
     - 272.5
     - 310.0

The tolerance is 2·U_T (51.7 mV), because the model's V_DSAT and the hand one differ by 1 to 2.5 U_T here. A doubled, halved or negated margin fails, and so do drain and source or gate and drain swapped, which the test catches on the signed V_DS and V_GS against the node voltages.

Faults
------

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - startup_removed
     - removes MSS from the intent and draws a dummy in its place, so the gate line is never pulled down
     - row start_ok, 0 at every corner in the run above (VREF stays within 25 µV of 0 V after both ramps)

Open items
----------

Every row of the specification and every project row is met in the run above. Two stretch rows are missed, PSRR at 1 MHz (26.96 dB at ff 1.9 V 85 °C with high resistors, against 40 dB) and the spread of VREF over mismatch (5.2% at tt in ten samples, against 3%). Stretch rows gate nothing and are printed in every run.

Two weaknesses are known and not yet gated:

* The start ratio over mismatch at ff 1.9 V 85 °C with high resistors passes in the ten extracted samples (at most 1.243), but at the schematic's spread of 12.7% it would pass 1.4 at about 1.9 sigma. The cure is a better-matched core pair at the same gate drive (Designs tried).
* The start-up's sensing inverter is not fully off once the core runs, because NA sits about 0.9 V below VDD. In an operating point of the schematic it draws 4.4 nA at tt 27 °C, 47 nA at tt 85 °C and 122 nA at ff 1.9 V 85 °C, against 57 µA for the whole cell. The pull-down MSS is off at every corner (row target_start_released).
