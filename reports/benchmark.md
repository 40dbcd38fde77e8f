# Benchmark

The figures below were measured on this project's development machine (8 cores) and, for CI, on the same machine with the run held to two cores by `taskset -c 0,1`. Every figure names the run or command that made it.

## 1. Time-step study

The maximum time step of the delay runs is chosen by `python -m cornereffort.timestep`, which runs six points of every arc of a cell (the four grid corners, the second load at the smallest slew and the grid's middle, every side state) at each step and halves the step. A step is accepted when halving it, and every smaller step, moves no delay or transition by more than 0.1 ps. The first table gives the run with the settings now in cornereffort/bench.py (`method=gear reltol=1e-5 trtol=0.05`) at nominal. The dfxtp_1, dfxtp_4 and inv_1 rows studied the first arc of each cell only, the other rows every arc.

| cell | max step (ps) | halved to (ps) | worst change (ps) | where | s per run |
|---|---|---|---|---|---|
| dfxtp_1 | 40 | 20 | 0.268 | slew 1.5 ns, load 162 fF, rise transition | 0.82 |
| dfxtp_1 | 20 | 10 | 0.065 | slew 0.01 ns, load 162 fF, rise transition | 0.96 |
| dfxtp_1 | 10 | 5 | 0.037 | slew 1.5 ns, load 162 fF, fall transition | 1.09 |
| dfxtp_1 | 5 | 2.5 | 0.018 | slew 0.122 ns, load 9.0 fF, rise transition | 1.49 |
| dfxtp_4 | 40 | 20 | 0.283 | slew 0.01 ns, load 547 fF, rise transition | 1.04 |
| dfxtp_4 | 20 | 10 | 0.075 | slew 1.5 ns, load 547 fF, rise transition | 1.29 |
| dfxtp_4 | 10 | 5 | 0.033 | slew 0.01 ns, load 547 fF, fall transition | 1.58 |
| dfxtp_4 | 5 | 2.5 | 0.020 | slew 0.01 ns, load 547 fF, fall delay | 2.07 |
| dfrtn_1 | 40 | 20 | 0.221 | CLK_N:Q, slew 1.5 ns, load 175 fF, rise transition | 0.67 |
| dfrtn_1 | 20 | 10 | 0.070 | RESET_B:Q, slew 1.5 ns, load 0.5 fF, fall delay | 0.70 |
| dfrtn_1 | 10 | 5 | 0.049 | RESET_B:Q, slew 0.01 ns, load 175 fF, fall transition | 0.94 |
| sdfxtp_2 | 40 | 20 | 0.271 | CLK:Q when SCE, slew 0.01 ns, load 309 fF, rise transition | 1.40 |
| sdfxtp_2 | 20 | 10 | 0.079 | CLK:Q when !SCE, slew 0.01 ns, load 309 fF, rise transition | 1.59 |
| sdfxtp_2 | 10 | 5 | 0.037 | CLK:Q when SCE, slew 0.01 ns, load 309 fF, fall transition | 1.92 |
| dlxtn_1 | 40 | 20 | 0.248 | D:Q, slew 1.5 ns, load 162 fF, rise transition | 0.49 |
| dlxtn_1 | 20 | 10 | 0.069 | D:Q, slew 0.01 ns, load 162 fF, rise transition | 0.54 |
| dlxtn_1 | 10 | 5 | 0.045 | GATE_N:Q, slew 0.01 ns, load 162 fF, fall transition | 0.66 |
| dlclkp_4 | 40 | 20 | 0.193 | CLK:GCLK, slew 0.01 ns, load 508 fF, rise transition | 0.32 |
| dlclkp_4 | 20 | 10 | 0.089 | CLK:GCLK, slew 1.5 ns, load 508 fF, rise transition | 0.42 |
| dlclkp_4 | 10 | 5 | 0.040 | CLK:GCLK, slew 1.5 ns, load 0.5 fF, rise delay | 0.43 |
| inv_1 | 40 | 20 | 0.252 | slew 1.5 ns, load 181 fF, rise transition | 0.06 |
| inv_1 | 20 | 10 | 0.103 | slew 1.5 ns, load 181 fF, fall transition | 0.06 |
| inv_1 | 10 | 5 | 0.172 | slew 1.5 ns, load 0.5 fF, fall transition | 0.06 |
| inv_1 | 5 | 2.5 | 0.054 | slew 1.5 ns, load 0.5 fF, fall transition | 0.09 |

The maximum step is therefore 20 ps for the six storage cells and 5 ps for the control inverter and its fanout chains, whose slowest input with the smallest load sets it. The rows of the four later cells were run while a sweep shared the machine, so their times are high. Until sweep 20261220T120345Z-93ac87 every cell ran at 5 ps.

The same study at low_vdd (ss_n40C_1v28), where the kit's grids reach a slew of 5 ns and every edge is about five times slower, confirms both steps (`python -m cornereffort.timestep --cells dfxtp_1,inv_1 --corner low_vdd`, then `--cells inv_1 --steps-ps 10,5,2.5`). The windows follow the corner on their own, because each arc's settling time is calibrated from its measured delay and transition at that corner.

| cell | max step (ps) | halved to (ps) | worst change (ps) | where | s per run |
|---|---|---|---|---|---|
| dfxtp_1 | 40 | 20 | 0.112 | slew 5 ns, load 93.9 fF, fall delay | 1.17 |
| dfxtp_1 | 20 | 10 | 0.062 | slew 5 ns, load 93.9 fF, rise delay | 1.59 |
| dfxtp_1 | 10 | 5 | 0.097 | slew 5 ns, load 93.9 fF, fall delay | 2.65 |
| inv_1 | 40 | 20 | 0.905 | slew 5 ns, load 0.5 fF, rise transition | 0.04 |
| inv_1 | 20 | 10 | 0.273 | slew 5 ns, load 0.5 fF, rise transition | 0.07 |
| inv_1 | 10 | 5 | 0.049 | slew 5 ns, load 0.5 fF, fall transition | 0.17 |
| inv_1 | 5 | 2.5 | 0.053 | slew 0.224 ns, load 7.7 fF, rise delay | 0.27 |

The tolerances were chosen in the same way. With ngspice's defaults (`method=gear` alone) halving a 10 ps step still moved small-load output slews by 5.6 ps, and at 1.25 ps by 0.14 ps, and the first `signoff run` of a library swept that way found a dfxtp_4 rise slew 2 ps (5.6%) from its own simulation. The sets `reltol=1e-4 trtol=0.05`, `reltol=3e-5 trtol=0.1` and `reltol=1e-5 trtol=0.15` also reach 0.1 ps only at 5 ps. `reltol=1e-5 trtol=0.05` was kept because its changes at 5 ps are the smallest (0.054 ps at most).

### 1.1 Constraint settings

Near a hold or setup boundary the push-out rises steeply, so the boundary moves with the simulator's tolerances. The constraint settings were chosen by a convergence study on seven such points, four at low_vdd and three at nominal. The nominal points are the three entries where a warm and a full search had differed by more than 0.5 ps (section 2.1), and P2 is the dfrtn_1 RESET_B pulse width that once stalled the search. Each point was searched with each setting by `python -m cornereffort.constraints --options=... --max-step ...`, and then run at every 0.1 ps over 1.5 ps on either side of the value found (`--offsets`). The boundary below is the least scanned offset above the last failing one, and every boundary was monotone (no pass below a fail) except where a span is given.

| point | cell, corner | check, edge | slews (ns) |
|---|---|---|---|
| P1 | dfxtp_1, low_vdd | D hold_rising CLK, rise | 0.01, 0.01 |
| P2 | dfrtn_1, low_vdd | RESET_B min_pulse_width, fall (CLK_N=0, D=0) | 0.01 |
| P3 | dfrtn_1, nominal | D hold_falling CLK_N, fall | 1.5, 0.01 |
| P4 | sdfxtp_2, nominal | D hold_rising CLK when !SCE, fall | 0.01, 1.5 |
| P5 | dlclkp_4, nominal | GATE setup_rising CLK, fall | 1.5, 0.01 |
| P6 | dfxtp_1, low_vdd | D setup_rising CLK, rise | 0.01, 0.01 |
| P7 | dfrtn_1, low_vdd | RESET_B removal_falling CLK_N, rise | 0.01, 0.01 |

The next table gives the boundary in ps of each point at each setting, all with `method=gear`.

| setting | step (ps) | P1 | P2 | P3 | P4 | P5 | P6 | P7 |
|---|---|---|---|---|---|---|---|---|
| reltol=1e-4 trtol=1 (before) | 20 | -111.1 | 2101.2 | 338.0 (span 0.5) | -511.6 (span 1.8) | -16.1 (span 0.2) | 516.3 | 2930.0 |
| reltol=1e-4 trtol=1 | 5 | -114.1 | 2100.4 | 338.2 | -512.5 | -18.1 | 520.3 | 2928.2 (span 0.2) |
| reltol=1e-5 trtol=1 | 20 | -113.8 | 2101.5 | 338.0 | -512.2 | -17.4 | 519.0 | 2928.8 |
| reltol=1e-4 trtol=0.05 | 20 | -114.1 | 2101.5 | 337.9 | -512.1 | -17.5 | 519.6 | 2928.2 |
| reltol=1e-5 trtol=0.05 (chosen) | 20 | -114.5 | 2101.6 | 337.9 | -512.1 | -17.7 | 520.4 | 2927.9 |
| reltol=1e-6 trtol=0.05 | 20 | -114.5 | 2101.6 | 338.0 | -512.2 | -17.8 | 520.7 | 2927.7 |
| reltol=1e-6 trtol=0.05 | 5 | -114.5 | 2101.6 | 338.0 | -512.2 | -17.8 | 520.7 | 2927.7 |
| reltol=1e-7 trtol=0.05 | 2 | -114.5 | 2101.7 | 338.0 | -512.2 | -17.8 | 520.8 | 2927.6 |

The settings that the constraint runs used before put four boundaries 1.7 to 4.5 ps from those of the tightest setting, and three boundaries alternated between pass and fail over up to 1.8 ps. None of the three changes alone (a 5 ps step, reltol=1e-5 or trtol=0.05) brought every point within 0.5 ps of the tightest setting. From `reltol=1e-5 trtol=0.05` at 20 ps onwards every boundary moves by at most 0.4 ps, and none alternates. The studies were made at commit aa334e9 with the searches of that commit, from 20261221T131834Z-e7ac8f to 20261221T134341Z-20ecab.

Those settings cost time. On dfxtp_1 D setup_rising CLK at nominal, slews 0.01 and 0.01 ns, 82 runs at 41 offsets took 0.13 s a run with `reltol=1e-4 trtol=1` and 0.54 s with `reltol=1e-5 trtol=0.05`, which take 1,210 time points where the former take 250 (studies run one after another at commit 538aa4e, load average about 4). Among the cheaper sets, `reltol=1e-4 trtol=0.05` took 0.22 s and `reltol=1e-5 trtol=1` 0.17 s a run, and neither held P6. At the slower edges of sdfxtp_2 D hold_rising at slews 0.01 and 1.5 ns the ratio was 1.19 against 0.78 s. The corner table therefore gave low_vdd its own constraint settings (`constraint_options` in corners.toml), and nominal and hot kept `reltol=1e-4 trtol=1` at 20 ps until the study below.

#### Every grid corner at nominal and hot

Seven points were too few for nominal and hot: at (1.5, 0.01) ns the latch's D hold_rising rise was written -2.8 ps where converged runs give +0.4 ps (design review H7). The settings of both corners were therefore chosen by a study of every constraint table of the six cells, `python -m cornereffort.convergence search --corner CORNER --jobs 4`, at commit 3abc55e. At the four grid corners of every setup, hold, recovery and removal table and the two ends of every pulse width, each side state and each history of the check was searched from the full bracket with each setting, 272 searches a setting at each corner. The reference is `reltol=1e-6 trtol=0.05` at 20 ps. It was checked against `reltol=1e-7 trtol=0.05` at 2 ps at the ten grid corners below (17 searches with their side states and histories), and no boundary moved by more than 0.05 ps.

| corner | cell | check, edge | slews (ns) | why chosen |
|---|---|---|---|---|
| nominal | dlxtn_1 | D hold_rising GATE_N, rise | 1.5, 0.01 | design review H7 |
| nominal | dlclkp_4 | GATE setup_rising CLK, rise | 1.5, 1.5 | the one miss of F |
| nominal | dlxtn_1 | D setup_rising GATE_N, rise | 1.5, 1.5 | the worst difference of E |
| nominal | dfrtn_1 | D hold_falling CLK_N, fall | 0.01, 1.5 | the worst difference of A |
| nominal | dfxtp_1 | D hold_rising CLK, fall | 1.5, 1.5 | 4.1 ps from converged runs at review |
| nominal | sdfxtp_2 | D hold_rising CLK when !SCE, fall | 0.01, 1.5 | P4 above |
| hot | dfrtn_1 | D hold_falling CLK_N, fall | 0.01, 1.5 | the worst difference of E |
| hot | dlclkp_4 | GATE setup_rising CLK, rise | 0.01, 0.01 | the worst difference of F |
| hot | dlclkp_4 | GATE hold_rising CLK, fall | 1.5, 1.5 | the worst difference of A |
| hot | sdfxtp_2 | SCD hold_rising CLK when SCE, fall | 1.5, 1.5 | the worst difference of D |

The candidates, all with `method=gear`, are lettered in the next table.

| setting | options | step (ps) |
|---|---|---|
| A (before) | reltol=1e-4 trtol=1 | 20 |
| B | reltol=1e-4 trtol=1 | 5 |
| C | reltol=1e-4 trtol=0.05 | 20 |
| D | reltol=1e-5 trtol=1 | 20 |
| E | reltol=1e-5 trtol=1 | 5 |
| F | reltol=1e-5 trtol=0.05 | 20 |

The next table gives, for each check and setting, the signed difference from the reference (ps) of largest size over the check's edges, grid corners, side states and histories, at nominal and then at hot. A negative difference is an optimistic constraint.

| check | nominal A | B | C | D | E | F | hot A | B | C | D | E | F |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dfrtn_1 CLK_N min_pulse_width | -1.3 | -0.4 | -0.2 | -0.4 | -0.3 | -0.2 | -1.6 | +0.4 | +0.4 | -0.4 | -0.3 | -0.1 |
| dfrtn_1 D hold_falling CLK_N | -4.2 | -0.7 | -0.4 | -0.6 | -0.4 | -0.1 | -3.3 | -0.7 | -0.4 | -0.6 | -0.5 | +0.3 |
| dfrtn_1 D setup_falling CLK_N | -3.2 | -0.6 | +0.2 | -0.5 | -0.3 | +0.2 | -2.3 | -0.5 | +0.2 | -0.3 | -0.2 | +0.1 |
| dfrtn_1 RESET_B min_pulse_width | +0.9 | -0.4 | -0.4 | -0.4 | -0.3 | -0.4 | +0.8 | -0.3 | -0.4 | +0.4 | -0.3 | -0.4 |
| dfrtn_1 RESET_B recovery_falling CLK_N | -3.2 | -0.5 | +0.3 | +0.3 | -0.2 | +0.0 | -3.8 | -0.5 | +0.3 | +0.4 | +0.3 | +0.2 |
| dfrtn_1 RESET_B removal_falling CLK_N | +1.8 | +0.4 | +0.4 | +0.4 | +0.4 | -0.4 | +2.1 | +0.4 | +0.4 | +0.4 | +0.4 | +0.4 |
| dfxtp_1 CLK min_pulse_width | -1.6 | -0.5 | -0.3 | -0.3 | -0.2 | -0.1 | +1.0 | -0.4 | +0.3 | -0.4 | -0.4 | -0.3 |
| dfxtp_1 D hold_rising CLK | -4.2 | +0.5 | -0.7 | -1.0 | +0.3 | -0.1 | -3.5 | -0.7 | -0.5 | -1.2 | +0.3 | -0.1 |
| dfxtp_1 D setup_rising CLK | -1.9 | -0.4 | +0.3 | +0.5 | -0.2 | +0.1 | -1.9 | -0.5 | +0.2 | +0.3 | -0.2 | +0.1 |
| dfxtp_4 CLK min_pulse_width | -1.0 | -0.3 | -0.3 | -0.4 | +0.1 | -0.3 | +0.9 | +0.2 | -0.2 | +0.3 | +0.1 | -0.1 |
| dfxtp_4 D hold_rising CLK | -3.8 | +0.3 | -0.7 | -1.2 | +0.3 | +0.2 | -3.5 | -0.4 | -0.4 | -0.9 | -0.3 | -0.1 |
| dfxtp_4 D setup_rising CLK | -1.7 | +0.5 | +0.6 | +0.8 | -0.3 | +0.1 | -1.8 | +0.5 | +0.4 | +0.7 | -0.2 | +0.1 |
| dlclkp_4 CLK min_pulse_width | +1.2 | +0.4 | +0.1 | +0.2 | +0.2 | +0.0 | +1.1 | +0.6 | +0.3 | +0.3 | +0.3 | +0.1 |
| dlclkp_4 GATE hold_rising CLK | -3.8 | -0.6 | -0.6 | -0.8 | -0.3 | -0.3 | -4.5 | -0.6 | -0.5 | -1.0 | -0.4 | -0.1 |
| dlclkp_4 GATE setup_rising CLK | +2.6 | +0.3 | +1.2 | +1.3 | +0.3 | +0.5 | +3.5 | +0.4 | +0.9 | +0.8 | +0.3 | +0.5 |
| dlxtn_1 D hold_rising GATE_N | -3.9 | -0.7 | -0.7 | -1.1 | +0.4 | +0.4 | -3.5 | -0.7 | -0.4 | -0.7 | -0.4 | +0.0 |
| dlxtn_1 D setup_rising GATE_N | +3.7 | +1.0 | +0.6 | +0.8 | +0.4 | +0.1 | +3.8 | +0.8 | +0.5 | +0.8 | +0.4 | +0.2 |
| dlxtn_1 GATE_N min_pulse_width | -0.7 | +0.6 | -0.2 | -0.3 | +0.2 | -0.1 | +0.9 | +0.7 | +0.2 | +0.2 | +0.2 | -0.1 |
| sdfxtp_2 CLK min_pulse_width | -1.0 | +0.3 | -0.3 | +0.3 | +0.3 | -0.1 | -0.6 | +0.2 | -0.2 | +0.3 | +0.2 | -0.1 |
| sdfxtp_2 D hold_rising CLK when !SCE | -4.1 | +0.3 | -0.9 | -1.2 | +0.3 | -0.1 | -3.6 | -0.5 | -0.8 | -1.0 | -0.2 | +0.2 |
| sdfxtp_2 D setup_rising CLK when !SCE | +1.3 | -0.3 | +0.4 | +0.7 | +0.4 | -0.2 | +1.3 | -0.3 | +0.5 | +0.7 | -0.1 | +0.1 |
| sdfxtp_2 SCD hold_rising CLK when SCE | -4.0 | -0.4 | -0.8 | -1.1 | -0.2 | -0.1 | -3.6 | -0.2 | -0.8 | -1.3 | +0.2 | +0.2 |
| sdfxtp_2 SCD setup_rising CLK when SCE | +1.5 | +0.4 | +0.4 | +0.7 | +0.3 | +0.1 | +1.5 | +0.4 | +0.5 | +0.8 | -0.4 | -0.3 |
| sdfxtp_2 SCE hold_rising CLK | -4.0 | +0.4 | -0.7 | -1.1 | +0.3 | +0.3 | -3.6 | -0.5 | -0.6 | -1.2 | -0.2 | -0.2 |
| sdfxtp_2 SCE setup_rising CLK | +1.8 | +0.6 | +0.3 | +0.5 | +0.2 | +0.1 | +1.9 | +0.5 | +0.3 | +0.7 | -0.3 | -0.1 |
| setting | worst (ps) | entries over 0.5 ps | alternating, widest span (ps) | runs | s a run | searches (s) | | worst (ps) | entries over 0.5 ps | alternating, widest span (ps) | runs | s a run | searches (s) |

The next table sums each setting over all checks: the worst difference, the entries more than 0.5 ps from the reference, and the runs and seconds of the 272 searches, timed around each search, so the circuit load and calibration are left out. Where a setting's search landed more than 0.5 ps from the reference, it was run at every 0.1 ps over both boundaries and 0.5 ps beyond (`python -m cornereffort.convergence scan`), and an outcome alternates where a pass lies below a fail. The reference's searches took 0.548 s a run at nominal and 0.539 s at hot, and the check at 2 ps took 1.40 and 1.55 s.

| corner | setting | worst difference (ps) | entries over 0.5 ps | scans that alternate, widest span (ps) | runs | s a run | searches (s) |
|---|---|---|---|---|---|---|---|
| nominal | A | -4.20 | 176 | 9 of 176, 0.9 | 4,088 | 0.111 | 452 |
| nominal | B | +0.97 | 16 | none of 16 | 4,056 | 0.259 | 1,050 |
| nominal | C | +1.17 | 22 | none of 22 | 4,065 | 0.174 | 706 |
| nominal | D | +1.33 | 42 | none of 42 | 4,060 | 0.159 | 645 |
| nominal | E (chosen) | +0.44 | 0 | not scanned | 4,054 | 0.311 | 1,262 |
| nominal | F | +0.52 | 1 | none of 1 | 4,056 | 0.295 | 1,196 |
| hot | A | -4.55 | 166 | 11 of 166, 1.2 | 4,070 | 0.105 | 428 |
| hot | B | +0.82 | 13 | none of 13 | 4,079 | 0.264 | 1,079 |
| hot | C | +0.87 | 17 | none of 17 | 4,058 | 0.167 | 679 |
| hot | D | -1.31 | 43 | none of 43 | 4,054 | 0.157 | 635 |
| hot | E | -0.45 | 0 | not scanned | 4,075 | 0.299 | 1,218 |
| hot | F (chosen) | +0.47 | 0 | not scanned | 4,065 | 0.283 | 1,151 |

The settings before (A) put 176 of the 272 nominal boundaries more than 0.5 ps from the reference, the holds up to 4.2 ps below it, and their outcomes alternate over up to 0.9 ps at nine entries (dfrtn_1 D hold_falling fall at (0.01, 1.5) ns the widest) and 1.2 ps at eleven at hot. Every other miss is a shift: no outcome of B, C, D or F alternates where it was scanned. The cheapest setting that holds every grid corner within 0.5 ps is E at nominal (0.311 s a run) and F at hot (0.283 s a run), about 2.8 and 2.7 times the cost of A. F misses at nominal only at dlclkp_4 GATE setup_rising rise at (1.5, 1.5) ns in the clocked history, where its search ended at 327.71 ps and the reference's at 327.19 ps. The scan puts F's boundary between 327.3 and 327.4 ps, and the search's resolution left the rest, but the rule judges the searches and was kept. No grid corner is held by no candidate. corners.toml gives nominal `reltol=1e-5 trtol=1` at 5 ps and hot `reltol=1e-5 trtol=0.05` at 20 ps.

The two corners' searches ran side by side on eight cores, four workers each, and took 1,988 s at nominal and 1,935 s at hot (run folders worker-study-20261222T043625Z-04a628 to worker-study-20261222T050847Z-6c6100 under build/run/extracted/nominal and hot, each job a folder). The scans (257 at nominal, 239 at hot, three workers each) and the check at 2 ps (two workers and one) then ran side by side in 342 s, so the whole study took about 39 minutes of the machine.

The toggled history of sdfxtp_2's data checks (README, section on constraints) came after this study. Its grid corners were searched in the same way with the reference and each corner's chosen setting, `python -m cornereffort.convergence search --corner CORNER --cells sdfxtp_2 --entries ENTRIES --setting ...`, with the code of commit 8a317c8 before it was committed. ENTRIES held the four grid corners of sdfxtp_2's six setup and hold tables, 48 entries at each corner, run as two studies (SCE's tables, then D's and SCD's), and each entry was searched with both side states and both histories, 192 searches a setting. No search of E at nominal or F at hot landed more than 0.5 ps from the reference: the worst were +0.46 ps at nominal (SCE hold_rising fall at (0.01, 0.01) ns, D low and SCD high, toggled) and +0.44 ps at hot (SCD setup_rising fall at (1.5, 1.5) ns, D high, toggled). The two studies of each corner took 876 and 1,458 s at nominal and 896 and 1,794 s at hot, two workers each; both corners ran side by side, and partly beside the sweeps of section 2.3.

