# Cells

## Circuit and sizing

it_fa21 is the FTGHFA-21T adder of "A High-Speed and Energy-Efficient Compressor-Technique based 4-bit Signed Multiply Accumulate (MAC) Unit", section II. An 11-transistor XOR-XNOR module makes X = A xor B and its complement XN, an inverter makes CIN from CI, and two transmission-gate multiplexers selected by X and XN give S = X·CIN + XN·CI and CO = X·CI + XN·B. The paper's figure of the module is missing from our copy, so the module is reconstructed from the devices that the paper lists as on for each input pattern. it_xx11 is that module on its own, with X and XN as outputs. The schematics are the hand-written CDL in cells/it_xx11.cdl and cells/it_fa21.cdl, and the schematic benches simulate those files directly through `itera.schematic`, which turns each M device into a call of the kit's sg13_lv_nmos or sg13_lv_pmos subcircuit.

In every input state each output has at least one device that passes its level without a threshold drop. In the module that is an NMOS passing a 0 or a PMOS passing a 1, and in the multiplexers it is a full transmission gate whose selects X and XN are themselves full swing. The level test below confirms this at the slow corner.

Every NMOS is 0.30 um and every PMOS 0.45 um wide, at L = 0.13 um. An NMOS of 0.30 um is the narrowest that holds a contact across its width (one 0.16 um Cont with 0.07 um of Activ on each side), and the PMOS is 1.5 times as wide. The choice rests on the two sweeps below, which favour the narrowest devices on energy and show no cost in delay.

We swept all widths of the schematic it_fa21 together. Each input is driven by an it_inv_1 on its own supply, fed by an ideal 50 ps ramp, and S and CO each carry 2 fF. The 57 vectors, one every 2 ns, visit all 56 ordered transitions between the 8 input states. Because the transmission gates pass charge between inputs and outputs, energy per add counts the charge of the adder's supply and of the drivers' supply, less that of an identical driver set with nothing on its outputs, multiplied by the supply and divided by 56. The delay runs from the first changing input pin at half the supply to the last crossing of an output in the same vector, so a glitch counts until it has settled, and the worst over all transitions is given. Levels are read 10 ps before each next vector. The figures come from

    make bench NAME=fa21_sizing CORNER=typ
    make bench NAME=fa21_sizing CORNER=slow

which runs benches/fa21_sizing.sp in one ngspice session on one thread in build/benches/fa21_sizing (fa21_sizing-slow at slow), beside the kit's .spiceinit with PDK=ihp-sg13g2, and appends the table to fa21_sizing.out there.

| Corner | NMOS (um) | PMOS (um) | Energy per add (fJ) | Worst delay (ps) | Worst transition | Highest low, S and CO (uV) | Lowest high, S and CO (V) |
|---|---|---|---|---|---|---|---|
| typ, 1.2 V, 25 C | 0.30 | 0.45 | 13.7 | 127.7 | ABCI 101 to 111, S rising | 0.2, 0.2 | 1.2000, 1.2000 |
| typ, 1.2 V, 25 C | 0.42 | 0.64 | 18.5 | 132.4 | 101 to 111, S rising | 0.2, 0.2 | 1.2000, 1.2000 |
| typ, 1.2 V, 25 C | 0.50 | 0.75 | 21.4 | 135.1 | 101 to 110, CO rising | 0.2, 0.2 | 1.2000, 1.2000 |
| slow, 1.08 V, 125 C | 0.30 | 0.45 | 11.1 | 214.5 | 101 to 111, S rising | 2.7, 2.4 | 1.0800, 1.0800 |
| slow, 1.08 V, 125 C | 0.42 | 0.64 | 14.9 | 218.9 | 101 to 111, S rising | 2.9, 2.9 | 1.0800, 1.0800 |
| slow, 1.08 V, 125 C | 0.50 | 0.75 | 17.2 | 219.3 | 101 to 111, S rising | 3.1, 3.1 | 1.0800, 1.0800 |

The slow energy is taken at 1.08 V. In the typ run at 0.30 and 0.45 um, 0.17 pC of the 0.64 pC per sequence comes from the adder's own supply and the rest arrives through its inputs (the charges are on the bench's `sizing` lines in build/benches/fa21_sizing/fa21_sizing.out).

The drivers and loads of that sweep are fixed, so it cannot show what the transmission gates' on resistance costs where a stage drives the next one. The second sweep ripples a carry through eight stages of it_fa21, each with A = 1 and B = 0, from an it_inv_1 driving the first CI, with 2 fF on every sum and on the last carry. The delay runs from the first CI to the eighth CO at half the supply, and the charge is that of the adders' supply over one rise and one fall.

    make bench NAME=fa21_chain CORNER=typ
    make bench NAME=fa21_chain CORNER=slow

