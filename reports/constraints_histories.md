# Constraint histories

A cell in use reaches a setup, hold, recovery or removal check from more than one history, and its constraint can depend on which. This report compares two histories on every bench whose old state the inputs set, and on the flip-flop data benches, at the four grid corners of each table at nominal (tt_025C_1v80) and low_vdd (ss_n40C_1v28). It is not part of CI. It was made by the study command, one process per cell and corner, for example

    python -m cornereffort.constraints --cell dfrtn_1 --corner low_vdd --histories dc,clocked \
        --check "RESET_B recovery_falling CLK_N" --check "RESET_B removal_falling CLK_N"

on the extracted netlists at commit cb44471, with each corner's constraint settings and the output at the smallest index load, in studies 20261222T031129Z-cb1ec6, -e56cf5, -075752, -23605e, -50aaab, -0366d5, -9105e8, -ea9fb5, -38d740 and -b45bf9. The same studies on the working tree before that commit (20261222T025318Z) gave every value identically.

| history | before the measured edges |
|---|---|
| `dc` | nothing; the run starts from the DC operating point with the inputs at the levels of the old state |
| `clocked` | one fast pulse of the related pin, away from its level and back, each edge settled |
| `toggled` | as `clocked`, then each free side input that the select cuts off moved away from its level and back, each edge fast and settled (section 6) |

Sections 1 to 4 compare `dc` with `clocked`, and section 6 `clocked` with `toggled` on the scan flip-flop's data checks. The first history named is searched from the full bracket. The second is run at the two offsets where that search ended, and at the relaxed end where the outcome has a delay, and searched in full only where an outcome differs there, as in the sweep. A history that leaves the output away from its old level before the measured edges sets no old state, and the study gives the output's level there.

## 1. Checks whose old state the inputs set

The tables give the first history's constraint, the second history's outcomes at the passing and at the failing end of that search ("pass, fail" is the same as the first), the second history's own constraint where it was searched, and the history of the larger value. Values are in ps, slews are related and constrained in ns.

### 1.1 Nominal

