# Phase generator sweeps

The phase generator bench (`bench/phase_gen.sp`) sweeps the EN fall across one clock period in 0.2 ns steps, 250 transients a corner, with VIN at 3.6 V. CI runs it at ss_cold and ff_hot. The table holds one run at each corner from the schematic at commit e2f8bd1, made with `signoff sim signoff/hoist_pump.toml phase_gen --corner CORNER --at vin=3.6` on 2026-12-25. The tt run is recorded here only.

| Corner | gap_ns | overlap_pc | shifter_delay_ns | switch_events | sweep_failures | elapsed |
|---|---|---|---|---|---|---|
| tt | 1.603 | 0.00022 | 0.436 | 226 | 0 | 12.6 min |
| ss_cold (1.62 V, -40 C) | 2.690 | 2.4e-6 | 0.514 | 216 | 0 | 13.2 min |
| ff_hot (1.98 V, 85 C) | 1.269 | 0.0034 | 0.358 | 229 | 0 | 12.1 min |

The least gap at ff_hot falls where EN drops just as SER is commanded. In the runt region the stage gives a short but whole series pulse or none, and it came to rest in the parallel phase at every one of the 750 sweep points.

## Extracted phase generator

With the phase generator and the comparator simulated from their extracted layouts, the clean-clone CI run of commit 1b6afb5 on 2026-12-25 gave the figures below, at 3.6 V. The sweep's points are unchanged, and each run took about 12.5 minutes.

| Corner | gap_ns | overlap_pc | shifter_delay_ns | sweep_failures | elapsed |
|---|---|---|---|---|---|
| ss_cold (1.62 V, -40 C) | 5.579 | 4.2e-9 | 0.962 | 0 | 12.1 min |
| ff_hot (1.98 V, 85 C) | 2.366 | 0.00016 | 0.619 | 0 | 12.7 min |

The gaps are wider than on the schematic because the extracted interlock is slower, which also shortens the series phase (see the design notes). The first extracted layout, with every net routed through a shared channel, gave 6.10 and 2.60 ns in single `signoff sim` runs.
