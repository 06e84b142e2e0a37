* comparator input offset by bisection at 0.8 V common mode
.include build/xschem/comparator.spice
.include build/xschem/divider.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.csparam vdd_ctl = {vdd}

* supplies
vctl ctl_src 0 {vdd}
rctl ctl_src vctl 1
vbench vbench 0 {vdd}

* clock through a kit buffer on the bench rail, first rising edge at 10 ns
vclk clk_src 0 pulse(0 {vdd} 10n 200p 200p 24.8n 50n)
xclkbuf clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2

* tap from the divider on a held output
vvout vout_src 0 1.2
rvout vout_src vout 1
xdiv vout tap 0 divider

* reference through the pin network
vref ref_src 0 0.8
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
save outp outn tap inn

* tap level with the comparator in reset; loop state lives in the const plot
op
set vtap = "$&v(tap)"
setplot const
let vhalf = vdd_ctl/2
let vtap = $vtap

* bisection on INP - INN; a step reads high when OUTP wins two of decisions 2 to 4
* Ten steps resolve 49 uV a sample, which moves the sigma of 30 samples by well under 10 uV.
let lo = -25e-3
let hi = 25e-3
let n = 0
while n < 10
  let mid = (lo + hi)/2
  let vr = vtap - mid
  alter @vref[dc] = vr
  * A 0.25 ns step limit halves the CPU of the default 0.1 ns and moved 12 samples by at most one bisection step.
  tran 0.1n 190n 0 0.25n
  meas tran d2 find v(outp) at=80n
  meas tran d3 find v(outp) at=130n
  meas tran d4 find v(outp) at=180n
  let votes = (d2 gt vhalf) + (d3 gt vhalf) + (d4 gt vhalf)
  set votes = "$&votes"
  setplot const
  destroy all
  if $votes gt 1
    let hi = mid
  else
    let lo = mid
  end
  let n = n + 1
end

* a trip point on either end of the range means the search failed
let offset_mv = 1e3*(lo + hi)/2
let margin = 25e-3 - abs(lo + hi)/2
if margin gt 0.1e-3
  echo offset_mv = $&offset_mv
else
  echo offset search hit the end of its range
end
.endc
.end
