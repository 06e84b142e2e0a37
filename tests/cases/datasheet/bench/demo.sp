* demo: a deck that places alpha and, through its top level, beta and the logic
.include tests/cases/datasheet/bench/top.spice
.include build/rtl/logic.spice
.include build/xschem/alpha.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
xone in out 0 alpha
xtwo out 0 top
.end