#### The watch of an output that must not move

Where the output must not move (dfrtn_1 RESET_B removal, dlxtn_1 D hold, dlclkp_4 GATE hold rise and setup fall, and the dlclkp_4 CLK low pulse with a stored 0), a latch left between its states near the boundary can resolve after the settle window that ends the run of an output that moves, and a pulse that begins after a run has ended is not seen. Each corner therefore watches such an output for `constraint_watch` beyond the settle window (corners.toml). The watch was chosen by `python -m cornereffort.convergence search --corner CORNER --cells dfrtn_1,dlxtn_1,dlclkp_4 --entries ENTRIES`, with `--setting OPTIONS@STEP@WATCH` once for each watch, at commit 0a43feb. ENTRIES held the four grid corners of each of those five tables and the two ends of the pulse width, 22 entries at each corner, and each entry was searched from the full bracket with every side state and history, 44 searches a watch (the stored 1 of the pulse width among them, whose output moves). Each corner kept its own options and step. The reference watch is 1,000 ns at low_vdd and 100 ns at nominal and hot. At low_vdd the search's resolution is reached by 400 and 500 ns alike, and at nominal and hot 5 and 20 ns give the reference's values exactly.

The next table gives, for each check and watch, the signed difference from the reference (ps) of largest size over the check's edges, grid corners, side states and histories. A negative difference is an optimistic constraint.

