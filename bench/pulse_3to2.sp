charge per pulse, loop capacity and plate excursions of the power stage in 3:2
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.csparam battery = {vin}
.csparam rail = {vdd}

* thick-oxide gates on the drive rail
.subckt hv_inv a y vpwr vgnd wn=1 wp=2 lnmos=0.5 lpmos=0.5
xn y a vgnd vgnd sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={lnmos} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={lpmos} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt hv_nand2 a b y vpwr vgnd wn=2 wp=2
xna y a mid vgnd sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid b vgnd vgnd sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa y a vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt hv_nor2 a b y vpwr vgnd wn=1 wp=4
xna y a vgnd vgnd sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b vgnd vgnd sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa mid a vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b mid vpwr sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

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

* 3:2 gate order from PAR. The delayed copy rises late through a long-channel pull-down and
* falls early, so S3a and S5 close well after S4b, and S4b still opens ahead of the next SER.
xdly1 par par_x VDRV 0 hv_inv wn=0.42 wp=2 lnmos=4
xdly2 par_x par_d VDRV 0 hv_inv wn=2 wp=4
xfirst_n par par_d first_b VDRV 0 hv_nor2 wn=1 wp=4
xfirst first_b par_first VDRV 0 hv_inv wn=4 wp=8
xlate_n par par_d late_b VDRV 0 hv_nand2 wn=2 wp=2
xlate late_b par_late VDRV 0 hv_inv wn=4 wp=8

* PAR21 held at VSS leaves S3b and S4a off
xdut ser serb par_first par_late 0 par_late VIN VOUT 0 power_stage

* output held at 1.2 V for the single pulse and at 1.16 V for the back-to-back run
vout VOUT 0 pwl(0 1.2 500n 1.2 510n 1.16)

.control
set num_threads=1
save i(vout) i(vdrv_src) i(vin_src) v(ser) v(par) v(par_first) v(par_late) v(VIN) v(VOUT) v(xdut.t1) v(xdut.b1) v(xdut.t2) v(xdut.b2)
tran 0.2n 900n
let iout = i(vout)
meas tran q_single integ iout from=255n to=450n
meas tran q_rest integ iout from=160n to=255n
meas tran q_b2b integ iout from=700n to=900n
meas tran e_pulse integ i(vdrv_src) from=255n to=450n
meas tran e_rest integ i(vdrv_src) from=160n to=255n
let q_pulse_pc = (q_single - q_rest * 195 / 95) * 1e12
let capacity_ua = q_b2b / 200n * 1e6
let gate_energy_pj = -(e_pulse - e_rest * 195 / 95) * battery * 1e12
echo q_pulse_pc = $&q_pulse_pc
echo capacity_ua = $&capacity_ua
echo gate_energy_pj = $&gate_energy_pj

* plates over the single pulse and the back-to-back run
let half_in = battery / 2
let t1_over = v(xdut.t1) - v(VIN)
meas tran b1_min min v(xdut.b1) from=250n to=900n
meas tran b2_min min v(xdut.b2) from=250n to=900n
meas tran t1_over_max max t1_over from=250n to=900n
let b1_min_v = b1_min
let b2_min_v = b2_min
let t1_over_vin_v = t1_over_max
echo b1_min_v = $&b1_min_v
echo b2_min_v = $&b2_min_v
echo t1_over_vin_v = $&t1_over_vin_v

* S4b's share of the string's drop where b2 is lowest while S3a and S5 conduct
let string_on = v(par_late) gt half_in
let b2_string = v(xdut.b2) * string_on + 10 * (1 - string_on)
meas tran b2_string_min min b2_string from=250n to=900n
meas tran b2_string_at min_at b2_string from=250n to=900n
let s4b_drop = -v(xdut.b2)
let string_drop = s4b_drop + v(xdut.t2) - v(xdut.b1) + v(xdut.t1) - v(VOUT)
meas tran s4b_drop_at find s4b_drop at=$&b2_string_at
meas tran string_drop_at find string_drop at=$&b2_string_at
let b2_string_min_v = b2_string_min
let s4b_share_pct = s4b_drop_at / string_drop_at * 100
echo b2_string_min_v = $&b2_string_min_v
echo s4b_share_pct = $&s4b_share_pct

* series phase at the switch gate
meas tran ser_on when v(ser)=half_in rise=1 td=255n
meas tran ser_off when v(ser)=half_in fall=1 td=255n
let series_ns = (ser_off - ser_on) * 1e9
echo series_ns = $&series_ns

* gate order on the single pulse and the first four back-to-back pulses
* Each measure is reset first, because a measure that fails keeps its old value in a loop.
let close_lead_min = 1
let open_lag_min = 1
let ser_gap_min = 1
let order_missed = 0
let pulse = 0
while pulse lt 5
  let start = 540n
  let edge = pulse
  if pulse eq 0
    let start = 255n
    let edge = 1
  end
  let first_on = -1
  let late_on = -1
  let late_off = -1
  let first_off = -1
  let ser_next = -1
  meas tran first_on when v(par_first)=half_in rise=$&edge td=$&start
  meas tran late_on when v(par_late)=half_in rise=$&edge td=$&start
  meas tran late_off when v(par_late)=half_in fall=$&edge td=$&start
  meas tran first_off when v(par_first)=half_in fall=$&edge td=$&start
  meas tran ser_next when v(ser)=half_in rise=$&edge td=$&start
  if first_on lt 0 | late_on lt 0 | late_off lt 0 | first_off lt 0 | ser_next lt 0
    let order_missed = 1
  end
  if late_on - first_on lt close_lead_min
    let close_lead_min = late_on - first_on
  end
  if first_off - late_off lt open_lag_min
    let open_lag_min = first_off - late_off
  end
  if ser_next - first_off lt ser_gap_min
    let ser_gap_min = ser_next - first_off
  end
  let pulse = pulse + 1
end

* A gate edge that was not found leaves the three figures unprinted, so the run fails.
if order_missed eq 0
  let s4b_close_lead_ns = close_lead_min * 1e9
  let s4b_open_lag_ns = open_lag_min * 1e9
  let s4b_ser_gap_ns = ser_gap_min * 1e9
  echo s4b_close_lead_ns = $&s4b_close_lead_ns
  echo s4b_open_lag_ns = $&s4b_open_lag_ns
  echo s4b_ser_gap_ns = $&s4b_ser_gap_ns
else
  echo "gate order: an edge of S4b, S3a and S5 or SER was not found"
end
.endc
.end
