v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-phase generator with break-before-make interlock} -1300 -1360 0 0 0.4 0.4 {}
T {Enables pass only while CLK is low. Each switch command is held until its own gate feedback confirms it,
so a runt request still gives a whole pulse and the gap holds at the gates.} -1300 -1300 0 0 0.3 0.3 {}
C {devices/ipin.sym} -1300 -1120 0 0 {name=p_CLK lab=CLK}
C {devices/ipin.sym} -1300 -1010 0 0 {name=p_CKE lab=CKE}
C {devices/ipin.sym} -1300 -890 0 0 {name=p_RUN lab=RUN}
C {devices/ipin.sym} -1300 -710 0 0 {name=p_PRE lab=PRE}
C {devices/ipin.sym} -1300 -440 0 0 {name=p_OUTP lab=OUTP}
C {devices/ipin.sym} -1300 -580 0 0 {name=p_OUTN lab=OUTN}
C {devices/opin.sym} -450 -540 0 0 {name=p_DEC lab=DEC}
C {devices/opin.sym} -160 -1100 0 0 {name=p_CCLK lab=CCLK}
C {devices/opin.sym} 900 550 0 0 {name=p_SER lab=SER}
C {devices/opin.sym} 900 950 0 0 {name=p_SERB lab=SERB}
C {devices/opin.sym} 900 1350 0 0 {name=p_PAR lab=PAR}
C {devices/opin.sym} 660 1750 0 0 {name=p_PREH lab=PREH}
C {devices/opin.sym} 2400 1650 0 0 {name=p_PORB lab=PORB}
C {devices/iopin.sym} -1300 -280 0 1 {name=p_VCTL lab=VCTL}
C {devices/iopin.sym} 400 400 0 1 {name=p_VIN lab=VIN}
C {devices/iopin.sym} -1300 80 0 1 {name=p_VSS lab=VSS}

T {enable latches, open while CLK is low} -1120 -1180 0 0 0.2 0.2 {}
T {comparator clock} -760 -1180 0 0 0.2 0.2 {}
C {sky130_stdcells/dlxtn_1.sym} -1000 -1000 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
N -1300 -1010 -1090 -1010 {lab=CKE}
N -1090 -990 -1130 -990 {lab=CLK}
C {devices/lab_pin.sym} -1130 -990 0 0 {name=l1 lab=CLK}
C {sky130_stdcells/dlxtn_1.sym} -1000 -880 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
N -1300 -890 -1090 -890 {lab=RUN}
N -1090 -870 -1130 -870 {lab=CLK}
C {devices/lab_pin.sym} -1130 -870 0 0 {name=l2 lab=CLK}
C {sky130_stdcells/dlxtn_1.sym} -1000 -700 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
N -1300 -710 -1090 -710 {lab=PRE}
N -1090 -690 -1130 -690 {lab=CLK}
C {devices/lab_pin.sym} -1130 -690 0 0 {name=l3 lab=CLK}
C {sky130_stdcells/and2_2.sym} -700 -1100 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
N -1300 -1120 -760 -1120 {lab=CLK}
N -910 -1010 -800 -1010 {lab=ckel}
N -800 -1010 -800 -1080 {lab=ckel}
N -800 -1080 -760 -1080 {lab=ckel}
C {devices/lab_wire.sym} -860 -1010 0 0 {name=l4 lab=ckel}
N -640 -1100 -160 -1100 {lab=CCLK}

