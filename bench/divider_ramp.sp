* divider: tap error on a wake ramp of the output
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies
vctl ctl_src 0 {vdd}
rctl ctl_src vctl 1
vbench vbench 0 {vdd}

* output source: 0 to 1.2 V in 4.8 us (0.25 V/us, a precharge ramp), then held
vvout vout_src 0 pwl(0 0 200n 0 5000n 1.2 14000n 1.2)
rvout vout_src vout 1
xdiv vout tap 0 divider

* next stage: the comparator in reset, clock held low by a kit buffer
vref ref_src 0 0.8
rref ref_src inn 10k
cref inn 0 2p
xclkbuf 0 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
xcmp tap inn clk outp outn vctl 0 comparator

.save v(vout) v(tap)
.tran 2n 14u

.control
set num_threads=1
run

* The ratio is read 9 us after the ramp ends, about 4.5 time constants of the legs.
meas tran out_end find v(vout) at=14u
meas tran tap_end find v(tap) at=14u
let ratio = tap_end / out_end
meas tran out_ramp find v(vout) at=4.5u
meas tran tap_ramp find v(tap) at=4.5u
let ramp_error_mv = 1e3 * abs(tap_ramp - ratio * out_ramp)
echo "ramp_error_mv = $&ramp_error_mv"
.endc
.end
