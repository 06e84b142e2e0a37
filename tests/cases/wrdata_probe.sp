* wrdata probe, hand-written: the eight regulate vectors written as the regulate deck writes them
v1 a 0 pulse(0 3.3 10n 1n 1n 20n 50n)
r1 a b 1k
c1 b 0 10p
i1 b 0 10u
vctl c 0 1.8
rctl c 0 100k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2n 300n
let vout = v(b)
let vin = v(a)
let i_vin = -i(v1)
let vctl = v(c)
let i_vctl = -i(vctl)
let i_load = vout * 0 + 10e-6
let pulse = v(a)
wrdata probe.dat vout vin i_vin vctl i_vctl i_load pulse
.endc
.end
