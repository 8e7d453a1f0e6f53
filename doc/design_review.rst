Design review
=============

The first round of review read the specification and the plan and worked concrete cases through them. A second round added the cases marked R2, a third, after the core routed block, the cases marked R3, and a fourth, after the small cells, the cases marked R4. Cases that later runs of the project found are marked P. Each row gives the failing case, its severity, the fix in the plan or in the design, and the test or run that covers it. Status says whether that test or run is in CI today.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - The core library has no buffer or tie cell, so ORFS's resize step stops with RSZ-0022 and the core block never reaches routing.
     - blocker
     - Row-cell blocks use our own OpenROAD Tcl with no resizer, clock tree or synthesis. ORFS serves only the die.
     - ``routed`` of signoff/core.toml, with the block of flow/core
     - in CI
   * - 2
     - Nine it_fa21 carry stages closed by one inverter settle near 0.6 V and never oscillate.
     - blocker
     - Each ring stage is a carry path followed by it_inv_1. Benches start from the DC point and fail below five periods.
     - the ring bench of signoff/itera.toml at typ and slow (rows ring_runs_it_fa21 and ring_runs_kit, at least five whole periods from the DC point), and tests/test_ring_bench.py, where a three-stage ring with one stage made non-inverting reports 0 periods and a wave of four periods is refused
     - in CI for the it_fa21 and kit rings; it_fa20tg and it_fa28 rings with those cells (stage 9)
   * - 3
     - Characterising every side state over the full grid costs about 1.9 h a corner for it_cmp42.
     - blocker
     - Side states are screened at five grid points, and those that are slowest at one of the points or more are characterised over the grid, each entry taken from the slowest of them. Seven load copies share a transient. One winning state for the whole grid failed six arc items of sg13g2_xor2_1, whose slowest state changes across the grid.
     - CPU time per job in build/times.txt, and unit tests of the screen in both orders (tests/test_char.py)
     - in CI
   * - 4
     - The 1000-vector 16-bit workload runs 15 to 60 min a corner in one session, past signoff's bench limit.
     - major
     - Parallel sessions of 125 vectors, each starting from the vector before, with only supplies and outputs saved.
     - the workload bench with its time logged, and a unit test that the chunks cover all 1000 transitions
     - not yet (stage 11)
   * - 5
     - Tap contacts on a 0.36 um pitch break Cnt.a or Cnt.b where two cells abut on the 0.48 um site.
     - major
     - Tap Cont at x = 0.24 + 0.48 k in every cell (doc/template.md, tap policy).
     - ``abutment`` of signoff/core.toml: all five core cells in every pair and flip, 55 junctions in 12 rows clean
     - in CI
   * - 6
     - Views written straight into lef/ are overwritten before the comparison, so a stale committed view passes.
     - major
     - Views go to build/ first and ``make views`` copies them. ``[[rebuilt]]`` compares lef/ with build/lef.
     - ``rebuilt`` over the LEF of all five core cells, and the fault tests/faults/inv_pin_moved.patch that moves the Y pin of it_inv_1 in the generator and must fail ``rebuilt``
     - in CI
   * - 7
     - A 16-stage it_fa21 carry settles 8.9 ns after carry in at slow, against 1.2 to 1.6 ns from Liberty, so a Liberty-timed capture reads wrong sums.
     - major
     - The 16-bit block's step and the die's capture period come from the extracted slow simulation, with both all-propagate transitions in the vectors.
     - ``logic`` of the 16-bit block at slow
     - not yet (stages 11 and 12)
   * - 8
     - The CI budget summed to 52 min with no die row, and a 2-core machine scales parallel steps by 4.
     - major
     - Budget kept in CPU-minutes for 8 and 2 cores. What cannot fit on 2 cores is listed in signoff/pending with its measured time.
     - build/times.txt, printed by CI
     - times printed in CI; the table is filled as stages land
   * - R2-1
     - At the plan's 3.5 ms per transistor per simulated ns, 1000 vectors of 20 ns on 336 transistors cost 392 CPU-minutes a corner, nine times the bench budget and past the 60-minute CI.
     - major
     - The case holds at a third of the size. A schematic slice (benches/adder16_slice.sp, run by ``make bench NAME=adder16_slice``, 10 vectors at typ, medians of five runs at 10 ps and four at 50 ps on this machine, the 50 ps runs on a copy of the deck with the step changed) took 1.13 ms per transistor-ns at a 10 ps step, which is 127 CPU-minutes a corner for 1000 vectors. At a 50 ps step it took 0.26 ms (29 CPU-minutes), with every sum right and the supply charge 1.03% above the 10 ps run. The workload bench will run at the coarser step, which the plan allows under a 2% change, and its budget is set from this slice.
     - pending row ``spec:proof:adder16_workload``, and the slice deck benches/adder16_slice.sp
     - not built yet (stage 11)
   * - R3-1
     - it_fa21's transition tables held the edge of the side state with the largest delay. At typ, 2.5074 ns and 1 fF, CI to S rise was 348 ps in the Liberty against 2512 ps in another legal state, and B to CO and A to S were 3.7 and 3.4 times too sharp, so a stage timed from them saw an edge up to seven times too fast.
     - major
     - Cells with up to three inputs are simulated in every side state over the whole grid. The default arc takes the largest delay and, apart, the largest transition at each entry, and one arc a side state with ``when`` and ``sdf_cond`` stands beside it. Cells with more inputs keep the screen, which now keeps the largest-transition state as well. Pass outputs gained index points (doc/characterisation.md, Method).
     - unit tests of the screen and of the default arc with delay and transition won by opposite states, in both orders (tests/test_char.py); signoff's ``arcs`` over every state-dependent arc at typ and slow; tests/test_char_midpoints.py between the new index points
     - in CI
   * - R3-2
     - A CI edge of it_fa21 that moves S and CO showed the same internal energy on both arcs, so OpenSTA, which adds the internal power of every output that toggles, would count the event twice.
     - major
     - The event's energy is split evenly over the arcs of the outputs that switch. The default internal_power group holds the mean over the side states.
     - tests/test_power.py: OpenSTA's ``report_power`` for one it_fa21 against ngspice on the extracted cell, 81.12 against 81.35 fJ over the 24 one-input changes, with the ngspice side reckoned apart from the characteriser's code, and a copy with S's energy doubled that moves the figure by 75%. Over all 56 transitions the two stand 44% apart, a listed miss, because 32 of those vectors move several inputs at once (doc/characterisation.md, Energy)
     - in CI
   * - R3-5
     - The plan asked for a unit test that OpenSTA and Yosys read our Liberty, which signoff's ``liberty`` check already does.
     - minor
     - The test is gone. The writer keeps its round trip through itera/liberty.py.
     - tests/test_char.py, round trip of a written Liberty with and without state-dependent arcs; signoff's ``liberty`` at typ and slow
     - in CI
   * - R3-3
     - The core block placed it_tap every 10 um although every cell ties its own wells. The stranded sites stopped detailed placement (DPL-0036) at 92% utilisation, where the same blocks with taps 20 um apart placed and routed at 94%.
     - minor
     - Tracks, power grid, taps and filler live in flow/platform, which every block sources. it_tap stands at the two ends of every row only, still in every block (doc/block.md, Tap policy).
     - the core block at a 90% target in CI, 91.4% with its taps, no detailed-routing violation and signoff's ``routed`` passing
     - in CI
   * - R3-4
     - A datasheet that quoted signoff's report.json was written by ``itera char`` before signoff ran, and signoff empties its folder at every run, so the committed page and the rebuilt one would differ on a clean clone.
     - major
     - Datasheets are written from the Liberty, the cell's GDS and the kit's LEF alone, committed in datasheets/ and compared by ``[[rebuilt]]``.
     - ``rebuilt`` of the five core pages in signoff/core.toml on a clean clone, and the figure tests in tests/test_views.py
     - in CI
   * - R3-7
     - Once more cells are committed, core's ``[[rebuilt]]`` over lef/*.lef and verilog/*.v finds files that CI has not rebuilt when core runs first, and core fails on a clean clone only.
     - major
     - One library LEF a configuration (lef/itera_core.lef), and core's ``[[rebuilt]]`` names its own files one by one.
     - a clean-clone ``.ci/run`` of a throwaway branch that commits verilog/it_inv_4.v and datasheets/it_inv_4.md beside commit 4f815b9: core's ``rebuilt`` compared its own 13 views and ended SIGNOFF PASS
     - run once, before landing; the branch was not kept
   * - R3-6
     - The energy fixture drove the adders from sg13g2_buf_1, which no step extracted, so the bench would have fallen back to the kit's schematic on the path that carries three quarters of it_fa21's energy.
     - major
     - sg13g2_buf_1 joins kitref's cells, so every kit cell of the fixture is the netlist that ``signoff extract signoff/kitref.toml`` writes from the kit's layout, and kitref runs before itera in CI.
     - kitref's ``reference`` check, now over sg13g2_buf_1 too (median 1.52% at typ and 1.19% at slow); the energy bench reads build/extracted/sg13g2_buf_1.spice and fails with one line without it (tests/test_energy.py)
     - in CI
   * - R3-8
     - Bench ``minutes`` set from an 8-core wall time would time out on a 2-core machine. The periodic energy run, as first written, did not take away the drivers' own energy, which would put the two methods about 37% apart.
     - major
     - ``minutes = 10`` for the energy bench, against 3.9 CPU-minutes for one corner, all of it on one thread a session. Both methods take away the reference drivers, which share the ramps and drive nothing.
     - the energy bench's gap rows at typ and slow, at most 0.011% for it_fa21 and 0.052% for the kit adder in the clean-clone run of d803102, and the bench's own lines in build/times.txt of that run (3.9 CPU-minutes at typ, 3.7 at slow)
     - in CI

   * - R4-1
     - Adding a cell meant editing MODULES and BATCHES in itera/cells/__init__.py, the family's CELLS, the functions and pass outputs in itera/char/logic.py, and the descriptions, purposes, kit cells and notes in itera/datasheet.py, whose list of adders already named two cells that were not drawn.
     - major
     - Each cell is one record in its family module (devices, wiring, functions, pass outputs, batch, description, kit comparison, purpose). Batches, the characteriser's functions and the datasheets read the record, and a function is parsed once. The kit reference cells keep their functions in one table in itera/char/logic.py.
     - tests/test_cells.py (a function that names a pin the cell lacks and a passed output that is no output each fail with one line) and tests/test_configs.py (a copy of each configuration with a cell too many or one missing fails against the records' batches)
     - in CI
   * - R4-2
     - Levers were to be kept if the tables moved by under 1% against the run before. Many rise_power entries of it_fa21 lie near zero, so 1% of an entry is noise, and levers of 0.9% each would add up.
     - major
     - Each lever is compared with a run with no lever: delay and transition within 1% or 0.5 ps, energy within 1% of its whole input event's energy (doc/characterisation.md, Levers). One lever is kept, a largest step of 0.05 ns away from the measured ramp. The same step at 0.3 ns met that rule yet moved an it_inv_1 internal energy by 27% against the independent deck of tests/test_char_figures.py, which caught it, and a start from the operating point failed the rule by 16 times.
     - ``python -m itera.char.compare`` over every side state's tables at typ and slow for the core, logic and kit reference cells (largest change 0.46 of its bound), tests/test_char_compare.py (0.9% passes and 1.1% fails in both orders, energy against its event), tests/test_levers.py, and signoff's ``arcs`` in CI
     - in CI, the comparison by ``make char-plain`` outside CI
   * - R4-5
     - it_cmp42's characterisation, counted from transients, would take 75 to 150 CPU-minutes, and a 2-core machine would carry CI past the specification's 60 minutes and the 120-minute landing limit.
     - blocker on 2 cores, major on 8
     - Pools follow the CPUs that the process may use. ``python -m itera.budget`` estimates each step's wall time on 2 cores (its wall time, or its CPU time over two if that is longer), and the README's budget carries the estimate. The screen lever, which serves it_cmp42, comes with that cell.
     - tests/test_cores.py (a run pinned to two CPUs sizes its pools for two), tests/test_budget.py (the 2-core sum of a two-line file against a hand sum in both orders), and build/times.txt of each clean-clone CI
     - in CI
   * - P1
     - After a 100 ns supply ramp ring_kit_9 kept three edges, 982 ps against 2962 ps.
     - major
     - EN on the first sg13g2_nand2_1 holds the ring until the supply stands.
     - ring_start rows of signoff/itera.toml
     - in CI
   * - P2
     - it_inv_1 at slow, 2.126 ns and 10.1 fF, read 16% fast between 1 and 23.4 fF.
     - major
     - Driven index adds 42.4 ps, 2.8, 7.8 and 13 fF, the pass index 0.459 ns and 4.7 fF.
     - tests/test_char_between.py
     - in CI

The reviewers also suspected that Magic's generator defaults (Via1, Metal2 and D, S, G text on every terminal) would disturb LVS and routing. The generator turns them off, and the ``lvs`` items of it_inv_1, it_xx11 and it_fa21 run on the result in CI.

They left open whether it_fa21 closes its wiring on Metal1 alone. No column order we worked through closes it at the planned width: the eleven-transistor module puts gates of B on both sides of the A node, and the NMOS and PMOS diffusions of X and XN come out in opposite orders, so one net of each crossing pair leaves the Metal1 and poly layers. it_xx11 and it_fa21 carry four short Metal2 straps each, listed in the cell notes (Layout) and covered by OBS in their LEF. The ``lvs`` items of both cells and the fault tests/faults/xx11_xnor_cut.patch, which leaves out the XN strap and must fail ``lvs``, run in CI. The core block (doc/block.md) routed every pin with no violation, which is the first sign that the straps cost no routability. It is small and sparse.
