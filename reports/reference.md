# Kit reference per corner

The medians below compare the project's extracted-netlist tables with the kit's shipped tables of the same corner, pooled over cell_rise, cell_fall, rise_transition and fall_transition (196 entries per cell). The control inverter sky130_fd_sc_hd__inv_1 (A to Y) is characterised by the same sweep and deck at every corner, so a corner whose shipped tables disagree with the kit's own device models can be told apart from a fault of the method.

## 1. Runs

The table lists the runs that made the figures. Each is a `cornereffort sweep` of this repository on the extracted netlists, with the simulator settings of reports/benchmark.md.

| corner | kit Liberty | run |
|---|---|---|
| low_vdd | ss_n40C_1v28 | 20261220T025843Z-010b3a (dfxtp_1, inv_1, fanout chains) |
| nominal | tt_025C_1v80 | 20261220T090211Z-12684c (the six cells, inv_1, fanout chains); earlier 20261220T024925Z-d83446 (dfxtp_1, dfxtp_4, inv_1) |
| hot | tt_100C_1v80 | 20261220T025843Z-42f85d (dfxtp_1, inv_1, fanout chains) |

## 2. Medians

The cells' medians are signoff's reference figures (`signoff run` with `--only reference,arcs` on a configuration that included signoff/cornereffort.limits.toml and the per-cell libraries of dfxtp_1 at the three corners). The control's median is the project's own (cornereffort.verify.kit_median_pct). Applied to the same dfxtp_1 data, that function gives 16.005%, 5.0895% and 4.293%, the figures signoff printed, so both columns use one definition. The arcs check passed at all three corners in that run.

| corner | dfxtp_1 | dfxtp_4 | control inv_1 | bar | verdict |
|---|---|---|---|---|---|
| low_vdd | 16.0% | not run | 32.8% | 10% | misses; the control misses by more than the cell |
| nominal | 5.1% | see CI | 8.7% | 10% | met |
| hot | 4.3% | not run | 8.1% | 10% | met for dfxtp_1 |

At nominal the CI sample is judged by `signoff run signoff/ci.toml` in every CI run. For sweep 20261220T090211Z-12684c the six cells pool to a median of 4.816% over 1,666 entries, read from signoff's models/reference.nominal.csv of that run. The table below gives each cell's median from the same file. The project's `make verify` prints the same per-cell figures (cornereffort.verify.kit_median_pct), to the second decimal.

| cell | arcs compared | entries | median |
|---|---|---|---|
| dfxtp_1 | CLK to Q | 196 | 5.09% |
| dfxtp_4 | CLK to Q | 196 | 3.44% |
| dfrtn_1 | CLK_N to Q, RESET_B to Q (fall only) | 294 | 7.46% |
| sdfxtp_2 | CLK to Q when !SCE, CLK to Q when SCE | 392 | 3.35% |
| dlxtn_1 | GATE_N to Q, D to Q | 392 | 7.75% |
| dlclkp_4 | CLK to GCLK | 196 | 4.20% |
| inv_1 (control) | A to Y | 196 | 8.70% |

Sweep 20261220T124112Z-12d0d3, which runs the storage cells at a 20 ps maximum step (reports/benchmark.md), gives 4.818% over the same 1,666 entries. Its per-cell medians from `make verify` match the table to the second decimal except dfxtp_1 (5.08%), dfxtp_4 (3.42%) and dlclkp_4 (4.21%).

The same run also compares the constraints, which signoff's reference check prints but does not judge, because characterisers define them differently. Over 339 entries the median is 13.85% from the kit's. Setup and hold lie a median of 17 to 39 ps from the kit's (at most 118 ps), recovery 21 ps and removal 44 ps. The pulse widths differ most, by up to 2.1 ns, because the kit's widths at slews of 0.5 and 1.5 ns equal the full ramp, while the project writes the least pulse that passes (doc/design_review.rst, C12).

The kit's RESET_B to Q group of dfrtn_1 also holds cell_rise and rise_transition tables, which a clear cannot produce. The project writes only the falling tables, so those kit tables are not compared. Both timing groups of sdfxtp_2 are compared with the kit's single CLK to Q group, which has no `when`.

## 3. Reading

At low_vdd the control inverter, a cell with no sequential behaviour and the smallest netlist, lies twice as far from the kit's table as dfxtp_1 does. The miss therefore follows the corner's shipped tables and not the flip-flop's measurement. Better measurement cannot be expected to close it. The locked limits now mark low_vdd `unlike_kit` with that reason, so signoff's reference check does not compare the corner. The project's kit-shift check, with a second simulation of every cell, is to stand in for it there, and until it is built the corner stays in signoff/pending. The plain netlist mode is not built, so its medians are not measured here.
