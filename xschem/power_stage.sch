v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/type_schematics.py. Change the script and run it again, not this sheet.} -600 -400 0 0 0.3 0.3 {}
C {ipin.sym} -600 40 0 0 {name=p_SER lab=SER}
C {ipin.sym} -600 80 0 0 {name=p_SERB lab=SERB}
C {ipin.sym} -600 120 0 0 {name=p_PAR lab=PAR}
C {iopin.sym} -600 160 0 0 {name=p_VIN lab=VIN}
C {iopin.sym} -600 200 0 0 {name=p_VOUT lab=VOUT}
C {iopin.sym} -600 240 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=20 L=0.5 nf=2 model=pfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=top}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=SERB}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VIN}
T {S1, series phase} 40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 0 0 0 {name=M2 W=20 L=0.5 nf=2 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 sig_type=std_logic lab=bot}
C {lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=SER}
C {lab_pin.sym} 520 30 0 0 {name=l7 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 520 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {S2, series phase} 540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 0 0 0 {name=M3 W=32 L=0.5 nf=4 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 sig_type=std_logic lab=top}
C {lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=PAR}
C {lab_pin.sym} 1020 30 0 0 {name=l11 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1020 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {S3, parallel phase} 1040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 0 0 0 {name=M4 W=18 L=0.5 nf=2 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 sig_type=std_logic lab=bot}
C {lab_pin.sym} 1480 0 0 0 {name=l14 sig_type=std_logic lab=PAR}
C {lab_pin.sym} 1520 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {S4, parallel phase} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=CFLY[9:0] model=cap_mim_m3_1 W=31.43 L=31.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l17 sig_type=std_logic lab=top}
C {lab_pin.sym} 2000 30 0 0 {name=l18 sig_type=std_logic lab=bot}
T {flying capacitor, 10 units of 2 pF, bottom plate on bot} 2040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 0 0 0 {name=COUT[399:0] model=cap_mim_m3_1 W=31.43 L=31.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 -30 0 0 {name=l19 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 2500 30 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {output capacitor, 400 units of 2 pF} 2540 50 0 0 0.2 0.2 {}
C {capa.sym} 0 400 0 0 {name=Cbottom_fly value=2p m=1}
C {lab_pin.sym} 0 370 0 0 {name=l21 sig_type=std_logic lab=bot}
C {lab_pin.sym} 0 430 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {estimate until extraction. Metal3 over field gives about 1 % of CFLY (12.4 aF/um2, 41 aF/um); 10 % covers the plate over routing and a shield} 40 450 0 0 0.2 0.2 {}
C {capa.sym} 500 400 0 0 {name=Cwire_top value=20f m=1}
C {lab_pin.sym} 500 370 0 0 {name=l23 sig_type=std_logic lab=top}
C {lab_pin.sym} 500 430 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {estimate, top plate routing} 540 450 0 0 0.2 0.2 {}
