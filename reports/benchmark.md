# Benchmark

The figures below were measured on this project's development machine (8 cores) and, for CI, on the same machine with the run held to two cores by `taskset -c 0,1`. Every figure names the run or command that made it.

## 1. Time-step study

The maximum time step is chosen once by `python -m cornereffort.timestep`, which runs six points of each cell (the four grid corners, the second load at the smallest slew and the grid's middle) at every step and halves the step. A step is accepted when halving it, and every smaller step, moves no delay or transition by more than 0.1 ps. The table gives the run with the settings now in cornereffort/bench.py (`method=gear reltol=1e-5 trtol=0.05`) at nominal.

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
| inv_1 | 40 | 20 | 0.252 | slew 1.5 ns, load 181 fF, rise transition | 0.06 |
| inv_1 | 20 | 10 | 0.103 | slew 1.5 ns, load 181 fF, fall transition | 0.06 |
| inv_1 | 10 | 5 | 0.172 | slew 1.5 ns, load 0.5 fF, fall transition | 0.06 |
| inv_1 | 5 | 2.5 | 0.054 | slew 1.5 ns, load 0.5 fF, fall transition | 0.09 |

The chosen maximum step is therefore 5 ps. The inverter's slowest input with the smallest load sets it, and the flip-flops alone would allow 20 ps.

The tolerances were chosen in the same way. With ngspice's defaults (`method=gear` alone) halving a 10 ps step still moved small-load output slews by 5.6 ps, and at 1.25 ps by 0.14 ps, and the first `signoff run` of a library swept that way found a dfxtp_4 rise slew 2 ps (5.6%) from its own simulation. The sets `reltol=1e-4 trtol=0.05`, `reltol=3e-5 trtol=0.1` and `reltol=1e-5 trtol=0.15` also reach 0.1 ps only at 5 ps. `reltol=1e-5 trtol=0.05` was kept because its changes at 5 ps are the smallest (0.054 ps at most).

## 2. Runs and loads per cell

The counts below come from sweep 20261220T090211Z-12684c at nominal and are committed in reports/runs_nominal.csv, against which `make verify` checks every CI sweep (no change of load count, at most 10% more runs). A timing group that leaves side inputs free runs one transient per side state at every point (four for the dfrtn_1 clear, two for each sdfxtp_2 group).

| job | circuit loads | transient runs | runs by measurement | wall time (s) |
|---|---|---|---|---|
| dfxtp_1 | 1 | 101 | 2 window calibration, 49 grid, 36 unseen, 6 capacitance, 8 saturation | 186 |
| dfxtp_4 | 1 | 101 | 2 window calibration, 49 grid, 36 unseen, 6 capacitance, 8 saturation | 205 |
| dfrtn_1 | 1 | 488 | CLK_N:Q 87 (2, 49, 36), RESET_B:Q 348 (8, 196, 144) over four side states, 9 capacitance, 44 saturation | 577 |
| sdfxtp_2 | 1 | 392 | two groups of 174 (4, 98, 72) over two side states each, 12 capacitance, 32 saturation | 841 |
| dlxtn_1 | 1 | 196 | GATE_N:Q 87, D:Q 87, 6 capacitance, 16 saturation | 200 |
| dlclkp_4 | 1 | 103 | 2 window calibration, 49 grid, 36 unseen, 6 capacitance, 10 saturation | 84 |
| inv_1 (control, first sweep of a corner) | 1 | 87 | 2 window calibration, 49 grid, 36 unseen | 47 |
| fanout chains | 1 | 1 | six chains of inv_1 in one circuit, one transient | 41 |

Loading a flip-flop's circuit (models, extracted netlist, sources) takes 11 to 12 s. The sweep ran seven workers on eight cores, so the wall times are those of one worker each, and the whole sweep took 842 s, set by sdfxtp_2. A grid point of sdfxtp_2 took 2.4 s a run, against 1.8 s for dfxtp_1 in the same sweep (the scan multiplexer adds devices, and the machine was fully loaded), and an inverter point 0.12 s. In the earlier sweep 20261220T024925Z-d83446, with four workers on eight otherwise idle cores, a dfxtp_1 grid point took 1.29 s.

At low_vdd (sweep 20261220T025843Z-010b3a) the same runs of dfxtp_1 took 318 s, because every window is about five times longer.

## 3. CI wall time

`.ci/run` was run on clean clones of main with an empty HOME and the whole run held to two cores (`taskset`), so the sweep ran two workers. The first two rows are runs of the two-cell sample with five planted faults, and the last row is the six-cell sample with six.

| commit | cells | sweep | faults check | whole `.ci/run` |
|---|---|---|---|---|
| 7d927d8 | dfxtp_1, dfxtp_4 | 253 s (sweep 20261220T031433Z-34b199) | 288 s | 9 min 45 s |
| 9b962c7 | dfxtp_1, dfxtp_4 | 245 s (sweep 20261220T031627Z-e2bb71) | 279 s | 9 min 27 s |
| 10b7398 | the six cells | 1,340 s (sweep 20261220T092248Z-68e5a1) | 454 s | 31 min 8 s |

The rest of the time is the virtual environment and unit tests (under a minute), `make verify` and the other checks of `signoff run` (about 80 s for the six cells). The faults check is long because long_output_dfxtp_4 and short_charge_window each sweep a flip-flop again in their copy. In the six-cell sweep the two workers' jobs summed to 2,565 s, so the sweep's 1,340 s is close to half of that, and sdfxtp_2 (986 s) was the longest job. About 31 minutes is therefore the figure for a 2-core machine, inside the CI budget of 45 minutes.
