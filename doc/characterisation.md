# Characterisation

We characterise the netlists that `signoff extract` writes (build/extracted/CELL.spice, C-only, Magic), never another extraction, so that signoff's arcs check re-simulates the very circuit that the tables describe. `make char` runs

    python -m itera char --corner typ
    python -m itera char --corner slow

Each run calls `signoff extract signoff/core.toml`, writes build/lib/itera_core_CORNER.lib, and then build/verilog/CELL.v (from the typ Liberty) and build/datasheets/CELL.md with a KLayout picture CELL.png (once both corners exist). A run whose other corner's Liberty holds different cells stops before the datasheets with the name of the missing cell, so the two corners of a page always come from the same characteriser. `make views` copies the two Liberty files into lib/, the Verilog into verilog/ and the datasheets into datasheets/, and `[[rebuilt]]` compares them with the next build. The pictures are committed but not compared, because KLayout's rendering may differ between machines. `make corners` also runs the fast corner and the sf and fs study corners into build/lib. Those are not committed.

## Corners

| File | Liberty corner | Models | Supply | Temperature |
|---|---|---|---|---|
| corners/typ.toml | typ_1p20V_25C | mos_tt | 1.2 V | 25 C |
| corners/slow.toml | slow_1p08V_125C | mos_ss | 1.08 V | 125 C |
| corners/fast.toml | fast_1p32V_m40C | mos_ff | 1.32 V | -40 C |
| corners/sf.toml, fs.toml | sf_1p20V_25C, fs_1p20V_25C | mos_sf, mos_fs | 1.2 V | 25 C |

Each file lists the kit's model sections in the order that signoff's own decks load them, with the resistor and capacitor models at typ, so both simulate with the same models.

These files are the only source of a corner. `deck.corner` in itera/char/deck.py reads them, and `deck.models` writes the model sections, `.option seed=1`, `.temp` and `.param vdd` for every deck that we run: the characteriser's decks, the header.spice of the energy, ring and ripple benches, and the corner.spice that `python -m itera.bench` writes beside each bench deck, which the decks include and take their supply from as `{vdd}`.

## Method

- Thresholds are the kit's: delay at 50%, slew from 20% to 80%.
- The input is a straight ramp from an ideal source whose 20% to 80% time is the table's slew, so the full ramp lasts slew / 0.6.
- The indices are below. Driven outputs take the kit's slews and loads with points added where their tables bend. Outputs driven through pass devices (X and XN of it_xx11, S and CO of it_fa21 and it_fa20tg) take an index of their own whose loads end at 0.1 pF, because XN of it_xx11 with 0.1 pF still lay more than 10% from the rail 5 ns after a sharp edge at slow. The kit reference cells keep the kit's 7 x 7 index.
- Before the measured edge the related pin makes the opposite edge and the cell rests 8 ns, so every internal node starts from a driven state. The transient's largest step is half the measured ramp on that ramp, whose midpoint is a breakpoint, and 0.05 ns or half the ramp, whichever is larger, everywhere else (Levers below). The run ends 8 ns after the measured ramp. An output that does not start and end within 10% of the rail that its function gives is an error. Driven cells keep the same 8 ns: with 5 ns of settling, it_inv_1 at 0.3 pF lost 12% of its rise energy, because leakage is read at the end of the run.
- The delay ends at the output's last 50% crossing, so a glitch counts until it has settled. A negative delay is written as measured.
- One copy of the cell for each load shares a transient. Each copy has its own supply and input sources, and every output of a copy carries that copy's load, as signoff's decks load them.
- Leakage is the power of every source in each input state, from an operating point.
- Pin capacitance is the charge that the input source delivers over one edge, divided by the supply, with every output at the smallest load. The Liberty value is the mean over both edges and every side state.

| Index | Input slew (ns) | Load (pF) |
|---|---|---|
| Driven outputs, 8 x 10 | 0.0186, 0.0424, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074 | 0.001, 0.0028, 0.0078, 0.013, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3 |
| Pass outputs, 10 x 9 | 0.0186, 0.0424, 0.0966, 0.174, 0.3294, 0.4594, 0.6408, 1.263, 1.78, 2.5074 | 0.001, 0.0028, 0.0047, 0.0078, 0.013, 0.0216, 0.036, 0.06, 0.1 |
| Kit reference cells, 7 x 7 | 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074 | 0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3 |

