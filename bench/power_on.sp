* power_on: EN tied high while the supplies come up, in either order, from stuck sequencer states
.include bench/macro.spice
.csparam half_vdd = {vdd/2}

* order 1 brings VCTL last: VIN is up from the start and VCTL stands part-way, where the
* sequencer's flops already hold a state, before it ramps at 100 ns for the full rail.
* order 2 brings VIN last: VCTL is up from the start and VIN ramps from zero in 0.3 us.
* start 1 begins in the state that stops the sequencer's clock (RUN high, CKE and PRE low),
* start 2 in the precharge state (RUN and PRE high, CKE low). Both begin with the series
* command set and the power-on reset released, all by .ic.
.param vctl_stand = 0.7
.param vctl_slew = {vdd / 100n}
.param stand = 0.1u
.param vin_ramp = 0.3u
.param vctl_start = {ternary_fcn(order == 1, vctl_stand, vdd)}
.param vctl_up = {ternary_fcn(order == 1, stand + (vdd - vctl_stand) / vctl_slew, stand + 1n)}
.param vin_start = {ternary_fcn(order == 1, vin, 0)}
* the second supply is in range when VCTL crosses 1.62 V or VIN reaches its 3.0 V
.param in_range = {ternary_fcn(order == 1, stand + (1.62 - vctl_stand) / vctl_slew, stand + vin_ramp)}
* The record ends 1 us after PG is high with the output at 1.14 V, and 7 us after the supply is
* in range where that never comes. The output is read from PG high to the end of the record.
.param window = 1u
.param chunk = 0.2u
.param record_end = {in_range + 6u + window}

vvin vin_source 0 pwl(0 {vin_start} {stand} {vin_start} {stand + vin_ramp} {vin})
rvin vin_source vin 1
vvctl vctl_source 0 pwl(0 {vctl_start} {stand} {vctl_start} {vctl_up} {vdd})
rvctl vctl_source vctl 1
vbench bench 0 pwl(0 {vctl_start} {stand} {vctl_start} {vctl_up} {vdd})

* EN's buffer input tied to the drivers' rail, so EN rises with VCTL and never falls
ven en_source bench 0
vclk clk_source 0 pulse(0 {vdd} 0 200p 200p 24.8n 50n)
vvref vref_source 0 0.8

* A resistor drawing iload at 1.2 V, because a current sink would pull the empty output below
* ground while the second supply is absent.
vload vout load 0
rload load 0 {1.2/iload}

