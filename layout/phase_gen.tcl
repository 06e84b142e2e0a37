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

# device placement: instance, device, w, l, x, y (ring centre)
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
    {x22_m3 nfet_g5v0d10v5 4 0.5 74.725 4.81}
    {x22_m4 nfet_g5v0d10v5 4 0.5 76.895 4.81}
    {xmparn0 nfet_g5v0d10v5 1 0.5 79.065 3.31}
    {xmparn1 nfet_g5v0d10v5 4 0.5 81.235 4.81}
    {x22_m1 nfet_01v8 0.65 0.15 85.63 2.955}
    {x22_m2 pfet_01v8 1 0.15 88.41 3.155}
    {x22_m5 pfet_g5v0d10v5 1 0.5 93.465 3.335}
    {x22_m6 pfet_g5v0d10v5 1 0.5 95.635 3.335}
    {x22_m7 pfet_g5v0d10v5 1 0.5 97.805 3.335}
    {x22_m8 pfet_g5v0d10v5 1 0.5 99.975 3.335}
    {xmparp0 pfet_g5v0d10v5 2 0.5 102.145 3.835}
    {xmparp1 pfet_g5v0d10v5 8 0.5 104.315 6.835}
    {xm1 nfet_g5v0d10v5 1 0.5 108.085 3.31}
    {xm3 nfet_g5v0d10v5 1 0.5 110.255 3.31}
    {xm5 nfet_g5v0d10v5 1 0.5 112.425 3.31}
    {xm2 pfet_g5v0d10v5 2 0.5 116.195 3.835}
    {xm4 pfet_g5v0d10v5 2 0.5 118.365 3.835}
    {xm6 pfet_g5v0d10v5 2 0.5 120.535 3.835}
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
    {x14 sky130_fd_sc_hd__nor2_1 45.54}
    {fill9 sky130_fd_sc_hd__fill_2 46.92}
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
    {x19 sky130_fd_sc_hd__nor2_1 74.98}
    {fill16 sky130_fd_sc_hd__fill_2 76.36}
    {x12 sky130_fd_sc_hd__and4_1 77.28}
    {fill17 sky130_fd_sc_hd__fill_2 80.5}
    {x16 sky130_fd_sc_hd__and4b_1 81.42}
    {fill18 sky130_fd_sc_hd__fill_2 85.1}
    {x17 sky130_fd_sc_hd__and2b_1 86.02}
    {tap7 sky130_fd_sc_hd__tapvpwrvgnd_1 88.78}
    {fill19 sky130_fd_sc_hd__fill_8 89.24}
    {fill20 sky130_fd_sc_hd__fill_8 92.92}
    {tap8 sky130_fd_sc_hd__tapvpwrvgnd_1 96.6}
    {x10 sky130_fd_sc_hd__and2b_1 97.06}
    {fill21 sky130_fd_sc_hd__fill_2 99.82}
    {x11 sky130_fd_sc_hd__and2b_1 100.74}
    {fill22 sky130_fd_sc_hd__fill_2 103.5}
    {xda1 sky130_fd_sc_hd__clkdlybuf4s50_1 104.42}
    {fill23 sky130_fd_sc_hd__fill_2 108.1}
    {xda2 sky130_fd_sc_hd__clkdlybuf4s50_1 109.02}
    {fill24 sky130_fd_sc_hd__fill_2 112.7}
    {xda3 sky130_fd_sc_hd__and2_1 113.62}
    {tap9 sky130_fd_sc_hd__tapvpwrvgnd_1 115.92}
}