| check | low_vdd 0 ns | 100 ns | 150 ns | 250 ns | 400 ns | 500 ns | nominal 0 ns | 5 ns | 20 ns | hot 0 ns | 5 ns | 20 ns |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dfrtn_1 RESET_B removal_falling CLK_N | +8.6 | +0.0 | +0.0 | +0.0 | +0.0 | +0.0 | +0.0 | +0.0 | +0.0 | +0.0 | +0.0 | +0.0 |
| dlclkp_4 CLK min_pulse_width | +1.3 | +0.0 | +0.0 | +0.0 | +0.0 | +0.0 | +0.0 | +0.0 | +0.0 | +0.0 | +0.0 | +0.0 |
| dlclkp_4 GATE hold_rising CLK | -44.2 | -4.2 | -2.1 | -0.8 | -0.4 | -0.4 | -0.3 | +0.0 | +0.0 | +0.0 | +0.0 | +0.0 |
| dlclkp_4 GATE setup_rising CLK | +0.0 | +0.0 | +0.0 | +0.0 | +0.0 | +0.0 | +0.0 | +0.0 | +0.0 | +0.0 | +0.0 | +0.0 |
| dlxtn_1 D hold_rising GATE_N | -41.0 | -0.4 | -0.4 | +0.0 | +0.0 | +0.0 | +0.0 | +0.0 | +0.0 | +0.0 | +0.0 | +0.0 |

