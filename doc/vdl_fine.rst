VDL fine stage
==============

The fine stage is laid out whole by ``lilmatch.blocks.vdl_fine``, from the delay-cell row primitive, the guard-ring primitives and the central cells. The slow line runs along the top, the 16 arbiters sit in the middle and the fast line runs along the bottom. The two lines are mirror images about the arbiter row, so each line's taps, tap wires and arbiter inputs see the same wiring. The whole stage sits in one deep n-well, with an n-well ring on its edge tied to VDD and a p-tap ring inside tied to VSS.

.. image:: vdl_fine_floorplan.png
   :alt: floorplan of the fine stage: slow line on top, arbiters in the middle, fast line below, in the deep-n-well ring

The picture is drawn from the built GDS by ``python3 doc/vdl_fine_floorplan.py`` (``make floorplan``), which also prints the area by part. It shows the deep n-well, the n-well, diffusion, tap, poly and metal 1 to 4.

Floorplan
---------

Each line is one row cell built by ``delay_row(18, head=2, bias=True)``, 20 delay cells at one pitch (13.695 µm) and one orientation. From the left, a row holds an end dummy, the input dummy, stages 0 to 15, the output dummy and a second end dummy. Each end dummy has its input tied to VSS. The end dummy on the left and the input dummy take the fast line's control, VCF and VPF, on a second pair of control lines (VCH and VPH), so that START and STOP are delayed alike (design review R4). The other cells take the line's own control. The slow row is placed mirrored about the x axis and the fast row as drawn, so both rows have their VDD rail towards the arbiters and their VSS rail and control bus towards the ring.

The head of each row holds a line_decap and a line_bias, 1.3 µm apart so that their n-wells keep the kit's spacing. The line_decap is a pair of MOS capacitors, an nfet of 4 × 5.85 × 4 µm on VC and a pfet of 4 × 6.5 × 4 µm on VP, about 0.8 and 0.9 pF. The p starving gates on a line's VP, 18 cells on VPS and 22 on VPF, already hold 700 to 850 µm² of gate, about 6 to 7 pF, so the line_decap adds local charge beside the bias branch rather than most of the capacitance. In a probe with 2.5 ns pulses (plain ngspice on the schematic of commit 29a615a at its own replica lock, 0.8927 and 0.8829 V), the slow-minus-fast delay of stage 6 came out about 4 ps larger than its neighbours', as both falling edges entered the input dummies, and six times this line_decap moved that step by only 0.5 ps. On the extracted block the transfer bench finds code 6, the width that stage 6 adds, to be the widest code at four of the five corners, at 0.10 to 0.23 LSB (Transfer curve section).

The control bus runs on met3 over each row's n side, with a VSS line on each side of every control line: VSS, VC, VSS, VP, VSS over the whole row and on over the head, and VCH, VSS, VPH, VSS over the end dummy and the input dummy. Left of the head cells, five met4 risers (VSS, VCF, VSS, VPF, VSS) run from the fast row's bus to the slow row's bus. VCF lands on the fast row's VC and VCH and on the slow row's VCH, and VPF on the matching VP lines. The risers land on every VSS line they cross.

Arbiter k sits under stage k, rotated by 270 degrees, so its A half faces the slow line and its B half the fast line, and its own mirror axis lies on the block's. Each tap runs from the met3 hop between stage k and stage k + 1 down (or up) on met4 to a via stack in the 1.6 µm gap between the row and the arbiter, and from there on met1 to the arbiter's input. The two tap wires of an arbiter are mirror images, so they have the same length, layer and neighbours.

Each arbiter's VDD rail joins both rows' VDD rails on met1. A met3 plane on VSS covers the arbiter row, tied to each arbiter's VSS rail at three pairs of mirrored places and to the p-tap ring on the right. Q[k] rises through the plane from the arbiter's Q stub and runs on its own met4 track over the plane to the right edge. The tracks are ordered so that no rise crosses another output's track. The rows' VSS rails are bridged to the p-tap ring every 20 µm, and the rows' VDD rails are joined at the right end and taken to the n-well ring on met2.

