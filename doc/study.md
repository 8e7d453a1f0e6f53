# Energy per add

The die is to tell which full-adder style draws the least energy per add at 1.2 V once it is laid out. This note holds the answer as far as the library has drawn it. it_fa21 is the hybrid transmission-gate adder of the FTGHFA-21T paper, and it_fa20tg is the transmission-gate adder against which the paper ranks it. Both are measured against the kit's own adder of two sg13g2_xor2_1 and one sg13g2_mux2_1, with the lone sg13g2_xor2_1 and sg13g2_mux2_1 beside them. it_fa28 is not drawn yet (signoff/pending).

## Fixture

Every figure below comes from extracted netlists. Our adders are taken as `signoff extract` writes them, and the kit cells as `signoff extract signoff/kitref.toml` writes them from the kit's layout with parasitics "c". Inside signoff the energy bench's cell list names it_fa21 and it_fa20tg, so the one netlist that signoff gives holds both. By hand the bench reads build/extracted/it_fa21.spice and build/extracted/it_fa20tg.spice, and `--netlist` takes one file that holds both.

- Each input of the adder is driven by an sg13g2_buf_1 on the drivers' supply, fed by an ideal ramp of 50 ps.
- Each output drives two sg13g2_inv_1 on a supply of their own, which no figure counts.
- The adder sits on its own supply. The kit adder makes X = A ^ B and S = X ^ CI with two sg13g2_xor2_1 and CO = X ? CI : A with sg13g2_mux2_1, all on that supply.
- A second set of drivers, fed by the same ramps, drives nothing. Its supply gives the drivers' own energy, which is taken away.
- The pattern is the 57 vectors that visit all 56 ordered transitions of (A, B, CI) once (tests/cases/adder_sequence.txt), one vector every 2 ns at every corner.

Energy per add is the charge of the adder's supply and of the drivers' supply, less that of the idle drivers, times the supply, over 56, with leakage included. A second run repeats the sequence, lets the first cycle pass, and takes ngspice's average power of the same supplies over the second, times the 112 ns cycle, over 56. The two methods share no measurement code. The worst delay runs from the first changing input pin at half the supply to the last half-supply crossing of any output in that vector, so a glitch counts until it settles. Glitches count the (vector, output) pairs whose output crosses half the supply more often than the function asks. The lone xor2 runs the 13 vectors that visit the 12 transitions of (A, B) and the lone mux2 the 57 vectors on (A0, A1, S), and their energy is per input change.

