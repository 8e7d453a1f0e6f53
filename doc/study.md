# Energy per add

The die is to tell which full-adder style draws the least energy per add at 1.2 V once it is laid out. This note holds the answer as far as the library has drawn it: it_fa21, the hybrid transmission-gate adder of the FTGHFA-21T paper, against the kit's own adder of two sg13g2_xor2_1 and one sg13g2_mux2_1, with the lone sg13g2_xor2_1 and sg13g2_mux2_1 beside them. it_fa20tg and it_fa28 are not drawn yet (signoff/pending).

## Fixture

Every figure below comes from extracted netlists: it_fa21 as `signoff extract` writes it, and the kit cells as `signoff extract signoff/kitref.toml` writes them from the kit's layout with parasitics "c".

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
| typ, 1.20 V, 25 C | kit adder | 38.64 | 319.5 | 12.35 | 47.17 | 908 / 1104 | 17 | 0.021 |
| typ, 1.20 V, 25 C | sg13g2_xor2_1 alone | 12.86 a change | | | 14.52 | | | |
| typ, 1.20 V, 25 C | sg13g2_mux2_1 alone | 14.70 a change | | | 18.14 | | | |
| slow, 1.08 V, 125 C | it_fa21 | 17.44 | 376.2 | 6.56 | 31.05 | 2329 / 1925 | 11 | 0.011 |
| slow, 1.08 V, 125 C | kit adder | 30.65 | 511.5 | 15.68 | 47.17 | 1471 / 1769 | 16 | 0.052 |
| slow, 1.08 V, 125 C | sg13g2_xor2_1 alone | 10.20 a change | | | 14.52 | | | |
| slow, 1.08 V, 125 C | sg13g2_mux2_1 alone | 11.71 a change | | | 18.14 | | | |

it_fa21 takes 57% of the kit adder's energy per add at typ and at slow, in 66% of its area, and its worst single add takes 30% less time at typ and 26% less at slow. The carry is another matter. Each stage of it_fa21 passes the carry through a transmission gate with no gain, so eight stages ripple 55% slower on the rising carry than the kit adder, whose sg13g2_mux2_1 restores the level in every stage. The falling carry is equal at typ and 9% slower at slow. Where a long carry chain sets the clock, as in the 16-bit adder of a later stage, this cost has to be weighed against the energy.

The glitch counts are a rough comparison. Some glitches clear half the supply by a few mV only (at typ, CO of it_fa21 peaks at 0.610 V in the transition 000 to 010), so a small change in the models or the extraction can move a count by one.

## Other corners

signoff runs the bench at the lock's corners only, typ and slow. `make corners` runs the same command outside signoff at every corner file of corners/, into build/energy/CORNER. The figures below come from `python -m itera.bench.energy --corner CORNER` on the build of the clean-clone run above, the same command that `make corners` runs, at fs with the waveform reader of commit 682b26e, because the reader before it stopped on a time that ngspice wrote twice.

| Corner | it_fa21 (fJ) | Kit adder (fJ) | it_fa21 worst delay (ps) | Kit adder worst delay (ps) | Methods apart, it_fa21 / kit (%) |
|---|---|---|---|---|---|
| fast, 1.32 V, -40 C | 27.03 | 48.23 | 142.3 | 203.9 | 0.015 / 0.016 |
| sf, 1.20 V, 25 C | 21.89 | 38.76 | 228.5 | 307.2 | 0.007 / 0.053 |
| fs, 1.20 V, 25 C | 21.91 | 38.48 | 222.2 | 330.1 | 0.014 / 0.031 |

The ranking holds at every corner. The carry ripple was not run at these three corners.

## Swing

signoff's logic check holds every output of every cell within 10% of a rail in every step on the extracted netlist at typ and slow, which is the specification's full-swing proof. In the run above it reported "29 steps agree" for S and for CO of it_fa21 at slow_1p08V_125C, against both the Liberty function and the Verilog model. report.json gives no voltages, so no level is quoted here. The energy bench also holds every output within 10% of its rail at the end of each of the 56 periods, at every corner it ran.

## Not yet measured

- it_fa20tg and it_fa28, their energy, delay and ripple, and the ranking of all four styles at their least-energy and equal-delay sizes.
- The energy of it_fa21 against its device widths in this extracted fixture. The schematic sweep in doc/cells.md chose the narrowest devices.
