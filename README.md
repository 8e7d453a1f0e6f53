# itera-carry

itera-carry is a standard-cell library for IHP SG13G2 and the adder test die built from it. The die compares full-adder styles by energy per add at 1.2 V after layout and extraction. Every cell is generated from Python: Magic 8.3's device generators draw the transistors, klayout.db places and wires them on the library's own row template, and the machine's `signoff` command judges the result.

## Use

The main job builds the default batch (`core`) into `build/`:

    make cells

This writes `build/CELL.gds` for each drawn cell, the merged `build/core.gds`, and the library LEF `build/lef/itera_core.lef`, which holds the site itSite ahead of every macro, so a tool reads it after the kit's technology LEF alone. The test command, which CI runs through `.ci/run`:

    make test

It runs the three configurations in order, and stops at the first that fails:

- core: builds the core batch, characterises it at typ and slow (`make char`), places and routes the core block (`make block`), runs pytest and then `signoff run signoff/core.toml` whole;
- kitref: characterises the kit reference cells and runs `signoff run signoff/kitref.toml` (`make kitref`);
- itera: builds every cell of the library with lef/itera.lef, characterises the logic cells (it_inv_4, it_buf_2, it_tiehi, it_tielo) and the arith cell (it_fa20tg) into Liberty files of their own, places and routes itera's block of every row cell (`make route BLOCK_NAME=itera`) and the three ring oscillators (`make rings`), runs the second pytest pass (tests marked `itera`, which read what this step and kitref build) and `signoff run signoff/itera.toml`, whose energy bench measures energy per add and whose ring bench measures and predicts the rings' periods and starts every ring from supply ramps at typ and slow (doc/study.md).

It then prints `signoff/pending`, `build/times.txt` and the budget read from it. Some tests read build/extracted, build/lib and build/block, so `make pytest` on its own needs `make block` first, which builds and characterises the cells before it places them. Both commands first make `.venv` from requirements.txt when it is missing or older than that file, so a fresh clone needs no other set-up.

Inside the venv (`. .venv/bin/activate`) the generator also runs directly:

    python -m itera cells --only it_inv_1
    python -m itera check --batch core      # signoff's drc, abutment, lvs, lef and original
    python -m itera ro --adder it_fa21 --stages 9    # after make itera; it_fa20tg, or kit for the kit's ring

The library holds it_inv_1, it_inv_4, it_buf_2, it_tiehi, it_tielo, it_xx11, it_fa21, it_fa20tg, it_tap and it_fill (doc/cells.md). Every cell has a datasheet in datasheets/, CELL.md with a KLayout picture CELL.png. It gives the function and area beside the kit's nearest cells, the model section of each corner, the capacitance and maximum transition of each input, the maximum load of each output, the delay, transition and energy of each default arc and the leakage, at typ and slow.

Other targets:

