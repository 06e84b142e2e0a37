# Crossings

Written by runs/record_crossings.py from the logs of `make -j4 crossings` (runs/crossings.toml), schematic, commit 8c2878e, 2026-12-25. Each bench ran once at each crossing, the offset bench over 30 mismatch samples and the others at nominal. Values with a range came from more than one run.

| Crossing | Process | VCTL | VIN unless a bench sets it | Temperature | Passives |
|---|---|---|---|---|---|
| ss_cold_high | ss | 1.62 V | 3.6 V | -40 C | high |
| ff_hot_low | ff | 1.62 V | 3.0 V | 85 C | low |
| ff_passives_high | ff | 1.98 V | 3.6 V | 85 C | high |
| ss_passives_low | ss | 1.62 V | 3.0 V | -40 C | low |

## divider

| Crossing | Conditions | tap_ratio | vout_for_reference_v | tracking_error_mv | settled_error_mv |
|---|---|---|---|---|---|
| ss_cold_high | as the crossing | 0.66674 | 1.1999 | 1.4687 | 1.0899 |
| ff_hot_low | as the crossing | 0.66674 | 1.1999 | 1.3524 | 0.75803 |
| ff_passives_high | as the crossing | 0.66674 | 1.1999 | 1.4663 | 1.088 |
| ss_passives_low | as the crossing | 0.66674 | 1.1999 | 1.3553 | 0.75992 |

## comparator_delay

| Crossing | Conditions | trip_mv | delay_ns | energy_pj |
|---|---|---|---|---|
| ss_cold_high | as the crossing | 0.83984 | 4.4495 | 0.20186 |
| ff_hot_low | as the crossing | 1.5039 | 3.4535 | 0.23341 |
| ff_passives_high | as the crossing | 0.64453 | 3.1341 | 0.39628 |
| ss_passives_low | as the crossing | 1.3477 | 4.4644 | 0.20118 |

## offset

| Crossing | Conditions | offset_mv |
|---|---|---|
| ss_cold_high | as the crossing | -4.8767..4.9255(sigma 2.48) |
| ff_hot_low | as the crossing | -4.9866..5.7922(sigma 2.71) |
| ff_passives_high | as the crossing | -4.657..4.5837(sigma 2.26) |
| ss_passives_low | as the crossing | -4.364..5.4382(sigma 2.48) |

## precharge

| Crossing | Conditions | i_pre_min_ma | i_pre_max_ma |
|---|---|---|---|
| ss_cold_high | as the crossing | 0.62248 | 0.93379 |
| ff_hot_low | as the crossing | 0.57679 | 0.96104 |
| ff_passives_high | as the crossing | 0.58179 | 0.87267 |
| ss_passives_low | as the crossing | 0.61781 | 1.0294 |

## pulse

| Crossing | Conditions | q_pulse_pc | capacity_ua | gate_energy_pj |
|---|---|---|---|---|
| ss_cold_high | as the crossing | 43.848 | 888.75 | 3.8218 |
| ff_hot_low | as the crossing | 14.561 | 330.42 | 2.6906 |
| ff_passives_high | as the crossing | 39.8 | 839.59 | 4.0354 |
| ss_passives_low | as the crossing | 15.143 | 350.63 | 2.4615 |

## phase_gen

| Crossing | Conditions | gap_ns | overlap_pc | shifter_delay_ns | switch_events | sweep_failures |
|---|---|---|---|---|---|---|
| ff_hot_low | as the crossing | 1.8138 | 6.9633e-05 | 0.49127 | 225 | 0 |

## wake

| Crossing | Conditions | t_wake_us | overshoot_mv |
|---|---|---|---|
| ss_cold_high | iload=0.0001 vin=3.0 | 2.1544 | 47.507 |
| ff_hot_low | iload=0.0001 vin=3.0 | 1.3572 | 69.868 |
| ff_passives_high | iload=0.0001 vin=3.0 | 2.3299 | 58.536 |
| ss_passives_low | iload=0.0001 vin=3.0 | 1.2612 | 45.028 |

