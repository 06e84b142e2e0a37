v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/type_schematics.py. Change the script and run it again, not this sheet.} -600 -400 0 0 0.3 0.3 {}
C {ipin.sym} -600 40 0 0 {name=p_IN lab=IN}
C {opin.sym} -600 80 0 0 {name=p_OUT lab=OUT}
C {opin.sym} -600 120 0 0 {name=p_OUTB lab=OUTB}
C {iopin.sym} -600 160 0 0 {name=p_VCTL lab=VCTL}
C {iopin.sym} -600 200 0 0 {name=p_VIN lab=VIN}
C {iopin.sym} -600 240 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=0.65 L=0.15 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=INB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {input inverter, VCTL} 40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M2 W=1 L=0.15 nf=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l5 sig_type=std_logic lab=INB}
C {lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 520 -30 0 0 {name=l7 sig_type=std_logic lab=VCTL}
C {lab_pin.sym} 520 0 0 0 {name=l8 sig_type=std_logic lab=VCTL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 0 0 0 {name=M3 W=4 L=0.5 nf=1 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1020 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {pull-downs sized to win at ss, -40 C, VCTL 1.62 V, VIN 3.6 V} 1040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 0 0 0 {name=M4 W=4 L=0.5 nf=1 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1480 0 0 0 {name=l14 sig_type=std_logic lab=INB}
C {lab_pin.sym} 1520 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 0 0 0 {name=M5 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l17 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1980 0 0 0 {name=l18 sig_type=std_logic lab=IN}
C {lab_pin.sym} 2020 -30 0 0 {name=l19 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2020 0 0 0 {name=l20 sig_type=std_logic lab=VIN}
T {limiter gated by the input, weak on the side being pulled down} 2040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 0 0 0 {name=M6 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 2520 30 0 0 {name=l21 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 2480 0 0 0 {name=l22 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2520 -30 0 0 {name=l23 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2520 0 0 0 {name=l24 sig_type=std_logic lab=VIN}
T {cross-coupled pair} 2540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=M7 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l25 sig_type=std_logic lab=x2}
C {lab_pin.sym} -20 400 0 0 {name=l26 sig_type=std_logic lab=INB}
C {lab_pin.sym} 20 370 0 0 {name=l27 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 400 0 0 {name=l28 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 400 0 0 {name=M8 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 520 430 0 0 {name=l29 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 480 400 0 0 {name=l30 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 520 370 0 0 {name=l31 sig_type=std_logic lab=x2}
C {lab_pin.sym} 520 400 0 0 {name=l32 sig_type=std_logic lab=VIN}
C {capa.sym} 1000 400 0 0 {name=Cwire_out value=1f m=1}
C {lab_pin.sym} 1000 370 0 0 {name=l33 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1000 430 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {estimate, wire to the next stage} 1040 450 0 0 0.2 0.2 {}
C {capa.sym} 1500 400 0 0 {name=Cwire_outb value=1f m=1}
C {lab_pin.sym} 1500 370 0 0 {name=l35 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 1500 430 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {estimate, wire to the next stage} 1540 450 0 0 0.2 0.2 {}
