# cornereffort

cornereffort characterises the flip-flops, latches and clock gates of sky130_fd_sc_hd in ngspice and writes the models that timing engineers load: logical-effort figures (g, p, tau and the saturation load of each arc, rise and fall apart) and NLDM Liberty that OpenSTA and Yosys read. Every number in those models comes from the project's own ngspice runs. The kit's shipped Liberty is read only for its header, its index grids and as the reference that the results are compared against.

This release characterises six cells at the nominal corner (tt_025C_1v80) and at the users' corner low_vdd (ss_n40C_1v28) on netlists extracted from the kit's layout. The arcs below are written with delay and output slew tables on the kit's grid of each table, rise and fall apart, and the constraints of the second table on the kit's constraint grids. lib/samples holds the merged library of each of the two corners. CI rebuilds the nominal one and holds it to the committed copy. It sweeps dfxtp_1 and dlxtn_1 alone at low_vdd, so the low_vdd sample is rebuilt only by a sweep of the six cells there, which `signoff run signoff/cornereffort.toml` holds to the committed copy; the header of each sample names the sweep that made it. dfxtp_1 and dlxtn_1 are also characterised at hot (tt_100C_1v80), with delays, slews, pin capacitance and effort but no constraints yet, and the other cells at hot are not built yet. What is not built yet is listed in signoff/pending.

| cell | state group | arcs |
|---|---|---|
| sky130_fd_sc_hd__dfxtp_1, dfxtp_4 | ff, clocked_on CLK | CLK to Q rising_edge |
| sky130_fd_sc_hd__dfrtn_1 | ff, clocked_on !CLK_N, clear !RESET_B | CLK_N to Q falling_edge; RESET_B to Q clear, positive_unate |
| sky130_fd_sc_hd__sdfxtp_2 | ff, next_state (D&!SCE) \| (SCD&SCE) | CLK to Q rising_edge, one group with `when` and `sdf_cond` !SCE and one with SCE |
| sky130_fd_sc_hd__dlxtn_1 | latch, enable !GATE_N, data_in D | GATE_N to Q falling_edge; D to Q combinational, positive_unate, latch open |
| sky130_fd_sc_hd__dlclkp_4 | clock_gating_integrated_cell latch_posedge, statetable | CLK to GCLK combinational, positive_unate, GATE high |

Every output edge is measured on one clock, enable or input edge at the table's slew. The data edge that prepares a clock or enable edge is fast (0.01 ns, the kit's smallest index slew) and comes once the output has settled, for a latch after its closing edge, so that it lies outside the setup and hold windows at every slew and corner. Side inputs are held at the levels that make the arc. Where a timing group leaves a side input free (SCD or D of sdfxtp_2, CLK_N and D of the dfrtn_1 clear), every level is simulated and each table entry is the largest over those levels, delay and transition apart, with the level of each recorded per table and entry in the data file. The state with the largest delay need not have the slowest edge: at the dfrtn_1 clear CLK_N high gives the larger delay and CLK_N low the slower fall. Each input pin's capacitance, written and taken as C_in of its arcs, is the largest charge over the swing at the middle index slew over every level of the other inputs, rise and fall apart, with the clock static after a pulse that stores what those levels capture (sdfxtp_2 SCD with SCE high, SCE with D low and SCD high, dlclkp_4 CLK with GATE high).

The constraints are written with the kit's timing types, rise and fall as the kit tabulates them.

| cell | setup and hold | recovery and removal | min_pulse_width |
|---|---|---|---|
| dfxtp_1, dfxtp_4 | D to CLK, setup_rising, hold_rising | | CLK high and low |
| dfrtn_1 | D to CLK_N, setup_falling, hold_falling (RESET_B high) | RESET_B rise to CLK_N, recovery_falling, removal_falling | CLK_N high and low, RESET_B low |
| sdfxtp_2 | D (`when` !SCE), SCD (`when` SCE) and SCE to CLK, setup_rising, hold_rising | | CLK high and low |
| dlxtn_1 | D to GATE_N, setup_rising, hold_rising | | GATE_N low |
| dlclkp_4 | GATE to CLK, setup_rising, hold_rising | | CLK low |

