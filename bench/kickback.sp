* kickback of the comparator at the divider tap
.include build/xschem/comparator.spice
.include build/xschem/divider.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.csparam vdd_ctl = {vdd}

* supplies
vctl ctl_src 0 {vdd}
rctl ctl_src vctl 1
vbench vbench 0 {vdd}

* 21 clock periods from 10 ns
vclk clk_src 0 pulse(0 {vdd} 10n 200p 200p 24.8n 50n 21)
xclkbuf clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2

* held output through the source impedance, tap on the reference
vvout vout_src 0 1.2
rvout vout_src vout 1
xdiv vout tap 0 divider

vref ref_src 0 0.8
rref ref_src inn 10k
cref inn 0 2p

xdut tap inn clk outp outn vctl 0 comparator

xloadp1 outp vbench 0 0 vbench vbench loadp1 sky130_fd_sc_hd__nand2_1
xloadp2 outp vbench 0 0 vbench vbench loadp2 sky130_fd_sc_hd__nand2_1
xloadn1 outn vbench 0 0 vbench vbench loadn1 sky130_fd_sc_hd__nand2_1
xloadn2 outn vbench 0 0 vbench vbench loadn2 sky130_fd_sc_hd__nand2_1

.control
set num_threads=1
save tap inn outp outn clk
tran 0.1n 1.06u

* peak excursion of the tap from its level before the first edge
meas tran tap_rest find v(tap) at=9n
let excursion = abs(v(tap) - tap_rest)
meas tran peak max excursion from=9n to=1.06u
meas tran tap_min min v(tap) from=9n to=1.06u
meas tran tap_max max v(tap) from=9n to=1.06u
meas tran inn_min min v(inn) from=9n to=1.06u
let kickback_mv = 1e3*peak
let tap_drop_mv = 1e3*(tap_rest - tap_min)
let tap_rise_mv = 1e3*(tap_max - tap_rest)
let inn_drop_mv = 1e3*(0.8 - inn_min)
echo kickback_mv = $&kickback_mv
echo tap_drop_mv = $&tap_drop_mv
echo tap_rise_mv = $&tap_rise_mv
echo ref_drop_mv = $&inn_drop_mv
.endc
.end
