# Routed blocks

The core cells are placed and routed by OpenROAD in a small block before any other cell is drawn. The block is a 4-bit ripple-carry adder of it_fa21 with an it_xx11 propagate on bit 3 and pairs of it_inv_1 buffering the carry in, the sums and the carry out (flow/core/core_block.v). `make block` builds the cells and their Liberty (`make cells char`) and then runs `make route`, which places and routes the block with flow/platform/block.tcl and streams it with flow/stream.py into build/block/core/core_block.gds. `[routed]` in signoff/core.toml judges the ODB and the GDS.

## Platform

Everything that follows the library rather than the block is kept in flow/platform, which later blocks (the block of every row cell, and the ring oscillators that the die takes as hard macros) will source as well:

| File | Contents |
|---|---|
| config.tcl | site, tap and filler cells, core margins, pin and signal layers, the detailed router's last iteration |
| build/template.tcl | site, row height, Metal1 and Metal2 track pitches and offsets and rail width, written by `python -m itera cells` from itera/template.py and read by config.tcl |
| floorplan.tcl | die and core sized from the cells' area and the utilisation |
| tracks.tcl | routing tracks on the cells' own grid |
| taps.tcl | it_tap at both ends of every row |
| pdn.tcl | Metal1 rails joined by Metal4 stripes, which carry the VDD and VSS pins |
| fill.tcl | it_fill in every gap |
| pack.tcl | cells packed into rows by their global position, read only when detailed placement fails (see Full cores) |
| config_kit.tcl | the kit's own rows, read over config.tcl when PLATFORM_CONFIG is kit (see Ring oscillators) |

flow/platform/block.tcl holds nothing of the core block itself. It takes its inputs from the environment, so another block needs only its netlist and the settings below:

| Variable | Meaning | Core block |
|---|---|---|
| TECH_LEF | the kit's technology LEF | sg13g2_tech.lef |
| LEFS | library LEF, site first | build/lef/itera_core.lef |
| LIBERTY | timing library | build/lib/itera_core_typ_1p20V_25C.lib |
| NETLIST | gate-level Verilog | flow/core/core_block.v |
| TOP | top module | core_block |
| PINS | pin constraints, optional | flow/core/pins.tcl |
| UTILIZATION | target utilisation in percent | 90 |
| OUT | results folder | build/block/core |
| PLATFORM_CONFIG | settings read over config.tcl, optional | unset |
| RCX_RULES | OpenRCX rules; when set, the routed block is extracted | unset |

The core library has no buffer and no tie cell, so the script runs no resizer, no clock tree and no synthesis. It follows these steps:

- It reads the technology LEF, the library LEF and the Liberty, and links the netlist.
- It sizes the core (see Utilisation) on whole sites and whole rows from the die origin, so the block's tracks are the cells' own (Metal1, Metal3 and Metal5 at y = 0.21 + 0.42 k, Metal2 and Metal4 at x = 0.24 + 0.48 k). The core keeps six sites (2.88 um) to the die at the sides and one row height at the top and bottom. These numbers come from build/template.tcl, and the script stops with one `block:` line before it reads a LEF when that file is missing or lacks one of them.
- it_tap is placed at both ends of every row.
- The power grid is the cells' Metal1 rails, joined by 1.2 um Metal4 stripes every 9.6 um that also carry the block's VDD and VSS pins.
- Inputs go on the left edge in bit order and outputs on the right (flow/core/pins.tcl), on Metal3 and Metal2.
- Global placement runs at a target density of the utilisation plus 0.05 (0.95 for the core block), then detailed placement, and it_fill closes the gaps. Where detailed placement fails, the rows are packed and it runs again (see Full cores).
- A failed pin placement, or a second failed detailed placement, stops the run with one `block:` line that names OpenROAD's error and the core.
- Global and detailed routing use Metal2 to Metal5, and OpenROAD's antenna check prints its counts.
- The ODB and DEF are written only when detailed routing has ended with no violation.
- With RCX_RULES set, OpenRCX extracts the routed block into a SPEF, and the routed netlist is written without taps and filler, which have no timing model.

