# Characterisation

We characterise the netlists that `signoff extract` writes (build/extracted/CELL.spice, C-only, Magic), never another extraction, so that signoff's arcs check re-simulates the very circuit that the tables describe. `make char` runs

    python -m itera char --corner typ
    python -m itera char --corner slow

Each run calls `signoff extract signoff/core.toml`, writes build/lib/itera_core_CORNER.lib, and then build/verilog/CELL.v (from the typ Liberty) and build/datasheets/CELL.md with a KLayout picture of the cell (once both corners exist). `make views` copies the two Liberty files into lib/ and the Verilog into verilog/, and `[[rebuilt]]` compares them with the next build. `make corners` also runs the fast corner and the sf and fs study corners into build/lib. Those are not committed.

## Corners

| File | Liberty corner | Models | Supply | Temperature |
|---|---|---|---|---|
| corners/typ.toml | typ_1p20V_25C | mos_tt | 1.2 V | 25 C |
| corners/slow.toml | slow_1p08V_125C | mos_ss | 1.08 V | 125 C |
| corners/fast.toml | fast_1p32V_m40C | mos_ff | 1.32 V | -40 C |
| corners/sf.toml, fs.toml | sf_1p20V_25C, fs_1p20V_25C | mos_sf, mos_fs | 1.2 V | 25 C |

Each file lists the kit's model sections in the order that signoff's own decks load them, with the resistor and capacitor models at typ, so both simulate with the same models.

## Method

- Thresholds are the kit's: delay at 50%, slew from 20% to 80%.
- The input is a straight ramp from an ideal source whose 20% to 80% time is the table's slew, so the full ramp lasts slew / 0.6.
- Slews and loads are the kit's 7 x 7 indices. Outputs driven through pass devices (X and XN of it_xx11, S and CO of it_fa21) use a third of the kit's loads, from 1 fF to 0.1 pF, because XN of it_xx11 with 0.1 pF still lay more than 10% from the rail 5 ns after a sharp edge at slow.
- Before the measured edge the related pin makes the opposite edge and the cell rests 8 ns, so every internal node starts from a driven state. The run ends 8 ns after the measured ramp. An output that does not start and end within 10% of the rail that its function gives is an error.
- The delay ends at the output's last 50% crossing, so a glitch counts until it has settled. A negative delay is written as measured.
- Seven copies of the cell share one transient, one for each load. Each copy has its own supply and input sources, and every output of a copy carries that copy's load, as signoff's decks load them.
- Leakage is the power of every source in each input state, from an operating point.
- Pin capacitance is the charge that the input source delivers over one edge, divided by the supply, with every output at the smallest load. The Liberty value is the mean over both edges and every side state.
- Internal energy is the energy from the cell's supply over the event, less leakage, and less C·V² of the rising outputs where the supply charges them. Whether the supply charges a load is read from the seven copies: the supply charge is fitted against the rising load, and a slope above half of V means the supply charged it. Otherwise the load was charged through a pass device from an input, and nothing is subtracted. Energies of pass-gate arcs can be negative, because charge returns to the supply through the pass devices, and they are written as measured.

## Side states

An arc's table must be that of its slowest side state, because the Liberty arcs carry no `when`. Every side state in which the output follows the related pin is screened at the grid's four corners and its centre, for each output edge. Each state that is the slowest at one of those five points is then simulated over the whole grid, and every table entry is taken from the slowest of these at that point, with its slew and energy from the same state. A single winning state is not enough for sg13g2_xor2_1, whose slowest state changes across the grid. With one state for the whole grid, six of its arc items failed signoff's check.

Jobs are split by cell, corner, related pin and output edge. Each job is a screening session and a grid session of ngspice in batch mode with one thread, in its own folder under build/char/CONFIG/CORNER/CELL/PIN-EDGE. Jobs start longest first, as many at once as there are cores. Each job's wall and CPU time is added to build/times.txt.

## Kit reference

`make kitref` runs the same code on the kit's sg13g2_inv_1, sg13g2_xor2_1 and sg13g2_mux2_1. signoff/kitref.toml extracts them from the kit's layout with `parasitics = "c"`, and signoff's `reference` check compares our tables with the kit's Liberty. In `.ci/run` on a clean clone it ended SIGNOFF PASS, with all 157 arc items passing, including those between grid points.

| Corner | Median error of delays and slews against the kit | Bound |
|---|---|---|
| typ_1p20V_25C | 2.05% | 10% |
| slow_1p08V_125C | 1.60% | 10% |

## Results

At input slew 96.6 ps and 23.4 fF, typ, from the Liberty of `make char`:

| Cell | Area (um2) | A capacitance (fF) | Rise delay (ps) | Fall delay (ps) | Mean leakage (pW) |
|---|---|---|---|---|---|
| it_inv_1 | 6.65 | 3.29 | 106.0 | 103.5 | 63.1 |
| sg13g2_inv_1 (kit Liberty) | 5.44 | 2.87 | 127.4 | 117.9 | 63.0 |

it_inv_1 is faster than the kit's inverter because its PMOS is 1.30 um against 1.12 um. The datasheets in build/datasheets give every arc of it_xx11 and it_fa21 at both corners.

## Cost

On this machine (8 cores), from build/times.txt of `.ci/run` on a clean clone:

| Run | Wall | CPU |
|---|---|---|
| core, typ | 46 s | 5.2 min |
| core, slow | 44 s | 5.0 min |
| kitref, typ | 17 s | 1.6 min |
| kitref, slow | 17 s | 1.7 min |

The plan's budget row for characterisation at typ and slow was an estimate of 20 CPU-minutes. The measured figure is 10.2 CPU-minutes for the core and 3.3 for the kit reference. On 2 cores the core's two corners would take about 5 minutes of wall time.

it_fa21 takes two thirds of the core's CPU time, at about 35 s for each of its six jobs.
