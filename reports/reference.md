# Kit reference per corner

The medians below compare the project's extracted-netlist tables with the kit's shipped tables of the same corner, pooled over cell_rise, cell_fall, rise_transition and fall_transition (196 entries per cell). The control inverter sky130_fd_sc_hd__inv_1 (A to Y) is characterised by the same sweep and deck at every corner, so a corner whose shipped tables disagree with the kit's own device models can be told apart from a fault of the method.

## 1. Runs

The table lists the runs that made the figures. Each is a `cornereffort sweep` of `.ci/run` on a clean clone of main at commit 06a6e73, on the extracted netlists, with the simulator settings of reports/benchmark.md.

| corner | kit Liberty | run |
|---|---|---|
| low_vdd | ss_n40C_1v28 | 20261220T164555Z-84ee6b (dfxtp_1, inv_1, fanout chains; no constraints) |
| nominal | tt_025C_1v80 | 20261220T161504Z-488750 (the six cells with their constraints, inv_1, fanout chains) |
| hot | tt_100C_1v80 | 20261220T164826Z-0cdc86 (dfxtp_1, inv_1, fanout chains; no constraints) |

## 2. dfxtp_1 and the control at every corner

signoff's reference check judges nominal and hot at 10%. The locked limits mark low_vdd `unlike_kit`, so there the project's kit-shift check (`make kit-shift CONFIG=signoff/ci_corners.toml`) judges the corner by its three rules. The medians of the next table are computed by `cornereffort.verify` from the written libraries (build/lib/extracted/CORNER/). At nominal and hot the same figure from signoff's report of that run agrees to 0.0001 (5.0846% and 4.2869%), which `make signoff` checks on every CI run.

| corner | dfxtp_1 | control inv_1 | pooled median | rule or bar | verdict |
|---|---|---|---|---|---|
| low_vdd | 16.01% | 32.85% | 16.01% (dfxtp_1 alone) | control above 10%, pool at most 20% | both rules met |
| nominal | 5.08% | 8.70% | | 10% (signoff) | met |
| hot | 4.29% | 8.12% | | 10% (signoff) | met |

The second simulation (cornereffort/decks/second.sp) re-ran each library at 20 random off-grid points of its arc, both output edges, so 80 values a cell. At low_vdd it is the third kit-shift rule and ran in CI. At nominal and hot it was run on the same libraries with `python -m cornereffort.second`, and no rule asks for it there. The table gives the largest relative error of each cell and the value nearest its bound of 5% or 2 ps.

| corner | cell | largest error | nearest its bound | verdict |
|---|---|---|---|---|
| low_vdd | dfxtp_1 | -1.35% (-44.62 ps, cell_rise at 3.545 ns, 0.94 fF) | the same, 0.27 of its bound | met |
| low_vdd | inv_1 | +1.67% (+8.66 ps, rise_transition at 2.651 ns, 5.36 fF) | the same, 0.33 of its bound | met |
| nominal | dfxtp_1 | -1.55% (-7.35 ps, cell_rise at 1.137 ns, 1.0 fF) | the same, 0.31 of its bound | met |
| nominal | inv_1 | -0.76 ps on a 1.5 ps delay (cell_fall at 1.159 ns, 0.54 fF) | the same, 0.38 of its bound | met |
| hot | dfxtp_1 | -1.37% (-6.28 ps, cell_rise at 1.137 ns, 1.0 fF) | the same, 0.27 of its bound | met |
| hot | inv_1 | -0.58 ps on a 12 ps delay (cell_fall at 1.159 ns, 0.54 fF) | the same, 0.29 of its bound | met |

The control's grid holds the kit's index points and every interval's geometric midpoint (13 by 13). On the kit's 7 by 7 grid the inverter's tables missed the second simulation between index points, by up to 7.3% (cell_fall at nominal) and 6.6% (rise_transition at low_vdd), while dfxtp_1 on the kit's grid stays within 1.6%. The inverter's fall delay at large input slews and small loads lies near zero, so its relative error there is large and the 2 ps floor of the bound applies.

## 3. The six cells at nominal

At nominal the CI sample is judged by `signoff run signoff/ci.toml` in every CI run. In the run above the six cells pool to a median of 4.818% over 1,666 entries, the figure signoff printed and the one that `make signoff` recomputes from the merged library. The table below gives each cell's median from signoff's models/reference.nominal.csv of sweep 20261220T090211Z-12684c, an earlier run of the same method at a 5 ps step. `make verify` prints the same per-cell figures, to the second decimal, for the CI run, except dfxtp_1 (5.08%), dfxtp_4 (3.42%) and dlclkp_4 (4.21%).

| cell | arcs compared | entries | median |
|---|---|---|---|
| dfxtp_1 | CLK to Q | 196 | 5.09% |
| dfxtp_4 | CLK to Q | 196 | 3.44% |
| dfrtn_1 | CLK_N to Q, RESET_B to Q (fall only) | 294 | 7.46% |
| sdfxtp_2 | CLK to Q when !SCE, CLK to Q when SCE | 392 | 3.35% |
| dlxtn_1 | GATE_N to Q, D to Q | 392 | 7.75% |
| dlclkp_4 | CLK to GCLK | 196 | 4.20% |
| inv_1 (control) | A to Y | 196 | 8.70% |

