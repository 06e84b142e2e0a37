* noload: power from VIN and VCTL over one whole pulse interval with no load
.include bench/harness.spice
.csparam half_vin = {vin/2}

ven en_source 0 pwl(0 0 100n 0 100.2n {vdd})

* Preset a little above the trip point, so the first pulse comes early and the second closes the interval.
.ic v(vout)=1.21
.save v(vin) v(vctl) i(vvin) i(vvctl) v(xdut.ser)
.tran 0.1n 130u

.control
set num_threads=1
run
meas tran t_first when v(xdut.ser)=$&half_vin rise=1
meas tran t_second when v(xdut.ser)=$&half_vin rise=2
let p_drawn = v(vin) * (-i(vvin)) + v(vctl) * (-i(vvctl))
meas tran e_drawn integ p_drawn from=$&t_first to=$&t_second
let interval_us = (t_second - t_first) * 1e6
let p_supplies_uw = e_drawn / (t_second - t_first) * 1e6
echo "interval_us = $&interval_us"
echo "p_supplies_uw = $&p_supplies_uw"
.endc
.end
