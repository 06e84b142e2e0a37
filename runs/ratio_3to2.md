# Power stage sizing for 3:2

The 3:2 switches were sized on the pulse bench in 3:2 (`bench/pulse_3to2.sp`), with the 2:1 pulse bench run before and after, through `signoff sim runs/ratio_3to2.toml BENCH --corner NAME`, schematic power stage with the drawn phase generator and comparator, one ngspice thread a run. The 3:2 corners are the locked ones at the mode's input voltages (tt 2.7 V, ss_cold 2.5 V, ff_hot 3.0 V, and ff_hot_high, which is ff_hot at 3.6 V). The 2:1 runs take their input with `--at vin`. CPU is user plus system time of the whole `signoff sim` command.

In the bench, S4b's gate is PAR or a delayed PAR and the S3a and S5 gate is PAR and a delayed PAR, from thick-oxide gates on the drive rail. The delayed copy rises through a long-channel pull-down and falls quickly, so S3a and S5 close 1.0 to 1.6 ns after S4b and open 0.2 to 0.3 ns before it, while S4b still opens 2.7 ns or more ahead of the next SER.

## Sizes

| Device | Before | Attempt 1 (kept) |
|---|---|---|
| MS2A, MS2B | W 10, nf 2 | W 20, nf 4 |
| CBOOT | 14 x 14 um | 20 x 20 um |
| MBPRE, MBDN | W 2 | W 3 |
| MBUP | W 4 | W 6 |
| MS3A | W 8, nf 2 | W 12, nf 2 |
| MS5 | W 8, nf 2 | W 12, nf 2 |
| MS4B | W 34, nf 4 | unchanged |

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

The first two rows are the bench before its delay was lengthened to about a nanosecond, and are kept only as a record.

## 2:1 pulse bench

| Sizes | Corner, VIN | q_pulse_pc | capacity_ua | gate_energy_pj | CPU s |
|---|---|---|---|---|---|
| before | tt, 3.3 V | 28.26 | 607.5 | 5.19 | 29.0 |
| before | ss_cold, 3.0 V | 18.08 | 399.3 | 4.02 | 25.9 |
| before | ff_hot, 3.6 V | 35.64 | 753.2 | 6.51 | 30.5 |
| attempt 1 | tt, 3.3 V | 29.84 | 643.8 | 5.66 | 25.7 |
| attempt 1 | ss_cold, 3.0 V | 19.34 | 428.1 | 4.45 | 26.6 |
| attempt 1 | ff_hot, 3.6 V | 37.33 | 791.7 | 7.15 | 28.9 |

The 2:1 capacity at 3.0 V, ss_cold stays above 300 uA and the charge per pulse at 3.6 V, ff_hot stays under 40 pC. Gate energy rises by about 9 to 11 %.

## Notes

With the sizes as drawn before, the final bench gives 246 uA at 2.5 V, ss_cold, short of 250 uA. The series phase sets it. At the end of the 13 ns series phase each half is about 0.3 V short of VIN - VOUT, and of its drop S1 takes about three quarters and S2 one quarter, while the string's parallel phase is left about 0.16 V short of settled. S1 is not ours to change, so S2 was doubled, with CBOOT and the boost switches scaled to keep the boost at about 90 %, and S3a and S5 were widened by half.

The lowest b2 does not come from the string's discharge. At 3.6 V, ff_hot b2 falls to -0.16 V while the string conducts, but to -0.21 V as S4b opens with b2 and t2 left floating (its channel charge and gate overlap), and as SERB falls at the start of the series phase. A wider S4b would lower b2 further, so S4b was left as drawn, at about 5 % of the string's drop.