| check | edge | slews (ns) | dc (ps) | clocked at the two ends | clocked (ps) | larger |
|---|---|---|---|---|---|---|
| dfrtn_1 RESET_B recovery_falling | rise | 0.01, 0.01 | -307.9 | fail, fail | -300.7 | clocked |
| dfrtn_1 RESET_B recovery_falling | rise | 0.01, 1.5 | 108.1 | pass, fail | same | dc |
| dfrtn_1 RESET_B recovery_falling | rise | 1.5, 0.01 | -871.2 | fail, fail | -866.2 | clocked |
| dfrtn_1 RESET_B recovery_falling | rise | 1.5, 1.5 | -590.5 | fail, fail | -586.2 | clocked |
| dfrtn_1 RESET_B removal_falling | rise | 0.01, 0.01 | 427.2 | pass, pass | 409.1 | dc |
| dfrtn_1 RESET_B removal_falling | rise | 0.01, 1.5 | 866.4 | pass, pass | 839.6 | dc |
| dfrtn_1 RESET_B removal_falling | rise | 1.5, 0.01 | 922.4 | pass, pass | 914.0 | dc |
| dfrtn_1 RESET_B removal_falling | rise | 1.5, 1.5 | 1356.7 | pass, pass | 1343.7 | dc |
| dlxtn_1 D setup_rising | rise | 0.01, 0.01 | 177.7 | fail, fail | 185.0 | clocked |
| dlxtn_1 D setup_rising | rise | 0.01, 1.5 | 265.2 | fail, fail | 271.7 | clocked |
| dlxtn_1 D setup_rising | rise | 1.5, 0.01 | 13.0 | fail, fail | 18.2 | clocked |
| dlxtn_1 D setup_rising | rise | 1.5, 1.5 | 103.3 | fail, fail | 108.6 | clocked |
| dlxtn_1 D setup_rising | fall | 0.01, 0.01 | 118.5 | fail, fail | 118.8 | clocked |
| dlxtn_1 D setup_rising | fall | 0.01, 1.5 | 494.6 | fail, fail | 494.9 | clocked |
| dlxtn_1 D setup_rising | fall | 1.5, 0.01 | 166.8 | pass, pass | 166.7 | dc |
| dlxtn_1 D setup_rising | fall | 1.5, 1.5 | 499.1 | pass, fail | same | dc |
| dlxtn_1 D hold_rising | rise | 0.01, 0.01 | -164.8 | pass, pass | -170.2 | dc |
| dlxtn_1 D hold_rising | rise | 0.01, 1.5 | -255.3 | pass, pass | -260.9 | dc |
| dlxtn_1 D hold_rising | rise | 1.5, 0.01 | -2.8 | pass, pass | -7.0 | dc |
| dlxtn_1 D hold_rising | rise | 1.5, 1.5 | -95.8 | pass, pass | -100.0 | dc |
| dlxtn_1 D hold_rising | fall | 0.01, 0.01 | -110.3 | pass, pass | -111.0 | dc |
| dlxtn_1 D hold_rising | fall | 0.01, 1.5 | -490.8 | pass, pass | -491.5 | dc |
| dlxtn_1 D hold_rising | fall | 1.5, 0.01 | -98.9 | pass, pass | -99.6 | dc |
| dlxtn_1 D hold_rising | fall | 1.5, 1.5 | -475.0 | pass, pass | -475.3 | dc |
| dlclkp_4 GATE setup_rising | rise | 0.01, 0.01 | 143.7 | pass, pass | 141.4 | dc |
| dlclkp_4 GATE setup_rising | rise | 0.01, 1.5 | 321.4 | pass, pass | 319.5 | dc |
| dlclkp_4 GATE setup_rising | rise | 1.5, 0.01 | 167.7 | pass, fail | same | dc |
| dlclkp_4 GATE setup_rising | rise | 1.5, 1.5 | 327.3 | fail, fail | 327.9 | clocked |
| dlclkp_4 GATE setup_rising | fall | 0.01, 0.01 | 140.1 | fail, fail | 142.6 | clocked |
| dlclkp_4 GATE setup_rising | fall | 0.01, 1.5 | 543.7 | fail, fail | 548.1 | clocked |
| dlclkp_4 GATE setup_rising | fall | 1.5, 0.01 | -16.4 | fail, fail | -13.5 | clocked |
| dlclkp_4 GATE setup_rising | fall | 1.5, 1.5 | 394.0 | fail, fail | 396.6 | clocked |
| dlclkp_4 GATE hold_rising | rise | 0.01, 0.01 | -48.2 | pass, pass | -48.7 | dc |
| dlclkp_4 GATE hold_rising | rise | 0.01, 1.5 | -209.4 | pass, pass | -211.3 | dc |
| dlclkp_4 GATE hold_rising | rise | 1.5, 0.01 | -36.9 | pass, pass | -37.9 | dc |
| dlclkp_4 GATE hold_rising | rise | 1.5, 1.5 | -162.5 | pass, pass | -164.1 | dc |
| dlclkp_4 GATE hold_rising | fall | 0.01, 0.01 | -119.1 | pass, pass | -122.0 | dc |
| dlclkp_4 GATE hold_rising | fall | 0.01, 1.5 | -504.0 | pass, pass | -506.8 | dc |
| dlclkp_4 GATE hold_rising | fall | 1.5, 0.01 | 26.8 | pass, pass | 23.8 | dc |
| dlclkp_4 GATE hold_rising | fall | 1.5, 1.5 | -380.7 | pass, pass | -383.5 | dc |

### 1.2 low_vdd

