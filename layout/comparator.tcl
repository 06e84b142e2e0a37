# Double-tail comparator, drawn from the kit's device generators

drc off
snap internal
load comparator -silent
box values 0 0 0 0

# devices
proc place {name device x y params} {
    global generated
    if {![info exists generated($device,$params)]} {
        set generated($device,$params) \
            [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$params guard 0]
    }
    getcell $generated($device,$params) child 0 0 parent ${x}um ${y}um
    identify $name
}

# The pair's contacts cover 60 % of each finger. That keeps metal off most of the gate
# edge, which lowers the coupling from DIP, DIN and CS onto the inputs, and still leaves
# room for the three tracks (CS, then DIP and DIN) that run over the pair.
set pair {w 2.5 l 1 nf 2 topc 0 botc 1 diffcov 60 viasrc 60 viadrn 60}

# Input pair A B B A in one diffusion, where neighbours share their source. Two dummy
# fingers at each end put every active finger at least 2.87 um from a diffusion edge,
# which brings the stress effect's offset from about 5 mV to under 1 mV
# (bench/pair_offset.sp holds the drawn distances). The dummies share the pair's end
# source and have gate and other diffusion on VSS. Diffusion on CS slowed the decision
# by 0.3 ns at ss_cold.
place Mdum1   nfet_01v8 -6.45 0 $pair
place Minp1   nfet_01v8 -3.87 0 $pair
place Minn1   nfet_01v8 -1.29 0 $pair
place Minn2   nfet_01v8  1.29 0 $pair
place Minp2   nfet_01v8  3.87 0 $pair
place Mdum2   nfet_01v8  6.45 0 $pair

# tail, stop device and clock inverter pull-down beside the pair
place Mstop   nfet_01v8 -11.1 0.5 {w 1 l 0.15 topc 1 botc 0}
place Mtail1  nfet_01v8 -9.7  0.25 {w 0.42 l 0.7 topc 1 botc 0}
place Mckn    nfet_01v8  9.7  0.2 {w 0.5 l 0.15 topc 1 botc 0}

# intermediate stage, latch pull-downs and NOR pull-downs
place Mnorn1  nfet_01v8 -4.0 4.3 {w 0.42 l 0.15 topc 1 botc 0}
place Mip     nfet_01v8 -2.4 4.3 {w 1 l 0.6 topc 0 botc 1}
place Mlanp   nfet_01v8 -0.8 4.3 {w 0.5 l 0.3 topc 0 botc 1}
place Mlann   nfet_01v8  0.8 4.3 {w 0.5 l 0.3 topc 0 botc 1}
place Min     nfet_01v8  2.4 4.3 {w 1 l 0.6 topc 0 botc 1}
place Mnorn2  nfet_01v8  4.0 4.3 {w 0.42 l 0.15 topc 1 botc 0}

# reset loads, latch, latch tail, NOR pull-ups and clock inverter pull-up
place Mnorp1  pfet_01v8 -3.5 8.6 {w 0.42 l 0.15 topc 0 botc 1}
place Mrstp   pfet_01v8 -2.4 8.6 {w 0.42 l 0.15 topc 1 botc 0}
place Mlatp   pfet_01v8 -1.2 8.6 {w 1 l 0.3 topc 1 botc 0}
place Mtail2  pfet_01v8  0.0 8.6 {w 0.42 l 0.3 topc 1 botc 0}
place Mlatn   pfet_01v8  1.2 8.6 {w 1 l 0.3 topc 1 botc 0}
place Mrstn   pfet_01v8  2.4 8.6 {w 0.42 l 0.15 topc 1 botc 0}
place Mnorp2  pfet_01v8  3.5 8.6 {w 0.42 l 0.15 topc 0 botc 1}
place Mckp    pfet_01v8  4.8 8.6 {w 1 l 0.15 topc 1 botc 0}

# Guard rings on their centre lines. They stay in local interconnect, so first metal
# crosses them freely and meets them only at the mcon taps in the table below.
box -12.2um -4.9um 12.2um 6.1um
sky130::subconn_guard_draw
box -6.0um 7.05um 6.0um 13.2um
sky130::nwell_draw

