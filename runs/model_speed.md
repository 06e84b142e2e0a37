# Model speed against the transistors

The event-driven model ran a 1 ms ripple record in 0.13 s of CPU at 3.6 V and 10 uA (298 pulses), from the parameters that the model bench wrote at tt (`signoff sim` of the `model` bench at 3.6 V and 10 uA). `make model` at tt (3.3 V, 100 uA) ran its 1 ms record in 0.11 s, its 250 us load step in 0.24 s and the 18-point sweep of 200 us records in 0.41 s. All were timed with Python's process clock on this machine.

No 1 ms transistor record was run. The transistor figures below are estimates. Each run of the model bench carries one 16 us whole-macro ripple run (bench/regulate.sp at 3.6 V and 10 uA), and its CPU time was scaled linearly to 1 ms. The scaled time includes the run's parsing and operating point, so it slightly overstates a long run.

| Corner | Transistor run, 16 us | 1 ms on transistors, scaled | 1 ms in the model |
|---|---|---|---|
| tt | 207 s | 13,000 s (3.6 h) | 0.13 s |
| ss_cold | 243 s | 15,200 s (4.2 h) | |
| ff_hot | 204 s | 12,800 s (3.5 h) | |

At tt the model is about 10^5 times faster. The block benches that give the model its parameters cost about 130 s of CPU a corner (divider, offset, two comparator delays, noise, MIM units and three pulse runs), so a model run at a new corner costs about two minutes before its first record.
