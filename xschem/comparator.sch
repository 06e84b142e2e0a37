v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Double-tail comparator after the low-voltage double-tail dynamic comparator paper (Section II, Fig. 3),
with the first stage stopped once the latch has decided (Section III, Fig. 4)} -1100 -940 0 0 0.4 0.4 {}
T {Evaluates while CLK is high. OUTP rises when INP > INN, and both outputs are held at 0 while CLK is low.} -1100 -850 0 0 0.3 0.3 {}
T {first stage} -1000 -660 0 0 0.3 0.3 {}
T {intermediate stage and latch} -640 -40 0 0 0.3 0.3 {}
T {input pair: two 5/1 instances a side,
10 um2 a side for 1.06 mV Vt sigma a device.
nf = 2 halves the drain area on DIP and DIN.} -700 -300 0 0 0.2 0.2 {}
T {reset loads: minimum width,
25 ns to restore DIP and DIN} -480 -660 0 0 0.2 0.2 {}
T {tail: weak (0.42/0.7), so the pair runs near 0.1 V
of overdrive and its channel charge stays small at the tap.
The stop device below it turns off once either output rises.} 140 -300 0 0 0.2 0.2 {}
T {intermediate stage: 1/0.6 holds the
outputs until DIP and DIN are well down,
which gives the first stage its gain, and
still hands over early enough for the
delay and the crowbar current of the
latch tail. Vt sigma 4.3 mV a device.} -700 330 0 0 0.2 0.2 {}
T {latch tail: weak, to limit the current that fights the
intermediate stage early in evaluation.
Latch devices at L = 0.3 for matching.} 140 -40 0 0 0.2 0.2 {}
T {CLKB for the latch tail} -960 220 0 0 0.2 0.2 {}
T {decision detector: ND falls once either output is high
and stops the first stage, so the pair stops drawing charge
from the inputs and DIP and DIN rest near 0.2 V} 1000 300 0 0 0.2 0.2 {}
C {devices/ipin.sym} -700 -420 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 700 -420 0 1 {name=p2 lab=INN}
C {devices/ipin.sym} -960 80 0 0 {name=p3 lab=CLK}
C {devices/opin.sym} -480 200 0 1 {name=p4 lab=OUTP}
C {devices/opin.sym} 480 200 0 0 {name=p5 lab=OUTN}
C {devices/iopin.sym} -1100 -700 0 1 {name=p6 lab=VDD}
C {devices/iopin.sym} -1100 500 0 1 {name=p7 lab=VSS}
N -1100 -700 760 -700 {lab=VDD}
N -1100 -700 -1100 -60 {lab=VDD}
N -1100 -60 780 -60 {lab=VDD}
N -1100 500 1000 500 {lab=VSS}
N -100 -130 40 -130 {lab=VSS}
C {devices/lab_pin.sym} -100 -130 0 0 {name=l1 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -440 -420 0 0 {name=Minp1 L=1 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -420 -450 -420 -480 {lab=DIP}
N -420 -390 -420 -360 {lab=CS}
N -420 -420 -320 -420 {lab=VSS}
C {devices/lab_pin.sym} -320 -420 0 1 {name=l2 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 -420 0 0 {name=Minp2 L=1 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -180 -390 -180 -360 {lab=CS}
N -180 -420 -100 -420 {lab=VSS}
C {devices/lab_pin.sym} -100 -420 0 1 {name=l3 lab=VSS}
N -700 -420 -460 -420 {lab=INP}
N -480 -420 -480 -330 {lab=INP}
N -480 -330 -240 -330 {lab=INP}
N -240 -330 -240 -420 {lab=INP}
N -240 -420 -220 -420 {lab=INP}
C {sky130_fd_pr/nfet_01v8.sym} 440 -420 0 1 {name=Minn1 L=1 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 420 -450 420 -480 {lab=DIN}
N 420 -390 420 -360 {lab=CS}
N 420 -420 320 -420 {lab=VSS}
C {devices/lab_pin.sym} 320 -420 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -420 0 1 {name=Minn2 L=1 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 180 -390 180 -360 {lab=CS}
N 180 -420 100 -420 {lab=VSS}
C {devices/lab_pin.sym} 100 -420 0 0 {name=l5 lab=VSS}
N 700 -420 460 -420 {lab=INN}
N 480 -420 480 -330 {lab=INN}
N 480 -330 240 -330 {lab=INN}
N 240 -330 240 -420 {lab=INN}
N 240 -420 220 -420 {lab=INN}
N -420 -360 420 -360 {lab=CS}
C {devices/lab_wire.sym} -90 -360 0 0 {name=l6 lab=CS}
T {end dummies: two fingers abutted at each end
of the pair's diffusion, so no active finger is
nearer than 2.87 um to a diffusion edge. Only
the inner one shares CS, to keep CS light.
The outer finger is all VSS and not drawn.} -560 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -380 -180 0 0 {name=Mdum1 L=1 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -400 -180 -440 -180 {lab=VSS}
C {devices/lab_pin.sym} -440 -180 0 0 {name=l39 lab=VSS}
N -360 -180 -320 -180 {lab=VSS}
C {devices/lab_pin.sym} -320 -180 0 1 {name=l40 lab=VSS}
N -360 -210 -360 -240 {lab=VSS}
C {devices/lab_pin.sym} -360 -240 0 1 {name=l41 lab=VSS}
N -360 -150 -360 -120 {lab=CS}
C {devices/lab_pin.sym} -360 -120 0 1 {name=l42 lab=CS}
C {sky130_fd_pr/nfet_01v8.sym} 380 -180 0 1 {name=Mdum2 L=1 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 400 -180 440 -180 {lab=VSS}
C {devices/lab_pin.sym} 440 -180 0 1 {name=l43 lab=VSS}
N 360 -180 320 -180 {lab=VSS}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l44 lab=VSS}
N 360 -210 360 -240 {lab=VSS}
C {devices/lab_pin.sym} 360 -240 0 0 {name=l45 lab=VSS}
N 360 -150 360 -120 {lab=CS}
C {devices/lab_pin.sym} 360 -120 0 0 {name=l46 lab=CS}
C {sky130_fd_pr/nfet_01v8.sym} -20 -300 0 0 {name=Mtail1 L=0.7 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 0 -330 0 -360 {lab=CS}
N 0 -270 0 -230 {lab=CSX}
C {devices/lab_wire.sym} 0 -245 0 0 {name=l7 lab=CSX}
N -40 -300 -80 -300 {lab=CLK}
C {devices/lab_pin.sym} -80 -300 0 0 {name=l8 lab=CLK}
N 0 -300 20 -300 {lab=VSS}
N 20 -300 20 -130 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -200 -600 0 0 {name=Mrstp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -180 -630 -180 -700 {lab=VDD}
N -180 -600 -160 -600 {lab=VDD}
N -160 -600 -160 -700 {lab=VDD}
N -220 -600 -260 -600 {lab=CLK}
C {devices/lab_pin.sym} -260 -600 0 0 {name=l9 lab=CLK}
N -180 -570 -180 -450 {lab=DIP}
N -420 -480 -180 -480 {lab=DIP}
C {devices/lab_wire.sym} -300 -480 0 0 {name=l10 lab=DIP}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 1 {name=Mrstn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 180 -630 180 -700 {lab=VDD}
N 180 -600 160 -600 {lab=VDD}
N 160 -600 160 -700 {lab=VDD}
N 220 -600 260 -600 {lab=CLK}
C {devices/lab_pin.sym} 260 -600 0 1 {name=l11 lab=CLK}
N 180 -570 180 -450 {lab=DIN}
N 180 -480 420 -480 {lab=DIN}
C {devices/lab_wire.sym} 320 -480 0 0 {name=l12 lab=DIN}
C {sky130_fd_pr/nfet_01v8.sym} -380 260 0 0 {name=Mip L=0.6 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -360 230 -360 200 {lab=OUTP}
N -360 290 -360 500 {lab=VSS}
N -360 260 -340 260 {lab=VSS}
N -340 260 -340 500 {lab=VSS}
N -400 260 -440 260 {lab=DIP}
C {devices/lab_pin.sym} -440 260 0 0 {name=l13 lab=DIP}
C {sky130_fd_pr/nfet_01v8.sym} 380 260 0 1 {name=Min L=0.6 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 360 230 360 200 {lab=OUTN}
N 360 290 360 500 {lab=VSS}
N 360 260 340 260 {lab=VSS}
N 340 260 340 500 {lab=VSS}
N 400 260 440 260 {lab=DIN}
C {devices/lab_pin.sym} 440 260 0 1 {name=l14 lab=DIN}
C {sky130_fd_pr/pfet_01v8.sym} -180 140 0 1 {name=Mlatp L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -200 80 -200 110 {lab=TL}
N -200 170 -200 230 {lab=OUTP}
N -200 140 -240 140 {lab=VDD}
N -240 140 -240 -60 {lab=VDD}
N -160 140 -140 140 {lab=OUTN}
C {sky130_fd_pr/pfet_01v8.sym} 180 140 0 0 {name=Mlatn L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 200 80 200 110 {lab=TL}
N 200 170 200 230 {lab=OUTN}
N 200 140 240 140 {lab=VDD}
N 240 140 240 -60 {lab=VDD}
N 160 140 140 140 {lab=OUTP}
C {sky130_fd_pr/nfet_01v8.sym} -180 260 0 1 {name=Mlanp L=0.3 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -200 290 -200 500 {lab=VSS}
N -200 260 -240 260 {lab=VSS}
N -240 260 -240 500 {lab=VSS}
N -160 260 -140 260 {lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} 180 260 0 0 {name=Mlann L=0.3 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 200 290 200 500 {lab=VSS}
N 200 260 240 260 {lab=VSS}
N 240 260 240 500 {lab=VSS}
N 160 260 140 260 {lab=OUTP}
N -140 140 -140 260 {lab=OUTN}
N 140 140 140 260 {lab=OUTP}
N -200 180 140 180 {lab=OUTP}
N 200 220 -140 220 {lab=OUTN}
N -480 200 -360 200 {lab=OUTP}
N -360 200 -200 200 {lab=OUTP}
N 480 200 360 200 {lab=OUTN}
N 360 200 200 200 {lab=OUTN}
C {sky130_fd_pr/pfet_01v8.sym} -20 20 0 0 {name=Mtail2 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 0 -10 0 -60 {lab=VDD}
N 0 20 20 20 {lab=VDD}
N 20 20 20 -60 {lab=VDD}
N -40 20 -80 20 {lab=CLKB}
C {devices/lab_pin.sym} -80 20 0 0 {name=l15 lab=CLKB}
N 0 50 0 80 {lab=TL}
N -200 80 200 80 {lab=TL}
C {devices/lab_wire.sym} 110 80 0 0 {name=l16 lab=TL}
C {sky130_fd_pr/pfet_01v8.sym} -820 20 0 0 {name=Mckp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -800 -10 -800 -60 {lab=VDD}
N -800 20 -780 20 {lab=VDD}
N -780 20 -780 -60 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -820 140 0 0 {name=Mckn L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -800 170 -800 500 {lab=VSS}
N -800 140 -780 140 {lab=VSS}
N -780 140 -780 500 {lab=VSS}
N -800 50 -800 110 {lab=CLKB}
N -800 80 -700 80 {lab=CLKB}
C {devices/lab_pin.sym} -700 80 0 1 {name=l17 lab=CLKB}
N -960 80 -880 80 {lab=CLK}
N -880 20 -880 140 {lab=CLK}
N -880 20 -840 20 {lab=CLK}
N -880 140 -840 140 {lab=CLK}
T {No wire loads are drawn here. The block is simulated from its extracted layout.} -500 600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 -200 0 0 {name=Mstop L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 0 -170 0 -130 {lab=VSS}
N 0 -200 20 -200 {lab=VSS}
N -40 -200 -80 -200 {lab=ND}
C {devices/lab_pin.sym} -80 -200 0 0 {name=l32 lab=ND}
C {sky130_fd_pr/pfet_01v8.sym} 720 20 0 0 {name=Mnorp1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 740 -10 740 -60 {lab=VDD}
N 740 20 760 20 {lab=VDD}
N 760 20 760 -60 {lab=VDD}
N 700 20 660 20 {lab=OUTP}
C {devices/lab_pin.sym} 660 20 0 0 {name=l33 lab=OUTP}
N 740 50 740 90 {lab=NX}
C {devices/lab_wire.sym} 740 70 0 0 {name=l34 lab=NX}
C {sky130_fd_pr/pfet_01v8.sym} 720 120 0 0 {name=Mnorp2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 740 120 760 120 {lab=VDD}
N 760 120 760 20 {lab=VDD}
N 700 120 660 120 {lab=OUTN}
C {devices/lab_pin.sym} 660 120 0 0 {name=l35 lab=OUTN}
N 740 150 740 230 {lab=ND}
N 740 200 1040 200 {lab=ND}
C {devices/lab_pin.sym} 1040 200 0 1 {name=l36 lab=ND}
C {sky130_fd_pr/nfet_01v8.sym} 720 260 0 0 {name=Mnorn1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 740 290 740 500 {lab=VSS}
N 740 260 760 260 {lab=VSS}
N 760 260 760 500 {lab=VSS}
N 700 260 660 260 {lab=OUTP}
C {devices/lab_pin.sym} 660 260 0 0 {name=l37 lab=OUTP}
C {sky130_fd_pr/nfet_01v8.sym} 940 260 0 0 {name=Mnorn2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 960 200 960 230 {lab=ND}
N 960 290 960 500 {lab=VSS}
N 960 260 980 260 {lab=VSS}
N 980 260 980 500 {lab=VSS}
N 920 260 880 260 {lab=OUTN}
C {devices/lab_pin.sym} 880 260 0 0 {name=l38 lab=OUTN}
