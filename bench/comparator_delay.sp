* comparator delay at 1 mV overdrive and energy a cycle
.include build/xschem/comparator.spice
.include build/xschem/divider.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vout_set = 1.2
.param vref_set = 0.8
.param overdrive = 1e-3
.csparam vdd_ctl = {vdd}
.csparam overdrive_v = {overdrive}

* supplies
vctl ctl_src 0 {vdd}
rctl ctl_src vctl 1
vbench vbench 0 {vdd}

* clock through a kit buffer on the bench rail, first rising edge at 10 ns
vclk clk_src 0 pulse(0 {vdd} 10n 200p 200p 24.8n 50n)
xclkbuf clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2

* tap from the divider on a held output
vvout vout_src 0 {vout_set}
rvout vout_src vout 1
xdiv vout tap 0 divider

* reference through the pin network
vref ref_src 0 {vref_set}
rref ref_src inn 10k
cref inn 0 2p

xdut tap inn clk outp outn vctl 0 comparator

* next stage: SR latch and request gate inputs on each output
xloadp1 outp vbench 0 0 vbench vbench loadp1 sky130_fd_sc_hd__nand2_1
xloadp2 outp vbench 0 0 vbench vbench loadp2 sky130_fd_sc_hd__nand2_1
xloadn1 outn vbench 0 0 vbench vbench loadn1 sky130_fd_sc_hd__nand2_1
xloadn2 outn vbench 0 0 vbench vbench loadn2 sky130_fd_sc_hd__nand2_1

.control
set num_threads=1
save clk outp outn tap inn vctl#branch

* tap level with the comparator in reset; loop state lives in the const plot
op
set vtap = "$&v(tap)"
setplot const
let vhalf = vdd_ctl/2
let vtap = $vtap

* trip point: bisection on INP - INN, judged on the second and third decisions
let lo = -20e-3
let hi = 20e-3
let n = 0
while n < 10
  let mid = (lo + hi)/2
  let vr = vtap - mid
  alter @vref[dc] = vr
  tran 0.1n 140n
  meas tran d2 find v(outp) at=80n
  meas tran d3 find v(outp) at=130n
  let high = (d2 gt vhalf) and (d3 gt vhalf)
  set high = "$&high"
  setplot const
  destroy all
  if $high
    let hi = mid
  else
    let lo = mid
  end
  let n = n + 1
end
let trip = (lo + hi)/2

* delay from the clock pin to the output at the overdrive (1 mV) each side of the trip point, third decision
let vr = vtap - trip - overdrive_v
alter @vref[dc] = vr
tran 0.1n 140n
meas tran tp trig v(clk) val=vhalf rise=3 targ v(outp) val=vhalf rise=1 td=108n
meas tran qp integ vctl#branch from=55n to=105n
set delay_p = "$&tp"
let ep = -qp*vdd_ctl
set energy_p = "$&ep"
setplot const
destroy all

let vr = vtap - trip + overdrive_v
alter @vref[dc] = vr
tran 0.1n 140n
meas tran tn trig v(clk) val=vhalf rise=3 targ v(outn) val=vhalf rise=1 td=108n
meas tran qn integ vctl#branch from=55n to=105n
set delay_n = "$&tn"
let en = -qn*vdd_ctl
set energy_n = "$&en"
setplot const
destroy all

let delay = $delay_p
if $delay_n gt $delay_p
  let delay = $delay_n
end
let energy = $energy_p
if $energy_n gt $energy_p
  let energy = $energy_n
end
let delay_ns = 1e9*delay
let energy_pj = 1e12*energy
let trip_mv = 1e3*trip
echo trip_mv = $&trip_mv
echo delay_ns = $&delay_ns
echo energy_pj = $&energy_pj
.endc
.end
