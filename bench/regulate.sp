* regulate: mean output, ripple and efficiency of the whole macro from a preset output
.include bench/harness.spice
.csparam battery = {vin}
.csparam load_current = {iload}

* enable after the reset has settled
ven en_source 0 pwl(0 0 100n 0 100.2n {vdd})
vvref vref_source 0 0.8

* load through a meter
vload vout load 0
iload load 0 {iload}

.ic v(vout)=1.2
.save v(vout) v(vin) v(vctl) i(vvin) i(vvctl) i(vload) v(xdut.ser) v(xdut.xstage.b1) v(xdut.xstage.b2)

* Steps of up to 0.5 ns with KLU run about 3.5 times faster than 0.1 ns steps. Output
* interpolation is left off, because with a step limit above the print step it corrupted the run.
.options klu

.control
set num_threads=1

* Record length. The measurement needs two pulse starts after the 2 us settling time, and the
* first may come up to one interval after it, so the record runs two intervals past it. A pulse
* interval is at most one settled pulse, 2 CFLY (VIN - 2 VOUT), over the load, with VOUT at the mean
* row's low limit of 1.16 V to cover the largest pulses and a comparator offset that moves the trip
* point. At heavier loads the trip point is still settling after the wake (the mean falls by about
* 2 mV over the first 10 us), so the window is at least 4 us, which keeps the mean within 0.8 mV and
* the efficiency within 0.15 % of a 16 us record, both reading high.
let interval = 2 * 20p * (battery - 2 * 1.16) / load_current
let window = 2 * interval
if window lt 4u
  let window = 4u
end
let record_end = 2u + window
tran 0.1n $&record_end 0 0.5n

* lowest flying bottom plate of either half, kept off the drain junctions of S2 and S4
meas tran bottom_min min v(xdut.xstage.b1) from=2u
meas tran bottom_min_b2 min v(xdut.xstage.b2) from=2u
if bottom_min_b2 lt bottom_min
  let bottom_min = bottom_min_b2
end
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
