# hoist-pump

hoist-pump is a SKY130 hard macro that holds a 1.2 V retention rail at up to 200 uA from a 3.0 to 3.6 V battery. It is a 2:1 series-parallel switched-capacitor converter with a 20 pF flying capacitor and an 800 pF output capacitor. The flying capacitor is drawn as two 10 pF halves, each with its own switches, beside the fifth switch and the gate boost that the 3:2 ratio will need, so that the ratio can be added without a new floorplan. A clocked double-tail comparator compares a tap of a 3 MOhm divider on the output with the 0.8 V reference, and at each rising clock edge where the tap is low the stage makes one charge-transfer pulse (pulse-frequency modulation). A current-limited precharge path brings an empty output up on wake, and a small synthesised sequencer steps the macro between power-down, wake and run. The comparator's intermediate stage keeps the latch's kickback off the high-impedance divider. A guard in the phase generator's VIN domain holds the precharge switch and the series switches off while the control rail is absent, so the battery and the control rail may come up and go down in either order. The comparator, the phase generator and the power stage are laid out in Magic and simulated from their extracted layouts.

```
 VIN 3.0-3.6 V ─────┬──────────────────────┬───────────────────────────┐
                    │                      │                           │
              ┌─────┴─────┐   SER SERB  ┌──┴────────────┐           ┌──┴───────┐
              │power_stage│◄────PAR─────┤  phase_gen    │   PREH    │precharge │
              │ S1a..S5   │             │ latches, SR,  ├──────────►│ PMOS + R │
              │ C1 C2 COUT│             │ interlock,    │           └──┬───────┘
              └─────┬─────┘             │ level shifters│              │
                    │                   └─┬──▲───▲──┬───┘              │
 VOUT 1.2 V ◄───────┴───────────┬─────────│──│───│──│──────────────────┘
                                │    CCLK │  │OUTP/OUTN │DEC
                          ┌─────┴───┐   ┌─▼──┴─┐  │   ┌──▼────────┐
                          │ divider ├TAP┤compar│  │   │ sequencer ├──► PG
                          └─────────┘   │ ator │  │   └──┬────────┘
                             VREF 0.8 V─┤      │  │ CKE RUN PRE
                                        └──────┘  └──────┘
 CLK 20 MHz ─┐
 EN ─────────┴─ NAND2 + inverter ─► internal clock for the sequencer and phase_gen
 VCTL 1.62-1.98 V feeds the comparator, the phase generator's low side and the sequencer
```

## Results

All figures below come from the CI run of commit 20851bb in a clean clone on 2026-12-26 (`make test`: SIGNOFF PASS for all three configurations, `signoff/comparator.toml`, `signoff/phase_gen.toml` and `signoff/hoist_pump.toml`, 26.4 minutes on 8 cores and 140.8 core-minutes of CPU for the whole `.ci/run`). The full table, with plots, is in the [datasheet](doc/datasheet.md), which `make datasheet` wrote from that run. The comparator and the phase generator are simulated from their extracted layouts (capacitance only) in every bench that uses them. The divider, power stage and precharge are simulated from their schematics with estimated wire loads and bottom plates, and the sequencer as synthesised kit cells. signoff calls such a run "schematic", because not every block in it is extracted. Rows marked model are figures of the event-driven model, whose parameters come from block benches at the same corner. Where a row has two mismatch seeds, the range over both is given. tt is 1.8 V, 3.3 V, 25 C; ss_cold is 1.62 V, 3.0 V, -40 C; ff_hot is 1.98 V, 3.6 V, 85 C, each with the input voltage and load that the row sets.

