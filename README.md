# hoist-pump

hoist-pump is a SKY130 hard macro that holds a 1.2 V retention rail at up to 200 uA from a 3.0 to 3.6 V battery. It is a 2:1 series-parallel switched-capacitor converter with a 20 pF flying capacitor and an 800 pF output capacitor. The flying capacitor is drawn as two 10 pF halves, each with its own switches, beside the fifth switch and the gate boost that the 3:2 ratio will need, so that the ratio can be added without a new floorplan. A clocked double-tail comparator compares a tap of a 3 MOhm divider on the output with the 0.8 V reference, and at each rising clock edge where the tap is low the stage makes one charge-transfer pulse (pulse-frequency modulation). A current-limited precharge path brings an empty output up on wake, and a small synthesised sequencer steps the macro between power-down, wake and run. The comparator's intermediate stage keeps the latch's kickback off the high-impedance divider. A guard in the phase generator's VIN domain holds the precharge switch and the series switches off while the control rail is absent, so the battery and the control rail may come up and go down in either order. The guard's released side, brought down into the control-rail domain, is also the power-on reset (PORB). Until the guard releases, at about 1.3 to 1.4 V of VCTL or 1.2 to 1.5 V of VIN, whichever supply comes last, it holds the sequencer in power-down, the series command clear and the parallel command set, and the sequencer stops its own clock only in the full run state. The comparator, the phase generator and the power stage are laid out in Magic and simulated from their extracted layouts.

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
                                │    CCLK │  │OUTP/OUTN │DEC PORB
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

All figures below come from the CI run of commit d86e865 in a clean clone on 2026-12-26 (`make test`: SIGNOFF PASS for all four configurations, `signoff/comparator.toml`, `signoff/phase_gen.toml`, `signoff/power_stage.toml` and `signoff/hoist_pump.toml`, 41.6 minutes on 8 cores and 203.2 core-minutes of CPU for the whole `.ci/run`). The full table, with plots, is in the [datasheet](doc/datasheet.md), which `make datasheet` wrote from that run. The comparator, the phase generator and the power stage are simulated from their extracted layouts (capacitance only) in every whole-macro bench, except the phase generator's EN sweep, which loads the phase generator with the stage's switches, boost and flying halves as kit devices so that each switch's current can be probed. The divider and precharge are simulated from their schematics with estimated wire loads, and the sequencer as synthesised kit cells. signoff calls such a run "schematic", because not every block in it is extracted. Rows marked model are figures of the event-driven model, whose parameters come from block benches at the same corner. Where a row has two mismatch seeds, the range over both is given. tt is 1.8 V, 3.3 V, 25 C; ss_cold is 1.62 V, 3.0 V, -40 C; ff_hot is 1.98 V, 3.6 V, 85 C, each with the input voltage and load that the row sets.

| Row | Condition | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| wake_time | 3.0 V, 100 uA | at most 6 us | 1.81 us | 2.24 us | 1.42 us |
| ripple | 3.6 V, 10 uA | at most 80 mV | 51.6 to 52.3 mV | 36.5 to 41.2 mV | 53.4 to 55.2 mV |
| mean_output | 3.0 and 3.6 V, 10 and 200 uA | 1.16 to 1.24 V | 1.195 to 1.224 V | 1.196 to 1.216 V | 1.199 to 1.225 V |
| efficiency | 3.3 V, 100 uA, control rail counted | at least 50 % | 56.9 to 58.0 % | 56.3 to 58.0 % | 54.9 to 55.0 % |
| offset_sigma | 0.8 V common mode, 30 samples, extracted comparator | at most 4 mV | 2.41 mV | 2.58 mV | 2.35 mV |
| powerdown_current | EN low, clock running, 85 C | at most 1 uA | 0.009 uA | 0.002 uA | 0.062 uA |
| noload_power | no load | at most 30 uW (tt) | 14.5 uW | 11.2 uW | 19.1 uW |
| regulates_typical | 3.3 V, 100 uA | 1.16 to 1.24 V | 1.207 to 1.212 V | | |
| regulates | 3.3 V, 100 uA | 1.16 to 1.24 V | 1.207 to 1.212 V | 1.204 to 1.210 V | 1.208 to 1.213 V |
| model_ripple_agreement | model against its own transistor run, 3.6 V, 10 uA | at most 20 % | 0.1 % | 6.5 % | 0.6 % |
| sequencer_bench | self-checking testbench, Icarus | 0 failures | 0 | | |
| sequencer_reset | unknown outputs after reset, RTL and netlist | 0 | 0 | | |
| sequencer_route | stock OpenROAD flow, sky130hd | 0 violations | 0 | | |
| sequencer setup and hold slack | slow and fast Liberty, 5 % derate | at least 0 ns | setup 8.26 and 9.47 ns, hold 0.58 and 0.10 ns (slow, fast) | | |
| model_mean (own, model) | 3.3 V, 100 uA | 1.16 to 1.24 V | 1.213 V | 1.212 V | 1.214 V |
| bottom_plate_min (own) | 3.6 V, 10 uA, lower of b1 and b2 | at least -0.25 V | -0.176 to -0.164 V | -0.194 to -0.159 V | -0.178 to -0.174 V |
| divider_ramp_error (own) | tap on a 0.25 V/us ramp | at most 2 mV | 0.17 mV | 0.56 mV | 0.31 mV |
| pair_offset (own) | input pair with its drawn diffusion edges | at most 1 mV | 0.71 mV | 0.71 mV | 0.71 mV |
| supply_order_output_rise (own) | VIN up with VCTL absent, at power-up and later, 10 uA | at most 50 mV | 0.53 mV | 0.42 mV | 0.66 mV |
| supply_order_vin_current (own) | VIN current with VCTL absent | at most 1 uA | 0.003 uA | 0.001 uA | 0.006 uA |
| supply_order_output_low and _high (own) | output 3 to 5 us after each return of VCTL | 1.16 to 1.24 V | 1.213 to 1.215 V | 1.204 to 1.211 V | 1.223 to 1.226 V |
| supply_order_power_good (own) | returns after which PG is not high | 0 | 0 | 0 | 0 |
| break_before_make_gap (own) | EN fall swept, 3.6 V, S2 timed at its boosted gate | at least 1 ns | | 5.57 ns | 2.43 ns |
| shoot_through (own) | EN fall swept, 3.6 V, each half | at most 0.05 pC | | 0.00016 pC | 0.0012 pC |
| shifter_delay (own) | SER shifter, 3.6 V | at most 3 ns | | 0.98 ns | 0.62 ns |
| kickback (stretch) | tap, comparator clocked, extracted comparator | at most 3 mV | 4.7 mV | 4.5 mV | 5.4 mV |
| efficiency_stretch | 3.3 V, 100 uA | at least 60 % | 56.9 to 58.0 % | 56.3 to 58.0 % | 54.9 to 55.0 % |
| wake_overshoot (own stretch) | 3.0 V, 100 uA | at most 40 mV | 16.0 mV | 13.1 mV | 24.4 mV |