The drivers matter most for the transmission-gate adder. In the typ run below, it_fa21 took 5.8 fJ an add from its own supply and 16.1 fJ through its drivers, where the kit adder took 30.0 fJ and 8.6 fJ (read from the same run's waves).

## Results

Energy, delay and glitches come from the energy bench inside `signoff run signoff/itera.toml` in `.ci/run` on a clean clone of commit d803102 (build/signoff/itera/spec/energy/CORNER/command.log). Areas are signoff's `area_um2` for it_fa21 and the SIZE in the kit's LEF for the kit cells. The carry ripple is `make ripple` on the same build: eight stages with A = 1 and B = 0, the first carry in from an sg13g2_buf_1, two sg13g2_inv_1 on every sum and on the last carry, timed from the first carry in to the eighth carry out at half the supply.

| Corner | Design | Energy (fJ) | Worst delay (ps) | Energy x delay (fJ ns) | Area (um2) | Carry ripple, 8 stages, rise / fall (ps) | Glitches | Methods apart (%) |
|---|---|---|---|---|---|---|---|---|
| typ, 1.20 V, 25 C | it_fa21 | 21.88 | 224.2 | 4.91 | 31.05 | 1410 / 1109 | 12 | 0.008 |
| typ, 1.20 V, 25 C | it_fa20tg | 21.74 | 243.9 | 5.30 | 31.05 | 1518 / 1194 | 12 | 0.006 |
| typ, 1.20 V, 25 C | kit adder | 38.64 | 319.5 | 12.35 | 47.17 | 908 / 1104 | 17 | 0.021 |
| typ, 1.20 V, 25 C | sg13g2_xor2_1 alone | 12.86 a change | | | 14.52 | | | |
| typ, 1.20 V, 25 C | sg13g2_mux2_1 alone | 14.70 a change | | | 18.14 | | | |
| slow, 1.08 V, 125 C | it_fa21 | 17.44 | 376.2 | 6.56 | 31.05 | 2329 / 1925 | 11 | 0.011 |
| slow, 1.08 V, 125 C | it_fa20tg | 17.31 | 399.9 | 6.92 | 31.05 | 2523 / 2086 | 10 | 0.029 |
| slow, 1.08 V, 125 C | kit adder | 30.65 | 511.5 | 15.68 | 47.17 | 1471 / 1769 | 16 | 0.052 |
| slow, 1.08 V, 125 C | sg13g2_xor2_1 alone | 10.20 a change | | | 14.52 | | | |
| slow, 1.08 V, 125 C | sg13g2_mux2_1 alone | 11.71 a change | | | 18.14 | | | |

The it_fa20tg rows come from the energy bench inside `signoff run signoff/itera.toml` in the clean-clone `.ci/run` of commit 172c4ec, whose cell list names it_fa21 and it_fa20tg (build/signoff/itera/spec/energy/CORNER/command.log). That run gave every figure of the other rows unchanged. The area is signoff's `area_um2` of it_fa20tg in the same run, and the carry ripple is `make ripple` on a build of commit 98457d8, which gave the it_fa21 and kit adder rows unchanged. One corner of the energy bench with it_fa20tg took 2.1 CPU-minutes at typ and at slow in that run (build/times.txt).

it_fa21 takes 57% of the kit adder's energy per add at typ and at slow, in 66% of its area, and its worst single add takes 30% less time at typ and 26% less at slow. The carry is another matter. Each stage of it_fa21 passes the carry through a transmission gate with no gain, so eight stages ripple 55% slower on the rising carry than the kit adder, whose sg13g2_mux2_1 restores the level in every stage. The falling carry is equal at typ and 9% slower at slow. Where a long carry chain sets the clock, as in the 16-bit adder of a later stage, this cost has to be weighed against the energy.

it_fa20tg and it_fa21 draw the same energy per add within 0.7%, with it_fa20tg 0.14 fJ lower at typ and 0.13 fJ lower at slow, in the same 14 sites. The two methods agree within 0.03% for both, but a difference this small could change sign with the models or the extraction. The worst add of it_fa20tg takes 9% longer than that of it_fa21 at typ and 6% longer at slow, so its energy-delay product is 8% higher at typ and 6% higher at slow. It takes 56% of the kit adder's energy at both corners. Its carry passes one transmission gate a stage (N9 and P9) as in it_fa21, and its eight stages ripple 8% slower than those of it_fa21 on both edges and at both corners.

The glitch counts are a rough comparison. Some glitches clear half the supply by a few mV only (at typ, CO of it_fa21 peaks at 0.610 V in the transition 000 to 010), so a small change in the loads, the models or the extraction can move a count by several.

## Other corners

signoff runs the bench at the lock's corners only, typ and slow. `make corners` runs the same command outside signoff at every corner file of corners/, into build/energy/CORNER. The figures below come from `python -m itera.bench.energy --corner CORNER` on the build of the clean-clone run above, the same command that `make corners` runs, at fs with the waveform reader of commit 682b26e, because the reader before it stopped on a time that ngspice wrote twice.

| Corner | it_fa21 (fJ) | Kit adder (fJ) | it_fa21 worst delay (ps) | Kit adder worst delay (ps) | Methods apart, it_fa21 / kit (%) |
|---|---|---|---|---|---|
| fast, 1.32 V, -40 C | 27.03 | 48.23 | 142.3 | 203.9 | 0.015 / 0.016 |
| sf, 1.20 V, 25 C | 21.89 | 38.76 | 228.5 | 307.2 | 0.007 / 0.053 |
| fs, 1.20 V, 25 C | 21.91 | 38.48 | 222.2 | 330.1 | 0.014 / 0.031 |

The ranking holds at every corner. The carry ripple was not run at these three corners, and it_fa20tg was run at none of them.

## Swing

signoff's logic check holds every output of every cell within 10% of a rail in every step on the extracted netlist at typ and slow, which is the specification's full-swing proof. In the run above it reported "29 steps agree" for S and for CO of it_fa21 at slow_1p08V_125C, against both the Liberty function and the Verilog model. report.json gives no voltages, so no level is quoted here. The energy bench also holds every output within 10% of its rail at the end of each of the 56 periods, at every corner it ran. it_fa20tg passed that check at typ and slow in the runs above.

## Ring oscillators

A ring closes nine stages into a loop (itera/ring.py). A stage of ring_it_fa21_9 is the carry of it_fa21 with A tied high by it_tiehi and B tied low by it_tielo, so CO follows CI, and an it_inv_1 makes the stage invert. ring_it_fa20tg_9 has the same ties and inverter. In it_fa20tg, A = 1 and B = 0 give X = 1, so N9 and P9 pass CI to CO and N10 and P10, which would pass A, are off. A stage of ring_kit_9 is an sg13g2_xor2_1 with B from sg13g2_tielo, which passes A, and an sg13g2_nand2_1 with B from sg13g2_tiehi, which inverts. The first sg13g2_nand2_1 takes B from the ring's input EN instead. With EN low its output is held high, every node of the ring is set and the ring stands still, and raising EN starts exactly one edge. It is there because each kit stage restores the level through three gates, so a pulse of a third of the period travels round the loop without shrinking, and a ring that comes up with three edges keeps them. Our rings have no enable, and every start of theirs ends at the period of one edge (Starts below). Each ring drives OUT from node ring_0 through its buffer (it_buf_2 in our rings, sg13g2_buf_1 in the kit's). The rings are placed and routed on the shared platform (doc/block.md), and their period is the study's measure of carry speed in layout.

