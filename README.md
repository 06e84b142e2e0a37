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

RESULTS_TABLE

## Running it

The project needs ngspice, xschem, Yosys, Icarus, the SKY130 kit under `PDK_ROOT`, Python 3 with numpy, and `signoff`, the sign-off tool that judges every row. Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

```
make sim      # builds the netlists and runs the whole macro at tt (regulate bench)
make test     # pytest, the pending list, then signoff run on every configuration in signoff/
```

`make sim`, `make wake` and `make ripple` take `CORNER` (tt, ss_cold, ff_hot) and `VIN`, `TEMP` and `ILOAD`, each of which defaults to the corner's own value, for example `make wake CORNER=ss_cold VIN=3.0 ILOAD=100e-6`. `.ci/run` installs what the project uses and runs `make test`.

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics (comparator, divider, phase_gen with its level shifter, power_stage, precharge) |
| `spice/` | the hand-written top level |
| `rtl/` | the sequencer and its synthesis to kit cells |
| `bench/` | ngspice decks, one for each figure |
| `hoist_pump/` | measurement code for the regulate bench |
| `tests/` | pytest cases on synthetic waveforms, and the planted faults |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review and design notes |
| `runs/` | recorded CPU times and sweeps too long for CI |