Ports
-----

Every port is a label on metal in the top cell. The inputs and controls leave on the left and Q on the right, past the ring. VDD and VSS are labelled on the two rings.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layer
     - Description
   * - START
     - input
     - met3, left edge
     - input edge, the rising edge of a 2.5 ns pulse, into the slow line's input dummy
   * - STOP
     - input
     - met3, left edge
     - adjacent clock phase, the rising edge of a 2.5 ns pulse, into the fast line's input dummy
   * - VCS
     - analog input
     - met3, left edge
     - slow-line control, the n starving gates of stages 0 to 15 and the output end
   * - VCF
     - analog input
     - met3, left edge
     - fast-line control, the whole fast line and both input dummies
   * - Q[15:0]
     - output
     - met4, right edge
     - thermometer code, Q[0] on the top track, Q[k] valid from 4 ns after the later of its two taps' rising crossings until its next decision
   * - VDD
     - supply
     - met1, n-well ring
     - 1.8 V
   * - VSS
     - ground
     - met1, p-tap ring
     - ground and the isolated p-well

The transfer and arbiter offset rows are measured and met with START and STOP as 2.5 ns pulses with 50 ps edges and with Q[k] read 4 ns after the later of its two taps' crossings, so the DLL and phase select must deliver 2.5 ns pulses and the readout must capture Q[k] no sooner. The supply current row (1.5 mA) and the INL yield row (0.9) are missed by the built cells, at 1.739 to 1.767 mA at tt (supply_cells bench, signoff run on 47a86a8) and 0.787 (lilmatch.model_yield in the CI run of commit 7fe6f94), and stand in signoff/pending. The arbiters settle slowest at ss 1.7 V −40 °C (target_arbiter_tau). There, in the CI run of commit a821595, every bit that the edges bench read 4 ns after its taps was at a rail, and a lead near the arbiter's balance took Q to the rail 3.8 ns after the taps (Method B).

TS[k] and TF[k], the outputs of stage k of each line, are labelled on met2 at their tap stacks, so a bench can probe them, also under a planted fault. In the extracted netlist they are ``ts[k]`` and ``tf[k]``, and the input dummies' outputs are ``tsin`` and ``tfin``.

Area
----

The block is 309.7 × 78.2 µm, 24,208 µm², against the specification's 40,000 µm² and the project row ``target_area_vdl_fine`` of 30,000 µm². The split below is printed by ``doc/vdl_fine_floorplan.py`` from the GDS built on commit 4994745. The lines are the delay cells of both rows with their bus, the arbiters are their 16 cell boxes, and the bias heads include the risers' landing zone.

.. list-table::
   :header-rows: 1

   * - Part
     - Area (µm²)
     - Plan (µm²)
   * - Lines
     - 11,183
     - 25,000
   * - Arbiters
     - 4,783
     - 5,000
   * - Bias heads and decoupling
     - 1,144
     - 4,000
   * - Rings, margins and open space
     - 7,098
     - 6,000

``tests/test_floorplan.py`` checks that the parts add up to the block's box and that the arbiter part equals 16 arbiter cells read from the GDS apart from the script. The last part holds about 2,600 µm² of open space at both ends of the arbiter row, because the arbiters are narrower than the lines they read (1,800 µm² left of arbiter 0 and 800 µm² right of arbiter 15).

Checks
------

``signoff run signoff/vdl_fine.toml`` passes DRC (KLayout deck and Magic), LVS against the flattened schematic and PEX on the block and on every cell. The schematic (``lilmatch/cells/vdl_fine.py``) is written from the intent and holds both bias heads, the four end dummies and the two input dummies with their controls. The check times below come from that run on commit 4994745 on eight cores, where DRC, LVS and PEX of the five cells and the block run side by side, and from runs of each check on the block alone (a configuration that lists only vdl_fine, ``--only drc``, ``lvs`` and ``pex`` in turn, on the same commit). The faults check took 20 s for the four faults.

