* whole-macro harness: supplies, reference, clock, load
.include spice/hoist_pump.spice
.include build/rtl/sequencer.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies through 1 Ohm, metered at the sources
vvin vin_source 0 {vin}
rvin vin_source vin 1
vvctl vctl_source 0 {vdd}
rvctl vctl_source vctl 1

* reference pin network; each deck drives vref_source
rvref vref_source vref 10k
cvref vref 0 2p

* bench rail for the drivers, so only VIN and VCTL are metered
vbench bench 0 {vdd}

* clock, 200 ps edges into a kit buffer
vclk clk_source 0 pulse(0 {vdd} 0 200p 200p 24.8n 50n)
xclkdrv clk_source 0 0 bench bench clk sky130_fd_sc_hd__buf_2

* enable through a kit buffer; each deck defines en_source
xendrv en_source 0 0 bench bench en sky130_fd_sc_hd__buf_2

* power good into one gate
xpgload pg 0 0 bench bench pg_sink sky130_fd_sc_hd__inv_1

* macro
xdut vin vctl 0 vout vref clk en pg hoist_pump