## regulate

| Crossing | Conditions | vout_mean_v | ripple_mv | efficiency_pct | bottom_plate_min_v | pulses |
|---|---|---|---|---|---|---|
| ss_cold_high | iload=1e-05 vin=3.6 | 1.2191 | 44.423 | 43.472 | -0.16995 | 2 |
| ff_hot_low | iload=1e-05 vin=3.6 | 1.22 | 49.007 | 41.086 | -0.19459 | 4 |
| ff_passives_high | iload=1e-05 vin=3.6 | 1.2199 | 44.389 | 35.86 | -0.18837 | 2 |
| ss_passives_low | iload=1e-05 vin=3.6 | 1.221 | 49.014 | 42.726 | -0.17381 | 4 |

## Rows as signoff judged them

- offset_sigma, met on the schematic: 2.48393 mV (at most 4) at ss_cold_high, sigma of 30 samples
- offset_sigma, met on the schematic: 2.708568 mV (at most 4) at ff_hot_low, sigma of 30 samples
- offset_sigma, met on the schematic: 2.263264 mV (at most 4) at ff_passives_high, sigma of 30 samples
- offset_sigma, met on the schematic: 2.483016 mV (at most 4) at ss_passives_low, sigma of 30 samples
- break_before_make_gap, met on the schematic: 1.81379 ns (at least 1) at ff_hot_low
- shoot_through, met on the schematic: 6.96327e-05 pC (at most 0.05) at ff_hot_low
- shifter_delay, met on the schematic: 0.491268 ns (at most 3) at ff_hot_low
- stage_at_rest, met on the schematic: 0 (at most 0) at ff_hot_low
- wake_time, met on the schematic: 2.15443 us (at most 6) at ss_cold_high iload=0.0001 vin=3.0
- wake_time, met on the schematic: 1.35717 us (at most 6) at ff_hot_low iload=0.0001 vin=3.0
- wake_time, met on the schematic: 2.32986 us (at most 6) at ff_passives_high iload=0.0001 vin=3.0
- wake_time, met on the schematic: 1.26125 us (at most 6) at ss_passives_low iload=0.0001 vin=3.0
- ripple, met on the schematic: 44.42286 mV (at most 80) at ss_cold_high iload=1e-05 vin=3.6
- mean_output, met on the schematic: 1.219105 V (at least 1.16, at most 1.24) at ss_cold_high iload=1e-05 vin=3.6
- bottom_plate_min, met on the schematic: -0.169951 V (at least -0.25) at ss_cold_high iload=1e-05 vin=3.6
- ripple, met on the schematic: 49.00745 mV (at most 80) at ff_hot_low iload=1e-05 vin=3.6
- mean_output, met on the schematic: 1.220037 V (at least 1.16, at most 1.24) at ff_hot_low iload=1e-05 vin=3.6
- bottom_plate_min, met on the schematic: -0.194593 V (at least -0.25) at ff_hot_low iload=1e-05 vin=3.6
- ripple, met on the schematic: 44.3891 mV (at most 80) at ff_passives_high iload=1e-05 vin=3.6
- mean_output, met on the schematic: 1.21992 V (at least 1.16, at most 1.24) at ff_passives_high iload=1e-05 vin=3.6
- bottom_plate_min, met on the schematic: -0.188372 V (at least -0.25) at ff_passives_high iload=1e-05 vin=3.6
- ripple, met on the schematic: 49.01383 mV (at most 80) at ss_passives_low iload=1e-05 vin=3.6
- mean_output, met on the schematic: 1.221041 V (at least 1.16, at most 1.24) at ss_passives_low iload=1e-05 vin=3.6
- bottom_plate_min, met on the schematic: -0.173809 V (at least -0.25) at ss_passives_low iload=1e-05 vin=3.6
