# hoist-pump

hoist-pump is a SKY130 hard macro that holds a 1.2 V retention rail at up to 200 uA from a 3.0 to 3.6 V battery. It is a 2:1 series-parallel switched-capacitor converter with a 20 pF flying capacitor and an 800 pF output capacitor. A clocked double-tail comparator compares a tap of a 3 MOhm divider on the output with the 0.8 V reference, and at each rising clock edge where the tap is low the stage makes one charge-transfer pulse (pulse-frequency modulation). A current-limited precharge path brings an empty output up on wake, and a small synthesised sequencer steps the macro between power-down, wake and run. The comparator's intermediate stage keeps the latch's kickback off the high-impedance divider. The comparator and the phase generator are laid out in Magic and simulated from their extracted layouts.

```
 VIN 3.0-3.6 V ─────┬──────────────────────┬───────────────────────────┐
                    │                      │                           │
              ┌─────┴─────┐   SER SERB  ┌──┴────────────┐           ┌──┴───────┐
              │power_stage│◄────PAR─────┤  phase_gen    │   PREH    │precharge │
              │ S1..S4    │             │ latches, SR,  ├──────────►│ PMOS + R │
              │ CFLY COUT │             │ interlock,    │           └──┬───────┘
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

All figures below come from the CI run of commit 707e640 in a clean clone on 2026-12-25 (`make test`: SIGNOFF PASS for all three configurations, `signoff/comparator.toml`, `signoff/phase_gen.toml` and `signoff/hoist_pump.toml`, 40.4 minutes on 8 cores). A later clean-clone CI run of commit 12e518b (41.3 minutes, the same three verdicts) gave identical figures in every row, and the full table, with plots, is in the [datasheet](doc/datasheet.md), which `make datasheet` wrote from that later run. The comparator and the phase generator are simulated from their extracted layouts (capacitance only) in every bench that uses them. The divider, power stage and precharge are simulated from their schematics with estimated wire loads, and the sequencer as synthesised kit cells. signoff calls such a run "schematic", because not every block in it is extracted. Rows marked model are figures of the event-driven model, whose parameters come from block benches at the same corner. Where a row has two mismatch seeds, the range over both is given. tt is 1.8 V, 3.3 V, 25 C; ss_cold is 1.62 V, 3.0 V, -40 C; ff_hot is 1.98 V, 3.6 V, 85 C, each with the input voltage and load that the row sets.

| Row | Condition | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| wake_time | 3.0 V, 100 uA | at most 6 us | 1.73 us | 2.16 us | 1.36 us |
| ripple | 3.6 V, 10 uA | at most 80 mV | 42.6 to 42.8 mV | 28.6 to 31.3 mV | 45.2 to 45.3 mV |
| mean_output | 3.0 and 3.6 V, 10 and 200 uA | 1.16 to 1.24 V | 1.185 to 1.219 V | 1.183 to 1.213 V | 1.185 to 1.219 V |
| efficiency | 3.3 V, 100 uA, control rail counted | at least 50 % | 53.0 to 53.5 % | 51.5 to 51.8 % | 50.9 to 51.0 % |
| offset_sigma | 0.8 V common mode, 30 samples, extracted comparator | at most 4 mV | 2.79 mV | 3.07 mV | 2.73 mV |
| powerdown_current | EN low, clock running, 85 C | at most 1 uA | 0.008 uA | 0.002 uA | 0.059 uA |
| noload_power | no load | at most 30 uW (tt) | 14.5 uW | 11.3 uW | 19.1 uW |
| regulates_typical | 3.3 V, 100 uA | 1.16 to 1.24 V | 1.199 to 1.206 V | | |
| regulates | 3.3 V, 100 uA | 1.16 to 1.24 V | 1.199 to 1.206 V | 1.194 to 1.206 V | 1.197 to 1.206 V |
| model_ripple_agreement | model against its own transistor run, 3.6 V, 10 uA | at most 20 % | 1.8 % | 11.7 % | 3.3 % |
| sequencer_bench | self-checking testbench, Icarus | 0 failures | 0 | | |
| sequencer_reset | unknown outputs after reset, RTL and netlist | 0 | 0 | | |
| sequencer_route | stock OpenROAD flow, sky130hd | 0 violations | 0 | | |
| sequencer setup and hold slack | slow and fast Liberty, 5 % derate | at least 0 ns | setup 8.26 and 9.47 ns, hold 0.58 and 0.10 ns (slow, fast) | | |
| model_mean (own, model) | 3.3 V, 100 uA | 1.16 to 1.24 V | 1.209 V | 1.206 V | 1.207 V |
| bottom_plate_min (own) | 3.6 V, 10 uA | at least -0.25 V | -0.180 V | -0.153 V | -0.193 V |
| divider_ramp_error (own) | tap on a 0.25 V/us ramp | at most 2 mV | 0.16 mV | 0.55 mV | 0.32 mV |
| break_before_make_gap (own) | EN fall swept, 3.6 V | at least 1 ns | | 5.54 ns | 2.37 ns |
| shoot_through (own) | EN fall swept, 3.6 V | at most 0.05 pC | | 4.3e-9 pC | 0.00016 pC |
| shifter_delay (own) | SER shifter, 3.6 V | at most 3 ns | | 0.96 ns | 0.68 ns |
| kickback (stretch) | tap, comparator clocked, extracted comparator | at most 3 mV | 4.7 mV | 4.5 mV | 5.4 mV |
| efficiency_stretch | 3.3 V, 100 uA | at least 60 % | 53.0 to 53.5 % | 51.5 to 51.8 % | 50.9 to 51.0 % |
| wake_overshoot (own stretch) | 3.0 V, 100 uA | at most 40 mV | 9.8 mV | 10.7 mV | 8.6 mV |

The drawn blocks are judged alone in their own configurations, on their extracted netlists:

| Block | Row | Limit | tt | ss_cold | ff_hot | Area |
|---|---|---|---|---|---|---|
| comparator | decision_delay, clock pin to output at 5 mV | at most 5 ns | 3.95 ns | 4.91 ns | 3.47 ns | 487 um2 |
| phase_gen | ser_delay, OUTN fall to the S2 gate at 3.6 V | at most 5 ns | 1.73 ns | 2.43 ns | 1.42 ns | 4680 um2 |

Both are DRC clean in Magic's rules and KLayout's deck and match their schematics in LVS. Four planted faults are caught in that run: a slip in the comparator's latch wiring by LVS, a precharge gate fault by the power-down row, a sequencer hand-over qualified by CKE instead of PRE by the sequencer testbench (2187 failed checks), and one shorted segment of the divider's bottom leg by the model's mean row (1.261 to 1.262 V in the model, against 1.16 to 1.24 V).

Two stretch rows are missed and gate nothing, and they stand in `signoff/pending` with their figures and the attempts made on them (`doc/notes.rst`). The wake overshoot came down from 43 to 53 mV to about 10 mV once a trim capacitor balanced the divider's poly capacitance, which had made the tap lag the precharge ramp. The offset sigma moved from 2.0 to 2.3 mV in the previous run to 2.7 to 3.1 mV here with an unchanged comparator, which we read as a new set of mismatch draws (see the notes). The no-load figure at ss_cold and ff_hot is a stretch row of our own, because the specification sets no-load power at typical only. The time of each bench's runs is in `runs/cpu.csv` (213 core minutes), and the model's speed against the transistors (about 75,000 times, estimated) in `runs/model_speed.md`. Every figure of every block's shortest bench at the four crossings of the specification's ranges is in `runs/crossings.md` (schematic at commit 8c2878e, all rows met, before the divider's trim), and the check that the drawn sheets match the earlier netlists is in `runs/schematic_redraw.md`.

| Comparator | Phase generator |
|---|---|
| ![comparator layout](doc/img/comparator.png) | ![phase generator layout](doc/img/phase_gen.png) |

The pictures are written by `make layout` (`hoist_pump/layout_png.py`) from the layouts of the same commit.

## Running it

The project needs ngspice, xschem, Magic, Netgen, KLayout, Yosys, Icarus, the SKY130 kit under `PDK_ROOT`, Python 3 with numpy, and `signoff`, the sign-off tool that judges every row. Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

```
make sim        # builds the netlists and layouts and runs the whole macro at tt (regulate bench)
make layout     # draws the comparator and phase generator, DRC, LVS and extraction, and their pictures
make model      # block benches at one corner, then the model's load step, 1 ms ripple record and sweep
make datasheet  # doc/datasheet.md and its plots from the last make signoff and make model
make crossings  # every block's shortest bench at the crossings of the ranges (make -j4; outside CI)
make test       # pytest, the pending list, signoff run on every configuration, then make model and make datasheet
```

`make sim`, `make wake`, `make ripple` and `make model` take `CORNER` (tt, ss_cold, ff_hot) and `VIN`, `TEMP` and `ILOAD`, each of which defaults to the corner's own value, for example `make wake CORNER=ss_cold VIN=3.0 ILOAD=100e-6`. `.ci/run` installs what the project uses and runs `make test`.

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics (comparator, divider, phase_gen with its level shifter, power_stage, precharge) |
| `layout/` | Magic scripts of the comparator and the phase generator |
| `spice/` | the hand-written top level |
| `rtl/` | the sequencer, its synthesis to kit cells, its testbench and reset test in Icarus, and its OpenROAD flow script |
| `bench/` | ngspice decks, one for each figure, and the model's command bench (`bench/model.py`) |
| `hoist_pump/` | measurement code for the regulate bench, the event-driven model and its records, the datasheet generator, and the layout pictures |
| `tests/` | pytest cases on synthetic waveforms, and the planted faults |
| `signoff/` | the configurations, the locked limits and the pending list |
| `doc/` | the datasheet, design review, design notes and the plots |
| `runs/` | recorded CPU times, the model's speed, the crossings, the schematic redraw and sweeps too long for CI |
