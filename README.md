# hoist-pump

hoist-pump is a SKY130 hard macro that holds a 1.2 V retention rail at up to 200 uA from a 3.0 to 3.6 V battery. It is a 2:1 series-parallel switched-capacitor converter with a 20 pF flying capacitor and an 800 pF output capacitor. A clocked double-tail comparator compares a tap of a 3 MOhm divider on the output with the 0.8 V reference, and at each rising clock edge where the tap is low the stage makes one charge-transfer pulse (pulse-frequency modulation). A current-limited precharge path brings an empty output up on wake, and a small synthesised sequencer steps the macro between power-down, wake and run. The comparator's intermediate stage keeps the latch's kickback off the high-impedance divider.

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

All figures below come from the schematic (leaf netlists from xschem, the sequencer as synthesised kit cells, estimated wire loads), in the CI run of commit e2fcc85 in a clean clone on 2026-12-25 (`signoff run signoff/hoist_pump.toml`, verdict SIGNOFF OPEN, 33.8 minutes on 8 cores). None comes from an extracted layout or from the model, because neither exists yet. Where a row has two mismatch seeds, the worse of the two is given. tt is 1.8 V, 3.3 V, 25 C; ss_cold is 1.62 V, 3.0 V, -40 C; ff_hot is 1.98 V, 3.6 V, 85 C, each with the input voltage and load that the row sets.

| Row | Condition | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| wake_time | 3.0 V, 100 uA | at most 6 us | 1.73 us | 2.15 us | 1.36 us |
| ripple | 3.6 V, 10 uA | at most 80 mV | 47.3 mV | 43.3 mV | 49.6 mV |
| mean_output | 3.0 and 3.6 V, 10 and 200 uA | 1.16 to 1.24 V | 1.196 to 1.225 V | 1.196 to 1.224 V | 1.195 to 1.227 V |
| efficiency | 3.3 V, 100 uA, control rail counted | at least 50 % | 58.0 % | 59.5 % | 55.3 % |
| offset_sigma | 0.8 V common mode, 30 samples | at most 4 mV | 2.30 mV | 2.48 mV | 2.27 mV |
| powerdown_current | EN low, clock running, 85 C | at most 1 uA | 0.008 uA | 0.002 uA | 0.059 uA |
| noload_power | no load | at most 30 uW (tt) | 9.6 uW | 7.1 uW | 12.9 uW |
| regulates_typical | 3.3 V, 100 uA | 1.16 to 1.24 V | 1.207 to 1.214 V | | |
| regulates | 3.3 V, 100 uA | 1.16 to 1.24 V | 1.207 to 1.214 V | 1.207 to 1.214 V | 1.204 to 1.213 V |
| kickback (stretch) | tap, comparator clocked | at most 3 mV | 4.1 mV | 3.8 mV | 5.1 mV |
| efficiency_stretch | 3.3 V, 100 uA | at least 60 % | 58.0 % | 59.5 % | 55.3 % |
| break_before_make_gap | EN fall swept, 3.6 V | at least 1 ns | | 2.69 ns | 1.27 ns |
| shoot_through | EN fall swept, 3.6 V | at most 0.05 pC | | 2.4e-6 pC | 0.0034 pC |
| shifter_delay | SER shifter, 3.6 V | at most 3 ns | | 0.51 ns | 0.36 ns |

The two stretch rows are missed and gate nothing. The wake bench also prints the hand-over overshoot, which has no row: 52, 48 and 70 mV at tt, ss_cold and ff_hot. The no-load figure at ss_cold and ff_hot is a stretch row of our own, because the specification sets no-load power at typical only. The model and sequencer rows have no bench yet and stand in `signoff/pending` with the parts not yet built (layouts, `make layout`, `make model`, `make datasheet` and three planted faults). The time of each bench's runs in that run is in `runs/cpu.csv`. Every ngspice run is single-threaded, so its elapsed time stands for its CPU time.

## Running it

The project needs ngspice, xschem, Magic, Netgen, KLayout, Yosys, Icarus, the SKY130 kit under `PDK_ROOT`, Python 3 with numpy, and `signoff`, the sign-off tool that judges every row. Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

```
make sim        # builds the netlists and layouts and runs the whole macro at tt (regulate bench)
make layout     # draws the comparator and phase generator, DRC, LVS and extraction, and their pictures
make crossings  # every block's shortest bench at the crossings of the ranges (make -j4; outside CI)
make test       # pytest, the pending list, then signoff run on every configuration in signoff/
```

`make sim`, `make wake` and `make ripple` take `CORNER` (tt, ss_cold, ff_hot) and `VIN`, `TEMP` and `ILOAD`, each of which defaults to the corner's own value, for example `make wake CORNER=ss_cold VIN=3.0 ILOAD=100e-6`. `.ci/run` installs what the project uses and runs `make test`.

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics (comparator, divider, phase_gen with its level shifter, power_stage, precharge) |
| `layout/` | Magic scripts of the comparator and the phase generator |
| `spice/` | the hand-written top level |
| `rtl/` | the sequencer and its synthesis to kit cells |
| `bench/` | ngspice decks, one for each figure |
| `hoist_pump/` | measurement code for the regulate bench, and the layout pictures |
| `tests/` | pytest cases on synthetic waveforms, and the planted faults |
| `signoff/` | the configurations, the locked limits and the pending list |
| `doc/` | design review, design notes and the layout pictures |
| `runs/` | recorded CPU times, the crossings, the schematic redraw and sweeps too long for CI |