The next table sums each watch over the five checks, with the runs and seconds of its 44 searches, timed around each search.

| corner | watch (ns) | worst difference (ps) | where | entries over 0.5 ps | runs | s a run | searches (s) |
|---|---|---|---|---|---|---|---|
| low_vdd | 1,000 (reference) | | | | 783 | 6.020 | 4,714 |
| low_vdd | 0 | -44.20 | dlclkp_4 GATE hold_rising rise (5, 5) ns, clocked | 29 | 783 | 0.267 | 209 |
| low_vdd | 100 | -4.17 | the same | 7 | 783 | 0.802 | 628 |
| low_vdd | 150 | -2.09 | the same | 5 | 783 | 1.083 | 848 |
| low_vdd | 250 | -0.83 | dlclkp_4 GATE hold_rising rise (0.01, 5) ns, clocked | 3 | 783 | 1.698 | 1,330 |
| low_vdd | 400 (chosen) | -0.42 | dlclkp_4 GATE hold_rising rise (5, 5) ns, dc | 0 | 783 | 2.358 | 1,846 |
| low_vdd | 500 | -0.42 | dlclkp_4 GATE hold_rising rise (5, 0.01) ns, clocked | 0 | 783 | 2.873 | 2,250 |
| nominal | 100 (reference) | | | | 730 | 2.648 | 1,933 |
| nominal | 0 (chosen) | -0.28 | dlclkp_4 GATE hold_rising rise (0.01, 0.01) ns, clocked | 0 | 730 | 0.195 | 142 |
| nominal | 5 | 0.00 | | 0 | 730 | 0.329 | 240 |
| nominal | 20 | 0.00 | | 0 | 730 | 0.680 | 496 |
| hot | 100 (reference) | | | | 726 | 0.865 | 628 |
| hot | 0 (chosen) | 0.00 | | 0 | 726 | 0.199 | 145 |
| hot | 5 | 0.00 | | 0 | 726 | 0.270 | 196 |
| hot | 20 | 0.00 | | 0 | 726 | 0.361 | 262 |

Judged within the settle window alone, the low_vdd holds come out up to 44.2 ps optimistic on dlclkp_4 GATE and 41.0 ps on dlxtn_1 D: at (0.01, 0.01) ns the gate's dc history ends at -236.04 ps against -196.93 ps, and the latch's at -1191.42 ps against -1150.41 ps. There the removal comes out up to 8.6 ps larger, because Q's small rise after a late release has not settled within 2% of ground when the window ends. The shortest watch that holds every entry within 0.5 ps of the reference is 400 ns at low_vdd, about 8.8 times the cost a run of no watch on these checks, and none at nominal and hot. At nominal no watch leaves one entry 0.28 ps optimistic against a 100 ns watch, within the rule. The outcomes that move keep the window alone. That rests on one probe, made with a copy of commit 0a43feb whose runs all took the watch, a change not committed: at the first entry of six low_vdd checks whose output moves (dfxtp_1 D setup rise and fall and hold rise, dlxtn_1 D setup rise, dlclkp_4 GATE setup rise, dfrtn_1 recovery), ten offsets about the written value each gave the same outcome and delay with a 400 ns watch as without.

With the 400 ns watch the dlxtn_1 D hold_rising fall at (5, 0.01) ns at low_vdd, whose outcome had alternated over about 14 ps (design review C32), is monotone: `python -m cornereffort.constraints --cell dlxtn_1 --corner low_vdd --slews 5,0.01 --check "D hold_rising GATE_N" --offsets=785:812:0.5` (study 20261222T180230Z-49d283, the dc history, the 400 ns watch of corners.toml) fails at every offset up to 806.0 ps and passes at every one from 806.5 ps, and the full searches of the study end at 806.45 ps (dc) and 803.04 ps (clocked) with every watch from 150 ns.

The three corners' searches ran side by side on eight cores, four workers at low_vdd and two each at nominal and hot, and took 2,075, 1,491 and 706 s; the 400 and 500 ns searches at low_vdd then took 1,019 s on six workers (run folders worker-study-20261222T171011Z-1d09dd to worker-study-20261222T175429Z-d47178 under build/run/extracted/low_vdd, and from 20261222T171011Z under nominal and hot).

### 1.2 Second simulation

The second simulation's decks run at a fixed maximum step for each kind of arc: 5 ps for combinational arcs and the clock gate, 20 ps for flip-flops, the latch and the clear. The three kinds added with the latch, the clock gate and the clear were run at their own step and at half of it, on lib/samples/cornereffort_low_vdd.lib with the extracted netlists, at two points of every arc (`python -m cornereffort.second --library lib/samples/cornereffort_low_vdd.lib --cell CELL --corner low_vdd --points 2 --max-step STEP --csv ...`). The table gives the largest change of a measured value.

| cell | kinds | max step (ps) | halved to (ps) | values | worst change (ps) | where |
|---|---|---|---|---|---|---|
| dlxtn_1 | latch | 20 | 10 | 16 | 0.116 | GATE_N:Q cell_rise, slew 0.425 ns, load 8.37 fF |
| dfrtn_1 | flip-flop, clear | 20 | 10 | 12 | 0.211 | RESET_B:Q cell_fall, slew 1.769 ns, load 4.63 fF |
| dlclkp_4 | clock gate | 5 | 2.5 | 8 | 0.044 | CLK:GCLK cell_fall, slew 0.651 ns, load 76.8 fF |

Every change is under a tenth of the 2 ps floor of the second simulation's bound, so the steps stand.

## 2. Runs and loads per cell

The counts below come from sweep 20261221T054918Z-d81f9f at nominal (commit 32a5253, `cornereffort sweep` of the six cells on eight cores). reports/runs_nominal.csv, against which `make verify` checks every CI sweep (no change of load count, at most 10% more runs), now holds those of sweep 20261221T144451Z-41d362 (commit 8bc8aed, seven workers), made with the narrowing's safeguards and the fast data edges: 561, 562, 1,239, 2,279, 601 and 496 runs for the six cells in the order of the table, and 318 for the control. The columns marked "full" are those of sweep 20261221T012138Z-452c5d (commit 9e05eef, eight cores), which searched every constraint entry from the full bracket; sweep 20261221T043516Z-85ebeb (commit 7d3dd11) made the same counts. A timing group that leaves side inputs free runs one transient per side state at every point (four for the dfrtn_1 clear, two for each sdfxtp_2 group), and a check that does so runs one search per side state. A pulse width runs one search for each stored value, or four for the RESET_B pulse over the levels of CLK_N and D.

| job | circuit loads | transient runs | delay, slew, capacitance and saturation runs | constraint searches | constraint runs, full / warm | runs a search, full / warm | constraints (s), full / warm | job (s), full / warm |
|---|---|---|---|---|---|---|---|---|
| dfxtp_1 | 1 | 574 | 101 | 48 | 704 / 473 | 14.7 / 9.9 | 76 / 53 | 141 / 130 |
| dfxtp_4 | 1 | 572 | 101 | 48 | 717 / 471 | 14.9 / 9.8 | 109 / 55 | 202 / 155 |
| dfrtn_1 | 1 | 1,256 | 488 | 78 | 1,156 / 768 | 14.8 / 9.8 | 118 / 68 | 347 / 280 |
| sdfxtp_2 | 1 | 2,319 | 392 | 228 | 3,434 / 1,927 | 15.1 / 8.5 | 545 / 253 | 927 / 592 |
| dlxtn_1 | 1 | 606 | 196 | 42 | 659 / 410 | 15.7 / 9.8 | 37 / 23 | 102 / 104 |
| dlclkp_4 | 1 | 504 | 103 | 42 | 650 / 401 | 15.5 / 9.5 | 43 / 32 | 69 / 66 |
| inv_1 (control) | 1 | 318 | 318 | | | | | 20 / 18 |
| fanout chains | 1 | 1 | 1 | | | | | |

Over the six cells a search took 15.06 runs from the full bracket and 9.16 with the warm start (4,450 runs for 486 searches, against 7,320). A full search runs the two ends of the bracket and 8 to 17 narrowing steps, because the failing samples far from the boundary have no delay and leave only bisection. With the warm start, the first search of each table and side state takes 12.6 runs (70 searches, 8.5 to 19): the full bracket for the first side state, and the value of the side state before at the same entry for the others. A search in the first row or column, whose guess is another side state's value there or else its neighbour or a straight continuation of two entries, takes 10.0 (6 to 15, 232 searches), and one inside the table 6.7 (4 to 10.5, 184 searches). Each warm search runs the relaxed reference at the full bracket's end, the guess, one step or more, and the narrowing steps. The target of the issue that brought the warm start, at most 8 runs a search on average, is not met (open:search/runs_per_search). The first sweep with the warm start, 20261221T045125Z-cbd2f2 (commit d1d5def), took each state's guess from its own entries only and made 9.74 runs a search (4,735 runs) in 662 s.

