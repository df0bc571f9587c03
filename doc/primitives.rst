Matched primitives
==================

Every block of lilmatch is drawn from a small set of matched primitives. Each primitive is a Python function in ``lilmatch.primitives`` that takes sizes and returns a ``Built`` cell with three views: a schematic written from the intent by ``lilmatch.netlist``, a layout drawn in klayout.db from devices that Magic's generators make, and the expectations that lilmatch's own layout check compares with the built GDS. You build one cell, or all of them, with

::

   python3 -m lilmatch.build --out build pair_n_abba ring_dnw_s
   make

and you find ``build/spice/CELL.spice``, ``build/gds/CELL.gds``, ``build/expect/CELL.json`` and the rule report ``build/reports/CELL.rules.txt``. A size, ratio or name that a primitive cannot draw raises ``lilmatch.kit.KitError`` or ``lilmatch.primitives.PrimitiveError``, and the message begins with the rule it breaks (for example ``mirror.centroid`` for a 3:5 mirror, ``w.min`` for a width under the kit's minimum, ``device`` for an unknown device name).

Primitives
----------

.. list-table::
   :header-rows: 1

   * - Primitive
     - Function
     - Cells signed off
   * - Interdigitated and ABBA pair
     - ``pair(kind, w, l, nf, units, style)``
     - pair_n_abba (nfet 2/0.5 µm, ABBA), pair_n_inter (nfet 4/1, ABABBABA), pair_p_abba (pfet 4/1, ABBA), pair_p_inter (pfet 2/0.5 with two fingers, ABABBABA)
   * - Ratioed mirror
     - ``mirror(kind, w, l, ratio)``
     - mirror_n_17_16 (nfet 2/0.5, 17:16), mirror_p_1_4 (pfet 4/1, 1:4)
   * - Two-device MOS array
     - ``mos_array(kind, w, l, rows, units)``
     - mos_array_s (nfet 2/0.5, AB over BA), mos_array_l (pfet 4/1, ABBA over BAAB)
   * - 1:8 pnp array
     - ``pnp_array(emitter)``
     - pnp_array_s (W0p68L0p68), pnp_array_l (W3p40L3p40)
   * - Interleaved resistor pair
     - ``res_pair(variant, length, units)``
     - res_pair_s (res_xhigh_po_0p35, 4 µm strips), res_pair_l (res_xhigh_po_0p69, 8 µm strips)
   * - Delay-cell row
     - ``delay_row(stages, head=0, bias=False)``
     - delay_row_4, delay_row_18 (the fine stage's line: input dummy, 16 stages, output dummy); the fine stage builds its two lines with ``head=2, bias=True``
   * - Guard rings
     - ``draw_ring(canvas, kind, inner)``
     - ring_ptap_s, ring_ptap_l, ring_nwell_s, ring_nwell_l, ring_dnw_s, ring_dnw_l

A delay row with ``head`` set runs a second control pair, VCH and VPH, between VSS lines over its first ``head`` cells (the left end dummy first), which take those instead of VC and VP. With ``bias``, a line_decap and a line_bias stand at the row's head on VC and VP, 1.3 µm apart for the n-well spacing, and the bus, its shields and the input run on 4.2 µm past them, where a block lands its control risers. The right end keeps its shield frame.

MOS pairs, mirrors and arrays are drawn from bare units (the generator's ``guard 0``) placed by translation only, so every unit has one orientation. A dummy unit with gate, source and drain on the rail stands at both ends of every row. Sources and drains are routed down and gates up, each by a met1 stub to a met2 track. Every stub reaches the far edge of its channel and every track crosses the whole row, so the A and B nets carry equal metal. A p-tap ring surrounds nfet cells and an n-well ring surrounds pfet cells. Units of a device are placed so that every device's centroid lies on the array's centre: a row is mirrored about its middle, and for two rows the second row exchanges A and B. A ratio with both counts odd has no such placement and is refused.

The pnp array places nine kit pnp_05v5 devices at the generator's own pitch, the single unit E1 in the centre and the eight units of E8 around it, with every base and collector on VSS. The resistor pair places ten res_xhigh_po strips in one row, a dummy, then A B B A A B B A, then a dummy, and joins each resistor's strips in series with met2 links inside a p-tap ring.

The delay-cell row abuts the delay_cell layout by translation, with an end dummy at each end whose input is tied to VSS. VC and VP run along the whole row on met3 between VSS shield lines (from the bottom VSS, VC, VSS, VP, VSS), with a drop to every cell. Each cell's output reaches the next cell's input by a short met3 wire, and both end dummies carry the same wire with the via left off, so the first and last real cells see the same wiring as the inner ones.

A guard ring is a closed tap ring drawn by lilmatch itself, with licon at 0.34 µm, mcon at 0.36 µm (the kit's closest mcon pitch), and li and met1 over the whole ring. The p-tap kind is a p+ tap on the substrate. The n-well kind puts an n+ tap in an n-well that also covers the ring's inside. The deep-n-well kind covers the inside with deep n-well, draws an n-well ring over the deep n-well's edge tied to VDD, and draws a p-tap ring inside it tied to VSS. Each ring cell encloses one small device with its drain and gate on ports D and G, because signoff's LVS refuses a schematic with no device and a cell whose only net is the substrate extracts no wiring capacitance.

Rule report
-----------

The layout check reads the built GDS, so it sees what was drawn. Each rule family runs when its section is in the expectations.

.. list-table::
   :header-rows: 1

   * - Rule
     - Limit
   * - array.units
     - every unit box holds a body (gate, pnp emitter or resistor body), every unit has the same number of bodies, and W and L agree within 2.5 nm
   * - array.ratio
     - every unit of every device is found
   * - array.centroid
     - every device's centroid within 5 nm of the array centre, worst of x and y
   * - array.orientation, array.dummies
     - one orientation for every body, and a dummy at both ends of every row
   * - wire.equal
     - metal area per layer of the nets of a group (DA and DB, GA and GB) equal within 1%, traced from each net's label through met1 to met4
   * - row.dummies, row.orientation, row.pitch
     - an end dummy of the same cell at both ends with its input on VSS, every instance in one orientation, equal pitch; where the row names a control point, each end dummy also has its neighbour's orientation and control net. Rows are found through sub-cells at their full transform, and two rows of one cell are told apart by their origin's y
   * - shield.sides, shield.length
     - VSS on both sides of each control line within 0.5 µm, along the whole row; a block lists one section per bus, and a net traced from a given point is judged on the line under that point
   * - ring.closed, ring.contacts, ring.ends, ring.metal, ring.implant
     - a closed tap ring, licon gaps at most 0.345 µm and mcon gaps at most 0.365 µm on every side, no long bare end, li and met1 all round
   * - ring.well, ring.dnw
     - the n+ tap in one n-well all round, the deep n-well's edge under the n-well ring all round, and a closed p-tap ring inside

Sign-off figures
----------------

``signoff run signoff/primitives.toml`` passes DRC, LVS and PEX on all 23 cells (the primitives, and the delay_cell, line_bias and tap_buffer that the row bench uses) and ends in SIGNOFF PASS. The figures below come from that run on commit 680b565, on the extracted netlists, with wire resistance extracted on the MOS and resistor cells. The two row-spread rows come from the run on commit 15c8577, which sets the bench's VC to the dense cell's replica locks, and whose delay rows are built from the dense delay cell (delay_row_4 is 1712 µm² and delay_row_18 5612 µm²).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss, 1.7 V, −40 °C
     - ff, 1.9 V, 85 °C
   * - target_pair_offset_uv, worst of six cells
     - ±50 µV
     - 4.87
     - 4.89
     - −4.72
   * - target_mirror_ratio_error_pct, 17:16
     - ±0.2%
     - −0.026
     - −0.029
     - −0.023
   * - target_mirror_ratio_error_pct, 1:4
     - ±0.2%
     - −0.0013
     - −0.0016
     - −0.0012
   * - target_pnp_dvbe_ratio_s
     - 1.008 to 1.048
     - 1.041
     - 1.038
     - 1.039
   * - target_pnp_dvbe_ratio_l
     - 0.981 to 1.020
     - 1.015
     - 1.014
     - 1.016
   * - target_res_ratio_error_pct_s
     - ±0.1%
     - 0.0002
     - 0.0002
     - 0.0002
   * - target_res_ratio_error_pct_l
     - ±0.1%
     - 0.0005
     - 0.0004
     - 0.0006
   * - target_row_spread_ps_4
     - 0.5 ps
     - 0.003
     - 0.019
     - 0.009
   * - target_row_spread_ps_18
     - 0.5 ps
     - 0.023
     - 0.039
     - 0.021

The offset is the differential gate voltage at equal drain currents, with both drains at one voltage. 50 µV is 2% of the random offset of the smallest pair (about 2.4 mV from A_VT). The mirror's error is the output over the input current against the unit count, with the output drain at the input's gate voltage. 0.2% is a thirtieth of the 6.25% step of the 17:16 split. The resistor ratio is RA over RB less 1 at 5 µA each. 0.1% moves a 0.5 V PTAT term of a bandgap by 0.5 mV.

ΔV_BE is taken at equal emitter current density: 5 µA into E1 and into E8 of the large array, and 0.2 µA into the small one, whose emitter has a 25th of the area. The figure is ΔV_BE over V_T ln 8 at the corner's temperature, and its window is ±2% about n_F, the forward emission coefficient of the kit's model for the emitter (1.0009 for W3p40L3p40, 1.028 for W0p68L0p68). Both arrays sit about 1.3% above n_F V_T ln 8 at every corner, so the layout adds no visible error. At 5 µA the small array read 1.11 to 1.13, because the model's emitter resistance (219 Ω) and knee current (33 µA) take over at that density.

The row spread is the largest less the smallest inner stage delay (the first and last real cells play the input and output dummies and are left out), on the worse of a rising and a falling edge. VC is the fast replica's lock voltage of the corner. Each row is driven through three single delay cells, its VP is held by a 1 nF bench capacitor on a line_bias, and every real tap carries a tap_buffer. The maximum time step is 8 ps, because halving it moved no stage delay by more than 0.09 ps.

The ring cells' area rows hold the drawn area: 79 and 869 µm² for the p-tap rings, 81 and 876 µm² for the n-well rings, 140 and 1056 µm² for the deep-n-well rings, around inner boxes of 10 × 6 and 40 × 20 µm.

Second methods
--------------

``tests/test_centroid.py`` compares ΔV_BE of both extracted pnp arrays at tt and 27 °C with V_T ln 8 = 53.78 mV, within 3%. The large array gives +1.5%. The small array gives +4.1%, which the model's n_F of 1.028 explains, and it stays a listed miss. A swapped array (negative ΔV_BE) or a factor of 2 fails either case. ``tests/test_mos_primitives.py`` compares the simulated mirror ratio at tt with the unit count within 1%, on the schematic and on the extracted netlist (0.94093 against 16/17 = 0.94118, and 3.99995 against 4). An exchanged input and output is 12.5% away at 17:16. The same file puts a known ±30 µV gate shift into the offset bench and reads it back within 0.05 µV.

Findings for the fine stage
---------------------------

Two effects seen in earlier versions of the row bench, run with ``signoff sim`` while the row was drawn, belong to the fine stage's bias and input. They stand in the fine stage's pending row.

With VP from a bare line_bias, every passing edge kicks VP, and the stage delays of delay_row_18 spread by 1.8 to 3.8 ps on the rising edge over the three corners. A 2 pF capacitor on VP barely helped, and 100 pF brought stages 2 to 16 within about 0.16 ps, so the fine stage's decoupling of VP must be sized against this kick.

The first inner stage carries the shape of the edge that enters the row. When the row's input net carried the wires of two row ends (a delay_row_4 driving the row), that stage's falling delay moved by up to 0.7 ps. With a 50 ps ideal edge straight into the first real cell, in a run at tt without tap loads, it moved by 2.4 ps on the rising edge and 18 ps on the falling edge. START and STOP must therefore reach the input dummies on nets loaded like an inner stage's, and the edges bench's code-0 width will show what remains.

Run time
--------

On eight cores the whole configuration took 37 s in the run above, with its checks side by side: DRC took 19 s, LVS 7 s, PEX 6 s and the five benches 37 s at their three corners. On one core (``taskset -c 5 signoff sim signoff/primitives.toml delay_row --corner C`` on commit 2d37ae3) the delay_row bench took 31 s at tt, 33 s at ss and 32 s at ff, extraction included. Each of the other benches simulates in less than a second. ``.ci/run`` on a clean clone of commit 2d37ae3 took 441 s on eight cores and 623 s on two (``taskset -c 0,1``), of which signoff/primitives.toml took 38 s and 69 s.
