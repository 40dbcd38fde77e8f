# Recovery and removal of dfrtn_1 at low_vdd

This study checks that the constraint search of cornereffort/search.py brackets the reset checks of sky130_fd_sc_hd__dfrtn_1 at low_vdd (ss_n40C_1v28), where the kit's values lie far outside the old bracket of twice the slew plus 2 ns. It is not part of CI. It was made by

    python -m cornereffort.constraints --cell dfrtn_1 --corner low_vdd \
        --check "RESET_B recovery_falling CLK_N" --check "RESET_B removal_falling CLK_N"

on the extracted netlist, with both slews at the smallest index (0.01 ns) and the output at the smallest index load (0.5 fF), in study 20261220T120535Z-1fc925.

## 1. Result

The table gives the constraint found, the runs it took and the kit's value at the same point. Recovery is judged on the clock-to-output push-out against the relaxed reference, removal on Q staying within 10% of ground and ending there.

| check | value (ns) | kit (ns) | runs | doublings | relaxed clock-to-output (ns) |
|---|---|---|---|---|---|
| recovery_falling, RESET_B rise | -2.014 | -2.188 | 14 | 0 | 2.524 |
| removal_falling, RESET_B rise | 2.930 | 3.166 | 17 | 0 | |

The first half-width, twice the larger slew plus twice the cell's measured clock-to-output delay plus 2 ns, held both boundaries, so no doubling was needed. Both values are shorter than the kit's, by 0.17 ns (recovery) and 0.24 ns (removal). The low_vdd kit tables do not follow the device models that the kit ships for ngspice (the corner is marked unlike_kit), so the kit's value is a scale here, not a reference.

## 2. What was not run

Only the point at the smallest slews was run. The other eight points of each table (slews up to 5 ns at this corner) and the other checks of the cell at low_vdd belong to the release library and are not characterised yet (open:corner/low_vdd).
