# lilmatch

lilmatch is a Python library of matched layout primitives for the SKY130 1.8 V devices, and of the blocks that are built from them. Its first block is the vernier (VDL) fine stage of a two-level time-to-digital converter, after "A High-Precision Time-To-Digital Converter Using A Two-Level Conversion Scheme" (Hwang, Chen and Tsao), sections II and III. Two lines of 16 current-starved delay stages, locked to 390.6 ps and 415.0 ps per stage, resolve one 24.4 ps LSB per stage, and 16 arbiters read where the STOP edge, in the fast line, overtakes the START edge.

## Setting up

You need these tools on PATH, and the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`):

| Tool | Used for |
|---|---|
| magic | the kit's device generators, and extraction inside signoff |
| netgen | LVS inside signoff |
| ngspice | every bench |
| klayout | placement, routing and the layout check (Python module `klayout.db`) |
| signoff | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off |
| Python 3.11 | the package, with numpy, scipy, klayout and pytest from PyPI |
| matplotlib | only `make sweep`'s picture (`pip install -e ".[doc]"`); CI does not draw it |

Two commands do all the set-up and every check on a fresh machine:

```
make          # installs the package, builds every layout, netlist and report into build/
make check    # runs the tests beside every signoff run
```

`make` installs lilmatch in editable mode with its test extra, then runs `python3 -m lilmatch.build`. `make check` starts pytest in the background, with each of its lines marked `test:`, runs the three sign-off configurations in turn on the same build (`make signoff-built`), and fails when either exits non-zero. Pytest runs on one core, so on two cores it shares the machine with the sign-off's simulations instead of running before them. CI runs `.ci/run`, which checks the tools, calls `make check` and prints the open items in `signoff/pending`.

## What is built

| Cell | Ports | Contents |
|---|---|---|
| delay_cell | IN OUT VC VP VDD VSS | two current-starved inverters, both edges starved, with MOS capacitors on the internal node in place of the tap load |
| line_bias | VC VP VDD VSS | the branch that makes VP from VC at the head of a line, a quarter copy of the starving devices |
| line_decap | VC VP VDD VSS | MOS capacitors on a line's two control nets, at the head of each line |
| tap_buffer | IN OUT VDD VSS | two inverters, the only load a tap sees |
| arbiter | A B Q VDD VSS | two tap_buffers, a NAND2 mutex, a metastability filter and a gated SR latch |
| vdl_fine | START STOP VCS VCF Q[15:0] VDD VSS | the fine stage laid out whole: both lines with their bias heads, the 16 arbiters between them, one deep-n-well ring (`lilmatch.blocks.vdl_fine`) |
| bandgap | VREF VCF0 VCS0 VDD VSS | the bias cell laid out whole: one p bank of every current copy, the op-amp's n parts, the start-up, the 1:8 pnp array and one resistor array, joined on met3 and met4 inside a p-tap ring (`lilmatch.blocks.bandgap`) |

For each laid-out cell, `build/` holds:

| Path | View |
|---|---|
| build/spice/CELL.spice | schematic, written by `lilmatch.netlist` from the cell's intent, never from its layout |
| build/gds/CELL.gds | layout: kit devices from Magic's generators, placed and routed in klayout.db |
| build/expect/CELL.json | what the layout check must find: ports, devices in their boxes or rings, matched pairs |
| build/reports/CELL.rules.txt | rule report of lilmatch's own layout check, read from the built GDS |

The matched primitives are built beside the cells, two sizes of each, and signed off on their own in `signoff/primitives.toml`:

| Primitive | Function | Rules in its report |
|---|---|---|
| interdigitated and ABBA pair | `lilmatch.primitives.pair.pair` | equal units, every centroid within 5 nm of the array centre, one orientation, dummies at both ends, equal metal on the A and B nets |
| ratioed mirror | `lilmatch.primitives.mirror.mirror` | unit ratio, centroid, one orientation, dummies |
| two-device MOS array | `lilmatch.primitives.mos_array.mos_array` | as the pair, in two rows |
| 1:8 pnp array and interleaved resistor pair | `lilmatch.primitives.centroid.pnp_array`, `res_pair` | unit ratio, centroid, one orientation, dummies for the resistors |
| multi-device resistor array | `lilmatch.primitives.centroid.res_array` | strips per device, every device's centroid on the array centre, one orientation, dummies at both ends of every row, closed p-tap ring |
| delay-cell row | `lilmatch.primitives.delay_row.delay_row` | end dummies at both ends, one orientation, equal pitch, VSS shields on both sides of VC and VP along the whole row |
| p-tap, n-well and deep-n-well guard rings | `lilmatch.primitives.rings.draw_ring` | closed ring, contacts at the kit's pitch, metal all round, the n-well and deep-n-well edges |
| p-tap and n-tap strips under a cell's rails | `lilmatch.primitives.rings.draw_strip` | checked in the cells' DRC |

The bandgap cell is laid out by `python3 -m lilmatch.blocks.bandgap --out build`, and by `make build`, from the sizes in `lilmatch.cells.bandgap.Sizes`, so a changed size or unit count only needs a rebuild. Its p bank holds every p copy of the core current in three point-symmetric rows, with the core pair and the op-amp loads next to the centre unit. The op-amp's n devices, the output diodes and the start-up devices sit in rings of their own below a met3 channel, and the resistor array and the 1:8 pnp array below them. Every net between the parts rises on met4 to its own track in the channel. The op-amp loads and the output diodes are one unit each, so each pair is placed symmetric about its array's centre but cannot share a centroid. A unit count that cannot be centred, such as two odd resistor chains, is refused before anything is drawn.

The bandgap document (`doc/bandgap.rst`) gives the cell's design, ports, headroom, the rows at every corner on its schematic and on its extracted netlist, its spread over mismatch and the hand check of its core.

The fine stage's document (`doc/vdl_fine.rst`) gives its floorplan, ports, area by part, check times, planted faults, the conversion test and the transfer curve by both methods at every corner. `make floorplan` redraws its picture, `doc/vdl_fine_floorplan.png`, from the built GDS. `make sweep` runs the full transfer sweep of the extracted block at tt in 2 ps steps outside CI and redraws `doc/vdl_fine_transfer.png` with its tables.

The primitives document (`doc/primitives.rst`) gives their layout, the rule limits, the sign-off figures at the three corners and the second methods.

The delay cell is sized in code by `lilmatch.sizing.size_delay_cell()` from the two target delays, the mismatch split (2.4 ps for the two followers an edge passes, 0.6 ps for each starving device) and the settling of the virtual rails between the edges of a 2.0 ns pulse, which caps the starving devices' length. The equations, the sizes and the replica lock at every corner are given in the delay-cell document (`doc/delay_cell.rst`). The arbiter takes a grant into its latch only while both buffered requests are high, so the mutex hand-over when the leading pulse falls first is ignored. The arbiter's layout and decisions are given in the arbiter document (`doc/arbiter.rst`). The project's table of the design-review findings, with the test or run that covers each, is `doc/design_review.rst`.

## Layout style

Every device is drawn by the kit's generator without a guard ring of its own (`guard 0`) and is placed as a subcell. n devices sit in one row above a p-tap strip under the VSS rail, and p devices in a second row under one n-well, below an n-tap strip under the VDD rail. The strips run the whole width of the cell, so abutted cells share them. The farthest diffusion lies 9.8 µm from its strip (the delay cell's p followers), inside the kit's 15 µm latch-up distance (rules LU.2 and LU.3 of the Magic tech file). The code is split by job:

| Module | Job |
|---|---|
| `lilmatch.placement` | a device with its gate bar, its stripe vias and its met2 stubs; rows packed at the kit's spacing; mirror images about an axis |
| `lilmatch.channel` | the channel between the rows: met1 tracks packed several nets to a track in an order that keeps an up stub from meeting a down stub of another net, with doglegs only for the nets on a cycle of that order |
| `lilmatch.primitives.rings` | the tap strips, as well as the closed guard rings |
| `lilmatch.layout` | `RowBuilder`, which ties these together and labels the ports |

A cell may ask for its right half to be drawn as the mirror image of its left half. The arbiter does, and its A and B nets then get equal wiring, except where a net and its mirror image both cross the axis and so need two tracks. A net that a parent cell runs on past the channel (the delay cell's VP and IN) keeps a wider column clear.

## Sign-off

`signoff run signoff/vdl_fine.toml` judges DRC, LVS and PEX of the five cells and of the laid-out fine stage, the area rows, the four layout faults and the two transfer faults of the fine stage, and every row of the specification. `signoff run signoff/primitives.toml` judges DRC, LVS and PEX of the 25 primitive cells and their project rows (pair offset, mirror ratio, ΔV_BE, resistor ratio, row spread and ring areas) at tt, ss 1.7 V −40 °C and ff 1.9 V 85 °C, and it ends in SIGNOFF PASS. `signoff run signoff/bandgap.toml` judges DRC, LVS and PEX of the bandgap cell and of the three line cells that its start bench uses, start_ok and start_ratio at the five locked corners, the project's start-up, headroom and mismatch rows, the stretch rows of tempco and PSRR, and the fault startup_removed (see the bandgap document, `doc/bandgap.rst`). `make check` runs the three configurations and prints the time of each. After the fine stage's run it judges the edge model's INL and DNL yields at the stage and arbiter spreads that the run measured (`python3 -m lilmatch.model_yield build/signoff/vdl_fine/report.json signoff/pending`, rows target_model_inl_yield and target_model_dnl_yield), and it fails when a missed row is not listed in `signoff/pending` as a `lilmatch:miss:` row or a met row still is. The locked specification lives in `signoff/*.limits.toml` and is copied from the shared lock with `rsync -rl --exclude pending ../shared/lock/ .` whenever it changes. The project's own rows are named `target_*`. Everything not met or not built yet is listed in `signoff/pending`, which CI prints. A row under which nothing fails is removed from that list. The planted faults that are not built yet stay open as the project's `lilmatch:fault:*` rows.

The replica bench (`benches/replica.sp`) builds a 16-stage line of extracted delay cells with a tap_buffer on every tap and a line_bias at its head, for both lines in one transient, and locks them by a secant search on VCF and VCS to 6.2500 ns and 6.6406 ns inside 0.3 V to VDD − 0.3 V. The delay-cell document gives the lock at every corner and the run that made it.

The transfer bench (`benches/transfer.py`) locks two replica lines that carry the fine stage's own tap and inner-net wire, finds the arbiters' offsets from both latch states at the lock, and runs the extracted block once; `lilmatch.transfer` turns the tap crossings and offsets into the 16 code edges and the rows lsb, dnl, inl_high, inl_low, arbiter_offset, lock_fast and lock_slow at every corner (method A). The edges bench (`benches/edges.py`) converts on the block in 2 ps steps about edges 0, 7 and 15 and holds them within 3 ps of method A's at tt, ss 1.7 V −40 °C and ff 1.9 V 85 °C (method B), with the width of code 0, the carry edge and the kick of the decisions on the slow line.

The central cells are characterised on their extracted views by further benches in the same configuration: the delay cell's stage delay against VC, lock range, rise and fall and pulse width at every corner (`benches/delay.sp`), its stage-delay spread over 40 mismatch samples (`benches/stage_mc.sp`) and the share of each device in it (`benches/stage_shares.py`), the arbiter's offset, spread and resolution time constant (`benches/arbiter_offset.sp`) and the share of each device in its spread (`benches/arbiter_shares.py`), its decisions under pulses (`benches/arbiter_pulses.sp`), and the next stage's delay against the arbiter's decision (`benches/tap_kick.sp`). The characterisation document (`doc/characterisation.rst`) gives each figure with its margin, the designs of the delay cell that were tried, the statistical edge model (`python3 -m lilmatch.edge_model`) and the single-core run time of every deck.

The repeat bench (`benches/repeat.sp`) runs three stages of extracted delay cells three times in one mismatch sample, with a reset before the second run and an alterparam and reset before the third, and the row `target_repeat_ps` holds the largest change to 0.01 ps over three samples at tt. Under signoff it reads 0.0003 ps, and the same deck in plain ngspice with the kit's tt_mm section reads about 10 ps, because there each reset draws new mismatch (design review R12).

Two project rows gate the cell areas: 450 µm² for a delay cell, which leaves the two lines' 25,000 µm² room for shields and decoupling, and 312 µm² for an arbiter (5,000 µm² over 16). Both are met (see the delay-cell and arbiter documents for the figures and the run that made them).

Two benches judge the dense cells as the fine stage uses them. `benches/arbiter_pairs.py` reads the extracted arbiter and compares the total capacitance of each A and B net pair (wire, junction and gate, by `lilmatch.netcap`), and the row `target_arbiter_pairs` holds the largest difference to 3%. `benches/supply_cells.sp` assembles the fine stage from the extracted cells, runs four conversions at ΔT = 0.5, 8.5 and 15.5 LSB at tt, and prints the current of the delay cells, the arbiters and the bias branches with the code read at each conversion. The row `target_supply_cells` holds the total to 1.0 mA, and `target_supply_hand_ratio` compares it with f · VDD · C_switched plus the bias current (`lilmatch.supply_hand`, design review R8).

## Tests

`python3 -m pytest -v tests` runs the tests: the Tcl and SPICE writers, device generation at two sizes, illegal sizes and kit names, the router, the layout check against cases just past each limit, every primitive at its two sizes with its netlist and rule report, faults edited into copies of the built primitives (a centroid one grid step past 5 nm, a missing dummy, a ring gap of one contact pitch, a shield one cell short), the second methods of ΔV_BE and of the mirror ratio, the repeat bench outside signoff, the sizing equations against a simulated line of extracted cells and at their settling and matching limits, the lock search's failing outcome, the arbiter's decisions on its schematic and on its extracted netlist at every locked corner, the statistical edge model against its windows and against a hand calculation of its variance, the role finder and share arithmetic of the stage_shares bench, the arbiter_shares bench's roles, groups, search and hand ratio, with its decks run on stand-in cells (`tests/test_arbiter_shares.py`), the model-yield step against reports just past each row (`tests/test_model_yield.py`), the tap-loading sweep on the schematic cells with and without the tap buffers, the net-capacitance reader and pair comparison with a hand sum of one net from the GDS as its second method (`tests/test_netcap.py`), the supply hand figure (`tests/test_supply_hand.py`), the row placer and channel router (`tests/test_layout.py`), the layout check on a block's hierarchy with mirrored rows, rotated devices, several shielded buses and met4 tap wires (`tests/test_rules_block.py`), the conversion of the extracted fine stage at the replicas' lock and at its own lock with the reader of its printed codes (`tests/test_vdl_fine_convert.py`), the transfer analysis and the transfer and edges benches' decks against cases just past each window, swapped lines, a doubled LSB, garbled edge files and a hand-worked edge (`tests/test_transfer.py`), the block's transient at two time steps (`tests/test_transfer_step.py`), the fine stage's area by part against its cells (`tests/test_floorplan.py`), the resistor array's order, refusals and built cells (`tests/test_res_array.py`), the bandgap layout's rule report, ports and devices against its intent, at its sizes and at changed ones (`tests/test_bandgap_layout.py`), the bandgap headroom reader and its margins against a hand figure from node voltages (`tests/test_headroom.py`), the hand solution of the bandgap core against one operating point of its schematic at tt (`tests/test_bandgap_hand.py`), and the figure logic of the delay, stage_mc, tap_kick and arbiter_pulses decks, run on stand-in cells whose delays the test sets (`tests/test_bench_logic.py`). A case that fails and stays in as a listed miss is marked as an expected failure, with its reason, and pytest prints it. Each listed miss also stands in `signoff/pending` as a `lilmatch:miss:` row with its best figure.
