* supply_order: VIN up with the control rail absent, at power-up and later, then a wake each time
.include bench/macro.spice
.csparam half_vdd = {vdd/2}

* VIN ramps from zero. VCTL comes 20 us after the ramp, leaves while the output regulates,
* stays away 20 us and returns. The drivers' rail follows VCTL from a source of its own, so
* EN and CLK fall with it and only the macro's own VCTL pin is metered.
.param vin_ramp = 5u
.param vctl_on1 = 25u
.param vctl_off = 34u
.param vctl_on2 = 55u
.param slew = 1u
.param en_delay = 1u
* the output is read 3 to 5 us after each EN rise, and the record ends just after that
.param read_from = 3u
.param read_to = 5u
.param en_on1 = {vctl_on1 + slew + en_delay}
.param en_on2 = {vctl_on2 + slew + en_delay}
.param read2_to = {en_on2 + read_to}
.param record_end = {read2_to + 10n}
.param clock_period = 50n

vvin vin_source 0 pwl(0 0 {vin_ramp} {vin})
rvin vin_source vin 1
vvctl vctl_source 0 pwl(0 0 {vctl_on1} 0 {vctl_on1 + slew} {vdd} {vctl_off} {vdd} {vctl_off + slew} 0
+ {vctl_on2} 0 {vctl_on2 + slew} {vdd})
rvctl vctl_source vctl 1
vbench bench 0 pwl(0 0 {vctl_on1} 0 {vctl_on1 + slew} {vdd} {vctl_off} {vdd} {vctl_off + slew} 0
+ {vctl_on2} 0 {vctl_on2 + slew} {vdd})

* EN after each return, falling as VCTL leaves
ven en_source 0 pwl(0 0 {en_on1} 0 {en_on1 + 0.2n} {vdd} {vctl_off} {vdd} {vctl_off + 0.2n} 0
+ {en_on2} 0 {en_on2 + 0.2n} {vdd})

* The clock runs only while VCTL is up (a pulse count on each source), so its edges set
* no breakpoints while the macro sits idle.
vclk1 clk_mid 0 pulse(0 {vdd} {vctl_on1 + slew} 200p 200p 24.8n {clock_period}
+ {(vctl_off - vctl_on1 - slew) / clock_period})
vclk2 clk_source clk_mid pulse(0 {vdd} {vctl_on2 + slew} 200p 200p 24.8n {clock_period}
+ {(read2_to - vctl_on2 - slew) / clock_period})

.csparam vctl_on1 = {vctl_on1}
.csparam vctl_off = {vctl_off}
.csparam vctl_on2 = {vctl_on2}
.csparam charged_at = {2 * vin_ramp}
.csparam off_settled = {vctl_off + slew + 5u}
.csparam read1_from = {en_on1 + read_from}
.csparam read1_to = {en_on1 + read_to}
.csparam read2_from = {en_on2 + read_from}
.csparam read2_to = {read2_to}
.csparam record_end = {record_end}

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

.control
set num_threads=1
tran 25n $&record_end
let i_vin = -i(vvin)

* output rise while VCTL is absent, from the start of each window
meas tran vout_start1 find v(vout) at=0
meas tran vout_peak1 max v(vout) from=0 to=$&vctl_on1
meas tran vout_start2 find v(vout) at=$&vctl_off
meas tran vout_peak2 max v(vout) from=$&vctl_off to=$&vctl_on2
let rise1 = (vout_peak1 - vout_start1) * 1e3
let rise2 = (vout_peak2 - vout_start2) * 1e3
let vout_rise_absent_mv = rise1
if rise2 gt rise1
  let vout_rise_absent_mv = rise2
end
echo "vout_rise_absent_mv = $&vout_rise_absent_mv"

* VIN current once the ramp and its charging have ended
meas tran i_absent1 avg i_vin from=$&charged_at to=$&vctl_on1
meas tran i_absent2 avg i_vin from=$&off_settled to=$&vctl_on2
let i_vin_absent_ua = i_absent1 * 1e6
if i_absent2 gt i_absent1
  let i_vin_absent_ua = i_absent2 * 1e6
end
echo "i_vin_absent_ua = $&i_vin_absent_ua"

* output level 3 to 5 us after each EN rise, and PG at the end of that window
meas tran mean1 avg v(vout) from=$&read1_from to=$&read1_to
meas tran mean2 avg v(vout) from=$&read2_from to=$&read2_to
meas tran pg1 find v(pg) at=$&read1_to
meas tran pg2 find v(pg) at=$&read2_to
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
