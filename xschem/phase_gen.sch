v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/type_schematics.py. Change the script and run it again, not this sheet.} -600 -400 0 0 0.3 0.3 {}
C {ipin.sym} -600 40 0 0 {name=p_CLK lab=CLK}
C {ipin.sym} -600 80 0 0 {name=p_CKE lab=CKE}
C {ipin.sym} -600 120 0 0 {name=p_RUN lab=RUN}
C {ipin.sym} -600 160 0 0 {name=p_PRE lab=PRE}
C {ipin.sym} -600 200 0 0 {name=p_OUTP lab=OUTP}
C {ipin.sym} -600 240 0 0 {name=p_OUTN lab=OUTN}
C {opin.sym} -600 280 0 0 {name=p_DEC lab=DEC}
C {opin.sym} -600 320 0 0 {name=p_CCLK lab=CCLK}
C {opin.sym} -600 360 0 0 {name=p_SER lab=SER}
C {opin.sym} -600 400 0 0 {name=p_SERB lab=SERB}
C {opin.sym} -600 440 0 0 {name=p_PAR lab=PAR}
C {opin.sym} -600 480 0 0 {name=p_PREH lab=PREH}
C {iopin.sym} -600 520 0 0 {name=p_VCTL lab=VCTL}
C {iopin.sym} -600 560 0 0 {name=p_VIN lab=VIN}
C {iopin.sym} -600 600 0 0 {name=p_VSS lab=VSS}
T {Enables pass only while CLK is low. Each switch command is held until its own gate feedback confirms it, so a runt request still gives a whole pulse and the gap holds at the gates.} -600 -300 0 0 0.3 0.3 {}
C {sky130_stdcells/dlxtn_1.sym} 0 0 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 -10 0 0 {name=l1 sig_type=std_logic lab=CKE}
C {lab_pin.sym} -90 10 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 90 -10 0 0 {name=l3 sig_type=std_logic lab=ckel}
T {enable latches, open while CLK is low} 40 50 0 0 0.2 0.2 {}
C {sky130_stdcells/dlxtn_1.sym} 500 0 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 410 -10 0 0 {name=l4 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 410 10 0 0 {name=l5 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 590 -10 0 0 {name=l6 sig_type=std_logic lab=runl}
C {sky130_stdcells/dlxtn_1.sym} 1000 0 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 910 -10 0 0 {name=l7 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 910 10 0 0 {name=l8 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1090 -10 0 0 {name=l9 sig_type=std_logic lab=prel}
C {sky130_stdcells/and2_2.sym} 1500 0 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1440 -20 0 0 {name=l10 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1440 20 0 0 {name=l11 sig_type=std_logic lab=ckel}
C {lab_pin.sym} 1560 0 0 0 {name=l12 sig_type=std_logic lab=CCLK}
T {comparator clock} 1540 50 0 0 0.2 0.2 {}
C {sky130_stdcells/or2b_1.sym} 2000 0 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1940 -20 0 0 {name=l13 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1940 20 0 0 {name=l14 sig_type=std_logic lab=ckel}
C {lab_pin.sym} 2060 0 0 0 {name=l15 sig_type=std_logic lab=dec_clear}
T {decision latch} 2040 50 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 2500 0 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2440 -20 0 0 {name=l16 sig_type=std_logic lab=dec_clear}
C {lab_pin.sym} 2440 20 0 0 {name=l17 sig_type=std_logic lab=decb}
C {lab_pin.sym} 2560 0 0 0 {name=l18 sig_type=std_logic lab=DEC}
C {sky130_stdcells/nor2_1.sym} 0 400 0 0 {name=x7 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 380 0 0 {name=l19 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -60 420 0 0 {name=l20 sig_type=std_logic lab=DEC}
C {lab_pin.sym} 60 400 0 0 {name=l21 sig_type=std_logic lab=decb}
C {sky130_stdcells/and3_1.sym} 500 400 0 0 {name=x8 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 440 360 0 0 {name=l22 sig_type=std_logic lab=runl}
C {lab_pin.sym} 440 400 0 0 {name=l23 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 440 440 0 0 {name=l24 sig_type=std_logic lab=CCLK}
C {lab_pin.sym} 560 400 0 0 {name=l25 sig_type=std_logic lab=req}
T {pulse request} 540 450 0 0 0.2 0.2 {}
C {sky130_stdcells/and2b_1.sym} 1000 400 0 0 {name=x9 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 940 380 0 0 {name=l26 sig_type=std_logic lab=DEC}
C {lab_pin.sym} 940 420 0 0 {name=l27 sig_type=std_logic lab=prel}
C {lab_pin.sym} 1060 400 0 0 {name=l28 sig_type=std_logic lab=pre_cmd}
T {precharge ends at the first high decision} 1040 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 400 0 0 {name=M1 W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l29 sig_type=std_logic lab=fb_s1}
C {lab_pin.sym} 1480 400 0 0 {name=l30 sig_type=std_logic lab=SERB}
C {lab_pin.sym} 1520 430 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 400 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {S1 gate feedback, high while S1 is on} 1540 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 400 0 0 {name=M2 W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 2020 430 0 0 {name=l33 sig_type=std_logic lab=fb_s1}
C {lab_pin.sym} 1980 400 0 0 {name=l34 sig_type=std_logic lab=SERB}
C {lab_pin.sym} 2020 370 0 0 {name=l35 sig_type=std_logic lab=VCTL}
C {lab_pin.sym} 2020 400 0 0 {name=l36 sig_type=std_logic lab=VCTL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 400 0 0 {name=M3 W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 2520 370 0 0 {name=l37 sig_type=std_logic lab=fb_s2}
C {lab_pin.sym} 2480 400 0 0 {name=l38 sig_type=std_logic lab=SER}
C {lab_pin.sym} 2520 430 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 400 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {S2 gate feedback, high while S2 is off} 2540 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 800 0 0 {name=M4 W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l41 sig_type=std_logic lab=fb_s2}
C {lab_pin.sym} -20 800 0 0 {name=l42 sig_type=std_logic lab=SER}
C {lab_pin.sym} 20 770 0 0 {name=l43 sig_type=std_logic lab=VCTL}
C {lab_pin.sym} 20 800 0 0 {name=l44 sig_type=std_logic lab=VCTL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 800 0 0 {name=M5 W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l45 sig_type=std_logic lab=fb_par}
C {lab_pin.sym} 480 800 0 0 {name=l46 sig_type=std_logic lab=PAR}
C {lab_pin.sym} 520 830 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 800 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {S3 and S4 gate feedback, high while off} 540 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 800 0 0 {name=M6 W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1020 830 0 0 {name=l49 sig_type=std_logic lab=fb_par}
C {lab_pin.sym} 980 800 0 0 {name=l50 sig_type=std_logic lab=PAR}
C {lab_pin.sym} 1020 770 0 0 {name=l51 sig_type=std_logic lab=VCTL}
C {lab_pin.sym} 1020 800 0 0 {name=l52 sig_type=std_logic lab=VCTL}
C {capa.sym} 1500 800 0 0 {name=Cwire_fb_s1 value=5f m=1}
C {lab_pin.sym} 1500 770 0 0 {name=l53 sig_type=std_logic lab=SERB}
C {lab_pin.sym} 1500 830 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {estimate, feedback wire from the S1 driver} 1540 850 0 0 0.2 0.2 {}
C {capa.sym} 2000 800 0 0 {name=Cwire_fb_s2 value=5f m=1}
C {lab_pin.sym} 2000 770 0 0 {name=l55 sig_type=std_logic lab=SER}
C {lab_pin.sym} 2000 830 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {estimate, feedback wire from the S2 driver} 2040 850 0 0 0.2 0.2 {}
C {capa.sym} 2500 800 0 0 {name=Cwire_fb_par value=5f m=1}
C {lab_pin.sym} 2500 770 0 0 {name=l57 sig_type=std_logic lab=PAR}
C {lab_pin.sym} 2500 830 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {estimate, feedback wire from the S3 and S4 driver} 2540 850 0 0 0.2 0.2 {}
C {sky130_stdcells/and2b_1.sym} 0 1200 0 0 {name=x10 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 1180 0 0 {name=l59 sig_type=std_logic lab=fb_s1}
C {lab_pin.sym} -60 1220 0 0 {name=l60 sig_type=std_logic lab=fb_s2}
C {lab_pin.sym} 60 1200 0 0 {name=l61 sig_type=std_logic lab=ser_off}
T {both series gates off} 40 1250 0 0 0.2 0.2 {}
C {sky130_stdcells/and2b_1.sym} 500 1200 0 0 {name=x11 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 440 1180 0 0 {name=l62 sig_type=std_logic lab=fb_s2}
C {lab_pin.sym} 440 1220 0 0 {name=l63 sig_type=std_logic lab=fb_s1}
C {lab_pin.sym} 560 1200 0 0 {name=l64 sig_type=std_logic lab=ser_on}
T {both series gates on} 540 1250 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1000 1200 0 0 {name=xda1 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 1200 0 0 {name=l65 sig_type=std_logic lab=fb_par}
C {lab_pin.sym} 1040 1200 0 0 {name=l66 sig_type=std_logic lab=fb_par_d1}
T {about 0.3 ns each at ff} 1040 1250 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1500 1200 0 0 {name=xda2 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1460 1200 0 0 {name=l67 sig_type=std_logic lab=fb_par_d1}
C {lab_pin.sym} 1540 1200 0 0 {name=l68 sig_type=std_logic lab=fb_par_d2}
C {sky130_stdcells/and2_1.sym} 2000 1200 0 0 {name=xda3 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1940 1180 0 0 {name=l69 sig_type=std_logic lab=fb_par}
C {lab_pin.sym} 1940 1220 0 0 {name=l70 sig_type=std_logic lab=fb_par_d2}
C {lab_pin.sym} 2060 1200 0 0 {name=l71 sig_type=std_logic lab=fb_par_late}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 2500 1200 0 0 {name=xdb1 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2460 1200 0 0 {name=l72 sig_type=std_logic lab=ser_off}
C {lab_pin.sym} 2540 1200 0 0 {name=l73 sig_type=std_logic lab=ser_off_d1}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 0 1600 0 0 {name=xdb2 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1600 0 0 {name=l74 sig_type=std_logic lab=ser_off_d1}
C {lab_pin.sym} 40 1600 0 0 {name=l75 sig_type=std_logic lab=ser_off_d2}
C {sky130_stdcells/and2_1.sym} 500 1600 0 0 {name=xdb3 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 440 1580 0 0 {name=l76 sig_type=std_logic lab=ser_off}
C {lab_pin.sym} 440 1620 0 0 {name=l77 sig_type=std_logic lab=ser_off_d2}
C {lab_pin.sym} 560 1600 0 0 {name=l78 sig_type=std_logic lab=ser_off_late}
C {sky130_stdcells/and4_1.sym} 1000 1600 0 0 {name=x12 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 940 1540 0 0 {name=l79 sig_type=std_logic lab=req}
C {lab_pin.sym} 940 1580 0 0 {name=l80 sig_type=std_logic lab=par_cmdb}
C {lab_pin.sym} 940 1620 0 0 {name=l81 sig_type=std_logic lab=fb_par_late}
C {lab_pin.sym} 940 1660 0 0 {name=l82 sig_type=std_logic lab=ser_off}
C {lab_pin.sym} 1060 1600 0 0 {name=l83 sig_type=std_logic lab=ser_set}
T {series command} 1040 1650 0 0 0.2 0.2 {}
C {sky130_stdcells/and2b_1.sym} 1500 1600 0 0 {name=x13 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1440 1580 0 0 {name=l84 sig_type=std_logic lab=req}
C {lab_pin.sym} 1440 1620 0 0 {name=l85 sig_type=std_logic lab=ser_on}
C {lab_pin.sym} 1560 1600 0 0 {name=l86 sig_type=std_logic lab=ser_clear}
C {sky130_stdcells/nor2_1.sym} 2000 1600 0 0 {name=x14 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1940 1580 0 0 {name=l87 sig_type=std_logic lab=ser_clear}
C {lab_pin.sym} 1940 1620 0 0 {name=l88 sig_type=std_logic lab=ser_cmdb}
C {lab_pin.sym} 2060 1600 0 0 {name=l89 sig_type=std_logic lab=ser_cmd}
C {sky130_stdcells/nor2_1.sym} 2500 1600 0 0 {name=x15 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2440 1580 0 0 {name=l90 sig_type=std_logic lab=ser_set}
C {lab_pin.sym} 2440 1620 0 0 {name=l91 sig_type=std_logic lab=ser_cmd}
C {lab_pin.sym} 2560 1600 0 0 {name=l92 sig_type=std_logic lab=ser_cmdb}
C {sky130_stdcells/and4b_1.sym} 0 2000 0 0 {name=x16 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 1940 0 0 {name=l93 sig_type=std_logic lab=req}
C {lab_pin.sym} -60 1980 0 0 {name=l94 sig_type=std_logic lab=ser_cmdb}
C {lab_pin.sym} -60 2020 0 0 {name=l95 sig_type=std_logic lab=ser_off_late}
C {lab_pin.sym} -60 2060 0 0 {name=l96 sig_type=std_logic lab=fb_par}
C {lab_pin.sym} 60 2000 0 0 {name=l97 sig_type=std_logic lab=par_set}
T {parallel command} 40 2050 0 0 0.2 0.2 {}
C {sky130_stdcells/and2b_1.sym} 500 2000 0 0 {name=x17 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 440 1980 0 0 {name=l98 sig_type=std_logic lab=fb_par}
C {lab_pin.sym} 440 2020 0 0 {name=l99 sig_type=std_logic lab=req}
C {lab_pin.sym} 560 2000 0 0 {name=l100 sig_type=std_logic lab=par_clear}
C {sky130_stdcells/nor2_1.sym} 1000 2000 0 0 {name=x18 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 940 1980 0 0 {name=l101 sig_type=std_logic lab=par_clear}
C {lab_pin.sym} 940 2020 0 0 {name=l102 sig_type=std_logic lab=par_cmdb}
C {lab_pin.sym} 1060 2000 0 0 {name=l103 sig_type=std_logic lab=par_cmd}
C {sky130_stdcells/nor2_1.sym} 1500 2000 0 0 {name=x19 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1440 1980 0 0 {name=l104 sig_type=std_logic lab=par_set}
C {lab_pin.sym} 1440 2020 0 0 {name=l105 sig_type=std_logic lab=par_cmd}
C {lab_pin.sym} 1560 2000 0 0 {name=l106 sig_type=std_logic lab=par_cmdb}
C {sky130_stdcells/and2_1.sym} 2000 2000 0 0 {name=x20 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1940 1980 0 0 {name=l107 sig_type=std_logic lab=ser_cmd}
C {lab_pin.sym} 1940 2020 0 0 {name=l108 sig_type=std_logic lab=par_cmdb}
C {lab_pin.sym} 2060 2000 0 0 {name=l109 sig_type=std_logic lab=ser_go}
T {a series command waits while a parallel one stands} 2040 2050 0 0 0.2 0.2 {}
C {level_shifter.sym} 2500 2000 0 0 {name=x21}
C {lab_pin.sym} 2420 2000 0 0 {name=l110 sig_type=std_logic lab=ser_go}
C {lab_pin.sym} 2580 1980 0 0 {name=l111 sig_type=std_logic lab=ls_ser}
C {lab_pin.sym} 2580 2020 0 0 {name=l112 sig_type=std_logic lab=ls_serb}
C {lab_pin.sym} 2480 1930 0 0 {name=l113 sig_type=std_logic lab=VCTL}
C {lab_pin.sym} 2520 1930 0 0 {name=l114 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2500 2070 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {level_shifter.sym} 0 2400 0 0 {name=x22}
C {lab_pin.sym} -80 2400 0 0 {name=l116 sig_type=std_logic lab=par_cmd}
C {lab_pin.sym} 80 2380 0 0 {name=l117 sig_type=std_logic lab=ls_par}
C {lab_pin.sym} 80 2420 0 0 {name=l118 sig_type=std_logic lab=ls_parb}
C {lab_pin.sym} -20 2330 0 0 {name=l119 sig_type=std_logic lab=VCTL}
C {lab_pin.sym} 20 2330 0 0 {name=l120 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 0 2470 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {level_shifter.sym} 500 2400 0 0 {name=x23}
C {lab_pin.sym} 420 2400 0 0 {name=l122 sig_type=std_logic lab=pre_cmd}
C {lab_pin.sym} 580 2380 0 0 {name=l123 sig_type=std_logic lab=ls_pre}
C {lab_pin.sym} 580 2420 0 0 {name=l124 sig_type=std_logic lab=ls_preb}
C {lab_pin.sym} 480 2330 0 0 {name=l125 sig_type=std_logic lab=VCTL}
C {lab_pin.sym} 520 2330 0 0 {name=l126 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 500 2470 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 2400 0 0 {name=MS2n0 W=0.75 L=0.5 nf=1 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1020 2370 0 0 {name=l128 sig_type=std_logic lab=ds2_0}
C {lab_pin.sym} 980 2400 0 0 {name=l129 sig_type=std_logic lab=ls_ser}
C {lab_pin.sym} 1020 2430 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 2400 0 0 {name=l131 sig_type=std_logic lab=VSS}
T {S2 gate driver, fanout near 4} 1040 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 2400 0 0 {name=MS2p0 W=1.5 L=0.5 nf=1 model=pfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1520 2430 0 0 {name=l132 sig_type=std_logic lab=ds2_0}
C {lab_pin.sym} 1480 2400 0 0 {name=l133 sig_type=std_logic lab=ls_ser}
C {lab_pin.sym} 1520 2370 0 0 {name=l134 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1520 2400 0 0 {name=l135 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 2400 0 0 {name=MS2n1 W=2 L=0.5 nf=1 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 0 {name=l136 sig_type=std_logic lab=SER}
C {lab_pin.sym} 1980 2400 0 0 {name=l137 sig_type=std_logic lab=ds2_0}
C {lab_pin.sym} 2020 2430 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 2400 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 2400 0 0 {name=MS2p1 W=4 L=0.5 nf=1 model=pfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 2520 2430 0 0 {name=l140 sig_type=std_logic lab=SER}
C {lab_pin.sym} 2480 2400 0 0 {name=l141 sig_type=std_logic lab=ds2_0}
C {lab_pin.sym} 2520 2370 0 0 {name=l142 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2520 2400 0 0 {name=l143 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2800 0 0 {name=MS1n0 W=0.75 L=0.5 nf=1 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=l144 sig_type=std_logic lab=ds1_0}
C {lab_pin.sym} -20 2800 0 0 {name=l145 sig_type=std_logic lab=ls_serb}
C {lab_pin.sym} 20 2830 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2800 0 0 {name=l147 sig_type=std_logic lab=VSS}
T {S1 gate driver, fanout near 4} 40 2850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 2800 0 0 {name=MS1p0 W=1.5 L=0.5 nf=1 model=pfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 520 2830 0 0 {name=l148 sig_type=std_logic lab=ds1_0}
C {lab_pin.sym} 480 2800 0 0 {name=l149 sig_type=std_logic lab=ls_serb}
C {lab_pin.sym} 520 2770 0 0 {name=l150 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 520 2800 0 0 {name=l151 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 2800 0 0 {name=MS1n1 W=2 L=0.5 nf=1 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1020 2770 0 0 {name=l152 sig_type=std_logic lab=SERB}
C {lab_pin.sym} 980 2800 0 0 {name=l153 sig_type=std_logic lab=ds1_0}
C {lab_pin.sym} 1020 2830 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 2800 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 2800 0 0 {name=MS1p1 W=4 L=0.5 nf=1 model=pfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1520 2830 0 0 {name=l156 sig_type=std_logic lab=SERB}
C {lab_pin.sym} 1480 2800 0 0 {name=l157 sig_type=std_logic lab=ds1_0}
C {lab_pin.sym} 1520 2770 0 0 {name=l158 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1520 2800 0 0 {name=l159 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 2800 0 0 {name=MPARn0 W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 2020 2770 0 0 {name=l160 sig_type=std_logic lab=dpar_0}
C {lab_pin.sym} 1980 2800 0 0 {name=l161 sig_type=std_logic lab=ls_par}
C {lab_pin.sym} 2020 2830 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 2800 0 0 {name=l163 sig_type=std_logic lab=VSS}
T {S3 and S4 gate driver, fanout near 4} 2040 2850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 2800 0 0 {name=MPARp0 W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 2520 2830 0 0 {name=l164 sig_type=std_logic lab=dpar_0}
C {lab_pin.sym} 2480 2800 0 0 {name=l165 sig_type=std_logic lab=ls_par}
C {lab_pin.sym} 2520 2770 0 0 {name=l166 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2520 2800 0 0 {name=l167 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 3200 0 0 {name=MPARn1 W=4 L=0.5 nf=1 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=l168 sig_type=std_logic lab=PAR}
C {lab_pin.sym} -20 3200 0 0 {name=l169 sig_type=std_logic lab=dpar_0}
C {lab_pin.sym} 20 3230 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3200 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 3200 0 0 {name=MPARp1 W=8 L=0.5 nf=1 model=pfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 520 3230 0 0 {name=l172 sig_type=std_logic lab=PAR}
C {lab_pin.sym} 480 3200 0 0 {name=l173 sig_type=std_logic lab=dpar_0}
C {lab_pin.sym} 520 3170 0 0 {name=l174 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 520 3200 0 0 {name=l175 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 3200 0 0 {name=MPREn W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1020 3170 0 0 {name=l176 sig_type=std_logic lab=PREH}
C {lab_pin.sym} 980 3200 0 0 {name=l177 sig_type=std_logic lab=ls_preb}
C {lab_pin.sym} 1020 3230 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 3200 0 0 {name=l179 sig_type=std_logic lab=VSS}
T {PREH buffer} 1040 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 3200 0 0 {name=MPREp W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1520 3230 0 0 {name=l180 sig_type=std_logic lab=PREH}
C {lab_pin.sym} 1480 3200 0 0 {name=l181 sig_type=std_logic lab=ls_preb}
C {lab_pin.sym} 1520 3170 0 0 {name=l182 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1520 3200 0 0 {name=l183 sig_type=std_logic lab=VIN}