T {decision latch, cleared while the latched CKE is low} -1120 -640 0 0 0.2 0.2 {}
C {sky130_stdcells/or2b_1.sym} -1000 -560 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
N -1300 -580 -1060 -580 {lab=OUTN}
N -1060 -540 -1100 -540 {lab=ckel}
C {devices/lab_pin.sym} -1100 -540 0 0 {name=l5 lab=ckel}
C {sky130_stdcells/nor2_1.sym} -750 -540 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
N -940 -560 -810 -560 {lab=dec_clear}
C {devices/lab_wire.sym} -850 -560 0 0 {name=l6 lab=dec_clear}
C {sky130_stdcells/nor2_1.sym} -750 -420 0 0 {name=x7 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
N -1300 -440 -810 -440 {lab=OUTP}
N -690 -540 -650 -540 {lab=DEC}
N -650 -540 -450 -540 {lab=DEC}
N -650 -540 -650 -370 {lab=DEC}
N -650 -370 -840 -370 {lab=DEC}
N -840 -370 -840 -400 {lab=DEC}
N -840 -400 -810 -400 {lab=DEC}
N -690 -420 -670 -420 {lab=decb}
N -670 -420 -670 -480 {lab=decb}
N -670 -480 -830 -480 {lab=decb}
N -830 -480 -830 -520 {lab=decb}
N -830 -520 -810 -520 {lab=decb}
C {devices/lab_wire.sym} -740 -480 0 0 {name=l7 lab=decb}

T {pulse request} -60 -860 0 0 0.2 0.2 {}
T {precharge ends at the first high decision} -60 -740 0 0 0.2 0.2 {}
C {sky130_stdcells/and3_1.sym} -300 -850 0 0 {name=x8 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
N -910 -890 -360 -890 {lab=runl}
C {devices/lab_wire.sym} -600 -890 0 0 {name=l8 lab=runl}
N -360 -850 -400 -850 {lab=OUTN}
C {devices/lab_pin.sym} -400 -850 0 0 {name=l9 lab=OUTN}
N -360 -810 -400 -810 {lab=CCLK}
C {devices/lab_pin.sym} -400 -810 0 0 {name=l10 lab=CCLK}
N -240 -850 -160 -850 {lab=req}
C {devices/lab_pin.sym} -160 -850 0 1 {name=l11 lab=req}
C {sky130_stdcells/and2b_1.sym} -300 -730 0 0 {name=x9 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
N -910 -710 -360 -710 {lab=prel}
C {devices/lab_wire.sym} -600 -710 0 0 {name=l12 lab=prel}
N -360 -750 -400 -750 {lab=DEC}
C {devices/lab_pin.sym} -400 -750 0 0 {name=l13 lab=DEC}
N -240 -730 -160 -730 {lab=pre_cmd}
C {devices/lab_pin.sym} -160 -730 0 1 {name=l14 lab=pre_cmd}

T {gate feedback, the VIN-side gates read back on VCTL through thick oxide} -1240 -340 0 0 0.2 0.2 {}
T {S1 gate feedback,
high while S1 is on} -1200 100 0 0 0.2 0.2 {}
T {S2 gate feedback,
high while S2 is off} -940 100 0 0 0.2 0.2 {}
T {S3 and S4 gate feedback,
high while off} -620 100 0 0 0.2 0.2 {}
N -1300 -280 -400 -280 {lab=VCTL}
N -1300 80 -400 80 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1100 0 0 0 {name=M1 W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N -1080 30 -1080 80 {lab=VSS}
N -1080 0 -1060 0 {lab=VSS}
N -1060 0 -1060 80 {lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1100 -200 0 0 {name=M2 W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N -1080 -230 -1080 -280 {lab=VCTL}
N -1080 -200 -1060 -200 {lab=VCTL}
N -1060 -200 -1060 -280 {lab=VCTL}
N -1080 -170 -1080 -30 {lab=fb_s1}
N -1080 -100 -1000 -100 {lab=fb_s1}
C {devices/lab_pin.sym} -1000 -100 0 1 {name=l15 lab=fb_s1}
N -1160 -200 -1160 0 {lab=SERB}
N -1160 -200 -1120 -200 {lab=SERB}
N -1160 0 -1120 0 {lab=SERB}
N -1200 -100 -1160 -100 {lab=SERB}
C {devices/lab_pin.sym} -1200 -100 0 0 {name=l16 lab=SERB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -780 0 0 0 {name=M3 W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N -760 30 -760 80 {lab=VSS}
N -760 0 -740 0 {lab=VSS}
N -740 0 -740 80 {lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -780 -200 0 0 {name=M4 W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N -760 -230 -760 -280 {lab=VCTL}
N -760 -200 -740 -200 {lab=VCTL}
N -740 -200 -740 -280 {lab=VCTL}
N -760 -170 -760 -30 {lab=fb_s2}
N -760 -100 -680 -100 {lab=fb_s2}
C {devices/lab_pin.sym} -680 -100 0 1 {name=l17 lab=fb_s2}
N -840 -200 -840 0 {lab=SER}
N -840 -200 -800 -200 {lab=SER}
N -840 0 -800 0 {lab=SER}
N -880 -100 -840 -100 {lab=SER}
C {devices/lab_pin.sym} -880 -100 0 0 {name=l18 lab=SER}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -460 0 0 0 {name=M5 W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N -440 30 -440 80 {lab=VSS}
N -440 0 -420 0 {lab=VSS}
N -420 0 -420 80 {lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -460 -200 0 0 {name=M6 W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N -440 -230 -440 -280 {lab=VCTL}
N -440 -200 -420 -200 {lab=VCTL}
N -420 -200 -420 -280 {lab=VCTL}
N -440 -170 -440 -30 {lab=fb_par}
N -440 -100 -360 -100 {lab=fb_par}
C {devices/lab_pin.sym} -360 -100 0 1 {name=l19 lab=fb_par}
N -520 -200 -520 0 {lab=PAR}
N -520 -200 -480 -200 {lab=PAR}
N -520 0 -480 0 {lab=PAR}
N -560 -100 -520 -100 {lab=PAR}
C {devices/lab_pin.sym} -560 -100 0 0 {name=l20 lab=PAR}

T {No wire loads are drawn here. The block is simulated from its extracted layout.} 1120 300 0 0 0.25 0.25 {}

T {both series gates off} -1040 220 0 0 0.2 0.2 {}
T {both series gates on} -1040 490 0 0 0.2 0.2 {}
C {sky130_stdcells/and2b_1.sym} -1000 300 0 0 {name=x10 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/and2b_1.sym} -1000 440 0 0 {name=x11 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
N -1140 280 -1140 460 {lab=fb_s1}
N -1140 280 -1060 280 {lab=fb_s1}
N -1140 460 -1060 460 {lab=fb_s1}
N -1180 370 -1140 370 {lab=fb_s1}
C {devices/lab_pin.sym} -1180 370 0 0 {name=l27 lab=fb_s1}
N -1100 320 -1100 420 {lab=fb_s2}
N -1100 320 -1060 320 {lab=fb_s2}
N -1100 420 -1060 420 {lab=fb_s2}
C {devices/lab_pin.sym} -1100 370 0 1 {name=l28 lab=fb_s2}
N -940 440 -900 440 {lab=ser_on}
C {devices/lab_pin.sym} -900 440 0 1 {name=l29 lab=ser_on}

T {Off confirmations are delayed on their rising edge only, so the gap clears 1 ns at ff
where the feedback inverters trip above 0.5 V. The falling edge must stay fast to block a new set.} -1240 700 0 0 0.2 0.2 {}
T {about 0.3 ns each at ff} -820 640 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} -800 600 0 0 {name=xda1 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/clkdlybuf4s50_1.sym} -600 600 0 0 {name=xda2 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/and2_1.sym} -380 580 0 0 {name=xda3 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
N -940 600 -840 600 {lab=fb_par}
C {devices/lab_pin.sym} -940 600 0 0 {name=l30 lab=fb_par}
N -900 600 -900 540 {lab=fb_par}
N -900 540 -460 540 {lab=fb_par}
N -460 540 -460 560 {lab=fb_par}
N -460 560 -440 560 {lab=fb_par}
N -760 600 -640 600 {lab=fb_par_d1}
C {devices/lab_wire.sym} -650 600 0 0 {name=l31 lab=fb_par_d1}
N -560 600 -440 600 {lab=fb_par_d2}
C {devices/lab_wire.sym} -460 600 0 0 {name=l32 lab=fb_par_d2}
N -320 580 -280 580 {lab=fb_par_late}
C {devices/lab_pin.sym} -280 580 0 1 {name=l33 lab=fb_par_late}
C {sky130_stdcells/clkdlybuf4s50_1.sym} -800 300 0 0 {name=xdb1 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/clkdlybuf4s50_1.sym} -600 300 0 0 {name=xdb2 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/and2_1.sym} -380 280 0 0 {name=xdb3 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
N -940 300 -840 300 {lab=ser_off}
C {devices/lab_wire.sym} -850 300 0 0 {name=l34 lab=ser_off}
N -900 300 -900 240 {lab=ser_off}
N -900 240 -460 240 {lab=ser_off}
N -460 240 -460 260 {lab=ser_off}
N -460 260 -440 260 {lab=ser_off}
N -760 300 -640 300 {lab=ser_off_d1}
C {devices/lab_wire.sym} -650 300 0 0 {name=l35 lab=ser_off_d1}
N -560 300 -440 300 {lab=ser_off_d2}
C {devices/lab_wire.sym} -460 300 0 0 {name=l36 lab=ser_off_d2}
N -320 280 -280 280 {lab=ser_off_late}
C {devices/lab_pin.sym} -280 280 0 1 {name=l37 lab=ser_off_late}

T {series command, set once PAR is confirmed off, released only once SER is confirmed on,
held clear by the power-on reset} -1240 760 0 0 0.2 0.2 {}
C {sky130_stdcells/and4_1.sym} -1000 900 0 0 {name=x12 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
N -1060 840 -1100 840 {lab=req}
C {devices/lab_pin.sym} -1100 840 0 0 {name=l38 lab=req}
N -1060 880 -1100 880 {lab=par_cmdb}
C {devices/lab_pin.sym} -1100 880 0 0 {name=l39 lab=par_cmdb}
N -1060 920 -1100 920 {lab=fb_par_late}
C {devices/lab_pin.sym} -1100 920 0 0 {name=l40 lab=fb_par_late}
N -1060 960 -1100 960 {lab=ser_off}
C {devices/lab_pin.sym} -1100 960 0 0 {name=l41 lab=ser_off}
C {sky130_stdcells/and2b_1.sym} -1000 1060 0 0 {name=x13 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
N -1060 1040 -1100 1040 {lab=req}
C {devices/lab_pin.sym} -1100 1040 0 0 {name=l42 lab=req}
N -1060 1080 -1100 1080 {lab=ser_on}
C {devices/lab_pin.sym} -1100 1080 0 0 {name=l43 lab=ser_on}
C {sky130_stdcells/nor3_1.sym} -750 1040 0 0 {name=x14 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nor2_1.sym} -750 920 0 0 {name=x15 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
N -940 900 -810 900 {lab=ser_set}
C {devices/lab_wire.sym} -880 900 0 0 {name=l44 lab=ser_set}
N -940 1060 -880 1060 {lab=ser_clear}
N -880 1060 -880 1000 {lab=ser_clear}
N -880 1000 -810 1000 {lab=ser_clear}
C {devices/lab_wire.sym} -840 1000 0 0 {name=l45 lab=ser_clear}
N -810 1040 -850 1040 {lab=por}
C {devices/lab_pin.sym} -850 1040 0 0 {name=l89 lab=por}
N -690 920 -650 920 {lab=ser_cmdb}
N -650 920 -560 920 {lab=ser_cmdb}
N -650 920 -650 1110 {lab=ser_cmdb}
N -650 1110 -840 1110 {lab=ser_cmdb}
N -840 1110 -840 1080 {lab=ser_cmdb}
N -840 1080 -810 1080 {lab=ser_cmdb}
C {devices/lab_pin.sym} -560 920 0 1 {name=l46 lab=ser_cmdb}
N -690 1040 -670 1040 {lab=ser_cmd}
N -670 1040 -670 980 {lab=ser_cmd}
N -670 980 -830 980 {lab=ser_cmd}
N -830 980 -830 940 {lab=ser_cmd}
N -830 940 -810 940 {lab=ser_cmd}
C {devices/lab_wire.sym} -740 980 0 0 {name=l47 lab=ser_cmd}

T {parallel command, set once SER is confirmed off, released only once PAR is confirmed on,
held set by the power-on reset} -1240 1160 0 0 0.2 0.2 {}
C {sky130_stdcells/and4b_1.sym} -1000 1300 0 0 {name=x16 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
N -1060 1240 -1100 1240 {lab=req}
C {devices/lab_pin.sym} -1100 1240 0 0 {name=l48 lab=req}
N -1060 1280 -1100 1280 {lab=ser_cmdb}
C {devices/lab_pin.sym} -1100 1280 0 0 {name=l49 lab=ser_cmdb}
N -1060 1320 -1100 1320 {lab=ser_off_late}
C {devices/lab_pin.sym} -1100 1320 0 0 {name=l50 lab=ser_off_late}
N -1060 1360 -1100 1360 {lab=fb_par}
C {devices/lab_pin.sym} -1100 1360 0 0 {name=l51 lab=fb_par}
C {sky130_stdcells/and2b_1.sym} -1000 1460 0 0 {name=x17 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
N -1060 1440 -1100 1440 {lab=fb_par}
C {devices/lab_pin.sym} -1100 1440 0 0 {name=l52 lab=fb_par}
N -1060 1480 -1100 1480 {lab=req}
C {devices/lab_pin.sym} -1100 1480 0 0 {name=l53 lab=req}
C {sky130_stdcells/nor2_1.sym} -750 1440 0 0 {name=x18 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nor3_1.sym} -750 1320 0 0 {name=x19 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
N -940 1300 -880 1300 {lab=par_set}
N -880 1300 -880 1280 {lab=par_set}
N -880 1280 -810 1280 {lab=par_set}
C {devices/lab_wire.sym} -840 1280 0 0 {name=l54 lab=par_set}
N -810 1320 -850 1320 {lab=por}
C {devices/lab_pin.sym} -850 1320 0 0 {name=l90 lab=por}
N -940 1460 -880 1460 {lab=par_clear}
N -880 1460 -880 1420 {lab=par_clear}
N -880 1420 -810 1420 {lab=par_clear}
C {devices/lab_wire.sym} -840 1420 0 0 {name=l55 lab=par_clear}
N -690 1320 -650 1320 {lab=par_cmdb}
N -650 1320 -560 1320 {lab=par_cmdb}
N -650 1320 -650 1510 {lab=par_cmdb}
N -650 1510 -840 1510 {lab=par_cmdb}
N -840 1510 -840 1460 {lab=par_cmdb}
N -840 1460 -810 1460 {lab=par_cmdb}
C {devices/lab_pin.sym} -560 1320 0 1 {name=l56 lab=par_cmdb}
N -690 1440 -670 1440 {lab=par_cmd}
N -670 1440 -670 1380 {lab=par_cmd}
N -670 1380 -830 1380 {lab=par_cmd}
N -830 1380 -830 1360 {lab=par_cmd}
N -830 1360 -810 1360 {lab=par_cmd}
C {devices/lab_wire.sym} -740 1380 0 0 {name=l57 lab=par_cmd}

T {a series command waits
while a parallel one stands} -800 1700 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} -750 1640 0 0 {name=x20 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
N -810 1620 -850 1620 {lab=ser_cmd}
C {devices/lab_pin.sym} -850 1620 0 0 {name=l58 lab=ser_cmd}
N -810 1660 -850 1660 {lab=par_cmdb}
C {devices/lab_pin.sym} -850 1660 0 0 {name=l59 lab=par_cmdb}
N -690 1640 -640 1640 {lab=ser_go}
C {devices/lab_pin.sym} -640 1640 0 1 {name=l60 lab=ser_go}

C {level_shifter.sym} 200 750 0 0 {name=x21}
N 120 750 80 750 {lab=ser_go}
C {devices/lab_pin.sym} 80 750 0 0 {name=l61 lab=ser_go}
N 180 680 180 650 {lab=VCTL}
C {devices/lab_pin.sym} 180 650 0 0 {name=l62 lab=VCTL}
N 220 680 220 650 {lab=VIN}
C {devices/lab_pin.sym} 220 650 0 1 {name=l63 lab=VIN}
N 200 820 200 850 {lab=VSS}
C {devices/lab_pin.sym} 200 850 0 0 {name=l64 lab=VSS}
N 280 730 320 730 {lab=ls_ser}
N 320 730 320 550 {lab=ls_ser}
N 320 550 440 550 {lab=ls_ser}
C {devices/lab_wire.sym} 390 550 0 0 {name=l65 lab=ls_ser}
N 280 770 340 770 {lab=ls_serb}
N 340 770 340 950 {lab=ls_serb}
N 340 950 440 950 {lab=ls_serb}
C {devices/lab_wire.sym} 400 950 0 0 {name=l66 lab=ls_serb}
C {level_shifter.sym} 200 1350 0 0 {name=x22}
N 120 1350 80 1350 {lab=par_cmd}
C {devices/lab_pin.sym} 80 1350 0 0 {name=l67 lab=par_cmd}
N 180 1280 180 1250 {lab=VCTL}
C {devices/lab_pin.sym} 180 1250 0 0 {name=l68 lab=VCTL}
N 220 1280 220 1250 {lab=VIN}
C {devices/lab_pin.sym} 220 1250 0 1 {name=l69 lab=VIN}
N 200 1420 200 1450 {lab=VSS}
C {devices/lab_pin.sym} 200 1450 0 0 {name=l70 lab=VSS}
N 280 1330 360 1330 {lab=ls_par}
N 360 1330 360 1350 {lab=ls_par}
N 360 1350 440 1350 {lab=ls_par}
C {devices/lab_wire.sym} 440 1300 0 0 {name=l87 lab=ls_par}
N 280 1370 320 1370 {lab=ls_parb}
C {devices/lab_pin.sym} 320 1370 0 1 {name=l71 lab=ls_parb}
C {level_shifter.sym} 200 1750 0 0 {name=x23}
N 120 1750 80 1750 {lab=pre_cmd}
C {devices/lab_pin.sym} 80 1750 0 0 {name=l72 lab=pre_cmd}
N 180 1680 180 1650 {lab=VCTL}
C {devices/lab_pin.sym} 180 1650 0 0 {name=l73 lab=VCTL}
N 220 1680 220 1650 {lab=VIN}
C {devices/lab_pin.sym} 220 1650 0 1 {name=l74 lab=VIN}
N 200 1820 200 1850 {lab=VSS}
C {devices/lab_pin.sym} 200 1850 0 0 {name=l75 lab=VSS}
N 280 1730 320 1730 {lab=ls_pre}
C {devices/lab_pin.sym} 320 1730 0 1 {name=l76 lab=ls_pre}
N 280 1770 360 1770 {lab=ls_preb}
N 360 1770 360 1750 {lab=ls_preb}
N 360 1750 440 1750 {lab=ls_preb}
C {devices/lab_wire.sym} 440 1700 0 0 {name=l88 lab=ls_preb}

T {S2 gate driver, fanout near 4} 460 350 0 0 0.2 0.2 {}
N 400 400 1000 400 {lab=VIN}
N 400 700 1000 700 {lab=VSS}
C {devices/lab_pin.sym} 400 700 0 0 {name=l77 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 620 0 0 {name=MS2n0 W=0.75 L=0.5 nf=1 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 520 650 520 700 {lab=VSS}
N 520 620 540 620 {lab=VSS}
N 540 620 540 700 {lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 480 0 0 {name=MS2p0 W=1.5 L=0.5 nf=1 model=pfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 520 450 520 400 {lab=VIN}
N 520 480 540 480 {lab=VIN}
N 540 480 540 400 {lab=VIN}
N 440 480 440 620 {lab=ls_ser}
N 440 480 480 480 {lab=ls_ser}
N 440 620 480 620 {lab=ls_ser}
N 520 510 520 590 {lab=ds2_0}
N 520 550 680 550 {lab=ds2_0}
C {devices/lab_wire.sym} 620 550 0 0 {name=l78 lab=ds2_0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 740 620 0 0 {name=MS2n1 W=2 L=0.5 nf=1 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 760 650 760 700 {lab=VSS}
N 760 620 780 620 {lab=VSS}
N 780 620 780 700 {lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 740 480 0 0 {name=MS2p1 W=4 L=0.5 nf=1 model=pfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 760 450 760 400 {lab=VIN}
N 760 480 780 480 {lab=VIN}
N 780 480 780 400 {lab=VIN}
N 680 480 680 620 {lab=ds2_0}
N 680 480 720 480 {lab=ds2_0}
N 680 620 720 620 {lab=ds2_0}
N 760 510 760 590 {lab=SER}
N 760 550 900 550 {lab=SER}

T {S1 gate driver, fanout near 4} 460 750 0 0 0.2 0.2 {}
N 400 800 1000 800 {lab=VIN}
C {devices/lab_pin.sym} 400 800 0 0 {name=l79 lab=VIN}
N 400 1100 1000 1100 {lab=VSS}
C {devices/lab_pin.sym} 400 1100 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 1020 0 0 {name=MS1n0 W=0.75 L=0.5 nf=1 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 520 1050 520 1100 {lab=VSS}
N 520 1020 540 1020 {lab=VSS}
N 540 1020 540 1100 {lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 880 0 0 {name=MS1p0 W=1.5 L=0.5 nf=1 model=pfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 520 850 520 800 {lab=VIN}
N 520 880 540 880 {lab=VIN}
N 540 880 540 800 {lab=VIN}
N 440 880 440 1020 {lab=ls_serb}
N 440 880 480 880 {lab=ls_serb}
N 440 1020 480 1020 {lab=ls_serb}
N 520 910 520 990 {lab=ds1_0}
N 520 950 680 950 {lab=ds1_0}
C {devices/lab_wire.sym} 620 950 0 0 {name=l81 lab=ds1_0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 740 1020 0 0 {name=MS1n1 W=2 L=0.5 nf=1 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 760 1050 760 1100 {lab=VSS}
N 760 1020 780 1020 {lab=VSS}
N 780 1020 780 1100 {lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 740 880 0 0 {name=MS1p1 W=4 L=0.5 nf=1 model=pfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 760 850 760 800 {lab=VIN}
N 760 880 780 880 {lab=VIN}
N 780 880 780 800 {lab=VIN}
N 680 880 680 1020 {lab=ds1_0}
N 680 880 720 880 {lab=ds1_0}
N 680 1020 720 1020 {lab=ds1_0}
N 760 910 760 990 {lab=SERB}
N 760 950 900 950 {lab=SERB}

T {S3 and S4 gate driver, fanout near 4} 460 1150 0 0 0.2 0.2 {}
N 400 1200 1000 1200 {lab=VIN}
C {devices/lab_pin.sym} 400 1200 0 0 {name=l82 lab=VIN}
N 400 1500 1000 1500 {lab=VSS}
C {devices/lab_pin.sym} 400 1500 0 0 {name=l83 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 1420 0 0 {name=MPARn0 W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 520 1450 520 1500 {lab=VSS}
N 520 1420 540 1420 {lab=VSS}
N 540 1420 540 1500 {lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 1280 0 0 {name=MPARp0 W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 520 1250 520 1200 {lab=VIN}
N 520 1280 540 1280 {lab=VIN}
N 540 1280 540 1200 {lab=VIN}
N 440 1280 440 1420 {lab=ls_par}
N 440 1280 480 1280 {lab=ls_par}
N 440 1420 480 1420 {lab=ls_par}
N 520 1310 520 1390 {lab=dpar_0}
N 520 1350 680 1350 {lab=dpar_0}
C {devices/lab_wire.sym} 620 1350 0 0 {name=l84 lab=dpar_0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 740 1420 0 0 {name=MPARn1 W=4 L=0.5 nf=1 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 760 1450 760 1500 {lab=VSS}
N 760 1420 780 1420 {lab=VSS}
N 780 1420 780 1500 {lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 740 1280 0 0 {name=MPARp1 W=8 L=0.5 nf=1 model=pfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 760 1250 760 1200 {lab=VIN}
N 760 1280 780 1280 {lab=VIN}
N 780 1280 780 1200 {lab=VIN}
N 680 1280 680 1420 {lab=dpar_0}
N 680 1280 720 1280 {lab=dpar_0}
N 680 1420 720 1420 {lab=dpar_0}
N 760 1310 760 1390 {lab=PAR}
N 760 1350 900 1350 {lab=PAR}

T {PREH buffer} 460 1550 0 0 0.2 0.2 {}
N 400 1600 640 1600 {lab=VIN}
C {devices/lab_pin.sym} 400 1600 0 0 {name=l85 lab=VIN}
N 400 1900 640 1900 {lab=VSS}
C {devices/lab_pin.sym} 400 1900 0 0 {name=l86 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 1820 0 0 {name=MPREn W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 520 1850 520 1900 {lab=VSS}
N 520 1820 540 1820 {lab=VSS}
N 540 1820 540 1900 {lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 1680 0 0 {name=MPREp W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 520 1650 520 1600 {lab=VIN}
N 520 1680 540 1680 {lab=VIN}
N 540 1680 540 1600 {lab=VIN}
N 440 1680 440 1820 {lab=ls_preb}
N 440 1680 480 1680 {lab=ls_preb}
N 440 1820 480 1820 {lab=ls_preb}
N 520 1710 520 1790 {lab=PREH}
N 520 1750 660 1750 {lab=PREH}
T {OUTB of the PAR shifter and OUT of the PREH shifter go only to the supply guard} 20 1960 0 0 0.2 0.2 {}

T {Supply guard: holds PREH low, SER low and PAR high while VCTL is absent} 1100 160 0 0 0.3 0.3 {}
N 1100 400 2620 400 {lab=VIN}
C {devices/lab_pin.sym} 1100 400 0 0 {name=lg201 lab=VIN}
N 1100 1200 3120 1200 {lab=VSS}
C {devices/lab_pin.sym} 1100 1200 0 0 {name=lg202 lab=VSS}
T {detector, a starved VIN inverter of VCTL} 1100 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1220 500 0 0 {name=MGD W=0.42 L=4 nf=1 model=pfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 1240 470 1240 400 {lab=VIN}
N 1240 500 1280 500 {lab=VIN}
N 1280 500 1280 400 {lab=VIN}
N 1240 530 1240 670 {lab=guard_a}
C {devices/lab_wire.sym} 1240 620 0 0 {name=lg203 lab=guard_a}
N 1200 500 1180 500 {lab=guard_a}
N 1180 500 1180 560 {lab=guard_a}
N 1180 560 1240 560 {lab=guard_a}
T {diode, takes a threshold off the
switch; 4 um of the 8 um stack
here draws least} 1380 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1220 700 0 0 {name=MGS W=0.42 L=4 nf=1 model=pfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 1240 700 1280 700 {lab=VIN}
N 1280 700 1280 500 {lab=VIN}
N 1240 730 1240 870 {lab=guard_sense}
C {devices/lab_wire.sym} 1440 800 0 0 {name=lg204 lab=guard_sense}
N 1200 700 1160 700 {lab=VCTL}
N 1160 700 1160 1000 {lab=VCTL}
N 1120 800 1160 800 {lab=VCTL}
C {devices/lab_pin.sym} 1120 800 0 0 {name=lg205 lab=VCTL}
T {24 nA at VCTL 1.62 V, VIN 3.6 V,
ff, 85 C; 2.3 nA at 1.98 V} 1380 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1220 900 0 0 {name=MGN W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 1200 900 1160 900 {lab=VCTL}
N 1240 930 1240 1200 {lab=VSS}
N 1240 900 1280 900 {lab=VSS}
N 1280 900 1280 1200 {lab=VSS}
T {wins over the stack at
1.62 V, ss, -40 C} 1380 880 0 0 0.2 0.2 {}
N 1240 800 2060 800 {lab=guard_sense}
N 2060 800 2060 900 {lab=guard_sense}
N 2060 900 2080 900 {lab=guard_sense}
N 1160 1000 1800 1000 {lab=VCTL}
N 1800 1000 1800 900 {lab=VCTL}
N 1800 900 1820 900 {lab=VCTL}
T {latch, cleared by VCTL and set again by the detector
once VCTL leaves; it settles with guard high at power-up} 1760 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1840 500 0 0 {name=MGPP W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 1860 470 1860 400 {lab=VIN}
N 1860 500 1900 500 {lab=VIN}
N 1900 500 1900 400 {lab=VIN}
N 1860 530 1860 870 {lab=guard}
C {devices/lab_wire.sym} 1860 580 0 0 {name=lg206 lab=guard}
T {takes guard to VIN
with the full VIN as drive} 1600 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 500 0 0 {name=MGPQ W=0.42 L=4 nf=1 model=pfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 2100 470 2100 400 {lab=VIN}
N 2100 500 2140 500 {lab=VIN}
N 2140 500 2140 400 {lab=VIN}
N 2100 530 2100 870 {lab=guard_b}
C {devices/lab_wire.sym} 2100 660 0 0 {name=lg207 lab=guard_b}
T {weak, so guard_b trails
guard as VIN ramps} 2240 430 0 0 0.2 0.2 {}
N 2020 580 2020 500 {lab=guard}
N 2020 500 2060 500 {lab=guard}
N 2100 760 1780 760 {lab=guard_b}
N 1780 760 1780 500 {lab=guard_b}
N 1780 500 1820 500 {lab=guard_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1840 900 0 0 {name=MGNP W=4 L=0.5 nf=1 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 1860 930 1860 1200 {lab=VSS}
N 1860 900 1900 900 {lab=VSS}
N 1900 900 1900 1200 {lab=VSS}
T {beats MGPP at 1.62 V with
3.6 V, ss, -40 C (0.26 V)} 1600 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2080 900 0 0 {name=MGNQ W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 2100 930 2100 1200 {lab=VSS}
N 2100 900 2140 900 {lab=VSS}
N 2140 900 2140 1200 {lab=VSS}
T {rearms the latch when
VCTL leaves with VIN up} 2240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2540 500 0 0 {name=MGCP W=4 L=4 nf=1 model=pfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 2560 470 2560 400 {lab=VIN}
N 2560 500 2600 500 {lab=VIN}
N 2560 530 2600 530 {lab=VIN}
N 2600 530 2600 400 {lab=VIN}
N 2520 500 2480 500 {lab=guard}
N 2480 500 2480 580 {lab=guard}
T {about 25 fF to VIN while guard
lags VIN by a threshold; the
long guard wire holds it back} 2700 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2540 800 0 0 {name=MGCQ W=2 L=2 nf=1 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 2560 770 2560 800 {lab=VSS}
N 2560 800 2560 830 {lab=VSS}
N 2560 830 2560 1200 {lab=VSS}
N 2100 800 2520 800 {lab=guard_b}
T {holds guard_b down
at power-up} 2700 780 0 0 0.2 0.2 {}
N 1860 580 2920 580 {lab=guard}
T {pull-downs on the latch nodes; the
cross-coupled PMOS complete the rest state} 2920 260 0 0 0.2 0.2 {}
N 2920 500 2920 900 {lab=guard}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2980 500 0 0 {name=MGSER W=0.42 L=0.5 nf=1 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 2920 500 2960 500 {lab=guard}
N 3000 470 3000 440 {lab=ls_ser}
C {devices/lab_pin.sym} 3000 440 0 1 {name=lg208 lab=ls_ser}
N 3000 500 3000 530 {lab=VSS}
N 3000 530 3120 530 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2980 700 0 0 {name=MGPRE W=0.42 L=0.5 nf=1 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 2920 700 2960 700 {lab=guard}
N 3000 670 3000 640 {lab=ls_pre}
C {devices/lab_pin.sym} 3000 640 0 1 {name=lg209 lab=ls_pre}
N 3000 700 3000 730 {lab=VSS}
N 3000 730 3120 730 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2980 900 0 0 {name=MGPAR W=0.42 L=0.5 nf=1 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 2920 900 2960 900 {lab=guard}
N 3000 870 3000 840 {lab=ls_parb}
C {devices/lab_pin.sym} 3000 840 0 1 {name=lg210 lab=ls_parb}
N 3000 900 3000 930 {lab=VSS}
N 3000 930 3120 930 {lab=VSS}
N 3120 530 3120 730 {lab=VSS}
N 3120 730 3120 930 {lab=VSS}
N 3120 930 3120 1200 {lab=VSS}
T {minimum; leaks pA when off, and
the node it holds is low at rest} 3160 470 0 0 0.2 0.2 {}
T {as MGSER} 3160 670 0 0 0.2 0.2 {}
T {as MGSER} 3160 870 0 0 0.2 0.2 {}

T {Power-on reset: PORB is low until VCTL has released the guard with VIN up} 1100 1300 0 0 0.3 0.3 {}
N 1100 1450 1960 1450 {lab=VCTL}
C {devices/lab_pin.sym} 1100 1450 0 0 {name=lp1 lab=VCTL}
N 1100 1850 1400 1850 {lab=VSS}
C {devices/lab_pin.sym} 1100 1850 0 0 {name=lp2 lab=VSS}
N 1160 1650 1260 1650 {lab=guard_b}
C {devices/lab_pin.sym} 1160 1650 0 0 {name=lp3 lab=guard_b}
N 1260 1550 1260 1750 {lab=guard_b}
N 1260 1550 1300 1550 {lab=guard_b}
N 1260 1750 1300 1750 {lab=guard_b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1320 1550 0 0 {name=MPORP W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 1340 1520 1340 1450 {lab=VCTL}
N 1340 1550 1380 1550 {lab=VCTL}
N 1380 1550 1380 1450 {lab=VCTL}
T {strong, holds the reset while VCTL
rises through 1.0 to 1.3 V and the
guard has not yet released} 1400 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 1750 0 0 {name=MPORN W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 1340 1780 1340 1850 {lab=VSS}
N 1340 1750 1380 1750 {lab=VSS}
N 1380 1750 1380 1850 {lab=VSS}
T {releases the reset once
guard_b is at VIN} 1400 1760 0 0 0.2 0.2 {}
N 1340 1580 1340 1720 {lab=por_sense}
N 1340 1650 1980 1650 {lab=por_sense}
C {devices/lab_wire.sym} 1500 1650 0 0 {name=lp4 lab=por_sense}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1680 1550 0 0 {name=MPORK W=0.42 L=4 nf=1 model=pfet_01v8_hvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 1700 1520 1700 1450 {lab=VCTL}
N 1700 1550 1740 1550 {lab=VCTL}
N 1740 1550 1740 1450 {lab=VCTL}
N 1700 1580 1700 1650 {lab=por_sense}
N 1620 1550 1660 1550 {lab=PORB}
C {devices/lab_pin.sym} 1620 1550 0 0 {name=lp5 lab=PORB}
T {weak keeper for low VCTL, so
long that MPORN overrides it at once} 1560 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1550 0 0 {name=MPORC W=1 L=1 nf=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 1900 1520 1900 1450 {lab=VCTL}
N 1900 1550 1940 1550 {lab=VCTL}
N 1900 1580 1940 1580 {lab=VCTL}
N 1940 1580 1940 1450 {lab=VCTL}
N 1820 1550 1860 1550 {lab=por_sense}
N 1820 1550 1820 1650 {lab=por_sense}
T {couples por_sense up
with VCTL at power-up} 1960 1480 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2020 1650 0 0 {name=xpor1 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
N 2060 1650 2400 1650 {lab=PORB}
N 2140 1650 2140 1750 {lab=PORB}
N 2140 1750 2200 1750 {lab=PORB}
N 2140 1750 2140 1850 {lab=PORB}
N 2140 1850 2200 1850 {lab=PORB}
C {sky130_fd_pr/nfet_01v8.sym} 2220 1850 0 0 {name=MPORD W=2 L=2 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N 2240 1820 2280 1820 {lab=VSS}
N 2240 1850 2280 1850 {lab=VSS}
N 2280 1820 2280 1920 {lab=VSS}
N 2240 1880 2240 1920 {lab=VSS}
N 2180 1920 2280 1920 {lab=VSS}
C {devices/lab_pin.sym} 2180 1920 0 0 {name=lp7 lab=VSS}
T {holds PORB low with por_sense while
VCTL rises, so the reset is asserted
from about 0.45 V of VCTL without
relying on wire capacitance} 2300 1840 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2240 1750 0 0 {name=xpor2 VGND=VSS VNB=VSS VPB=VCTL VPWR=VCTL prefix=sky130_fd_sc_hd__}
N 2280 1750 2340 1750 {lab=por}
C {devices/lab_pin.sym} 2340 1750 0 1 {name=lp6 lab=por}
