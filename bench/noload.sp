* noload: power from VIN and VCTL with no load, quiet power plus one measured pulse at its rate
.include bench/harness.spice
.csparam half_vin = {vin/2}

* One whole pulse interval at no load is about 80 us, over 15 minutes of CPU, so the
* bench measures the quiet power over a window with no pulse, then the input energy of
* one pulse that a short step of the reference calls for, and adds that energy at the
* pulse rate given by the output's measured droop and the measured step of one pulse.
ven en_source 0 pwl(0 0 100n 0 100.2n {vdd})

* Reference nudged up 30 mV around the single clock edge at 3.25 us, which asks for
* exactly one pulse. The pin network has decayed to 4 mV by the next edge, less than
* the pulse's own step.
vvref vref_source 0 pwl(0 0.8 3.210u 0.8 3.211u 0.83 3.262u 0.83 3.263u 0.8)

* Preset just above the trip point. The one clock of precharge that every wake gives lifts it a little.
.ic v(vout)=1.204
.save v(vout) v(vin) v(vctl) i(vvin) i(vvctl) v(xdut.ser)
.options klu
.tran 0.1n 4u 0 0.5n

.control
set num_threads=1
run
let p_drawn = v(vin) * (-i(vvin)) + v(vctl) * (-i(vvctl))

* quiet window
meas tran p_quiet avg p_drawn from=1u to=3u
meas tran vout_early avg v(vout) from=1u to=1.3u
meas tran vout_late avg v(vout) from=2.7u to=3u
let droop_v_per_s = (vout_early - vout_late) / 1.7e-6

* the called pulse
meas tran t_pulse when v(xdut.ser)=$&half_vin rise=1 from=3.2u
meas tran e_window integ p_drawn from=3.2u to=3.8u
meas tran vout_before avg v(vout) from=3.0u to=3.2u
meas tran vout_after avg v(vout) from=3.6u to=3.8u
let e_pulse = e_window - p_quiet * 0.6e-6
let step_v = vout_after - vout_before + droop_v_per_s * 0.6e-6
let rate_hz = droop_v_per_s / step_v
let p_quiet_uw = p_quiet * 1e6
let e_pulse_pj = e_pulse * 1e12
let pulse_rate_khz = rate_hz * 1e-3
let pulse_step_mv = step_v * 1e3
let p_supplies_uw = (p_quiet + e_pulse * rate_hz) * 1e6
echo "no-load power measured as quiet power plus one pulse at its measured rate, not over a whole pulse interval"
echo "p_quiet_uw = $&p_quiet_uw"
echo "e_pulse_pj = $&e_pulse_pj"
echo "pulse_step_mv = $&pulse_step_mv"
echo "pulse_rate_khz = $&pulse_rate_khz"
echo "p_supplies_uw = $&p_supplies_uw"
.endc
.end