| check | edge | slews (ns) | dc (ps) | clocked at the two ends | clocked (ps) | larger |
|---|---|---|---|---|---|---|
| dfrtn_1 RESET_B recovery_falling | rise | 0.01, 0.01 | -2013.3 | fail, fail | -1776.0 | clocked |
| dfrtn_1 RESET_B recovery_falling | rise | 0.01, 5 | 224.6 | fail, fail | 271.9 | clocked |
| dfrtn_1 RESET_B recovery_falling | rise | 5, 0.01 | -5815.0 | fail, fail | -5542.2 | clocked |
| dfrtn_1 RESET_B recovery_falling | rise | 5, 5 | -3730.3 | fail, fail | -3695.7 | clocked |
| dfrtn_1 RESET_B removal_falling | rise | 0.01, 0.01 | 2927.9 | pass, pass | 2692.1 | dc |
| dfrtn_1 RESET_B removal_falling | rise | 0.01, 5 | 5988.3 | pass, pass | 5772.8 | dc |
| dfrtn_1 RESET_B removal_falling | rise | 5, 0.01 | 6386.3 | pass, pass | 6131.5 | dc |
| dfrtn_1 RESET_B removal_falling | rise | 5, 5 | 9446.6 | pass, pass | 9216.1 | dc |
| dlxtn_1 D setup_rising | rise | 0.01, 0.01 | 1384.8 | fail, fail | 1402.3 | clocked |
| dlxtn_1 D setup_rising | rise | 0.01, 5 | 3401.8 | fail, fail | 3420.5 | clocked |
| dlxtn_1 D setup_rising | rise | 5, 0.01 | -1078.8 | fail, fail | -1058.2 | clocked |
| dlxtn_1 D setup_rising | rise | 5, 5 | 963.3 | fail, fail | 984.2 | clocked |
| dlxtn_1 D setup_rising | fall | 0.01, 0.01 | 721.3 | fail, fail | 721.7 | clocked |
| dlxtn_1 D setup_rising | fall | 0.01, 5 | 4105.6 | fail, fail | 4107.1 | clocked |
| dlxtn_1 D setup_rising | fall | 5, 0.01 | -626.9 | fail, fail | -626.8 | clocked |
| dlxtn_1 D setup_rising | fall | 5, 5 | 2664.6 | pass, fail | same | dc |
| dlxtn_1 D hold_rising | rise | 0.01, 0.01 | -1191.4 | fail, fail | -1176.0 | clocked |
| dlxtn_1 D hold_rising | rise | 0.01, 5 | -3213.5 | pass, pass | -3233.2 | dc |
| dlxtn_1 D hold_rising | rise | 5, 0.01 | 1286.6 | pass, pass | 1262.7 | dc |
| dlxtn_1 D hold_rising | rise | 5, 5 | -789.9 | pass, pass | -812.8 | dc |
| dlxtn_1 D hold_rising | fall | 0.01, 0.01 | -646.4 | pass, pass | -663.6 | dc |
| dlxtn_1 D hold_rising | fall | 0.01, 5 | -4055.9 | pass, pass | -4059.6 | dc |
| dlxtn_1 D hold_rising | fall | 5, 0.01 | 797.3 | fail, fail | 789.1 | dc |
| dlxtn_1 D hold_rising | fall | 5, 5 | -2593.7 | pass, pass | -2598.1 | dc |
| dlclkp_4 GATE setup_rising | rise | 0.01, 0.01 | 727.9 | pass, pass | 721.4 | dc |
| dlclkp_4 GATE setup_rising | rise | 0.01, 5 | 3020.7 | pass, pass | 3014.3 | dc |
| dlclkp_4 GATE setup_rising | rise | 5, 0.01 | -1162.0 | fail, fail | -1161.4 | clocked |
| dlclkp_4 GATE setup_rising | rise | 5, 5 | 1096.9 | fail, fail | 1097.7 | clocked |
| dlclkp_4 GATE setup_rising | fall | 0.01, 0.01 | 1298.5 | fail, fail | 1303.0 | clocked |
| dlclkp_4 GATE setup_rising | fall | 0.01, 5 | 4577.0 | fail, fail | 4580.4 | clocked |
| dlclkp_4 GATE setup_rising | fall | 5, 0.01 | -718.9 | fail, fail | -711.8 | clocked |
| dlclkp_4 GATE setup_rising | fall | 5, 5 | 2533.1 | fail, fail | 2540.2 | clocked |
| dlclkp_4 GATE hold_rising | rise | 0.01, 0.01 | -236.0 | pass, pass | -241.9 | dc |
| dlclkp_4 GATE hold_rising | rise | 0.01, 5 | -2474.7 | pass, pass | -2489.3 | dc |
| dlclkp_4 GATE hold_rising | rise | 5, 0.01 | 1268.8 | pass, pass | 1260.9 | dc |
| dlclkp_4 GATE hold_rising | rise | 5, 5 | -938.2 | pass, pass | -950.7 | dc |
| dlclkp_4 GATE hold_rising | fall | 0.01, 0.01 | -1168.4 | pass, pass | -1177.8 | dc |
| dlclkp_4 GATE hold_rising | fall | 0.01, 5 | -4409.0 | pass, pass | -4424.9 | dc |
| dlclkp_4 GATE hold_rising | fall | 5, 0.01 | 1271.3 | pass, pass | 1252.2 | dc |
| dlclkp_4 GATE hold_rising | fall | 5, 5 | -2014.4 | pass, pass | -2031.5 | dc |

At low_vdd the clocked history of dlxtn_1 D hold_rising fall at (5, 0.01) ns fails at 797.3 and 797.0 ps, where the dc history passes and fails, but its own search from the full bracket ends passing at 789.1 ps. Its outcome is therefore not monotone in the offset over at least 8 ps there. In the sweep that search starts from the dc value and ends above it.

## 2. Flip-flop data pins from the DC operating point

A flip-flop's data bench stores its old state by a clock pulse (`clocked`). From the DC operating point with the clock stopped the feedback loop picks a state of its own, which the table gives. The extracted dfxtp_1 holds Q = !D at nominal, and Q near ground at low_vdd (0 or 0.08 V, 6% of the supply), so its data pins never start from their old state there. dfrtn_1 holds Q = 0 at nominal and Q = 1 at low_vdd whatever D is, so where that is the old state the dc history can be compared.

### 2.1 Nominal

