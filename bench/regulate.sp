* regulate: mean output, ripple and efficiency of the whole macro from a preset output
.include bench/harness.spice

* enable after the reset has settled
ven en_source 0 pwl(0 0 100n 0 100.2n {vdd})

* load through a meter
vload vout load 0
iload load 0 {iload}

.ic v(vout)=1.2
.options interp
.save v(vout) v(vin) v(vctl) i(vvin) i(vvctl) i(vload) v(xdut.ser)
.tran 0.1n 25u

.control
set num_threads=1
run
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
