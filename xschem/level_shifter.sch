v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current-limited level shifter, VCTL to VIN} -340 -480 0 0 0.4 0.4 {}
T {input inverter, VCTL} -120 60 0 0 0.2 0.2 {}
T {limiter gated by the input,
weak on the side being pulled down} 420 -320 0 0 0.2 0.2 {}
T {cross-coupled pair} 440 -200 0 0 0.2 0.2 {}
T {pull-downs sized to win at ss, -40 C,
VCTL 1.62 V, VIN 3.6 V} 380 170 0 0 0.2 0.2 {}
C {devices/ipin.sym} -340 -70 0 0 {name=p_IN lab=IN}
C {devices/opin.sym} 820 0 0 0 {name=p_OUT lab=OUT}
C {devices/opin.sym} 440 40 0 0 {name=p_OUTB lab=OUTB}
C {devices/iopin.sym} 80 -220 0 0 {name=p_VCTL lab=VCTL}
C {devices/iopin.sym} -340 -340 0 1 {name=p_VIN lab=VIN}
C {devices/iopin.sym} -340 240 0 1 {name=p_VSS lab=VSS}
N -340 -340 640 -340 {lab=VIN}
N 0 -220 80 -220 {lab=VCTL}
N -340 240 640 240 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=0.65 L=0.15 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 20 30 20 240 {lab=VSS}
N 20 0 40 0 {lab=VSS}
N 40 0 40 240 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -140 0 0 {name=M2 W=1 L=0.15 nf=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 20 -170 20 -220 {lab=VCTL}
N 20 -140 40 -140 {lab=VCTL}
N 40 -140 40 -220 {lab=VCTL}
N -340 -70 -140 -70 {lab=IN}
N -140 -280 -140 0 {lab=IN}
N -140 -140 -20 -140 {lab=IN}
N -140 0 -20 0 {lab=IN}
N 20 -110 20 -30 {lab=INB}
N 20 -70 100 -70 {lab=INB}
C {devices/lab_pin.sym} 100 -70 0 1 {name=l1 lab=INB}
N -140 -280 200 -280 {lab=IN}
N 200 -280 200 120 {lab=IN}
N 200 -260 280 -260 {lab=IN}
N 200 120 280 120 {lab=IN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 120 0 0 {name=M3 W=4 L=0.5 nf=1 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 320 150 320 240 {lab=VSS}
N 320 120 340 120 {lab=VSS}
N 340 120 340 240 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 120 0 1 {name=M4 W=4 L=0.5 nf=1 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 640 150 640 240 {lab=VSS}
N 640 120 620 120 {lab=VSS}
N 620 120 620 240 {lab=VSS}
N 680 120 720 120 {lab=INB}
C {devices/lab_pin.sym} 720 120 0 1 {name=l2 lab=INB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -260 0 0 {name=M5 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 320 -290 320 -340 {lab=VIN}
N 320 -260 340 -260 {lab=VIN}
N 340 -260 340 -340 {lab=VIN}
N 320 -230 320 -170 {lab=x1}
C {devices/lab_wire.sym} 320 -200 0 0 {name=l3 lab=x1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 -140 0 1 {name=M6 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 320 -140 280 -140 {lab=VIN}
C {devices/lab_pin.sym} 280 -140 0 0 {name=l4 lab=VIN}
N 320 -110 320 90 {lab=OUTB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 -260 0 1 {name=M7 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 640 -290 640 -340 {lab=VIN}
N 640 -260 620 -260 {lab=VIN}
N 620 -260 620 -340 {lab=VIN}
N 680 -260 720 -260 {lab=INB}
C {devices/lab_pin.sym} 720 -260 0 1 {name=l5 lab=INB}
N 640 -230 640 -170 {lab=x2}
C {devices/lab_wire.sym} 640 -200 0 0 {name=l6 lab=x2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 -140 0 0 {name=M8 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 640 -140 720 -140 {lab=VIN}
C {devices/lab_pin.sym} 720 -140 0 1 {name=l7 lab=VIN}
N 640 -110 640 90 {lab=OUT}
N 320 -60 560 -60 {lab=OUTB}
N 560 -60 560 -140 {lab=OUTB}
N 560 -140 600 -140 {lab=OUTB}
N 640 -80 400 -80 {lab=OUT}
N 400 -80 400 -140 {lab=OUT}
N 400 -140 360 -140 {lab=OUT}
N 320 40 440 40 {lab=OUTB}
N 640 0 820 0 {lab=OUT}
T {No wire loads are drawn here. The block is simulated from its extracted layout.} 920 -120 0 0 0.25 0.25 {}
