# Model speed against the transistors

All figures come from the clean-clone CI run of commit 707e640 (2026-12-25). `make model` at tt (3.3 V, 100 uA), which CI runs after the sign-off, ran the model's 1 ms ripple record in 0.17 s of CPU, its 250 us load step in 0.06 s and the 18-point sweep of 200 us records in 0.64 s, timed with Python's process clock (`build/model/summary.json`).

No 1 ms transistor record was run, so the transistor side below is an estimate. Each run of the model bench carries one 16 us whole-macro ripple run (bench/regulate.sp at 3.6 V and 10 uA), whose CPU time the bench prints, and that time is scaled linearly to 1 ms. The scaled time includes the run's parsing and operating point, so it slightly overstates a long run. The model's 1 ms figure is at 100 uA, where it makes about ten times as many pulses as at 10 uA, so the ratio is if anything understated.

| Corner | Transistor run, 16 us | 1 ms on transistors, scaled | 1 ms in the model (tt) | Ratio |
|---|---|---|---|---|
| tt | 204.7 s | 12,800 s (3.6 h) | 0.17 s | about 75,000 |
| ss_cold | 212.1 s | 13,300 s (3.7 h) | | |
| ff_hot | 209.3 s | 13,100 s (3.6 h) | | |

The block benches that give the model its parameters cost about 160 to 170 s of CPU a corner (divider, offset, two comparator delays, noise, the MIM units, three pulse runs and the crossing bench), so a model run at a new corner costs about three minutes before its first record.