| Corner | NMOS (um) | PMOS (um) | Carry rise, 8 stages (ps) | Carry fall, 8 stages (ps) | Adders' charge (fC) |
|---|---|---|---|---|---|
| typ | 0.30 | 0.45 | 1098 | 893 | 53.6 |
| typ | 0.42 | 0.64 | 1093 | 901 | 68.3 |
| typ | 0.50 | 0.75 | 1099 | 893 | 77.7 |
| slow | 0.30 | 0.45 | 1864 | 1567 | 47.1 |
| slow | 0.42 | 0.64 | 1829 | 1551 | 59.8 |
| slow | 0.50 | 0.75 | 1832 | 1525 | 67.8 |

A passive carry stage loads its driver with diffusion and gate capacitance that scale with the widths, so the ripple delay stays within 2% over the three sizes while the charge falls with them. Both sweeps are schematic and leave out the wiring, which adds the same capacitance at every size, so the 26% saving of the narrowest devices will shrink after extraction. The energy bench on the extracted cells (stage 5) gives that figure.

## Output levels at the slow corner

The level testbench (tests/cases/adder_levels.sp) drives it_xx11 through the 13 vectors that visit all 12 transitions of A and B, and it_fa21 through the 57 vectors of the sizing bench, with ideal 50 ps ramps and a vector every 4 ns. Each output drives one it_inv_1, and every level is read 10 ps before the next vector. `itera.bench.levels` reads the printed levels and accepts a valid 0 below 10% and a valid 1 above 90% of the supply, each equal to the logic function. `make bench NAME=adder_levels CORNER=slow` (mos_ss, 1.08 V, 125 C) found every output of both cells valid and right in every pattern, and `make bench NAME=adder_levels` found the same at typ. `python -m itera.bench.levels FILE --corner slow` judges a stored output again. The table gives each output's worst levels over all vectors at slow.

| Cell | Output | Highest low | Lowest high |
|---|---|---|---|
| it_xx11 | X | 3.6 uV | 1.0800 V |
| it_xx11 | XN | 30.3 uV | 1.0800 V |
| it_fa21 | S | 2.8 uV | 1.0800 V |
| it_fa21 | CO | 1.0 uV | 1.0800 V |

ngspice prints the levels to six digits, so a high of 1.0800 V lies within 5 uV of the rail.

## Layout

Both cells are drawn by itera/cells/adder.py on the row template, and it_fa21 reuses the module of it_xx11 column for column. The devices stand in two rows, NMOS below and PMOS above, and gates are contacted in three channels.

| Channel | Levels (y, um) | Carries |
|---|---|---|
| Below the NMOS row | 0.540 and 0.905 | BN to the gate of MN2 and MP4; in it_fa21 the NMOS gates of the four transmission gates, X on the outer trunk and XN on the inner one |
| Between the rows | 1.645, 2.160 and 2.680 | A to its gates, B to its gates, BN from its two drains, the pin strips |
| Above the PMOS row | 3.570 and 3.990 | in it_fa21 the PMOS gates of the transmission gates, X on the inner trunk and XN on the outer one; in it_xx11 the X and XN pins |

The NMOS row spans y = 1.125 to 1.425 and the PMOS row 2.900 to 3.350. The two upper levels are Metal1 tracks 8 and 9, so the pins of it_xx11 on them have access points without widening the trunks. The outer levels are spaced for a Via1 landing, which is 0.05 um taller than a trunk. Columns are 0.51 um apart where a contacted node lies between two gates (Gat.a, twice Cnt.f and Cnt.a) and 0.31 um apart across the bare node between MP5 and MP6. The NMOS X node lies under MP6 with no NMOS gate there.

None of the column orders we worked through closes the module on Metal1 and poly at this width, so both cells carry four Metal2 straps, covered by OBS in their LEF.

| Strap | Cell | Why |
|---|---|---|
| B over A, horizontal at y = 2.68 | both | The gates of B lie on both sides of the A node (MN1, MP1 and MP6 to the left, MN5 and MP2 to the right), and the A pin strip joins the two A diffusions straight through the middle channel, so B crosses it once. |
| X down, Metal2 track 3 | both | The NMOS X node sits where BN's lower trunk runs from BN's drain to the gate of MN2, so X drops to the outer lower trunk in Metal2. |
| X spine | both (track 8 in it_xx11, track 6 in it_fa21) | X leaves its NMOS diffusion on a lower trunk and its PMOS diffusion on an upper trunk, because the NMOS and PMOS diffusions of X and XN come out in opposite orders. The spine joins the two trunks. |
| XN spine | both (track 6 in it_xx11, track 11 in it_fa21) | As for X. In it_fa21 the lower trunks also reach the NMOS gates and the upper trunks the PMOS gates of the transmission gates, which take X and XN on opposite devices of each gate. |

In it_fa21 the carry inverter's gate is reached by a poly run at y = 2.16 from the CI strip under the S strip and the CIN node, because no Metal1 passes between the node strips of the multiplexers.

| Pin | it_xx11 | it_fa21 |
|---|---|---|
| A | strip on Metal2 track 4 | strip on Metal2 track 4 |
| B | strip on Metal2 track 7 | strip on Metal2 track 7 |
| X, XN | upper trunks on Metal1 tracks 8 and 9 | internal |
| CO, CI, S | | strips on Metal2 tracks 8, 9 and 10 |