| check | edge | slews (ns) | clocked (ps) | from the DC point | dc (ps) |
|---|---|---|---|---|---|
| dfxtp_1 D setup_rising | rise | 0.01, 0.01 | 71.8 | Q at 1.800 V, not the old state | - |
| dfxtp_1 D setup_rising | rise | 0.01, 1.5 | 254.2 | Q at 1.800 V, not the old state | - |
| dfxtp_1 D setup_rising | rise | 1.5, 0.01 | -7.7 | Q at 1.800 V, not the old state | - |
| dfxtp_1 D setup_rising | rise | 1.5, 1.5 | 136.0 | Q at 1.800 V, not the old state | - |
| dfxtp_1 D setup_rising | fall | 0.01, 0.01 | 114.0 | Q at 0.000 V, not the old state | - |
| dfxtp_1 D setup_rising | fall | 0.01, 1.5 | 666.7 | Q at 0.000 V, not the old state | - |
| dfxtp_1 D setup_rising | fall | 1.5, 0.01 | -61.9 | Q at 0.000 V, not the old state | - |
| dfxtp_1 D setup_rising | fall | 1.5, 1.5 | 476.4 | Q at 0.000 V, not the old state | - |
| dfxtp_1 D hold_rising | rise | 0.01, 0.01 | -30.6 | Q at 0.000 V, not the old state | - |
| dfxtp_1 D hold_rising | rise | 0.01, 1.5 | -164.3 | Q at 0.000 V, not the old state | - |
| dfxtp_1 D hold_rising | rise | 1.5, 0.01 | 27.0 | Q at 0.000 V, not the old state | - |
| dfxtp_1 D hold_rising | rise | 1.5, 1.5 | -100.4 | Q at 0.000 V, not the old state | - |
| dfxtp_1 D hold_rising | fall | 0.01, 0.01 | -33.8 | Q at 1.800 V, not the old state | - |
| dfxtp_1 D hold_rising | fall | 0.01, 1.5 | -498.0 | Q at 1.800 V, not the old state | - |
| dfxtp_1 D hold_rising | fall | 1.5, 0.01 | 127.2 | Q at 1.800 V, not the old state | - |
| dfxtp_1 D hold_rising | fall | 1.5, 1.5 | -367.9 | Q at 1.800 V, not the old state | - |
| dfrtn_1 D setup_falling | rise | 0.01, 0.01 | -43.7 | old state | -50.6 |
| dfrtn_1 D setup_falling | rise | 0.01, 1.5 | 165.9 | old state | 153.0 |
| dfrtn_1 D setup_falling | rise | 1.5, 0.01 | -536.1 | old state | -540.4 |
| dfrtn_1 D setup_falling | rise | 1.5, 1.5 | -364.2 | old state | -374.0 |
| dfrtn_1 D setup_falling | fall | 0.01, 0.01 | 157.3 | Q at 0.000 V, not the old state | - |
| dfrtn_1 D setup_falling | fall | 0.01, 1.5 | 706.7 | Q at 0.000 V, not the old state | - |
| dfrtn_1 D setup_falling | fall | 1.5, 0.01 | -235.6 | Q at 0.000 V, not the old state | - |
| dfrtn_1 D setup_falling | fall | 1.5, 1.5 | 292.6 | Q at 0.000 V, not the old state | - |
| dfrtn_1 D hold_falling | rise | 0.01, 0.01 | 94.8 | Q at 0.000 V, not the old state | - |
| dfrtn_1 D hold_falling | rise | 0.01, 1.5 | -20.0 | Q at 0.000 V, not the old state | - |
| dfrtn_1 D hold_falling | rise | 1.5, 0.01 | 571.4 | Q at 0.000 V, not the old state | - |
| dfrtn_1 D hold_falling | rise | 1.5, 1.5 | 450.4 | Q at 0.000 V, not the old state | - |
| dfrtn_1 D hold_falling | fall | 0.01, 0.01 | -38.0 | old state | same outcomes |
| dfrtn_1 D hold_falling | fall | 0.01, 1.5 | -525.9 | old state | same outcomes |
| dfrtn_1 D hold_falling | fall | 1.5, 0.01 | 338.1 | old state | same outcomes |
| dfrtn_1 D hold_falling | fall | 1.5, 1.5 | -159.5 | old state | same outcomes |

### 2.2 low_vdd

