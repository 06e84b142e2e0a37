* divider: DC tap ratio and tracking of an output step
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies
vctl ctl_src 0 {vdd}
rctl ctl_src vctl 1
vbench vbench 0 {vdd}

* output source: rests at 1.2 V, then one pulse-sized step of 50 mV with a 2 ns edge
vvout vout_src 0 pwl(0 1.2 200n 1.2 202n 1.25)
rvout vout_src vout 1
xdiv vout tap 0 divider

* next stage: the comparator in reset, clock held low by a kit buffer
vref ref_src 0 0.8
rref ref_src inn 10k
cref inn 0 2p
xclkbuf 0 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
xcmp tap inn clk outp outn vctl 0 comparator

.save v(vout) v(tap) i(vvout)
.tran 0.1n 1.2u

.control
set num_threads=1
run

* ratio before the step, then the tap's error against the scaled output
meas tran out_rest find v(vout) at=190n
meas tran tap_rest find v(tap) at=190n
let ratio = tap_rest / out_rest
let error = v(tap) - ratio * v(vout)
meas tran error_max max error from=200n to=1.2u
meas tran error_min min error from=200n to=1.2u
meas tran error_late find error at=1.2u
let track_mv = 1e3 * max(abs(error_max), abs(error_min))
let settled_mv = 1e3 * abs(error_late)
let out_for_tap = 0.8 / ratio
meas tran supply_rest find i(vvout) at=190n
let divider_mohm = -1e-6 * out_rest / supply_rest
echo "tap_ratio = $&ratio"
echo "vout_for_reference_v = $&out_for_tap"
echo "tracking_error_mv = $&track_mv"
echo "settled_error_mv = $&settled_mv"
echo "divider_mohm = $&divider_mohm"
.endc
.end