The points beyond the kit's fill the index cells where bilinear interpolation missed signoff's 5% or 2 ps (Between grid points below). A driven output's delay and transition bend hard between 1 and 23.4 fF at slow input ramps, where it_inv_1 A to Y fell 16% short at slow, 2.126 ns and 10.1 fF, so that span takes the pass index's 2.8, 7.8 and 13 fF. it_inv_4 bent between 18.6 and 96.6 ps in the same way, so the driven slews take 42.4 ps as well. Pass delays bend hardest below 7.8 fF, between 0.33 and 0.64 ns and above 1.26 ns, and a pass output's transition follows the input ramp below 0.1 ns, so each of those gaps gets its geometric mean. tests/test_char_midpoints.py simulates CI to CO of it_fa21 in every side state at the middle of the index cell that holds each of two points where the kit's spacing missed (0.058 ns and 4.4 fF at typ, 1.885 ns and 4.4 fF at slow), and compares delay and transition with the Liberty's bilinear interpolation, within signoff's 5% or 2 ps:

| Corner | Middle point | Edge | Delay, Liberty / ngspice (ps) | Transition, Liberty / ngspice (ps) |
|---|---|---|---|---|
| typ | 0.0695 ns, 3.75 fF | rise | 42.0 / 43.1 | 93.6 / 92.4 |
| typ | 0.0695 ns, 3.75 fF | fall | 43.2 / 44.4 | 81.5 / 80.0 |
| slow | 2.144 ns, 3.75 fF | rise | 229.5 / 231.5 | 2159.9 / 2159.6 |
| slow | 2.144 ns, 3.75 fF | fall | 231.8 / 233.8 | 2133.2 / 2132.5 |

The delay is the largest over the side states in which CI moves CO, as the default arc holds it. These figures come from the same simulation as that test, run on the Liberty that `make char` wrote with the characteriser's lever (Levers below) and these indices.

### Between grid points

`python -m itera.char.between --config CONFIG --corner CORNER --full` simulates the configuration's cells on their extracted netlists at the middle of every index cell, in every side state, by the characteriser's own method, and compares every delay and transition entry, default and state-dependent, with the Liberty's bilinear interpolation within signoff's 5% or 2 ps. A default entry is compared with the largest delay and, apart from it, the largest transition over the states, as the characteriser writes it. `make between` runs it for the core, logic and arith cells at typ and slow, outside CI:

| Cells | Corner | Entries | Outside, kit index and 9 x 8 | Entries | Outside, these indices | Largest gaps now, Liberty against ngspice |
|---|---|---|---|---|---|---|
| it_inv_1, it_xx11, it_fa21 | typ | 8208 | 83 | 10620 | 57 | +12.6% (it_xx11), +12.4% (it_fa21) |
| it_inv_1, it_xx11, it_fa21 | slow | 8208 | 82 | 10620 | 52 | -7.8% and +29.8% (it_fa21), +10.3% (it_xx11) |
| it_inv_4, it_buf_2 | typ | 288 | 24 | 504 | 0 | |
| it_inv_4, it_buf_2 | slow | 288 | 22 | 504 | 0 | |
| it_fa20tg | typ | 5376 | 33 | 6912 | 27 | -9.6% and +18.7% |
| it_fa20tg | slow | 5376 | 39 | 6912 | 33 | -8.9% and +17.8% |

The left columns are the same check on the Liberty of commit 3272d53, before the points beyond the kit's were added, and the right ones `make between` on the build of commit b3206c6 (build/between/full/CONFIG_CORNER.txt). it_inv_1 and both logic cells now miss nowhere. The full check took 44 CPU-minutes for the three configurations at both corners (build/times.txt), so CI runs the sample.

tests/test_char_between.py runs a sample of the same points in CI: the middles of the sharpest, the middle and the slowest slew cells, each with the middle of every load cell, for every cell of the three configurations at typ and slow (6,084 entries a corner), and the point of it_inv_1 A to Y at slow, 2.126 ns and 10.1 fF, in both edges, which now agrees within the bound. The sample's misses stay in as strict expected failures, one for each cell, arc, state and table, and beside each a guard holds its largest gap in a band from half to one and a half times today's. They fall into two kinds:

