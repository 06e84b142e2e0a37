precharge current over the output range
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.csparam battery = {vin}

* supplies through 1 Ohm
vctl_src vctl_s 0 {vdd}
rctl vctl_s VCTL 1
vin_src vin_s 0 {vin}
rvin vin_s VIN 1
vbench vbench 0 {vdd}

* the phase generator drives PREH; DEC is cleared first with CKE low
vcke cke_s 0 pwl(0 0 100n 0 100.2n {vdd})
vpre pre_s 0 pwl(0 0 100n 0 100.2n {vdd})
xbcke cke_s 0 0 vbench vbench cke sky130_fd_sc_hd__buf_1
xbpre pre_s 0 0 vbench vbench pre sky130_fd_sc_hd__buf_1
xbzero 0 0 0 vbench vbench zero sky130_fd_sc_hd__buf_1
xpg zero cke zero pre zero zero dec cclk ser serb par preh porb VCTL VIN 0 phase_gen
* PORB loaded by one kit gate on VCTL, as the sequencer loads it in the macro
xporb porb 0 0 VCTL VCTL porb_load sky130_fd_sc_hd__inv_1
xsw ser serb par par par 0 VIN vstage 0 power_stage
vstage vstage 0 1.2

* output held by a slow ramp, current read in its source
xdut preh VIN VOUT 0 precharge
vout VOUT 0 pwl(0 0 300n 0 1300n 1.2 1400n 1.2)

.control
set num_threads=1
save i(vout) v(preh)
tran 1n 1400n
let ipre = i(vout)
meas tran imin min ipre from=300n to=1300n
meas tran imax max ipre from=300n to=1300n
meas tran vpreh avg v(preh) from=300n to=1300n
if vpreh < battery - 0.1
  echo "PREH did not rise"
  quit 1
end
let i_pre_min_ma = imin * 1e3
let i_pre_max_ma = imax * 1e3
echo i_pre_min_ma = $&i_pre_min_ma
echo i_pre_max_ma = $&i_pre_max_ma
.endc
.end