A constraint run took 0.18 to 0.26 s in sweep 20261220T124112Z-12d0d3. The warm sweep ran eight jobs on eight workers, so each job's wall time is that of one worker, and the whole sweep took 593 s against the full sweep's 928 s, set by sdfxtp_2 in both. The shares of the warm start were chosen by replaying the tables of sweep 20261221T012138Z-452c5d with stub outcomes (cornereffort/search.py); the low_vdd runs never entered that choice.

At low_vdd the users' command, `cornereffort sweep --cells dfxtp_1,dfxtp_4,dfrtn_1,sdfxtp_2,dlxtn_1,dlclkp_4 --corner low_vdd`, was run on a fresh clone of commit aa334e9 with eight workers and an empty HOME (sweep 20261221T135547Z-10833a). It exited 0 after 3,149 s, with the constraint settings that corners.toml now gives low_vdd. The counts below are committed in reports/runs_low_vdd.csv. Each cell is one job of one worker, so sdfxtp_2's job (3,146 s) is the sweep's wall time (open:sweep/split). Two other sweeps shared the machine for part of that time, the convergence study of section 1.1 at its start and a nominal sweep on two workers from 14:02 to 14:42.

| job | circuit loads | transient runs | constraint searches | constraint runs | runs a search | job (s) |
|---|---|---|---|---|---|---|
| dfxtp_1 | 1 | 634 | 48 | 533 | 11.10 | 624 |
| dfxtp_4 | 1 | 625 | 48 | 525 | 10.94 | 759 |
| dfrtn_1 | 1 | 1,365 | 78 | 885 | 11.35 | 1,385 |
| sdfxtp_2 | 1 | 2,391 | 228 | 2,003 | 8.79 | 3,146 |
| dlxtn_1 | 1 | 692 | 42 | 497 | 11.83 | 431 |
| dlclkp_4 | 1 | 620 | 42 | 517 | 12.31 | 354 |
| inv_1 (control) | 1 | 319 | | | | 95 |
| fanout chains | 1 | 1 | | | | 56 |

Over the six cells a search took 10.21 runs (4,960 runs for 486 searches), against 12.23 on four cells in sweep 20261221T060029Z-b19892 before the narrowing's safeguards, and above the target of 8 (open:search/runs_per_search). A constraint run at low_vdd took 0.36 to 1.21 s with these settings, averaged over each table. The earlier six-cell sweeps there (20261221T051353Z-6ad187 and 20261221T072010Z-ae2fe1) failed sdfxtp_2 in its delay runs and dfrtn_1 in its RESET_B pulse width (design review, cases C24 and C25).

### 2.1 Warm and full searches

On every constraint entry of the six cells at nominal, each warm sweep (20261221T045125Z-cbd2f2 and 20261221T054918Z-d81f9f) was compared with the full sweep 20261221T043516Z-85ebeb by `python -m cornereffort.compare` (339 entries). In both, 336 agree within the search's resolution of 0.5 ps, and the same three move by more: dfrtn_1 D hold_falling fall at slews (1.5, 0.01) ns (338.38 to 337.84 ps), sdfxtp_2 D hold_rising fall when !SCE at (0.01, 1.5) ns (-512.41 to -511.81 ps, the largest, 0.60 ps) and dlclkp_4 GATE setup_rising fall at (1.5, 0.01) ns (-16.38 to -15.80 ps). At those three entries the outcome itself is not monotone in the offset. Runs 0.1 ps apart around each boundary (`python -m cornereffort.constraints --offsets`, the probe of the same bench without a search) pass and fail in turn: dfrtn_1 fails at 337.4, 337.6 and 337.9 ps and passes at 337.5, 337.7, 337.8 and from 338.0 ps (study 20261221T051759Z-2b4c7b, a delay limit of 991.11 ps against delays of 987.2 to 992.2 ps); sdfxtp_2's pushed-out delay wanders between 307.47 and 307.75 ps about its limit of 307.68 ps from -512.5 to -511.7 ps (study 20261221T051759Z-d7a1d0); and dlclkp_4, whose output must stay low, passes at -16.3 ps and fails at -16.2 ps (study 20261221T051816Z-666180). So the two searches stop on different crossings of a noisy edge. The constraint runs' loose tolerances (`reltol=1e-4 trtol=1`, section 1) are the likely source; the three entries were not run with tighter ones. lib/samples/cornereffort_nominal.lib, rebuilt from sweep 20261221T054918Z-d81f9f, differs from the sample of the full search (commit 4ed1e9e) only in constraint values, by at most 0.604 ps (the sdfxtp_2 entry above); the three moves over 0.5 ps stand in signoff/pending (open:search/warm_agreement).

### 2.2 Circuit loads

Loads of one deck after another into one libngspice grow, although the engine ran `destroy all` and `remcirc` between them. The sweeps below are held to one or two cores by `taskset`, so a worker loads several circuits.

| sweep | cores | circuits in load order (s) | all loads (s) | sweep (s) |
|---|---|---|---|---|
| 20261221T043515Z-dc0d27 (commit 7d3dd11, one libngspice a worker) | 1 | chains 8.2, dlxtn_1 17.8, dfxtp_1 26.3, dfxtp_4 53.8, inv_1 61.8 | 167.9 | 392 |
| 20261221T044420Z-244d32 (commit e8c0a41, one libngspice a job) | 1 | chains 7.1, dlxtn_1 6.0, dfxtp_1 6.9, dfxtp_4 5.8, inv_1 5.7 | 31.5 | 227 |
| 20261221T043516Z-85ebeb (commit 7d3dd11, the CI sample) | 2 | worker 1: chains 8.4, dfrtn_1 20.3, dfxtp_1 26.8, dfxtp_4 50.4, dlxtn_1 42.5, inv_1 63.7; worker 2: sdfxtp_2 8.0, dlclkp_4 17.6 | 237.7 | 909 |

The one-core sweeps ran dlxtn_1, dfxtp_1 and dfxtp_4 without constraints (`make sweep CELLS=dfxtp_1,dfxtp_4,dlxtn_1 CHECKS=no`), with the control and the chains. Since commit e8c0a41 every job runs in a worker process of its own (`max_tasks_per_child=1`), so every circuit is loaded into a fresh libngspice, and the engine refuses a second load. In the eight-core sweep 20261221T045125Z-cbd2f2 every load took 7.1 to 9.6 s, and in the CI sweep 20261221T052230Z-c9e88d of commit ee3c050 on two cores 6.4 to 8.9 s, 59.3 s in all (section 3).

At low_vdd the delay runs of dfxtp_1 took 318 s at a 5 ps step (sweep 20261220T025843Z-010b3a), because every window is about five times longer, and 146 s at the 20 ps step in the CI run (sweep 20261220T164555Z-84ee6b). The next table gives the CI sweeps of the two other corners, each on two workers with no constraints, and the kit-shift check's second simulation.

| corner | job | circuit loads | transient runs | wall time (s) |
|---|---|---|---|---|
| low_vdd | dfxtp_1 | 1 | 101 | 146 |
| low_vdd | inv_1 | 1 | 319 | 88 |
| low_vdd | fanout chains | 1 | 1 | 37 |
| low_vdd | second simulation of dfxtp_1 and inv_1 (one ngspice process each, one after the other, run alone on this machine) | 2 | 160 | 49 |
| hot | dfxtp_1 | 1 | 101 | 94 |
| hot | inv_1 | 1 | 318 | 45 |
| hot | fanout chains | 1 | 1 | 39 |

### 2.3 Constraint histories

Recovery and removal of dfrtn_1, the latch's D and the clock gate's GATE run from two histories (README, section on constraints). The second history costs two or three runs at every entry, where it is run at the ends of the first one's search, and a warm-started search where an outcome differs there. The table gives the transient runs of the three cells before (sweeps 20261221T144451Z-41d362 at nominal and 20261221T135547Z-10833a at low_vdd) and with both histories (sweeps 20261222T025815Z-5d0305 and 20261222T025810Z-96b4cd, commit 1c47110, eight workers each, the two sweeps side by side on eight cores). The other three cells made the same counts as before. The seconds are those of the checks that gained a history, from the sweep's log, each job sharing the machine with fifteen others for the first minutes.

| corner | cell | runs before | runs after | searches with a second history | checks that gained a history (s) |
|---|---|---|---|---|---|
| nominal | dfrtn_1 | 1,239 | 1,380 | 17 of 18 | 24 |
| nominal | dlxtn_1 | 601 | 858 | 33 of 36 | 37 |
| nominal | dlclkp_4 | 496 | 767 | 35 of 36 | 61 |
| low_vdd | dfrtn_1 | 1,365 | 1,570 | 18 of 18 | 127 |
| low_vdd | dlxtn_1 | 692 | 1,034 | 36 of 36 | 168 |
| low_vdd | dlclkp_4 | 620 | 1,001 | 35 of 36 | 246 |

