=============
Design review
=============

The plan was reviewed for faults in ordinary operation, at limits and errors, and against the budgets, and later read again case by case. This table keeps each fault found, what the project does about it, and the test or run that covers it. A part that is not built yet says so, and stands in signoff/pending until it is.

1. Faults of the first review
=============================

The first review found seven faults, each checked against the kit files or a run before the plan was changed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - #
     - Fault
     - Fix
     - Covered by
   * - R1
     - One straight line d/tau = g·h + p over all index loads misses the smallest loads by 7 to 12% on arcs whose delay bends (dlclkp_4 CLK to GCLK fall, dfrtn_1 RESET_B to Q fall in the kit's tables).
     - g and p per load band at each index slew, linear in slew between them (cornereffort/effort.py). The reported g and p are those of the band holding h = 4 at s_ref.
     - tests/test_effort.py (band choice for unequal neighbouring slopes in both orders, model equals bilinear lookup off the grid); the unseen-point check of ``make verify`` on every arc of the six cells at nominal (reports/unseen_nominal.csv, sweep 20261220T090211Z-12684c). In the first load band the model's worst delay error is -1.99% (-9.9 ps at slew 0.988 ns) on dlclkp_4 CLK:GCLK fall and -2.00% (-11.1 ps at slew 0.988 ns) on dfrtn_1 RESET_B:Q fall, against a bound of 5%. The saturation hand check (tests/test_effort_record.py) passes on 5 of 17 arc edges and misses 2% on 12, listed in signoff/pending.
   * - R2
     - The constraint bracket of twice the slew plus 2 ns misses the low_vdd removal, recovery, setup and pulse widths, and halving alone resolves only 1.5 ps.
     - Half-width from slews and the measured clock-to-output delay plus 2 ns, three counted doublings, Illinois regula falsi to 0.5 ps in 20 steps (cornereffort/search.py).
     - tests/test_search.py (a stub boundary at 3.2 ns found to 0.5 ps, a stub that never passes fails naming the point and the last bracket, a boundary just inside and just past the third doubling, a negative constraint). The study run 20261220T120535Z-1fc925 (reports/constraints_low_vdd.md) found the dfrtn_1 recovery at -2.014 ns and removal at 2.930 ns at low_vdd, slews 0.01 ns, with no doubling.
   * - R3
     - Pin charge counted only during a fast ramp misses the internal clock inverters, so the clock pin reads 0.2 to 0.3 fF low at the smallest slew.
     - Charge from the ramp's start for the ramp plus five clock-to-output delays, the same at every slew; the value written from the middle slew (cornereffort/bench.py).
     - reports/capacitance_nominal.csv: every pin of the six cells at the smallest and largest slew within 0.023 fF of the written value (dfxtp_1 CLK within 0.0003 fF, dlclkp_4 CLK within 0.014 fF). The planted fault short_charge_window (charge counted during the ramp only) fails the 0.1 fF check of ``make verify``. The low_vdd capacitance check is not built yet.
   * - R4
     - The timed-path check mixed plain path netlists with an extracted library.
     - Path netlists from the same per-cell netlists and mode as the library; every data file records its mode.
     - The record and its refusal are built (tests/test_store.py, tests/test_liberty.py). The path check is not built yet (open:check/timed_paths).
   * - R5
     - Run counts over budget, a circuit of many benches 7 to 20 times slower, and a maximum step tied to the shortest edge.
     - One circuit per cell and corner, every point by a change of its sources and load (alter, see C11); the maximum step from a convergence study; run counts reported per cell.
     - reports/benchmark.md (study, runs per cell, wall times); ``make verify`` compares the sweep's counts with reports/runs_nominal.csv and fails on a change of load count or 10% more runs (tests/test_verify.py).
   * - R6
     - At ss_n40C_1v28 the extracted dfxtp_1 lies 18% from the kit at the median, and the trial had been run at tt only.
     - Medians measured at every corner with the extracted inv_1 as a control; a corner that misses is left out and listed with both medians.
     - reports/reference.md: dfxtp_1 at 16.0%, 5.1% and 4.3% and the control at 32.8%, 8.7% and 8.1% (low_vdd, nominal, hot). The low_vdd part was reversed by the lock's ``unlike_kit`` (section 5). The plain mode is not built yet.
   * - R7
     - Plain and extracted results shared build paths, and a failed worker left the old data file in place.
     - MODE in every build path; records checked by every later stage; a cell's old data file removed before it is swept.
     - tests/test_liberty.py and tests/test_store.py (a file of another mode, corner, cell or kit file is refused, naming it); tests/test_sweep.py (a stubbed worker crash fails the sweep naming the cell, and no old data file of that cell remains).

2. Cases of the second review
=============================

The second reading found four cases. Each held for the plan as written. The cases on parts that are not built yet carry the rule that the part must follow when it is built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - #
     - Case
     - Rule or fix
     - State
   * - C1
     - The constraint criterion (delay push-out and reaching the new state) cannot judge an output that must not move. A clock gate whose GATE falls just before CLK rises must keep GCLK low, and a runt just under the threshold would count as a pass; dfrtn_1 removal (Q stays 0) and latch setup (Q moved before the closing edge) have the same gap.
     - Each check gets its own criterion: D to Q push-out for latch setup; for an output that must not move, a stated peak limit and the correct final state; bisection where no delay exists.
     - Built in cornereffort/constraints.py with a peak limit of 10% of the supply and the final state within 2% of the rail. The outputs that must not move are Q in the dfrtn_1 removal and the dlxtn_1 hold, and GCLK where the gate captures a low enable. tests/test_constraints.py tests each limit from both sides. Signoff's arcs check passed every setup, hold, recovery and removal item. It tries one point of each table, where the cell must work 5% past the written value and be disturbed 30% short of it, so it is a rough check.
   * - C2
     - The pending list cannot become empty, because low_vdd misses the 10% bar, the plain netlist misses 25% with no measurement that could close it, and the next release's items stand on the list.
     - The control inverter was run at every corner before any further sweep: at low_vdd it lies 32.8% from the kit's table against dfxtp_1's 16.0%, so the miss follows the corner's shipped tables.
     - Still open and listed (open:corner/low_vdd, open:netlist/plain, ``open:release/*``). The locked limits now mark low_vdd ``unlike_kit``, and the project's kit-shift check is to judge it (not built yet). The reference for plain netlists is the specification owner's to settle.
   * - C3
     - Minimum pulse width asks only that the output changes state, so a pulse that leaves the slave latch near its balance point passes, and Q arrives far later than the clock-to-output table says.
     - The settled state and at most 10% push-out against a long pulse, for both captured values; a full-swing GCLK pulse on the clock gate.
     - Built in cornereffort/constraints.py. The flip-flops and the latch store either value and the larger width is written. The clock gate's GCLK must rise to the rail and stay there when the enable is high, and fall and stay low when it is low. Signoff's arcs check passed every pulse width after C9.
   * - C4
     - The whole-timed-path gate times one arc of one flip-flop type; the users' main path, dlclkp_4 driving a bank of clock pins and then CLK to Q, is never compared with ngspice.
     - A case with dlclkp_4 driving a bank of the library's flip-flops, CLK to GCLK to Q arrivals against ngspice at every corner.
     - Not built yet (open:check/timed_paths).

3. Cases of the four-cell extension
===================================

Characterising dfrtn_1, sdfxtp_2, dlxtn_1 and dlclkp_4 at nominal raised three cases. Each was checked against the kit files or a run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - #
     - Case
     - Rule or fix
     - State
   * - C5
     - The kit's timing groups for the dfrtn_1 clear and the sdfxtp_2 CLK to Q carry no ``when``, so a side input (CLK_N and D of the clear, SCD or D of the scan flop) is free, and a table taken at one side state need not be the slowest. At nominal the clear of dfrtn_1 was 268.1 ps with CLK_N high and 263.6 ps with it low (slew 0.122 ns, load 9.35 fF).
     - Every level of the free side inputs is simulated at every point, and each table entry is that of the slowest side state (cornereffort/bench.py, ``slowest``). The side state picked is recorded per entry in the cell's data file. The cost is four runs a point for the clear and two for each sdfxtp_2 group.
     - tests/test_bench.py (the larger delay is picked in both orders, per edge, with its own transition, in a fake simulator too); signoff's arcs check, which requires the slowest side state, passed 83 of 83 items.
   * - C6
     - The kit's dfrtn_1 RESET_B to Q clear group also holds cell_rise and rise_transition tables, which no clear can produce.
     - A clear arc writes only cell_fall and fall_transition, and its effort figures are the falling edge's alone.
     - tests/test_liberty.py; reports/reference.md (the kit's rise tables are not compared).
   * - C7
     - Yosys's dfflibmap maps a positive-edge flip-flop with asynchronous set onto dfrtn_1 with inverters on its clock, set, data and output, and the written library holds no inverter to map them to.
     - The mapping test counts any cell that is not one of the library's as unmapped, so such a design fails it rather than passing with unmapped gates.
     - tests/test_mapping.py (a flip-flop with an asynchronous load is reported unmapped). The shift register of the timed-path check must not use an asynchronous set.

4. Cases of the constraint search
=================================

Building the constraint search raised six cases. Each was checked with a stub or a run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - #
     - Case
     - Rule or fix
     - State
   * - C8
     - The push-out has no value where the output never reaches its new state, and far from the boundary it is flat. On stub push-out curves, Illinois regula falsi alone took 16 to 25 steps from a 5.6 ns half-width, more than the 20 allowed.
     - Regula falsi runs only between two ends that both have a delay, and bisection is used otherwise (C1's rule). A step that removes less than a tenth of the bracket is followed by a bisection.
     - tests/test_search.py (push-out stubs found to 0.5 ps within 20 steps, and a smooth push-out in fewer steps than bisection). In sweep 20261220T120345Z-93ac87 the searches of dfxtp_1 took 11 to 18 runs.
   * - C9
     - The clear's pulse width depends on the clock. With CLK_N low the master latch holds the stored 1 and needs a longer clear. The first sweep held CLK_N high and wrote 179.1 ps, and signoff's arcs check found the cell still failing at 190.8 ps with CLK_N low.
     - RESET_B's pulse width is searched at the four levels of CLK_N and D, as the clear arc is, and the largest is written.
     - Study 20261220T123259Z-6a4691 gives 300.8 ps with CLK_N and D low (slew 0.01 ns), and signoff's arcs check, which tries the clear pulse from CLK_N low, then passed.
   * - C10
     - The multiplexer input that SCE deselects moves the scan flop's constraints. At slews of 1.5 ns the SCD hold for a rising SCD is -286.2 ps with D low and -277.5 ps with D high (studies 20261220T122208Z-fa31ee and 20261220T122320Z-02c822). The D checks move by at most 0.4 ps with SCD.
     - The D and SCD checks leave the deselected input free, and the largest value over its two levels is written, as for the delays.
     - The data file records the side state of every entry.
   * - C11
     - At the delay runs' settings (reltol 1e-5, trtol 0.05, 5 ps step) and with a reset before every run, a constraint run took about 0.6 s, and the six cells' searches alone would have filled the CI budget.
     - Every run now changes its PWL sources and load by ``alter``, which needs no reset (delays agree with the earlier runs to within 1e-6 ns). Constraint runs use reltol 1e-4, trtol 1 and a 20 ps step, set before each run.
     - reports/benchmark.md: constraint values at the four corners of the dfxtp_1 grid within 4.1 ps of the delay settings, and about 0.2 s a run.
   * - C12
     - The kit's pulse widths at slews of 0.5 and 1.5 ns equal the full ramp (0.833 and 2.5 ns), so its characteriser asks for a pulse that reaches the rail. A pulse shorter than its ramp turns back before the rail and can still pass.
     - The written width is the least simulated pulse that passes, measured between threshold crossings. dfxtp_1's CLK high pulse is 451.6 ps at a slew of 1.5 ns. A design that needs full-swing pulses adds the ramp itself.
     - Signoff's arcs check tries pulse widths at a slew of 10 ps only, where the cell works 5% above the written width and is disturbed 30% short of it. The widths at 0.5 and 1.5 ns are checked by no run but the search itself.
   * - C13
     - Signoff's arcs check tries one point of each constraint table, where the cell must work 5% past the written value and be disturbed 30% short of it, and notes that a tighter bound is the project's to prove. Its reference check prints the constraints' median distance from the kit's (13.85% in sweep 20261220T124112Z-12d0d3) and does not judge it.
     - The project's own evidence is the search itself (every entry is bracketed to 0.5 ps on the simulated cell), fake cells with known windows that the benches find to 0.5 ps (flip-flop on either edge, latch, clock gate, recovery and removal, the flip-flop's high and low clock pulse), and the settings study of reports/benchmark.md.
     - No second simulation of the constraint tables at other points is built, and the pulse benches of the latch, the clock gate and the clear have no fake cell.


5. The low_vdd reference change
===============================

The control sweeps showed that the kit's ss_n40C_1v28 tables do not follow the device models that the kit ships for ngspice, so the locked limits mark low_vdd ``unlike_kit`` and the kit-shift check judges that corner in place of signoff's reference check. This reverses R6, which had left the flag unset. The review of that change found eight faults, and the table gives the project's state for each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - #
     - Fault
     - Fix
     - State
   * - K1
     - The plan said that the lock set ``unlike_kit`` while the locked file did not, and a project file cannot add the key to a locked corner.
     - The lock sets ``unlike_kit`` on low_vdd in cornereffort.limits.toml with its measured reason. The kit-shift check reads the flag from the loaded signoff configuration and keeps no list of its own.
     - ``signoff run signoff/ci_corners.toml`` in CI prints the reference check's note that low_vdd was not compared, with the lock's reason. tests/test_kitshift.py runs the check on a configuration without the flag, and no rule runs.
   * - K2
     - Only the CI sample was held to the kit-shift rules, so another cell 30% from the kit at low_vdd would pass ``make library``.
     - ``make library`` runs the check on every cell of the library at every corner marked ``unlike_kit``.
     - Not built yet: ``make library`` and the other five cells at low_vdd (open:signoff/cornereffort, open:corner/low_vdd). The check itself takes every cell that the configuration lists.
   * - K3
     - Constraint tables at low_vdd and hot in CI would put CI near 63 minutes on two cores.
     - signoff/ci_corners.toml carries delays, slews, capacitance and effort at low_vdd and hot, and signoff notes the constraints as left out. ``make library`` is to judge them.
     - CI wall time in reports/benchmark.md. The constraints at low_vdd and hot are not built yet (open:corner/low_vdd, open:corner/hot).
   * - K4
     - A doubled plain bar at low_vdd had no measured reason, and plain cells were to be compared with an extracted control.
     - The rules hold for extracted libraries only. The plain limits do not set ``unlike_kit``.
     - The check refuses a configuration without ``parasitics = "c"`` that marks a corner. The plain mode is not built yet (open:netlist/plain).
   * - K5
     - The test command ran only signoff/ci.toml, so a broken low_vdd or hot arc passed CI.
     - ``make test`` sweeps dfxtp_1 at low_vdd and hot, runs ``make verify`` at both, the kit-shift check and ``signoff run signoff/ci_corners.toml`` whole (``make corners``).
     - The .ci/run log on a clean clone, in reports/benchmark.md.
   * - K6
     - With a pooled 20% alone, one broken cell in a six-cell library still pools under the bar.
     - Every cell at an ``unlike_kit`` corner, the control included, is held to a second simulation (cornereffort/decks/second.sp, its own process and ``meas`` lines) at 20 random off-grid points per arc, at most 5% or 2 ps.
     - tests/test_kitshift.py (a stub value just past 5% and just past 2 ps, in both signs, fails and names the cell and point). tests/test_second.py runs the deck on a small inverter library and fails it with cell_rise and cell_fall swapped. The CI run at low_vdd judges dfxtp_1 and the control (reports/kitshift_low_vdd.csv).
   * - K7
     - Leaving out the cell furthest from the kit removes correct cells first, and an emptied library reads as a pass.
     - The pool is taken over every cell that the configuration lists for the corner. Over 20% the corner is left out, with every cell's median listed. An empty pool fails.
     - tests/test_kitshift.py (a pool just over 20% names every cell's and the control's median, one far cell and one near cell pool to their median, an empty pool and a missing control fail). A cell that is already left out for its second simulation and listed under signoff's key is not pooled, because its tables are known to be wrong.
   * - K8
     - The control sets rule 1 but was re-simulated by no check.
     - The control's tables are held to the second simulation like every cell's.
     - The control's row in reports/kitshift_low_vdd.csv. On the kit's 7 by 7 grid its tables missed by up to 7.3% between index points, so its grid gains every interval's midpoint (section 2.4 of the architecture).


6. The review of the six-cell library
=====================================

The landed six-cell library at nominal and dfxtp_1 at low_vdd and hot were compared with direct ngspice runs that the project had not made, and the code was read for faults that CI would not catch. The table gives the faults of the models and their checks that are repaired. The review's other faults (L7 and L12) stand in signoff/pending as open:review rows until they are repaired.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - #
     - Fault
     - Fix
     - Covered by
   * - L1
     - A timing group without ``when`` took, per output edge, the side state with the largest delay and wrote that state's transition too. At the dfrtn_1 clear (RESET_B to Q, nominal, slew 1.452 ns, load 25.11 fF) CLK_N high gives the larger delay (840.3 against 834.5 ps) and CLK_N low the slower fall (159.4 against 144.8 ps), so the written fall_transition was 9.2% below the slowest edge that the group allows.
     - Each table (cell_rise, cell_fall, rise_transition, fall_transition) takes its own largest value over the side states, and the data file records the state of each table and entry (cornereffort/bench.py, ``slowest``; cornereffort/sweep.py).
     - tests/test_bench.py (the four clear states of the failing case in both orders give 840.32 ps from CLK_N=1, D=0 and 159.45 ps from CLK_N=0, D=1, and two states whose delay and transition worsts lie apart, both orders); tests/test_sweep.py (the grid records a state per table). Sweep 20261220T222638Z-0a394f writes 159.35 ps at the failing point. In reports/unseen_nominal.csv the largest error of the clear's fall_transition at the unseen midpoints is -3.29% (-2.65 ps at slew 0.988 ns, load 5.74 fF), where it was +4.25% (+7.95 ps at slew 0.4286 ns, load 40.4 fF) before the repair.
   * - L2
     - The records' netlist and deck hashes were never compared. A control swept under an older deck rebuilt its library without a word, the merge took every per-cell library of a corner, and a data file with one cell_rise value edited to 1e6 gave g = -784014 and a Liberty table holding 1000000.
     - Every data file records its mode, corner, kit file and its hash, the netlist's path and hash, the hash of the deck it ran, the hash of the simulating modules, the sweep options, the grid and a checksum of its own content (cornereffort/sweep.py, ``record``; cornereffort/store.py). Fit, liberty, the merge and verify read their inputs through ``store.inputs``, which refuses a failed checksum, a value that is not finite (or not positive, for transitions, capacitances and loads), a netlist or deck that differs from the file on disk, and inputs of one corner that disagree in mode, kit, deck or constraints option, naming the file. Each per-cell library names its data file and checksum, and the merge checks both. verify also refuses an effort model fitted from other data files than those on disk.
     - tests/test_store.py (an edited value, bad values of every kind, a changed netlist, deck and kit, a netlist copy at its recorded path, the constraints option in both orders); tests/test_liberty.py (a changed deck and netlist, an edited file, a merge of two cells whose deck hashes differ, a library without its data comment, a library of data swept again); tests/test_cli.py and tests/test_verify.py (an edited file, a changed netlist, a model of other data).
   * - L3
     - tau and C_in cancel in the unseen-point check, and the tau hand check ran only on committed recordings, so fanout chains whose stages drive 2h copies doubled tau and moved every g, p and saturation load with CI green.
     - A second simulation of the chains at every corner of every sweep, in ``make verify`` (cornereffort/chains.py and cornereffort/decks/chains.sp): its own ngspice process and ``meas`` lines, its own chains built from the fanouts stated in tau.json, fitted the same way. tau, p_inv and s_ref must agree with the sweep's within 2%, and the sweep's tau · (4 + p_inv) with the second simulation's FO4 stage delay within 2%. The hand checks of g and p and of the saturation load run on the sweep's own data in ``make verify`` (reports/hand_CORNER.csv), and a saturation miss fails unless it stands in signoff/pending under its own key.
     - The faults chain_double_fanout and chain_half_fanout in signoff/ci.toml (``make chains``, then ``make chain-check``); tests/test_chains.py (a hand-worked fit, each figure just past 2% in both signs, every stage driving h inputs, missing, failed and unsettled measurements, one plain ngspice run); tests/test_verify.py (g, p and \|S\| against a hand calculation on a small table, just past 2% in both signs, swapped edges, a listed miss and a listed row that is met). reports/chains_nominal.csv, chains_low_vdd.csv and chains_hot.csv hold the CI sample's figures.
   * - L4
     - The users' ``cornereffort sweep ... --corner low_vdd`` followed by ``cornereffort fit --arc CLK:Q`` fitted nominal data, because fit defaulted to nominal. The documented ``--arc "CLK:Q when !SCE"`` was refused.
     - Without ``--corner``, fit fits every corner that holds tau.json (with ``--cells``, the corners that hold any named cell), checks and fits each corner apart, and prints the corners fitted. Without ``--cells`` it fits every storage cell with data. ``RELATED:OUTPUT when COND`` selects the group whose ``when`` is exactly COND (cornereffort/effort.py, cornereffort/cli.py).
     - tests/test_cli.py (the users' sequence on recorded data of one corner and of two corners, a named cell at the corners holding it, a named cell missing at one of them); tests/test_effort.py (every arc name that effort.csv writes, given as ``--arc``, selects exactly its arcs, and garbled forms fail).
   * - L5
     - An interrupt let the workers run on and start queued cells, lost the cells that finished after it and ended in a traceback. A rerun deleted the data files of the named cells first, so cells that had passed were swept again.
     - On SIGINT or SIGTERM the sweep kills its workers and their ngspice runs, then cancels the queued cells (M5), writes every result that came back before the signal, prints one line naming the cells written and not swept, and exits with 128 plus the signal number. Workers ignore SIGINT, so a terminal's Ctrl-C reaches the parent alone. A cell whose record matches the disk is kept and named unless ``--force`` (``FORCE=yes``) is given, and a new file replaces the old one only when complete (cornereffort/sweep.py).
     - tests/test_sweep.py (a stub sweep blocked in two workers, stopped by SIGINT and SIGTERM to its process and by SIGINT to its process group; a current file kept, a stale record of each kind swept again, ``--force``). The users' six-cell sweep at nominal, stopped by SIGINT once dlclkp_4 was written (sweep 20261221T014030Z-41c34b) and typed again (sweep 20261221T014229Z-de680c, which kept dlclkp_4, inv_1 and the chains and swept the other five cells), gave a merged library equal byte for byte to that of the uninterrupted sweep 20261221T012138Z-452c5d.
   * - L6
     - Loads of the same extracted dfxtp_1 deck into one libngspice grew 9.8, 29.9 and 56.0 s one after another, although ``destroy all`` and ``remcirc`` ran between them, against 6.7 to 12.0 s into a fresh libngspice. A worker's second and later circuits paid it.
     - Every sweep job (a cell, or the fanout chains) runs in a worker process of its own (``max_tasks_per_child=1`` in cornereffort/sweep.py), so every circuit goes into a fresh libngspice. The engine times each load and refuses a second circuit (cornereffort/engine.py), and the time-step study runs each cell in a process of its own.
     - tests/test_engine.py (a second load refused, in a child process); tests/test_sweep.py (four jobs on two workers run in four processes). reports/benchmark.md, section 2.2: on one core, dlxtn_1, dfxtp_1, dfxtp_4, the control and the chains loaded in 8.2, 17.8, 26.3, 53.8 and 61.8 s into one libngspice (sweep 20261221T043515Z-dc0d27, 392 s) and in 5.7 to 7.1 s each afresh (sweep 20261221T044420Z-244d32, 227 s).
   * - L8
     - A warm-started search judged its samples against the relaxed delay at its own narrow end, which can already be pushed out, so it stopped on the optimistic side (dfxtp_1 setup fall 476.3 ps beside 666.6 ps). The full searches it was to speed up took 10 to 19 runs each.
     - Each search after the first of its table runs a guess from the values found before it (another side state's value at the same entry, moved by the two states' difference at the last entry both found, or else this state's earlier entries), steps away from the guess until a pass lies above a fail (at most four steps, each three times the last) and falls back to the full bracket where none is found. The relaxed reference is measured at the full bracket's end for every entry; where the table's first search found an outcome with no delay, none is run (cornereffort/search.py, ``find`` and ``neighbour``; cornereffort/constraints.py, ``Table``).
     - tests/test_search.py (a stub table whose boundary moves between entries found to 0.5 ps with delays and without, a far guess that falls back, a bracket with no fail widened and never accepted, widenings just inside and past their limit in both directions, the 476.3 ps guess beside a 666.6 ps boundary whose push-out reaches the guess, no relaxed run for an outcome without delay); tests/test_constraints.py (a warm table on a stub flip-flop equals the full one). On the six cells at nominal the warm sweep 20261221T054918Z-d81f9f and the full sweep 20261221T043516Z-85ebeb agree within 0.5 ps on 336 of 339 entries; the other three move by 0.54 to 0.60 ps where the outcome itself alternates over 0.2 to 1.0 ps (case C19, open:search/warm_agreement). A search takes 9.16 runs on average at nominal against 15.06, and 12.23 at low_vdd on the four cells that sweep there (sweep 20261221T060029Z-b19892; reports/benchmark.md, section 2), above the target of 8 (open:search/runs_per_search).
   * - L9
     - A repair of L3 that compares the chain with the control's fixed-slew table needs a bound of a factor of 2, because the table's slope times C_in(A) is 10 to 18 ps against the chain's 22 ps (a chain's input slew grows with h), and a half-fanout chain passes it best.
     - No table is taken as a second figure for tau. The reference is the second simulation of the chains, at 2% (L3).
     - The fault chain_half_fanout, which takes tau from 22.15 to 10.24 ps at nominal and fails the 2% bound by 53.8%.

   * - L10
     - Whether a file was current ignored the sweep options, so files swept without constraints would have been kept by a sweep with them, and its library written without constraints.
     - The record holds the constraints option (none for a cell without checks) and the grid with its added points. ``cornereffort liberty`` refuses a cell with checks whose data has no constraints unless ``--no-checks`` asks for a library without them (``make lib CHECKS=no``).
     - tests/test_liberty.py (a file swept without constraints built into a library with them is refused, and accepted with ``--no-checks``, which writes no constraint group for it; a merge of cells swept with and without constraints is refused); tests/test_sweep.py (a sweep with checks sweeps a file without them again, and keeps the control). A file swept with constraints serves a sweep without them since M3.
   * - L11
     - With one hash of the whole package in every record, the faults that patch the Liberty writer or the store made ``make lib`` refuse every data file, and the netlist copy of long_output_dfxtp_4 was refused.
     - Only the simulating modules and corners.toml (``SIMULATING`` in cornereffort/sweep.py) decide a re-sweep, and later stages do not compare that hash. The netlist is hashed again at the path its record names, relative to the project's root.
     - All eight faults of signoff/ci.toml are caught by ``signoff run signoff/ci.toml`` on the data of sweep 20261221T012138Z-452c5d (commit a85e447), and in CI. The fault patches to liberty.py and store.py rebuild the library from the same data, and the patches to sweep.py and bench.py sweep their cell, the control and the chains again. long_output_dfxtp_4 now sweeps dfxtp_4 with its constraints (case C15). tests/test_store.py (a netlist copy at its recorded path is current).

Repairing L3 raised one case of the project's own.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - #
     - Case
     - Rule or fix
     - State
   * - C14
     - The batch decks of the second simulations ran ngspice with ``-n``, which skips the kit's spinit and with it ``ngbehavior=hsa``, which the engine and signoff set. At low_vdd the second simulation of the chains then gave stage delays 0.7% shorter than the sweep's (tau 112.56 against 113.35 ps), while nominal and hot agreed to 0.01%.
     - The batch runs set the kit's spinit settings on the command line (cornereffort/second.py, ``simulate``), for the chains and for the kit-shift check alike.
     - tests/test_second.py reads every ``set`` of the kit's spinit and finds it in a batch run. At low_vdd the chains then agree to 0.0001% in tau (reports/chains_low_vdd.csv), and the kit-shift check's largest errors are -1.39% for dfxtp_1 and +1.54% for the control (reports/kitshift_low_vdd.csv), against -1.35% and +1.67% before.

Repairing L2, L4, L5, L10 and L11 raised three cases.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - #
     - Case
     - Rule or fix
     - State
   * - C15
     - long_output_dfxtp_4 swept dfxtp_4 again without its constraints (``CHECKS=no``) to save CI time. The merge now refuses such a cell beside five cells swept with them, and a build that fails catches nothing.
     - The fault's build sweeps dfxtp_4 with its constraints (signoff/ci.toml).
     - The fault is caught by arcs (dfxtp_4 CLK to Q fall 642.2 ps against 519.6 ps in ngspice, +23.6%) in the run of commit a85e447, where its build took 206 s on eight cores beside another sweep.
   * - C16
     - A rule that every delay be positive would refuse real data. The control inverter's cell_fall at nominal is -22.4 ps at the largest slew and smallest load, and hold constraints are negative.
     - Delay and constraint values must be finite, and transitions, capacitances and saturation loads finite and positive (cornereffort/store.py, ``check_values``).
     - tests/test_store.py (a negative delay and hold kept, a zero or negative transition, capacitance or load refused).
   * - C17
     - Python 3.11's process pool has no call that stops a busy worker, and shutting it down waits for the running jobs.
     - On a stop signal the sweep kills the pool's worker processes itself (``_stop`` in cornereffort/sweep.py) before shutting the pool down.
     - tests/test_sweep.py (the blocked workers are gone after the sweep exits).

Repairing L6 and L8 raised four cases.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - #
     - Case
     - Rule or fix
     - State
   * - C18
     - Python 3.11's process pool can stop spawning workers when ``max_tasks_per_child`` is above 1 and jobs are queued (the CPython report "ProcessPoolExecutor hangs when 1<max_tasks_per_child<num_submitted//max_workers"): a worker's completion leaves a token that a later replacement takes as an idle worker.
     - The sweep uses exactly one job a process. A worker that exits after its job returns no token, so every exit spawns a replacement while jobs wait.
     - tests/test_sweep.py (four jobs on two workers, each in its own process); every sweep since commit e8c0a41, with up to eight jobs on one or two workers.
   * - C19
     - Near its boundary a constraint's outcome is not monotone in the offset: the pushed-out delay, or whether a glitch stays within its bound, wanders from one offset to the next, so runs 0.1 ps apart pass and fail in turn over up to 1 ps (with the constraint runs' loose tolerances; tighter ones were not tried). Two searches that sample different offsets then stop on different crossings.
     - None yet: both searches return a passing offset with a fail within 0.5 ps below it. The three nominal entries where the warm and the full search differ by more than 0.5 ps stand in signoff/pending.
     - ``python -m cornereffort.constraints --offsets`` runs an entry at chosen offsets (reports/benchmark.md, section 2.1); tests/test_constraints.py (outcomes on a stub flip-flop).
   * - C20
     - An outcome that must not move (removal, latch hold, a clock gate that stays off) has no delay, so the relaxed run at the full bracket's end gives no reference for a warm search.
     - The first search of each table and side state records whether its outcome has a delay, and the later ones run no relaxed end where it has none.
     - tests/test_constraints.py (a latch hold table whose second entry never runs the relaxed end); tests/test_search.py.
   * - C21
     - Since commit cf3c24b the constraint study (``python -m cornereffort.constraints``) read each arc's kit grid into the name of its own slew point, so it searched at the grid's first two slews whatever ``--slews`` said. The studies that reports/benchmark.md and reports/constraints_low_vdd.md cite were made before that commit, and the README's example asks for the first slews.
     - The grid's slews have their own name (cornereffort/constraints.py, ``study``).
     - tests/test_constraints.py (the study runs its search, and its offsets, at slews 1.5 and 0.5 ns as given, on a stub bench).

7. The review of the records and the warm start
===============================================

The sweep, its records and the warm-started search were read at commit 35a9fee with stub jobs. The warm search held: on 3,000 random monotone stub boundaries it agreed with the full search within 0.17 ps. The five faults below were found in the sweep and its records.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - #
     - Fault
     - Fix
     - Covered by
   * - M1
     - A worker that died (a stub job that sent itself SIGSEGV while a stale dfxtp_4 was swept again) escaped as BrokenProcessPool ("A process in the process pool was terminated abruptly") naming no cell. Python 3.11's pool fails every running and queued job with the same error, so the cells in flight were lost, and the stale dfxtp_4 file stayed, which liberty then accepted.
     - Every job records its name, process id and run folder with the sweep when it starts (``_guarded`` in cornereffort/sweep.py). When a pool breaks, the job whose process ended otherwise than by the pool's own SIGTERM fails with the signal or exit code and its run folder, its stale data file is removed, and every other unfinished job is submitted again to a new pool. A failed chains job releases the saturation runs that wait for s_ref with its error. Where no job can be blamed, the jobs that were running fail with the reason and the queued ones run again (case C23).
     - tests/test_sweep.py (a stub dfxtp_4 that sends itself SIGSEGV beside a blocked dlxtn_1, which runs again and is written; a chains job that does the same; a worker stopped by SIGTERM; the choice of the dead job from exit codes in both orders, a job that returned, an exit code, and a death before any job started). Sweep 20261221T102808Z-42c55d of dfxtp_1 and dfxtp_4 at hot, whose dfxtp_4 worker was killed with SIGKILL after its circuit loaded, failed dfxtp_4 alone ("its worker process 21266 died of SIGKILL (run folder build/run/extracted/hot/worker-3)"), submitted the chains, dfxtp_1 and inv_1 again and wrote all three.
   * - M2
     - Re-extracting inv_1 or editing decks/fanout.sp swept the chains again with a new s_ref and kept every clocked cell, whose saturation points used the old one. fit refused an s_ref moved by 1% or more and silently fitted the old points below that.
     - A clocked cell's record holds the hashes of the control's netlist and of the fanout deck (``s_ref``), so the sweep takes the cell as stale when either changes. ``store.inputs``, which fit, liberty, the merge and verify read through, compares them with the record of the corner's tau.json and refuses a mismatch or a missing tau.json, naming the file.
     - tests/test_sweep.py (a changed control netlist and a changed fanout deck each sweep dfxtp_1 again, and the deck leaves the control current); tests/test_cli.py (fit after the chains alone were swept again on either change); tests/test_liberty.py (liberty and the merge in the same two cases); tests/test_store.py (each hash apart, with tau.json among the inputs and beside them, a missing tau.json, a garbled record, the control without chains). Sweep 20261221T102631Z-04fb08 at hot after an edited fanout deck printed "dfxtp_1 stale (s_ref changed)" and "the fanout chains stale (decks changed)" and kept inv_1.
   * - M3
     - ``make sweep lib CORNER=hot`` with constraints and then ``make corners`` swept dfxtp_1 again without them ("options changed"), and ``make lib`` then refused the corner ("swept with constraints, but dfxtp_1.json without"). The next full sweep undid it again.
     - A file swept with constraints is current for a sweep without them (``stale`` in cornereffort/sweep.py), and ``liberty --no-checks`` writes each cell with the constraints that its data holds.
     - tests/test_sweep.py (a sweep without checks keeps a file with them, and a sweep with checks sweeps a file without them again); tests/test_liberty.py (the sequence: the kept file written with its constraints by ``--no-checks``, equal to the library written with checks, and the corner merged).
   * - M4
     - Each job imported the code when it started and hashed the simulating modules when it ended, so a module edited during a long sweep labelled a cell made by the old code with the new hash, and the next sweep kept it.
     - The sweep hashes the modules and corners.toml once when it starts and writes that hash into every record. A job whose worker finds another file on disk when the job starts fails, naming the modules.
     - tests/test_sweep.py (a stub chains job edits measure.py in a copy of the package that the sweep hashes: the later jobs fail naming measure.py, the chains' file carries the hash of the start, and the next sweep takes it as stale).
   * - M5
     - ``_stop`` cancelled the queued futures before it killed the workers, and Python 3.11's pool then raised InvalidStateError in its own thread while failing the cancelled futures, which printed a traceback. The interrupt tests failed by chance.
     - The workers are killed first, and the pool is then shut down with ``cancel_futures``, which the pool's own thread carries out.
     - The three interrupt tests of tests/test_sweep.py, 20 runs in a loop held to one core: at commit 35a9fee, before the repair, 7 runs of 20 each failed one test of three on "Traceback" in the sweep's error output (InvalidStateError on a cancelled future); at commit 61de89c all 60 passed. At 61de89c the whole of tests/test_sweep.py, the new process tests of M1, M2 and M4 among them, passed 20 runs in a loop held to two cores.

Repairing M1 to M5 raised two cases.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - #
     - Case
     - Rule or fix
     - State
   * - C22
     - The chains' second simulation multiplied its measured slews by slew_derate_from_library, where measure.edge divides by it. The derate is 1.0 at every corner of this kit, so no value was wrong.
     - Both divide the threshold-to-threshold time by the derate (cornereffort/chains.py, ``parse``).
     - tests/test_chains.py (at derate 0.5 a 60 ps threshold-to-threshold time reads 120 ps in the chains and in measure.edge alike).
   * - C23
     - A worker stopped by a SIGTERM from outside the sweep ends like the workers that the pool itself terminates, so the job it ran cannot be told from the others running, and a worker that dies before its job starts belongs to no job.
     - The jobs that were running then fail with that reason, and the queued jobs run again in a new pool. Where no job had started, every job fails naming the worker's exit. Each new pool holds fewer jobs, so the sweep ends.
     - tests/test_sweep.py (a stub cell that sends itself SIGTERM beside a blocked one fails both and writes the rest; a death before any job started).

8. The users' corner at low_vdd
===============================

The six-cell sweep at low_vdd (sweep 20261221T072010Z-ae2fe1, commit 35a9fee) failed two cells, and a constraint study showed that the constraint boundaries there moved with the simulator's tolerances. The three cases below were repaired before the six cells were swept again.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - #
     - Case
     - Rule or fix
     - State
   * - C24
     - sdfxtp_2 CLK:Q when SCE (SCE=1, D=0) at slew 5 ns and load 0.5 fF left Q at 1.28 V when the run stopped. The data edge that prepared each clock edge ramped at the clock's own slew from 0.1 ns after the inactive clock edge, so the falling scan data crossed 50% only 3.15 ns before the next clock edge, inside the kit's falling setup of SCD at ss_n40C_1v28 (3.20 ns at 5 and 5 ns) and the project's own (3.63 ns there, in lib/samples/cornereffort_low_vdd.lib). The flop kept 1. The rising capture had the same 3.15 ns and passed, as its setup there is shorter.
     - The data edge is a fast edge at the kit's smallest index slew (0.01 ns), placed once the output of the clock edge before has settled: a flip-flop takes it then, while its clock is still at the active level, and a latch after its closing edge (``_prepare`` in cornereffort/bench.py). At slew 5 ns a flip-flop's data now crosses a settle window plus one and a half clock ramps before the next clock edge.
     - tests/test_bench.py (on every clock-to-output arc of the six cells at slew 5 ns, a stub cell whose setup is the settle window plus 1 ns, past the margin of the old placement, gives the stub's own delays, and fails with the bench of commit 35a9fee; every data edge is fast, starts after the settle window of the edge before, and crosses more than a settle window before the next). The six-cell sweep 20261221T135547Z-10833a wrote sdfxtp_2 at low_vdd.
   * - C25
     - The dfrtn_1 RESET_B pulse width at low_vdd (CLK_N=0, D=0, slew 0.01 ns) stopped 0.6 ps wide ([2101.2, 2101.7] ps) after the search's 20 steps. The runs just below the boundary reach the output after 3,991 to 4,052 ps against 1,004 ps above it (limit 1,104.8 ps), so regula falsi put each point next to the passing end, and each bisection that moved the failing end brought back the whole excess.
     - Two steps that have not halved the bracket are followed by a bisection, and a failing run's push-out counts at most as far over the limit as the limit lies over the reference, so a cliff is narrowed about as fast as by bisection (``_narrow`` in cornereffort/search.py). The count limit stays at 20 steps and the resolution at 0.5 ps.
     - tests/test_search.py (a stub of that cliff: the search of commit 35a9fee, written out in the test, is still wider than 0.5 ps after 20 steps, and the search finds the boundary in fewer; starts that need 19 and 20 steps pass and one that needs 21 fails naming the bracket; a flat passing side with a failing side just over the limit, where two short steps are followed by a bisection). The constraint study 20261221T132454Z-85b27f found that point at 2101.6 ps, and the six-cell sweep 20261221T135547Z-10833a searched the whole RESET_B pulse-width table at low_vdd (150 runs for 12 searches).
   * - C26
     - Near a hold or setup boundary at 1.28 V the push-out rises steeply, and the boundary moved with the constraint runs' tolerances (``reltol=1e-4 trtol=1``): dfxtp_1 D hold_rising rise at slews 0.01 and 0.01 ns passed from -110 ps with them and from -114 ps with the delay runs' settings, against a resolution of 0.5 ps.
     - A convergence study of seven such points at low_vdd and nominal (reports/benchmark.md, section 1.1) put every boundary within 0.4 ps of that of ``reltol=1e-7`` at a 2 ps step with ``reltol=1e-5 trtol=0.05`` at 20 ps, and with these settings the three nominal entries of case C19 no longer alternate over 0.1 ps steps. They take four times as long a run at nominal, so the corner table gives them to low_vdd alone (``constraint_options`` in corners.toml), and nominal and hot keep ``reltol=1e-4 trtol=1``.
     - The study of reports/benchmark.md, section 1.1 (studies 20261221T131834Z-e7ac8f to 20261221T134341Z-20ecab); tests/test_corners.py and tests/test_constraints.py (the corner's own settings reach every constraint run, and the default elsewhere). At nominal the boundaries stay up to 1.7 ps from converged and still alternate (open:search/settings_nominal), and open:search/warm_agreement stands.

Trying to bring CI within its budget raised one case.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - #
     - Case
     - Rule or fix
     - State
   * - C27
     - With ``make -j3 signoff corner-low_vdd corner-hot`` in ``make test`` (commit 83e5a52), signoff's faults check inherited make's job server through MAKEFLAGS. The fault build ``make sweep lib CELLS=dfxtp_4`` then ran its two goals at once, wrote dfxtp_4's library from the old data while the patched netlist was being swept, and long_output_dfxtp_4 went uncaught ("no item of arcs went from pass to fail").
     - ``make signoff`` runs ``signoff run`` with MAKEFLAGS, MFLAGS and MAKELEVEL removed from its environment, so that its fault builds share no job server, whatever make calls it. ``make test`` runs the corners' sweeps beside it as a background job of one recipe line, never as goals of a parallel make, and .ci/run calls ``make test`` without ``-j``.
     - tests/test_makefile.py (a stand-in signoff on PATH sees none of the three variables under ``make signoff`` and ``make -j3 signoff``, and sees them with the recipe of commit 9aaaf38). The CI run at 83e5a52 failed after 39 min 37 s on two cores.

9. Every arc kind in the second simulation
==========================================

The second simulation gained the latch (dlxtn_1 D to Q and GATE_N to Q), the clock gate (dlclkp_4 CLK to GCLK) and the clear (dfrtn_1 RESET_B to Q), each kind in a deck of its own, so that the kit-shift check judges the six cells at low_vdd. Building them raised two cases.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - #
     - Case
     - Rule or fix
     - State
   * - C28
     - The second simulation's deck wrote each source and load as the pin name in a column six characters wide followed at once by its node, so a pin name of six or more letters ran into the node (``vgate_n  GATE_N0  pwl(...)``). ngspice stopped on that line in every deck of dlxtn_1 and of dfrtn_1 (RESET_B), the flip-flop arc of dfrtn_1 included. CI had run it only on dfxtp_1 and inv_1, whose pin names are shorter.
     - A space follows the pin column in every source and load line (``deck`` in cornereffort/second.py).
     - tests/test_second.py (the case libraries of dlxtn_1 and dfrtn_1, with the pins GATE_N and RESET_B, run in ngspice at one point and agree with the project's bench).
   * - C29
     - The kit-shift check of the CI sample (dfxtp_1, dlxtn_1 and the control) wrote reports/kitshift_low_vdd.csv and reports/second_low_vdd.csv, the files that hold the six cells' figures, on every CI run.
     - ``make corners`` and ``make test`` give the CI sample's check build/reports/; the check of signoff/cornereffort.toml writes reports/, and every row names its configuration and sweep.
     - Makefile; tests/test_kitshift.py (the report names its configuration, each cell's sweep and the pooled median).

10. Constraint histories
========================

Held-back bisection searches by an independent deck, which applied one CLK_N pulse under clear before the measured edges, found that the landed dfrtn_1 recovery and removal depend on what the cell went through before them (H1). Started from the DC operating point instead, the same deck gave the project's values within 1.1 ps at the eight low_vdd grid corners of the two tables. Two more faults (H2, H3) were found in the plan of the repair. The table gives the project's state for each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - #
     - Case
     - Rule or fix
     - State
   * - H1
     - The recovery and removal benches of dfrtn_1 started from the DC operating point under clear with the clock stopped. While RESET_B holds the clear, nodes of the series stacks that it gates float, and a CLK_N pulse under clear charges them. After such a pulse the recovery at low_vdd was 47 ps larger at (0.01, 5) ns and up to 273 ps larger elsewhere, and the removal about 240 ps smaller, so a recovery from one history alone is optimistic for the other. At nominal the two differ by 8 and 19 ps at (0.01, 0.01) ns.
     - The history before the measured edges is part of a check's side state (``HISTORIES`` in cornereffort/constraints.py). Recovery and removal run from the DC operating point and after a fast CLK_N pulse under clear, settled, and the larger constraint is written with its history per entry. The study of the benches whose old state the inputs set found the same effect, smaller, on the latch's D and the clock gate's GATE, so those checks take both histories too (case C30).
     - tests/test_constraints.py (a stub reset whose histories differ, both orders, for recovery and removal; the sweep's tables record each entry's history); reports/constraints_histories.md (the study at both corners, and the dfrtn_1 tables of both sample libraries before and after). In sweeps 20261222T025815Z-5d0305 and 20261222T025810Z-96b4cd the recovery took the clocked history at 8 of 9 entries at nominal (up to 7.1 ps larger) and at all 9 at low_vdd (22 to 273 ps larger), and the removal kept the dc history and its values at every entry.
   * - H2
     - A second history that can never reach its state: the RESET_B pulse width needs a stored 1 with the clear released, which a clock pulse under clear wipes, and from the DC operating point with the clock stopped the extracted dfxtp_1 holds Q = !D at nominal, so neither of its setup_rising edges can start from its old value.
     - Only the checks whose old state the inputs set take the DC history. A flip-flop's data pins and every pulse width keep their bench's own history, which stores the state by edges (``histories`` in cornereffort/constraints.py, a bench's own history first). Before the measured edges the output must sit at its old level within 2% of the supply, or the run fails naming the cell, check, slews, offset and history; the study records the level that the DC point picks as a result.
     - tests/test_constraints.py (a stub whose clocked history lifts Q before the measured edges fails with that message; a pulse width asked for another history is refused). The study's rows of dfxtp_1 D and dfrtn_1 D at both corners: dfxtp_1 never holds its old state from the DC point (Q = !D at nominal, 0 or 0.08 V at low_vdd), and dfrtn_1 holds Q = 0 at nominal and Q = 1 at low_vdd whatever D is (case C31).
   * - H3
     - Taking the worse wherever two histories differ by more than 0.5 ps fires on the simulator's own alternation: dlclkp_4 GATE setup_rising fall at (1.5, 0.01) ns lands at -16.38 and -15.80 ps on the same bench (C19), so a history with identical physics would double that check's searches and write the larger of two noisy values.
     - The second history is run at the two offsets where the first one's search ended, and at the relaxed end where the outcome has a delay, since its push-out is judged against its own relaxed delay (``confirm`` in cornereffort/search.py). It is searched in full only where an outcome differs there, warm-started from the first history's value at the same entry and seeded with the runs already made.
     - tests/test_search.py (outcomes at the two ends just inside and past the bracket, a second history twice as slow judged against its own relaxed delay, a relaxed end that fails, seeded runs not repeated); tests/test_constraints.py (equal outcomes make no full search; a second history 60 ps later is warm-started at every entry, 17 of 18 searches).

Building the histories raised three cases.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - #
     - Case
     - Rule or fix
     - State
   * - C30
     - The latch's D and the clock gate's GATE were searched from the DC operating point alone, the latch held open and the gate's CLK low. After a pulse of the related pin (the latch closed and opened again, the clock high and low again) with the data held, the latch's setup_rising rise is 5.2 to 7.3 ps larger at the four grid corners at nominal and 17.5 to 20.9 ps at low_vdd, and the gate's setup_rising fall 2.5 to 4.4 ps and 3.4 to 7.1 ps larger. The holds of both are mostly larger from the DC point, but the latch's hold_rising rise at (0.01, 0.01) ns at low_vdd is 15.4 ps larger after the pulse.
     - dlxtn_1 D and dlclkp_4 GATE setup_rising and hold_rising take both histories (cornereffort/cells.py), as a check whose outcome differs at any grid corner must.
     - The study at both corners (reports/constraints_histories.md, section 1). In sweeps 20261222T025815Z-5d0305 and 20261222T025810Z-96b4cd every entry of the two cells that moved took the clocked history, by up to 7.3 ps at nominal and 21.0 ps at low_vdd, and dlxtn_1 and dlclkp_4 made 858 and 767 runs at nominal (601 and 496 before) and 1,034 and 1,001 at low_vdd (692 and 620).
   * - C31
     - From the DC operating point the extracted dfrtn_1 holds Q = 1 at low_vdd whatever D is. Where that is the old state, D setup_falling fall, its setup is 8.5 to 9.4 ps larger than after a CLK_N pulse at all four grid corners (study 20261222T031129Z-b45bf9), while at nominal the DC point holds Q = 0 and gives a smaller rising setup. A flip-flop whose clock has been stopped long with that state may therefore need up to 9.4 ps more setup than is written.
     - Not repaired. A flip-flop's data pins keep the clocked history, because the DC point picks the stored state itself and cannot be made to give the other, so the larger of both cannot be taken at every entry.
     - Stands in signoff/pending as open:history/dfrtn_1_data_dc with the measured difference.
   * - C32
     - dlxtn_1 D hold_rising fall at (5, 0.01) ns at low_vdd: the dc history ends at 797.3 ps from the full bracket in the study and at 803.23 ps from the warm start in the sweeps, and the clocked history fails at 797.3 ps and passes at 789.1 ps, so the outcome is not monotone in the offset over about 14 ps with the converged settings of low_vdd.
     - The outcomes that had alternated were a late resolution past the settle window; the watch of C33 judges them.
     - With the 400 ns watch the dc history fails up to 806.0 ps and passes from 806.5 ps, every 0.5 ps over 785 to 812 ps, and sweep 20261222T181450Z-73ad89 writes 806.30 ps (reports/benchmark.md, section 1.1).

11. Constraint settings at nominal and hot
==========================================

Held-back latch points found a nominal constraint that moved with the simulator's tolerances past the 2 ps floor (H7). Two faults of the plan to repair it (H9, H10) were found before it was built. The table gives the project's state for each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - #
     - Case
     - Rule or fix
     - State
   * - H7
     - At nominal the constraint runs' ``reltol=1e-4 trtol=1`` at 20 ps wrote dlxtn_1 D setup_rising rise 13.0 ps and hold_rising rise -2.8 ps at (1.5, 0.01) ns, where converged runs (the project's study command at ``reltol=1e-7`` and 2 ps, and an independent bench) give 9.9 and +0.4 ps. The written hold was 3.2 ps optimistic, past the 2 ps floor.
     - Each corner's constraint settings are the cheapest that hold every grid corner of every table, with every side state and history, within 0.5 ps of a converged reference (``python -m cornereffort.convergence``). Nominal takes ``reltol=1e-5 trtol=1`` at 5 ps and hot ``reltol=1e-5 trtol=0.05`` at 20 ps (corners.toml).
     - reports/benchmark.md, section 1.1: the settings before left 176 of 272 nominal grid-corner boundaries more than 0.5 ps from the reference, the holds up to 4.2 ps below it, and 166 of 272 at hot; the chosen settings hold every one, within 0.44 and 0.47 ps. In the study the latch's dc history at (1.5, 0.01) ns gives setup 9.91 ps with the reference, and hold +0.35 ps with the reference and the 2 ps check alike. tests/test_convergence.py (the cheaper of two holding settings, costs in both orders; a setting 0.501 ps away, either sign, rejected).
   * - H9
     - A 5 ps step is the cheapest setting that holds the H7 hold within 0.2 ps, but the maximum step is the ``tran`` line's. corners.toml accepted only ``liberty`` and ``constraint_options``, and every corner's constraint runs used 20 ps, so a step written as an option would change nothing while a test of the options still passed.
     - ``constraint_step`` (ps) per corner beside ``constraint_options``, read by the constraint runs and by the study command's defaults; a step outside 0.1 to 100 ps or not a number is refused naming the file and key.
     - tests/test_constraints.py (the options and step of nominal, hot and low_vdd reach every constraint run and the engine's own ``option`` and ``tran`` lines); tests/test_corners.py (steps just past both limits, a string and a boolean refused).
   * - H10
     - A convergence study of every grid corner with 0.1 ps scans and a reference at ``reltol=1e-7`` and 2 ps (1.1 to 1.3 s a run) would take 2 to 3 hours on eight cores.
     - The reference is ``reltol=1e-6 trtol=0.05`` at 20 ps, checked against ``reltol=1e-7`` at 2 ps at ten grid corners, and scans run only where a candidate's search lands more than 0.5 ps from the reference.
     - At the ten grid corners (17 searches) the two references agree within 0.05 ps. The study took about 39 minutes of eight cores: 1,988 and 1,935 s of searches at nominal and hot side by side, then 342 s of scans and the 2 ps check (reports/benchmark.md, section 1.1).
   * - C33
     - At low_vdd a latch left between its states near a hold boundary resolves long after the settle window.
     - An output that must not move is watched for the corner's ``constraint_watch``.
     - tests/test_constraint_rows.py; reports/benchmark.md, section 1.1.
   * - C34
     - The capacitance bench held the other inputs low, where sdfxtp_2 SCD and SCE and dlclkp_4 CLK draw least, up to 0.48 fF less.
     - Every level of the other inputs is measured and the largest written.
     - tests/test_capacitance_rows.py; reports/capacitance_CORNER.csv.
   * - C35
     - sdfxtp_2's SCE setup at low_vdd was 37 ps optimistic once the input it selects had moved while cut off.
     - sdfxtp_2's data checks also run the toggled history; the larger is written.
     - tests/test_constraint_rows.py; reports/constraints_histories.md, section 6.
