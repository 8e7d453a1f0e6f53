# Routed blocks

The core cells are placed and routed by OpenROAD in a small block before any other cell is drawn. The block is a 4-bit ripple-carry adder of it_fa21 with an it_xx11 propagate on bit 3 and pairs of it_inv_1 buffering the carry in, the sums and the carry out (flow/core/core_block.v). `make block` builds the cells and their Liberty (`make cells char`) and then runs `make route`, which places and routes the block with flow/platform/block.tcl and streams it with flow/stream.py into build/block/core/core_block.gds. `[routed]` in signoff/core.toml judges the ODB and the GDS.

## Platform

Everything that follows the library rather than the block is kept in flow/platform, which later blocks (the block of every row cell, and the ring oscillators that the die takes as hard macros) will source as well:

| File | Contents |
|---|---|
| config.tcl | site, tap and filler cells, core margins, pin and signal layers, the detailed router's last iteration |
| floorplan.tcl | die and core sized from the cells' area and the utilisation |
| tracks.tcl | routing tracks on the cells' own grid |
| taps.tcl | it_tap at both ends of every row |
| pdn.tcl | Metal1 rails joined by Metal4 stripes, which carry the VDD and VSS pins |
| fill.tcl | it_fill in every gap |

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

The core library has no buffer and no tie cell, so the script runs no resizer, no clock tree and no synthesis. It follows these steps:

- It reads the technology LEF, the library LEF and the Liberty, and links the netlist.
- It sizes the core (see Utilisation) on whole sites and whole rows from the die origin, so the block's tracks are the cells' own (Metal1, Metal3 and Metal5 at y = 0.21 + 0.42 k, Metal2 and Metal4 at x = 0.24 + 0.48 k). The core keeps 2.88 um to the die at the sides and one row height at the top and bottom.
- it_tap is placed at both ends of every row.
- The power grid is the cells' Metal1 rails, joined by 1.2 um Metal4 stripes every 9.6 um that also carry the block's VDD and VSS pins.
- Inputs go on the left edge in bit order and outputs on the right (flow/core/pins.tcl), on Metal3 and Metal2.
- Global placement runs at a target density of the utilisation plus 0.05 (0.95 for the core block), then detailed placement, and it_fill closes the gaps.
- Global and detailed routing use Metal2 to Metal5, and OpenROAD's antenna check prints its counts.
- The ODB and DEF are written only when detailed routing has ended with no violation.

KLayout reads the routed DEF with the kit's layer map and fills each placed cell from build/core.gds. A placed cell with no layout there stops the stream.

## Tap policy

We place it_tap at the two ends of every row and nowhere else. Every cell carries its own ptap and ntap stripes under the rails, so every source and drain is close to a tie and LU.a and LU.b hold with no tap cell at all (doc/template.md). A row therefore needs no tap for latch-up at any pitch. it_tap is still placed in every block because signoff's routed check wants every row cell in the block as now drawn. At the row ends a tap costs two sites a row and never cuts a row into pieces. Taps inside a row do, and a piece narrower than 14 sites is lost to it_fa21, which made detailed placement fail (DPL-0036) with a tap every 10 um. The right-hand tap is mirrored, so it_tap is placed in all four orientations.

## Utilisation

Utilisation is the area of the netlist's cells and the taps over the core, with the filler left out, which is the figure of OpenROAD's report_design_area. The core is sized from the cells' own widths. For each row count the sites per row are rounded down from the area at the target utilisation, so the block is never less full than asked. A row count is kept only when its rows, less the taps, can hold every cell by first fit with the widest cells first, and of those the squarest core is taken. Rounding on area alone can strand a wide cell: 16 cells of 14 sites cover the area of five rows of 54 sites, but each row holds only three.

We do not use initialize_floorplan -utilization, because it rounds the rows of a square core down and counts no taps. For the core block at 90% it gives 3 rows of 32 sites, an effective utilisation of 105%, which cannot hold the cells.

The core block is run at a target of 90% (`BLOCK_UTILIZATION` in the Makefile) and ends at 91.4%. The next smaller core, 4 rows of 31 sites (94.3%), still holds the cells by first fit, but detailed placement cannot legalise it (`make route BLOCK_UTILIZATION=92` ends in DPL-0036 on u_fa_3). The netlist's cells alone fill 78.9% of the core, as IFP-0104 reports. A small block pays for its taps: 8 it_tap are 16 of the 128 sites.

## Build order and failed runs

`make block` depends on `cells` for build/lef/itera_core.lef and build/core.gds, and on `char` for build/lib/itera_core_typ_1p20V_25C.lib, so a changed cell is never placed with an old view. `make test` runs cells, char, block, pytest, signoff and kitref in one make, where each is made once. `make route` does the OpenROAD run and the stream-out alone, on whatever build/ holds. It removes the previous core_block.odb, core_block.def and core_block.gds before OpenROAD starts, and removes the ODB and DEF again if OpenROAD fails, so a failed run leaves nothing for `make signoff` to judge. tests/test_block.py checks this with a copy of the block step and a library LEF that lacks it_fa21, and checks that a run which ends with a routing violation writes nothing.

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