At nominal the six cells made 5,026 constraint runs for 571 searches (8.80 a search, the runs at the first history's ends included), against 4,357 for 486 before, and at low_vdd 5,888 for 575 (10.24), against 4,960 for 486. The 669 added runs at nominal took about a minute of one core in all, and the 342 added runs of dlxtn_1 at low_vdd, the only cell of the CI sample there that gained a history, about 80 s. A second history was searched in full at almost every entry, because the two histories' outcomes differ at the first one's ends wherever their boundaries lie more than the search's resolution apart, even where the first history gives the larger value and is written.

sdfxtp_2's D, SCD and SCE setup and hold gained a second history, `toggled` (README, section on constraints; reports/constraints_histories.md, section 6). In sweeps 20261222T230457Z-e8135f (nominal) and 20261222T230457Z-7d46a7 (low_vdd), four workers each, side by side on eight cores with four processes of convergence studies beside them, sdfxtp_2 made 3,478 runs at nominal and 3,927 at low_vdd, against 2,342 and 2,475 in sweeps 20261222T210917Z-5c61d1 and -86bca5 before; its constraint tables made 3,002 and 3,455 of them. Of its 216 first-history searches at each corner, 128 at nominal and 153 at low_vdd were followed by a full search of the toggled history, again because the two boundaries lie more than the search's resolution apart even where the clocked one is larger. The other five cells made the same counts as before. Over the six cells the constraint tables made 6,124 runs for 700 searches at nominal (8.75 a search) and 7,336 for 728 at low_vdd (10.08).

### 2.4 Converged constraint settings at nominal

With the settings that the study of section 1.1 chose for nominal (`reltol=1e-5 trtol=1` at 5 ps), the six cells were swept again on eight workers (sweep 20261222T052315Z-ad096d, commit 0bba0c2, the machine otherwise idle). The next table gives each job's constraint runs and searches, the seconds of its checks from the sweep's log, and the job's wall time. The counts are committed in reports/runs_nominal.csv.

| job | transient runs | constraint runs | searches | runs a search | checks (s) | s a run | job (s) |
|---|---|---|---|---|---|---|---|
| dfxtp_1 | 558 | 457 | 48 | 9.52 | 117 | 0.256 | 179 |
| dfxtp_4 | 561 | 460 | 48 | 9.58 | 160 | 0.348 | 233 |
| dfrtn_1 | 1,368 | 880 | 95 | 9.26 | 257 | 0.292 | 448 |
| sdfxtp_2 | 2,258 | 1,866 | 228 | 8.18 | 691 | 0.370 | 998 |
| dlxtn_1 | 858 | 662 | 75 | 8.83 | 106 | 0.160 | 162 |
| dlclkp_4 | 766 | 663 | 78 | 8.50 | 149 | 0.225 | 185 |

The six cells made 4,988 constraint runs for 572 searches (8.72 a search), against 5,026 for 571 in sweep 20261222T025815Z-5d0305 with the settings before, so the counts barely moved and the cost is the time a run: 1,480 s of checks, 0.297 s a run, against 484 s for 4,450 runs (0.109 s a run) in the warm sweep of section 2. The sweep took 1,000 s, set by sdfxtp_2 (592 s in that warm sweep).

Against the sample library of commit d455850 (sweep 20261221T144451Z-41d362, one history and the settings before), `python -m cornereffort.compare --entries` moves 233 of the 339 constraint entries by 0.5 ps or more, and 234 against the sample of sweep 20261222T025815Z-5d0305, which differs from it by the histories alone. The next table sums the moves against d455850 by cell and kind of check. Every entry is listed in reports/constraint_settings_nominal.txt.

| cell | checks | entries | moved 0.5 ps or more | largest rise (ps) | largest fall (ps) |
|---|---|---|---|---|---|
| dfxtp_1 | setup | 18 | 13 | +1.65 | -1.42 |
| dfxtp_1 | hold | 18 | 15 | +3.89 | -1.73 |
| dfxtp_1 | pulse width | 6 | 3 | +1.74 | -0.84 |
| dfxtp_4 | setup | 18 | 13 | +1.54 | -1.71 |
| dfxtp_4 | hold | 18 | 13 | +3.80 | -1.62 |
| dfxtp_4 | pulse width | 6 | 2 | +1.30 | -0.69 |
| dfrtn_1 | setup, recovery | 27 | 20 | +7.87 | -1.09 |
| dfrtn_1 | hold, removal | 27 | 16 | +4.51 | -0.95 |
| dfrtn_1 | pulse width | 9 | 4 | +0.73 | -0.52 |
| sdfxtp_2 | setup | 54 | 35 | +0.98 | -2.01 |
| sdfxtp_2 | hold | 54 | 42 | +3.76 | -1.21 |
| sdfxtp_2 | pulse width | 6 | 2 | +0.78 | -0.34 |
| dlxtn_1 | setup | 18 | 16 | +6.71 | -2.00 |
| dlxtn_1 | hold | 18 | 12 | +3.44 | -0.93 |
| dlxtn_1 | pulse width | 3 | 2 | +0.90 | -0.32 |
| dlclkp_4 | setup | 18 | 12 | +4.18 | -1.69 |
| dlclkp_4 | hold | 18 | 14 | +3.47 | -0.71 |
| dlclkp_4 | pulse width | 3 | 0 | +0.00 | -0.28 |

The holds rose by up to 4.5 ps, as the study's differences of the settings before foretold, and the setups moved both ways. The largest rises of the dfrtn_1 recovery (7.87 ps) and of the latch's and clock gate's setups (6.71 and 4.18 ps) are mostly the clocked history: against the sample of 5d0305 they are 2.91, 0.88 and 0.22 ps. At the latch entry of design review H7, D at (1.5, 0.01) ns, the written values are below.

| entry | d455850 (ps) | 5d0305, two histories (ps) | ad096d, the new settings (ps) | study reference (ps) |
|---|---|---|---|---|
| setup_rising rise_constraint | 12.99 | 18.27 | 15.08 | 14.84 (clocked), 9.91 (dc) |
| hold_rising rise_constraint | -2.78 | -2.78 | +0.14 | +0.35 (dc), -4.23 (clocked) |

The written hold now takes the dc history, which the settings before had put 3.2 ps low, and the setup the clocked one.

### 2.5 The watch at low_vdd

Sweep 20261222T181450Z-73ad89 (commit 51d2cbb, eight workers, a nominal sweep on four workers beside it from its twelfth minute) characterised the six cells at low_vdd with the 400 ns watch in 1,220 s. Its run counts equal those of sweep 20261222T025810Z-96b4cd but for dlclkp_4 (997 against 1,001): 5,884 constraint runs for 575 searches. The checks with a watch took 717 s (dlxtn_1 D hold_rising, 432 runs), 620 s (dfrtn_1 RESET_B removal_falling, 235 runs), 533 and 539 s (dlclkp_4 GATE setup_rising and hold_rising, 361 and 446 runs, of which the searches of setup_rising rise have no watch) and 123 s (dlclkp_4 CLK min_pulse_width, 87 runs). The jobs took 1,219 s (dlclkp_4, now the sweep's wall time), 1,135 s (sdfxtp_2), 1,099 s (dfrtn_1) and 845 s (dlxtn_1). Against the sample before, 27 entries moved by 0.5 ps or more, all holds that must not move: every entry of dlclkp_4 GATE hold_rising rise, by 18.6 to 39.1 ps, and of dlxtn_1 D hold_rising, by 2.0 to 25.7 ps, each later (reports/constraint_watch_low_vdd.txt). Every delay, slew, capacitance, effort and kit-shift figure is the same but for the run ids. The nominal sweep 20261222T182632Z-148b60 with no watch wrote a library whose body is byte for byte the committed nominal sample's.

## 3. CI wall time

`.ci/run` was run on clean clones of main with an empty HOME and the whole run held to two cores (`taskset`), so the sweep ran two workers. The first two rows are runs of the two-cell sample with five planted faults, the third the six-cell sample with six, the fourth the six cells with their constraints, and the last adds dfxtp_1 at low_vdd and hot.

| commit | cells | sweep | faults check | whole `.ci/run` |
|---|---|---|---|---|
| 7d927d8 | dfxtp_1, dfxtp_4 | 253 s (sweep 20261220T031433Z-34b199) | 288 s | 9 min 45 s |
| 9b962c7 | dfxtp_1, dfxtp_4 | 245 s (sweep 20261220T031627Z-e2bb71) | 279 s | 9 min 27 s |
| 10b7398 | the six cells | 1,340 s (sweep 20261220T092248Z-68e5a1) | 454 s | 31 min 8 s |
| 7ae6f25 | the six cells with constraints | 1,711 s (sweep 20261220T131516Z-6083f3) | 316 s | 35 min 7 s |
| 06a6e73 | the six cells with constraints; dfxtp_1 at low_vdd and hot | 1,483 s (sweep 20261220T161504Z-488750) | 320 s | 36 min 46 s |
| cae98b8 | as 06a6e73, with the chains' second simulation at every corner and eight faults | 1,116 s (sweep 20261220T225941Z-bc7171) | 272 s | 28 min 22 s |
| 6b878ea | as cae98b8; long_output_dfxtp_4 sweeps dfxtp_4 with its constraints | 1,177 s (sweep 20261221T023008Z-bcac55) | 307 s | 31 min 34 s |
| ee3c050 | as 6b878ea; every job in a fresh libngspice, constraint searches warm-started | 755 s (sweep 20261221T052230Z-c9e88d) | 320 s | 24 min 23 s |
| d21dd52 | as ee3c050; a dead worker named and the others submitted again, s_ref in the records | 953 s (sweep 20261221T111640Z-ed3728) | 511 s | 34 min 59 s |
| d84b080 | as d21dd52; dfxtp_1 at low_vdd with its constraints, fast data edges, the narrowing's safeguards | 1,113 s (sweep 20261221T150634Z-b5e40e) | 601 s | 45 min 56 s |
| d03f2ed | as d84b080; the low_vdd and hot sweeps side by side | 1,330 s (sweep 20261221T155313Z-06d8f6) | 600 s | 49 min 17 s |
| 83e5a52 | as d03f2ed; the two corners beside signoff's run of the nominal library | 1,073 s (sweep 20261221T163923Z-f8069c) | 941 s, failed | 39 min 37 s, failed |
| 6d6f5d5 | as d84b080 with dlxtn_1 at low_vdd (with its constraints) and hot; the corners' sweeps beside signoff's run of the nominal library, signoff without make's job server | 1,173 s (sweep 20261221T191333Z-d6c101) | 1,123 s | 48 min 26 s |
| 411c08c | as 6d6f5d5; the corners' sweeps and kit-shift check from the start, beside the unit tests, the nominal sweep and signoff's run | 1,547 s (sweep 20261221T200817Z-ce9fbc) | 520 s | 43 min 55 s |
| 8b8e908 | as 411c08c; second.py's planners share their loops, `--max-step` | 1,547 s (sweep 20261221T210243Z-a63536) | 473 s | 44 min 12 s |
| cb44471 | as 8b8e908; recovery and removal of dfrtn_1, the latch's D and the clock gate's GATE from two histories | 726 s (sweep 20261222T031526Z-d48007) | 247 s | 21 min 8 s |
| 92dcede | as cb44471; the converged constraint settings of nominal (`reltol=1e-5 trtol=1` at 5 ps) | 1,287 s (sweep 20261222T054539Z-4a3296) | 309 s | 31 min 31 s |
| d958f07 | as 92dcede; an output that must not move watched 400 ns beyond the settle window at low_vdd | 1,372 s (sweep 20261222T190824Z-5e17e3) | 267 s | 33 min 18 s |
| d22f312 | as d958f07, with the pin capacitance of every state of the other inputs; sdfxtp_2's data checks also from the toggled history | 1,798 s (sweep 20261223T000334Z-b4f45d) | 282 s | 41 min 5 s |

The runs from 6b878ea on were made on the two cores they are budgeted for, so no projection is needed. The two workers' jobs of 6b878ea summed to 3,309 s. sdfxtp_2 (1,465 s, of which about 880 s are constraint searches) started first on one worker and dlclkp_4 followed it, while the other worker ran the fanout chains and the other five cells. The sweep therefore took close to half of the sum. The rest is the virtual environment and unit tests (about a minute), `make verify` and the other checks of `signoff run` (about 90 s). The faults check is shorter than before, although the library now holds constraints, because long_output_dfxtp_4 and short_charge_window sweep their flip-flop again without its constraints (`CHECKS=no`), and the storage cells' delay runs now use a 20 ps step. About 35 minutes is therefore the figure for a 2-core machine, inside the CI budget of 45 minutes.

The run at 06a6e73 adds `make corners`: dfxtp_1 and the control at low_vdd and hot (sweeps 20261220T164555Z-84ee6b, 147 s, and 20261220T164826Z-0cdc86, 95 s), `make verify` at both corners, the kit-shift check at low_vdd (49 s when run alone on this machine) and `signoff run signoff/ci_corners.toml` (25 s of checks), about 5 minutes in all from the low_vdd sweep to the end. The control's 13 by 13 grid added about 75 s to one worker of the nominal sweep, which the sdfxtp_2 worker still outlasts.

The run at cae98b8 adds the second simulation of the fanout chains to `make verify` at each of the three corners, one ngspice process that took 23 s at nominal when run on this machine beside a sweep, and the faults chain_double_fanout and chain_half_fanout, which sweep the chains alone (`make chains`, 48 s and 13 s on this machine, because the doubled chains hold about twice as many inverters) and then run the chains' check. Its sweep was faster than that of 06a6e73 with the same cells, jobs and run counts, and so was its faults check with two faults more, so most of the shorter wall time is the machine's. To plan, the 36 min 46 s of 06a6e73 plus the new steps' own times is the safer figure, still inside 45 minutes.

The run at 6b878ea is the first whose data files record everything that defines them (README, section 4). Its faults check is 35 s longer than that of cae98b8, because long_output_dfxtp_4 now sweeps dfxtp_4 with its constraints (the merge refuses a cell swept without them beside cells swept with them), and because the faults that patch sweep.py or bench.py sweep the control and the chains again, whose records name the changed modules.

The run at ee3c050 is the first with a fresh libngspice for every job and warm-started constraint searches. Its nominal sweep made the same counts as the eight-core sweep 20261221T045125Z-cbd2f2 (4,735 constraint runs against 7,320), and its circuits loaded in 6.4 to 8.9 s each, 59.3 s in all, where the two-core sweep 20261221T043516Z-85ebeb of commit 7d3dd11 spent 237.7 s (section 2.2). The corners' sweeps took 91 s at low_vdd and 58 s at hot (sweeps 20261221T054123Z-bfde74 and 20261221T054318Z-972fd1), against 147 and 95 s at 06a6e73; there too the third job of two workers now loads into a fresh libngspice. Its whole run, 24 min 23 s, is now the figure for a two-core machine, inside the CI budget of 45 minutes. The run was made without CI=true in its environment.

The run at d21dd52 made exactly the committed run counts (reports/runs_nominal.csv) and took 34 min 59 s with CI=true, its sweeps 953 s at nominal, 105 s at low_vdd and 104 s at hot (sweeps 20261221T111640Z-ed3728, 20261221T114228Z-55f54e and 20261221T114453Z-245b95). The machine of that session was slower, not the code. Right after that run, the same `cornereffort sweep --cells dfxtp_1 --corner hot --no-checks --force --jobs 3` was timed twice at commit 35a9fee and twice at d21dd52 on clones with the same netlists, one after another: 91.7 and 88.3 s before the change (sweeps 20261221T115255Z-ce0b0f and 20261221T115558Z-baee7c) and 94.5 and 89.5 s after it (sweeps 20261221T115120Z-b304ea and 20261221T115428Z-1fe0c2), with dfxtp_1's job alone 86.7 to 92.9 s, where the whole hot sweep of ee3c050, that job included, took 58 s. An earlier run at commit 2bee8db, whose code is the same, took 37 min 30 s (sweep 20261221T103627Z-25ff7a, 987 s) while tests ran in loops on three other cores. 34 min 59 s is therefore the figure for a two-core machine of this speed, inside the CI budget of 45 minutes.

The run at d84b080 is the first whose low_vdd sweep carries dfxtp_1's constraints, with that corner's own constraint settings (section 1.1). Its low_vdd sweep took 460 s (sweep 20261221T153658Z-c78ca1), where it had taken about 105 s without them: dfxtp_1's one job made 634 runs, 533 of them in 48 constraint searches, while the other worker finished the control and the chains and then stood idle. The hot sweep after it took 112 s (sweep 20261221T154512Z-eb544b). The nominal sweep took 1,113 s against 953 s at d21dd52, with 1.6% fewer runs (5,739 against 5,832, the control's 318 aside). Each clock-to-output run now holds two fast data edges in place of two at the clock's slew, but the runs of sdfxtp_2 CLK:Q when !SCE at the seven index slews and the fourth load took 29,784 time points with the new bench against 29,553 with that of commit a65913d (+0.8%, run one after the other beside a CI run), so the data edges explain little of it. The speed of the machine at the two times was not compared. The whole run, 45 min 56 s, was over the budget of 45 minutes, so commit d03f2ed ran the low_vdd and the hot corner side by side, for the hot corner's sweep, library and checks to fill the idle worker.

The run at d03f2ed took 49 min 17 s. Its nominal sweep, the same code and counts as at d84b080, took 1,330 s against 1,113 s, so the machine simulated about a fifth more slowly than an hour before. The side-by-side corners saved nothing: the low_vdd sweep took 605 s beside the hot one (sweep 20261221T162708Z-e0d1d4), against 460 s alone, because dfxtp_1's job at low_vdd is the longest part of the step and the hot sweep took a share of its core. Signoff's run of the nominal library, on the other hand, leaves a core idle for minutes (its fault builds sweep one cell at a time), so commit 83e5a52 ran the two corners beside it (`make -j3 signoff corner-low_vdd corner-hot`).

That run failed after 39 min 37 s. signoff's faults check inherited make's job server through MAKEFLAGS, so the fault build `make sweep lib CELLS=dfxtp_4` wrote dfxtp_4's library from the old data while the patched netlist was still being swept, and long_output_dfxtp_4 was not caught ("no item of arcs went from pass to fail"). Both changes to the order of `make test` were taken back, so CI runs as at d84b080: the corners one after the other, after signoff's run of the nominal library. On two cores that is 45 min 56 s at the speed of the d84b080 run and about 49 minutes at that of the d03f2ed run, over the budget of 45 minutes (open:ci/budget). dfxtp_1's constraints at low_vdd add about 6 minutes, and the one job that holds them leaves the other worker idle for most of that time, which a split of a cell's constraint searches over free workers (open:sweep/split) would use.

The run at 6d6f5d5 adds dlxtn_1 to the CI sample at low_vdd, with its constraints, and at hot, so that a latch and its second simulation run at the shifted corner on every landing, and the unit tests of the second simulation's latch, clock gate and clear (about 75 s, seven ngspice processes). `make signoff` now runs `signoff run` with make's variables removed (design review C27), so the corners' sweeps ran beside signoff's run of the nominal library as a background job of the recipe. All faults were caught, and the run took 48 min 26 s. Beside the corners signoff's faults check took 1,123 s and its arcs check 89 s, against about 600 s and 42 s alone, and the low_vdd sweep took 1,042 s (sweep 20261221T193352Z-9bac54) against about 460 s alone, so the two shared both cores for 22 minutes while the unit tests had left one core idle for four.

The run at 411c08c starts the corners' sweeps and their kit-shift check at once, in the background, and runs the unit tests, the nominal sweep, `make lib verify` and signoff's run of the nominal library in the foreground. The unit tests took 414 s beside the low_vdd sweep (239 s alone), the nominal sweep 1,547 s, and the background job finished after about 30 minutes (low_vdd sweep 20261221T200122Z-299ed7, 907 s; hot sweep 20261221T201755Z-24fb6b, 275 s), before the nominal sweep. signoff's run of the nominal library then had both cores: faults 520 s, arcs 42 s. The whole run took 43 min 55 s on two cores, inside the budget of 45 minutes by a minute; a machine a fifth slower, as at d03f2ed, would take it over. Its low_vdd kit-shift check of dfxtp_1, dlxtn_1 and the control pooled 12.20% and passed. open:ci/budget left signoff/pending with this run.

The run at 8b8e908, the same arrangement, took 44 min 12 s: the unit tests 488 s beside the low_vdd sweep (20261221T205433Z-4b542d, 1,061 s), the nominal sweep 1,547 s, the hot sweep 317 s (20261221T211339Z-e6caef), signoff's faults check 473 s and its arcs check 38 s. Two runs within 17 s of each other put the figure for a two-core machine of this speed at 44 minutes.

The run at cb44471 adds the second constraint history of dfrtn_1, dlxtn_1 and dlclkp_4 (section 2.3). It took 21 min 8 s with CI=true and an empty HOME on cores 0 and 1, while the six-cell low_vdd sweep, the history study and `signoff run signoff/cornereffort.toml` ran on the other six cores for most of it. Its nominal sweep made the committed counts (reports/runs_nominal.csv), the unit tests took 215 s beside the low_vdd sweep 20261222T031149Z-f04e3e (415 s), and the hot sweep took 136 s (20261222T031919Z-4e56ba). The machine was faster than that of the runs above. The speed probe of the architecture's budget, `cornereffort sweep --cells dfxtp_1 --corner hot --no-checks --force --jobs 3` on the same two cores, took 70.4 s just before the run (sweep 20261222T031011Z-3bd195, the other six cores busy with the two six-cell sweeps) and 64.6 and 53.6 s just after it (sweeps 20261222T033322Z-292be9 and 20261222T033426Z-423eeb, the other cores idle). Scaled to a probe of 90 s the run takes 27.0 to 35.5 minutes, and the smallest probe gives the largest figure, 35.5 minutes, inside the budget of 45.

The run at 92dcede adds the converged constraint settings of nominal (section 1.1). It took 31 min 31 s with CI=true and an empty HOME on cores 0 and 1, the other six cores idle but for two probes. Its nominal sweep made the committed counts and took 1,287 s, against 726 s at cb44471; the constraint checks took 1,448 of the 2,437 s of the two workers' jobs (59%), 4,988 runs for 572 searches, and sdfxtp_2 alone 1,171 s. The low_vdd and hot sweeps (20261222T054202Z-5bd8e9 and 20261222T055012Z-86efb4) took 450 and 148 s beside it, and signoff's faults check 309 s. The speed probe, run beside it on the free cores, took 44.1 and 54.4 s by the sweep's clock (sweeps 20261222T054507Z-8f795c during the unit tests and 20261222T055530Z-bea3e9 during the nominal sweep; 44.7 and 55.0 s with the interpreter's start). Scaled to a probe of 90 s the run takes 51.5 to 63.5 minutes, past the budget of 45, which stands in signoff/pending (open:ci/budget) with the constraint runs' share. No check or sample was cut for it; fewer runs a search (open:search/runs_per_search) is the saving that the architecture plans.