The bench `python -m itera.bench.ring` measures each ring and predicts its period with OpenSTA. In signoff it is the bench named ring, whose cell list names every ring, so the netlist that signoff extracts for it holds them all:

    [[bench]]
    name = "ring"
    command = ".venv/bin/python -m itera.bench.ring"
    cell = ["ring_it_fa21_9", "ring_it_fa20tg_9", "ring_kit_9"]
    minutes = 25

By hand it takes `--corner`, `--folder` and `--netlist` (one file that holds every ring), and reads build/extracted/ring_STYLE_9.spice by default, which `make rings` writes. `--schematic` simulates each ring's CDL with the cells' extracted netlists instead, for use before a layout exists, and its prediction still reads the routed netlist and SPEF where build/ring holds them. `python -m itera ro --adder STYLE --stages N [--corner slow]` lays out, extracts and measures one ring of any odd N of at least 3 and prints the same figures.

### Measurement

- The extracted ring sits alone on its own supply and starts from its DC operating point, with no .ic and no uic. EN of the kit ring is low at that point and rises 1 ns later. The window is 15 predicted periods, and at least 10 ns, with a largest step of 5 ps. Each run is an ngspice session of its own on one thread. The period moved by 0.02% between steps of 2 and 10 ps.
- A whole period runs from one rising crossing of half the supply at OUT to the next, and OUT must fall below 10% and rise above 90% of the supply between them. The ring has started at the first whole period, and the count stops at the first period that is not whole. The measured period is the mean of the whole periods that start in the second half of the window.
- A ring with fewer than five whole periods gets no period and no gap. An OUT that never crosses half the supply is read as a ring that settled or never started (0 periods) when it rests within 10% of one rail over the second half of the window. Anywhere else the bench fails.
- The deck drops KLU and puts 1 TΩ from every node to ground, because a ring with no enable rests at its metastable point in the DC solve, which KLU or gmin and source stepping alone can miss. The shunt moved no measured period by more than 0.1 ps. When the DC solve fails, ngspice falls back to a transient of the whole circuit, which for a ring ends mid-swing, so a run that took that path is refused.

### Starts