# nets, each a trunk {net m3 x1 x2 y} with branches {net m2 x y_pin y_trunk contact}
# and a few drain bridges {net m1 x1 x2 y}
set wires {
    {CCLK m3 0 40.66 25.47}
    {CCLK m2 29.23 35.27 25.47 pin}
    {CCLK m2 40.49 35.07 25.47 pin}
    {CKE m3 0 6.37 26.27}
    {CKE m2 6.2 35.19 26.27 pin}
    {ckel m3 9.78 31.25 26.27}
    {ckel m2 9.95 35.27 26.27 pin}
    {ckel m2 28.31 35.27 26.27 pin}
    {ckel m2 31.08 35.27 26.27 pin}
    {CLK m3 0 27.71 27.07}
    {CLK m2 4.805 35.27 27.07 pin}
    {CLK m2 11.245 35.27 27.07 pin}
    {CLK m2 17.69 35.27 27.07 pin}
    {CLK m2 27.54 35.27 27.07 pin}
    {DEC m3 0 37.23 27.87}
    {DEC m2 24.215 35.27 27.87 pin}
    {DEC m2 35.19 35.27 27.87 pin}
    {DEC m2 37.06 35.27 27.87 pin}
    {dec_clear m3 33.24 35.79 26.27}
    {dec_clear m2 33.41 35.2 26.27 pin}
    {dec_clear m2 35.62 35.27 26.27 pin}
    {decb m3 34.59 37.66 27.07}
    {decb m2 34.76 35.27 27.07 pin}
    {decb m2 37.49 35.27 27.07 pin}
    {dpar_0 m3 79.29 104.485 18.27}
    {dpar_0 m2 79.46 3.155 18.27 via1}
    {dpar_0 m2 81.235 6.93 18.27 gate}
    {dpar_0 m2 102.54 3.655 18.27 via1}
    {dpar_0 m2 104.315 10.975 18.27 gate}
    {ds1_0 m3 32.515 58.5 12.67}
    {ds1_0 m2 32.685 4.93 12.67 gate}
    {ds1_0 m2 35.25 3.03 12.67 via1}
    {ds1_0 m2 55.765 6.975 12.67 gate}
    {ds1_0 m2 58.33 3.405 12.67 via1}
    {ds2_0 m3 41.59 71.125 19.07}
    {ds2_0 m2 41.76 3.03 19.07 via1}
    {ds2_0 m2 43.535 4.93 19.07 gate}
    {ds2_0 m2 69.18 3.405 19.07 via1}
    {ds2_0 m2 70.955 6.975 19.07 gate}
    {fb_par m3 83.905 121.1 23.87}
    {fb_par m2 84.075 35.07 23.87 pin}
    {fb_par m2 86.315 35.27 23.87 pin}
    {fb_par m2 104.73 35.25 23.87 pin}
    {fb_par m2 112.82 3.155 23.87 via1}
    {fb_par m2 114.02 35.27 23.87 pin}
    {fb_par m2 120.93 3.655 23.87 via1}
    {fb_par_d1 m3 107.72 109.5 25.47}
    {fb_par_d1 m2 107.89 35.27 25.47 pin}
    {fb_par_d1 m2 109.33 35.25 25.47 pin}
    {fb_par_d2 m3 112.32 114.955 25.47}
    {fb_par_d2 m2 112.49 35.27 25.47 pin}
    {fb_par_d2 m2 114.785 35.27 25.47 pin}
    {fb_par_late m3 78.675 115.88 32.67}
    {fb_par_late m2 78.845 34.97 32.67 pin}
    {fb_par_late m2 115.71 35.27 32.67 pin}
    {fb_s1 m3 97.185 116.76 23.07}
    {fb_s1 m2 97.355 35.27 23.07 pin}
    {fb_s1 m2 102.57 35.87 23.07 pin}
    {fb_s1 m2 108.48 3.155 23.07 via1}
    {fb_s1 m2 116.59 3.655 23.07 via1}
    {fb_s2 m3 98.72 118.93 24.67}
    {fb_s2 m2 98.89 35.87 24.67 pin}
    {fb_s2 m2 101.035 35.27 24.67 pin}
    {fb_s2 m2 110.65 3.155 24.67 via1}
    {fb_s2 m2 118.76 3.655 24.67 via1}
    {ls_par m3 77.12 102.315 17.47}
    {ls_par m2 77.29 4.655 17.47 via1}
    {ls_par m2 79.065 3.93 17.47 gate}
    {ls_par m2 95.635 3.975 17.47 gate}
    {ls_par m2 100.37 3.155 17.47 via1}
    {ls_par m2 102.145 4.975 17.47 gate}
    {ls_parb m3 74.95 100.145 12.67}
    {ls_parb m2 75.12 4.655 12.67 via1}
    {ls_parb m2 96.03 3.155 12.67 via1}
    {ls_parb m2 99.975 3.975 12.67 gate}
    {ls_pre m3 6.06 27.31 15.07}
    {ls_pre m2 6.23 4.655 15.07 via1}
    {ls_pre m2 22.405 3.975 15.07 gate}
    {ls_pre m2 27.14 3.155 15.07 via1}
    {ls_preb m3 3.89 29.085 12.67}
    {ls_preb m2 4.06 4.655 12.67 via1}
    {ls_preb m2 8.005 3.93 12.67 gate}
    {ls_preb m2 22.8 3.155 12.67 via1}
    {ls_preb m2 26.745 3.975 12.67 gate}
    {ls_preb m2 28.915 4.975 12.67 gate}
    {ls_ser m3 39.42 68.955 18.27}
    {ls_ser m2 39.59 4.655 18.27 via1}
    {ls_ser m2 41.365 3.68 18.27 gate}
    {ls_ser m2 62.275 3.975 18.27 gate}
    {ls_ser m2 67.01 3.155 18.27 via1}
    {ls_ser m2 68.785 4.475 18.27 gate}
    {ls_serb m3 34.685 66.785 15.07}
    {ls_serb m2 34.855 3.68 15.07 gate}
    {ls_serb m2 37.42 4.655 15.07 via1}
    {ls_serb m2 57.935 4.475 15.07 gate}
    {ls_serb m2 62.67 3.155 15.07 via1}
    {ls_serb m2 66.615 3.975 15.07 gate}
    {OUTN m3 0 40.22 28.67}
    {OUTN m2 32.02 36.24 28.67 pinh}
    {OUTN m2 40.05 36.28 28.67 pinh}
    {OUTP m3 0 38.09 29.47}
    {OUTP m2 37.92 35.27 29.47 pin}
    {PAR m3 81.46 124.04 19.07}
    {PAR m2 81.63 4.655 19.07 via1}
    {PAR m2 104.71 6.655 19.07 via1}
    {PAR m2 112.425 3.93 19.07 gate}
    {PAR m2 120.535 4.975 19.07 gate}
    {par_clear m3 73.63 88.76 30.27}
    {par_clear m2 73.8 35.27 30.27 pin}
    {par_clear m2 88.59 35.27 30.27 pin}
    {par_cmd m3 73.2 93.635 23.07}
    {par_cmd m2 73.37 35.27 23.07 pin}
    {par_cmd m2 74.725 6.93 23.07 gate}
    {par_cmd m2 75.24 35.27 23.07 pin}
    {par_cmd m2 85.63 3.4 23.07 gate}
    {par_cmd m2 88.41 3.795 23.07 gate}
    {par_cmd m2 93.465 3.975 23.07 gate}
    {par_cmdb m3 48.835 78.51 27.07}
    {par_cmdb m2 49.005 35.27 27.07 pin}
    {par_cmdb m2 72.94 35.27 27.07 pin}
    {par_cmdb m2 75.67 35.27 27.07 pin}
    {par_cmdb m2 78.34 34.97 27.07 pin}
    {par_set m3 75.93 85.1 31.87}
    {par_set m2 76.1 35.27 31.87 pin}
    {par_set m2 84.93 35.22 31.87 pin}
    {PRE m3 0 19.25 30.27}
    {PRE m2 19.08 35.19 30.27 pin}
    {pre_cmd m3 3.495 26.66 23.07}
    {pre_cmd m2 3.665 6.93 23.07 gate}
    {pre_cmd m2 12.4 3.4 23.07 gate}
    {pre_cmd m2 15.18 3.795 23.07 gate}
    {pre_cmd m2 20.235 3.975 23.07 gate}
    {pre_cmd m2 26.49 35.27 23.07 pin}
    {PREH m3 8.23 124.04 15.87}
    {PREH m2 8.4 3.155 15.87 via1}
    {PREH m2 29.31 3.655 15.87 via1}
    {prel m3 22.66 25.92 30.27}
    {prel m2 22.83 35.27 30.27 pin}
    {prel m2 25.75 35.87 30.27 pin}
    {req m3 41.06 88.02 26.27}
    {req m2 41.23 35.27 26.27 pin}
    {req m2 42.155 35.27 26.27 pin}
    {req m2 77.485 35.47 26.27 pin}
    {req m2 81.69 35.37 26.27 pin}
    {req m2 87.85 35.87 26.27 pin}
    {RUN m3 0 12.81 31.07}
    {RUN m2 12.64 35.19 31.07 pin}
    {runl m3 16.22 39.63 31.07}
    {runl m2 16.39 35.27 31.07 pin}
    {runl m2 39.46 34.9 31.07 pin}
    {SER m3 43.76 124.04 20.67}
    {SER m2 43.93 3.655 20.67 via1}
    {SER m2 71.35 4.655 20.67 via1}
    {SER m2 110.255 3.93 20.67 gate}
    {SER m2 118.365 4.975 20.67 gate}
    {ser_clear m3 44.26 46.83 27.07}
    {ser_clear m2 44.43 35.27 27.07 pin}
    {ser_clear m2 46.66 35.27 27.07 pin}
    {ser_cmd m3 46.06 51.49 28.67}
    {ser_cmd m2 46.23 35.27 28.67 pin}
    {ser_cmd m2 48.24 35.27 28.67 pin}
    {ser_cmd m2 51.32 35.27 28.67 pin}
    {ser_cmdb m3 45.63 83.25 27.87}
    {ser_cmdb m2 45.8 35.27 27.87 pin}
    {ser_cmdb m2 51.75 35.27 27.87 pin}
    {ser_cmdb m2 83.08 35.07 27.87 pin}
    {ser_go m3 36.855 60.275 23.07}
    {ser_go m2 37.025 6.93 23.07 gate}
    {ser_go m2 47.93 3.4 23.07 gate}
    {ser_go m2 49.93 35.27 23.07 pin}
    {ser_go m2 50.71 3.795 23.07 gate}
    {ser_go m2 60.105 3.975 23.07 gate}
    {ser_off m3 53.04 99.8 28.67}
    {ser_off m2 53.21 35.25 28.67 pin}
    {ser_off m2 62.5 35.27 28.67 pin}
    {ser_off m2 79.315 34.97 28.67 pin}
    {ser_off m2 99.63 35.27 28.67 pin}
    {ser_off_d1 m3 56.2 57.98 30.27}
    {ser_off_d1 m2 56.37 35.27 30.27 pin}
    {ser_off_d1 m2 57.81 35.25 30.27 pin}
    {ser_off_d2 m3 60.8 63.435 30.27}
    {ser_off_d2 m2 60.97 35.27 30.27 pin}
    {ser_off_d2 m2 63.265 35.27 30.27 pin}
    {ser_off_late m3 64.02 83.75 31.07}
    {ser_off_late m2 64.19 35.27 31.07 pin}
    {ser_off_late m2 83.58 35.07 31.07 pin}
    {ser_on m3 43.52 103.475 25.47}
    {ser_on m2 43.69 35.87 25.47 pin}
    {ser_on m2 103.305 35.27 25.47 pin}
    {ser_set m3 52.01 80.455 29.47}
    {ser_set m2 52.18 35.27 29.47 pin}
    {ser_set m2 80.285 35.47 29.47 pin}
    {SERB m3 32.91 124.04 13.47}
    {SERB m2 33.08 3.655 13.47 via1}
    {SERB m2 56.16 4.655 13.47 via1}
    {SERB m2 108.085 3.93 13.47 gate}
    {SERB m2 116.195 4.975 13.47 gate}
    {x21_inb m3 39.025 64.615 17.47}
    {x21_inb m2 39.195 6.93 17.47 gate}
    {x21_inb m1 48.035 48.57 2.8}
    {x21_inb m2 48.57 2.8 17.47 via1}
    {x21_inb m1 50.815 51.35 2.975}
    {x21_inb m2 51.35 2.975 17.47 via1}
    {x21_inb m2 64.445 3.975 17.47 gate}
    {x21_x1 m3 60.33 62.05 12.67}
    {x21_x1 m2 60.5 3.155 12.67 via1}
    {x21_x1 m2 61.88 3.155 12.67 via1}
    {x21_x2 m3 64.67 66.39 12.67}
    {x21_x2 m2 64.84 3.155 12.67 via1}
    {x21_x2 m2 66.22 3.155 12.67 via1}
    {x22_inb m3 76.725 97.975 15.07}
    {x22_inb m2 76.895 6.93 15.07 gate}
    {x22_inb m1 85.735 86.27 2.8}
    {x22_inb m2 86.27 2.8 15.07 via1}
    {x22_inb m1 88.515 89.05 2.975}
    {x22_inb m2 89.05 2.975 15.07 via1}
    {x22_inb m2 97.805 3.975 15.07 gate}
    {x22_x1 m3 93.69 95.41 22.27}
    {x22_x1 m2 93.86 3.155 22.27 via1}
    {x22_x1 m2 95.24 3.155 22.27 via1}
    {x22_x2 m3 98.03 99.75 22.27}
    {x22_x2 m2 98.2 3.155 22.27 via1}
    {x22_x2 m2 99.58 3.155 22.27 via1}
    {x23_inb m3 5.665 24.745 13.47}
    {x23_inb m2 5.835 6.93 13.47 gate}
    {x23_inb m1 12.505 13.04 2.8}
    {x23_inb m2 13.04 2.8 13.47 via1}
    {x23_inb m1 15.285 15.82 2.975}
    {x23_inb m2 15.82 2.975 13.47 via1}
    {x23_inb m2 24.575 3.975 13.47 gate}
    {x23_x1 m3 20.46 22.18 17.47}
    {x23_x1 m2 20.63 3.155 17.47 via1}
    {x23_x1 m2 22.01 3.155 17.47 via1}
    {x23_x2 m3 24.8 26.52 17.47}
    {x23_x2 m2 24.97 3.155 17.47 via1}
    {x23_x2 m2 26.35 3.155 17.47 via1}
}

