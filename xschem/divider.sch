v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output divider, 1.2 V at OUT onto 0.8 V at TAP} -260 -560 0 0 0.4 0.4 {}
T {Both legs are made of one 250 kOhm unit (1.41 x 169.2 um),
4 above the tap and 8 below, so the ratio holds across corners.
Unit mismatch is 0.30 %, which puts the ratio error at
0.74 mV sigma referred to OUT.} 400 120 0 0 0.25 0.25 {}
T {1 pF MIM units (22.21 x 22.21 um), 2 across the top leg and
1 across the bottom leg, so both legs have the same 2 us
time constant. The top plate (c0) is on TAP, and the
bottom plates (c1) on OUT and VSS.
Ctrim (12 x 12 um, about 0.3 pF) balances the poly legs'
own capacitance to substrate, which made the tap lag a
wake ramp by 15 to 18 mV.} 560 -330 0 0 0.25 0.25 {}
T {Bottom-plate estimate on OUT from the kit's Magic extraction
rules for met3 over field (12.37 aF/um2, 40.99 aF/um of edge),
each plate 0.2 um larger than its MIM on every side:
2 x (511 um2 x 12.37 aF + 90.4 um x 40.99 aF) = 20.1 fF for
the top leg's units and 3.9 fF for Ctrim, so 24 fF in all.
The lower capacitor's bottom plate is on VSS, so its
estimate is shorted out.} -760 380 0 0 0.25 0.25 {}
C {devices/iopin.sym} -260 -420 0 1 {name=p1 lab=OUT}
C {devices/iopin.sym} 580 -40 0 0 {name=p2 lab=TAP}
C {devices/iopin.sym} -260 640 0 1 {name=p3 lab=VSS}
N -260 -420 420 -420 {lab=OUT}
N -260 640 220 640 {lab=VSS}
N 0 -40 580 -40 {lab=TAP}
N -60 -340 -60 640 {lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 -340 0 0 {name=Rtop1
L=169.2
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
N 0 -420 0 -370 {lab=OUT}
N -20 -340 -60 -340 {lab=VSS}
N 0 -310 0 -290 {lab=TOP1}
C {devices/lab_wire.sym} 0 -300 0 0 {name=l1 lab=TOP1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 -260 0 0 {name=Rtop2
L=169.2
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
N -20 -260 -60 -260 {lab=VSS}
N 0 -230 0 -210 {lab=TOP2}
C {devices/lab_wire.sym} 0 -220 0 0 {name=l2 lab=TOP2}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 -180 0 0 {name=Rtop3
L=169.2
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
N -20 -180 -60 -180 {lab=VSS}
N 0 -150 0 -130 {lab=TOP3}
C {devices/lab_wire.sym} 0 -140 0 0 {name=l3 lab=TOP3}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 -100 0 0 {name=Rtop4
L=169.2
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
N -20 -100 -60 -100 {lab=VSS}
N 0 -70 0 -40 {lab=TAP}
N 0 -40 0 -30 {lab=TAP}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 0 0 0 {name=Rbot1
L=169.2
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
N -20 0 -60 0 {lab=VSS}
N 0 30 0 50 {lab=BOT1}
C {devices/lab_wire.sym} 0 40 0 0 {name=l4 lab=BOT1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 80 0 0 {name=Rbot2
L=169.2
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
N -20 80 -60 80 {lab=VSS}
N 0 110 0 130 {lab=BOT2}
C {devices/lab_wire.sym} 0 120 0 0 {name=l5 lab=BOT2}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 160 0 0 {name=Rbot3
L=169.2
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
N -20 160 -60 160 {lab=VSS}
N 0 190 0 210 {lab=BOT3}
C {devices/lab_wire.sym} 0 200 0 0 {name=l6 lab=BOT3}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 240 0 0 {name=Rbot4
L=169.2
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
N -20 240 -60 240 {lab=VSS}
N 0 270 0 290 {lab=BOT4}
C {devices/lab_wire.sym} 0 280 0 0 {name=l7 lab=BOT4}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 320 0 0 {name=Rbot5
L=169.2
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
N -20 320 -60 320 {lab=VSS}
N 0 350 0 370 {lab=BOT5}
C {devices/lab_wire.sym} 0 360 0 0 {name=l8 lab=BOT5}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 400 0 0 {name=Rbot6
L=169.2
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
N -20 400 -60 400 {lab=VSS}
N 0 430 0 450 {lab=BOT6}
C {devices/lab_wire.sym} 0 440 0 0 {name=l9 lab=BOT6}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 480 0 0 {name=Rbot7
L=169.2
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
N -20 480 -60 480 {lab=VSS}
N 0 510 0 530 {lab=BOT7}
C {devices/lab_wire.sym} 0 520 0 0 {name=l10 lab=BOT7}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 560 0 0 {name=Rbot8
L=169.2
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
N -20 560 -60 560 {lab=VSS}
N 0 590 0 640 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 -200 2 1 {name=Ctop1
model=cap_mim_m3_1
W=22.21
L=22.21
MF=1
spiceprefix=X}
N 220 -420 220 -230 {lab=OUT}
N 220 -170 220 -40 {lab=TAP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -200 2 1 {name=Ctop2
model=cap_mim_m3_1
W=22.21
L=22.21
MF=1
spiceprefix=X}
N 420 -420 420 -230 {lab=OUT}
N 420 -170 420 -40 {lab=TAP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -200 2 1 {name=Ctrim
model=cap_mim_m3_1
W=12
L=12
MF=1
spiceprefix=X}
N 420 -420 500 -420 {lab=OUT}
N 500 -420 500 -230 {lab=OUT}
N 500 -170 500 -40 {lab=TAP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 300 0 0 {name=Cbot1
model=cap_mim_m3_1
W=22.21
L=22.21
MF=1
spiceprefix=X}
N 220 -40 220 270 {lab=TAP}
N 220 330 220 640 {lab=VSS}
C {devices/capa.sym} -180 300 0 0 {name=Cbottom_out
m=1
value=24f
comment="estimate"}
N -180 -420 -180 270 {lab=OUT}
N -180 330 -180 640 {lab=VSS}