.. list-table::
   :header-rows: 1

   * - Check
     - Block alone
     - Block and cells
   * - DRC
     - 18 s
     - 19 s
   * - LVS
     - 16 s
     - 19 s
   * - PEX
     - 14 s
     - 19 s

lilmatch's own layout check (``python3 -m lilmatch.check``, run by ``make build``) reads the built GDS against ``build/expect/vdl_fine.json`` and writes ``build/reports/vdl_fine.rules.txt``. On the block it checks:

- both end dummies of both rows: present, the same cell and orientation as their neighbour, the input on VSS, and the control net traced from the dummy's VC reaching its neighbour's;
- one orientation and one pitch in each row, found through the row cells at their full transform;
- every device, all 1240 of them, at its size and inside the p-tap ring, with L along y for the rotated arbiters;
- the p-tap ring and the n-well ring closed, with licon and mcon at the kit's pitch, and the whole deep-n-well edge under the n-well ring;
- a VSS line within 0.5 µm on both sides of VCS, VPS, VCF and VPF along the whole row, and of the head pairs along the dummies;
- each arbiter's two tap wires, traced from their labels through met1 to met4, with equal metal on every layer within 1%.

On commit 4994745 all 7523 rows pass. The tap wires of every arbiter have the same metal on every layer (0%).

Planted faults
--------------

Each fault is a patch under ``tests/faults/`` whose first lines say that it is a deliberate test bug. The faults check of ``signoff run`` applies each to a copy of the project, rebuilds the block with ``python3 -m lilmatch.blocks.vdl_fine`` and runs the named check.

