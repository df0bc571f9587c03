Arbiter
=======

The arbiter decides which of its two requests rose first. A (START side) and B (STOP side) each pass through a tap_buffer, so the delay line sees the same load whichever side wins. Two cross-coupled NAND2 gates form the mutex, and a metastability filter turns their outputs into clean grants. An SR latch holds Q, and it takes a grant only while both buffered requests are high. A copy of the output inverter hangs on the latch's other node, held, so that both latch nodes carry the same load. The set input is NAND3(ga, ra, rb) and the reset input NAND3(gb, rb, ra), with the requests in mirrored stack order. When the leading pulse falls first, the mutex hands its grant to the other side, and the latch ignores that hand-over.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - A
     - input
     - START-side tap, rising edge
   * - B
     - input
     - STOP-side tap, rising edge
   * - Q
     - output
     - 1 when A rose first, held until the next decision
   * - VDD, VSS
     - supply
     - 1.8 V and ground

Layout
------

The arbiter is drawn in one n row and one p row on shared tap strips, 28.8 µm wide and 10.4 µm tall, with its nets in the channel between them (the README's layout style). The left half of each row holds the A side: its tap_buffer, the set gate, the Q half of the latch with the output inverter's copy, the filter and the request devices. The right half is the mirror image of the left half, device by device, with the B side's devices in the mirrored places, so the B half's devices and stubs are those of the A half reflected. The cross-coupled devices sit in the middle, split in two units each, BAAB in the n row and ABBA in the p row, with a dummy at each end. The channel router puts a net and its mirror image on one track wherever both fit there, and keeps the latch's held and held_n off the tracks next to gan, gbn, ga, gb, xa and xb where they would run beside them.

These figures come from ``signoff run signoff/vdl_fine.toml`` on commit bf7a341 (after), and from the cells of commit c4de7fe (before): their extracted netlists, and this change's supply bench run on them at tt. Wiring is the sum of the extracted netlist's capacitors. Charge is the arbiter group's current in the supply bench at ΔT = 8.5 LSB, times the 6.25 ns conversion period, over the 16 arbiters (0.9315 mA before and 0.7148 mA after).

.. list-table::
   :header-rows: 1

   * - Figure
     - Before (c4de7fe)
     - After (bf7a341)
   * - Area
     - 1738.3 µm²
     - 298.9 µm²
   * - Wiring capacitance
     - 210.2 fF
     - 105.5 fF
   * - Charge per conversion
     - 364 fC
     - 279 fC

``benches/arbiter_pairs.py`` reads the extracted arbiter and compares the total capacitance of each A and B net pair: the wire, the junctions from the drawn diffusion areas and perimeters, and the gates (``lilmatch.netcap``, with the kit's tt model parameters). The difference is taken over the smaller of the two, and the row target_arbiter_pairs holds the largest to 3%. You can print the table for any extraction with ``python3 benches/arbiter_pairs.py build/extracted/arbiter.spice``.

.. list-table::
   :header-rows: 1

   * - Net pair
     - Before, A and B (fF)
     - Before, difference
     - After, A and B (fF)
     - After, difference
   * - A, B
     - 11.57, 11.69
     - 1.02%
     - 9.65, 9.65
     - 0.01%
   * - tap_buffer internal node
     - 13.11, 13.56
     - 3.41%
     - 9.47, 9.47
     - 0.01%
   * - ra, rb
     - 33.65, 35.26
     - 4.79%
     - 29.28, 29.15
     - 0.46%
   * - gan, gbn
     - 44.99, 42.13
     - 6.79%
     - 34.53, 33.96
     - 1.70%
   * - xa, xb
     - 11.16, 9.23
     - 20.90%
     - 5.09, 5.70
     - 12.14%
   * - ga, gb
     - 14.59, 14.26
     - 2.35%
     - 13.03, 12.88
     - 1.20%

The stack nodes xa and xb keep the row open. Both cross the mirror axis, so the router must put them on two tracks, and their neighbours differ. Every other pair is within 1.7%.

As a second method, ``tests/test_netcap.py`` traces gan in the GDS with ``klayout.db`` and adds its wire from the kit's area and fringe capacitances to the gate and junction capacitance of its devices from their schematic sizes. The extracted total must lie within a factor of 1.5 of that hand sum; on commit bf7a341 it is 1.25 of it.

Floorplans tried
----------------

Each of these was built, extracted and simulated with ``signoff sim`` on working copies of this change at tt (offsets from ``benches/arbiter_offset.sp`` without mismatch samples):

* The latch and the output inverter as an unmirrored tail at the right end, after the mirrored A and B halves. The set input sn then crossed the B half. With the pairs BAAB and ABBA the offset was −6.75 ps and the state offset 9.80 ps.
* The latch split into its two halves inside the mirrored halves, as released, with the four patterns of the two pairs. The offsets were −2.93 ps (n ABBA, p BAAB), −1.60 ps (n BAAB, p ABBA), +1.83 ps (both ABBA) and −6.23 ps (both BAAB). The second was kept; at the five corners its offset lies between −1.84 and −1.36 ps.
* ABAB and BABA, which the mirror maps onto themselves with A and B swapped. This gave gan and gbn within 0.02%, but xa and xb 11.9% apart, and the layout check refused it, because the pairs' centroids lay 1.28 and 1.55 µm off their centres.
* The released floorplan before held and held_n were kept off the tracks beside the mutex nets (commit 16750fa). Its offset lay between −1.84 and −1.36 ps, its state offset between 3.19 and 6.77 ps, and 3 to 5 of 24 pulse decisions were wrong at each corner. Keeping them apart cut their coupling to the mutex nets from 5.0 to 3.7 fF, and xa and xb moved from 7.5% to 12.1% apart.
* The gates, latch and output at half width (0.5 and 1.0 µm). The arbiters drew 0.66 mA instead of 0.73 mA at 8.5 LSB, but the offset at tt was −3.38 ps, and at ss 1.7 V −40 °C the offset search found no decision to bracket. It was not kept.

Offset shares
-------------

``benches/arbiter_shares.py`` splits the arbiter's offset spread into the shares of its devices, as the stage_shares bench does for the delay cell. Each device of the schematic (the tap buffers' devices taken apart for A and B, the two units of a cross-coupled device together) is a role. The bench puts a gate-shift source of ±10 mV on one role in its own copy of the extracted arbiter, finds that copy's offset at its pins by bisection from both starting states, and takes the sensitivity in ps/mV. Every arbiter is driven by its own two delay cells at VC = 1.0 V with 19 fF pin loads, as in arbiter_offset, and the transients run without mismatch so that the copies differ only in their shift. In a mismatch sample the bench also reads each role's input-referred sigma from 30 copies at VDD/2, and a role's share is its sensitivity times that sigma. A group's share is the root-sum-square of its A and B roles, and the model sigma is that of every role, for the starting state that gives the larger one. At a corner without mismatch it measures only the A buffer's first inverter, for the hand check.

These figures come from ``signoff run signoff/vdl_fine.toml`` on commit 47a86a8, at tt in its two share samples. The released cells are those of commit 309c41b.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Sample 1 (ps)
     - Sample 2 (ps)
     - Row (ps)
   * - buffer_first
     - first inverter of both tap buffers
     - 7.28
     - 5.56
     - 1.5
   * - request
     - MNAR, MPAR, MNBR, MPBR
     - 3.70
     - 4.88
     - 1.2
   * - buffer_second
     - second inverter of both tap buffers
     - 2.35
     - 2.12
     - 0.9
   * - pair_n
     - cross-coupled n units
     - 2.35
     - 1.78
     - 0.9
   * - pair_p
     - cross-coupled p units
     - 0.26
     - 0.30
     - none
   * - gating, latch, filter, output
     - every other device
     - 0.06 to 0.13
     - 0.07 to 0.16
     - none
   * - model sigma
     - all roles
     - 8.75
     - 7.86
     - 2.5 (stretch)

The model sigma agrees with the 8.38 ps that arbiter_offset measured over 40 samples in the same run. Four devices carry nearly all of it, one on each edge that the decision passes. The first n device of a tap buffer turns on as its pin rises through its threshold, so its offset is its threshold's spread over the pin's slope: 0.354 to 0.357 ps/mV at tt and 0.436 ps/mV at ss 1.7 V −40 °C. Its input-referred sigma read 14.5 and 11.0 mV in the two samples. The p device of the second inverter (0.15 ps/mV), the request n device (0.13 to 0.15 ps/mV, 18.8 to 24.9 mV) and the cross-coupled n units (0.10 ps/mV) follow, each on the edge of a node whose wiring slows it. The first p device, the filter, the gating and the latch add less than 0.2 ps each, so the latch's state moves the offset only systematically (the state offset below) and not through its mismatch.

As a second method, the summed sensitivity of the A buffer's first inverter is compared with one over the slope of A at VDD/2, the convention of the stage bench (row target_arbiter_share_hand_check, 0.667 to 1.5). The ratio is 1.22 to 1.49 over the five corners (1.49 at ss 1.7 V 85 °C, close to the bound). The bench also prints the ratio with the slope read where the buffer's inner node crosses VDD/2, which comes on A's flattening top and gives 0.60 to 0.72. The device acts between the two points.

A schematic probe outside sign-off, with Pelgrom sigmas in place of the copies, gave the same order of devices, with the later stages at half the extracted sensitivity (inner node 0.079 against 0.156 ps/mV, request 0.064 against 0.135 ps/mV). The extracted wiring on the inner node and on ra and rb (29 fF) slows the edges that those devices see.

Designs tried against the spread
--------------------------------

Each design below enlarges the tap buffer's first n device, the largest share, within the arbiter's area row (312 µm²). A tap buffer's first inverter is also the load of every tap, so the delay cell's load twin was resized with it to keep rise and fall matched. Each design was built on a working copy of commit 309c41b and run with ``signoff run signoff/vdl_fine.toml`` (designs 1 and 4) or with ``signoff sim`` on the arbiter_offset, arbiter_pairs and delay benches (designs 2 and 3). None kept every row that the released cells meet, so the released cells stay as they are.

.. list-table::
   :header-rows: 1

   * - Design
     - First inverter (W/L, µm)
     - Load twin (W/L, µm)
     - Offset sigma, 40 samples
     - Offset
     - Rows lost
   * - Released (309c41b)
     - n 1.0/0.3, p 2.0/0.3
     - n 0.42/0.3, p 2.4/0.3
     - 8.38 ps
     - −0.87 to −0.41 ps
     - none
   * - 1
     - n 2 × 1.0/0.3, p 0.5/0.15
     - n 1.42/0.3, p 0.65/0.3
     - 6.39 ps
     - +4.00 to +6.94 ps
     - arbiter offset; rise and fall 2.13% at ff 1.9 V −40 °C
   * - 2
     - n 1.0/0.6, p 1.0/0.15
     - n 1.42/0.3, p 0.9/0.3
     - 6.65 ps
     - −3.68 ps at tt
     - arbiter offset; rise and fall 3.91% and pulse width 10.16% at ff 1.9 V −40 °C
   * - 3
     - n 2 × 1.0/0.3, p 2 × 1.0/0.3
     - n 1.42/0.3, p 2.4/0.3
     - 6.92 ps
     - −0.76 ps at tt
     - rise and fall 2.56% at ss 1.7 V 85 °C
   * - 4
     - as design 3
     - n 1.42/0.3, p 3.0/0.3, starving devices 5% wider
     - 6.78 ps
     - −0.88 to −0.46 ps
     - stage_shares stopped in one sample; supply 1.81 to 1.84 mA

Designs 1 and 2 changed the widths of the two rows' end devices by different amounts, so the channel router placed the mutex's nets on other tracks. xa and xb then differed by 17.4% and 22.3%, and the offset moved by several picoseconds. Design 3 grew both rows by one finger, which kept every track and every pair figure of the released arbiter. For design 3, eight load twins were run through the delay bench at the five corners. The best (design 4's twin) held rise and fall within 1.94%, but the heavier twin cut the fast end's margin to 0.175 at ss 1.7 V 85 °C against the row's 0.2, and design 4 widened the starving devices by 5% to restore it (0.215). In design 4 the stage_shares bench stopped in its second sample, with a measure of the slow line's fall out of its window at the bench's fixed control voltages, and that was not followed further. Its cells drew 1.81 to 1.84 mA against 1.74 to 1.77 mA. Design 1's lighter tap load lowered the arbiters' current to 0.695 mA (1.717 mA in all at 8.5 LSB).

A two-input set and reset gate (the grant and the other side's request) would take two gate loads off each request net. It is enough by causality, because a hand-over to A starts only after B's request has fallen. It was laid out (285 µm² with the two request units) but not extracted, because the router then needed one more channel track and, with the larger first inverter, exceeded the area row.

The edge model (``python3 -m lilmatch.model_yield``, 20,000 draws, seed 1) gives an INL yield of 0.787 for the released cells, 0.916 for design 1 and 0.892 for design 4, and DNL yields of 0.017, 0.100 and 0.070. With the stage at 2.59 ps, an INL yield of 0.95 needs the arbiter under about 5.5 ps and a DNL yield of 0.90 under about 2.45 ps. For a 1.2 ps share per side, the first n device alone would need about 4 µm² of gate at the measured sigmas, some 35 fF on every tap.

The designs leave the resolution time constant, the state offset and the 1 ps decisions as they were, because none of them touches the mutex or the latch (design 4: τ 49.4 to 225.0 ps, state offset 2.39 to 5.33 ps, 3 of 24 wrong at every corner). The share table shows that the latch's mismatch adds nothing, so the state offset comes from the layout's coupling of held and held_n into the mutex, and τ from the cross-coupled devices' current at ss 1.7 V −40 °C.

Decisions
---------

``tests/test_arbiter.py`` sends two conversions per transient. The first sets the latch the other way and the second must flip it, so every decision is made from the opposite state. Leads are ±1, ±25, ±100 and ±390 ps, with pulse pairs of 2.0/2.0, 3.5/2.0 and 2.0/3.5 ns, and Q is read after both pulses have fallen. The test runs the schematic at tt and the extracted arbiter at the five locked corners.

The schematic makes no wrong decision at tt. The extracted arbiter of commit bf7a341 takes 3 of the 24 the wrong way at every corner, all with a lead of +1 ps. The previous layout took only 4 the wrong way at ss 1.7 V −40 °C. All five corners stay in the test as listed misses. With the slow edges of a tap rather than these ideal ones, the offset depends on the state the last decision left, by 2.4 to 5.3 ps over the corners. The latch's nodes held and held_n now cross the mutex and couple 3.7 fF in all to its nets, which is where the two layouts differ. The characterisation document gives the offset, its spread and the resolution time constant at every corner, and the signoff rows that hold them.

The first layout of the arbiter placed the B tap_buffer mirrored, used the same stack order in both NAND3 gates and ABBA in both rows. Its extracted arbiter switched only between 12 and 16 ps of lead at tt. The systematic offset budget is 2.4 ps.
