v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Double-tail comparator after the low-voltage double-tail dynamic comparator paper (Section II, Fig. 3), with the first stage stopped once the latch has decided (Section III, Fig. 4)} -400 -760 0 0 0.4 0.4 {}
T {Evaluates while CLK is high. OUTP rises when INP > INN, and both outputs are held at 0 while CLK is low.} -400 -720 0 0 0.3 0.3 {}
T {input pair: two 5/1 instances a side, 10 um2 a side for 1.06 mV Vt sigma a device.
nf = 2 halves the drain area on DIP and DIN.} -40 60 0 0 0.2 0.2 {}
T {tail: weak (0.42/0.7), so the pair runs near 0.1 V of overdrive and its channel charge stays small at the tap.
The stop device below it turns off once either output rises.} 260 160 0 0 0.2 0.2 {}
T {reset loads: minimum width, 25 ns to restore DIP and DIN} -40 -230 0 0 0.2 0.2 {}
T {intermediate stage: 1/0.6 holds the outputs until DIP and DIN are well down, which gives the first stage its gain,
and still hands over early enough for the delay and the crowbar current of the latch tail. Vt sigma 4.3 mV a device.} 660 60 0 0 0.2 0.2 {}
T {latch tail: weak, to limit the current that fights the intermediate stage early in evaluation.
Latch devices at L = 0.3 for matching.} 1100 -380 0 0 0.2 0.2 {}
T {wire loads below are estimates until extraction} -40 290 0 0 0.2 0.2 {}
T {decision detector: ND falls once either output is high and stops the first stage,
so the pair stops drawing charge from the inputs and DIP and DIN rest near 0.2 V} 1650 -400 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -570 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -400 -540 0 0 {name=p3 lab=CLK}
C {devices/opin.sym} -300 -600 0 0 {name=p4 lab=OUTP}
C {devices/opin.sym} -300 -570 0 0 {name=p5 lab=OUTN}
C {devices/iopin.sym} -300 -540 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -300 -510 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Minp1
L=1
W=5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=DIP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=INP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=CS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 150 0 0 0 {name=Minp2
L=1
W=5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 170 -30 0 1 {name=l5 lab=DIP}
C {devices/lab_pin.sym} 130 0 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 170 30 0 1 {name=l7 lab=CS}
C {devices/lab_pin.sym} 170 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Minn1
L=1
W=5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l9 lab=DIN}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=INN}
C {devices/lab_pin.sym} 320 30 0 1 {name=l11 lab=CS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 0 0 0 {name=Minn2
L=1
W=5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 470 -30 0 1 {name=l13 lab=DIN}
C {devices/lab_pin.sym} 430 0 0 0 {name=l14 lab=INN}
C {devices/lab_pin.sym} 470 30 0 1 {name=l15 lab=CS}
C {devices/lab_pin.sym} 470 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 150 0 0 {name=Mtail1
L=0.7
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 240 120 0 1 {name=l17 lab=CS}
C {devices/lab_pin.sym} 200 150 0 0 {name=l18 lab=CLK}
C {devices/lab_pin.sym} 240 180 0 1 {name=l19 lab=CSX}
C {devices/lab_pin.sym} 240 150 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=Mrstp
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l22 lab=CLK}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l23 lab=DIP}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 450 -150 0 0 {name=Mrstn
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 470 -180 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 430 -150 0 0 {name=l26 lab=CLK}
C {devices/lab_pin.sym} 470 -120 0 1 {name=l27 lab=DIN}
C {devices/lab_pin.sym} 470 -150 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=Mip
L=0.6
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l29 lab=OUTP}
C {devices/lab_pin.sym} 680 0 0 0 {name=l30 lab=DIP}
C {devices/lab_pin.sym} 720 30 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 720 0 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 850 0 0 0 {name=Min
L=0.6
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 870 -30 0 1 {name=l33 lab=OUTN}
C {devices/lab_pin.sym} 830 0 0 0 {name=l34 lab=DIN}
C {devices/lab_pin.sym} 870 30 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 870 0 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -150 0 0 {name=Mlatp
L=0.3
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -180 0 1 {name=l37 lab=TL}
C {devices/lab_pin.sym} 1080 -150 0 0 {name=l38 lab=OUTN}
C {devices/lab_pin.sym} 1120 -120 0 1 {name=l39 lab=OUTP}
C {devices/lab_pin.sym} 1120 -150 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -150 0 0 {name=Mlatn
L=0.3
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1270 -180 0 1 {name=l41 lab=TL}
C {devices/lab_pin.sym} 1230 -150 0 0 {name=l42 lab=OUTP}
C {devices/lab_pin.sym} 1270 -120 0 1 {name=l43 lab=OUTN}
C {devices/lab_pin.sym} 1270 -150 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=Mlanp
L=0.3
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l45 lab=OUTP}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l46 lab=OUTN}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1250 0 0 0 {name=Mlann
L=0.3
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1270 -30 0 1 {name=l49 lab=OUTN}
C {devices/lab_pin.sym} 1230 0 0 0 {name=l50 lab=OUTP}
C {devices/lab_pin.sym} 1270 30 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1270 0 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1175 -300 0 0 {name=Mtail2
L=0.3
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1195 -330 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1155 -300 0 0 {name=l54 lab=CLKB}
C {devices/lab_pin.sym} 1195 -270 0 1 {name=l55 lab=TL}
C {devices/lab_pin.sym} 1195 -300 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -150 0 0 {name=Mckp
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -180 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1480 -150 0 0 {name=l58 lab=CLK}
C {devices/lab_pin.sym} 1520 -120 0 1 {name=l59 lab=CLKB}
C {devices/lab_pin.sym} 1520 -150 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=Mckn
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l61 lab=CLKB}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l62 lab=CLK}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l64 lab=VSS}
C {devices/capa.sym} 0 350 0 0 {name=Cwire_dip
m=1
value=2f
comment="estimate"}
C {devices/lab_pin.sym} 0 320 0 1 {name=l65 lab=DIP}
C {devices/lab_pin.sym} 0 380 0 1 {name=l66 lab=VSS}
C {devices/capa.sym} 100 350 0 0 {name=Cwire_din
m=1
value=2f
comment="estimate"}
C {devices/lab_pin.sym} 100 320 0 1 {name=l67 lab=DIN}
C {devices/lab_pin.sym} 100 380 0 1 {name=l68 lab=VSS}
C {devices/capa.sym} 200 350 0 0 {name=Cwire_cs
m=1
value=1f
comment="estimate"}
C {devices/lab_pin.sym} 200 320 0 1 {name=l69 lab=CS}
C {devices/lab_pin.sym} 200 380 0 1 {name=l70 lab=VSS}
C {devices/capa.sym} 300 350 0 0 {name=Cwire_outp
m=1
value=2f
comment="estimate"}
C {devices/lab_pin.sym} 300 320 0 1 {name=l71 lab=OUTP}
C {devices/lab_pin.sym} 300 380 0 1 {name=l72 lab=VSS}
C {devices/capa.sym} 400 350 0 0 {name=Cwire_outn
m=1
value=2f
comment="estimate"}
C {devices/lab_pin.sym} 400 320 0 1 {name=l73 lab=OUTN}
C {devices/lab_pin.sym} 400 380 0 1 {name=l74 lab=VSS}
C {devices/capa.sym} 500 350 0 0 {name=Cwire_tl
m=1
value=1f
comment="estimate"}
C {devices/lab_pin.sym} 500 320 0 1 {name=l75 lab=TL}
C {devices/lab_pin.sym} 500 380 0 1 {name=l76 lab=VSS}
C {devices/capa.sym} 600 350 0 0 {name=Cwire_clkb
m=1
value=1f
comment="estimate"}
C {devices/lab_pin.sym} 600 320 0 1 {name=l77 lab=CLKB}
C {devices/lab_pin.sym} 600 380 0 1 {name=l78 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 250 0 0 {name=Mstop
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 240 220 0 1 {name=l79 lab=CSX}
C {devices/lab_pin.sym} 200 250 0 0 {name=l80 lab=ND}
C {devices/lab_pin.sym} 240 280 0 1 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 240 250 0 1 {name=l82 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -300 0 0 {name=Mnorp1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -330 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l84 lab=OUTP}
C {devices/lab_pin.sym} 1720 -270 0 1 {name=l85 lab=NX}
C {devices/lab_pin.sym} 1720 -300 0 1 {name=l86 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -150 0 0 {name=Mnorp2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -180 0 1 {name=l87 lab=NX}
C {devices/lab_pin.sym} 1680 -150 0 0 {name=l88 lab=OUTN}
C {devices/lab_pin.sym} 1720 -120 0 1 {name=l89 lab=ND}
C {devices/lab_pin.sym} 1720 -150 0 1 {name=l90 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=Mnorn1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l91 lab=ND}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l92 lab=OUTP}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l94 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1850 0 0 0 {name=Mnorn2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1870 -30 0 1 {name=l95 lab=ND}
C {devices/lab_pin.sym} 1830 0 0 0 {name=l96 lab=OUTN}
C {devices/lab_pin.sym} 1870 30 0 1 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 1870 0 0 1 {name=l98 lab=VSS}
C {devices/capa.sym} 700 350 0 0 {name=Cwire_nd
m=1
value=1f
comment="estimate"}
C {devices/lab_pin.sym} 700 320 0 1 {name=l99 lab=ND}
C {devices/lab_pin.sym} 700 380 0 1 {name=l100 lab=VSS}