# wires
array set width {metal1 0.23 metal2 0.2 metal3 0.3}

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc path {layer points} {
    global width
    set half [expr {$width($layer) / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc via {type points} {
    foreach {x y} $points {
        switch $type {
            mcon {
                square mcon $x $y 0.085
                square metal1 $x $y 0.145
            }
            via1 {
                square metal1 $x $y 0.16
                square metal2 $x $y 0.16
                square via1 $x $y 0.13
            }
            via2 {
                square metal2 $x $y 0.19
                square metal3 $x $y 0.19
                square via2 $x $y 0.14
            }
        }
    }
}

# Each entry is a net, a layer and its points: a path, or the centres of vias.
# Above the pair the two sides of the signal path mirror about x = 0, so every route of
# INP, DIP and OUTP has a mirror image of the same length in INN, DIN and OUTN.
#
# The pair itself mirrors onto itself (A B B A), not DIP onto DIN, so the DIP and DIN
# tracks swap lanes at x = -2.58 and x = 2.58. Each net then runs 4.54 um in each lane
# and crosses once in metal3 and once in metal2, which gives both the same capacitance
# to the fingers, CS and VSS. Both tracks span all eight fingers for the same reason,
# and CS below them is drawn as wide as its via pads so that no pad favours either.
# A VSS strip in metal1 and metal2 at y = 1.4 screens the gate ends and the tracks from
# the stage above, ND crosses over the top rather than under the OUTP and OUTN
# crossing, and two VDD stubs at x = -4.58 and 4.58 keep the clock inverter output off
# DIN. The first-stage nodes move the trip point by about 3 mV per fF of imbalance.
set nets {
    INP  metal2 {-13.0 -3.3  3.87 -3.3}
    INN  metal2 {-3.87 -3.8  13.0 -3.8}
    INP  metal1 {-4.88 -1.37  -2.86 -1.37}
    INN  metal1 {-2.30 -1.37  -0.28 -1.37}
    INN  metal1 {0.28 -1.37  2.30 -1.37}
    INP  metal1 {2.86 -1.37  4.88 -1.37}
    INP  metal1 {-3.87 -1.37  -3.87 -3.8}
    INP  metal1 {3.87 -1.37  3.87 -3.8}
    INN  metal1 {-1.29 -1.37  -1.29 -3.8}
    INN  metal1 {1.29 -1.37  1.29 -3.8}
    INP  via1   {-3.87 -3.3  3.87 -3.3}
    INN  via1   {-1.29 -3.8  1.29 -3.8}

    VSS  metal2 {-11.6 -2.8  11.6 -2.8}
    VSS  metal2 {-11.6 -4.3  11.6 -4.3}
    VSS  metal1 {-12.2 -2.8  -11.6 -2.8}
    VSS  metal1 {-12.2 -4.3  -11.6 -4.3}
    VSS  metal1 {12.2 -2.8  11.6 -2.8}
    VSS  metal1 {12.2 -4.3  11.6 -4.3}
    VSS  via1   {-11.6 -2.8  -11.6 -4.3  11.6 -2.8  11.6 -4.3  -6.45 -2.8  6.45 -2.8}
    VSS  mcon   {-12.2 -2.8  -12.2 -4.3  12.2 -2.8  12.2 -4.3}
    VSS  metal1 {-7.74 -1.37  -5.44 -1.37}
    VSS  metal1 {5.44 -1.37  7.74 -1.37}
    VSS  metal1 {-6.45 0  -6.45 -2.8}
    VSS  metal1 {6.45 0  6.45 -2.8}
    VSS  metal1 {-7.74 0  -7.74 -1.37}
    VSS  metal1 {7.74 0  7.74 -1.37}
    VSS  metal1 {-5.8 1.4  -5.8 -1.37}
    VSS  metal1 {5.8 1.4  5.8 -1.37}

    CS   metal2 {-9.205 -0.325  5.16 -0.325}
    CS   metal2 {-9.205 -0.445  5.16 -0.445}
    CS   metal1 {-9.205 0.155  -9.205 -0.385}
    CS   via1   {-5.16 -0.385  -2.58 -0.385  0 -0.385  2.58 -0.385  5.16 -0.385  -9.205 -0.385}
    CSX  metal1 {-10.88 0.05  -10.195 0.05}
    VSS  metal1 {-12.2 0.05  -11.32 0.05}
    VSS  metal1 {12.2 0.05  9.92 0.05}
    VSS  mcon   {-12.2 0.05  12.2 0.05}

    DIP  metal2 {-5.06 0.155  -3.2 0.155}
    DIP  metal2 {-1.96 0.695  2.58 0.695  2.58 0.155  5.06 0.155}
    DIN  metal2 {-5.06 0.695  -2.58 0.695  -2.58 0.155  1.96 0.155}
    DIN  metal2 {3.2 0.695  5.06 0.695}
    DIP  via1   {-3.87 0.155  3.87 0.155}
    DIN  via1   {-1.29 0.155  1.29 0.155}
    DIP  metal3 {-3.2 0.155  -3.2 6.6}
    DIN  metal3 {3.2 0.155  3.2 6.6}
    DIP  metal3 {-3.2 0.425  -1.96 0.425  -1.96 0.695}
    DIN  metal3 {3.2 0.425  1.96 0.425  1.96 0.155}
    DIP  via2   {-3.2 0.155  -1.96 0.695  -3.2 1.85  -3.2 6.6}
    DIN  via2   {3.2 0.695  1.96 0.155  3.2 1.85  3.2 6.6}
    DIP  metal2 {-3.2 1.85  -2.4 1.85}
    DIN  metal2 {3.2 1.85  2.4 1.85}
    DIP  via1   {-2.4 1.85}
    DIN  via1   {2.4 1.85}
    DIP  metal1 {-2.4 3.68  -2.4 1.85}
    DIN  metal1 {2.4 3.68  2.4 1.85}
    DIP  metal2 {-3.2 6.6  -2.62 6.6}
    DIN  metal2 {3.2 6.6  2.62 6.6}
    DIP  via1   {-2.62 6.6}
    DIN  via1   {2.62 6.6}
    DIP  metal1 {-2.62 8.3  -2.62 6.6}
    DIN  metal1 {2.62 8.3  2.62 6.6}

    OUTP metal3 {-1.6 2.4  -1.6 10.95}
    OUTN metal3 {1.6 2.4  1.6 10.95}
    OUTP metal2 {-1.6 2.4  0.8 2.4}
    OUTN metal2 {1.6 2.95  -0.8 2.95}
    OUTP metal1 {0.8 3.93  0.8 2.4}
    OUTN metal1 {-0.8 3.93  -0.8 2.4}
    OUTP via1   {0.8 2.4}
    OUTN via1   {-0.8 2.95}
    OUTP metal2 {-4.0 5.5  -1.6 5.5}
    OUTN metal2 {4.0 5.5  1.6 5.5}
    OUTP metal1 {-1.955 4.9  -1.955 5.5  -2.4 5.5  -1.095 5.5  -1.095 4.6}
    OUTN metal1 {1.955 4.9  1.955 5.5  2.4 5.5  1.095 5.5  1.095 4.6}
    OUTP metal1 {-1.495 8.0  -1.495 5.5}
    OUTN metal1 {1.495 8.0  1.495 5.5}
    OUTP metal1 {-4.0 4.63  -4.0 5.5}
    OUTN metal1 {4.0 4.63  4.0 5.5}
    OUTP metal1 {-3.5 8.25  -3.5 5.5}
    OUTN metal1 {3.5 8.25  3.5 5.5}
    OUTP via1   {-2.4 5.5  -4.0 5.5  -3.5 5.5}
    OUTN via1   {2.4 5.5  4.0 5.5  3.5 5.5}
    OUTP metal2 {-1.6 10.4  1.2 10.4}
    OUTN metal2 {1.6 10.95  -1.2 10.95}
    OUTP metal1 {1.2 9.24  1.2 10.95}
    OUTN metal1 {-1.2 9.24  -1.2 10.95}
    OUTP via1   {1.2 10.4}
    OUTN via1   {-1.2 10.95}
    OUTP via2   {-1.6 2.4  -1.6 5.5  -1.6 10.4}
    OUTN via2   {1.6 2.95  1.6 5.5  1.6 10.95}

    VSS  metal1 {-2.845 4.9  -2.845 6.1}
    VSS  metal1 {-0.505 4.6  -0.505 6.1}
    VSS  metal1 {0.505 4.6  0.505 6.1}
    VSS  metal1 {2.845 4.9  2.845 6.1}
    VSS  mcon   {-2.845 6.1  -0.505 6.1  0.505 6.1  2.845 6.1}
    VSS  metal1 {-4.22 4.0  -4.22 1.4}
    VSS  metal1 {4.22 4.0  4.22 1.4}
    VSS  metal1 {-5.8 1.4  5.8 1.4}
    VSS  metal2 {-5.8 1.4  5.8 1.4}
    VSS  via1   {-4.22 1.4  -0.645 1.4  0.645 1.4  4.22 1.4}

    ND   metal2 {-11.1 3.5  -3.78 3.5}
    ND   metal2 {3.78 3.5  5.4 3.5}
    ND   metal1 {-3.78 4.0  -3.78 3.5}
    ND   metal1 {3.78 4.0  3.78 3.5}
    ND   metal1 {-11.1 1.12  -11.1 3.5}
    ND   via1   {-11.1 3.5  -3.78 3.5  3.78 3.5}
    ND   metal3 {-5.4 3.5  -5.4 12.6}
    ND   metal3 {5.4 3.5  5.4 12.6}
    ND   via2   {-5.4 3.5  -5.4 12.6  5.4 3.5  5.4 12.6}
    ND   metal2 {-5.4 12.6  5.4 12.6}
    ND   via1   {3.72 12.6}
    ND   metal1 {3.72 8.9  3.72 12.6}

    TL   metal2 {-0.905 7.5  0.905 7.5}
    TL   metal1 {-0.905 8.0  -0.905 7.5}
    TL   metal1 {0.905 8.0  0.905 7.5}
    TL   metal1 {-0.295 8.3  -0.295 7.5}
    TL   via1   {-0.905 7.5  0.905 7.5  -0.295 7.5}

    NX   metal2 {-3.28 9.3  3.28 9.3}
    NX   metal1 {-3.28 8.9  -3.28 9.3}
    NX   metal1 {3.28 8.9  3.28 9.3}
    NX   via1   {-3.28 9.3  3.28 9.3}

    VDD  metal1 {-2.18 8.3  -2.18 7.05}
    VDD  metal1 {0.295 8.3  0.295 7.05}
    VDD  metal1 {2.18 8.3  2.18 7.05}
    VDD  metal1 {4.58 8.0  4.58 7.05}
    VDD  metal1 {-3.72 8.9  -3.72 13.2}
    VDD  mcon   {-2.18 7.05  0.295 7.05  2.18 7.05  4.58 7.05  -3.72 13.2}
    VDD  metal1 {-4.58 7.05  -4.58 7.3}
    VDD  mcon   {-4.58 7.05}
    VDD  via1   {-4.58 7.3  4.58 7.3}
    VDD  metal2 {-4.58 7.3  -4.58 6.3}
    VDD  metal2 {4.58 7.3  4.58 6.3}

    CLK  metal2 {-9.7 9.85  9.7 9.85}
    CLK  metal2 {-2.4 11.5  2.4 11.5}
    CLK  metal1 {-2.4 8.95  -2.4 11.5}
    CLK  metal1 {2.4 8.95  2.4 11.5}
    CLK  metal1 {4.8 9.24  4.8 9.85}
    CLK  via1   {-2.4 9.85  2.4 9.85  4.8 9.85  -2.4 11.5  2.4 11.5}
    CLK  metal3 {-9.7 2.0  -9.7 9.85}
    CLK  metal3 {9.7 2.0  9.7 9.85}
    CLK  via2   {-9.7 9.85  9.7 9.85  -9.7 2.0  9.7 2.0}
    CLK  metal2 {-9.7 2.0  -9.7 1.5}
    CLK  metal2 {9.7 2.0  9.7 1.5}
    CLK  via1   {-9.7 1.5  9.7 1.5}
    CLK  metal1 {-9.7 0.58  -9.7 1.5}
    CLK  metal1 {9.7 0.57  9.7 1.5}

    CLKB metal2 {0 12.05  10.4 12.05}
    CLKB metal1 {0 8.95  0 12.05}
    CLKB via1   {0 12.05}
    CLKB metal2 {5.02 6.6  10.4 6.6}
    CLKB metal1 {5.02 8.0  5.02 6.6}
    CLKB via1   {5.02 6.6}
    CLKB metal2 {10.4 -0.6  10.4 12.05}
    CLKB via1   {10.4 -0.6}
    CLKB metal1 {9.48 0.0  9.48 -0.6  10.4 -0.6}
}

foreach {net layer points} $nets {
    if {$layer in {mcon via1 via2}} {
        via $layer $points
    } else {
        path $layer $points
    }
}

# ports
proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}
pin INP  metal2 -12.9 -3.3
pin INN  metal2 12.9 -3.8
pin CLK  metal2 -8.0 9.85
pin OUTP metal3 -1.6 8.0
pin OUTN metal3 1.6 8.0
pin VDD  metal1 0.295 7.7
pin VSS  metal1 -11.7 0.05

select top cell
file mkdir build/layout
gds write build/layout/comparator.gds
quit -noprompt