| check | edge | slews (ns) | clocked (ps) | from the DC point | dc (ps) |
|---|---|---|---|---|---|
| dfxtp_1 D setup_rising | rise | 0.01, 0.01 | 520.5 | Q at 0.080 V, not the old state | - |
| dfxtp_1 D setup_rising | rise | 0.01, 5 | 2806.3 | Q at 0.080 V, not the old state | - |
| dfxtp_1 D setup_rising | rise | 5, 0.01 | -1252.0 | Q at 0.080 V, not the old state | - |
| dfxtp_1 D setup_rising | rise | 5, 5 | 982.7 | Q at 0.080 V, not the old state | - |
| dfxtp_1 D setup_rising | fall | 0.01, 0.01 | 1246.2 | Q at 0.000 V, not the old state | - |
| dfxtp_1 D setup_rising | fall | 0.01, 5 | 4718.1 | Q at 0.000 V, not the old state | - |
| dfxtp_1 D setup_rising | fall | 5, 0.01 | -1184.0 | Q at 0.000 V, not the old state | - |
| dfxtp_1 D setup_rising | fall | 5, 5 | 2271.5 | Q at 0.000 V, not the old state | - |
| dfxtp_1 D hold_rising | rise | 0.01, 0.01 | -114.3 | Q at 0.000 V, not the old state | - |
| dfxtp_1 D hold_rising | rise | 0.01, 5 | -2235.4 | Q at 0.000 V, not the old state | - |
| dfxtp_1 D hold_rising | rise | 5, 0.01 | 1480.9 | Q at 0.000 V, not the old state | - |
| dfxtp_1 D hold_rising | rise | 5, 5 | -589.9 | Q at 0.000 V, not the old state | - |
| dfxtp_1 D hold_rising | fall | 0.01, 0.01 | -158.9 | Q at 0.080 V, not the old state | - |
| dfxtp_1 D hold_rising | fall | 0.01, 5 | -3359.9 | Q at 0.079 V, not the old state | - |
| dfxtp_1 D hold_rising | fall | 5, 0.01 | 2056.2 | Q at 0.080 V, not the old state | - |
| dfxtp_1 D hold_rising | fall | 5, 5 | -1470.2 | Q at 0.080 V, not the old state | - |
| dfrtn_1 D setup_falling | rise | 0.01, 0.01 | -523.0 | Q at 1.280 V, not the old state | - |
| dfrtn_1 D setup_falling | rise | 0.01, 5 | 1895.9 | Q at 1.280 V, not the old state | - |
| dfrtn_1 D setup_falling | rise | 5, 0.01 | -4061.2 | Q at 1.280 V, not the old state | - |
| dfrtn_1 D setup_falling | rise | 5, 5 | -1638.6 | Q at 1.280 V, not the old state | - |
| dfrtn_1 D setup_falling | fall | 0.01, 0.01 | 1544.0 | old state | 1553.4 |
| dfrtn_1 D setup_falling | fall | 0.01, 5 | 5014.1 | old state | 5023.5 |
| dfrtn_1 D setup_falling | fall | 5, 0.01 | -1422.3 | old state | -1413.8 |
| dfrtn_1 D setup_falling | fall | 5, 5 | 2134.1 | old state | 2143.2 |
| dfrtn_1 D hold_falling | rise | 0.01, 0.01 | 802.1 | old state | same outcomes |
| dfrtn_1 D hold_falling | rise | 0.01, 5 | -1233.1 | old state | same outcomes |
| dfrtn_1 D hold_falling | rise | 5, 0.01 | 4248.5 | old state | same outcomes |
| dfrtn_1 D hold_falling | rise | 5, 5 | 2153.8 | old state | same outcomes |
| dfrtn_1 D hold_falling | fall | 0.01, 0.01 | -764.7 | Q at 1.280 V, not the old state | - |
| dfrtn_1 D hold_falling | fall | 0.01, 5 | -4221.5 | Q at 1.280 V, not the old state | - |
| dfrtn_1 D hold_falling | fall | 5, 0.01 | 2067.1 | Q at 1.280 V, not the old state | - |
| dfrtn_1 D hold_falling | fall | 5, 5 | -1433.4 | Q at 1.280 V, not the old state | - |

Where the dc history does set dfrtn_1's old state, its setup_falling fall at low_vdd is 8.5 to 9.4 ps larger than the clocked one at all four grid corners. The sweep keeps the clocked history on a flip-flop's data pins, so this difference stands in signoff/pending (open:history/dfrtn_1_data_dc). The other rows where the dc history sets the state give the same outcomes or a smaller constraint.

## 3. Checks that take the worse of both

A check whose second history changes an outcome at any grid corner takes both histories in the sweep (cornereffort/cells.py), and each entry writes the larger constraint with its history.

| cell | checks | histories | why |
|---|---|---|---|
| dfrtn_1 | RESET_B recovery_falling, removal_falling | dc, clocked | the clocked recovery is larger at three grid corners of four at nominal and at all four at low_vdd; the dc removal is larger everywhere |
| dlxtn_1 | D setup_rising, hold_rising | dc, clocked | the clocked setup rise is 5.2 to 7.3 ps larger at nominal and 17.5 to 20.9 ps at low_vdd; the dc hold is larger at most grid corners |
| dlclkp_4 | GATE setup_rising, hold_rising | dc, clocked | the clocked setup fall is 2.5 to 4.4 ps larger at nominal and 3.4 to 7.1 ps at low_vdd; the dc hold is larger at every grid corner |
| dfxtp_1, dfxtp_4, dfrtn_1 | D setup and hold | clocked | the DC point picks the stored state itself |
| sdfxtp_2 | D, SCD and SCE setup and hold | clocked, toggled | the DC point picks the stored state itself; after a cut-off input has moved, the SCE setup rise is up to 37 ps larger at low_vdd, and the D and SCD setups up to 2.7 ps larger in one side state (section 6) |
| every cell | min_pulse_width | clocked | the bench stores its old state by edges of its own, and a RESET_B pulse needs a stored 1 that a clock pulse under clear would wipe |

