* whole macro with its pin networks, on the rails vin, vctl and bench
.include spice/hoist_pump.spice
.include build/rtl/sequencer.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* reference pin network; each deck drives vref_source
rvref vref_source vref 10k
cvref vref 0 2p

* clock through a kit buffer; each deck or harness defines clk_source, with 200 ps edges
xclkdrv clk_source 0 0 bench bench clk sky130_fd_sc_hd__buf_2

* enable through a kit buffer; each deck defines en_source
xendrv en_source 0 0 bench bench en sky130_fd_sc_hd__buf_2

* power good into one gate
xpgload pg 0 0 bench bench pg_sink sky130_fd_sc_hd__inv_1

* macro
xdut vin vctl 0 vout vref clk en pg hoist_pump