KLayout reads the routed DEF with the kit's layer map and fills each placed cell from build/core.gds. A placed cell with no layout there stops the stream.

## Tap policy

We place it_tap at the two ends of every row and nowhere else. Every cell carries its own ptap and ntap stripes under the rails, so every source and drain is close to a tie and LU.a and LU.b hold with no tap cell at all (doc/template.md). A row therefore needs no tap for latch-up at any pitch. it_tap is still placed in every block because signoff's routed check wants every row cell in the block as now drawn. At the row ends a tap costs two sites a row and never cuts a row into pieces. Taps inside a row do, and a piece narrower than 14 sites is lost to it_fa21, which made detailed placement fail (DPL-0036) with a tap every 10 um. The right-hand tap is mirrored, so it_tap is placed in all four orientations.

## Utilisation

Utilisation is the area of the netlist's cells and the taps over the core, with the filler left out, which is the figure of OpenROAD's report_design_area. The core is sized from the cells' own widths. For each row count the sites per row are rounded down from the area at the target utilisation, so the block is never less full than asked. A row count is kept only when its rows, less the taps, can hold every cell by first fit with the widest cells first, and of those the squarest core is taken. Rounding on area alone can strand a wide cell: 16 cells of 14 sites cover the area of five rows of 54 sites, but each row holds only three.

We do not use initialize_floorplan -utilization, because it rounds the rows of a square core down and counts no taps. For the core block at 90% it gives 3 rows of 32 sites, an effective utilisation of 105%, which cannot hold the cells.

The core block is run at a target of 90% (`BLOCK_UTILIZATION` in the Makefile) and ends at 91.4%. The next smaller core, 4 rows of 31 sites (94.4%), still holds the cells by first fit, but detailed placement alone cannot legalise it (DPL-0036 on u_fa_3), so at a target of 92% the rows are packed first. The netlist's cells alone fill 78.9% of the core, as IFP-0104 reports. A small block pays for its taps: 8 it_tap are 16 of the 128 sites.

## Full cores

A designer outside the project placed an eight-bit ripple-carry adder on the platform: eight it_fa21 with it_buf_2 on every input and sum, it_tielo on the carry in and it_inv_4 on the carry out, 34 cells of 241 sites in all. We keep it as tests/cases/ripple8.v, with its pins (inputs left, outputs right) in tests/cases/ripple8_pins.tcl. On the platform of ed0a222 it placed and routed clean at 80 to 86% and at 91 to 93%, and detailed placement stopped with DPL-0036 at 87 to 90%, 94% and 95%. The core block stopped the same way at 92 to 95%. A failed target did not tell the user how full the block was.

detailed_placement legalises greedily. It takes the largest cells first, so every it_fa21 before the rest, and puts each on the free site nearest its global position. Global placement leaves so small a block bunched, so the first it_fa21 land in the middle of rows and leave pieces beside them that are shorter than the cells still to come. At 90% the adder has 6 rows of 45 free sites, 29 of them spare, and u_fa_6 and u_fa_7 found no 14 free sites in a row (DPL-0034). At 87 to 89% it was it_buf_2 that found no 5 free sites. Whether a target passes depends on where the pieces fall and not on how much room is left, which is why 91 to 93% passed between two failing ranges. Its rip-up step does not even repeat itself. From the same global placement, detailed placement of the adder at 94% failed in the sweep of ed0a222 below and succeeded in five other runs. A global placement overflow of 0.05, a global placement density of 1.0 and a displacement limit of 1000 um across and 100 um up and down were each tried on the adder and the core block at 80 to 95%, and each left the adder failing at 87 to 90% and the core block at 92 to 95%.

The platform therefore packs the rows itself when detailed placement fails (flow/platform/pack.tcl):

