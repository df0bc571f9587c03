Arbiter
=======

The arbiter decides which of its two requests rose first. A (START side) and B (STOP side) each pass through a tap_buffer, so the delay line sees the same load whichever side wins. Two cross-coupled NAND2 gates form the mutex, and a metastability filter turns their outputs into clean grants. An SR latch holds Q, and it takes a grant only while both buffered requests are high. The set input is NAND3(ga, ra, rb) and the reset input NAND3(gb, rb, ra), with the requests in mirrored stack order. When the leading pulse falls first, the mutex hands its grant to the other side, and the latch ignores that hand-over.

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

The devices of the A and B halves are placed as mirror images about the cross-coupled pairs in the middle of each row. Each cross-coupled device is split into two units, ABBA in the n row and BAAB in the p row, with a dummy at each end. The outer units of a 1-D common-centroid pair carry longer wires, so the two rows put that extra wire on opposite mutex nodes. The two tap_buffers are drawn as identical copies rather than mirror images, because the router always places a gate contact on the left of its device.

After extraction (``signoff extract``, the layout of this release) the A and B nets carry the capacitances below. The B input also couples 0.73 fF to the latch input rn and 0.08 fF to sn, where A has none, which makes the STOP side's next stage move with the decision (characterisation document, Tap loading).

.. list-table::
   :header-rows: 1

   * - Net pair
     - A side (fF)
     - B side (fF)
   * - A, B
     - 2.73
     - 2.85
   * - tap_buffer internal node
     - 5.08
     - 5.52
   * - ra, rb
     - 18.54
     - 20.15
   * - gan, gbn
     - 25.71
     - 22.85
   * - xa, xb
     - 9.11
     - 7.18
   * - ga, gb
     - 8.33
     - 7.99

Decisions
---------

``tests/test_arbiter.py`` sends two conversions per transient. The first sets the latch the other way and the second must flip it, so every decision is made from the opposite state. Leads are ±1, ±25, ±100 and ±390 ps, with pulse pairs of 2.0/2.0, 3.5/2.0 and 2.0/3.5 ns, and Q is read after both pulses have fallen. The test runs the schematic at tt and the extracted arbiter at the five locked corners.

The schematic makes no wrong decision at tt. The extracted arbiter makes no wrong decision at tt, ss 1.7 V 85 °C, ff 1.9 V −40 °C and ff 1.9 V 85 °C. At ss 1.7 V −40 °C it takes 4 of the 24 the wrong way, all with leads of ±1 ps. That case is kept in the test as a listed miss. With the slow edges of a tap rather than these ideal ones, the offset depends on the state the last decision left, by about 8 ps at tt and 15 ps at ss 1.7 V −40 °C. The characterisation document gives the offset, its spread and the resolution time constant at every corner, and the signoff rows that hold them.

An earlier layout of this release placed the B tap_buffer mirrored, used the same stack order in both NAND3 gates and ABBA in both rows. Its extracted arbiter switched only between 12 and 16 ps of lead at tt. The systematic offset budget is 2.4 ps.

The arbiter is 1738 µm² against its 312 µm² share of the fine stage's area budget, because each of its 50 devices has its own guard ring. That project row stays open in ``signoff/pending``.
