phase generator break-before-make under an enable fall swept across one clock period
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.csparam battery = {vin}
.csparam rail = {vdd}

* supplies through 1 Ohm
vctl_src vctl_s 0 {vdd}
rctl vctl_s VCTL 1
vin_src vin_s 0 {vin}
rvin vin_s VIN 1
vbench vbench 0 {vdd}

* clock rises at 10 ns and 60 ns; EN falls at te in the second period, set per run in .control
vclk clk_s 0 pulse(0 {vdd} 10n 0.2n 0.2n 24.8n 50n)
ven en_s 0 pwl(0 0 1n 0 1.2n {vdd} 80n {vdd} 80.2n 0)
* sequencer stand-in: CKE and RUN high, reset 0.5 ns after EN falls
vseq seq_s 0 pwl(0 0 1n 0 1.2n {vdd} 80.5n {vdd} 80.7n 0)
xbclk clk_s 0 0 vbench vbench clk sky130_fd_sc_hd__buf_1
xben en_s 0 0 vbench vbench en sky130_fd_sc_hd__buf_1
xbcke seq_s 0 0 vbench vbench cke sky130_fd_sc_hd__buf_1
xbrun seq_s 0 0 vbench vbench run sky130_fd_sc_hd__buf_1
xbzero 0 0 0 vbench vbench zero sky130_fd_sc_hd__buf_1

* clock gate at the pin
xnand clk en 0 0 VCTL VCTL clkn sky130_fd_sc_hd__nand2_1
xinv clkn 0 0 VCTL VCTL clki sky130_fd_sc_hd__clkinv_1

* comparator finds the tap 10 mV low every cycle
vsense sense_source 0 1.185
rsense sense_source sense 1
xdiv sense tap 0 divider
vref_src vref_s 0 0.8
rref vref_s vref 10k
cref vref 0 2p
xcmp tap vref cclk outp outn VCTL 0 comparator

xpg clki cke run zero outp outn dec cclk ser serb par preh porb VCTL VIN 0 phase_gen
* PORB loaded by one kit gate on VCTL, as the sequencer loads it in the macro
xporb porb 0 0 VCTL VCTL porb_load sky130_fd_sc_hd__inv_1
xpre preh VIN VOUT 0 precharge
* the power stage as kit devices, so that each switch's current can be probed
.include bench/stage_load.spice
* output held through 1 Ohm
vhold hold 0 1.2
rhold hold VOUT 1

.ic v(xpg.ser_cmd)=0 v(xpg.par_cmd)={vdd}

.control
set num_threads=1
save v(ser) v(serb) v(par) v(s2gate) v(xpg.ser_go) v(xpg.ls_ser)
save @m.xs1a.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xs1b.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xs2a.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xs2b.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xs3a.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xs3b.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xs4a.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xs4b.msky130_fd_pr__nfet_g5v0d10v5[id]

* gate levels: 0.5 V from each gate's off rail
let on_n = 0.5
let on_p = battery - 0.5
let mid_ctl = rail / 2
let mid_in = battery / 2

