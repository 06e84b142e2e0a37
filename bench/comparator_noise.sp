* comparator first-stage noise, an estimate from .noise with the stage held in its linear range
.include build/xschem/comparator.spice
.include build/xschem/divider.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.csparam vdd_ctl = {vdd}

* supplies
vctl ctl_src 0 {vdd}
rctl ctl_src vctl 1

* tap from the divider on a held output
vvout vout_src 0 1.2
rvout vout_src vout 1
xdiv vout tap 0 divider

* reference through the pin network, the noise input
vref ref_src 0 dc 0.8 ac 1
rref ref_src inn 10k
cref inn 0 2p

* A dynamic comparator has no operating point while it decides. The clock is held at the DC
* level that puts the first-stage nodes at half the rail, so the pair and its reset loads form a
* linear stage carrying the evaluation's current.
vclk clk 0 dc 0
xdut tap inn clk outp outn vctl 0 comparator

* next stage: SR latch and request gate inputs on each output
xloadp1 outp vctl 0 0 vctl vctl loadp1 sky130_fd_sc_hd__nand2_1
xloadn1 outn vctl 0 0 vctl vctl loadn1 sky130_fd_sc_hd__nand2_1

.control
set num_threads=1

* clock bias by bisection on the mean first-stage level
let lo = 0
let hi = vdd_ctl
let n = 0
while n < 16
  let mid = (lo + hi)/2
  alter vclk dc = mid
  op
  let level = (v(xdut.dip) + v(xdut.din))/2
  set level = "$&level"
  setplot const
  destroy all
  if $level gt vdd_ctl/2
    let lo = mid
  else
    let hi = mid
  end
  let n = n + 1
end
let clk_bias = (lo + hi)/2
alter vclk dc = clk_bias

* low-frequency gain from the reference to the first-stage difference
ac dec 10 10k 10k
let gain = abs(v(xdut.dip) - v(xdut.din))
set gain = "$&gain"
setplot const
destroy all

* output noise over the stage's own bandwidth, referred back through the low-frequency gain
noise v(xdut.dip, xdut.din) vref dec 20 10k 100g
setplot noise2
let input_noise_uv = 1e6 * onoise_total / $gain
setplot const
let clk_bias_v = clk_bias
echo clk_bias_v = $&clk_bias_v
echo stage_gain = $gain
echo noise_input_uv = $&noise2.input_noise_uv
.endc
.end
