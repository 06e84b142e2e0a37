v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 0 -60 0 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 -20 -70 -20 -50 {}
L 4 20 -70 20 -50 {}
L 4 0 50 0 70 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=OUT dir=out}
B 5 77.5 17.5 82.5 22.5 {name=OUTB dir=out}
B 5 -22.5 -72.5 -17.5 -67.5 {name=VCTL dir=inout}
B 5 17.5 -72.5 22.5 -67.5 {name=VIN dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} -40 -45 0 0 0.2 0.2 {}
T {IN} -55 -5 0 0 0.15 0.15 {}
T {OUT} 30 -25 0 0 0.15 0.15 {}
T {OUTB} 25 15 0 0 0.15 0.15 {}
