* power stage as the phase generator's load: switches, gate boost and flying halves as kit devices
* Sizes follow xschem/power_stage.sch, so a change there must be made here too. The output
* capacitor is left out, because every bench that includes this holds VOUT through 1 Ohm.
* Both halves are wired for 2:1 as at the top level, with S5 held off.

* half a
xs1a t1 serb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=14 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xs2a b1 s2gate VOUT 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=14 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74
xs3a t1 par VOUT VOUT sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xs4a b1 par 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xc1_1 t1 b1 sky130_fd_pr__cap_mim_m3_1 W=31.43 L=31.43 MF=1
xc1_2 t1 b1 sky130_fd_pr__cap_mim_m3_1 W=31.43 L=31.43 MF=1
xc1_3 t1 b1 sky130_fd_pr__cap_mim_m3_1 W=31.43 L=31.43 MF=1
xc1_4 t1 b1 sky130_fd_pr__cap_mim_m3_1 W=31.43 L=31.43 MF=1
xc1_5 t1 b1 sky130_fd_pr__cap_mim_m3_1 W=31.43 L=31.43 MF=1

* half b
xs1b t2 serb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=14 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xs2b b2 s2gate VOUT 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=14 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74
xs3b t2 par VOUT 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xs4b b2 par 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=26 nf=4 ad=3.77 as=5.655 pd=27.16 ps=40.74
xs5 t2 0 b1 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xc2_1 t2 b2 sky130_fd_pr__cap_mim_m3_1 W=31.43 L=31.43 MF=1
xc2_2 t2 b2 sky130_fd_pr__cap_mim_m3_1 W=31.43 L=31.43 MF=1
xc2_3 t2 b2 sky130_fd_pr__cap_mim_m3_1 W=31.43 L=31.43 MF=1
xc2_4 t2 b2 sky130_fd_pr__cap_mim_m3_1 W=31.43 L=31.43 MF=1
xc2_5 t2 b2 sky130_fd_pr__cap_mim_m3_1 W=31.43 L=31.43 MF=1

* S2 gate boost
xbpre VOUT serb boot 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xboot boot ser sky130_fd_pr__cap_mim_m3_1 W=17 L=17 MF=1
xbup s2gate serb boot boot sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbdn s2gate serb 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
