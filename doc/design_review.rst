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
     - Half-width from slews and the measured clock-to-output delay plus 2 ns, three counted doublings, Illinois regula falsi to 0.5 ps in 20 steps.
     - Not built yet (open:search/constraints).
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
     - One circuit per cell and corner, every point by alterparam; the maximum step from a convergence study; run counts reported per cell.
     - reports/benchmark.md (study, runs per cell, wall times); ``make verify`` compares the sweep's counts with reports/runs_nominal.csv and fails on a change of load count or 10% more runs (tests/test_verify.py).
   * - R6
     - At ss_n40C_1v28 the extracted dfxtp_1 lies 18% from the kit at the median, and the trial had been run at tt only.
     - Medians measured at every corner with the extracted inv_1 as a control; a corner that misses is left out and listed with both medians.
     - reports/reference.md: dfxtp_1 at 16.0%, 5.1% and 4.3% and the control at 32.8%, 8.7% and 8.1% (low_vdd, nominal, hot). low_vdd and hot stay out of the library (open:corner/low_vdd, open:corner/hot). The plain mode is not built yet.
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
     - Not built yet (open:search/criterion).
   * - C2
     - The pending list cannot become empty, because low_vdd misses the 10% bar, the plain netlist misses 25% with no measurement that could close it, and the next release's items stand on the list.
     - The control inverter was run at every corner before any further sweep: at low_vdd it lies 32.8% from the kit's table against dfxtp_1's 16.0%, so the miss follows the corner's shipped tables.
     - Still open and listed (open:corner/low_vdd, open:netlist/plain, open:release/*). The locked limits now mark low_vdd ``unlike_kit``, and the project's kit-shift check is to judge it (not built yet). The reference for plain netlists is the specification owner's to settle.
   * - C3
     - Minimum pulse width asks only that the output changes state, so a pulse that leaves the slave latch near its balance point passes, and Q arrives far later than the clock-to-output table says.
     - The settled state and at most 10% push-out against a long pulse, for both captured values; a full-swing GCLK pulse on the clock gate.
     - Not built yet (open:search/pulse_width).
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
