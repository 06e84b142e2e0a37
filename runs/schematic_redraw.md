# Leaf schematic redraw

The six leaf sheets (comparator, divider, level_shifter, phase_gen, power_stage and precharge) were drawn again, each sheet written directly rather than typed out by a script, with no change to the circuit. On 2026-12-25 the netlists that `make netlist` builds from the redrawn sheets were compared with the netlists that the same command built at commit 4381dae (kept outside the project as OLD), cell by cell, with netgen and the kit's setup file:

```
netgen -batch lvs "build/xschem/CELL.spice CELL" "OLD/CELL.spice CELL" \
    $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl OUT
```

The level shifter was compared as its own cell inside the phase_gen netlist, and again as a subcircuit of phase_gen. The setup file keeps the estimated wire loads, which netgen counts as class `c`. It merges parallel and series devices before matching (the two halves of each input pair, the resistor units of each divider leg and the MIM units of CFLY, COUT and the divider capacitors), so the merged counts are given too. netgen checks the merged multiplicity and every value as a property, and it reported no property error for any cell. We checked that it does catch a missing COUT unit and a changed wire-load value by planting each in a copy of an old netlist.

| Cell | Devices | Of which capacitors (`c`) | After merging | Nets | netgen |
|---|---|---|---|---|---|
| comparator | 29 | 8 | 27 | 15 | Circuits match uniquely. |
| divider | 16 | 1 | 5 | 3 | Circuits match uniquely. |
| level_shifter | 10 | 2 | 10 | 9 | Circuits match uniquely. |
| phase_gen | 52 | 3 | 52 | 51 | Circuits match uniquely. |
| power_stage | 416 | 2 | 8 | 8 | Circuits match uniquely. |
| precharge | 5 | 1 | 5 | 6 | Circuits match uniquely. |

The phase_gen count holds the 3 level shifters and 26 standard cells as instances. A plain `diff` of each new netlist against the old one found them identical byte for byte, so every device line, capacitor values included, and each `.subckt` line are unchanged.