## 4. The dfrtn_1 reset tables before and after

The tables give every entry of the two reset tables in the committed sample libraries before this change (sweeps 20261221T144451Z-41d362 at nominal and 20261221T135547Z-10833a at low_vdd) and in the sweeps with both histories (20261222T025815Z-5d0305 and 20261222T025810Z-96b4cd, eight workers each, run side by side), with the history of each new entry. They were printed by

    python -m cornereffort.compare OLD.lib build/data/extracted/CORNER --cells sky130_fd_sc_hd__dfrtn_1 --entries

with OLD.lib the sample library of the commit before the change. Every entry that keeps the dc history is unchanged to the last digit printed, so the searches of the first history are those of the old sweeps.

### 4.1 Nominal

| check | slews (ns) | before (ps) | after (ps) | change (ps) | history |
|---|---|---|---|---|---|
| recovery_falling | 0.01, 0.01 | -307.94 | -300.83 | +7.11 | clocked |
| recovery_falling | 0.01, 0.5 | -178.75 | -176.14 | +2.61 | clocked |
| recovery_falling | 0.01, 1.5 | 108.17 | 108.17 | +0.00 | dc |
| recovery_falling | 0.5, 0.01 | -546.55 | -541.34 | +5.21 | clocked |
| recovery_falling | 0.5, 0.5 | -431.30 | -429.14 | +2.16 | clocked |
| recovery_falling | 0.5, 1.5 | -202.70 | -199.05 | +3.65 | clocked |
| recovery_falling | 1.5, 0.01 | -871.18 | -866.14 | +5.04 | clocked |
| recovery_falling | 1.5, 0.5 | -767.89 | -764.54 | +3.35 | clocked |
| recovery_falling | 1.5, 1.5 | -590.61 | -586.18 | +4.43 | clocked |
| removal_falling | 0.01, 0.01 | 427.17 | 427.17 | +0.00 | dc |
| removal_falling | 0.01, 0.5 | 572.59 | 572.59 | +0.00 | dc |
| removal_falling | 0.01, 1.5 | 866.36 | 866.36 | +0.00 | dc |
| removal_falling | 0.5, 0.01 | 637.62 | 637.62 | +0.00 | dc |
| removal_falling | 0.5, 0.5 | 783.05 | 783.05 | +0.00 | dc |
| removal_falling | 0.5, 1.5 | 1075.44 | 1075.44 | +0.00 | dc |
| removal_falling | 1.5, 0.01 | 922.56 | 922.56 | +0.00 | dc |
| removal_falling | 1.5, 0.5 | 1068.43 | 1068.43 | +0.00 | dc |
| removal_falling | 1.5, 1.5 | 1356.71 | 1356.71 | +0.00 | dc |

### 4.2 low_vdd

| check | slews (ns) | before (ps) | after (ps) | change (ps) | history |
|---|---|---|---|---|---|
| recovery_falling | 0.01, 0.01 | -2013.33 | -1775.98 | +237.35 | clocked |
| recovery_falling | 0.01, 2.5 | -1011.54 | -902.49 | +109.05 | clocked |
| recovery_falling | 0.01, 5.0 | 224.45 | 271.93 | +47.48 | clocked |
| recovery_falling | 2.5, 0.01 | -3898.78 | -3644.51 | +254.27 | clocked |
| recovery_falling | 2.5, 2.5 | -2917.97 | -2878.81 | +39.15 | clocked |
| recovery_falling | 2.5, 5.0 | -1763.36 | -1718.87 | +44.49 | clocked |
| recovery_falling | 5.0, 0.01 | -5815.22 | -5542.20 | +273.02 | clocked |
| recovery_falling | 5.0, 2.5 | -4848.04 | -4826.05 | +21.99 | clocked |
| recovery_falling | 5.0, 5.0 | -3730.03 | -3695.55 | +34.48 | clocked |
| removal_falling | 0.01, 0.01 | 2927.91 | 2927.91 | +0.00 | dc |
| removal_falling | 0.01, 2.5 | 4383.33 | 4383.33 | +0.00 | dc |
| removal_falling | 0.01, 5.0 | 5988.43 | 5988.43 | +0.00 | dc |
| removal_falling | 2.5, 0.01 | 4640.21 | 4640.21 | +0.00 | dc |
| removal_falling | 2.5, 2.5 | 6095.35 | 6095.35 | +0.00 | dc |
| removal_falling | 2.5, 5.0 | 7700.44 | 7700.44 | +0.00 | dc |
| removal_falling | 5.0, 0.01 | 6386.12 | 6386.12 | +0.00 | dc |
| removal_falling | 5.0, 2.5 | 7841.83 | 7841.83 | +0.00 | dc |
| removal_falling | 5.0, 5.0 | 9446.92 | 9446.92 | +0.00 | dc |