- block.tcl catches the failure, prints a `rows:` line and reads pack.tcl.
- Each cell is given a row, widest first, namely the row nearest its global position that still has room for it. Room is the row's free width less the cells already given to it. If a cell finds no row with room, the rows are given again by first fit in row order, which the floorplan has checked holds the cells.
- In each row the cells keep their global x order. They are moved right off their left neighbour and then left off their right neighbour and the row end, so none overlaps.
- detailed_placement runs again, finds every cell on a free site and moves none. improve_placement then shortens the wires, because the packing keeps the global x order but not the cells' nearness to their nets.

A block that detailed placement legalises on its own is placed as before, so the core block at 90%, itera's block at 85% and both rings keep the results of this note. When pin placement or the second detailed placement fails, the run stops with one line that names OpenROAD's error and the core, for example `block: pin placement failed (PPL-0111) on 1 row of 245 sites, 100.0% utilisation`, and no ODB or DEF is written.

### Sweep

`make sweep` (`python -m itera.sweep`) places and routes the adder, the core block and itera's block at every target from 80 to 95%, four OpenROAD runs at a time, into build/sweep/BLOCK/TARGET, and writes its tables to build/sweep/table.md. `--targets FIRST LAST`, `--blocks` and `--out` choose other runs. It reads the views that `make itera` builds and is not part of CI. Placed is yes when detailed placement legalised the global placement, packed when the rows were packed first, and no otherwise. Violations is the count after the last detailed routing iteration.

From `make sweep` at commit 172c4ec on this machine (48 runs), where itera's block holds two it_fa20tg in its top bits. The adder and core columns are those of the first run of the sweep, at 8052029, and itera's block of that run, which had no it_fa20tg, was placed at 94% and 95% without packing.

| Target | ripple8 placed | ripple8 violations | core placed | core violations | itera placed | itera violations |
|---|---|---|---|---|---|---|
| 80 | yes | 0 | yes | 0 | yes | 0 |
| 81 | yes | 0 | yes | 0 | yes | 0 |
| 82 | yes | 0 | yes | 0 | yes | 0 |
| 83 | yes | 0 | yes | 0 | yes | 0 |
| 84 | yes | 0 | yes | 0 | yes | 0 |
| 85 | yes | 0 | yes | 0 | yes | 0 |
| 86 | yes | 0 | yes | 0 | yes | 0 |
| 87 | packed | 0 | yes | 0 | yes | 0 |
| 88 | packed | 0 | yes | 0 | yes | 0 |
| 89 | packed | 0 | yes | 0 | yes | 0 |
| 90 | packed | 0 | yes | 0 | yes | 0 |
| 91 | yes | 0 | yes | 0 | yes | 0 |
| 92 | yes | 0 | packed | 0 | yes | 0 |
| 93 | yes | 0 | packed | 0 | yes | 0 |
| 94 | yes | 0 | packed | 0 | packed | 0 |
| 95 | packed | 0 | packed | 0 | packed | 0 |

The targets gave these cores (rows x sites a row, utilisation with the taps). Sites are rounded down, so a small block ends above its target, and the core block at 95% is 97.5% full.

