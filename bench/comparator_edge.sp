* comparator decision delay, one clock edge at 5 mV each way
.include build/xschem/comparator.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param overdrive = 5m
.csparam vdd_ctl = {vdd}
.csparam tap_below = {0.8 - overdrive}

* supplies
vctl ctl_src 0 {vdd}
rctl ctl_src vctl 1
vbench vbench 0 {vdd}

* clock through a kit buffer on the bench rail, one rising edge at 5 ns
vclk clk_src 0 pulse(0 {vdd} 5n 200p 200p 20n 50n)
xclkbuf clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2

* tap through the divider's Thevenin equivalent
vtap tap_src 0 {0.8 + overdrive}
rtap tap_src inp 667k
ctap inp 0 3p

* reference through the pin network
vref ref_src 0 0.8
rref ref_src inn 10k
cref inn 0 2p

xdut inp inn clk outp outn vctl 0 comparator

* next stage: two NAND2 inputs on each output
xloadp1 outp vbench 0 0 vbench vbench loadp1 sky130_fd_sc_hd__nand2_1
xloadp2 outp vbench 0 0 vbench vbench loadp2 sky130_fd_sc_hd__nand2_1
xloadn1 outn vbench 0 0 vbench vbench loadn1 sky130_fd_sc_hd__nand2_1
xloadn2 outn vbench 0 0 vbench vbench loadn2 sky130_fd_sc_hd__nand2_1

.control
set num_threads=1
save clk outp outn
let vhalf = vdd_ctl/2

* tap above the reference: OUTP wins
tran 10p 15n
meas tran tp trig v(clk) val=vhalf rise=1 targ v(outp) val=vhalf rise=1
meas tran outn_peak max v(outn) from=5n to=15n
set delay_p = "$&tp"
set loser_p = "$&outn_peak"
setplot const
destroy all

* tap below the reference: OUTN wins
alter @vtap[dc] = $&tap_below
tran 10p 15n
meas tran tn trig v(clk) val=vhalf rise=1 targ v(outn) val=vhalf rise=1
meas tran outp_peak max v(outp) from=5n to=15n
set delay_n = "$&tn"
set loser_n = "$&outp_peak"
setplot const
destroy all

let delay = $delay_p
if $delay_n gt $delay_p
  let delay = $delay_n
end
let delay_p_ns = 1e9*$delay_p
let delay_n_ns = 1e9*$delay_n
let delay_ns = 1e9*delay
let loser_v = $loser_p
if $loser_n gt $loser_p
  let loser_v = $loser_n
end
echo delay_p_ns = $&delay_p_ns
echo delay_n_ns = $&delay_n_ns
echo delay_ns = $&delay_ns
echo loser_peak_v = $&loser_v
.endc
.end
