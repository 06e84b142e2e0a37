v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Precharge path for wake} -200 -230 0 0 0.4 0.4 {}
T {gate driver} -120 -110 0 0 0.2 0.2 {}
T {switch, wide so its drop
stays small against the resistor} 220 -60 0 0 0.2 0.2 {}
T {sets the precharge current} 300 160 0 0 0.2 0.2 {}
T {estimated wire load,
switch to resistor} 120 160 0 0 0.2 0.2 {}
C {devices/ipin.sym} -140 0 0 0 {name=p_PREH lab=PREH}
C {devices/iopin.sym} -200 -140 0 1 {name=p_VIN lab=VIN}
C {devices/iopin.sym} 440 80 0 0 {name=p_VOUT lab=VOUT}
C {devices/iopin.sym} -200 140 0 1 {name=p_VSS lab=VSS}
N -200 -140 240 -140 {lab=VIN}
N -200 140 380 140 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 60 0 0 {name=M1 W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 20 90 20 140 {lab=VSS}
N 20 60 40 60 {lab=VSS}
N 40 60 40 140 {lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -60 0 0 {name=M2 W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 20 -90 20 -140 {lab=VIN}
N 20 -60 40 -60 {lab=VIN}
N 40 -60 40 -140 {lab=VIN}
N -140 0 -60 0 {lab=PREH}
N -60 -60 -60 60 {lab=PREH}
N -60 -60 -20 -60 {lab=PREH}
N -60 60 -20 60 {lab=PREH}
N 20 -30 20 30 {lab=gate}
N 20 0 140 0 {lab=gate}
C {devices/lab_wire.sym} 50 0 0 0 {name=l1 lab=gate}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 0 0 0 {name=M3 W=100 L=0.5 nf=10 model=pfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 180 -30 180 -140 {lab=VIN}
N 180 0 200 0 {lab=VIN}
N 200 0 200 -140 {lab=VIN}
N 180 30 180 80 {lab=mid}
N 180 80 310 80 {lab=mid}
C {devices/lab_wire.sym} 230 80 0 0 {name=l2 lab=mid}
C {sky130_fd_pr/res_high_po.sym} 340 80 3 0 {name=R1 W=5.73 L=59.4 model=res_high_po spiceprefix=X mult=1}
N 340 100 340 140 {lab=VSS}
N 370 80 440 80 {lab=VOUT}
C {devices/capa.sym} 250 110 0 0 {name=Cwire_mid value=10f m=1}