| Target | ripple8 | core | itera |
|---|---|---|---|
| 80 | 6 x 55, 80.3% | 4 x 36, 81.2% | 6 x 61, 80.3% |
| 81 | 6 x 54, 81.8% | 4 x 36, 81.2% | 6 x 60, 81.7% |
| 82 | 6 x 53, 83.3% | 4 x 35, 83.6% | 6 x 59, 83.1% |
| 83 | 6 x 53, 83.3% | 4 x 35, 83.6% | 6 x 59, 83.1% |
| 84 | 6 x 52, 84.9% | 4 x 34, 86.0% | 6 x 58, 84.5% |
| 85 | 6 x 51, 86.6% | 4 x 34, 86.0% | 6 x 57, 86.0% |
| 86 | 6 x 51, 86.6% | 4 x 34, 86.0% | 6 x 56, 87.5% |
| 87 | 6 x 50, 88.3% | 4 x 33, 88.6% | 6 x 56, 87.5% |
| 88 | 6 x 50, 88.3% | 4 x 33, 88.6% | 6 x 55, 89.1% |
| 89 | 6 x 49, 90.1% | 4 x 32, 91.4% | 6 x 55, 89.1% |
| 90 | 6 x 49, 90.1% | 4 x 32, 91.4% | 6 x 54, 90.7% |
| 91 | 5 x 57, 91.6% | 4 x 32, 91.4% | 6 x 53, 92.5% |
| 92 | 5 x 56, 93.2% | 4 x 31, 94.4% | 6 x 53, 92.5% |
| 93 | 5 x 56, 93.2% | 4 x 31, 94.4% | 6 x 52, 94.2% |
| 94 | 5 x 55, 94.9% | 4 x 31, 94.4% | 6 x 52, 94.2% |
| 95 | 5 x 54, 96.7% | 4 x 30, 97.5% | 6 x 51, 96.1% |

The same sweep over the platform of ed0a222 placed and routed everything except the adder at 87 to 90%, 94% and 95% and the core block at 92 to 95%, where detailed placement stopped with DPL-0036.

### Limit

Placement no longer sets a limit below 100%, because every core that the floorplan accepts holds its cells by first fit. From `python -m itera.sweep --targets 96 100 --out build/sweep_high` at commit 172c4ec, which gave the same placements and core sizes as its first run at 8052029 except that itera's block, now with two it_fa20tg, was packed at 96%:

| Target | ripple8 placed | ripple8 violations | core placed | core violations | itera placed | itera violations |
|---|---|---|---|---|---|---|
| 96 | packed | 0 | packed | 0 | packed | 0 |
| 97 | packed | 0 | packed | 0 | packed | 0 |
| 98 | packed | 0 | packed | 0 | packed | 0 |
| 99 | packed | 0 | packed | 0 | packed | 0 |
| 100 | no, PPL-0111 | - | packed | 0 | no, PPL-0111 | - |

| Target | ripple8 | core | itera |
|---|---|---|---|
| 96 | 5 x 54, 96.7% | 4 x 30, 97.5% | 6 x 51, 96.1% |
| 97 | 4 x 66, 97.3% | 4 x 30, 97.5% | 6 x 50, 98.0% |
| 98 | 4 x 65, 98.8% | 3 x 38, 99.1% | 6 x 50, 98.0% |
| 99 | 3 x 85, 99.2% | 3 x 38, 99.1% | 4 x 72, 99.3% |
| 100 | 1 x 245, 100.0% | 1 x 105, 100.0% | 1 x 274, 100.0% |

At 100% the only core that the adder's or itera's cells both fill exactly and fit in is a single row. Its die is 13.86 um high, and its left edge has 13 pin slots for the 16 inputs, so pin placement stops with PPL-0111 and nothing is written. The highest target is therefore 99% for the adder and itera's block and 100% for the core block, whose 9 inputs fit on one row's edge. These limits are those of the three blocks swept. Other blocks have not been swept, and routing rather than placement may set their limit.

## Build order and failed runs

`make block` depends on `cells` for build/lef/itera_core.lef and build/core.gds, and on `char` for build/lib/itera_core_typ_1p20V_25C.lib, so a changed cell is never placed with an old view. `make test` runs cells, char, block, pytest, signoff and kitref in one make, where each is made once. `make route` does the OpenROAD run and the stream-out alone, on whatever build/ holds. It removes the previous core_block.odb, core_block.def and core_block.gds before OpenROAD starts, and removes the ODB and DEF again if OpenROAD fails, so a failed run leaves nothing for `make signoff` to judge. tests/test_block.py checks this with a copy of the block step and a library LEF that lacks it_fa21, and checks that a run which ends with a routing violation writes nothing. tests/test_place.py runs the core block at 92%, where the rows are packed, in the first pytest pass, and the adder of tests/cases at 90% and at 100% in itera's pass. At 100% the adder must stop in pin placement with its `block:` line and leave no ODB or DEF.

