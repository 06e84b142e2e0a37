v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output divider, 1.2 V at OUT onto 0.8 V at TAP} -300 -360 0 0 0.4 0.4 {}
T {Both legs are made of one 250 kOhm unit (1.41 x 169.2 um), 4 above the tap and 8 below, so the ratio holds across corners.
Unit mismatch is 0.30 %, which puts the ratio error at 0.74 mV sigma referred to OUT.} -300 -320 0 0 0.25 0.25 {}
T {1 pF MIM units (22.21 x 22.21 um), 2 across the top leg and 1 across the bottom leg, so both legs have the same 2 us time constant.
The top plate (c0) is on TAP, and the bottom plates (c1) on OUT and VSS.} -300 240 0 0 0.25 0.25 {}
T {Bottom-plate estimate: met3 to substrate is 12 aF/um2 plus 41 aF/um of edge, about 1 % of the MIM capacitance.
We carry 10 % until extraction to cover the plate's routing. The lower capacitor's bottom plate is on VSS, so its estimate is shorted out.} -300 420 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=OUT}
C {devices/iopin.sym} -300 -170 0 0 {name=p2 lab=TAP}
C {devices/iopin.sym} -300 -140 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 0 0 0 {name=Rtop1
L=169.2
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=OUT}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=TOP1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 100 0 0 0 {name=Rtop2
L=169.2
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 -30 0 1 {name=l4 lab=TOP1}
C {devices/lab_pin.sym} 100 30 0 1 {name=l5 lab=TOP2}
C {devices/lab_pin.sym} 80 0 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 0 0 0 {name=Rtop3
L=169.2
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l7 lab=TOP2}
C {devices/lab_pin.sym} 200 30 0 1 {name=l8 lab=TOP3}
C {devices/lab_pin.sym} 180 0 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 300 0 0 0 {name=Rtop4
L=169.2
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l10 lab=TOP3}
C {devices/lab_pin.sym} 300 30 0 1 {name=l11 lab=TAP}
C {devices/lab_pin.sym} 280 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 150 0 0 {name=Rbot1
L=169.2
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 120 0 1 {name=l13 lab=TAP}
C {devices/lab_pin.sym} 0 180 0 1 {name=l14 lab=BOT1}
C {devices/lab_pin.sym} -20 150 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 100 150 0 0 {name=Rbot2
L=169.2
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 120 0 1 {name=l16 lab=BOT1}
C {devices/lab_pin.sym} 100 180 0 1 {name=l17 lab=BOT2}
C {devices/lab_pin.sym} 80 150 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 150 0 0 {name=Rbot3
L=169.2
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 120 0 1 {name=l19 lab=BOT2}
C {devices/lab_pin.sym} 200 180 0 1 {name=l20 lab=BOT3}
C {devices/lab_pin.sym} 180 150 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 300 150 0 0 {name=Rbot4
L=169.2
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 120 0 1 {name=l22 lab=BOT3}
C {devices/lab_pin.sym} 300 180 0 1 {name=l23 lab=BOT4}
C {devices/lab_pin.sym} 280 150 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 400 150 0 0 {name=Rbot5
L=169.2
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 120 0 1 {name=l25 lab=BOT4}
C {devices/lab_pin.sym} 400 180 0 1 {name=l26 lab=BOT5}
C {devices/lab_pin.sym} 380 150 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 500 150 0 0 {name=Rbot6
L=169.2
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 120 0 1 {name=l28 lab=BOT5}
C {devices/lab_pin.sym} 500 180 0 1 {name=l29 lab=BOT6}
C {devices/lab_pin.sym} 480 150 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 600 150 0 0 {name=Rbot7
L=169.2
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 120 0 1 {name=l31 lab=BOT6}
C {devices/lab_pin.sym} 600 180 0 1 {name=l32 lab=BOT7}
C {devices/lab_pin.sym} 580 150 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 700 150 0 0 {name=Rbot8
L=169.2
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 120 0 1 {name=l34 lab=BOT7}
C {devices/lab_pin.sym} 700 180 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 680 150 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 330 0 0 {name=Ctop1
model=cap_mim_m3_1
W=22.21
L=22.21
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 300 0 1 {name=l37 lab=TAP}
C {devices/lab_pin.sym} 0 360 0 1 {name=l38 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 330 0 0 {name=Ctop2
model=cap_mim_m3_1
W=22.21
L=22.21
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 100 300 0 1 {name=l39 lab=TAP}
C {devices/lab_pin.sym} 100 360 0 1 {name=l40 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 330 0 0 {name=Cbot1
model=cap_mim_m3_1
W=22.21
L=22.21
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 200 300 0 1 {name=l41 lab=TAP}
C {devices/lab_pin.sym} 200 360 0 1 {name=l42 lab=VSS}
C {devices/capa.sym} 400 330 0 0 {name=Cbottom_out
m=1
value=0.2p
comment="estimate"}
C {devices/lab_pin.sym} 400 300 0 1 {name=l43 lab=OUT}
C {devices/lab_pin.sym} 400 360 0 1 {name=l44 lab=VSS}
