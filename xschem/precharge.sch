v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/type_schematics.py. Change the script and run it again, not this sheet.} -600 -400 0 0 0.3 0.3 {}
C {ipin.sym} -600 40 0 0 {name=p_PREH lab=PREH}
C {iopin.sym} -600 80 0 0 {name=p_VIN lab=VIN}
C {iopin.sym} -600 120 0 0 {name=p_VOUT lab=VOUT}
C {iopin.sym} -600 160 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=gate}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PREH}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {gate driver} 40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 0 0 0 {name=M2 W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l5 sig_type=std_logic lab=gate}
C {lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=PREH}
C {lab_pin.sym} 520 -30 0 0 {name=l7 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 520 0 0 0 {name=l8 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=M3 W=100 L=0.5 nf=10 model=pfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l9 sig_type=std_logic lab=mid}
C {lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1020 -30 0 0 {name=l11 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1020 0 0 0 {name=l12 sig_type=std_logic lab=VIN}
T {switch, wide so its drop stays small against the resistor} 1040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=R1 W=5.73 L=59.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l13 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1500 30 0 0 {name=l14 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1480 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {sets the precharge current} 1540 50 0 0 0.2 0.2 {}
C {capa.sym} 2000 0 0 0 {name=Cwire_mid value=10f m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l16 sig_type=std_logic lab=mid}
C {lab_pin.sym} 2000 30 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {estimate, switch to resistor wire} 2040 50 0 0 0.2 0.2 {}
