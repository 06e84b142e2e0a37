# Phase generator: kit cell row on VCTL above, thick-oxide shifters and drivers below
# The first numbers in the tables below were typed out by a one-off script that put the
# devices at a fixed pitch and stacked each net's trunk on the lowest free track. That
# script is not part of the project; the tables here are the source, and changes are made in them.

# coordinates are microns, Magic works in 5 nm units
proc u {v} { return [expr {round($v * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc pad {layer x y wx wy} {
    rect $layer [expr {$x - $wx / 2.0}] [expr {$y - $wy / 2.0}] [expr {$x + $wx / 2.0}] [expr {$y + $wy / 2.0}]
}

# contact stacks; metal pads are stretched on one axis for the via end rules
proc contact {type x y} {
    switch $type {
        pin {
            pad viali $x $y 0.17 0.17
            pad metal1 $x $y 0.26 0.32
            contact cut1 $x $y
        }
        pinh {
            pad viali $x $y 0.17 0.17
            pad metal1 $x $y 0.32 0.26
            contact cut1 $x $y
        }
        gate {
            pad metal1 $x $y 0.32 0.26
            contact cut1 $x $y
        }
        via1 {
            pad metal1 $x $y 0.26 0.32
            contact cut1 $x $y
        }
        cut1 {
            pad via1 $x $y 0.26 0.26
            pad metal2 $x $y 0.26 0.32
        }
        via2 {
            pad metal2 $x $y 0.28 0.37
            pad via2 $x $y 0.28 0.28
            pad metal3 $x $y 0.34 0.34
        }
    }
}

set width(m1) 0.26
set width(m2) 0.16
set width(m3) 0.34
set width(m3v) 0.34
set width(drop) 0.16
set width(v1) 0
set width(v2) 0

# device placement: instance, device, w, l, x, y (ring centre), and the ring bottom
# where it is not the row's
# The supply guard's detector, latch and capacitors close the VIN and VSS groups on the
# right. Its pull-downs on ls_pre and ls_ser sit in the channel over their own latch nets,
# so that those nets gain no long wire, and the guard wire steps up to a second track at
# 72 um to stay clear of OUTP.
# The power-on reset's devices sit in the empty channel over the guard, on straps of
# their own, so that the block keeps its width. The thin keeper and capacitor have a well
# apart from MPORP's, 2.46 um away, so that the thick-oxide marker stays off them.
# PORB's capacitor MPORD is thin as well and sits higher in the channel, over MPORN, with
# its ring 1.97 um clear of the marker and its strap on the VSS bus at the right edge.
set devices {
    {x23_m3 nfet_g5v0d10v5 4 0.5 3.665 4.81}
    {x23_m4 nfet_g5v0d10v5 4 0.5 5.835 4.81}
    {xmpren nfet_g5v0d10v5 1 0.5 8.005 3.31}
    {x23_m1 nfet_01v8 0.65 0.15 12.4 2.955}
    {x23_m2 pfet_01v8 1 0.15 15.18 3.155}
    {x23_m5 pfet_g5v0d10v5 1 0.5 20.235 3.335}
    {x23_m6 pfet_g5v0d10v5 1 0.5 22.405 3.335}
    {x23_m7 pfet_g5v0d10v5 1 0.5 24.575 3.335}
    {x23_m8 pfet_g5v0d10v5 1 0.5 26.745 3.335}
    {xmprep pfet_g5v0d10v5 2 0.5 28.915 3.835}
    {xms1n1 nfet_g5v0d10v5 2 0.5 32.685 3.81}
    {xms1n0 nfet_g5v0d10v5 0.75 0.5 34.855 3.185}
    {x21_m3 nfet_g5v0d10v5 4 0.5 37.025 4.81}
    {x21_m4 nfet_g5v0d10v5 4 0.5 39.195 4.81}
    {xms2n0 nfet_g5v0d10v5 0.75 0.5 41.365 3.185}
    {xms2n1 nfet_g5v0d10v5 2 0.5 43.535 3.81}
    {x21_m1 nfet_01v8 0.65 0.15 47.93 2.955}
    {x21_m2 pfet_01v8 1 0.15 50.71 3.155}
    {xms1p1 pfet_g5v0d10v5 4 0.5 55.765 4.835}
    {xms1p0 pfet_g5v0d10v5 1.5 0.5 57.935 3.585}
    {x21_m5 pfet_g5v0d10v5 1 0.5 60.105 3.335}
    {x21_m6 pfet_g5v0d10v5 1 0.5 62.275 3.335}
    {x21_m7 pfet_g5v0d10v5 1 0.5 64.445 3.335}
    {x21_m8 pfet_g5v0d10v5 1 0.5 66.615 3.335}
    {xms2p0 pfet_g5v0d10v5 1.5 0.5 68.785 3.585}
    {xms2p1 pfet_g5v0d10v5 4 0.5 70.955 4.835}
    {xm1 nfet_g5v0d10v5 1 0.5 74.725 3.31}
    {xm3 nfet_g5v0d10v5 1 0.5 76.895 3.31}
    {xm5 nfet_g5v0d10v5 1 0.5 79.065 3.31}
    {xm2 pfet_g5v0d10v5 2 0.5 82.835 3.835}
    {xm4 pfet_g5v0d10v5 2 0.5 85.005 3.835}
    {xm6 pfet_g5v0d10v5 2 0.5 87.175 3.835}
    {x22_m3 nfet_g5v0d10v5 4 0.5 90.945 4.81}
    {x22_m4 nfet_g5v0d10v5 4 0.5 93.115 4.81}
    {xmparn0 nfet_g5v0d10v5 1 0.5 95.285 3.31}
    {xmparn1 nfet_g5v0d10v5 4 0.5 97.455 4.81}
    {x22_m1 nfet_01v8 0.65 0.15 101.85 2.955}
    {x22_m2 pfet_01v8 1 0.15 104.63 3.155}
    {x22_m5 pfet_g5v0d10v5 1 0.5 109.685 3.335}
    {x22_m6 pfet_g5v0d10v5 1 0.5 111.855 3.335}
    {x22_m7 pfet_g5v0d10v5 1 0.5 114.025 3.335}
    {x22_m8 pfet_g5v0d10v5 1 0.5 116.195 3.335}
    {xmparp0 pfet_g5v0d10v5 2 0.5 118.365 3.835}
    {xmparp1 pfet_g5v0d10v5 8 0.5 120.535 6.835}
    {xmgd pfet_g5v0d10v5 0.42 4 124.455 3.045}
    {xmgs pfet_g5v0d10v5 0.42 4 130.125 3.045}
    {xmgpq pfet_g5v0d10v5 0.42 4 135.795 3.045}
    {xmgpp pfet_g5v0d10v5 1 0.5 139.715 3.335}
    {xmgcp pfet_g5v0d10v5 4 4 143.635 4.835}
    {xmgn nfet_g5v0d10v5 1 0.5 149.155 3.31}
    {xmgnq nfet_g5v0d10v5 1 0.5 151.325 3.31}
    {xmgnp nfet_g5v0d10v5 4 0.5 153.495 4.81}
    {xmgpar nfet_g5v0d10v5 0.42 0.5 155.665 3.02}
    {xmgcq nfet_g5v0d10v5 2 2 158.585 3.81}
    {xmgpre nfet_g5v0d10v5 0.42 0.5 10.5 13.02 12}
    {xmgser nfet_g5v0d10v5 0.42 0.5 45.7 13.02 12}
    {xmpork pfet_01v8_hvt 0.42 4 145.59 21.865 21}
    {xmporc pfet_01v8 1 1 149.52 22.155 21}
    {xmporp pfet_g5v0d10v5 1 0.5 155.0 22.335 21}
    {xmporn nfet_g5v0d10v5 1 0.5 159.3 22.31 21}
    {xmpord nfet_01v8 2 2 159.3 27.63 26}
}

# cell row: instance, cell, x
set row {
    {tap1 sky130_fd_sc_hd__tapvpwrvgnd_1 4.14}
    {x1 sky130_fd_sc_hd__dlxtn_1 4.6}
    {fill1 sky130_fd_sc_hd__fill_2 10.12}
    {x2 sky130_fd_sc_hd__dlxtn_1 11.04}
    {fill2 sky130_fd_sc_hd__fill_2 16.56}
    {x3 sky130_fd_sc_hd__dlxtn_1 17.48}
    {fill3 sky130_fd_sc_hd__fill_2 23}
    {x9 sky130_fd_sc_hd__and2b_1 23.92}
    {tap2 sky130_fd_sc_hd__tapvpwrvgnd_1 26.68}
    {x4 sky130_fd_sc_hd__and2_2 27.14}
    {fill4 sky130_fd_sc_hd__fill_2 29.9}
    {x5 sky130_fd_sc_hd__or2b_1 30.82}
    {fill5 sky130_fd_sc_hd__fill_2 33.58}
    {x6 sky130_fd_sc_hd__nor2_1 34.5}
    {fill6 sky130_fd_sc_hd__fill_2 35.88}
    {x7 sky130_fd_sc_hd__nor2_1 36.8}
    {fill7 sky130_fd_sc_hd__fill_2 38.18}
    {x8 sky130_fd_sc_hd__and3_1 39.1}
    {tap3 sky130_fd_sc_hd__tapvpwrvgnd_1 41.4}
    {x13 sky130_fd_sc_hd__and2b_1 41.86}
    {fill8 sky130_fd_sc_hd__fill_2 44.62}
    {x14 sky130_fd_sc_hd__nor3_1 45.54}
    {fill9 sky130_fd_sc_hd__fill_1 47.38}
    {x20 sky130_fd_sc_hd__and2_1 47.84}
    {fill10 sky130_fd_sc_hd__fill_2 50.14}
    {x15 sky130_fd_sc_hd__nor2_1 51.06}
    {tap4 sky130_fd_sc_hd__tapvpwrvgnd_1 52.44}
    {xdb1 sky130_fd_sc_hd__clkdlybuf4s50_1 52.9}
    {fill11 sky130_fd_sc_hd__fill_2 56.58}
    {xdb2 sky130_fd_sc_hd__clkdlybuf4s50_1 57.5}
    {fill12 sky130_fd_sc_hd__fill_2 61.18}
    {xdb3 sky130_fd_sc_hd__and2_1 62.1}
    {tap5 sky130_fd_sc_hd__tapvpwrvgnd_1 64.4}
    {fill13 sky130_fd_sc_hd__fill_8 64.86}
    {fill14 sky130_fd_sc_hd__fill_8 68.54}
    {tap6 sky130_fd_sc_hd__tapvpwrvgnd_1 72.22}
    {x18 sky130_fd_sc_hd__nor2_1 72.68}
    {fill15 sky130_fd_sc_hd__fill_2 74.06}
    {x19 sky130_fd_sc_hd__nor3_1 74.98}
    {fill16 sky130_fd_sc_hd__fill_1 76.82}
    {x12 sky130_fd_sc_hd__and4_1 77.28}
    {fill17 sky130_fd_sc_hd__fill_2 80.5}
    {x16 sky130_fd_sc_hd__and4b_1 81.42}
    {fill18 sky130_fd_sc_hd__fill_2 85.1}
    {x17 sky130_fd_sc_hd__and2b_1 86.02}
    {tap7 sky130_fd_sc_hd__tapvpwrvgnd_1 88.78}
    {x10 sky130_fd_sc_hd__and2b_1 89.24}
    {fill19 sky130_fd_sc_hd__fill_2 92.0}
    {x11 sky130_fd_sc_hd__and2b_1 92.92}
    {fill20 sky130_fd_sc_hd__fill_2 95.68}
    {tap8 sky130_fd_sc_hd__tapvpwrvgnd_1 96.6}
    {xda1 sky130_fd_sc_hd__clkdlybuf4s50_1 97.06}
    {fill21 sky130_fd_sc_hd__fill_2 100.74}
    {xda2 sky130_fd_sc_hd__clkdlybuf4s50_1 101.66}
    {fill22 sky130_fd_sc_hd__fill_2 105.34}
    {xda3 sky130_fd_sc_hd__and2_1 106.26}
    {fill23 sky130_fd_sc_hd__fill_8 108.56}
    {fill24 sky130_fd_sc_hd__fill_2 112.24}
    {xpor2 sky130_fd_sc_hd__inv_1 113.16}
    {xpor1 sky130_fd_sc_hd__inv_1 114.54}
    {tap9 sky130_fd_sc_hd__tapvpwrvgnd_1 115.92}
}

# nets, each a trunk {net m3 x1 x2 y} with branches {net m2 x y_pin y_trunk contact},
# a few drain bridges and straps {net m1 x1 x2 y}, drops to the bottom edge {net m3v x y1 y2},
# source drops between two first-metal straps {net drop x y1 y2} and lone vias {net v1 x y} and {net v2 x y}
# Device nets run on low tracks over their own cluster, two channel pitches apart.
# Of the two nets on a device's gate and drain one takes a low track, because their
# side-by-side branches were most of the load. Neighbouring trunks are chosen to switch
# the same way where possible, so that their coupling draws little charge. SER runs
# along the bottom edge over the supply buses instead, away from SERB and ds2_0, which
# switch against it.
set wires {
    {x23_x1 m3 20.46 22.18 7.8}
    {x23_x1 m2 20.63 3.155 7.8 via1}
    {x23_x1 m2 22.01 3.155 7.8 via1}
    {x23_x2 m3 24.8 26.52 7.8}
    {x23_x2 m2 24.97 3.155 7.8 via1}
    {x23_x2 m2 26.35 3.155 7.8 via1}
    {ls_preb m3 3.89 29.085 9.4}
    {ls_preb m2 4.06 4.655 9.4 via1}
    {ls_preb m2 8.005 3.93 9.4 gate}
    {ls_preb m2 22.8 3.155 9.4 via1}
    {ls_preb m2 26.745 3.975 9.4 gate}
    {ls_preb m2 28.915 4.975 9.4 gate}
    {ls_pre m3 6.06 27.31 11.0}
    {ls_pre m2 6.23 4.655 11.0 via1}
    {ls_pre m2 22.405 3.975 11.0 gate}
    {ls_pre m2 27.14 3.155 11.0 via1}
    {x23_inb m3 5.665 24.745 12.6}
    {x23_inb m2 5.835 6.93 12.6 gate}
    {x23_inb m1 12.505 13.04 2.8}
    {x23_inb m2 13.04 2.8 12.6 via1}
    {x23_inb m1 15.285 15.82 2.975}
    {x23_inb m2 15.82 2.975 12.6 via1}
    {x23_inb m2 24.575 3.975 12.6 gate}
    {pre_cmd m3 3.495 26.66 14.2}
    {pre_cmd m2 3.665 6.93 14.2 gate}
    {pre_cmd m2 12.4 3.4 14.2 gate}
    {pre_cmd m2 15.18 3.795 14.2 gate}
    {pre_cmd m2 20.235 3.975 14.2 gate}
    {pre_cmd m2 26.49 35.27 14.2 pin}
    {PREH m3 8.23 29.48 15.8}
    {PREH m2 8.4 3.155 15.8 via1}
    {PREH m2 29.31 3.655 15.8 via1}

    {ds1_0 m3 32.515 58.5 7.8}
    {ds1_0 m2 32.685 4.93 7.8 gate}
    {ds1_0 m2 35.25 3.03 7.8 via1}
    {ds1_0 m2 55.765 6.975 7.8 gate}
    {ds1_0 m2 58.33 3.405 7.8 via1}
    {x21_x1 m3 60.33 62.05 7.8}
    {x21_x1 m2 60.5 3.155 7.8 via1}
    {x21_x1 m2 61.88 3.155 7.8 via1}
    {x21_x2 m3 64.67 66.39 7.8}
    {x21_x2 m2 64.84 3.155 7.8 via1}
    {x21_x2 m2 66.22 3.155 7.8 via1}
    {ls_ser m3 39.42 68.955 9.4}
    {ls_ser m2 39.59 4.655 9.4 via1}
    {ls_ser m2 41.365 3.68 9.4 gate}
    {ls_ser m2 62.275 3.975 9.4 gate}
    {ls_ser m2 67.01 3.155 9.4 via1}
    {ls_ser m2 68.785 4.475 9.4 gate}
    {ser_go m3 36.855 60.275 11.0}
    {ser_go m2 37.025 6.93 11.0 gate}
    {ser_go m2 47.93 3.4 11.0 gate}
    {ser_go m2 49.93 35.27 11.0 pin}
    {ser_go m2 50.71 3.795 11.0 gate}
    {ser_go m2 60.105 3.975 11.0 gate}
    {ds2_0 m3 41.59 71.125 12.6}
    {ds2_0 m2 41.76 3.03 12.6 via1}
    {ds2_0 m2 43.535 4.93 12.6 gate}
    {ds2_0 m2 69.18 3.405 12.6 via1}
    {ds2_0 m2 70.955 6.975 12.6 gate}
    {ls_serb m3 34.685 66.785 14.2}
    {ls_serb m2 34.855 3.68 14.2 gate}
    {ls_serb m2 37.42 4.655 14.2 via1}
    {ls_serb m2 57.935 4.475 14.2 gate}
    {ls_serb m2 62.67 3.155 14.2 via1}
    {ls_serb m2 66.615 3.975 14.2 gate}
    {x21_inb m3 39.025 64.615 15.8}
    {x21_inb m2 39.195 6.93 15.8 gate}
    {x21_inb m1 48.035 48.57 2.8}
    {x21_inb m2 48.57 2.8 15.8 via1}
    {x21_inb m1 50.815 51.35 2.975}
    {x21_inb m2 51.35 2.975 15.8 via1}
    {x21_inb m2 64.445 3.975 15.8 gate}
    {SERB m3 32.91 83.005 17.4}
    {SERB m2 33.08 3.655 17.4 via1}
    {SERB m2 56.16 4.655 17.4 via1}
    {SERB m2 74.725 3.93 17.4 gate}
    {SERB m2 82.835 4.975 17.4 gate}
    {SER m3 43.76 85.175 -0.68}
    {SER m2 43.93 3.655 4.255 via1}
    {SER m2 71.35 4.655 5.255 via1}
    {SER m3v 71.35 -0.68 5.255}
    {SER m2 76.895 3.93 4.53 gate}
    {SER m3v 76.895 -0.68 4.53}
    {SER m2 85.005 4.975 5.575 gate}
    {SER m3v 85.005 -0.68 5.575}

    {fb_s1 m3 74.95 83.4 7.8}
    {fb_s1 m2 75.12 3.155 7.8 via1}
    {fb_s1 m2 83.23 3.655 7.8 via1}
    {fb_s1 m2 80.6 7.8 22.2 via2}
    {fb_s1 m3 80.43 94.92 22.2}
    {fb_s1 m2 89.535 35.27 22.2 pin}
    {fb_s1 m2 94.75 35.87 22.2 pin}
    {fb_s2 m3 77.12 85.57 9.4}
    {fb_s2 m2 77.29 3.155 9.4 via1}
    {fb_s2 m2 85.4 3.655 9.4 via1}
    {fb_s2 m2 81.7 9.4 23.07 via2}
    {fb_s2 m3 81.53 93.385 23.07}
    {fb_s2 m2 91.07 35.87 23.07 pin}
    {fb_s2 m2 93.215 35.27 23.07 pin}
    {fb_par m3 79.29 87.74 11.0}
    {fb_par m2 79.46 3.155 11.0 via1}
    {fb_par m2 87.57 3.655 11.0 via1}
    {fb_par m2 86.315 35.27 11.0 pin}
    {fb_par m3 83.905 106.83 23.87}
    {fb_par m2 84.075 35.07 23.87 pin}
    {fb_par m2 86.315 35.27 23.87 pin}
    {fb_par m2 97.37 35.25 23.87 pin}
    {fb_par m2 106.66 35.27 23.87 pin}
    {PAR m3 78.895 121.1 14.2}
    {PAR m2 79.065 3.93 14.2 gate}
    {PAR m2 87.175 4.975 14.2 gate}
    {PAR m2 97.85 4.655 14.2 via1}
    {PAR m2 120.93 6.655 14.2 via1}
    {par_cmd m3 73.2 109.855 19.0}
    {par_cmd m2 73.37 35.27 19.0 pin}
    {par_cmd m2 90.945 6.93 19.0 gate}
    {par_cmd m2 101.85 3.4 19.0 gate}
    {par_cmd m2 104.63 3.795 19.0 gate}
    {par_cmd m2 109.685 3.975 19.0 gate}
    {par_cmd m3 73.2 75.41 32.67}
    {par_cmd m2 73.37 35.27 32.67 pin}
    {par_cmd m2 75.24 35.27 32.67 pin}

    {x22_x1 m3 109.91 111.63 7.8}
    {x22_x1 m2 110.08 3.155 7.8 via1}
    {x22_x1 m2 111.46 3.155 7.8 via1}
    {x22_x2 m3 114.25 115.97 7.8}
    {x22_x2 m2 114.42 3.155 7.8 via1}
    {x22_x2 m2 115.8 3.155 7.8 via1}
    {dpar_0 m3 95.51 120.705 9.4}
    {dpar_0 m2 95.68 3.155 9.4 via1}
    {dpar_0 m2 97.455 6.93 9.4 gate}
    {dpar_0 m2 118.76 3.655 9.4 via1}
    {dpar_0 m2 120.535 10.975 9.4 gate}
    {ls_parb m3 91.17 156.23 11.0}
    {ls_parb m2 91.34 4.655 11.0 via1}
    {ls_parb m2 112.25 3.155 11.0 via1}
    {ls_parb m2 116.195 3.975 11.0 gate}
    {ls_parb m2 156.06 2.865 11.0 via1}
    {x22_inb m3 92.945 114.195 12.6}
    {x22_inb m2 93.115 6.93 12.6 gate}
    {x22_inb m1 101.955 102.49 2.8}
    {x22_inb m2 102.49 2.8 12.6 via1}
    {x22_inb m1 104.735 105.27 2.975}
    {x22_inb m2 105.27 2.975 12.6 via1}
    {x22_inb m2 114.025 3.975 12.6 gate}
    {ls_par m3 93.34 118.535 15.8}
    {ls_par m2 93.51 4.655 15.8 via1}
    {ls_par m2 95.285 3.93 15.8 gate}
    {ls_par m2 111.855 3.975 15.8 gate}
    {ls_par m2 116.59 3.155 15.8 via1}
    {ls_par m2 118.365 4.975 15.8 gate}

    {guard_a m3 124.285 128.15 7.8}
    {guard_a m2 124.455 3.395 7.8 gate}
    {guard_a m2 126.6 2.865 7.8 via1}
    {guard_a m2 127.98 2.865 7.8 via1}
    {VCTL m3 129.955 153.665 9.4}
    {VCTL m2 130.125 3.395 9.4 gate}
    {VCTL m2 149.155 3.93 9.4 gate}
    {VCTL m2 153.495 6.93 9.4 gate}
    {VCTL v2 133.9 -0.6}
    {VCTL m3v 133.9 -0.6 9.4}
    {guard_sense m3 132.1 151.495 12.6}
    {guard_sense m2 132.27 2.865 12.6 via1}
    {guard_sense m2 149.55 3.155 12.6 via1}
    {guard_sense m2 151.325 3.93 12.6 gate}
    {guard_b m3 137.77 159.47 14.2}
    {guard_b m2 137.94 2.865 14.2 via1}
    {guard_b m2 139.715 3.975 14.2 gate}
    {guard_b m2 151.72 3.155 14.2 via1}
    {guard_b m2 158.585 4.93 14.2 gate}
    {guard_b m2 155.0 22.975 14.2 gate}
    {guard_b m2 159.3 22.93 14.2 gate}
    {guard m3 10.33 72.5 19.0}
    {guard m2 10.5 13.35 19.0 gate}
    {guard m2 45.7 13.35 19.0 gate}
    {guard m2 72.3 19.0 19.8 via2}
    {guard m3 72.13 155.835 19.8}
    {guard m2 135.795 3.395 19.8 gate}
    {guard m2 140.11 3.155 19.8 via1}
    {guard m2 143.635 6.975 19.8 gate}
    {guard m2 153.89 4.655 19.8 via1}
    {guard m2 155.665 3.35 19.8 gate}
    {ls_pre m2 10.895 12.865 11.0 via1}
    {ls_ser m2 46.095 12.865 9.4 via1}
    {VSS m1 9.3 11.7 12}
    {VSS drop 9.6 12 2}
    {VSS m1 44.5 46.9 12}
    {VSS drop 44.8 12 2}

    {OUTP m3 0 38.09 20.6}
    {OUTP m2 37.92 35.27 20.6 pin}
    {OUTN m3 0 40.22 22.1}
    {OUTN m2 32.02 36.24 22.1 pinh}
    {OUTN m2 40.05 36.28 22.1 pinh}
    {PRE m3 0 19.25 23.6}
    {PRE m2 19.08 35.19 23.6 pin}
    {prel m3 22.66 25.92 23.6}
    {prel m2 22.83 35.27 23.6 pin}
    {prel m2 25.75 35.87 23.6 pin}
    {RUN m3 0 12.81 25.1}
    {RUN m2 12.64 35.19 25.1 pin}
    {runl m3 16.22 39.63 25.1}
    {runl m2 16.39 35.27 25.1 pin}
    {runl m2 39.46 34.9 25.1 pin}
    {CKE m3 0 6.37 26.6}
    {CKE m2 6.2 35.19 26.6 pin}
    {ckel m3 9.78 31.25 26.6}
    {ckel m2 9.95 35.27 26.6 pin}
    {ckel m2 28.31 35.27 26.6 pin}
    {ckel m2 31.08 35.27 26.6 pin}
    {dec_clear m3 33.24 35.79 26.6}
    {dec_clear m2 33.41 35.2 26.6 pin}
    {dec_clear m2 35.62 35.27 26.6 pin}
    {DEC m3 0 37.23 28.1}
    {DEC m2 24.215 35.27 28.1 pin}
    {DEC m2 35.19 35.27 28.1 pin}
    {DEC m2 37.06 35.27 28.1 pin}
    {CCLK m3 0 40.66 29.6}
    {CCLK m2 29.23 35.27 29.6 pin}
    {CCLK m2 40.49 35.07 29.6 pin}
    {CLK m3 0 27.71 31.07}
    {CLK m2 4.805 35.27 31.07 pin}
    {CLK m2 11.245 35.27 31.07 pin}
    {CLK m2 17.69 35.27 31.07 pin}
    {CLK m2 27.54 35.27 31.07 pin}
    {decb m3 34.59 37.66 31.07}
    {decb m2 34.76 35.27 31.07 pin}
    {decb m2 37.49 35.27 31.07 pin}

    {fb_par_d1 m3 100.36 102.14 25.47}
    {fb_par_d1 m2 100.53 35.27 25.47 pin}
    {fb_par_d1 m2 101.97 35.25 25.47 pin}
    {fb_par_d2 m3 104.96 107.595 25.47}
    {fb_par_d2 m2 105.13 35.27 25.47 pin}
    {fb_par_d2 m2 107.425 35.27 25.47 pin}
    {fb_par_late m3 78.675 108.52 32.67}
    {fb_par_late m2 78.845 34.97 32.67 pin}
    {fb_par_late m2 108.35 35.27 32.67 pin}
    {par_clear m3 73.63 88.76 30.27}
    {par_clear m2 73.8 35.27 30.27 pin}
    {par_clear m2 88.59 35.27 30.27 pin}
    {par_cmdb m3 48.835 78.51 27.07}
    {par_cmdb m2 49.005 35.27 27.07 pin}
    {par_cmdb m2 72.94 35.27 27.07 pin}
    {par_cmdb m2 76.135 35.65 27.07 pin}
    {par_cmdb m2 78.34 34.97 27.07 pin}
    {par_set m3 76.43 85.1 31.87}
    {par_set m2 76.6 35.27 31.87 pin}
    {par_set m2 84.93 35.22 31.87 pin}
    {req m3 41.06 88.02 26.27}
    {req m2 41.23 35.27 26.27 pin}
    {req m2 42.155 35.27 26.27 pin}
    {req m2 77.485 35.47 26.27 pin}
    {req m2 81.69 35.37 26.27 pin}
    {req m2 87.85 35.87 26.27 pin}
    {ser_clear m3 44.26 47.33 27.07}
    {ser_clear m2 44.43 35.27 27.07 pin}
    {ser_clear m2 47.16 35.27 27.07 pin}
    {ser_cmd m3 46.525 51.49 28.67}
    {ser_cmd m2 46.695 35.65 28.67 pin}
    {ser_cmd m2 48.24 35.27 28.67 pin}
    {ser_cmd m2 51.32 35.27 28.67 pin}
    {ser_cmdb m3 45.63 83.25 27.87}
    {ser_cmdb m2 45.8 35.27 27.87 pin}
    {ser_cmdb m2 51.75 35.27 27.87 pin}
    {ser_cmdb m2 83.08 35.07 27.87 pin}
    {ser_off m3 53.04 91.98 28.67}
    {ser_off m2 53.21 35.25 28.67 pin}
    {ser_off m2 62.5 35.27 28.67 pin}
    {ser_off m2 79.315 34.97 28.67 pin}
    {ser_off m2 91.81 35.27 28.67 pin}
    {ser_off_d1 m3 56.2 57.98 30.27}
    {ser_off_d1 m2 56.37 35.27 30.27 pin}
    {ser_off_d1 m2 57.81 35.25 30.27 pin}
    {ser_off_d2 m3 60.8 63.435 30.27}
    {ser_off_d2 m2 60.97 35.27 30.27 pin}
    {ser_off_d2 m2 63.265 35.27 30.27 pin}
    {ser_off_late m3 64.02 83.75 31.07}
    {ser_off_late m2 64.19 35.27 31.07 pin}
    {ser_off_late m2 83.58 35.07 31.07 pin}
    {ser_on m3 43.52 95.655 24.67}
    {ser_on m2 43.69 35.87 24.67 pin}
    {ser_on m2 95.485 35.27 24.67 pin}
    {ser_set m3 52.01 80.455 29.47}
    {ser_set m2 52.18 35.27 29.47 pin}
    {ser_set m2 80.285 35.47 29.47 pin}

    {por_sense m3 114.855 159.865 25.0}
    {por_sense m2 115.025 35.27 25.0 pin}
    {por_sense m2 147.735 21.685 25.0 via1}
    {por_sense m2 149.52 22.795 25.0 gate}
    {por_sense m2 155.395 22.155 25.0 via1}
    {por_sense m2 159.695 22.155 25.0 via1}
    {PORB m3 0 159.47 33.47}
    {PORB m2 113.645 35.27 33.47 pin}
    {PORB m2 115.475 35.65 33.47 pin}
    {PORB m2 145.59 22.215 33.47 gate}
    {PORB m2 159.3 28.75 33.47 gate}
    {por m3 46.11 114.265 21.0}
    {por m2 46.28 35.27 21.0 pin}
    {por m2 75.72 35.27 21.0 pin}
    {por m2 114.095 35.27 21.0 pin}
    {VCTL m1 142.79 156.21 21.0}
    {VCTL m2 146.6 21.0 9.4 via1}
    {VSS m1 158.09 162.02 21.0}
    {VSS v1 161.89 21.0}
    {VSS m1 157.5 162.02 26.0}
    {VSS v1 161.89 26.0}
}

# supply straps on the ring bottoms: net, x1, x2
set straps {
    {VSS 2.6 13.19}
    {VCTL 14.39 15.97}
    {VIN 19.17 29.98}
    {VSS 31.62 48.72}
    {VCTL 49.92 51.5}
    {VIN 54.7 72.02}
    {VSS 73.66 80.13}
    {VCTL 81.77 88.24}
    {VSS 89.88 102.64}
    {VCTL 103.84 105.42}
    {VIN 108.62 146.5}
    {VSS 147.6 160.3}
}

# straps down to their buses: net, x, y
set stubs {
    {VSS 8.095 1}
    {VCTL 15.38 -0.6}
    {VIN 24.775 0.2}
    {VSS 40.37 1}
    {VCTL 50.91 -0.6}
    {VIN 63.56 0.2}
    {VSS 77.095 1}
    {VCTL 85.205 -0.6}
    {VSS 96.46 1}
    {VCTL 104.83 -0.6}
    {VIN 115.31 0.2}
    {VSS 154.6 1}
}

# sources tied to their strap: net, x1, y1, x2, y2
set sources {
    {VSS 3.155 2 3.385 2.655}
    {VSS 5.325 2 5.555 2.655}
    {VSS 7.495 2 7.725 2.655}
    {VSS 12.065 2 12.295 2.475}
    {VCTL 14.845 2 15.075 2.475}
    {VIN 19.725 2 19.955 2.655}
    {VIN 24.065 2 24.295 2.655}
    {VIN 28.405 2 28.635 2.655}
    {VSS 32.175 2 32.405 2.655}
    {VSS 34.345 2 34.575 2.655}
    {VSS 36.515 2 36.745 2.655}
    {VSS 38.685 2 38.915 2.655}
    {VSS 40.855 2 41.085 2.655}
    {VSS 43.025 2 43.255 2.655}
    {VSS 47.595 2 47.825 2.475}
    {VCTL 50.375 2 50.605 2.475}
    {VIN 55.255 2 55.485 2.655}
    {VIN 57.425 2 57.655 2.655}
    {VIN 59.595 2 59.825 2.655}
    {VIN 63.935 2 64.165 2.655}
    {VIN 68.275 2 68.505 2.655}
    {VIN 70.445 2 70.675 2.655}
    {VSS 74.215 2 74.445 2.655}
    {VSS 76.385 2 76.615 2.655}
    {VSS 78.555 2 78.785 2.655}
    {VCTL 82.325 2 82.555 2.655}
    {VCTL 84.495 2 84.725 2.655}
    {VCTL 86.665 2 86.895 2.655}
    {VSS 90.435 2 90.665 2.655}
    {VSS 92.605 2 92.835 2.655}
    {VSS 94.775 2 95.005 2.655}
    {VSS 96.945 2 97.175 2.655}
    {VSS 101.515 2 101.745 2.475}
    {VCTL 104.295 2 104.525 2.475}
    {VIN 109.175 2 109.405 2.655}
    {VIN 113.515 2 113.745 2.655}
    {VIN 117.855 2 118.085 2.655}
    {VIN 120.025 2 120.255 2.655}
    {VIN 122.195 2 122.425 2.655}
    {VIN 133.535 2 133.765 2.655}
    {VIN 139.205 2 139.435 2.655}
    {VIN 141.375 2 141.605 2.655}
    {VIN 145.665 2 145.895 2.655}
    {VSS 148.645 2 148.875 2.655}
    {VSS 150.815 2 151.045 2.655}
    {VSS 152.985 2 153.215 2.655}
    {VSS 155.155 2 155.385 2.655}
    {VSS 157.325 2 157.555 2.655}
    {VSS 159.615 2 159.845 2.655}
    {VSS 9.99 12 10.22 12.655}
    {VSS 45.19 12 45.42 12.655}
    {VCTL 143.33 21 143.56 21.475}
    {VCTL 148.76 21 148.99 21.475}
    {VCTL 150.05 21 150.28 21.475}
    {VCTL 154.49 21 154.72 21.655}
    {VSS 158.79 21 159.02 21.655}
    {VSS 158.04 26 158.27 26.475}
    {VSS 160.33 26 160.56 26.475}
}

# floorplan
set vin_wells {{18.695 1.525 30.455 6.145} {54.225 1.525 72.495 8.145} {108.145 1.525 146.925 12.145}}
set ring_bottom 2
set row_y 34.07
set row_left 4.14
set row_right 116.38
set right 162.69
set trunks [dict create CLK 31.07 CKE 26.6 RUN 25.1 PRE 23.6 OUTP 20.6 OUTN 22.1 DEC 28.1 CCLK 29.6 PORB 33.47 ser_go 11.0 ls_ser 9.4 ser_cmd 28.67 par_cmd 19.0]
# outputs leave by the bottom edge: net, x and y of a via on the driver's drain branch
set bottom_ports {
    {SER 43.93 4.255}
    {SERB 33.08 4.255}
    {PAR 97.85 5.255}
    {PREH 29.31 4.255}
}
set probe_x [dict create ser_go 36.855 ls_ser 39.42 ser_cmd 46.525 par_cmd 73.2]

load phase_gen -silent
box values 0 0 0 0

# devices from the kit generators, guard ring contacts on top and bottom only,
# so that neighbouring rings can share their side bars
foreach entry $devices {
    lassign $entry name device w l x y
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device w $w l $l nf 1 botc 0 glc 0 grc 0]
    load phase_gen
    box values 0 0 0 0
    getcell $cell child 0 0 parent [u $x] [u $y]
    identify $name
}

foreach entry $row {
    lassign $entry name cell x
    box values 0 0 0 0
    getcell $cell child 0 0 parent [u $x] [u $row_y]
    identify $name
}

# one n-well over each VIN group, so that wells of unequal height leave no narrow gaps
foreach well $vin_wells {
    rect nwell {*}$well
}

# sources to the supply straps on the ring bottoms
foreach entry $sources {
    lassign $entry net x1 y1 x2 y2
    rect metal1 $x1 $y1 $x2 $y2
}
foreach entry $straps {
    lassign $entry net x1 x2
    rect metal1 $x1 [expr {$ring_bottom - 0.2}] $x2 [expr {$ring_bottom + 0.2}]
}
foreach entry $devices {
    lassign $entry name device w l x y bottom
    if {$bottom eq ""} {
        set bottom $ring_bottom
    }
    pad viali $x $bottom 0.17 0.17
}

# supply buses under the device row, VSS up the right edge and VCTL up the left
set buses [list [list VSS 1.6 [expr {$right - 0.5}] 1.0] [list VIN 1.6 [expr {$right - 1.6}] 0.2] \
    [list VCTL 0.55 [expr {$right - 1.6}] -0.6]]
foreach entry $buses {
    lassign $entry net x1 x2 y
    rect metal2 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}
foreach entry $stubs {
    lassign $entry net x y
    rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $ring_bottom
    contact via1 $x $y
}

set vpwr [expr {$row_y + 2.72}]
rect metal2 [expr {$right - 1.05}] 0.75 [expr {$right - 0.55}] $row_y
rect metal1 [expr {$row_right - 0.2}] [expr {$row_y - 0.24}] [expr {$right - 0.55}] [expr {$row_y + 0.24}]
contact via1 [expr {$right - 0.8}] $row_y
rect metal2 0.55 -0.85 1.05 $vpwr
rect metal1 0.55 [expr {$vpwr - 0.24}] [expr {$row_left + 0.2}] [expr {$vpwr + 0.24}]
contact via1 0.8 $vpwr

# nets
foreach entry $wires {
    set net [lindex $entry 0]
    set kind [lindex $entry 1]
    set w $width($kind)
    switch $kind {
        m3 {
            lassign $entry net kind x1 x2 y
            rect metal3 $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]
        }
        m2 {
            lassign $entry net kind x y1 y2 type
            rect metal2 [expr {$x - $w / 2}] [expr {min($y1, $y2)}] [expr {$x + $w / 2}] [expr {max($y1, $y2)}]
            contact $type $x $y1
            contact via2 $x $y2
        }
        m1 {
            lassign $entry net kind x1 x2 y
            rect metal1 $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]
        }
        m3v {
            lassign $entry net kind x y1 y2
            rect metal3 [expr {$x - $w / 2}] [expr {min($y1, $y2)}] [expr {$x + $w / 2}] [expr {max($y1, $y2)}]
        }
        drop {
            lassign $entry net kind x y1 y2
            rect metal2 [expr {$x - $w / 2}] [expr {min($y1, $y2)}] [expr {$x + $w / 2}] [expr {max($y1, $y2)}]
            contact via1 $x $y1
            contact via1 $x $y2
        }
        v1 {
            lassign $entry net kind x y
            contact via1 $x $y
        }
        v2 {
            lassign $entry net kind x y
            contact via2 $x $y
        }
    }
}

# ports on the edges, in the order of the schematic
proc port_label {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}
set index 1
foreach net {CLK CKE RUN PRE OUTP OUTN DEC CCLK} {
    set y [dict get $trunks $net]
    port_label $net $index metal3 0 [expr {$y - 0.17}] 0.34 [expr {$y + 0.17}]
    incr index
}
foreach entry $bottom_ports {
    lassign $entry net x y
    contact via2 $x $y
    rect metal3 [expr {$x - 0.17}] -0.85 [expr {$x + 0.17}] $y
    port_label $net $index metal3 [expr {$x - 0.17}] -0.85 [expr {$x + 0.17}] -0.51
    incr index
}
set y [dict get $trunks PORB]
port_label PORB $index metal3 0 [expr {$y - 0.17}] 0.34 [expr {$y + 0.17}]
incr index
port_label VCTL $index metal2 0.55 [expr {$vpwr - 1.0}] 1.05 [expr {$vpwr - 0.5}]
port_label VIN [incr index] metal2 2.0 -0.05 3.0 0.45
port_label VSS [incr index] metal2 [expr {$right - 1.05}] 3.0 [expr {$right - 0.55}] 3.5

# inner nets that the testbenches probe
foreach net {ser_go ls_ser ser_cmd par_cmd} {
    set y [dict get $trunks $net]
    set x [dict get $probe_x $net]
    rect metal3 $x [expr {$y - 0.17}] [expr {$x + 0.34}] [expr {$y + 0.17}]
    label $net c metal3
}

select top cell
file mkdir build/layout
gds write build/layout/phase_gen.gds
quit -noprompt