| Command | Does |
|---|---|
| `make check` | builds the core cells and runs signoff's drc, abutment, lvs, lef and original on them (`python -m itera check`) |
| `make char` | characterises the core cells at typ and slow into build/lib, with Verilog and datasheets (doc/characterisation.md); `python -m itera char --corner typ --vdd 1.0` characterises at another supply |
| `make between` | simulates every Liberty table of the core, logic and arith cells at the middle of every index cell at typ and slow and lists the entries outside signoff's 5% or 2 ps (doc/characterisation.md, Between grid points); reads what `make itera` builds, outside CI |
| `make char-plain` | characterises a batch again without the characteriser's levers into build/plain and compares every entry with the run with them (doc/characterisation.md, Levers); outside CI |
| `make corners` | characterises at every corner of corners/, the fast and study corners too, and runs the energy bench and the carry ripple at each |
| `make itera` | runs kitref, builds every cell with lef/itera.lef, runs the second pytest pass and `signoff run signoff/itera.toml` |
| `make ripple` | the carry ripple through eight extracted stages of it_fa21, of it_fa20tg and of the kit adder, at typ and slow (doc/study.md) |
| `make block` | builds and characterises the cells, places and routes the core block with OpenROAD and streams its GDS (doc/block.md) |
| `make route` | places, routes and streams the core block from what build/ holds now, without rebuilding the cells or the Liberty |
| `make sweep` | places and routes the adder of tests/cases, the core block and itera's block at every target from 80 to 95% into build/sweep and prints placement and detailed-routing violations by target (doc/block.md, Full cores); reads what `make itera` builds, outside CI |
| `make ring STYLE=it_fa21` | writes the netlists of the 9-stage ring of it_fa21 (or of it_fa20tg, or of the kit's xor2 and nand2, `STYLE=kit`), places, routes and extracts it, streams it and writes its LEF abstract into build/ring/STYLE (doc/block.md); `make rings` builds all three |
| `make kitref` | characterises sg13g2_inv_1, sg13g2_buf_1, sg13g2_xor2_1 and sg13g2_mux2_1 and runs `signoff run signoff/kitref.toml` |
| `make views` | copies the library LEFs into lef/, the typ and slow Liberty into lib/, build/verilog into verilog/ and build/datasheets into datasheets/, or nothing when one of them is missing |
| `make example` | the designer's recipe below on the core block: Icarus, OpenSTA timing, SDF and power, Icarus with the SDF |
| `make bench NAME=inv_fo4 [CORNER=slow]` | runs one deck in build/benches/NAME (NAME-CORNER away from typ), beside the kit's .spiceinit and a corner.spice written from corners/CORNER.toml, on one ngspice thread, prints the table read from its output, and keeps both in NAME.out there |
| `make benches` | every bench at typ, and those that take a corner at slow too, as many at once as there are cores |

The benches are inv_fo4, drive_fo4, adder16_slice, adder_sizing and fa21_chain from benches/, and adder_levels from tests/cases/. adder_sizing runs its deck once for each adder style, one session after another, each in a folder of its own under the run folder (doc/cells.md, Circuit and sizing). The energy bench runs inside `signoff run signoff/itera.toml` at every corner of the lock, and by hand as `python -m itera.bench.energy --corner slow`.

## Using the library

A design that uses the library takes the committed views: lef/, lib/, verilog/ and datasheets/.

- The rows are 4.62 um high on the site itSite (0.48 x 4.62 um), eleven Metal1 tracks of 0.42 um, with the rails and pins on Metal1 (doc/template.md). They do not abut the kit's 3.78 um rows on CoreSite, so a block keeps our cells and the kit's in rows of their own.
- A tool reads the kit's technology LEF ($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef) first and then lef/itera.lef, which holds the site ahead of every macro.
- The Liberty files are named like the kit's, one a part of the library and corner, typ and slow:

| File | Cells |
|---|---|
| lib/itera_core_typ_1p20V_25C.lib, lib/itera_core_slow_1p08V_125C.lib | it_inv_1, it_xx11, it_fa21, and it_tap and it_fill as physical cells (dont_use) |
| lib/itera_logic_typ_1p20V_25C.lib, lib/itera_logic_slow_1p08V_125C.lib | it_inv_4, it_buf_2, it_tiehi, it_tielo |
| lib/itera_arith_typ_1p20V_25C.lib, lib/itera_arith_slow_1p08V_125C.lib | it_fa20tg |

- verilog/CELL.v holds each cell's function and a specify block with delays from the typ Liberty at a point that its comment names, under `timescale 1ns / 1ps`.
- Outputs of it_xx11, it_fa21 and it_fa20tg are driven through pass gates. A chain of their carries is slower than its summed Liberty stage delays (doc/study.md, Ring oscillators). The same holds for a single cell: when a cell drives A, B or CI of these cells and their output carries a large load, STA is optimistic, because the driver also charges the output through the pass devices and the pin capacitance leaves that load out. The timing of any path through these inputs must therefore come from a simulation of the extracted cells, as our blocks take it.

`make example` runs the recipe on the core block (flow/core/core_block.v, a 4-bit adder), from the committed views alone, with tests/cases/designer/core_block_tb.v checking all 512 input vectors and tests/cases/designer/core_block.tcl for OpenSTA. Run on this machine with Icarus Verilog 13.0 and OpenSTA 3.1.0, it printed:

| Step | Command | Result |
|---|---|---|
| Function, with a VCD | `iverilog -g2012 -DVCD=... -s core_block_tb ...`, then `vvp` | 512 vectors, 0 errors |
| Timing | `sta ... core_block.tcl`: Liberty typ, a virtual clock of 10 ns, 96.6 ps input slew, 7.8 fF on every output | worst path b[0] to s[3], 0.651 ns |
| SDF | `write_sdf -no_timestamp` in the same script | min and max filled, typ empty, 80 COND entries |
| Power | `read_vcd -scope core_block_tb/dut` and `report_power` in the same script | 3.96 uW over the 5.12 us of the bench, 34% internal |
| Function with the SDF | `iverilog -g2012 -gspecify -Tmax -ginterconnect -DSDF=...`, then `vvp` | 512 vectors, 0 errors |

Note the following about these tools:

- OpenSTA's SDF leaves the typ value of every triple empty, so Icarus is told `-Tmax` (or `-Tmin`), and `-ginterconnect` takes the INTERCONNECT lines. Without both flags the same run reported "Chosen value not defined" once and "Could not find net" 33 times, and still ended with 512 vectors and no error. With them, Icarus still reports "Could not find intermodpath" for the second load of a[3] and of b[3], whose interconnect delays are zero.
- Icarus read the 80 COND entries without a message. We did not check whether it applies them.
- Without the virtual clock, OpenSTA stopped `read_vcd` with "No clocks have been defined".

The library is for structural instantiation, and is no synthesis target. Yosys's `abc -liberty lib/itera_core_typ_1p20V_25C.lib` stops with "ABC failed" on a two-gate design, and ABC's `read_lib` finds no buffer, no AND2, NAND2, OR2 or NOR2, and two multi-output cells (it_xx11 and it_fa21). Blocks are written as structural Verilog netlists of the cells (flow/core/core_block.v).

## Sign-off

`signoff` is the project's sign-off. It is installed on the machine and is not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason. The core and kitref configurations end SIGNOFF PASS today. itera ends SIGNOFF OPEN, with only the lock's binding rows of later stages pending (it_fa28's energy and ring rows, and the ring bench's logic items, which wait for its ring). signoff/pending also lists the cells, structures, proofs and faults of later stages, and CI's estimated time on 2 cores. `signoff/NAME.limits.toml` are locked copies of the specification's part of each configuration, and `signoff run` compares them with the lock.

## Listed misses

These test cases miss their bound and stay in as strict expected failures, so CI passes while they miss and fails the day one of them passes:

| Test | Bound | Measured | Why |
|---|---|---|---|
| tests/test_power.py, all 56 transitions of it_fa21 | OpenSTA's internal energy within 15% of ngspice's | 44% low | 32 of the vectors move several inputs at once, which no Liberty event describes (doc/characterisation.md, Energy) |
| tests/test_drive_liberty.py, FO4 of it_inv_4 | bench within 10% of the Liberty | 13% and 11% faster (rise, fall) | the bench's cells are schematic, with no junction or wiring capacitance (doc/cells.md) |
| tests/test_char_midpoints.py, it_fa21 B to CO delay when A&!CI at slow, between grid points | signoff's 5% or 2 ps | Liberty 15.9% slow | the delay steps across a line of slew and load at sharp slews (doc/characterisation.md, Between grid points) |
| tests/test_char_between.py, 32 groups of the sample between grid points (cell, arc, state and table, at typ or slow) | signoff's 5% or 2 ps | Liberty up to 9.6% fast and 29.8% slow | default transitions, the largest over side states that swap places, and the pass states of the carry at sharp slews (doc/characterisation.md, Between grid points) |

Beside each miss a guard fails when its gap leaves a band around today's, so a miss cannot grow unseen: FO4 +10% to +25% (Liberty over bench, 14.6% and 12.7% today), power -55% to -35% (-44.4%), B to CO +8% to +24% (+15.9%), and each group of the sample from half to one and a half times its largest gap.

## CI budget

Printed by `python -m itera.budget` (which `make test` runs last) from build/times.txt of `.ci/run` on a clean clone of commit 3848a45, on 2026-12-20 on this machine with 8 cores and nothing else running. `make test` took 1724 s. The last column estimates each step's wall time on a 2-core machine, as the longer of its wall time and its CPU time over two.

| Step | Wall | CPU | Wall on 2 cores, estimated |
|---|---|---|---|
| cells core | 2 s | 0.1 min | 0.0 min |
| char typ core total | 141 s | 14.7 min | 7.3 min |
| char slow core total | 189 s | 17.8 min | 8.9 min |
| block core place, route | 10 s | 0.2 min | 0.2 min |
| block core stream | 0 s | 0.0 min | 0.0 min |
| pytest | 299 s | 11.9 min | 6.0 min |
| signoff run core | 34 s | 2.9 min | 1.4 min |
| char typ kitref total | 39 s | 3.7 min | 1.9 min |
| char slow kitref total | 27 s | 2.5 min | 1.2 min |
| signoff run kitref | 8 s | 0.6 min | 0.3 min |
| cells itera | 1 s | 0.1 min | 0.0 min |
| cells logic | 1 s | 0.0 min | 0.0 min |
| char typ logic total | 10 s | 0.5 min | 0.3 min |
| char slow logic total | 10 s | 0.5 min | 0.2 min |
| cells arith | 1 s | 0.0 min | 0.0 min |
| char typ arith total | 139 s | 11.8 min | 5.9 min |
| char slow arith total | 163 s | 14.1 min | 7.1 min |
| block itera place, route | 21 s | 0.3 min | 0.4 min |
| block itera stream | 0 s | 0.0 min | 0.0 min |
| ring it_fa21 layout | 11 s | 0.2 min | 0.2 min |
| ring it_fa20tg layout | 6 s | 0.1 min | 0.1 min |
| ring kit layout | 8 s | 0.1 min | 0.1 min |
| pytest itera | 233 s | 10.4 min | 5.2 min |
| bench energy typ_1p20V_25C | 181 s | 4.3 min | 3.0 min |
| bench energy slow_1p08V_125C | 193 s | 4.2 min | 3.2 min |
| bench ring slow_1p08V_125C | 247 s | 11.0 min | 5.5 min |
| bench ring typ_1p20V_25C | 254 s | 12.9 min | 6.4 min |
| signoff run itera | 338 s | 36.2 min | 18.1 min |
| all steps, benches inside signoff counted once | 1693 s | 128.9 min | 64.9 min |

The energy and ring benches run inside `signoff run itera`, so their rows are part of that step's time and the sum leaves them out. The Python install took 14 s before these steps. The whole run took 128.9 CPU-minutes, about 65 minutes on 2 cores by the estimate, which passes the specification's 60 minutes, so signoff/pending holds the row ci:two_cores. Against the clean-clone run of 172c4ec (41.9 CPU-minutes), the larger indices (doc/characterisation.md), the sample between grid points in both pytest passes and the starts of the ring bench (doc/study.md, Ring oscillators) add to the time, and this machine runs slower: the characteriser of that commit took 24.5 CPU-minutes for the core's two corners here (`make test` of commit b3ebdcf, build/times.txt), against 12.9 in that run and 32.5 with the larger indices in this one.

## Tools

| Tool | Used for |
|---|---|
| Magic 8.3 with the kit's magicrc | `sg13g2::sg13_lv_nmos` and `sg13_lv_pmos` device generators |
| KLayout 0.30 Python module (`klayout` from PyPI, pinned in requirements.txt) | placing, wiring, GDS and LEF |
| ngspice 45 | benches in benches/, characterisation |
| OpenROAD, OpenSTA, Yosys | reading the LEF and Liberty in tests, placing, routing and extracting the blocks and rings, predicting the rings' periods |
| ORFS ihp-sg13g2 platform under `FLOW_HOME` | the kit rows' tracks (make_tracks.tcl) and OpenRCX rules (rcx_patterns.rules) for the rings |
| Icarus Verilog | simulating the generated Verilog in tests |
| signoff | DRC, LVS, extraction, LEF, logic and Liberty checks |
| IHP SG13G2 under `PDK_ROOT` | devices, rules, models |
| Python 3.11, pytest, GNU make, patch, /usr/bin/time | build and tests |

`.ci/run` installs the Debian and Python packages and checks that the tools of the machine image (Magic, ngspice, KLayout, OpenROAD, OpenSTA, Yosys, Icarus Verilog, signoff, the kit and the ORFS platform) are present. Every package named in the specification is served here, so none is replaced.

## Layout of the repository

| Path | Contents |
|---|---|
| itera/ | The generator: template, kit numbers, Magic Tcl writer, drawing, LEF writer, CLI |
| itera/cells/ | One module a cell family, one record a cell: devices, sizes, wiring, functions, batch and datasheet notes |
| cells/ | Schematics in CDL, written from the circuit |
| lef/, lib/, verilog/, datasheets/ | Committed views |
| corners/ | Corner files for the characteriser and every bench |
| flow/ | The OpenROAD platform that every block shares (flow/platform, with the kit's rows as a second configuration), the block script, the blocks' netlists and pins (flow/core, flow/itera), the rings' pin constraints (flow/ring), and the KLayout stream-out |
| itera/char/ | Characteriser: configuration and jobs (run.py), transients (transient.py), leakage and capacitance (static.py), arcs (arcs.py), functions (logic.py), decks, Liberty writer |
| benches/ | ngspice decks, run by `make bench`, and the schematics of the adder styles that have no cell yet |
| signoff/ | Sign-off configuration, locked limits and the pending list |
| doc/ | Row template, cell notes, design review |
| tests/ | pytest, test inputs (cases), fault patches (faults) |
