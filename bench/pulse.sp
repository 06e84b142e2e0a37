charge per pulse and loop capacity of the power stage
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.csparam battery = {vin}
.csparam rail = {vdd}

* supplies through 1 Ohm; the phase generator's VIN is fed apart to meter the gate drive
vctl_src vctl_s 0 {vdd}
rctl vctl_s VCTL 1
vin_src vin_s 0 {vin}
rvin vin_s VIN 1
vdrv_src vdrv_s 0 {vin}
rdrv vdrv_s VDRV 1
vbench vbench 0 {vdd}

* bench clock and controls through kit buffers, 200 ps edges
vclk clk_s 0 pulse(0 {vdd} 10n 0.2n 0.2n 24.8n 50n)
ven en_s 0 pwl(0 0 40n 0 40.2n {vdd})
vcke cke_s 0 pwl(0 0 40n 0 40.2n {vdd})
* RUN passes one clock (rise at 260 ns), then stays high from 540 ns for back-to-back pulses
vrun run_s 0 pwl(0 0 240n 0 240.2n {vdd} 290n {vdd} 290.2n 0 540n 0 540.2n {vdd})
xbclk clk_s 0 0 vbench vbench clk sky130_fd_sc_hd__buf_1
xben en_s 0 0 vbench vbench en sky130_fd_sc_hd__buf_1
xbcke cke_s 0 0 vbench vbench cke sky130_fd_sc_hd__buf_1
xbrun run_s 0 0 vbench vbench run sky130_fd_sc_hd__buf_1
xbzero 0 0 0 vbench vbench zero sky130_fd_sc_hd__buf_1

* clock gate at the pin
xnand clk en 0 0 VCTL VCTL clkn sky130_fd_sc_hd__nand2_1
xinv clkn 0 0 VCTL VCTL clki sky130_fd_sc_hd__clkinv_1

* comparator on a divider whose top is held 15 mV (tap 10 mV) low, then at 1.16 V
vsense sense 0 pwl(0 1.185 500n 1.185 510n 1.16)
xdiv sense tap 0 divider
vref_src vref_s 0 0.8
rref vref_s vref 10k
cref vref 0 2p
xcmp tap vref cclk outp outn VCTL 0 comparator

xpg clki cke run zero outp outn dec cclk ser serb par preh porb VCTL VDRV 0 phase_gen
* PORB loaded by one kit gate on VCTL, as the sequencer loads it in the macro
xporb porb 0 0 VCTL VCTL porb_load sky130_fd_sc_hd__inv_1
xpre preh VIN VOUT 0 precharge
xdut ser serb par par par 0 VIN VOUT 0 power_stage

* output held at 1.2 V for the single pulse and at 1.16 V for the back-to-back run
vout VOUT 0 pwl(0 1.2 500n 1.2 510n 1.16)

.control
set num_threads=1
save i(vout) i(vdrv_src) i(vin_src) i(vctl_src) v(ser) v(par) v(serb) v(outn) v(clki)
tran 0.2n 900n
let iout = i(vout)
meas tran q_single integ iout from=255n to=450n
meas tran q_rest integ iout from=160n to=255n
* Back-to-back pulses repeat every clock by 700 ns, and four clocks give the capacity to 0.01 %.
meas tran q_b2b integ iout from=700n to=900n
meas tran e_pulse integ i(vdrv_src) from=255n to=450n
meas tran e_rest integ i(vdrv_src) from=160n to=255n
let q_pulse_pc = (q_single - q_rest * 195 / 95) * 1e12
let capacity_ua = q_b2b / 200n * 1e6
let gate_energy_pj = -(e_pulse - e_rest * 195 / 95) * battery * 1e12
echo q_pulse_pc = $&q_pulse_pc
echo capacity_ua = $&capacity_ua
echo gate_energy_pj = $&gate_energy_pj

* battery charge and control-rail energy of the single pulse
meas tran qin_pulse integ i(vin_src) from=255n to=450n
meas tran qin_rest integ i(vin_src) from=160n to=255n
let q_input_pc = -(qin_pulse - qin_rest * 195 / 95) * 1e12
echo q_input_pc = $&q_input_pc

* Control-rail figures are taken over whole clock periods, because its current comes in clock-edge spikes.
meas tran qctl_pulse integ i(vctl_src) from=250n to=450n
meas tran qctl_rest integ i(vctl_src) from=150n to=250n
let control_energy_pj = -(qctl_pulse - 2 * qctl_rest) * rail * 1e12
let control_power_uw = -qctl_rest / 100n * rail * 1e6
echo control_energy_pj = $&control_energy_pj
echo control_power_uw = $&control_power_uw

* request delay from the internal clock edge, and the series phase at the switch gate
let half_ctl = rail / 2
let half_in = battery / 2
meas tran request trig v(clki) val=half_ctl rise=1 td=255n targ v(outn) val=half_ctl rise=1 td=255n
meas tran ser_on when v(ser)=half_in rise=1 td=255n
meas tran ser_off when v(ser)=half_in fall=1 td=255n
let request_ns = request * 1e9
let series_ns = (ser_off - ser_on) * 1e9
echo request_ns = $&request_ns
echo series_ns = $&series_ns
.endc
.end
