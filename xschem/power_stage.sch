v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2:1 series-parallel power stage} -300 -440 0 0 0.4 0.4 {}
T {S1, series phase} -200 -290 0 0 0.2 0.2 {}
T {S4, parallel phase. Over twice as strong as S3, so the
bottom plate, now with only its own 0.18 pF to slow it,
stays above -0.25 V while CFLY dumps into VOUT} -330 100 0 0 0.2 0.2 {}
T {S3, parallel phase} 480 -150 0 0 0.2 0.2 {}
T {S2, series phase} 480 80 0 0 0.2 0.2 {}
T {flying capacitor, 10 units of 2 pF,
bottom plate on bot} 60 -120 0 0 0.2 0.2 {}
T {output capacitor,
400 units of 2 pF} 640 200 0 0 0.2 0.2 {}
T {Bottom-plate estimate until extraction, from the kit's Magic extraction rules
for met3 over field (12.37 aF/um2, 40.99 aF/um of edge). Each unit's met3 plate
is 31.83 um square (0.2 um around the MIM): 1013 um2 x 12.37 aF = 12.5 fF plus
127.3 um x 40.99 aF = 5.2 fF, so 17.7 fF a unit and 0.18 pF for the ten.
Nothing but substrate may run under CFLY for this to hold.} 60 300 0 0 0.2 0.2 {}
T {estimated wire load,
top plate routing} 240 -260 0 0 0.2 0.2 {}
C {devices/ipin.sym} 320 40 0 0 {name=p_SER lab=SER}
C {devices/ipin.sym} -300 -240 0 0 {name=p_SERB lab=SERB}
C {devices/ipin.sym} -300 200 0 0 {name=p_PAR lab=PAR}
C {devices/iopin.sym} -300 -320 0 1 {name=p_VIN lab=VIN}
C {devices/iopin.sym} 780 -20 0 0 {name=p_VOUT lab=VOUT}
C {devices/iopin.sym} -300 280 0 1 {name=p_VSS lab=VSS}
N -300 -320 60 -320 {lab=VIN}
N -300 280 720 280 {lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -240 0 0 {name=M1 W=20 L=0.5 nf=2 model=pfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N -300 -240 -20 -240 {lab=SERB}
N 20 -270 20 -320 {lab=VIN}
N 20 -240 40 -240 {lab=VIN}
N 40 -240 40 -320 {lab=VIN}
N 20 -210 20 -160 {lab=top}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 40 2 1 {name=M2 W=20 L=0.5 nf=2 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 320 40 380 40 {lab=SER}
N 420 10 420 -20 {lab=VOUT}
N 420 70 420 120 {lab=bot}
N 420 40 520 40 {lab=VSS}
C {devices/lab_pin.sym} 520 40 0 1 {name=l1 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -80 0 0 {name=M3 W=16 L=0.5 nf=4 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 340 -80 380 -80 {lab=PAR}
C {devices/lab_pin.sym} 340 -80 0 0 {name=l2 lab=PAR}
N 420 -160 420 -110 {lab=top}
N 420 -50 420 -20 {lab=VOUT}
N 420 -80 520 -80 {lab=VSS}
C {devices/lab_pin.sym} 520 -80 0 1 {name=l3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=M4 W=34 L=0.5 nf=4 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N -300 200 -20 200 {lab=PAR}
N 20 170 20 120 {lab=bot}
N 20 230 20 280 {lab=VSS}
N 20 200 40 200 {lab=VSS}
N 40 200 40 280 {lab=VSS}
N 20 -160 420 -160 {lab=top}
N 20 120 420 120 {lab=bot}
N 420 -20 780 -20 {lab=VOUT}
C {devices/lab_wire.sym} 120 -160 0 0 {name=l4 lab=top}
C {devices/lab_wire.sym} 120 120 0 0 {name=l5 lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -20 0 0 {name=CFLY[9:0] model=cap_mim_m3_1 W=31.43 L=31.43 MF=1 spiceprefix=X}
N 200 -160 200 -50 {lab=top}
N 200 10 200 120 {lab=bot}
N 200 120 200 170 {lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 130 0 0 {name=COUT[399:0] model=cap_mim_m3_1 W=31.43 L=31.43 MF=1 spiceprefix=X}
N 600 -20 600 100 {lab=VOUT}
N 600 160 600 280 {lab=VSS}
C {devices/capa.sym} 200 200 0 0 {name=Cbottom_fly value=0.18p m=1}
N 200 230 200 280 {lab=VSS}
C {devices/capa.sym} 280 -130 0 0 {name=Cwire_top value=20f m=1}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l6 lab=VSS}