The other tables of the two sample libraries moved only where a second history was added, and every entry that moved took the clocked history. At nominal dlxtn_1 D setup_rising rise moved by 5.1 to 7.3 ps and fall by up to 0.5 ps, and dlclkp_4 GATE setup_rising by up to 0.7 ps (rise) and 4.4 ps (fall). At low_vdd dlxtn_1 D setup_rising rise moved by 17.6 to 21.0 ps and fall by up to 1.5 ps, its hold_rising by 15.3 ps (rise at (0.01, 0.01) ns) and 3.6 ps (fall at (2.5, 0.01) ns), and dlclkp_4 GATE setup_rising by up to 1.0 ps (rise) and 7.4 ps (fall). Every delay, slew, capacitance and effort figure of both corners, and every value of the kit-shift check at low_vdd, is the same as before but for the run ids.

The dc history of dlxtn_1 D hold_rising fall at (5, 0.01) ns at low_vdd ends at 797.3 ps from the full bracket in the study and at 803.23 ps from the warm start in the sweeps before and after this change, and its clocked history fails at 797.3 ps and passes at 789.1 ps. Those runs judged Q within the settle window alone, where the latch had not yet resolved. Watched for low_vdd's 400 ns, the outcome there is monotone, and the dc history's boundary lies at 806.0 to 806.5 ps (reports/benchmark.md, section 1.1).

## 5. What was not run

The study covered the four grid corners of each table, not the inner entries, which the sweeps searched from both histories. The data pins of dfxtp_4 and sdfxtp_2 were not studied from the DC operating point. Pulse widths have no second history. The hot corner was not run.

## 6. The scan flip-flop's cut-off inputs

While SCE is low the inner node of the multiplexer stack that it cuts off keeps SCD's last level, and while SCE is high D's, for microseconds at -40 C; SCE's edge joins that node to the selected path. The clocked history holds D and SCD at their side levels from the DC operating point, so the node always starts at rest, never as in a scan chain in use, where SCD follows the previous flip-flop's Q. The third history, `toggled`, runs the clocked set-up and then moves each free side input on which the next state does not depend at the levels before the measured edges (`cut_off` in cornereffort/constraints.py) away from its level and back, each edge fast and settled: SCD for a rising SCE, D for a falling one, SCD under D's checks and D under SCD's.

### 6.1 The entry that was written wrong

sdfxtp_2 SCE setup_rising rise at low_vdd, slews (5, 0.01) ns, was written 210.66 ps in the sample of commit 58078ab. With D high and SCD low, Q must fall. From the toggled history its fall at that offset is pushed out 34.7% over the relaxed delay of 4.14 ns, against the limit of 10%. The history of the fault as first seen, SCD high from the DC operating point through the clock pulse and falling a given time before SCE's edge, was rebuilt on the project's bench by a script on its `Sequence` (not committed) and run at the old and the new written offset:

| SCD fell before SCE's edge | push-out at 210.66 ps | at 247.73 ps |
|---|---|---|
| 3 ns | 35.06% | 10.05% |
| 22 ns | 34.83% | 9.96% |
| 200 ns | 34.88% | 9.97% |
| 1,000 ns | 34.71% | 9.91% |
| the toggled history | 34.71% | 9.90% |

With a fall 22 ns before, the 10% limit is crossed between 247.5 and 248.0 ps, within 0.1 ps of the toggled history. With a fall 3 ns before, 247.73 ps fails by 0.05% of push-out, about 0.1 ps of offset, inside the search's resolution of 0.5 ps. The fault was first reported from other runs with the least passing offset at 250.9 ps; those runs were not repeated here, and the 3.2 ps between them and this bench is inside the 12.5 ps that the 5% bound allows.

### 6.2 D and SCD at the grid corners

The history study (`--histories clocked,toggled`) ran sdfxtp_2's D and SCD setup and hold at the four grid corners at nominal and low_vdd, on the extracted netlists with each corner's constraint settings, in studies 20261222T225339Z-93e223 and -195e2b (nominal) and -7e0c0a and -e4febe (low_vdd), on the working tree that became commit 8a317c8. For each check and edge, the table gives the side states whose toggled outcome differed at the ends of the clocked search (so that toggled was searched), the least and greatest change of a side state's constraint (toggled less clocked, ps), and the greatest change of the written value, the largest over the side states.

