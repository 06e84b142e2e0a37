* supply_order: VIN up with the control rail absent, at power-up and later, then a wake each time
.include bench/macro.spice
.csparam half_vdd = {vdd/2}

* VIN ramps from zero. VCTL comes 20 us after the ramp, leaves while the output regulates,
* stays away 20 us and returns. The drivers' rail follows VCTL from a source of its own, so
* EN and CLK fall with it and only the macro's own VCTL pin is metered.
vvin vin_source 0 pwl(0 0 5u {vin})
rvin vin_source vin 1
vvctl vctl_source 0 pwl(0 0 25u 0 26u {vdd} 34u {vdd} 35u 0 55u 0 56u {vdd})
rvctl vctl_source vctl 1
vbench bench 0 pwl(0 0 25u 0 26u {vdd} 34u {vdd} 35u 0 55u 0 56u {vdd})

* EN after each return, falling as VCTL leaves
ven en_source 0 pwl(0 0 27u 0 27.0002u {vdd} 34u {vdd} 34.0002u 0 57u 0 57.0002u {vdd})

* The clock runs only while VCTL is up (a pulse count on each source), so its edges set
* no breakpoints while the macro sits idle.
vclk1 clk_mid 0 pulse(0 {vdd} 26u 200p 200p 24.8n 50n 160)
vclk2 clk_source clk_mid pulse(0 {vdd} 56u 200p 200p 24.8n 50n 120)

vvref vref_source 0 0.8

* A resistor drawing iload at 1.2 V, because a current sink would pull an empty output below ground.
vload vout load 0
rload load 0 {1.2/iload}

.save v(vout) v(pg) i(vvin) i(vvctl)
* Step control: no step limit, and a truncation-error tolerance of 1 in place of 7. The 45 us
* while VCTL is absent then take long steps, and while the macro runs the clock's breakpoints and
* the tighter tolerance keep the steps short. With the default tolerance the output regulated
* 28 mV high at ff_hot, and the 0.5 ns limit of the other whole-macro decks costs twice the time,
* most of it where nothing moves.
.options klu trtol=1
.tran 25n 62u

.control
set num_threads=1
run
let i_vin = -i(vvin)

* output rise while VCTL is absent, from the start of each window
meas tran vout_start1 find v(vout) at=0
meas tran vout_peak1 max v(vout) from=0 to=25u
meas tran vout_start2 find v(vout) at=34u
meas tran vout_peak2 max v(vout) from=34u to=55u
let rise1 = (vout_peak1 - vout_start1) * 1e3
let rise2 = (vout_peak2 - vout_start2) * 1e3
let vout_rise_absent_mv = rise1
if rise2 gt rise1
  let vout_rise_absent_mv = rise2
end
echo "vout_rise_absent_mv = $&vout_rise_absent_mv"

* VIN current once the ramp and its charging have ended
meas tran i_absent1 avg i_vin from=10u to=25u
meas tran i_absent2 avg i_vin from=40u to=55u
let i_vin_absent_ua = i_absent1 * 1e6
if i_absent2 gt i_absent1
  let i_vin_absent_ua = i_absent2 * 1e6
end
echo "i_vin_absent_ua = $&i_vin_absent_ua"

* output level 3 to 5 us after each EN rise, and PG at the end of that window
meas tran mean1 avg v(vout) from=30u to=32u
meas tran mean2 avg v(vout) from=60u to=62u
meas tran pg1 find v(pg) at=32u
meas tran pg2 find v(pg) at=62u
let out_mean_min_v = mean1
let out_mean_max_v = mean1
if mean2 lt mean1
  let out_mean_min_v = mean2
else
  let out_mean_max_v = mean2
end
let pg_missing = 0
if pg1 lt half_vdd
  let pg_missing = pg_missing + 1
end
if pg2 lt half_vdd
  let pg_missing = pg_missing + 1
end
echo "out_mean_min_v = $&out_mean_min_v"
echo "out_mean_max_v = $&out_mean_max_v"
echo "pg_missing = $&pg_missing"
rusage time
rusage totaltime
set wr_singlescale
set wr_vecnames
wrdata supply_order.dat v(vout) v(pg) i_vin
.endc
.end