The drawn blocks are judged alone in their own configurations, on their extracted netlists:

| Block | Row | Limit | tt | ss_cold | ff_hot | Area |
|---|---|---|---|---|---|---|
| comparator | decision_delay, clock pin to output at 5 mV | at most 5 ns | 3.98 ns | 4.94 ns | 3.48 ns | 487 um2 |
| phase_gen | ser_delay, OUTN fall to the S2 gate (SER) at 3.6 V | at most 5 ns | 1.83 ns | 2.52 ns | 1.51 ns | 6144 um2 |
| power_stage | series_charge, one pulse into 1.2 V held, 17 ns series phase at 3.0 V on kit drivers | at least 15 pC | 21.4 pC | 24.1 pC | 19.1 pC | 0.497 mm2 |

All three are DRC clean in Magic's rules and KLayout's deck and match their schematics in LVS. Five planted faults are caught in that run: a slip in the comparator's latch wiring by LVS, a precharge gate fault by the power-down row (530 to 685 uA), the supply guard's detector wired past its diode by the power-down row (1.19 uA at ff_hot), a sequencer hand-over qualified by CKE instead of PRE by the sequencer testbench (2187 failed checks), and one shorted segment of the divider's bottom leg by the model's mean row (1.267 to 1.271 V in the model, against 1.16 to 1.24 V).

The power stage is now split into two 10 pF halves, each with its own S1 to S4, beside S5 (b1 to t2) and a gate boost for S2a and S2b, the parts that the 3:2 ratio will use. For 2:1 both halves are driven together by PAR, and S5's gate is held at VSS at the top level until the phase generator makes the mode gates. The boost lifts the shared gate of S2a and S2b to about VOUT + VIN (4.4 V at 3.6 V), so their gate-source voltage stays near VIN, and S3a sits in a p-well held at VOUT inside a deep n-well. The stage is drawn by `layout/power_stage.tcl`, with every switch and the boost in one cluster beside the gate pins so that each gate net carries under 20 fF of wiring, and every whole-macro bench now simulates it from its extraction in place of the 0.18 pF bottom-plate estimate (b1 and b2 extract at about 0.1 pF each). Before the stage was drawn, the 3:2 mode was shown on a 3:2 pulse bench with the halves wired for it by the bench (`bench/pulse_3to2.sp`, design runs in `runs/ratio_3to2.md`): 337 uA of loop capacity into 1.16 V at 2.5 V and ss_cold against the 250 uA target, and at 3.0 V and ff_hot b1 at -0.127 V, b2 at -0.163 V and t1 0.091 V above VIN, on the drawn stage. Against the CI run of commit 20851bb, each 2:1 pulse carries about 13 % more charge, the ripple at 3.6 V and 10 uA rose from 47.6 to 55.2 mV at worst, and the efficiency moved from 55.5 to 55.6 % to 54.9 to 55.0 % at ff_hot and from 57.4 to 58.0 % to 56.9 to 58.0 % at tt. The notes give the sizing, the floorplan and the plate margins that set these.

Two stretch rows are missed and gate nothing, and they stand in `signoff/pending` with their figures and the attempts made on them, as do the CI budget and the 57 % efficiency target of this stage's work. The no-load figure at ss_cold and ff_hot is a stretch row of our own, because the specification sets no-load power at typical only. The 3:2 mode's control and rows are not built, and stand in `signoff/pending` as a part. The CPU time of every tool that the run started, faults' reruns included, is in `runs/cpu.csv`, with the 203.2 core-minutes that `.ci/run` printed for itself, and the model's speed against the transistors in `runs/model_speed.md`. Every figure of every block's shortest bench at the four crossings of the specification's ranges is in `runs/crossings.md` (schematic at commit 8c2878e, all rows met, before the divider's trim, the layouts and the split stage), and the check that the drawn sheets match the earlier netlists is in `runs/schematic_redraw.md`.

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