| corner | check | edge | searched | least change | greatest change | written change |
|---|---|---|---|---|---|---|
| nominal | D setup_rising | rise | 6 of 8 | -0.1 | +0.2 | +0.1 |
| nominal | D setup_rising | fall | 2 of 8 | -0.5 | +0.1 | +0.1 |
| nominal | D hold_rising | rise | 3 of 8 | -1.6 | +0.3 | +0.3 |
| nominal | D hold_rising | fall | 5 of 8 | -0.3 | +0.2 | +0.0 |
| nominal | SCD setup_rising | rise | 5 of 8 | +0.0 | +0.5 | +0.5 |
| nominal | SCD setup_rising | fall | 2 of 8 | +0.0 | +0.0 | +0.0 |
| nominal | SCD hold_rising | rise | 7 of 8 | -4.3 | +0.0 | +0.0 |
| nominal | SCD hold_rising | fall | 7 of 8 | -1.0 | +0.0 | +0.0 |
| low_vdd | D setup_rising | rise | 5 of 8 | +0.0 | +2.7 | +0.0 |
| low_vdd | D setup_rising | fall | 5 of 8 | +0.0 | +0.2 | +0.2 |
| low_vdd | D hold_rising | rise | 5 of 8 | -78.8 | +0.0 | +0.0 |
| low_vdd | D hold_rising | fall | 6 of 8 | -1.2 | +0.0 | +0.0 |
| low_vdd | SCD setup_rising | rise | 3 of 8 | +0.0 | +2.7 | +0.0 |
| low_vdd | SCD setup_rising | fall | 4 of 8 | +0.0 | +0.3 | +0.3 |
| low_vdd | SCD hold_rising | rise | 8 of 8 | -419.7 | -0.2 | +0.0 |
| low_vdd | SCD hold_rising | fall | 8 of 8 | -7.8 | -1.7 | +0.0 |

A toggled input shortens the holds, by up to 420 ps for SCD hold_rising rise at (0.01, 0.01) ns at low_vdd, and lengthens a setup by up to 2.7 ps in one side state, D setup_rising rise with SCD high and SCD setup_rising rise with D low, both at (0.01, 0.01) ns at low_vdd, where the other side state is larger and is written. The outcome differs at most grid corners, so these checks take the toggled history too, as section 3 asks.

### 6.3 The sample libraries before and after

The six cells were swept again at nominal and low_vdd with the toggled history (sweeps 20261222T230457Z-e8135f and 20261222T230457Z-7d46a7, four workers each, side by side on eight cores) and compared with the samples of commit 58078ab by `python -m cornereffort.compare OLD.lib build/data/extracted/CORNER --cells ... --entries`. The other five cells' 225 entries at each corner are unchanged to the last digit printed. Of sdfxtp_2's 114 entries, these moved by 0.5 ps or more, all to the toggled history, all SCE setup_rising rise:

| corner | slews (ns) | before (ps) | after (ps) | change (ps) |
|---|---|---|---|---|
| nominal | 0.01, 0.01 | 274.85 | 277.89 | +3.04 |
| nominal | 0.01, 1.5 | 420.18 | 428.05 | +7.87 |
| nominal | 0.5, 0.01 | 167.85 | 170.98 | +3.14 |
| nominal | 0.5, 1.5 | 320.22 | 328.38 | +8.16 |
| nominal | 1.5, 0.01 | 101.74 | 104.91 | +3.16 |
| nominal | 1.5, 0.5 | 199.26 | 204.26 | +4.99 |
| nominal | 1.5, 1.5 | 308.10 | 316.42 | +8.32 |
| low_vdd | 0.01, 0.01 | 2652.85 | 2689.65 | +36.80 |
| low_vdd | 0.01, 2.5 | 3844.48 | 3845.56 | +1.08 |
| low_vdd | 2.5, 0.01 | 1261.72 | 1298.18 | +36.46 |
| low_vdd | 2.5, 2.5 | 2453.19 | 2453.95 | +0.76 |
| low_vdd | 5.0, 0.01 | 210.66 | 247.73 | +37.07 |
| low_vdd | 5.0, 2.5 | 1403.97 | 1405.05 | +1.08 |

Another 18 entries at each corner took the toggled history and moved by less than 0.5 ps, the search's resolution (two of them D hold_rising fall at nominal, none an SCE hold). Against the bound of 5% or 2 ps, whichever is larger, only the old low_vdd entry at (5, 0.01) ns lay outside it (37.07 ps against 12.4 ps); every other entry moved by at most 3.0% of its new value (nominal, (1.5, 0.01) ns). Outside sdfxtp_2's constraint tables nothing in either sample changed but the run ids: no delay, slew, capacitance or effort figure and no value of the kit-shift check at low_vdd.
