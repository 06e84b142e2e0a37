# Model speed against the transistors

All figures come from the clean-clone CI run of commit 20851bb (2026-12-26). `make test` builds the model's records from the sign-off's own model_mean run at tt (3.3 V, 100 uA): the model's 1 ms ripple record took 0.18 s of CPU, its 250 us load step 0.41 s and the 18-point sweep of 200 us records 0.62 s, timed with Python's process clock (`build/model/summary.json`).

No 1 ms transistor record was run, so the transistor side below is an estimate. Each run of the model bench carries one whole-macro ripple run (bench/regulate.sp at 3.6 V and 10 uA, a 12.24 us record), whose CPU time the bench prints, and that time is scaled linearly to 1 ms. The scaled time includes the run's parsing and operating point, so it slightly overstates a long run. The model's 1 ms figure is at 100 uA, where it makes about ten times as many pulses as at 10 uA, so the ratio is if anything understated.

| Corner | Transistor run, 12.24 us | 1 ms on transistors, scaled | 1 ms in the model (tt) | Ratio |
|---|---|---|---|---|
| tt | 155.0 s | 12,700 s (3.5 h) | 0.18 s | about 71,000 |
| ss_cold | 162.8 s | 13,300 s (3.7 h) |  |  |
| ff_hot | 149.1 s | 12,200 s (3.4 h) |  |  |

The block benches that give the model its parameters cost about 105 to 110 s of CPU a corner in the model bench (divider, offset, two comparator delays, noise, the MIM units, the pulse run at the bench's own input and five crossing runs), so a model run at a new corner costs about two minutes before its first record.
