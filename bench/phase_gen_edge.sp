phase generator single series pulse, OUTN edges to the S2 gate
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.csparam rail = {vdd}

* supplies through 1 Ohm
vctl_src vctl_s 0 {vdd}
rctl vctl_s VCTL 1
vin_src vin_s 0 {vin}
rvin vin_s VIN 1
vbench vbench 0 {vdd}

* controls through kit buffers on the bench rail, 200 ps edges
* CKE and RUN rise at 1 ns and the clock at 10 ns and 60 ns. OUTN answers the
* second edge 0.5 ns later and returns to zero with the clock, as the comparator does.
vclk clk_s 0 pulse(0 {vdd} 10n 0.2n 0.2n 24.8n 50n)
vcke cke_s 0 pwl(0 0 1n 0 1.2n {vdd})
voutn outn_s 0 pwl(0 0 60.5n 0 60.7n {vdd} 85n {vdd} 85.2n 0)
xbclk clk_s 0 0 vbench vbench clk sky130_fd_sc_hd__buf_1
xbcke cke_s 0 0 vbench vbench cke sky130_fd_sc_hd__buf_1
xbrun cke_s 0 0 vbench vbench run sky130_fd_sc_hd__buf_1
xboutn outn_s 0 0 vbench vbench outn sky130_fd_sc_hd__buf_1
xboutp 0 0 0 vbench vbench outp sky130_fd_sc_hd__buf_1
xbpre 0 0 0 vbench vbench pre sky130_fd_sc_hd__buf_1

xpg clk cke run pre outp outn dec cclk ser serb par preh porb VCTL VIN 0 phase_gen
* PORB loaded by one kit gate on VCTL, as the sequencer loads it in the macro
xporb porb 0 0 VCTL VCTL porb_load sky130_fd_sc_hd__inv_1

* next stage as kit devices: the power stage's switches, gate boost and flying halves, and the
* precharge gate driver with the switch gate it drives (sizes follow precharge.sch)
.include bench/stage_load.spice
xpren pgate preh 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprep pgate preh VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpresw VIN pgate VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

* output held through 1 Ohm
vhold hold 0 1.2
rhold hold VOUT 1

.ic v(xpg.ser_cmd)=0 v(xpg.par_cmd)={vdd}

.control
set num_threads=1
save v(outn) v(ser)
tran 0.05n 100n 0 0.1n
let mid = rail / 2

* series phase end: OUTN fall through the clear, the SER shifter and its driver
meas tran ser_delay trig v(outn) val=$&mid fall=1 targ v(ser) val=0.5 fall=1
let ser_delay_ns = ser_delay * 1e9
echo ser_delay_ns = $&ser_delay_ns

* series phase start, which also waits for PAR to fall and for the interlock delay
meas tran ser_start trig v(outn) val=$&mid rise=1 targ v(ser) val=0.5 rise=1
let ser_start_ns = ser_start * 1e9
echo ser_start_ns = $&ser_start_ns
.endc
.end