The run at d958f07 adds the 400 ns watch of an output that must not move at low_vdd (section 1.1). It took 33 min 18 s with CI=true and an empty HOME on cores 0 and 1. Its nominal sweep made the committed counts (4,988 constraint runs for 572 searches) and took 1,372 s; the constraint checks took 1,696 of the 2,622 s of the two workers' cell jobs (65%). The low_vdd sweep beside it (20261222T190329Z-96942f) took 1,435 s against 450 s at 92dcede: dlxtn_1's job took 1,414 s, of which its D hold took 1,194 s for 432 runs, where a watched run lasts about 400 ns more than one within the settle window. The hot sweep took 115 s (20261222T192751Z-47f081) and signoff's faults check 267 s. The speed probe, run beside it on cores 2 to 4, took 44.0 and 43.6 s during the unit tests (sweep 20261222T190348Z-3b1bfe, 43.5 s by the sweep's clock, and the one after it) and 49.3 s during the nominal sweep (20261222T191557Z-f4ab35), with the interpreter's start. Scaled to a probe of 90 s the run takes 60.8 to 68.7 minutes, past the budget of 45 (open:ci/budget).

The run at d22f312 adds sdfxtp_2's toggled history (README, section on constraints); the pin capacitance of every state of the other inputs came before it, at 58078ab, whose run took 35 min 27 s. It took 41 min 5 s with CI=true and an empty HOME on cores 0 and 1. Its nominal sweep made the committed counts and took 1,798 s, the length of sdfxtp_2's job on one worker (1,797 s, 3,478 runs, its constraint checks 1,198 s); the constraint checks took 2,048 of the 3,203 s of the two workers' cell jobs (64%). The low_vdd sweep beside it (20261222T235810Z-c9006b) took 1,082 s, of which dlxtn_1's watched D hold took 808 s, and the hot sweep 118 s (20261223T001624Z-3541d2); signoff's faults check took 282 s. The speed probe, run beside it on cores 2, 3 and 6, took 44.5 s during the unit tests (sweep 20261222T235908Z-76604b), 55.5 s during the sweeps (20261223T000720Z-77685f) and 44.1 s at the end of the nominal sweep (20261223T003750Z-b1c7f5), with the interpreter's start. Scaled to a probe of 90 s the run takes 66.6 to 83.8 minutes, past the budget of 45 (open:ci/budget).

## 4. The two commands on eight cores

The README's two commands were timed on clean clones of main with an empty HOME and all eight cores. `make` took 951 s (commit 9e05eef, sweep 20261221T012138Z-452c5d, 928 s of it the sweep), and `make test` took 1,505 s (commit a85e447, sweeps 20261221T020332Z-714085 at nominal, 924 s, 20261221T022209Z-355790 at low_vdd and 20261221T022438Z-ba02d0 at hot), with a unit-test run of about a minute beside it. Both sweeps are set by sdfxtp_2, whose constraint searches run on one worker. After the warm start, `cornereffort sweep --cells dfxtp_1,dfxtp_4,dfrtn_1,sdfxtp_2,dlxtn_1,dlclkp_4 --corner nominal` took 662 s on eight cores (sweep 20261221T045125Z-cbd2f2, commit d1d5def), and 593 s once a side state's search started from another state's value (sweep 20261221T054918Z-d81f9f, commit 32a5253), against the 928 s above; the two commands were not timed whole on eight cores since.
