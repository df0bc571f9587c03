VDL fine stage
==============

The fine stage is laid out whole by ``lilmatch.blocks.vdl_fine``, from the delay-cell row primitive, the guard-ring primitives and the central cells. The slow line runs along the top, the 16 arbiters sit in the middle and the fast line runs along the bottom. The two lines are mirror images about the arbiter row, so each line's taps, tap wires and arbiter inputs see the same wiring. The whole stage sits in one deep n-well, with an n-well ring on its edge tied to VDD and a p-tap ring inside tied to VSS.

.. image:: vdl_fine_floorplan.png
   :alt: floorplan of the fine stage: slow line on top, arbiters in the middle, fast line below, in the deep-n-well ring

The picture is drawn from the built GDS by ``python3 doc/vdl_fine_floorplan.py`` (``make floorplan``), which also prints the area by part. It shows the deep n-well, the n-well, diffusion, tap, poly and metal 1 to 4.

Floorplan
---------

Each line is one row cell built by ``delay_row(18, head=2, bias=True)``, 20 delay cells at one pitch (13.695 µm) and one orientation. From the left, a row holds an end dummy, the input dummy, stages 0 to 15, the output dummy and a second end dummy. Each end dummy has its input tied to VSS. The end dummy on the left and the input dummy take the fast line's control, VCF and VPF, on a second pair of control lines (VCH and VPH), so that START and STOP are delayed alike (design review R4). The other cells take the line's own control. The slow row is placed mirrored about the x axis and the fast row as drawn, so both rows have their VDD rail towards the arbiters and their VSS rail and control bus towards the ring.

The head of each row holds a line_decap and a line_bias, 1.3 µm apart so that their n-wells keep the kit's spacing. The line_decap is a pair of MOS capacitors, an nfet of 4 × 5.85 × 4 µm on VC and a pfet of 4 × 6.5 × 4 µm on VP, about 0.8 and 0.9 pF. The p starving gates on a line's VP, 18 cells on VPS and 22 on VPF, already hold 700 to 850 µm² of gate, about 6 to 7 pF, so the line_decap adds local charge beside the bias branch rather than most of the capacitance. In a probe with 2.5 ns pulses (plain ngspice on the schematic of commit 29a615a at its own replica lock, 0.8927 and 0.8829 V), the slow-minus-fast delay of stage 6 came out about 4 ps larger than its neighbours', as both falling edges entered the input dummies, and six times this line_decap moved that step by only 0.5 ps. The step is left to the transfer bench and is listed with the dnl row.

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
     - input edge, rising, into the slow line's input dummy
   * - STOP
     - input
     - met3, left edge
     - adjacent clock phase, rising, into the fast line's input dummy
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
     - thermometer code, Q[0] on the top track
   * - VDD
     - supply
     - met1, n-well ring
     - 1.8 V
   * - VSS
     - ground
     - met1, p-tap ring
     - ground and the isolated p-well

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

The first pair is the transfer bench's lock at tt (``tests/cases/transfer_tt_lock.txt``). The second comes from a secant search like the replica's on the extracted block itself, from the input dummy's output to stage 15 of each line, to 1 ps of 6.25 and 6.6406 ns. The codes above come from the test on the working tree of the transfer bench, before it was committed (184 s on eight cores beside other runs). With a bare tap_buffer on each replica tap, as ``benches/replica.sp`` still has, the replicas lock at 0.969 and 0.953 V at tt, and there the block read 0, 7 and 14, because each tap net of the block carries 13.3 fF of wire against 9.1 fF for a cell's OUT, the next cell's IN and a tap_buffer's input.

