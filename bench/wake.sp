* wake: time from EN to 1.14 V from an empty output
.include bench/harness.spice
.csparam half_vdd = {vdd/2}

ven en_source 0 pwl(0 0 200n 0 200.2n {vdd})
vvref vref_source 0 0.8

vload vout load 0
iload load 0 {iload}

.ic v(vout)=0
.save v(vout) v(en)
.options klu
* The record covers the 6 us row from EN's rise at 200 ns, and the overshoot after the hand-over.
.tran 0.1n 6.5u 0 0.5n

.control
set num_threads=1
run
meas tran t_en when v(en)=$&half_vdd rise=1
meas tran t_out when v(vout)=1.14 rise=1
meas tran vout_peak max v(vout) from=$&t_out to=6.5u
let t_wake_us = (t_out - t_en) * 1e6
let overshoot_mv = (vout_peak - 1.2) * 1e3
echo "t_wake_us = $&t_wake_us"
echo "overshoot_mv = $&overshoot_mv"
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(vout) v(en)
.endc
.end