| Row | Condition | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| wake_time | 3.0 V, 100 uA | at most 6 us | 1.73 us | 2.16 us | 1.36 us |
| ripple | 3.6 V, 10 uA | at most 80 mV | 42.8 to 44.3 mV | 25.8 to 30.8 mV | 46.9 to 47.6 mV |
| mean_output | 3.0 and 3.6 V, 10 and 200 uA | 1.16 to 1.24 V | 1.192 to 1.221 V | 1.191 to 1.212 V | 1.192 to 1.223 V |
| efficiency | 3.3 V, 100 uA, control rail counted | at least 50 % | 57.4 to 58.0 % | 56.7 to 58.7 % | 55.5 to 55.6 % |
| offset_sigma | 0.8 V common mode, 30 samples, extracted comparator | at most 4 mV | 2.41 mV | 2.58 mV | 2.35 mV |
| powerdown_current | EN low, clock running, 85 C | at most 1 uA | 0.009 uA | 0.002 uA | 0.062 uA |
| noload_power | no load | at most 30 uW (tt) | 14.5 uW | 11.2 uW | 19.1 uW |
| regulates_typical | 3.3 V, 100 uA | 1.16 to 1.24 V | 1.204 to 1.211 V | | |
| regulates | 3.3 V, 100 uA | 1.16 to 1.24 V | 1.204 to 1.211 V | 1.201 to 1.206 V | 1.206 to 1.209 V |
| model_ripple_agreement | model against its own transistor run, 3.6 V, 10 uA | at most 20 % | 2.0 % | 0.3 % | 0.3 % |
| sequencer_bench | self-checking testbench, Icarus | 0 failures | 0 | | |
| sequencer_reset | unknown outputs after reset, RTL and netlist | 0 | 0 | | |
| sequencer_route | stock OpenROAD flow, sky130hd | 0 violations | 0 | | |
| sequencer setup and hold slack | slow and fast Liberty, 5 % derate | at least 0 ns | setup 8.26 and 9.47 ns, hold 0.58 and 0.10 ns (slow, fast) | | |
| model_mean (own, model) | 3.3 V, 100 uA | 1.16 to 1.24 V | 1.209 V | 1.207 V | 1.210 V |
| bottom_plate_min (own) | 3.6 V, 10 uA | at least -0.25 V | -0.179 to -0.156 V | -0.188 to -0.173 V | -0.177 to -0.146 V |
| divider_ramp_error (own) | tap on a 0.25 V/us ramp | at most 2 mV | 0.17 mV | 0.56 mV | 0.31 mV |
| pair_offset (own) | input pair with its drawn diffusion edges | at most 1 mV | 0.71 mV | 0.71 mV | 0.71 mV |
| supply_order_output_rise (own) | VIN up with VCTL absent, at power-up and later, 10 uA | at most 50 mV | 0.29 mV | 0.23 mV | 0.37 mV |
| supply_order_vin_current (own) | VIN current with VCTL absent | at most 1 uA | 0.003 uA | 0.001 uA | 0.006 uA |
| supply_order_output_low and _high (own) | output 3 to 5 us after each return of VCTL | 1.16 to 1.24 V | 1.213 to 1.216 V | 1.202 to 1.206 V | 1.217 to 1.226 V |
| supply_order_power_good (own) | returns after which PG is not high | 0 | 0 | 0 | 0 |
| break_before_make_gap (own) | EN fall swept, 3.6 V | at least 1 ns | | 5.56 ns | 2.39 ns |
| shoot_through (own) | EN fall swept, 3.6 V | at most 0.05 pC | | 6.3e-9 pC | 0.00012 pC |
| shifter_delay (own) | SER shifter, 3.6 V | at most 3 ns | | 0.98 ns | 0.63 ns |
| kickback (stretch) | tap, comparator clocked, extracted comparator | at most 3 mV | 4.7 mV | 4.5 mV | 5.4 mV |
| efficiency_stretch | 3.3 V, 100 uA | at least 60 % | 57.4 to 58.0 % | 56.7 to 58.7 % | 55.5 to 55.6 % |
| wake_overshoot (own stretch) | 3.0 V, 100 uA | at most 40 mV | 12.8 mV | 22.7 mV | 11.2 mV |

The drawn blocks are judged alone in their own configurations, on their extracted netlists:

| Block | Row | Limit | tt | ss_cold | ff_hot | Area |
|---|---|---|---|---|---|---|
| comparator | decision_delay, clock pin to output at 5 mV | at most 5 ns | 3.98 ns | 4.94 ns | 3.48 ns | 487 um2 |
| phase_gen | ser_delay, OUTN fall to the S2 gate at 3.6 V | at most 5 ns | 1.74 ns | 2.45 ns | 1.43 ns | 6144 um2 |

Both are DRC clean in Magic's rules and KLayout's deck and match their schematics in LVS. Five planted faults are caught in that run: a slip in the comparator's latch wiring by LVS, a precharge gate fault by the power-down row (523 to 666 uA), the supply guard's detector wired past its diode by the power-down row (1.19 uA at ff_hot), a sequencer hand-over qualified by CKE instead of PRE by the sequencer testbench (2187 failed checks), and one shorted segment of the divider's bottom leg by the model's mean row (1.261 to 1.266 V in the model, against 1.16 to 1.24 V).