# supply straps on the ring bottoms: net, x1, x2
set straps {
    {VSS 2.6 13.19}
    {VCTL 14.39 15.97}
    {VIN 19.17 29.98}
    {VSS 31.62 48.72}
    {VCTL 49.92 51.5}
    {VIN 54.7 72.02}
    {VSS 73.66 86.42}
    {VCTL 87.62 89.2}
    {VIN 92.4 105.38}
    {VSS 107.02 113.49}
    {VCTL 115.13 121.6}
}

# straps down to their buses: net, x, y
set stubs {
    {VSS 8.095 1}
    {VCTL 15.38 -0.6}
    {VIN 24.775 0.2}
    {VSS 40.37 1}
    {VCTL 50.91 -0.6}
    {VIN 63.56 0.2}
    {VSS 80.24 1}
    {VCTL 88.61 -0.6}
    {VIN 99.09 0.2}
    {VSS 110.455 1}
    {VCTL 118.565 -0.6}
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
    {VSS 80.725 2 80.955 2.655}
    {VSS 85.295 2 85.525 2.475}
    {VCTL 88.075 2 88.305 2.475}
    {VIN 92.955 2 93.185 2.655}
    {VIN 97.295 2 97.525 2.655}
    {VIN 101.635 2 101.865 2.655}
    {VIN 103.805 2 104.035 2.655}
    {VSS 107.575 2 107.805 2.655}
    {VSS 109.745 2 109.975 2.655}
    {VSS 111.915 2 112.145 2.655}
    {VCTL 115.685 2 115.915 2.655}
    {VCTL 117.855 2 118.085 2.655}
    {VCTL 120.025 2 120.255 2.655}
}

# floorplan
set vin_wells {{18.695 1.525 30.455 6.145} {54.225 1.525 72.495 8.145} {91.925 1.525 105.855 12.145}}
set ring_bottom 2
set row_y 34.07
set row_left 4.14
set row_right 116.38
set right 124.04
set trunks [dict create CLK 27.07 CKE 26.27 RUN 31.07 PRE 30.27 OUTP 29.47 OUTN 28.67 DEC 27.87 CCLK 25.47 SER 20.67 SERB 13.47 PAR 19.07 PREH 15.87 ser_go 23.07 ls_ser 18.27 ser_cmd 28.67 par_cmd 23.07]
set probe_x [dict create ser_go 36.855 ls_ser 39.42 ser_cmd 46.06 par_cmd 73.2]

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
    lassign $entry name device w l x y
    pad viali $x $ring_bottom 0.17 0.17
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
foreach net {SER SERB PAR PREH} {
    set y [dict get $trunks $net]
    port_label $net $index metal3 [expr {$right - 0.34}] [expr {$y - 0.17}] $right [expr {$y + 0.17}]
    incr index
}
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