- A default transition is the entry-by-entry largest over the side states. Where the largest state changes inside an index cell, the true largest is a kinked surface, which a bilinear table overstates, in the full check by up to 12.6% (it_xx11 A to X fall at typ, 0.2517 ns and 17.3 fF). These gaps are pessimistic. They take 118 of the full check's 169 misses, along a diagonal of slew and load that crosses the whole table, so a single added point removes few of them.
- In the pass states of the carry, B to CO of it_fa21 when A&!CI or !A&CI and A to CO of it_fa20tg when B&!CI or !B&CI, the delay and transition bend or jump between index points at sharp slews and small loads. B to CO of it_fa21 when A&!CI at slow and 30.5 ps misses by +29.8% at 1.9 fF (Liberty 55.6 ps, ngspice 42.8 ps) and by -7.8% in the next load cell, at 3.75 fF, on either side of the 2.8 fF point, where the delay climbs in an S-shaped step that no bilinear table follows.

tests/test_char_midpoints.py also keeps the two points that the review after stage 7 reported between grid points, each at the middle of the index cell that holds it:

| Case | Corner | Middle point | Liberty (ps) | ngspice (ps) | Gap |
|---|---|---|---|---|---|
| B to CO delay `when` A&!CI, CO falling | slow | 0.0695 ns, 3.75 fF | 95.9 | 82.7 | +15.9%, a listed miss with a band of +8% to +24% |
| CI to S transition, default arc, S rising | typ | 0.5501 ns, 28.8 fF | 695.7 | 675.5 | +3.0% |

## Side states

Cells with up to three inputs (it_xx11 and it_fa21, and the kit's sg13g2_xor2_1 and sg13g2_mux2_1 in the kit reference) are simulated in every side state over the whole grid. Their Liberty carries, beside the default arc of each pin pair, one arc for each side state in which the output follows the pin, with `when`, `sdf_cond` and the unateness of that state, as the kit writes sg13g2_xor2_1. The Verilog model gives each such state a conditional specify path (`if (B == 1'b0 && CI == 1'b1) (A => S)`) spelt as its `sdf_cond`, and the default goes to `ifnone`, so SDF annotation and case analysis both see each state's own figures.

The default arc takes, entry by entry, the largest delay and, apart from it, the largest transition over the states. The state with the largest delay is often not the one with the largest transition: a state that passes the moving input straight through a transmission gate is quick but follows the input's slow ramp. Before this change the transition came with the slowest state's delay, and at typ, 2.5074 ns and 1 fF, it_fa21 gave these transitions:

| Arc | Before (slowest-delay state) | Now (default arc) | State with the largest transition |
|---|---|---|---|
| CI to S, rise | 348 ps | 2512 ps | !A&!B and A&B |
| A to S, rise | 115.9 ps | 339.1 ps | !B&CI |
| A to S, fall | 105.9 ps | 364.5 ps | B&!CI |
| B to CO, rise | 738 ps | 1712 ps | !A&CI |

Cells with more inputs (it_cmp42, five) get the default arc only. Their side states are screened at the four corners and the centre of the grid, and every state that is slowest in delay or largest in transition at one of those points is then simulated over the whole grid. tests/test_char.py holds the screen and the default arc to states that win delay and transition in opposite orders.

Jobs are split by cell, corner, related pin and the pin's edge, so every (state, edge) case runs once, even when it moves two outputs. Each job is one ngspice session in batch mode with one thread, in its own folder under build/char/CONFIG/CORNER/CELL/PIN-EDGE. itera/ngspice.py holds the session (`session`, the deck beside a copy of the kit's .spiceinit) and the line writer for build/times.txt (`log_time`) that the characteriser and the benches use. Leakage and capacitance run first, in seconds, so a broken static step stops the run before the transients start. Jobs then start longest first, as many at once as the process has usable CPUs. Each job's wall and CPU time is added to build/times.txt.

## Energy