A ring must run at the period of one edge in its loop however it comes up, or the die reads a harmonic. Each ring therefore also runs from three other starts, each in its own session:

| Start | Supply | EN of the kit ring | Window |
|---|---|---|---|
| One edge | stands at the corner's supply | high | 12 predicted periods |
| 1 ns ramp | ramps from 0 V in 1 ns, no initial condition | low until 1 ns after the ramp | the ramp and 12 predicted periods |
| 100 ns ramp | ramps from 0 V in 100 ns, no initial condition | low until 1 ns after the ramp | the ramp and 12 predicted periods |

The one-edge start sets the ring's nodes by .ic, ring_k and carry_k to k mod 2, so that only the last stage disagrees with the first. Each start's period is the mean of the last six whole periods of its window, and none is read when the ring has stopped before the end. The bench prints STYLE_START_ps for each start and STYLE_ramp1ns_pct and STYLE_ramp100ns_pct, how far the ramp's period lies from the one-edge period, which the ring_start rows of signoff/itera.toml hold within 10% at every corner. These runs need no more precision than that, so they take ngspice's default trtol of 7 and a 20 ps step. That cost a third of the study's options and gave one-edge periods 0.5% to 0.7% longer at typ.

### Prediction

OpenSTA 3.1.0 reads our Liberty at the corner (itera_core and itera_logic, with itera_arith for the it_fa20tg ring, or the kit's sg13g2_stdcell for the kit ring), the routed netlist build/ring/STYLE/ring_STYLE_9.routed.v and OpenROAD's SPEF of the same folder. Without a SPEF the bench uses the structural netlist of itera/ring.py and prints STYLE_predicted_wires = 0.

OpenSTA breaks a combinational loop by itself while it levelizes, at the carry arc of the stage that it reaches first from a tie cell, and set_disable_timing does not move that break. The broken arc then has no delay in any reported path. The bench therefore opens the loop in the netlist:

- The input A of u_invert_0 moves from net carry_0 to a new input port, lap_in. The SPEF is read after this change, so carry_0 keeps the pin's node and capacitance. Read before it, OpenSTA drops both. Without a SPEF, the pin's capacitance is set on carry_0.
- Every arc from a tied input is disabled. OpenSTA otherwise merged their slews into the stage output: in a three-stage ring at typ, the fall slew at CO of it_fa21 was 0.104 ns from the tied A against 0.050 ns from CI. The tie constants still select the conditional arcs (A&!B for CI to CO of both adders, !B for the xor2). EN of the kit ring is held at 1 by case analysis, so its arc never switches either.
- The rise and fall slews at lap_in are set to those of u_carry_0's output, which drives the cut pin in the ring, and the two are iterated until they agree within 1 fs. They settled in two passes.
- Each lap is `report_checks -unconstrained -rise_from [get_ports lap_in] -to u_carry_0/CO -fields {slew cap input_pins}` (and -fall_from, and X for the kit), which lists every stage's pins with their slew, load and delay. The bench checks each lap pin by pin and edge by edge against the ring. The period is the lap that starts rising plus the lap that starts falling.

The wire from u_carry_0 to u_invert_0 is the one wire whose delay is left out, though its load is counted. The other carry nets of the it_fa21 ring take 0.16 to 0.41 ps at typ.

### Results

From the ring bench inside `signoff run signoff/itera.toml`, in the clean-clone `.ci/run` of commit 3848a45 on this machine (build/signoff/itera/spec/ring/CORNER/command.log):

| Corner | Ring | Stages | Whole periods | Measured period (ps) | Predicted period (ps) | Gap (%) |
|---|---|---|---|---|---|---|
| typ, 1.20 V, 25 C | it_fa21 | 9 | 11 | 1928.9 | 1517.5 | -21.33 |
| typ, 1.20 V, 25 C | it_fa20tg | 9 | 11 | 1861.9 | 1522.1 | -18.25 |
| typ, 1.20 V, 25 C | kit | 9 | 14 | 3066.3 | 3170.7 | 3.40 |
| slow, 1.08 V, 125 C | it_fa21 | 9 | 10 | 3181.7 | 2496.8 | -21.53 |
| slow, 1.08 V, 125 C | it_fa20tg | 9 | 11 | 3072.9 | 2508.3 | -18.38 |
| slow, 1.08 V, 125 C | kit | 9 | 14 | 4948.2 | 5048.8 | 2.03 |

The gap is (predicted - measured) / measured. The periods of the other starts, from the same runs:

| Corner | Ring | One edge (ps) | After a 1 ns ramp (ps) | After a 100 ns ramp (ps) | Largest distance from one edge (%) |
|---|---|---|---|---|---|
| typ | it_fa21 | 1938.1 | 1938.3 | 1938.1 | 0.01 |
| typ | it_fa20tg | 1869.9 | 1869.9 | 1869.9 | 0.00 |
| typ | kit | 3088.4 | 3088.4 | 3088.4 | 0.00 |
| slow | it_fa21 | 3195.9 | 3196.1 | 3195.9 | 0.00 |
| slow | it_fa20tg | 3085.1 | 3085.0 | 3085.0 | 0.00 |
| slow | kit | 4982.8 | 4982.8 | 4982.8 | 0.00 |

One corner of the bench took 12.9 CPU-minutes at typ and 11.0 at slow in that run, in 254 and 247 s of wall time (build/times.txt), so its `minutes` of 25 leaves a margin of about 2 on one core. `python -m itera ro --adder STYLE --stages 9` runs the same starts for one ring.

Each ring was also simulated from its schematic with the extracted cells and no wiring, and predicted without wire parasitics: `python -m itera.bench.ring --corner CORNER --schematic` on the build of commit 3848a45 with build/ring moved away, so that no SPEF was found, after `signoff extract signoff/kitref.toml sg13g2_nand2_1 sg13g2_tiehi sg13g2_tielo` had written the kit cells that no other step extracts:

| Corner | Ring | Measured period (ps) | Predicted period, no wires (ps) | Gap (%) |
|---|---|---|---|---|
| typ | it_fa21 | 1415.9 | 1313.3 | -7.24 |
| typ | it_fa20tg | 1463.3 | 1354.7 | -7.42 |
| typ | kit | 2561.2 | 2913.9 | 13.77 |
| slow | it_fa21 | 2323.3 | 2158.8 | -7.08 |
| slow | it_fa20tg | 2404.7 | 2231.5 | -7.20 |
| slow | kit | 4123.5 | 4634.0 | 12.38 |

OpenSTA's period for the it_fa21 ring lies 21% to 22% below the measured one, for the it_fa20tg ring 18% below it, and for the kit ring 2% to 3.4% above it. The sign of the gap of our two rings is what the architecture expects of a passive carry chain, and the carry of it_fa20tg passes a transmission gate in the same way. In each it_fa21 stage the carry passes a transmission gate with no gain, so it_inv_1 drives the CO side as well as the CI pin. The CI capacitance in the Liberty was measured with CO at the smallest load (doc/characterisation.md), and a table lookup on CI's slew cannot carry the driver's strength into the pass gate's delay. Layout adds wiring on both sides of every gate. The measured period rose 36% from the schematic to the extracted ring at typ, where OpenSTA's rose 16% with the SPEF. Each kit stage restores the level through driven CMOS outputs, so table delays add up as a timer assumes. The kit's Liberty runs a few percent slow against the kit's extracted layout. These gaps are results of the study, and nothing was tuned to close them.

The it_fa20tg ring runs 3.5% faster than the it_fa21 ring at both corners, although its eight-stage ripple is 8% slower. The ring restores the level with an it_inv_1 after every stage, where in the ripple the carry passes all eight stages with no gate between them.

## Not yet measured

- it_fa28, its energy, delay, ripple and ring, and the ranking of all four styles at their least-energy and equal-delay sizes.
- it_fa20tg at fast, sf and fs, and the split of its energy between the adder's supply and the drivers'.
- The energy of it_fa21 against its device widths in this extracted fixture. The schematic sweep in doc/cells.md chose the narrowest devices.