* Flops by .ic on both latches of each (master a_543_47# and a_761_289#, slave a_1108_47# and
* a_1283_21#, Q the inverse of a_1283_21#), and the clock gate's latch (a_642_307# is its enable).
* The start check below reads the slave nodes, so that a flop renamed by synthesis voids the
* run instead of leaving its state to the simulator, which only warns of an .ic on no node.
.param high = {vctl_start}
.param pre_on = {ternary_fcn(start == 2, high, 0)}
.ic v(vout)=0
.ic v(xdut.xsequencer.xsync_first_sky130_fd_sc_hd__dfrtp_1_q.a_543_47#)={high}
.ic v(xdut.xsequencer.xsync_first_sky130_fd_sc_hd__dfrtp_1_q.a_761_289#)=0
.ic v(xdut.xsequencer.xsync_first_sky130_fd_sc_hd__dfrtp_1_q.a_1108_47#)=0
.ic v(xdut.xsequencer.xsync_first_sky130_fd_sc_hd__dfrtp_1_q.a_1283_21#)={high}
.ic v(xdut.xsequencer.xcke_sky130_fd_sc_hd__dfrtp_1_q.a_543_47#)={high}
.ic v(xdut.xsequencer.xcke_sky130_fd_sc_hd__dfrtp_1_q.a_761_289#)=0
.ic v(xdut.xsequencer.xcke_sky130_fd_sc_hd__dfrtp_1_q.a_1108_47#)=0
.ic v(xdut.xsequencer.xcke_sky130_fd_sc_hd__dfrtp_1_q.a_1283_21#)={high}
.ic v(xdut.xsequencer.xpre_sky130_fd_sc_hd__dfrtn_1_q.a_543_47#)={high - pre_on}
.ic v(xdut.xsequencer.xpre_sky130_fd_sc_hd__dfrtn_1_q.a_761_289#)={pre_on}
.ic v(xdut.xsequencer.xpre_sky130_fd_sc_hd__dfrtn_1_q.a_1108_47#)={pre_on}
.ic v(xdut.xsequencer.xpre_sky130_fd_sc_hd__dfrtn_1_q.a_1283_21#)={high - pre_on}
.ic v(xdut.xsequencer.xpg_sky130_fd_sc_hd__dfrtn_1_q.a_543_47#)=0
.ic v(xdut.xsequencer.xpg_sky130_fd_sc_hd__dfrtn_1_q.a_761_289#)={high}
.ic v(xdut.xsequencer.xpg_sky130_fd_sc_hd__dfrtn_1_q.a_1108_47#)={high}
.ic v(xdut.xsequencer.xpg_sky130_fd_sc_hd__dfrtn_1_q.a_1283_21#)=0
.ic v(xdut.xsequencer.xclock_gate.a_476_413#)={high}
.ic v(xdut.xsequencer.xclock_gate.a_642_307#)=0
* series command set, and the power-on reset started released
.ic v(xdut.xphase.ser_cmd)={high}
.ic v(xdut.xphase.ser_cmdb)=0
.ic v(xdut.xphase.por_sense)=0

* The supply guard starts set, as VIN coming up with VCTL at zero leaves it. The operating
* point with VCTL standing at 0.7 V would otherwise pick a half-released guard (guard_b near
* 0.7 V), a state that no power-up reaches.
.ic v(xdut.xphase.guard)={vin_start}
.ic v(xdut.xphase.guard_b)=0

.csparam in_range = {in_range}
.csparam record_end = {record_end}
.csparam window = {window}
.csparam chunk = {chunk}
.csparam high = {high}
.csparam pre_on = {pre_on}
.csparam half_high = {high / 2}

.save v(vout) v(pg) v(xdut.xphase.ser_cmd) v(xdut.xphase.por_sense)
.save v(xdut.xsequencer.xsync_first_sky130_fd_sc_hd__dfrtp_1_q.a_1108_47#)
.save v(xdut.xsequencer.xcke_sky130_fd_sc_hd__dfrtp_1_q.a_1108_47#)
.save v(xdut.xsequencer.xpre_sky130_fd_sc_hd__dfrtn_1_q.a_1108_47#)
.save v(xdut.xsequencer.xpg_sky130_fd_sc_hd__dfrtn_1_q.a_1108_47#)
.options klu

.control
set num_threads=1

* The run is checked every 0.2 us once the supply is in range, and stopped 1 us after PG is high
* with the output at 1.14 V. A stop can cut the last iterate short, so every check and every
* measure below ends one point before the last.
let t_out_us = 99
let t_pg_us = 99
let found = 0
let checks = 0
let check_at = in_range + chunk
stop when time > $&check_at
tran 0.1n $&record_end 0 0.5n
let now = time[length(time) - 1]
while now lt record_end
  let settled = time[length(time) - 2]
  meas tran vout_so_far max v(vout) from=0 to=$&settled
  if vout_so_far ge 1.14
    meas tran t_out when v(vout)=1.14 rise=1
    meas tran pg_so_far max v(pg) from=$&t_out to=$&settled
    if pg_so_far gt half_vdd
      let found = 1
      break
    end
  end
  if checks ge 60
    break
  end
  let checks = checks + 1
  let check_at = now + chunk
  delete all
  stop when time > $&check_at
  resume
  let now = time[length(time) - 1]
end

* PG high from the output at 1.14 V on, and the last 1 us of regulation
if found gt 0
  meas tran pg_at_out find v(pg) at=$&t_out
  if pg_at_out gt half_vdd
    let t_pg = t_out
  else
    meas tran t_pg when v(pg)=$&half_vdd rise=1 from=$&t_out
  end
  let stop_at = t_pg + window
  if stop_at gt now
    delete all
    stop when time > $&stop_at
    resume
  end
end
let end_at = time[length(time) - 2]

* Times from the second supply in range, also where the run went to its end
meas tran vout_so_far max v(vout) from=0 to=$&end_at
if vout_so_far ge 1.14
  meas tran t_out when v(vout)=1.14 rise=1
  let t_out_us = (t_out - in_range) * 1e6
end
if found gt 0
  let t_pg_us = (t_pg - in_range) * 1e6
end
let window_from = end_at - window
if found gt 0
  let window_from = t_pg
end

* start state as set, read at time zero on the slave latches (Q follows a_1108_47#); a node that
* is missing makes these lines an error, which voids the run
let sync_first_start = v(xdut.xsequencer.xsync_first_sky130_fd_sc_hd__dfrtp_1_q.a_1108_47#)[0]
let cke_start = v(xdut.xsequencer.xcke_sky130_fd_sc_hd__dfrtp_1_q.a_1108_47#)[0]
let pre_start = v(xdut.xsequencer.xpre_sky130_fd_sc_hd__dfrtn_1_q.a_1108_47#)[0]
let pg_start = v(xdut.xsequencer.xpg_sky130_fd_sc_hd__dfrtn_1_q.a_1108_47#)[0]
let ser_cmd_start = v(xdut.xphase.ser_cmd)[0]
let por_sense_start = v(xdut.xphase.por_sense)[0]
let start_errors = 0
if sync_first_start gt half_high
  let start_errors = start_errors + 1
end
if cke_start gt half_high
  let start_errors = start_errors + 1
end
if abs(pre_start - pre_on) gt half_high
  let start_errors = start_errors + 1
end
if abs(pg_start - high) gt half_high
  let start_errors = start_errors + 1
end
if abs(ser_cmd_start - high) gt half_high
  let start_errors = start_errors + 1
end
if por_sense_start gt half_high
  let start_errors = start_errors + 1
end
echo "start_errors = $&start_errors"

* Times from the second supply in range. One that does not come within the record is printed
* as 99 us, past the 6 us row, and one that came before in_range as zero.
if t_out_us lt 0
  let t_out_us = 0
end
if t_pg_us lt 0
  let t_pg_us = 0
end
echo "t_out_us = $&t_out_us"
echo "t_pg_us = $&t_pg_us"

* output from PG high to the end, or over the last window where PG never came, and its peak
* over the whole record
meas tran vout_low_v min v(vout) from=$&window_from to=$&end_at
meas tran vout_high_v max v(vout) from=$&window_from to=$&end_at
meas tran vout_peak_v max v(vout) from=0 to=$&end_at
echo "vout_low_v = $&vout_low_v"
echo "vout_high_v = $&vout_high_v"
echo "vout_peak_v = $&vout_peak_v"
rusage time
rusage totaltime
.endc
.end