.. list-table::
   :header-rows: 1

   * - Fault
     - What the patch does
     - Caught by
   * - arbiter_inputs_crossed
     - mirrors arbiter 7 about the row axis, so A takes the fast tap and B the slow tap, and takes Q[7] from that arbiter's own Q
     - LVS of the block
   * - dnw_ring_cut
     - cuts a 2 µm gap across the n-well ring over the deep n-well's right edge
     - DRC of the block (Magic's nwell.5a and nwell.7; the KLayout deck has no rule for it)
   * - end_dummy_removed
     - leaves the slow line's right end dummy out
     - the own layout check (``row.dummies slow right``)
   * - guard_ring_removed
     - leaves the p-tap ring inside the deep n-well out
     - the own layout check (``ring.closed dnw/inside``)

Conversion
----------

``tests/test_vdl_fine_convert.py`` extracts the block with ``signoff extract`` and runs it at tt in plain ngspice, one process and one thread for each point. START and STOP are 2.5 ns pulses with 50 ps edges, and Q is read 12.4 ns after the rising edge of START, when both falling edges have left the lines. The test converts at ΔT = 0.5, 8.5 and 15.5 LSB at two sets of control voltages.

.. list-table::
   :header-rows: 1

   * - Control voltages
     - VCF, VCS
     - Codes at 0.5, 8.5, 15.5 LSB
   * - Replicas' lock at tt, with the block's tap load
     - 0.995701 V, 0.976923 V
     - 0, 8, 15
   * - The block's own lock
     - 0.99817 V, 0.97884 V
     - 0, 8, 15

The first pair is the transfer bench's lock at tt (``tests/cases/transfer_tt_lock.txt``). The second comes from a secant search like the replica's on the extracted block itself, from the input dummy's output to stage 15 of each line, to 1 ps of 6.25 and 6.6406 ns. The codes above come from the test in the CI run of commit ff038bd. With a bare tap_buffer on each replica tap, as ``benches/replica.sp`` still has, the replicas lock at 0.969 and 0.953 V at tt, and there the block read 0, 7 and 14, because each tap net of the block carries 13.3 fF of wire against 9.1 fF for a cell's OUT, the next cell's IN and a tap_buffer's input.

Transfer curve
--------------

The transfer rows are measured on the extracted block at every locked corner by two methods. Method A derives the 16 code edges from the stage delays of one transient and from the arbiters' offsets. Method B finds three of the edges directly, with the block converting in 2 ps steps of ΔT. Both start from rest, with START and STOP as 2.5 ns pulses with 50 ps edges, and both benches run under signoff as command benches on the netlists that it extracts.

Lock
~~~~

``benches/transfer.py`` first locks two replica lines as the dual DLL would. It runs the secant search of ``benches/replica.sp`` on a copy of that deck in which each line carries the fine stage's own load (``lilmatch.transfer_decks.lock_deck``):

* each delay cell is the extracted cell with the block's extra wire on its inner nets (0.71 fF on mid, 0.69 and 0.76 fF on the n starving nodes, 0.17 and 0.34 fF on the p ones),
* each tap carries a tap_buffer and its own tap net's wire in the block less that of a cell's OUT, the next cell's IN and the tap_buffer's input (4.13 to 4.15 fF),
* each input dummy's output carries 2.07 fF.

``lilmatch.transfer.context_loads`` reads these from the extracted netlists of the same run, counting every capacitor to another net as if it went to ground. The search stops when both lines lie within 0.1 ps of 6.2500 and 6.6406 ns, and rows lock_fast and lock_slow hold the two residuals to 0.5 ps.

The found voltages drive the block through 100 kΩ into 20 pF on each control net, which stand for the charge pump's output resistance and the loop filter until the DLL is drawn. During a conversion the lines' own kickback lifts VCF by a few millivolts, so the block's stages run a little faster than at a stiff source. The project's rows target_block_fast and target_block_slow compare the mean delay of stages 1 to 15 in the block with 390.625 and 415.039 ps. They miss by up to 2.7 ps per stage (ff 1.9 V −40 °C), because grounded capacitance does not reproduce the coupling between switching nets and the kickback is left out of the replicas. The LSB takes the difference of the two lines, so it moves by less.

Method A
~~~~~~~~

The arbiters' offsets come from the deck of ``benches/arbiter_offset.sp``, changed so that each arbiter's A input is driven by a delay cell on VCS and its B input by one on VCF, at the locked voltages, with the block's 3.66 fF of tap wire added to each 19 fF pin load (``lilmatch.transfer_decks.offset_deck``). B's test pulses start later by the slow stage's extra delay from the lock, so that the bisection brackets the offset even when the lock has left the lines far apart, as under the lock_one_step fault. Without mismatch the 16 arbiters are one extracted cell on one load, so the two arbiters that start from Q = 0 and the two that start from Q = 1 give every arbiter's offset.

The block then runs once with START and STOP together, every latch preset to Q = 0, and a 10 ps maximum time step. Each tap's 50% rising crossing is read, counted from the pins. Code edge k is

    e_k = (t_slow,k − t_START) − (t_fast,k − t_STOP) + (offset from Q = 0 + offset from Q = 1) / 2,

and ``lilmatch.edge_model.transfer`` gives the LSB as (e_15 − e_0) / 15, the DNL of the 15 inner codes and the INL with its end points joined. The bench writes the edges of both states and their mean to ``edges_a.txt`` in its run folder.

The table comes from ``signoff sim signoff/vdl_fine.toml transfer`` on the working tree of this bench (cells of bd1f6f5), at the five corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - VCF, VCS (V)
     - Residuals (ps)
     - LSB (ps)
     - DNL (LSB)
     - INL (LSB)
     - Offsets from Q = 0, Q = 1 (ps)
     - Offset (LSB)
     - Block stages (ps)
   * - tt
     - 0.9957, 0.9769
     - 0.038, −0.002
     - 23.68
     - 0.155
     - 0 to 0.306
     - −0.32, 5.04
     - 0.100
     - +0.18, −0.55
   * - ss 1.7 V −40 °C
     - 1.1181, 1.0727
     - 0.007, 0.038
     - 23.97
     - 0.100
     - 0 to 0.174
     - −0.24, 7.74
     - 0.156
     - +0.99, +0.55
   * - ss 1.7 V 85 °C
     - 1.1270, 1.0755
     - −0.006, 0.007
     - 24.02
     - 0.102
     - 0 to 0.243
     - −0.93, 6.83
     - 0.123
     - +1.54, +1.14
   * - ff 1.9 V −40 °C
     - 0.9487, 0.9379
     - −0.036, −0.028
     - 23.52
     - 0.179
     - 0 to 0.332
     - −0.55, 3.14
     - 0.055
     - −1.84, −2.73
   * - ff 1.9 V 85 °C
     - 1.0089, 0.9925
     - −0.110, −0.070
     - 23.38
     - 0.232
     - 0 to 0.421
     - −1.25, 2.49
     - 0.027
     - +0.01, −1.03
   * - Limit
     -
     - ±0.5
     - 20.74 to 28.06
     - 0.55
     - −1.5 to +1
     -
     - ±0.2
     - ±0.5 (project)

Every inner edge lies above the line through the end points, so the smallest INL is the end points' 0. Code 6, the width that stage 6 adds, is the widest code at four corners, 0.10 to 0.23 LSB, as the earlier probes in the Floorplan section found. At ss 1.7 V 85 °C code 1 is widest (0.102 LSB), with codes 6 and 7 at 0.077 and 0.078 LSB.

The rows over mismatch, inl_yield and arbiter_offset_sigma, need the transfer_mc bench, which is not built yet. Row inl_yield is missed already by the built cells: at the stage and arbiter spreads of the signoff run on commit 47a86a8 (2.589 and 8.376 ps), the edge model gives an INL yield of 0.787 against the specification's 0.9 (``python3 -m lilmatch.model_yield``, 20,000 draws, seed 1). It stands in ``signoff/pending``.

Method B
~~~~~~~~

``benches/edges.py`` repeats method A at its corner, then converts on the block at four leads in 2 ps steps about method A's edges 0, 7 and 15 (1 and 3 ps on either side). An edge more than 3 ps from method A's fails its row whether or not the sweep finds it, so the leads stop there. The method B table below comes from an earlier run with six leads, out to 5 ps. Edges 0 and 15 start from Q = 0 and edge 7 from Q = 1, set by presetting the latch, so both states are swept. Q[k] is read 4 ns after the later of the two tap crossings, once the pulses' falling edges have passed the taps and the latch holds its decision, and a level between 20% and 80% of VDD fails the run. At ss 1.7 V −40 °C one lead of the edge 0 sweep lay so near the arbiter's balance that Q stood at 1.10 V 2.5 ns after the taps, and it reached the rail 3.8 ns after them. The swept edge lies midway between the last lead that read 0 and the first that read 1. A sweep that holds no single turn prints 1000 ps, which fails the row. Row edge_agreement holds the largest difference from method A's edges (mean of both states) to 3 ps at tt, and the project's row target_edge_agreement_corners does the same at ss 1.7 V −40 °C and ff 1.9 V 85 °C.

The same bench prints the width of code 0 and the carry edge in method B's own LSB, (e_15 − e_0) / 15 of the swept edges. It also runs the block at ΔT = 16 LSB, where every arbiter turns from Q = 0 to Q = 1, and kick_ps is the largest change of a slow stage's delay against the run with START and STOP together, where none turns.

The table comes from the edges bench in the CI run of commit ff038bd on eight cores. Every swept edge lies on the 2 ps grid, so a difference reads 0 or 2 ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - Edge 0, A / B (ps)
     - Edge 7, A / B (ps)
     - Edge 15, A / B (ps)
     - Largest difference (ps)
     - Code 0 width (LSB)
     - Carry edge (LSB)
     - Kick (ps)
     - In-situ offsets at edges 0, 7, 15 (ps)
   * - tt
     - 29.76 / 29.76
     - 202.78 / 202.78
     - 385.02 / 383.02
     - 2
     - 1.263
     - 16.263
     - 0.03
     - 1.98, 1.68, 1.24
   * - ss 1.7 V −40 °C
     - 28.69 / 28.69
     - 200.69 / 200.69
     - 388.30 / 386.30
     - 2
     - 1.203
     - 16.203
     - 0.03
     - 3.58, 3.17, 2.39
   * - ff 1.9 V 85 °C
     - 26.83 / 28.83
     - 200.31 / 200.31
     - 377.49 / 375.49
     - 2
     - 1.248
     - 16.248
     - 0.03
     - 1.65, −0.33, −0.30
   * - Limit
     -
     -
     -
     - 3
     - 0.5 to 1.5
     - 15.5 to 16.5
     - 0.5
     -

The kick reads 0.03 ps at every corner, which is three steps of the crossing times as ngspice prints them (six digits, 10 fs at 7 ns), so it is an upper bound. The carry edge lies 0.2 to 0.26 LSB past 16 LSB, because code 0 is wider than one LSB by the same amount.

At each turn the bench also prints the lead between the two taps, which is the arbiter's offset in place. It lies between the offsets that the arbiter bench finds from the two states, which are 5.4 ps apart at tt. With the latch preset by .ic before a single conversion, as in this bench, the state moves the offset in the block by about 1 ps. A preset latch leaves out the memory that a real decision leaves in the mutex, so this figure does not bound the state offset in back-to-back conversions.

``make sweep`` runs the whole sweep at tt outside CI: method A, then every lead from 0 to 16 LSB in 2 ps steps with all 16 bits read. It writes ``doc/vdl_fine_transfer.csv`` (code and bits at each lead) and ``doc/vdl_fine_transfer_edges.csv`` (each swept edge against method A's), and ``doc/vdl_fine_transfer.py`` draws the picture below from them.

.. image:: vdl_fine_transfer.png
   :alt: code against ΔT at tt from the full sweep, with method A's edges and the ideal line

The tables and the picture above come from ``make sweep`` on the working tree of the transfer benches (cells of bd1f6f5, 197 leads from 0 to 392 ps). That run read Q 2.5 ns after the later tap, before the read moved to 4 ns, and no level lay between the rails. Every word was a thermometer code. The 16 swept edges lie within 2.77 ps of method A's (edge 5, the code that stage 6 widens), with a mean difference of −0.24 ps, and the swept LSB is 23.47 ps against method A's 23.68 ps. On four workers beside other runs the sweep took 24 min. The sweep needs matplotlib for the picture (``pip install -e ".[doc]"``), which CI does not install.

Time step and run time
~~~~~~~~~~~~~~~~~~~~~~

``tests/test_transfer_step.py`` runs the block's transient of method A at tt with maximum steps of 10 and 5 ps. The slow less fast delay to any tap moved by at most 0.02 ps, against the 0.1 ps allowed, while each line's tap 15 moved by about 0.9 ps. Both decks use KLU (``.option klu``), which ran the 9 ns transient of the block in 11 s instead of 42 s with the same crossings to 0.01 ps.

In the CI run of commit ff038bd on eight cores, the transfer bench took 88 to 143 s at a corner (lock 43 to 85 s, offsets 18 to 24 s, block 18 to 26 s), and the edges bench 419 to 495 s, of which the 19 block runs of method B take about 340 s. That run's spec check took 970 s and its faults check 551 s, against 642 s for the whole sign-off of the fine stage before these benches. There the lock_one_step fault was not caught: at four corners the slow replica's residual (535 to 2256 ps) left the arbiter search and the block without a curve, and the bench stopped without figures. Since commit b7e5169 a replica that ends more than 16 ps from its target leaves the block unmeasured, and the bench prints the lock's figures beside a failing 1000 for every figure of the block, so lock_slow fails at every corner (``signoff sim`` of the transfer bench with the patch applied: residuals of −535 to 2256 ps).

Faults of the transfer curve
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - slow9_nfet_wide
     - doubles the width of every nfet of the slow line's stage 9, in the schematic and the layout alike, so that LVS matches
     - row dnl
   * - lock_one_step
     - stops the slow replica's lock search after its first step
     - row lock_slow

In the CI run of commit ff038bd, slow9_nfet_wide raised the DNL to 1.15 to 1.92 LSB over the five corners. In a plain ngspice run of the faulty block at tt (VCF 0.995 V, VCS 0.977 V), the doubled stage 9 ran 29 ps faster, and its doubled follower gates slowed stage 8 by 38 ps, so code 8 widens and code 9 narrows.

