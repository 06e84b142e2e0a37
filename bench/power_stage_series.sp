power stage alone, charge of one series phase into a held output
* Kit inverters sized as the phase generator's two driver stages feed every gate, so the
* gates see real edges and the drivers' own resistance. Sizes follow phase_gen.sch.

.csparam battery = {vin}

* supplies through 1 Ohm; the drivers have their own feed so that VIN carries only the stage
vin_src vin_s 0 {vin}
rvin vin_s VIN 1
vdrv_src vdrv_s 0 {vin}
rdrv vdrv_s VDRV 1

* output held through 1 Ohm
vhold hold 0 1.2
rhold hold VOUT 1

* Commands with 200 ps edges: the parallel phase ends at 40 ns, the series phase runs from
* 41.8 ns to 58.8 ns, and the parallel phase returns at 60.6 ns for the rest of the clock.
vpar par_s 0 pwl(0 {vin} 40n {vin} 40.2n 0 60.6n 0 60.8n {vin})
vser ser_s 0 pwl(0 0 41.8n 0 42n {vin} 58.8n {vin} 59n 0)
vserb serb_s 0 pwl(0 {vin} 41.8n {vin} 42n 0 58.8n 0 59n {vin})

* first stages
xpn1 par_n par_s 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpp1 par_n par_s VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn1 ser_n ser_s 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xsp1 ser_n ser_s VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbn1 serb_n serb_s 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xbp1 serb_n serb_s VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* final drivers
xpn2 par par_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpp2 par par_n VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsn2 ser ser_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp2 ser ser_n VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbn2 serb serb_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp2 serb serb_n VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 2:1 as at the top level: the three PAR gates together, PAR32 at VSS
xdut ser serb par par par 0 VIN VOUT 0 power_stage

.control
set num_threads=1
save i(vhold) v(par) v(serb)
tran 0.05n 90n 0 0.1n

* gate levels: 0.5 V from each gate's off rail
let on_n = 0.5
let on_p = battery - 0.5
let mid = battery / 2
meas tran t_par_off when v(par)=$&on_n fall=1
meas tran t_s1_on when v(serb)=$&on_p fall=1
meas tran t_s1_off when v(serb)=$&on_p rise=1
meas tran t_par_on when v(par)=$&on_n rise=1
meas tran t_mid_fall when v(serb)=$&mid fall=1
meas tran t_mid_rise when v(serb)=$&mid rise=1
let gap_make_ns = (t_s1_on - t_par_off) * 1e9
let gap_break_ns = (t_par_on - t_s1_off) * 1e9
let series_ns = (t_mid_rise - t_mid_fall) * 1e9
echo gap_make_ns = $&gap_make_ns
echo gap_break_ns = $&gap_break_ns
echo series_ns = $&series_ns

* Charge into the held output over the 50 ns clock that holds the series phase: the series
* phase itself and the parallel phase that follows, which returns the same charge again.
let iout = i(vhold)
meas tran q_clock integ iout from=40n to=90n
meas tran q_series integ iout from=40n to=$&t_par_on
let series_charge_pc = q_clock * 1e12
let series_only_pc = q_series * 1e12
echo series_charge_pc = $&series_charge_pc
echo series_only_pc = $&series_only_pc
.endc
.end