let step = 0.2n
let runs = 250
let gap_min = 1
let events = 0
let overlap_max = 0
let delay_max = 0
let failures = 0
let j = 0
while j < runs
  let te = 60n + j * step
  let te2 = te + 0.2n
  let ts = te + 0.5n
  let ts2 = te + 0.7n
  let tstop = te + 30n
  alter @ven[pwl] = [ 0 0 1n 0 1.2n $&rail $&te $&rail $&te2 0 ]
  alter @vseq[pwl] = [ 0 0 1n 0 1.2n $&rail $&ts $&rail $&ts2 0 ]
  tran 0.1n $&tstop 0 0.25n

  * the stage must come to rest in the parallel phase
  let n = length(v(par)) - 1
  let rest = 1
  if v(par)[n] < on_p | v(s2gate)[n] > on_n | v(serb)[n] < on_p
    let rest = 0
    let failures = failures + 1
    let gap_min = -1
    echo "EN fall at $&te s: stage not at rest in the parallel phase"
  end

  * switch events after the second clock edge, measured only where they happen
  let after = time gt 60n
  let par_went = vecmin(v(par) + 100 * (1 - after)) lt on_n
  let s2_went = vecmax(v(s2gate) * after) gt on_n
  let s1_went = vecmin(v(serb) + 100 * (1 - after)) lt on_p
  if rest & par_went & (s1_went | s2_went)
    meas tran t_par_off when v(par)=$&on_n fall=1 from=60n
    meas tran t_par_on when v(par)=$&on_n rise=1 from=60n
    let ser_on = 1
    let ser_off = 0
    if s2_went
      meas tran t_s2_on when v(s2gate)=$&on_n rise=1 from=60n
      meas tran t_s2_off when v(s2gate)=$&on_n fall=1 from=60n
      let ser_on = t_s2_on
      let ser_off = t_s2_off
    end
    if s1_went
      meas tran t_s1_on when v(serb)=$&on_p fall=1 from=60n
      meas tran t_s1_off when v(serb)=$&on_p rise=1 from=60n
      if t_s1_on < ser_on
        let ser_on = t_s1_on
      end
      if t_s1_off > ser_off
        let ser_off = t_s1_off
      end
    end

    * PAR off to the first series gate on, last series gate off to PAR on
    let events = events + 1
    let gap_make = ser_on - t_par_off
    let gap_break = t_par_on - ser_off
    if gap_make < gap_min
      let gap_min = gap_make
    end
    if gap_break < gap_min
      let gap_min = gap_break
    end
    let show_make = gap_make * 1e9
    let show_break = gap_break * 1e9
    echo "EN fall at $&te s: gaps $&show_make ns and $&show_break ns"
  end

  * shoot-through charge of each half, S1 with S3 and S2 with S4
  let i1a = abs(@m.xs1a.msky130_fd_pr__pfet_g5v0d10v5[id])
  let i1b = abs(@m.xs1b.msky130_fd_pr__pfet_g5v0d10v5[id])
  let i2a = abs(@m.xs2a.msky130_fd_pr__nfet_g5v0d10v5[id])
  let i2b = abs(@m.xs2b.msky130_fd_pr__nfet_g5v0d10v5[id])
  let i3a = abs(@m.xs3a.msky130_fd_pr__nfet_g5v0d10v5[id])
  let i3b = abs(@m.xs3b.msky130_fd_pr__nfet_g5v0d10v5[id])
  let i4a = abs(@m.xs4a.msky130_fd_pr__nfet_g5v0d10v5[id])
  let i4b = abs(@m.xs4b.msky130_fd_pr__nfet_g5v0d10v5[id])
  let both13a = (i1a + i3a - abs(i1a - i3a)) / 2
  let both13b = (i1b + i3b - abs(i1b - i3b)) / 2
  let both24a = (i2a + i4a - abs(i2a - i4a)) / 2
  let both24b = (i2b + i4b - abs(i2b - i4b)) / 2
  let q13a = -1
  let q13b = -1
  let q24a = -1
  let q24b = -1
  meas tran q13a integ both13a from=60n
  meas tran q13b integ both13b from=60n
  meas tran q24a integ both24a from=60n
  meas tran q24b integ both24b from=60n
  if q13a > overlap_max
    let overlap_max = q13a
  end
  if q13b > overlap_max
    let overlap_max = q13b
  end
  if q24a > overlap_max
    let overlap_max = q24a
  end
  if q24b > overlap_max
    let overlap_max = q24b
  end

  * SER shifter delay, full pulse of the first period
  let d_rise = -1
  let d_fall = -1
  meas tran d_rise trig v(xpg.ser_go) val=$&mid_ctl rise=1 targ v(xpg.ls_ser) val=$&mid_in rise=1
  meas tran d_fall trig v(xpg.ser_go) val=$&mid_ctl fall=1 targ v(xpg.ls_ser) val=$&mid_in fall=1
  if d_rise < 0 | d_fall < 0
    let failures = failures + 1
  end
  if d_rise > delay_max
    let delay_max = d_rise
  end
  if d_fall > delay_max
    let delay_max = d_fall
  end

  destroy $curplot
  let j = j + 1
end

let gap_ns = gap_min * 1e9
let overlap_pc = overlap_max * 1e12
let shifter_delay_ns = delay_max * 1e9
* A sweep that measured no switch event has no gap to print.
if events > 0
  echo gap_ns = $&gap_ns
end
echo switch_events = $&events
echo overlap_pc = $&overlap_pc
echo shifter_delay_ns = $&shifter_delay_ns
echo sweep_failures = $&failures
.endc
.end