Each constraint is the least offset (or pulse length) that passes. Where the output must move, it must reach its new rail with a delay at most the kit's violation_delay_degrade_pct (10%) over the delay at a relaxed offset, and where it must not move (removal, latch hold, a clock gate that stays off) it must stay within 10% of its rail and end there, watched through the settle window and then for the corner's `constraint_watch` (corners.toml): 400 ns at low_vdd, none at nominal and hot. Near a hold boundary a latch left between its states resolves slowly at 1.28 V and -40 C, and a pulse that begins after the run has ended is not seen: judged within the settle window alone, the low_vdd holds of dlclkp_4 GATE and dlxtn_1 D come out up to 44 and 41 ps optimistic, and with a 100 ns watch up to 4.2 ps. Each corner's watch is the shortest studied that holds every grid corner of those checks, with every side state and history, within 0.5 ps of a watch of 1,000 ns at low_vdd and 100 ns at nominal and hot (reports/benchmark.md, section 1.1). The search brackets the boundary at twice the larger slew plus twice the cell's clock-to-output delay plus 2 ns, doubles that at most three times, and narrows it by Illinois regula falsi on the push-out, or by bisection where a run has no delay, to under 0.5 ps in at most 20 steps. Two steps that have not halved the bracket are followed by a bisection, and a failing run's push-out counts at most as far over the limit as the limit lies over the reference, because past a cliff (a failing delay four times the passing one, as at the dfrtn_1 RESET_B pulse width at low_vdd) regula falsi would keep every point next to the passing end. Near a boundary the push-out is steep enough for the simulator's tolerances to move it, so each corner's constraint runs take their own options and maximum step from corners.toml (`constraint_options`, and `constraint_step` in ps). At nominal and hot they are the cheapest settings that hold every grid corner of every constraint table, with every side state and history, within 0.5 ps of `reltol=1e-6 trtol=0.05`, by the study `python -m cornereffort.convergence` (reports/benchmark.md, section 1.1): `reltol=1e-5 trtol=1` at 5 ps at nominal and `reltol=1e-5 trtol=0.05` at 20 ps at hot, about 0.3 s a run. The settings used before, `reltol=1e-4 trtol=1` at 20 ps, left holds up to 4.6 ps optimistic. At low_vdd, `reltol=1e-5 trtol=0.05` at 20 ps holds seven steep points within 0.4 ps of `reltol=1e-7` at 2 ps; its grid corners have not been studied in the same way. Only the first search of each table starts from that full bracket. Every later search runs a guess from the values found before it (where another side state has found the same entry, that value moved by the two states' difference at the last entry both found; otherwise the entry on its left plus the change between the same columns of the row above, or along the first row or column the change before it again), then steps away from the guess until a pass lies above a fail, each step three times the last and at most four steps, and falls back to the full bracket when none is found. The relaxed delay is still measured at the full bracket's relaxed end for every entry, because the end of a narrow bracket can already be pushed out; where a side state's first search in the table found an outcome with no delay, its later searches make no relaxed run. As for delays, every level of a free side input is simulated and the largest constraint is written: SCE is checked with D and SCD apart, both ways, and D and SCD with the deselected input at either level.

What the cell went through before the measured edges is part of a check's side state, because a cell in use reaches a check from more than one history. While RESET_B holds the clear, nodes of the series stacks that it gates float, and a CLK_N pulse under clear charges them, so dfrtn_1's recovery at low_vdd is up to 273 ps larger after such a pulse than from the DC operating point with the clock stopped, and its removal up to 255 ps smaller (reports/constraints_histories.md). In the same way the inner node of the multiplexer stack that SCE cuts off keeps the cut-off input's last level for microseconds at -40 C, and SCE's edge joins it to the selected path, so sdfxtp_2's SCE setup rise at low_vdd is up to 37 ps larger once that input has moved while cut off (8.3 ps at nominal). Three histories are simulated, and the bench of each check names its own first.