Internal energy is the energy from the cell's supply over the event, less leakage, and less C·V² of the rising outputs where the supply charges them. Whether the supply charges a load is read from the copies: the supply charge is fitted against the rising load, and a slope above half of V means the supply charged it. Otherwise the load was charged through a pass device from an input, and nothing is subtracted.

An input edge that moves two outputs (CI moving S and CO of it_fa21, A or B moving X and XN of it_xx11) is one event, and its energy is split evenly over the arcs of the outputs that switch, so their sum is the event's energy. A power tool adds the internal energy of every output that toggles, so the whole event on both arcs would count it twice. The state-dependent groups carry each state's own share. The default group holds the mean over the states, because OpenSTA weighs every internal_power group of a pin alike whatever its `when`.

A negative internal energy means that the event returned more charge to the supply than it drew, beyond leakage and the load. It happens on pass-gate arcs, where the load or an internal node is charged from an input through a pass device and then discharges into the supply, and on the fall of it_inv_1 (-0.41 fJ at 96.6 ps and 23.4 fF, typ), where the rising input couples charge into VDD through the PMOS gate. Such values are written as measured. Our inverter therefore books most of its event energy on the rising edge (4.18 fJ against -0.41 fJ), where the kit's sg13g2_inv_1 shows 1.7 to 2.0 fJ on both. The rise plus fall sums are close.

