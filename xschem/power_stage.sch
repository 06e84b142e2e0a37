v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Series-parallel power stage in two halves} -760 -560 0 0 0.4 0.4 {}
T {2:1: both halves in parallel in both phases (PAR21 with PAR, PAR32 low).
3:2: series phase the same, parallel phase VOUT-S3a-C1-S5-C2-S4b-VSS.} -760 -510 0 0 0.2 0.2 {}
T {S2 gate boost, shared by S2a and S2b.
Both sources sit at VOUT while they conduct, so CBOOT,
charged to VOUT in the parallel phase and lifted by SER,
puts the gate near VOUT + VIN and VGS near VIN in both
modes. A gate at 2 VIN would put 6 V on the oxide.
CBOOT is ten times both gates, so the boost keeps 90 %.} -760 -200 0 0 0.2 0.2 {}
T {S3a sits in a p-well on VOUT inside a deep n-well:
t1 stays at or a few tenths below VOUT at worst, and at
2.5 V its gate would get only 1.3 V with the body 1.2 V below.} 280 -330 0 0 0.2 0.2 {}
T {S4b closes first and opens last in 3:2, and must be
much the strongest of S3a, S5 and S4b at 3.6 V, so b2
stays above -0.25 V while the string dumps into VOUT} 660 300 0 0 0.2 0.2 {}
T {S5, 3:2 only} 560 -120 0 0 0.2 0.2 {}
T {S4a twice S3a, which has no body effect in its
VOUT well, so b1 stays above -0.25 V in 2:1} 80 250 0 0 0.2 0.2 {}
T {S1a and S1b take most of the series drop, so their width
sets the 3:2 capacity at 2.5 V. Wider, a 2:1 pulse at 3.6 V
and ff_hot would carry over 40 pC and lift the mean.} 120 -580 0 0 0.2 0.2 {}
T {S2a and S2b: wider buys little once S1 dominates} 240 150 0 0 0.2 0.2 {}
T {C1 and C2, 5 units of 2 pF each,
bottom plates on b1 and b2} 100 -10 0 0 0.2 0.2 {}
T {output capacitor,
400 units of 2 pF} 1420 160 0 0 0.2 0.2 {}
C {devices/ipin.sym} -760 200 0 0 {name=p_SER lab=SER}
C {devices/ipin.sym} -760 -300 0 0 {name=p_SERB lab=SERB}
C {devices/ipin.sym} -760 280 0 0 {name=p_PAR_FIRST lab=PAR_FIRST}
C {devices/ipin.sym} -760 320 0 0 {name=p_PAR lab=PAR}
C {devices/ipin.sym} -760 360 0 0 {name=p_PAR21 lab=PAR21}
C {devices/ipin.sym} -760 400 0 0 {name=p_PAR32 lab=PAR32}
C {devices/iopin.sym} -760 -440 0 1 {name=p_VIN lab=VIN}
C {devices/iopin.sym} 1560 -40 0 0 {name=p_VOUT lab=VOUT}
C {devices/iopin.sym} -760 440 0 1 {name=p_VSS lab=VSS}
N -760 -440 860 -440 {lab=VIN}
N -760 440 1400 440 {lab=VSS}
N -760 -300 -580 -300 {lab=SERB}
N -760 200 -440 200 {lab=SER}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -560 -300 0 0 {name=MBPRE W=3 L=0.5 nf=1 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N -540 -330 -540 -360 {lab=VOUT}
C {devices/lab_pin.sym} -540 -360 0 0 {name=l1 lab=VOUT}
N -540 -300 -500 -300 {lab=VSS}
C {devices/lab_pin.sym} -500 -300 0 1 {name=l2 lab=VSS}
N -540 -270 -540 -200 {lab=boot}
N -540 -200 -260 -200 {lab=boot}
C {devices/lab_wire.sym} -480 -200 0 0 {name=l3 lab=boot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -440 -120 0 0 {name=CBOOT model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
N -440 -150 -440 -200 {lab=boot}
N -440 -90 -440 200 {lab=SER}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -320 -120 0 0 {name=MBUP W=5 L=0.5 nf=1 model=pfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N -300 -150 -300 -200 {lab=boot}
N -300 -120 -260 -120 {lab=boot}
N -260 -120 -260 -200 {lab=boot}
N -360 -120 -340 -120 {lab=SERB}
C {devices/lab_pin.sym} -360 -120 0 0 {name=l4 lab=SERB}
N -300 -90 -300 60 {lab=s2gate}
N -300 0 -200 0 {lab=s2gate}
C {devices/lab_pin.sym} -200 0 0 1 {name=l5 lab=s2gate}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -320 90 0 0 {name=MBDN W=3 L=0.5 nf=1 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N -360 90 -340 90 {lab=SERB}
C {devices/lab_pin.sym} -360 90 0 0 {name=l6 lab=SERB}
N -300 120 -300 440 {lab=VSS}
N -300 90 -260 90 {lab=VSS}
N -260 90 -260 440 {lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=MS1A W=14 L=0.5 nf=2 model=pfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 20 -330 20 -440 {lab=VIN}
N 20 -300 60 -300 {lab=VIN}
N 60 -300 60 -440 {lab=VIN}
N -60 -300 -20 -300 {lab=SERB}
C {devices/lab_pin.sym} -60 -300 0 0 {name=l7 lab=SERB}
N 20 -270 20 -200 {lab=t1}
N 20 -200 420 -200 {lab=t1}
C {devices/lab_wire.sym} 120 -200 0 0 {name=l8 lab=t1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -40 0 0 {name=C1[4:0] model=cap_mim_m3_1 W=31.43 L=31.43 MF=1 spiceprefix=X}
N 200 -70 200 -200 {lab=t1}
N 200 -10 200 120 {lab=b1}
N 20 120 620 120 {lab=b1}
C {devices/lab_wire.sym} 280 120 0 0 {name=l9 lab=b1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 240 0 0 {name=MS4A W=24 L=0.5 nf=4 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 20 210 20 120 {lab=b1}
N 20 270 20 440 {lab=VSS}
N 20 240 60 240 {lab=VSS}
N 60 240 60 440 {lab=VSS}
N -60 240 -20 240 {lab=PAR21}
C {devices/lab_pin.sym} -60 240 0 0 {name=l10 lab=PAR21}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -120 0 0 {name=MS3A W=12 L=0.5 nf=2 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 420 -150 420 -200 {lab=t1}
N 340 -120 380 -120 {lab=PAR}
C {devices/lab_pin.sym} 340 -120 0 0 {name=l12 lab=PAR}
N 420 -90 420 -40 {lab=VOUT}
N 420 -120 460 -120 {lab=VOUT}
N 460 -120 460 -40 {lab=VOUT}
N 420 -40 500 -40 {lab=VOUT}
C {devices/lab_pin.sym} 500 -40 0 1 {name=l13 lab=VOUT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 40 2 1 {name=MS2A W=14 L=0.5 nf=4 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 420 10 420 -40 {lab=VOUT}
N 420 70 420 120 {lab=b1}
N 340 40 380 40 {lab=s2gate}
C {devices/lab_pin.sym} 340 40 0 0 {name=l14 lab=s2gate}
N 420 40 460 40 {lab=VSS}
C {devices/lab_pin.sym} 460 40 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -40 0 0 {name=MS5 W=12 L=0.5 nf=2 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 620 -70 620 -200 {lab=t2}
N 620 -10 620 120 {lab=b1}
N 560 -40 580 -40 {lab=PAR32}
C {devices/lab_pin.sym} 560 -40 0 0 {name=l16 lab=PAR32}
N 620 -40 660 -40 {lab=VSS}
C {devices/lab_pin.sym} 660 -40 0 1 {name=l17 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -300 0 0 {name=MS1B W=14 L=0.5 nf=2 model=pfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 820 -330 820 -440 {lab=VIN}
N 820 -300 860 -300 {lab=VIN}
N 860 -300 860 -440 {lab=VIN}
N 740 -300 780 -300 {lab=SERB}
C {devices/lab_pin.sym} 740 -300 0 0 {name=l18 lab=SERB}
N 820 -270 820 -200 {lab=t2}
N 620 -200 1220 -200 {lab=t2}
C {devices/lab_wire.sym} 920 -200 0 0 {name=l19 lab=t2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -40 0 0 {name=C2[4:0] model=cap_mim_m3_1 W=31.43 L=31.43 MF=1 spiceprefix=X}
N 1000 -70 1000 -200 {lab=t2}
N 1000 -10 1000 120 {lab=b2}
N 820 120 1220 120 {lab=b2}
C {devices/lab_wire.sym} 1080 120 0 0 {name=l20 lab=b2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 240 0 0 {name=MS4B W=26 L=0.5 nf=4 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 820 210 820 120 {lab=b2}
N 820 270 820 440 {lab=VSS}
N 820 240 860 240 {lab=VSS}
N 860 240 860 440 {lab=VSS}
N 740 240 780 240 {lab=PAR_FIRST}
C {devices/lab_pin.sym} 740 240 0 0 {name=l21 lab=PAR_FIRST}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -120 0 0 {name=MS3B W=8 L=0.5 nf=2 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 1220 -150 1220 -200 {lab=t2}
N 1140 -120 1180 -120 {lab=PAR21}
C {devices/lab_pin.sym} 1140 -120 0 0 {name=l23 lab=PAR21}
N 1220 -90 1220 -40 {lab=VOUT}
N 1220 -120 1260 -120 {lab=VSS}
C {devices/lab_pin.sym} 1260 -120 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 40 2 1 {name=MS2B W=14 L=0.5 nf=4 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 1220 10 1220 -40 {lab=VOUT}
N 1220 70 1220 120 {lab=b2}
N 1140 40 1180 40 {lab=s2gate}
C {devices/lab_pin.sym} 1140 40 0 0 {name=l25 lab=s2gate}
N 1220 40 1260 40 {lab=VSS}
C {devices/lab_pin.sym} 1260 40 0 1 {name=l26 lab=VSS}
N 1220 -40 1560 -40 {lab=VOUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 200 0 0 {name=COUT[399:0] model=cap_mim_m3_1 W=31.43 L=31.43 MF=1 spiceprefix=X}
N 1400 170 1400 -40 {lab=VOUT}
N 1400 230 1400 440 {lab=VSS}