| history | before the measured edges | checks that run it |
|---|---|---|
| `dc` | nothing: the run starts from the DC operating point, the inputs at the levels that set the old state | dfrtn_1 RESET_B recovery and removal, dlxtn_1 D setup and hold (latch open), dlclkp_4 GATE setup and hold (CLK low), each as its own history |
| `clocked` | the related pin pulsed once, away from its level and back, each edge fast and settled | the same checks as their second history; a flip-flop's data pins and every pulse width as their own |
| `toggled` | as `clocked`, then each free side input that the select cuts off at the levels before the measured edges moved away from its level and back, each edge fast and settled | sdfxtp_2 D, SCD and SCE setup and hold, as their second history |

The second history is first run at the two offsets where the first one's search ended, and at the relaxed end where the outcome has a delay, because its push-out is judged against its own relaxed delay. Only where an outcome differs there is it searched in full, warm-started from the first history's value at the same entry, and the larger constraint is written. The data file records the history of every entry beside its side state, and a file without it is stale. A flip-flop's data pins never run the dc history, because with the clock stopped the DC operating point picks a state of its own (Q = !D in the extracted dfxtp_1 at nominal), and a RESET_B pulse width needs a stored 1 that a clock pulse under clear would wipe. Before the measured edges the output must sit at its old level within 2% of the supply, or the run stops with an error that names the cell, check, slews, offset and history.

The kit's ss_n40C_1v28 tables do not follow the device models that the kit ships for ngspice, so the locked limits mark low_vdd `unlike_kit`, and signoff does not compare that corner with the kit. The kit-shift check (`make kit-shift`, cornereffort/kitshift.py) judges it instead, on every corner that the loaded signoff configuration marks so. It passes only when the three rules below hold.

| rule | bound |
|---|---|
| the control inverter's median against the kit | above signoff's reference bar of 10%, or the shift is gone and `unlike_kit` must be removed |
| the median pooled over every cell of the corner | at most 20%, or the corner is left out with every cell's median listed |
| every cell and the control against the second simulation | at most 5% or 2 ps at 20 random off-grid points per arc, or the cell is left out and listed |

The medians are signoff's reference figure, the absolute relative error of every cell_rise, cell_fall, rise_transition and fall_transition entry against the kit's table of the same arc and index. After every `signoff run`, `make signoff` recomputes that figure from the same libraries at every corner that signoff compares and fails if the two differ by more than 0.01 (percentage points). The second simulation is a plain ngspice batch deck (cornereffort/decks/second.sp), filled for each kind of arc and run as its own process, measured by ngspice's own `meas` lines, with the stimulus, side states and thresholds read from the written Liberty and the points drawn log-uniformly over each table's index range from a fixed seed. It shares no code with the engine, the bench or the measurement module.

The second simulation knows five kinds of arc, each run as a deck of its own (build/run/second/MODE/CORNER/CELL/CELL.KIND.sp) in its own ngspice process, and each kind's side states come from the written state group.

| kind | arcs | stimulus and side states |
|---|---|---|
| combinational | inv_1 A to Y | the related pin toggles at every level of the other inputs that makes the arc |
| flip-flop | CLK to Q, CLK_N to Q | a data level stored by one clock edge, the opposite level by the next; clear and preset released |
| latch | dlxtn_1 D to Q, GATE_N to Q | D toggles with the latch open (enable true); for the enable edge the latch is closed, D moves opposite to the held Q a phase before, and the opening edge is measured |
| clock gate | dlclkp_4 CLK to GCLK | the statetable's held node is set from its inputs while CLK is low (GATE high), then CLK toggles |
| clear | dfrtn_1 RESET_B to Q, cell_fall and fall_transition | a 1 is stored by a clock edge, the clock and data are moved to each of their levels, then the clear falls; each table takes the largest value over the levels, as a group without `when` does |