Every pin has at least two access points that the generator counts. Points under the cell's own Metal2 are not counted, so A keeps its points at y = 1.47 and 1.89 below the B strap, and X of it_xx11 keeps x = 2.64 and 3.60 between the spines.

| Cell | Sites | Size (um) | Area (um2) | Against the kit's composite adder |
|---|---|---|---|---|
| it_xx11 | 9 | 4.32 x 4.62 | 19.96 | |
| it_fa21 | 14 | 6.72 x 4.62 | 31.05 | 66% of 47.2 um2 (two sg13g2_xor2_1 and one sg13g2_mux2_1) |

The areas are the `area_um2` figures of `signoff run signoff/core.toml`. The plan aimed at 7 sites for it_xx11 and 12 for it_fa21. The contacted pitch of 0.51 um is wider than a site, so six gate columns with the end diffusions and side margins already take 3.52 um, and the module then gives its A node 0.68 um instead of 0.51 um so that the Via1 on the gate of MN5 and MP2 clears the A pin strip. it_fa21 adds five columns, with the shared B node placed on the B pin track, and its carry inverter closes the cell at 6.48 um. For comparison, sg13g2_xor2_1 alone is 3.84 x 3.78 um (14.5 um2) and makes X only.

## Tie cells

it_tiehi and it_tielo give a constant 1 and 0 to inputs that a netlist ties off, so that no gate in a block connects to a rail directly. Each cell holds its output through a device whose gate is driven inside the cell. In it_tiehi, MN1 is gated by HI and holds the inner node HIN at VSS, and MP1 is gated by HIN and holds HI at VDD. it_tielo is the mirror image, with MP1 holding LON at VDD and MN1 holding LO at VSS. The schematics are cells/it_tiehi.cdl and cells/it_tielo.cdl.

| Cell | Device | Drain | Gate | Source | Width (um) |
|---|---|---|---|---|---|
| it_tiehi | MN1 | HIN | HI | VSS | 0.30 |
| it_tiehi | MP1 | HI | HIN | VDD | 0.30 |
| it_tielo | MN1 | LO | LON | VSS | 0.30 |
| it_tielo | MP1 | LON | LO | VDD | 0.30 |

Each node connects through a device to its own rail and to nothing else. The leakage of the off devices therefore moves both nodes towards the right state, and the loop has no other operating point. The kit's tie cells use four devices, two of them diode-connected, and ours use two.

Both devices are 0.30 um wide, the narrowest that holds a Cont across the channel. A tie output drives gates only, so its drive matters only when charge is coupled onto the net. With 10 uA drawn from the output, HI falls by 60 mV and LO rises by 25 mV at typ (about 6.0 and 2.5 kOhm), and by 95 mV and 41 mV at slow. In the held state both devices are on with no voltage across them, so the cell draws only gate and junction leakage, which grows with the gate area. `tie_high` and `tie_low` in itera/cells/const.py refuse a width under 0.30 um.

### Operating point

We ran an operating point of the schematic cells at typ and slow through `itera.schematic`, on one ngspice thread in a run folder under build/ beside the kit's .spiceinit with PDK=ihp-sg13g2. The deck was not committed.

| Corner | HI | HIN | LO | LON |
|---|---|---|---|---|
| typ, 1.2 V, 25 C | VDD less 40 nV | 15 nV | 15 nV | VDD less 40 nV |
| slow, 1.08 V, 125 C | VDD less 14 nV | 6.5 nV | 6.5 nV | VDD less 14 nV |

An operating point seeded by .nodeset at the wrong state (HI and LON at 0, HIN and LO at the supply) reached the same levels within 1 uV. A transient that held both cells in the wrong state through switches (1e15 Ohm when open) and released them at 1 ns brought HI above 90% and LO below 10% of the supply after 3.5 us and 3.2 us at typ and 0.56 us and 0.71 us at slow, moved by leakage alone. Setting gmin to 1e-15 S left these times unchanged. The extracted cells have not been simulated here.

### Layout

Both ties are 3 sites wide, 1.44 x 4.62 um (6.65 um2). sg13g2_tiehi and sg13g2_tielo are 1.92 x 3.78 um (7.26 um2), so ours take 92% of the kit's area on a row 1.22 times as tall.

The two devices stand in one column at x = 0.72 um, each at the bottom of its band, and their gates are cut apart between the rows. The NMOS gate is contacted at y = 1.00 um and the PMOS gate at y = 2.40 um, each at the least Cnt.e and Gat.d from its Activ. The output is a pin strip on Metal2 track 2 from the driving drain to the contact of the other gate. The inner node runs up the left side at x = 0.33 um, which keeps M1.b from the output's gate landing.

| Cell | Pin | Access points (x = 1.20 um) |
|---|---|---|
| it_tiehi | HI | y = 1.47, 1.89, 2.31 |
| it_tielo | LO | y = 1.05, 1.47, 1.89, 2.31 |

signoff's drc, abutment, lvs, lef and original passed on both cells together with the five core cells, in a configuration under build/ that was not committed.