## Results

From `make route` (build/block/core/openroad.log and build/times.txt) and `signoff run signoff/core.toml --only routed` on this machine:

| Figure | Value | Source |
|---|---|---|
| Die | 21.12 x 27.72 um | IFP-0100 |
| Core | 15.36 x 18.48 um, 4 rows of 32 sites | IFP-0101, floorplan |
| Cells | 4 it_fa21, 1 it_xx11, 12 it_inv_1, 8 it_tap, 11 it_fill | core_block.def |
| Utilisation, taps in | 259.5 um2 of 283.9 um2, 91.4% | floorplan line, report_design_area |
| Utilisation, netlist alone | 224.0 um2, 78.9% | IFP-0104 |
| Pin access | 48 of 48 signal pins, none without an access point | pin access summary, stdCellPinNoAp |
| Detailed routing | 0 violations after iteration 0, no further iteration | DRT-0199 |
| Routed wire length | 271 um (Metal2 132 um, Metal3 133 um, Metal4 5 um), 90 vias | detailed_route |
| OpenROAD antenna check | 0 net and 0 pin violations | ANT-0002, ANT-0001 |
| OpenROAD run, whole script | 6.5 s wall | build/times.txt |
| signoff routed | DRC clean in the kit's KLayout deck, LVS 119 devices matched, every row cell used as now drawn, 36 instances | signoff |

The whole `signoff run signoff/core.toml` ends SIGNOFF PASS with this block.

The Metal2 straps of it_xx11 and it_fa21 are listed as OBS in their LEF. At 91% they still cost the block nothing that shows: the router found access to every pin and finished without a violation.

signoff's routed check does not judge the block's timing, antennas or density. The flow prints OpenROAD's antenna counts, but nothing fails on them. Timing is not checked.

## itera's block

signoff/itera.toml judges a block of its own that uses every row cell of the library (flow/itera/itera_block.v). It is an eight-bit ripple-carry adder of it_fa21 whose carry in comes from it_tielo. Every input goes through it_buf_2, because the pass-gate adders draw their inputs' charge, and every sum leaves through it_buf_2. The carry out leaves through it_inv_1 and it_inv_4 and, inverted, through a second it_inv_4. it_xx11 inverts the top bit of A against it_tiehi, and it_inv_1 and it_buf_2 take its two outputs to the ports. The block runs on the same platform and script as the core block, with both Liberty files (`make route BLOCK_NAME=itera`), and `make itera` runs it after building and characterising every cell.

From `make route BLOCK_NAME=itera` (build/block/itera/openroad.log and build/times.txt) and `signoff run signoff/itera.toml` at the commit that added it, on this machine:

| Figure | Value |
|---|---|
| Core | 6 rows of 57 sites |
| Cells | 8 it_fa21, 25 it_buf_2, 2 it_inv_4, 2 it_inv_1, 1 it_xx11, 1 it_tiehi, 1 it_tielo, 12 it_tap |
| Utilisation, taps in | 652 um2, 86.0% (target 85%) |
| Detailed routing | 3 violations after iteration 0, none after iteration 1 |
| Routed wire length | 861 um |
| OpenROAD antenna check | 0 net and 0 pin violations |
| OpenROAD run, whole script | 11.9 s wall |
| signoff routed | DRC clean, LVS 291 devices matched, every row cell used as now drawn, 100 instances |

## Ring oscillators

Each ring is a block that the die will take as a hard macro. itera/ring.py writes its structural Verilog and CDL, and the shared platform places and routes it, so no wire of a ring is drawn by hand. Every ring has 9 stages, ring nodes ring_0 to ring_8 and the output OUT, which it_buf_2 or sg13g2_buf_1 drives from ring_0. The kit ring also has the input EN, which starts and stops it (doc/study.md, Ring oscillators).