Every phase lasts the larger ramp plus four times the largest written delay and transition of any arc to the same output, so that the state stored through another arc (the clock edge before a clear) has settled. An arc whose tables do not match its edges (a clear written with cell_rise) or whose edge contradicts its state group (a falling_edge of GATE_N that would close the latch) is refused before any run. A library whose side attributes are wrong but consistent (the latch's enable and edge both of the wrong level, a statetable that enables on GATE low, a clear of the wrong level) leaves an output that never moves, which ngspice reports as a failed measurement naming the cell, arc, point and side.

The control inverter sky130_fd_sc_hd__inv_1 is swept with the first sweep of every corner and written to build/lib/extracted/CORNER/control/, out of the merged library. Its grid holds the kit's index points and the geometric midpoint of every interval (13 by 13), because on the kit's 7 by 7 grid its tables missed the second simulation by up to 7.3% between index points.

tau multiplies every g and p, and the unseen-point check cannot see it, because tau and C_in cancel there. `make verify` therefore runs a second simulation of the fanout chains at every corner (cornereffort/chains.py with the deck cornereffort/decks/chains.sp, its own ngspice process and `meas` lines, sharing no code with the sweep). It builds its own chains of inv_1 from the fanouts stated in the sweep's tau.json and fits them the same way. The checks below run on the sweep just made.

| figure | reference | bound |
|---|---|---|
| tau, p_inv and s_ref | the second simulation's | 2% |
| the sweep's tau · (4 + p_inv) | the second simulation's FO4 stage delay | 2% |
| g and p of each arc edge at s_ref and h = 4 | the slope and intercept of its band, worked from the data file's delay table, C_in and the chains' raw delays | 2% |
| the model's \|S\| at each saturation load | 0.05 | 2%, or the arc edge stands in signoff/pending as `open:effort/saturation/CORNER/CELL/ARC/EDGE` |

A saturation row that stands on the list while its figure is met fails the check too, so the list stays true.

## 1. Set-up and use

The two commands below do all the set-up (a virtual environment in .venv with the package installed). The first runs the main job on the default cells and corner, the second passes the tests.

| command | does | two cores | eight cores |
|---|---|---|---|
| `make` | extracts the netlists, sweeps the six cells at nominal, writes build/lib/extracted/cornereffort_nominal.lib and build/effort_nominal.csv | about 23 min | about 18 min |
| `make test` | unit tests, the CI sample characterised afresh (the six cells at nominal; dfxtp_1 and dlxtn_1 at low_vdd with their constraints and at hot without, swept in the background from the start), `make verify` at each corner, the kit-shift check at low_vdd, and `signoff run` of signoff/ci.toml and signoff/ci_corners.toml whole | 33 min (60.8 to 68.7 min scaled, past the budget of 45, listed in signoff/pending) | 25 min (before the warm start and the converged settings) |

The times were measured on clean clones with an empty HOME (reports/benchmark.md, sections 3 and 4). On two cores the whole `.ci/run` took 41 min 5 s in the CI run of commit d22f312, the first with sdfxtp_2's toggled history. The speed probe `cornereffort sweep --cells dfxtp_1 --corner hot --no-checks --force --jobs 3` took 44.1 to 55.5 s beside it, so scaled to the budget's machine, on which the probe takes 90 s, the run takes 66.6 to 83.8 minutes, past the budget of 45 (open:ci/budget in signoff/pending); the constraint searches of the nominal sweep are 64% of its work, and its length is sdfxtp_2's job on one worker. The time of `make` is the nominal sweep of the CI run of commit d22f312 (1,798 s) with the netlists, the merge and the fit. On eight cores it is set by sdfxtp_2's job too, 1,805 s in sweep 20261222T230457Z-e8135f on four workers beside another sweep and studies, with the same steps, which were not timed there, and `make test` was last timed at commit a85e447, before the warm start. A second `make` sweeps nothing while the data files are current. The `cornereffort` command lives in the virtual environment, so run `. .venv/bin/activate` once in a shell, or call `.venv/bin/cornereffort`.

The make targets take the variables CELLS (short names, comma separated, default the six cells), CORNER (nominal, low_vdd or hot), CHECKS=no (no constraint searches, and a library without constraints) and FORCE=yes (sweep current cells again), for example `make sweep lib CELLS=dfxtp_1 CORNER=hot`. The commands behind them can be run on their own:

    cornereffort sweep --cells dfxtp_1,dlclkp_4 --corner nominal
    cornereffort sweep --cells dfxtp_1 --corner hot --no-checks   # delays, slews and capacitance only
    cornereffort fit --arc CLK:Q --report effort.csv              # every corner that has data
    cornereffort fit --arc "CLK:Q when !SCE" --cells sdfxtp_2 --corner nominal --report x.csv
    cornereffort liberty --corner nominal -o build/lib/
    make lib          # merges the per-cell libraries of a corner
    make corners                                           # dfxtp_1 and dlxtn_1 at low_vdd and hot, judged
    make sweep lib verify CORNER=low_vdd                   # the six cells at the users' corner
    make chains chain-check CORNER=hot                     # the fanout chains alone, and their second simulation
    make kit-shift CONFIG=signoff/cornereffort.toml        # the rules of every unlike_kit corner, six cells
    make signoff CONFIG=signoff/cornereffort.toml          # the six cells at nominal and low_vdd
    python -m cornereffort.second --library build/lib/extracted/low_vdd/sky130_fd_sc_hd__dfxtp_1.lib \
        --cell dfxtp_1 --corner low_vdd                    # the second simulation of one library
    python -m cornereffort.constraints --cell dfrtn_1 --corner low_vdd \
        --slews 0.01,0.01 --check "RESET_B removal_falling CLK_N"   # one point of a check
    python -m cornereffort.constraints --cell dlclkp_4 --slews 1.5,0.01 \
        --check "GATE setup_rising CLK" --offsets=-16.9:-15.3:0.1  # pass or fail at each offset (ps)
    python -m cornereffort.constraints --cell dlxtn_1 --corner low_vdd --histories dc,clocked \
        --check "D setup_rising GATE_N"                    # both histories at the table's four grid corners
    python -m cornereffort.compare OLD NEW --cells sky130_fd_sc_hd__dfxtp_1   # two sweeps' constraint tables, entry by entry
    python -m cornereffort.compare lib/samples/cornereffort_nominal.lib build/data/extracted/nominal \
        --cells sky130_fd_sc_hd__dfrtn_1 --entries         # a library against a sweep, every entry with its history
    python -m cornereffort.convergence search --corner hot --jobs 8 -o build/convergence/hot.csv
                                                           # every grid corner with the reference and each candidate setting
    python -m cornereffort.convergence scan --corner hot -o build/convergence/scan_hot.csv build/convergence/hot.csv
    python -m cornereffort.convergence report --scans build/convergence/scan_hot.csv build/convergence/hot.csv
                                                           # the table of reports/benchmark.md 1.1 and the setting chosen
    python -m cornereffort.convergence search --corner low_vdd --cells dfrtn_1,dlxtn_1,dlclkp_4 --entries ENTRIES \
        --setting "method=gear reltol=1e-5 trtol=0.05@20@1000" --setting "method=gear reltol=1e-5 trtol=0.05@20@400" \
        -o build/watch/low_vdd.csv                         # the watch (ns) after @STEP; ENTRIES a CSV of cell, check, edge, slews

A sweep keeps every cell whose data file is current (section 4) and names it, so a sweep typed again after a failure or an interrupt sweeps only the cells that are missing or stale. `--force` sweeps them all. An interrupt (Ctrl-C, or SIGTERM) stops the workers at once, keeps the data files completed before it, and prints the cells written and the cells not swept. A worker process that dies (a crash of ngspice, or the kernel's out-of-memory kill) fails its own cell, named with the signal and the worker's run folder, and removes that cell's stale data file. Python's process pool fails every other running and queued job with it, so the sweep submits those jobs again to a new pool and writes them as usual. `cornereffort fit` without `--corner` fits every corner that has data, and without `--cells` every cell with data there, and it prints the corners it fitted. `--no-checks` on `sweep` skips the constraint searches and keeps a file that was swept with them, because that file serves a sweep without them. On `liberty` it writes each cell with the constraints that its data holds, and none for a cell swept without them, which `cornereffort liberty` otherwise refuses to write.

`cornereffort specify` and `cornereffort sheet` exist and exit with "not built yet". Short cell names (dfxtp_1) stand for the kit's full names. In `--arc`, CLK stands for the clock or enable pin (CLK, CLK_N, GATE_N) and Q for the output (Q, GCLK); without `--arc` every arc is fitted. A timing group with a `when` is named with it (`CLK:Q when !SCE`), and `CLK:Q` alone selects every group of those pins.

## 2. Tools the project needs

| tool | used for |
|---|---|
| ngspice 45 with libngspice | every simulation, in-process |
| the sky130A PDK in $PDK_ROOT | device models, kit Liberty, LEF |
| `signoff` | netlist extraction (`signoff extract`) and the project's sign-off |
| OpenSTA (`sta`) and Yosys | the Liberty writer's tests and the mapping test (tests/test_mapping.py) |
| Python 3.11 with NumPy | the package |

`signoff run signoff/ci.toml` (the six cells at nominal, with the planted faults) and `signoff run signoff/ci_corners.toml` (dfxtp_1 and dlxtn_1 at the three corners) are the project's sign-off in CI, and `signoff run signoff/cornereffort.toml` (the six cells at nominal and low_vdd, with constraints) that of the release library, run after a sweep of the six cells at both corners. The last line gives the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending. `make test` fails on SIGNOFF FAIL and SIGNOFF ERROR.

## 3. Simulation engine

ngspice runs in-process through libngspice, called with ctypes from cornereffort/engine.py. InSpice installs too, but its shared mode adds nothing the project needs: the engine needs five calls of the sharedspice API (init, load a circuit, run a command, read a vector, and the output callback), which ctypes gives in about a hundred lines with no dependency and no second layer between the project and ngspice's error text.

Each worker process owns one libngspice instance, one thread and one run folder (build/run/MODE/CORNER/worker-N), and runs one job (a cell, or the fanout chains) before it exits, because loads of one deck into one libngspice grow one after another although `destroy all` and `remcirc` run between them (reports/benchmark.md, section 2). The engine refuses a second circuit. The circuit of a cell at a corner is loaded once from cornereffort/decks/cell.sp, and every point is a change of its PWL sources and load by `alter`, then tran. `alter` replaces a PWL source's whole corner list and needs no reset, which would rebuild the extracted netlist at every run. The simulator options and the maximum step are set before every run, because constraint runs use other settings than delay runs, and the control inverter runs at a shorter step than the storage cells (reports/benchmark.md, section 1). The sweep prints circuit loads, their seconds and transient runs per cell, and for each check its runs, searches and searches that started from a guess.

## 4. Data flow

Every stage reads only the files of the stage before it. Every data file records what defines it: mode, corner, the kit Liberty file and its hash, the netlist's path and hash, the hash of the deck it ran, the hash of the modules that simulate and measure (with corners.toml), the constraints option, the grid and a checksum of its own content, besides the run id. A clocked cell's record also holds what defines s_ref, the slew of its saturation points: the hashes of the control's netlist and of the fanout deck. The sweep hashes the modules once when it starts and writes that hash into every record, and a job whose worker finds other modules on disk when it starts fails, naming them, so no result carries a hash that its code did not have. The sweep keeps a file whose record matches all of these on disk, and a file swept with constraints is current for a sweep without them. Fit, liberty, the merge and verify refuse a file whose checksum fails, whose netlist (hashed again at its recorded path), deck or kit file differs from the file on disk, or whose mode, kit, deck or constraints option disagrees with the other inputs of its corner, and name the file. They also refuse a clocked cell whose s_ref hashes differ from the record of its corner's tau.json, as after `cornereffort sweep --chains` on a new control netlist or fanout deck. A change to the Liberty writer, the fit or the store therefore keeps the data current.

| stage | command | writes |
|---|---|---|
| netlists | `make netlists` | build/netlists/extracted/CELL.spice |
| sweep | `cornereffort sweep` | build/data/extracted/CORNER/CELL.json, tau.json |
| fit | `cornereffort fit` | effort.csv and effort.json |
| liberty | `cornereffort liberty`, `make lib` | build/lib/extracted/CORNER/CELL.lib, build/lib/extracted/CORNER/control/sky130_fd_sc_hd__inv_1.lib, build/lib/extracted/cornereffort_CORNER.lib |
| verify | `make verify` | reports/unseen_CORNER.csv, reports/capacitance_CORNER.csv, reports/hand_CORNER.csv, reports/chains_CORNER.csv |
| kit shift | `make kit-shift CONFIG=...` | reports/kitshift_CORNER.csv, reports/second_CORNER.csv (CI's sample: build/reports/) |

## 5. Pending list

signoff/pending holds one row per part of the specification that is not built or not met yet, as `KEY  reason`. Keys starting with `open:` are the project's own, the others are signoff's. CI prints the list and fails if a row parks an accuracy check (kit median, unseen points, pin capacitance, timed paths) other than as "not built yet". No release is cut while a row stands.

## 6. Reports

The reports under reports/ are short and committed, and each names the run that made it.

| report | source | holds |
|---|---|---|
| benchmark.md | not generated; written from the runs it names | time-step study, runs and loads per cell, wall times |
| reference.md | not generated; written from the runs it names | kit medians per corner, with the control inverter |
| effort_nominal.csv, effort_low_vdd.csv | `make fit` (cornereffort fit), copied from build/ | effort figures (tau, g, p, saturation load), one row per cell, arc and edge |
| effort_corners.csv | `cornereffort fit --cells dfxtp_1 --corner low_vdd,nominal,hot` | the same figures of dfxtp_1 at the three corners |
| unseen_CORNER.csv | `make verify` (cornereffort/verify.py) | effort model and slew tables against direct runs at every unseen midpoint |
| capacitance_CORNER.csv | `make verify` | every pin in every state of the other inputs at the smallest and largest slew against the written value: no state more than 0.1 fF above it, and the largest within 0.1 fF |
| hand_CORNER.csv | `make verify` | g and p of every arc edge and the model's \|S\| at its saturation load against a hand calculation from the sweep's data |
| chains_CORNER.csv | `make verify` (cornereffort/chains.py) | tau, p_inv, FO4 and s_ref of the sweep against the second simulation of the chains |
| kitshift_low_vdd.csv | `make kit-shift CONFIG=signoff/cornereffort.toml` (cornereffort/kitshift.py) | each cell's and the control's kit median, sweep and worst second-simulation value, and the pooled median |
| second_low_vdd.csv | `make kit-shift CONFIG=signoff/cornereffort.toml` | every second-simulation value against the written table |
| runs_CORNER.csv | not generated; the counts printed by the sweep | committed run counts that `make verify` holds each sweep to |
| constraints_low_vdd.md | not generated; written from the study run it names (`python -m cornereffort.constraints`) | dfrtn_1 recovery and removal at low_vdd, smallest slews |
| constraint_settings_nominal.txt | `python -m cornereffort.compare --entries` of the nominal samples of commit d455850 and sweep 20261222T052315Z-ad096d, with a header naming both | every nominal constraint entry before and after the converged settings |
| constraint_watch_low_vdd.txt | `python -m cornereffort.compare --entries` of the low_vdd samples of commit c8079a2 and sweep 20261222T181450Z-73ad89, with a header naming both | every low_vdd constraint entry before and after the 400 ns watch |
| constraints_histories.md | not generated; written from the study runs and sweeps it names (`python -m cornereffort.constraints --histories`, `python -m cornereffort.compare --entries`) | each check from both histories at the grid corners of its tables, at nominal and low_vdd, the dfrtn_1 reset tables before and after, and sdfxtp_2's data checks from the toggled history |

`make verify` rewrites its CSV files on every run, so after a CI run they hold that run's figures. The kit-shift check of the CI sample writes to build/reports/, so reports/kitshift_low_vdd.csv and reports/second_low_vdd.csv keep the six cells' figures.
