* whole-macro harness: supplies, reference, clock, load
* supplies through 1 Ohm, metered at the sources
vvin vin_source 0 {vin}
rvin vin_source vin 1
vvctl vctl_source 0 {vdd}
rvctl vctl_source vctl 1

* bench rail for the drivers, so only VIN and VCTL are metered
vbench bench 0 {vdd}

* clock, 200 ps edges
vclk clk_source 0 pulse(0 {vdd} 0 200p 200p 24.8n 50n)

.include bench/macro.spice