| Ring | Stage | Constants | Rows |
|---|---|---|---|
| ring_it_fa21_9 | it_fa21 carry (CI to CO), then it_inv_1 | A from it_tiehi, B from it_tielo | ours, itSite |
| ring_it_fa20tg_9 | it_fa20tg carry (CI to CO), then it_inv_1 | A from it_tiehi, B from it_tielo | ours, itSite |
| ring_kit_9 | sg13g2_xor2_1 (A to X), then sg13g2_nand2_1 | xor2 B from sg13g2_tielo, nand2 B from sg13g2_tiehi, but B of u_invert_0 from the input EN | the kit's, CoreSite |

`make ring STYLE=it_fa21` (or `STYLE=kit`, or `make rings` for both) builds a ring into build/ring/STYLE:

- `python -m itera.ringflow netlist` writes ring_STYLE_9.v and ring_STYLE_9.cdl, after ring.check has passed the Verilog.
- `python -m itera.ringflow layout` removes the previous results and checks the Verilog that the folder holds once more, so a netlist edited by hand with an even stage count or an open constant input is refused before OpenROAD starts. It then runs flow/platform/block.tcl, streams the routed DEF with flow/stream.py and writes the LEF abstract.

The it_fa21 ring reads build/lef/itera.lef, both typ Liberty files (itera_core and itera_logic) and build/itera.gds, so it must run after the itera batch's cells and the logic characterisation. The kit ring reads only the kit, from where it lies under PDK_ROOT.

| File | Contents |
|---|---|
| ring_STYLE_9.v, .cdl | structural netlist and schematic |
| ring_STYLE_9.odb, .def | routed block |
| ring_STYLE_9.spef | OpenRCX extraction with $FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules |
| ring_STYLE_9.routed.v | routed netlist without taps and filler |
| ring_STYLE_9.gds | stream-out, top cell ring_STYLE_9 |
| ring_STYLE_9.lef | CLASS BLOCK abstract |
| openroad.log | the OpenROAD run |

### Kit rows

The kit ring runs the same block.tcl with PLATFORM_CONFIG=kit, which reads flow/platform/config_kit.tcl over config.tcl. Everything else is shared.

| Setting | Our rows | Kit rows |
|---|---|---|
| Site | itSite, 0.48 x 4.62 um | CoreSite, 0.48 x 3.78 um |
| Library LEF | build/lef/itera.lef | sg13g2_stdcell.lef |
| Liberty | itera_core and itera_logic, typ | sg13g2_stdcell_typ_1p20V_25C.lib |
| Taps | it_tap at both row ends | none |
| Filler | it_fill | sg13g2_fill_1, sg13g2_fill_2 |
| Metal1 rails | 0.48 um | 0.44 um, as the kit cells draw them |
| Tracks | tracks.tcl | make_tracks.tcl of the ORFS ihp-sg13g2 platform, read from FLOW_HOME |
| Core margin | 2.88 um at the sides, 4.62 um at top and bottom | 2.88 um and 3.78 um |

The kit has no tap cell, and that platform's tapcell.tcl only cuts rows, so no tap is placed. Every kit cell ties its own wells. The decap cells are kept out of the filler because they break M1.b.

Note that the ORFS tracks put Metal1, Metal3 and Metal5 on a 0.48 um pitch and Metal2 and Metal4 on 0.42 um, the reverse of the pitches in the kit's technology LEF. The kit ring routes clean on them. Global placement of the kit ring raises its target density from 0.85 to 0.88 by itself (GPL-0302), and detailed placement then legalises the cells with no error.

### Abstract

itera/lef.py writes the abstract from the streamed GDS (`block_lef`). SIZE is the prBoundary that KLayout draws from the DEF's die area. A port's PIN holds the top cell's pin shapes on every net that a label of its name lies on, so the VDD and VSS stripes without a label join their pin through the rails. Every other piece of metal, the cells' own included, is OBS on its layer. OUT is a Metal3 pin on the right edge and EN of the kit ring a Metal3 pin on the left edge (flow/ring/pins.tcl), and VDD and VSS are the Metal4 stripes. A port with no label, or a pin shape on a net with no label, stops the writer with one line.

