# Power stage sizing for 3:2

The 3:2 switches were sized on the pulse bench in 3:2 (`bench/pulse_3to2.sp`), with the 2:1 pulse bench run before and after, through `signoff sim runs/ratio_3to2.toml BENCH --corner NAME`, with the power stage on its schematic (with the bottom-plate and top-plate estimates that it carried before it was drawn, at commits 7c4c08c and ce3f501) and the drawn phase generator and comparator, one ngspice thread a run. The configuration now simulates the drawn power stage from its extraction, so a run of it today does not repeat these figures exactly. The 3:2 corners are the locked ones at the mode's input voltages (tt 2.7 V, ss_cold 2.5 V, ff_hot 3.0 V, and ff_hot_high, which is ff_hot at 3.6 V). The 2:1 runs take their input with `--at vin`. CPU is user plus system time of the whole `signoff sim` command.

In the bench, S4b's gate is PAR or a delayed PAR and the S3a and S5 gate is PAR and a delayed PAR, from thick-oxide gates on the drive rail. The delayed copy rises through a long-channel pull-down and falls quickly, so S3a and S5 close 1.0 to 1.6 ns after S4b and open 0.2 to 0.3 ns before it, while S4b still opens 2.7 ns or more ahead of the next SER.

## Sizes

| Device | Before | Attempt 1 | Attempt 2 (kept) |
|---|---|---|---|
| MS1A, MS1B | W 10, nf 2 | unchanged | W 14, nf 2 |
| MS2A, MS2B | W 10, nf 2 | W 20, nf 4 | W 14, nf 2 |
| CBOOT | 14 x 14 um | 20 x 20 um | 17 x 17 um |
| MBPRE, MBDN | W 2 | W 3 | W 3 |
| MBUP | W 4 | W 6 | W 5 |
| MS3A | W 8, nf 2 | W 12, nf 2 | W 12, nf 2 |
| MS5 | W 8, nf 2 | W 12, nf 2 | W 12, nf 2 |
| MS4B | W 34, nf 4 | unchanged | W 26, nf 4 |

Every length is 0.5 um. CBOOT grows with the S2 gates, so it stays about ten times their capacitance.

## 3:2 runs

Capacity is back-to-back pulses into 1.16 V, charge per pulse is one pulse into 1.2 V. The plate figures cover both. The S4b share is its part of the string's drop where b2 is lowest while S3a and S5 conduct.

| Run | Corner, VIN | q_pulse_pc | capacity_ua | b1_min_v | b2_min_v | t1_over_vin_v | S4b share % | gate_energy_pj | series_ns | close lead ns | open lag ns | S4b to SER ns | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| before sizes, 0.5 ns bench delay | ss_cold, 2.5 V | 13.16 | 253.0 | 0.257 | -0.224 | 0.123 | | 3.28 | 12.66 | 0.53 | 0.32 | 6.35 | 25.9 |
| before sizes, 0.5 ns bench delay | ff_hot, 3.0 V | 24.58 | 517.6 | -0.101 | -0.225 | 0.144 | | 5.25 | 18.44 | 0.41 | 0.28 | 2.78 | 27.2 |
| before sizes, final bench | ss_cold, 2.5 V | 12.53 | 246.2 | 0.033 | -0.224 | 0.129 | | 3.35 | 12.76 | 1.53 | 0.34 | 6.22 | 25.6 |
| before sizes, final bench | ff_hot_high, 3.6 V | 39.31 | 815.5 | -0.126 | -0.233 | 0.127 | 4.0 (read by hand) | 8.65 | 18.61 | 0.97 | 0.23 | 2.72 | 26.7 |
| attempt 1 | ss_cold, 2.5 V | 13.61 | 300.3 | 0.018 | -0.207 | 0.119 | 2.7 | 3.69 | 12.68 | 1.57 | 0.31 | 6.34 | 27.2 |
| attempt 1 | ff_hot, 3.0 V | 26.03 | 555.2 | -0.124 | -0.208 | 0.120 | 5.2 | 6.06 | 18.38 | 1.29 | 0.26 | 2.84 | 27.0 |
| attempt 1 | ff_hot_high, 3.6 V | 41.26 | 860.2 | -0.160 | -0.214 | 0.106 | 5.3 | 9.40 | 18.53 | 1.01 | 0.21 | 2.76 | 27.0 |
| attempt 1 | tt, 2.7 V | 19.74 | 430.0 | -0.045 | -0.216 | 0.133 | 4.0 | 4.52 | 16.84 | 1.44 | 0.28 | 3.89 | 27.8 |
| attempt 2 | ss_cold, 2.5 V | 15.98 | 336.1 | 0.023 | -0.181 | 0.147 | 3.2 | 3.52 | 12.75 | 1.58 | 0.28 | 6.32 | 25.3 |
| attempt 2 | ff_hot, 3.0 V | 28.02 | 592.2 | -0.148 | -0.191 | 0.110 | 6.3 | 5.85 | 18.43 | 1.35 | 0.23 | 2.85 | 26.9 |
| attempt 2 | ff_hot_high, 3.6 V | 43.80 | 909.0 | -0.175 | -0.217 | 0.165 | 6.6 | 9.04 | 18.61 | 1.04 | 0.19 | 2.76 | 27 |
| attempt 2 | tt, 2.7 V | 21.90 | 470.9 | -0.063 | -0.195 | 0.149 | 5.0 | 4.32 | 16.84 | 1.48 | 0.26 | 3.86 | 27 |
| attempt 2, drawn and extracted (commit 576a096) | ss_cold, 2.5 V | 16.53 | 337.2 | 0.152 | -0.157 | 0.084 | 3.0 | 4.09 | 12.74 | 1.63 | 0.28 | 6.43 | 27 |
| attempt 2, drawn and extracted | ff_hot, 3.0 V | 29.18 | 618.1 | -0.127 | -0.163 | 0.091 | 6.1 | 6.69 | 18.42 | 1.31 | 0.23 | 2.90 | 27 |