Three changes since the CI run of commit 707e640 move these figures. A guard in the phase generator's VIN domain, a latch that VCTL clears and a starved detector sets again, now holds PREH low, SER low and PAR high while the control rail is absent. Before it, the supply-order bench took the output to 3.2 V at tt with VCTL absent. The comparator's input pair has two dummy fingers abutted at each end of its diffusion, which brings the pair's diffusion-edge offset from 5.1 mV to 0.71 mV at the tap on a bench with the drawn sa and sb, because the extraction carries no such values. The flying capacitor's bottom-plate estimate is now the kit's figure for met3 over field, 0.18 pF in place of 2 pF, and the efficiency rose from 50.9 to 53.5 % to 55.5 to 58.7 % over the corners. Because the smaller plate no longer slows the bottom node, S4 is now 34 um against 16 um for S3, so the plate stays above -0.25 V. The hand-over overshoot at ss_cold rose from 10.7 to 22.7 mV with these changes, still inside its stretch row. Each of these, with its cause and the runs behind it, is in `doc/notes.rst`.

Two stretch rows are missed and gate nothing, and they stand in `signoff/pending` with their figures and the attempts made on them. The no-load figure at ss_cold and ff_hot is a stretch row of our own, because the specification sets no-load power at typical only. The 3:2 mode that the specification names as later work is not built, and stands in `signoff/pending` as a part. The CPU time of every tool that the run started, faults' reruns included, is in `runs/cpu.csv`, with the 140.8 core-minutes that `.ci/run` printed for itself, and the model's speed against the transistors in `runs/model_speed.md`. Every figure of every block's shortest bench at the four crossings of the specification's ranges is in `runs/crossings.md` (schematic at commit 8c2878e, all rows met, before the divider's trim and the changes above), and the check that the drawn sheets match the earlier netlists is in `runs/schematic_redraw.md`.

| Comparator | Phase generator | Power stage |
|---|---|---|
| ![comparator layout](doc/img/comparator.png) | ![phase generator layout](doc/img/phase_gen.png) | ![power stage layout](doc/img/power_stage.png) |

The pictures are written by `make layout` (`hoist_pump/layout_png.py`) from the layouts of the same commit.

## Running it

The project needs ngspice, xschem, Magic, Netgen, KLayout, Yosys, Icarus, the SKY130 kit under `PDK_ROOT`, Python 3 with numpy, and `signoff`, the sign-off tool that judges every row. Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

```
make sim        # builds the netlists and layouts and runs the whole macro at tt (regulate bench)
make layout     # draws the comparator, phase generator and power stage, DRC, LVS and extraction, and their pictures
make model      # block benches at one corner, then the model's load step, 1 ms ripple record and sweep
make datasheet  # doc/datasheet.md and its plots from the last make signoff and make model
make crossings  # every block's shortest bench at the crossings of the ranges (make -j4; outside CI)
make test       # pytest, the pending list, signoff run on every configuration, the model's records and make datasheet
```

`make sim`, `make wake`, `make ripple` and `make model` take `CORNER` (tt, ss_cold, ff_hot) and `VIN`, `TEMP` and `ILOAD`, each of which defaults to the corner's own value, for example `make wake CORNER=ss_cold VIN=3.0 ILOAD=100e-6`. `.ci/run` installs what the project uses, runs `make test` and prints the CPU time of everything that it ran. In `make test` the model's records (load step, 1 ms record and sweep) take their parameters from the sign-off's own model_mean run at tt, so the block benches are not run twice.

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics (comparator, divider, phase_gen with its level shifter, power_stage, precharge) |
| `layout/` | Magic scripts of the comparator, the phase generator and the power stage |
| `spice/` | the hand-written top level |
| `rtl/` | the sequencer, its synthesis to kit cells, its testbench and reset test in Icarus, and its OpenROAD flow script |
| `bench/` | ngspice decks, one for each figure, and the model's command bench (`bench/model.py`) |
| `hoist_pump/` | measurement code for the regulate bench, the event-driven model and its records, the datasheet generator, and the layout pictures |
| `tests/` | pytest cases on synthetic waveforms, and the planted faults |
| `signoff/` | the configurations, the locked limits and the pending list |
| `doc/` | the datasheet, design review, design notes and the plots |
| `runs/` | recorded CPU times, the model's speed, the crossings, the schematic redraw, the 3:2 sizing of the power stage (`runs/ratio_3to2.md`) and sweeps too long for CI |
