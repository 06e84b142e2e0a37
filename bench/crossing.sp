first pulse after the tap crosses the trip point at the loop's droop rate
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param start = 1.21
.param droop = 11e3
.param ramp_from = 300n
.param stop = 2.5u
.param hold = 1.2
.csparam battery = {vin}
.csparam rail = {vdd}
.csparam ramp_begin = {ramp_from}

* supplies through 1 Ohm
vctl_src vctl_s 0 {vdd}
rctl vctl_s VCTL 1
vin_src vin_s 0 {vin}
rvin vin_s VIN 1
vbench vbench 0 {vdd}

* bench clock and controls through kit buffers, 200 ps edges, RUN high from the second clock
vclk clk_s 0 pulse(0 {vdd} 10n 0.2n 0.2n 24.8n 50n)
ven en_s 0 pwl(0 0 40n 0 40.2n {vdd})
vcke cke_s 0 pwl(0 0 40n 0 40.2n {vdd})
vrun run_s 0 pwl(0 0 40n 0 40.2n {vdd})
xbclk clk_s 0 0 vbench vbench clk sky130_fd_sc_hd__buf_1
xben en_s 0 0 vbench vbench en sky130_fd_sc_hd__buf_1
xbcke cke_s 0 0 vbench vbench cke sky130_fd_sc_hd__buf_1
xbrun run_s 0 0 vbench vbench run sky130_fd_sc_hd__buf_1
xbzero 0 0 0 vbench vbench zero sky130_fd_sc_hd__buf_1

* clock gate at the pin
xnand clk en 0 0 VCTL VCTL clkn sky130_fd_sc_hd__nand2_1
xinv clkn 0 0 VCTL VCTL clki sky130_fd_sc_hd__clkinv_1

* The divider's top falls at the loop's droop rate, so the tap crosses the trip point by a
* fraction of a millivolt a clock, as it does between pulses in the loop.
vsense sense_s 0 pwl(0 {start} {ramp_from} {start} {stop} {start - droop * (stop - ramp_from)})
rsense sense_s sense 1
xdiv sense tap 0 divider
vref_src vref_s 0 0.8
rref vref_s vref 10k
cref vref 0 2p
xcmp tap vref cclk outp outn VCTL 0 comparator

xpg clki cke run zero outp outn dec cclk ser serb par preh porb VCTL VIN 0 phase_gen
* PORB loaded by one kit gate on VCTL, as the sequencer loads it in the macro
xporb porb 0 0 VCTL VCTL porb_load sky130_fd_sc_hd__inv_1
xpre preh VIN VOUT 0 precharge
xdut ser serb par par par 0 VIN VOUT 0 power_stage

* output held near the trip point
vout VOUT 0 {hold}

.options klu
.tran 0.1n {stop} 0 0.5n

.control
set num_threads=1
save i(vout) v(sense) v(ser) v(outn) v(clki)
run
let half_ctl = rail / 2
let half_in = battery / 2

* first series phase of the ramp, and the clock edge that started it
meas tran ser_on when v(ser)=half_in rise=1 td=ramp_begin
meas tran ser_off when v(ser)=half_in fall=1 td=ser_on
let edge_from = ser_on - 25n
meas tran edge when v(clki)=half_ctl rise=1 td=edge_from
meas tran outn_on when v(outn)=half_ctl rise=1 td=edge
meas tran sense_at_edge find v(sense) at=edge
let pulse_from = edge
let pulse_to = edge + 50n
let rest_from = edge - 100n
meas tran q_pulse integ i(vout) from=pulse_from to=pulse_to
meas tran q_rest integ i(vout) from=rest_from to=pulse_from
let q_loop_pc = (q_pulse - q_rest / 2) * 1e12
let request_loop_ns = (outn_on - edge) * 1e9
let series_loop_ns = (ser_off - ser_on) * 1e9
let crossing_v = sense_at_edge
echo request_loop_ns = $&request_loop_ns
echo series_loop_ns = $&series_loop_ns
echo q_loop_pc = $&q_loop_pc
echo crossing_v = $&crossing_v
.endc
.end