The first two rows are the bench before its delay was lengthened to about a nanosecond, and are kept only as a record. The last two rows simulate the drawn stage from its extraction (compact floorplan, S4a at 24 um, which is off in 3:2), where b1, b2 and t1 carry their real wiring and plate capacitance in place of the estimates.

## 2:1 pulse bench

| Sizes | Corner, VIN | q_pulse_pc | capacity_ua | gate_energy_pj | CPU s |
|---|---|---|---|---|---|
| before | tt, 3.3 V | 28.26 | 607.5 | 5.19 | 29.0 |
| before | ss_cold, 3.0 V | 18.08 | 399.3 | 4.02 | 25.9 |
| before | ff_hot, 3.6 V | 35.64 | 753.2 | 6.51 | 30.5 |
| attempt 1 | tt, 3.3 V | 29.84 | 643.8 | 5.66 | 25.7 |
| attempt 1 | ss_cold, 3.0 V | 19.34 | 428.1 | 4.45 | 26.6 |
| attempt 1 | ff_hot, 3.6 V | 37.33 | 791.7 | 7.15 | 28.9 |
| attempt 2 | tt, 3.3 V | 31.98 | 688.0 | 5.47 | 25.1 |
| attempt 2 | ss_cold, 3.0 V | 21.40 | 471.9 | 4.24 | 24.9 |
| attempt 2 | ff_hot, 3.6 V | 39.26 | 831.4 | 6.88 | 27.1 |

The 2:1 capacity at 3.0 V, ss_cold stays above 300 uA and the charge per pulse at 3.6 V, ff_hot stays under 40 pC in both attempts. Gate energy rose by 9 to 11 % in attempt 1. In attempt 2 it is 5 % above the first sizes at tt, but each pulse carries 13 % more charge, so the gate and control-rail energy for each coulomb delivered falls by 8 % at ff_hot and 3.3 V (26.3 against 28.6 uW at 100 uA, design runs of the pulse bench).

## Notes

With the sizes as drawn before, the final bench gives 246 uA at 2.5 V, ss_cold, short of 250 uA. The series phase sets it. At the end of the 13 ns series phase each half is about 0.3 V short of VIN - VOUT, and of its drop S1 takes about three quarters and S2 one quarter, while the string's parallel phase is left about 0.16 V short of settled. Attempt 1 held S1 and doubled S2, with CBOOT and the boost switches scaled to keep the boost at about 90 %, and widened S3a and S5 by half. That met 250 uA at the cost of 2:1 gate drive. Attempt 2 widened S1 instead, to 14 um, where a 2:1 pulse at 3.6 V and ff_hot stays just under 40 pC, and brought S2 back to 14 um: 336 uA at 2.5 V, ss_cold. S2 at 10 um with the same S1 gave 322 uA, so S2 width buys little once S1 is wider. S4b came down to 26 um, which leaves it at 6.6 % of the string's drop at 3.6 V, under the 8 % that keeps b2 above -0.25 V.

The lowest b2 does not come from the string's discharge. At 3.6 V, ff_hot b2 falls to -0.16 V while the string conducts, but to -0.21 V as S4b opens with b2 and t2 left floating (its channel charge and gate overlap), and as SERB falls at the start of the series phase. A wider S4b would lower b2 further, so attempt 1 left it as drawn, and attempt 2 narrowed it.
