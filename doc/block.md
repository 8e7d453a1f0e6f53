# Core block

The core cells are placed and routed by OpenROAD in a small block before any other cell is drawn. The block is a 4-bit ripple-carry adder of it_fa21 with an it_xx11 propagate on bit 3 and pairs of it_inv_1 buffering the carry in, the sums and the carry out (flow/core/core_block.v). `make block` runs flow/core/block.tcl and streams the result with flow/stream.py into build/block/core/core_block.gds, and `[routed]` in signoff/core.toml judges it.

The core library has no buffer and no tie cell, so the script runs no resizer, no clock tree and no synthesis. It follows these steps:

- It reads the kit's technology LEF, then lef/it_site.lef, the cell LEFs and the typ Liberty, and links the hand-written netlist.
- It floorplans on itSite with the core on a whole site and a whole row height, so that the block's tracks are the cells' own (Metal1, Metal3 and Metal5 at y = 0.21 + 0.42 k, Metal2 and Metal4 at x = 0.24 + 0.48 k).
- it_tap is placed every 10 um in each row.
- The power grid is the cells' Metal1 rails, joined by 1.2 um Metal4 stripes every 9.6 um that also carry the block's VDD and VSS pins.
- Inputs go on the left edge in bit order and outputs on the right (flow/core/pins.tcl), on Metal3 and Metal2.
- Global and detailed placement run at a target density of 0.6, and it_fill closes the gaps.
- Global and detailed routing use Metal2 to Metal5.

KLayout reads the routed DEF with the kit's layer map and fills each placed cell from build/core.gds. A placed cell with no layout there stops the stream.

## Results

From `make block` and `signoff run signoff/core.toml` on this machine:

| Figure | Value |
|---|---|
| Die | 26.88 x 32.34 um |
| Core | 21.12 x 23.10 um, 5 rows |
| Cells | 4 it_fa21, 1 it_xx11, 12 it_inv_1, 7 it_tap, 105 it_fill |
| Cell area with the taps, fillers left out | 255 um2, 52% of the core |
| Routed wire length | 249 um (Metal2 78 um, Metal3 171 um) |
| Detailed routing | 0 violations after the first iteration |
| OpenROAD antenna check | 0 net and 0 pin violations, against the ANTENNAGATEAREA and ANTENNADIFFAREA of our LEF |
| OpenROAD run, whole script | 3.0 s wall |
| signoff routed | DRC clean in the kit's KLayout deck, LVS 119 devices matched, every row cell used as now drawn |

The Metal2 straps of it_xx11 and it_fa21 are listed as OBS in their LEF. They cost this block nothing that shows: the router found access to every pin and finished without a violation. The block is small and sparse, so this says nothing yet about a dense block.

signoff's routed check does not judge the block's timing, antennas or density. The flow runs OpenROAD's antenna check and prints its counts in build/block/core/openroad.log, but nothing fails on them. Timing and density are not checked.
