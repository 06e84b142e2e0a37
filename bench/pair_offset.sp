* systematic offset of the comparator's input pair from the diffusion-edge stress effect
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.csparam vdd_ctl = {vdd}

* lod = 0 turns the stress effect off (sa = sb = 0) for the control search
.param lod = 1

* supplies
vctl ctl_src 0 {vdd}
rctl ctl_src vctl 1
vbench vbench 0 {vdd}

* one rising clock edge at 2 ns through a kit buffer
vclk clk_src 0 pulse(0 {vdd} 2n 200p 200p 50n 100n)
xclkbuf clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2

* Both inputs see the reference pin's network, so that kickback, which reaches the tap
* and the reference differently in the macro, stays out of this figure.
vinp inp_src 0 0.8
rinp inp_src inp 10k
cinp inp 0 2p
vinn inn_src 0 0.8
rinn inn_src inn 10k
cinn inn 0 2p

* Input pair, one device a finger, in the drawn order INP INP INN INN INN INN INP INP,
* between two dummy fingers at each end. The sa and sb values (um) are the distances
* from each gate to the ends of the pair's diffusion in layout/comparator.tcl, and must
* follow it: 1 um gates at a 1.29 um pitch, 0.29 um of diffusion beyond each end gate.
* Junction areas are the sheet's, a finger each.
xp2 dip inp cs 0 sky130_fd_pr__nfet_01v8 l=1 w=2.5 nf=1 ad=0.3625 as=0.725 pd=2.79 ps=5.58 sa={lod*2.87} sb={lod*11.9} sd=0.29
xp3 dip inp cs 0 sky130_fd_pr__nfet_01v8 l=1 w=2.5 nf=1 ad=0.3625 as=0.725 pd=2.79 ps=5.58 sa={lod*4.16} sb={lod*10.61} sd=0.29
xn4 din inn cs 0 sky130_fd_pr__nfet_01v8 l=1 w=2.5 nf=1 ad=0.3625 as=0.725 pd=2.79 ps=5.58 sa={lod*5.45} sb={lod*9.32} sd=0.29
xn5 din inn cs 0 sky130_fd_pr__nfet_01v8 l=1 w=2.5 nf=1 ad=0.3625 as=0.725 pd=2.79 ps=5.58 sa={lod*6.74} sb={lod*8.03} sd=0.29
xn6 din inn cs 0 sky130_fd_pr__nfet_01v8 l=1 w=2.5 nf=1 ad=0.3625 as=0.725 pd=2.79 ps=5.58 sa={lod*8.03} sb={lod*6.74} sd=0.29
xn7 din inn cs 0 sky130_fd_pr__nfet_01v8 l=1 w=2.5 nf=1 ad=0.3625 as=0.725 pd=2.79 ps=5.58 sa={lod*9.32} sb={lod*5.45} sd=0.29
xp8 dip inp cs 0 sky130_fd_pr__nfet_01v8 l=1 w=2.5 nf=1 ad=0.3625 as=0.725 pd=2.79 ps=5.58 sa={lod*10.61} sb={lod*4.16} sd=0.29
xp9 dip inp cs 0 sky130_fd_pr__nfet_01v8 l=1 w=2.5 nf=1 ad=0.3625 as=0.725 pd=2.79 ps=5.58 sa={lod*11.9} sb={lod*2.87} sd=0.29

* inner end dummies, which share CS; the outer ones are wholly on VSS
xdum1 0 0 cs 0 sky130_fd_pr__nfet_01v8 l=1 w=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xdum2 0 0 cs 0 sky130_fd_pr__nfet_01v8 l=1 w=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* clocked tail and the stop device, held on as it is until the latch decides
xtail cs clk csx 0 sky130_fd_pr__nfet_01v8 l=0.7 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstop csx vctl 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset loads
xrstp dip clk vctl vctl sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstn din clk vctl vctl sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* next stage: the intermediate devices' gates
xip 0 dip 0 0 sky130_fd_pr__nfet_01v8 l=0.6 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin 0 din 0 0 sky130_fd_pr__nfet_01v8 l=0.6 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save dip din
option maxstep=5p

setplot const
let vhalf = vdd_ctl/2
let range = 20e-3
let unmeasured = 0

* Bisection on INP - INN for equal fall times of DIP and DIN through half the rail,
* first with the drawn sa and sb, then with the effect off.
let pass = 0
while pass lt 2
  if pass gt 0
    alterparam lod = 0
    reset
  end
  setplot const
  let lo = -range
  let hi = range
  let n = 0
  while n lt 14
    let mid = (lo + hi)/2
    alter vinp dc = 0.8 + mid/2
    alter vinn dc = 0.8 - mid/2
    tran 5p 20n
    * A measure that fails leaves the -1 standing, and the step counts as a failed search.
    let tdip = -1
    let tdin = -1
    meas tran tdip when v(dip)=vhalf fall=1
    meas tran tdin when v(din)=vhalf fall=1
    let lead = tdin - tdip
    set lead = "$&lead"
    let measured = (tdip gt 0) & (tdin gt 0)
    set measured = "$&measured"
    setplot const
    destroy all
    if $measured eq 0
      let unmeasured = unmeasured + 1
    end
    if $lead gt 0
      let hi = mid
    else
      let lo = mid
    end
    let n = n + 1
  end
  if pass eq 0
    let offset = (lo + hi)/2
  else
    let control = (lo + hi)/2
  end
  let pass = pass + 1
end

* a trip point at either end of the range means the search failed
let pair_offset_signed_mv = 1e3*offset
let pair_offset_abs_mv = abs(pair_offset_signed_mv)
let pair_offset_control_mv = 1e3*control
let margin = range - abs(offset)
if unmeasured gt 0
  echo pair offset search: DIP or DIN did not fall through half the rail in $&unmeasured steps
else
if margin gt 0.1e-3
  echo pair_offset_mv = $&pair_offset_abs_mv
  echo pair_offset_signed_mv = $&pair_offset_signed_mv
  echo pair_offset_control_mv = $&pair_offset_control_mv
else
  echo pair offset search hit the end of its range
end
end
.endc
.end