### Results

From `make rings` in the clean-clone `.ci/run` of commit 7be4d09 (build/ring/STYLE/openroad.log and build/times.txt) on this machine, for ring_it_fa20tg_9 of commit 172c4ec, and for ring_kit_9 of the clean-clone `.ci/run` of commit 3848a45, all at a target utilisation of 80%:

| Figure | ring_it_fa21_9 | ring_it_fa20tg_9 | ring_kit_9 |
|---|---|---|---|
| Die | 27.84 x 32.34 um, 900.35 um2 | 27.84 x 32.34 um, 900.35 um2 | 23.52 x 22.68 um, 533.43 um2 |
| Core | 5 rows of 46 sites, 510.0 um2 | 5 rows of 46 sites, 510.0 um2 | 4 rows of 37 sites, 268.5 um2 |
| Cells | 9 it_fa21, 9 it_inv_1, it_buf_2, it_tiehi, it_tielo, 10 it_tap, 46 it_fill | 9 it_fa20tg and the same others | 9 sg13g2_xor2_1, 9 sg13g2_nand2_1, sg13g2_buf_1, sg13g2_tiehi, sg13g2_tielo, 6 sg13g2_fill_1, 11 sg13g2_fill_2 |
| Utilisation, taps in | 408 um2, 80.0% | 408 um2, 80.0% | 218 um2, 81.1% (no taps) |
| Utilisation, netlist alone | 363.7 um2, 71.3% | 363.7 um2, 71.3% | 217.7 um2, 81.1% |
| Pin access | 67 of 67 pins | no pin without access points (stdCellPinNoAp 0) | no pin without access points (stdCellPinNoAp 0) |
| Detailed routing, violations after each iteration | 2, 1, 0 | 0 | 1, 0 |
| Routed wire length | 263 um (Metal2 156 um, Metal3 107 um), 101 vias | 251 um (Metal2 155 um, Metal3 96 um), 95 vias | 231 um (Metal2 139 um, Metal3 91 um), 92 vias |
| OpenROAD antenna check | 0 net and 0 pin violations | 0 net and 0 pin violations | 0 net and 0 pin violations |
| Layout step, whole | 4.3 s wall | 3 s wall | 8.0 s wall |

The die is the core plus the platform's margins, which hold the route from the buffer to OUT. The margins take 43% of the it_fa21 ring and 50% of the kit ring.

`signoff run signoff/itera.toml` of the same runs, with the rings as `[[cell]]` entries (row = false, bench = "ring"), gave:

| Check | ring_it_fa21_9 | ring_it_fa20tg_9 | ring_kit_9 |
|---|---|---|---|
| drc | no violation | no violation | no violation |
| lvs | 215 devices and 3 ports match, port order as configured | 206 devices and 3 ports match, port order as configured | 138 devices and 4 ports match, port order as configured |
| pex | 140.6 fF of wiring | 132.9 fF of wiring | 84.96 fF of wiring |
| lef | 27.84 by 32.34 um, 3 pins, no metal outside a PIN or OBS | 27.84 by 32.34 um, 3 pins, no metal outside a PIN or OBS | 23.52 by 22.68 um, 4 pins, no metal outside a PIN or OBS |
| original | differs from all 168 kit cells | differs from all 168 kit cells | differs from all 168 kit cells |
| logic (the ring bench stands in) | open: the bench's row of it_fa28 is not measured yet | open: the same row | open: the same row |

The kit ring's LVS takes the kit's subcircuits from its CDL, so no stand-in check is needed. The ring bench's own rows for these three rings pass (doc/study.md), and its logic items stay in signoff/pending until the ring of it_fa28 exists. The rings have no Verilog model (`verilog = ""`), and signoff's liberty check notes them as blocks without Liberty.
