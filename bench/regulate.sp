* regulate: mean output, ripple and efficiency of the whole macro from a preset output
.include bench/harness.spice

* enable after the reset has settled
ven en_source 0 pwl(0 0 100n 0 100.2n {vdd})
vvref vref_source 0 0.8

* load through a meter
vload vout load 0
iload load 0 {iload}

.ic v(vout)=1.2
.save v(vout) v(vin) v(vctl) i(vvin) i(vvctl) i(vload) v(xdut.ser) v(xdut.xstage.bot)

* Steps of up to 0.5 ns with KLU run about 3.5 times faster than 0.1 ns steps. Output
* interpolation is left off, because with a step limit above the print step it corrupted the run.
.options klu
.tran 0.1n 16u 0 0.5n

.control
set num_threads=1
run

* lowest flying bottom plate, kept off the drain junctions of S2 and S4
meas tran bottom_min min v(xdut.xstage.bot) from=2u
echo "bottom_plate_min_v = $&bottom_min"

let vout = v(vout)
let vin = v(vin)
let i_vin = -i(vvin)
let vctl = v(vctl)
let i_vctl = -i(vvctl)
let i_load = i(vload)
let pulse = v(xdut.ser)
set wr_singlescale
set wr_vecnames
wrdata regulate.dat vout vin i_vin vctl i_vctl i_load pulse
.endc
.end
