# Model speed against the transistors

All figures come from the clean-clone CI run of commit d86e865 (2026-12-26). `make test` builds the model's records from the sign-off's own model_mean run at tt (3.3 V, 100 uA): the model's 1 ms ripple record took 0.15 s of CPU, its 250 us load step 0.17 s and the 18-point sweep of 200 us records 0.54 s, timed with Python's process clock (`build/model/summary.json`).

No 1 ms transistor record was run, so the transistor side below is an estimate. Each run of the model bench carries one whole-macro ripple run (bench/regulate.sp at 3.6 V and 10 uA, a 12.24 us record), whose CPU time the bench prints, and that time is scaled linearly to 1 ms. The scaled time includes the run's parsing and operating point, so it slightly overstates a long run. The model's 1 ms figure is at 100 uA, where it makes about ten times as many pulses as at 10 uA, so the ratio is if anything understated.

| Corner | Transistor run, 12.24 us | 1 ms on transistors, scaled | 1 ms in the model (tt) | Ratio |
|---|---|---|---|---|
| tt | 255.8 s | 20,900 s (5.8 h) | 0.15 s | about 140,000 |
| ss_cold | 242.1 s | 19,800 s (5.5 h) |  |  |
| ff_hot | 232.9 s | 19,000 s (5.3 h) |  |  |

The block benches that give the model its parameters cost about 129 to 140 s of CPU a corner in the model bench (divider, offset, two comparator delays, noise, the MIM units, the pulse run at the bench's own input and five crossing runs), so a model run at a new corner costs about two and a half minutes before its first record.