tests/test_power.py checks the booking with OpenSTA. It simulates the generated Verilog model through a sequence with Icarus, reads the VCD into OpenSTA with our typ Liberty, and compares the internal energy of `report_power` with the internal energy that ngspice gives for the same sequence on the extracted it_fa21 at 96.6 ps and 7.8 fF. The test reckons that energy apart from the characteriser's code: the supply charge of each period as ngspice's own `meas ... integ` gives it, less the leakage of an operating point in each input state, less C·V² of each rising output that the schematic charges from the supply (S when A ^ B, through the carry inverter's output; never CO, which passes CI or B). A second test holds that rule of the schematic against the supply-charge slope of the two copies:

| Sequence (tests/cases) | OpenSTA internal | ngspice internal | Bound | With S's energy doubled |
|---|---|---|---|---|
| adder_single.txt, 24 one-input changes | 81.13 fJ | 81.35 fJ (-0.3%) | 5% | 141.74 fJ |
| adder_sequence.txt, all 56 transitions | 135.52 fJ | 243.78 fJ (-44.4%) | 15%, listed miss with a band of -55% to -35% | 216.34 fJ |

The sequence of all 56 transitions misses its bound and stays in as a listed miss (xfail, strict). Of its vectors, 32 move two or three inputs at once. They drew 162.7 of the 243.75 fJ in the run before the reference was reckoned apart, and the 12 of them that toggle no output draw 59.5 fJ, which no Liberty group books. Liberty describes one input edge at a time, so this gap belongs to the view and not to the booking. The one-input sequence holds only events that the Liberty describes and agrees within 0.3%. Before the split, with the slowest state's energy on every arc, OpenSTA gave 304.24 fJ for the 56 transitions. In both sequences the copy with S's energy doubled moves OpenSTA's figure by more than 30%, so the comparison would see a double booking.

signoff's arcs check compares one pin's rise plus fall energy of each output with the supplies' energy of a whole input event within a factor of 1.35. It passes on the split Liberty at typ and slow, so no item of it is pending.

## Supply

`python -m itera char --corner typ --vdd 1.0` characterises the corner's models and temperature at another supply and names the Liberty for it (build/lib/itera_core_typ_1p00V_25C.lib). A supply outside 0.8 to 1.5 V is refused. Only typ and slow at their own supplies are committed and signed off, and Verilog and datasheets come from those alone.

## Kit reference

`make kitref` runs the same code on the kit's sg13g2_inv_1, sg13g2_buf_1, sg13g2_xor2_1 and sg13g2_mux2_1, state-dependent arcs included. signoff/kitref.toml extracts them from the kit's layout with `parasitics = "c"`, and signoff's `reference` check compares our tables with the kit's Liberty. With the characteriser's lever, in `make kitref` of this change (build/signoff/kitref/report.json), it ended SIGNOFF PASS with all 319 arc items passing:

| Corner | Median error of delays and slews against the kit | Before state-dependent arcs | Bound |
|---|---|---|---|
| typ_1p20V_25C | 1.51% | 2.05% | 10% |
| slow_1p08V_125C | 1.19% | 1.60% | 10% |

## Results

At input slew 96.6 ps and 23.4 fF, typ, from the Liberty of `make char`:

| Cell | Area (um2) | A capacitance (fF) | Rise delay (ps) | Fall delay (ps) | Mean leakage (pW) |
|---|---|---|---|---|---|
| it_inv_1 | 6.65 | 3.29 | 106.0 | 103.5 | 63.1 |
| sg13g2_inv_1 (kit Liberty) | 5.44 | 2.87 | 127.4 | 117.9 | 63.0 |

it_inv_1 is faster than the kit's inverter because its PMOS is 1.30 um against 1.12 um.

The datasheets in datasheets/ are written from the Liberty of both corners, the cell's GDS and the kit's LEF alone, so they do not depend on a signoff run. Each gives the default arc of every pin pair at input slew 96.6 ps and 7.8 fF, a point of both indices. The part of the note on negative energy that concerns pass-gate arcs is given only on the pages of cells with pass outputs (the `passed` field of the cell record). Every page names the section of cornerMOSlv.lib that each corner's Liberty was characterised with (mos_tt at typ, mos_ss at slow), read through `deck.corner`, and a page is refused when its Liberty's supply or temperature differs from the corner file. Pages of cells with inputs give each input's max_transition (2.5074 ns, the last slew of both indices). The pages of it_tap and it_fill give their area, purpose, corners and leakage.

## Taps and fillers

it_tap and it_fill stand in the core Liberty of both corners, written as the kit writes sg13g2_fill_1: area from the LEF SIZE, `cell_footprint` ("tap" or "fill"), `cell_leakage_power`, `dont_touch` and `dont_use`, and `is_filler_cell` on it_fill alone. They have no pins, because no cell of the library carries pg_pin groups.

Their leakage comes from the same static step as every other cell's, one operating point of the extracted netlist in the cell's one state. Neither cell holds a transistor, and Magic extracts only a capacitor between the rails (0.20 fF in it_tap, 0.06 fF in it_fill), so ngspice gives a supply current of -0 and the Liberty carries 0 at typ and slow.

OpenSTA's Liberty reader (`readCellAttributes` in LibertyReader.cc) keeps area, cell_footprint, cell_leakage_power and dont_use, and passes over dont_touch and is_filler_cell without a warning. `get_lib_cells -filter dont_use==1` returns it_tap and it_fill, which tests/test_views.py checks. OpenROAD's tapcell takes its master by name, and its placer tells taps and fillers by their LEF class, so CLASS CORE WELLTAP and CORE SPACER in the LEF still mark them for the flow. Their Verilog modules have no ports and carry the same `timescale as the other models, so `iverilog -Wall` reads verilog/ without a warning.

## Levers

A lever makes the characterisation cheaper. It is kept only if, against a run with no lever, every delay and transition entry moves by less than 1% or 0.5 ps and every energy entry by less than 1% of its whole input event's energy, and signoff's arcs check still passes. The event's energy is the internal energy of every output that the input edge moves plus the C·V² of every load that it switches, because many energy entries are small differences of larger energies. `python -m itera char --plain` characterises without the levers into build/plain, and `python -m itera.char.compare --config CONFIG --corner CORNER` compares every entry of every side state's tables, the records from which the Liberty takes its maxima and means, and fails past a bound. `make char-plain` runs both corners of a batch and the comparison, once for each new cell, outside CI.

| Lever | Core typ (CPU-s) | Core slow | kitref typ | kitref slow | logic typ | logic slow | Largest change (of its bound) | Kept |
|---|---|---|---|---|---|---|---|---|
| none | 315.9 | 341.1 | 107.6 | 88.7 | 12.0 | 9.8 | | |
| largest step 0.05 ns off the measured ramp | 295.6 | 300.8 | 81.9 | 78.7 | 11.9 | 9.2 | 0.46 (sg13g2_xor2_1, B to X rise transition, slow) | yes |
| the same at 0.3 ns | 300.9 | 257.1 | 100.2 | 80.4 | 13.8 | 9.2 | 0.48 | no |
| the 0.3 ns step, and the measured edge from the operating point with no first edge | 195.5 | 144.9 | 59.4 | 43.3 | 7.7 | 5.1 | 16.0 (it_fa21, B to CO fall delay when A&!CI, slow) | no |
| screen transients with only the screen points' loads | | | | | | | | not built |
| shorter hold and settle where every output is driven | | | | | | | | not tried |

The first two rows come from runs of this change's characteriser in sequence on this machine with nothing else running, `--plain` and then with the lever for each configuration and corner (build/times.txt). The last two measured rows come from an earlier set of runs with four sessions at a time while another build ran, each against its own plain run (410.5 and 336.5 CPU-seconds for the core), so only their ratios compare. The plain run of the core at typ took 5.4, 6.2 and 7.0 CPU-minutes in three runs on this machine under different loads, so a saving under about 10% is within that spread.

- The 0.05 ns step passed every bound and saved 6% and 12% of the core's time, 24% and 11% of the kit reference's. It saves only at sharp slews, where the plain step (half the ramp, 15.5 ps at 18.6 ps of slew) was smallest.
- At 0.3 ns the step passed every bound of the rule but moved it_inv_1's rise_power at 18.6 ps and 0.3 pF from 4.49 to 3.26 fJ, 27% of the entry, against 4.50 fJ from the independent deck in tests/test_char_figures.py, which then failed. The charge of a 0.3 pF load is about 430 fJ, so the rule allowed 4.3 fJ. Between 0.02 and 0.3 ns that entry fell with the step (4.49, 4.43, 4.07 and 3.26 fJ at 0.02, 0.05, 0.1 and 0.3 ns), so 0.05 ns keeps it within 1.4% of the independent deck.
- Starting the measured edge from the operating point halved the cost but moved delays by up to 16 times their bound: the first edge leaves internal nodes (the stack of sg13g2_xor2_1, the pass network of it_fa21) where the operating point does not, so it stays.
- The screen lever serves only cells of more than three inputs, which no cell has yet. It comes with it_cmp42, where it can be measured.
- The driven cells (the kit reference and the logic cells) take a quarter of the characterisation with the lever, and the operating-point trial showed that the state that the first edge leaves matters for them, so the shorter hold was not tried.

The core's two corners took 9.9 CPU-minutes with the lever in these runs, against the 20 that the plan asked of the levers. The machine of this run is about twice as fast as the one of the plan's 28.7, and most of that fall is the machine's, not the lever's.

## Cost

CPU minutes per cell and corner, from build/times.txt of `.ci/run` on a clean clone on this machine (8 cores). Before is commit 6048df7, with a screen run, jobs split by output edge and the kit's 7 x 7 index on every output. After is commit 0f12ed4, with every side state over the grid, jobs split by the related pin's edge and the 9 x 8 index on pass outputs.

| Cell | typ before | typ after | slow before | slow after |
|---|---|---|---|---|
| it_inv_1 | 0.11 | 0.09 | 0.10 | 0.09 |
| it_xx11 | 2.38 | 2.34 | 2.12 | 2.29 |
| it_fa21 | 11.18 | 13.61 | 10.57 | 13.76 |
| core, with leakage and capacitance | 13.66 | 16.04 | 12.79 | 16.13 |
| sg13g2_inv_1 | 0.12 | 0.10 | 0.10 | 0.09 |
| sg13g2_xor2_1 | 1.58 | 1.57 | 1.33 | 1.53 |
| sg13g2_mux2_1 | 2.88 | 3.12 | 2.64 | 2.97 |
| kitref, with leakage and capacitance | 4.58 | 4.78 | 4.07 | 4.59 |

The core's two corners take 32.2 CPU-minutes, within the 40 that the plan allows, and 145 and 152 s of wall time. Splitting jobs by the related pin's edge runs each case once where the old split by output edge ran a case twice when it moved two outputs apart, which paid for every state over the grid. The extra index points cost the rest: a pass output's table has 72 entries where the kit's has 49. it_fa21 still takes 85% of the core's time, in six jobs of 111 to 151 s each. On 2 cores the core's two corners would take about 16 minutes of wall time.