Sweep 20261220T124112Z-12d0d3 also compared the constraints, which signoff's reference check prints but does not judge, because characterisers define them differently. Over 339 entries the median is 13.85% from the kit's. Setup and hold lie a median of 17 to 39 ps from the kit's (at most 118 ps), recovery 21 ps and removal 44 ps. The pulse widths differ most, by up to 2.1 ns, because the kit's widths at slews of 0.5 and 1.5 ns equal the full ramp, while the project writes the least pulse that passes (doc/design_review.rst, C12).

The kit's RESET_B to Q group of dfrtn_1 also holds cell_rise and rise_transition tables, which a clear cannot produce. The project writes only the falling tables, so those kit tables are not compared. Both timing groups of sdfxtp_2 are compared with the kit's single CLK to Q group, which has no `when`.

## 4. Reading

At low_vdd the control inverter, a cell with no sequential behaviour and the smallest netlist, lies twice as far from the kit's table as dfxtp_1 does, while the second simulation, which shares no code with the sweep, agrees with both libraries within 1.7%. The miss therefore follows the corner's shipped tables and not the flip-flop's measurement. That run held dfxtp_1 alone at low_vdd; section 5 gives the six cells there, where the second simulation agrees with every cell within 2.6%. The other cells at hot, and every constraint there, are not characterised yet (open:corner/hot). The plain netlist mode is not built, so its medians are not measured here.

## 5. The six cells at low_vdd

Sweep 20261221T184127Z-f88340 (the simulating modules of commit b28e443, unchanged since) swept the six cells at low_vdd with their constraints and wrote a merged library equal to lib/samples/cornereffort_low_vdd.lib (sweep 20261221T135547Z-10833a) in every figure. `make kit-shift CONFIG=signoff/cornereffort.toml` judged it by the three rules of the kit-shift check and wrote reports/kitshift_low_vdd.csv and reports/second_low_vdd.csv. The second simulation ran 20 off-grid points of every arc, every side state that the arc's group allows, with one deck for each kind of arc: flip-flop, latch, clock gate, clear and combinational. The table gives each cell's median against the kit, the largest relative error of the second simulation and the value nearest its bound of 5% or 2 ps, here the same value in every cell.

| cell | entries | kit median | second-simulation values | largest error, nearest its bound | share of the bound |
|---|---|---|---|---|---|
| dfxtp_1 | 196 | 16.01% | 80 | -0.96% (-31.89 ps, CLK:Q cell_rise at 3.545 ns, 0.94 fF) | 0.19 |
| dfxtp_4 | 196 | 9.86% | 80 | +1.10% (+4.97 ps, CLK:Q fall_transition at 0.016 ns, 159.8 fF) | 0.22 |
| dfrtn_1 | 294 | 22.13% | 120 | +2.59% (+19.34 ps, RESET_B:Q fall_transition at 0.011 ns, 78.2 fF) | 0.52 |
| sdfxtp_2 | 392 | 8.01% | 160 | -1.00% (-32.08 ps, CLK:Q when !SCE cell_rise at 2.927 ns, 6.67 fF) | 0.20 |
| dlxtn_1 | 392 | 11.42% | 160 | +0.74% (+1.99 ps, GATE_N:Q fall_transition at 0.017 ns, 26.3 fF) | 0.15 |
| dlclkp_4 | 196 | 21.06% | 80 | -1.33% (-33.87 ps, CLK:GCLK cell_rise at 3.236 ns, 52.2 fF) | 0.27 |
| inv_1 (control) | 196 | 32.85% | 80 | +1.54% (+2.81 ps, A:Y fall_transition at 0.501 ns, 16.9 fF) | 0.31 |

The six cells pool to a median of 12.48% over 1,666 entries, against the bound of 20%, and the control's 32.85% stays above the reference bar of 10%, so all three rules hold and every cell stays in the library. dfrtn_1 and dlclkp_4 lie more than 20% from the kit's tables and within 2.6% of the second simulation, so their distance is that of the corner's shipped tables, as the control's is. The dfrtn_1 clear's fall transition at the smallest slew and a large load is the value nearest its bound: the library takes the slowest of the four levels of CLK_N and D from the sweep, and the second simulation its own slowest, here CLK_N low.

`signoff run signoff/cornereffort.toml` on the same libraries (nominal from sweep 20261221T184127Z-6ed0ac, equal to lib/samples/cornereffort_nominal.lib in every figure) ended SIGNOFF OPEN: lock, rebuilt (both samples), logic (12 items), arcs (256 items, the constraints of both corners at one grid point each) and reference (nominal) passed, and liberty failed only at hot/present, which stands in signoff/pending because hot has no library in that configuration yet. `make signoff CONFIG=signoff/cornereffort.toml` recomputed signoff's pooled median at nominal, 4.8230% over 1,666 entries, to the fourth decimal.
