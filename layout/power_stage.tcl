# Power stage: the switches in a cluster at the gate inputs, the two flying halves stacked beside it, the output array below

drc off
snap internal
load power_stage -silent
box values 0 0 0 0

# device sizes as in the schematic: model, total width, length, fingers
set sizes {
    MS1A  {pfet_g5v0d10v5 14 0.5 2}
    MS1B  {pfet_g5v0d10v5 14 0.5 2}
    MS2A  {nfet_g5v0d10v5 14 0.5 4}
    MS2B  {nfet_g5v0d10v5 14 0.5 4}
    MS3A  {nfet_g5v0d10v5 12 0.5 2}
    MS3B  {nfet_g5v0d10v5 8 0.5 2}
    MS4A  {nfet_g5v0d10v5 24 0.5 4}
    MS4B  {nfet_g5v0d10v5 26 0.5 4}
    MS5   {nfet_g5v0d10v5 12 0.5 2}
    MBPRE {nfet_g5v0d10v5 3 0.5 1}
    MBUP  {pfet_g5v0d10v5 5 0.5 1}
    MBDN  {nfet_g5v0d10v5 3 0.5 1}
}
# capacitor plates in um, and the output array
set cboot 17
set unit 31.43
set columns 20
set rows 20

# drawing primitives, coordinates in um
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc place {name cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

proc capacitor {side} {
    global generated
    if {![info exists generated(cap,$side)]} {
        set generated(cap,$side) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
            w $side l $side wmax $side lmax $side]
        load power_stage
    }
    return $generated(cap,$side)
}

# A capacitor cell is centred on its metal3 plate, which reaches 0.93 um past the MIM on the
# side of the bottom-plate contact and 0.2 um elsewhere.
proc top_plate {side x y} {
    return [list [expr {$x - $side / 2.0 - 0.535}] [expr {$y - $side / 2.0 + 0.195}] \
        [expr {$x + $side / 2.0 - 0.925}] [expr {$y + $side / 2.0 - 0.195}]]
}

# floorplan: output array from the bottom edge, then the VOUT bus and above it the switch
# cluster at the left edge, with C2 in the lower row and C1 in the upper row to its right
set half_x [expr {$unit / 2.0 + 0.93}]
set half_y [expr {$unit / 2.0 + 0.2}]
set pitch_x [expr {2 * $half_x}]
set pitch_y [expr {$unit + 0.97}]
set right [expr {$columns * $pitch_x}]
set array_top [expr {($rows - 1) * $pitch_y + 2 * $half_y}]
set bus_bottom [expr {$array_top + 1.6}]
set bus_top [expr {$bus_bottom + 8}]
set line_pitch 2.5
set switch_bottom [expr {$bus_top + 7 * $line_pitch}]
set cluster 95.0
set lower_bar [expr {$bus_top + 1.5}]
set row_low [expr {$lower_bar + 3.6 + 16.4}]
set row_high [expr {$row_low + $pitch_y + 7}]
set upper_bar [expr {$row_high + 16.4}]
set input_line [expr {$row_high - 12}]
set input_bottom [expr {$row_high - 10.5}]
set vin_bottom [expr {$upper_bar + 6.2}]
set top [expr {$vin_bottom + 6}]

# links from the cluster into each row's first unit
set b2_link [list [expr {$row_low + 3.5}] [expr {$row_low + 7.5}]]
set t2_link [list [expr {$row_low + 5.5}] [expr {$row_low + 9.5}]]
set b1_link [list [expr {$row_high - 15.5}] [expr {$row_high - 13.5}]]
set t1_link [list [expr {$row_high + 9}] [expr {$row_high + 13}]]

# Gate channel under the switches, lowest line first. The lines that run furthest are lowest,
# so that a riser crosses few others, and s2gate, which swings furthest, sits between the
# short SERB line and the PAR line, which ends early.
set line [dict create]
foreach net {PAR_FIRST PAR21 PAR32 PAR s2gate SERB} index {1 2 3 4 5 6} {
    dict set line $net [expr {$bus_top + $index * $line_pitch}]
}

# flying halves: row centre of each, five units from the cluster edge
set halves [list \
    [list 1 $row_high] \
    [list 2 $row_low]]

# Switches: name, x, row, the net on the upper strap with the stripes it takes (outer or
# inner) and the layer it reaches, the same for the lower strap, where the body ties (to the
# upper or lower strap, or apart to VSS on the ring's lower side), and which gate contacts
# are joined and on which side the gate leaves the ring. Devices on b1 and t1 sit left of
# those on b2 and t2, so that no link into the rows crosses another on its layer.
set devices {
    {MBPRE 5.0 switch boot outer m4 VOUT m4 ring bottom left}
    {MBUP 13.0 switch boot outer m4 s2gate m3 upper bottom left}
    {MBDN 21.0 switch s2gate inner m3 VSS m3 lower bottom right}
    {MS2A 30.0 switch b1 inner m3 VOUT m4 ring bottom left}
    {MS4A 39.0 switch b1 inner m3 VSS m3 lower bottom left}
    {MS3A 51.0 switch t1 inner m4 VOUT m4 lower bottom left}
    {MS5 62.0 switch b1 inner m3 t2 m4 ring bottom left}
    {MS2B 71.0 switch b2 inner m3 VOUT m4 ring bottom left}
    {MS3B 80.0 switch t2 inner m4 VOUT m4 ring bottom left}
    {MS4B 89.0 switch b2 inner m3 VSS m3 lower bottom left}
    {MS1A 51.0 input VIN outer m3 t1 m4 upper bottom left}
    {MS1B 66.0 input VIN outer m3 t2 m4 upper bottom left}
}

# Each strap is a second-metal band over half the finger length, with vias on its own stripes
# and a stack up to the layer that the net uses.
proc strap {name band layer stripes} {
    global dev
    set x1 [expr {$dev($name,x) - $dev($name,span) - 0.3}]
    set x2 [expr {$dev($name,x) + $dev($name,span) + 0.3}]
    if {$band eq "upper"} {
        set y1 [expr {$dev($name,y) + 0.3}]
        set y2 [expr {$dev($name,y) + $dev($name,w) / 2}]
    } else {
        set y1 [expr {$dev($name,y) - $dev($name,w) / 2}]
        set y2 [expr {$dev($name,y) - 0.3}]
    }
    set dev($name,$band) [list $x1 $y1 $x2 $y2]
    for {set i 0} {$i <= $dev($name,nf)} {incr i} {
        if {($i % 2 == 0) == ($stripes eq "outer")} {
            set xs [expr {$dev($name,x) - $dev($name,span) + $i * $dev($name,pitch)}]
            rect metal1 [expr {$xs - 0.13}] $y1 [expr {$xs + 0.13}] $y2
            rect via1 [expr {$xs - 0.13}] [expr {$y1 + 0.05}] [expr {$xs + 0.13}] [expr {$y2 - 0.05}]
        }
    }
    rect metal2 $x1 $y1 $x2 $y2
    rect metal3 $x1 $y1 $x2 $y2
    rect via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.06}] [expr {$x2 - 0.1}] [expr {$y2 - 0.06}]
    if {$layer eq "m4"} {
        rect metal4 $x1 $y1 $x2 $y2
        rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.06}] [expr {$x2 - 0.1}] [expr {$y2 - 0.06}]
    }
}

# one side of a guard ring tied up to second metal; returns the side's y
proc ring_tie {name side} {
    global dev
    set x1 [expr {$dev($name,x) - $dev($name,span)}]
    set x2 [expr {$dev($name,x) + $dev($name,span)}]
    set y [expr {$dev($name,y) + ($side eq "upper" ? 1 : -1) * $dev($name,hy)}]
    rect mcon $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect metal1 [expr {$x1 - 0.06}] [expr {$y - 0.16}] [expr {$x2 + 0.06}] [expr {$y + 0.16}]
    rect via1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    return $y
}

proc device {name x row upper stripes upper_layer lower lower_layer body pads side} {
    global sizes dev switch_bottom input_bottom
    lassign [dict get $sizes $name] model total l nf
    set w [expr {double($total) / $nf}]
    set dev($name,x) $x
    set dev($name,w) $w
    set dev($name,nf) $nf
    # The kit's g5v0d10v5 cells are centred on their guard ring. These are their finger pitch,
    # ring offsets and gate contact offset, as the generator draws them.
    set dev($name,pitch) [expr {$l + 0.29}]
    set dev($name,span) [expr {$nf * ($l + 0.29) / 2.0}]
    set dev($name,hx) [expr {$dev($name,span) + 0.67}]
    if {[string index $model 0] eq "p"} {
        set dev($name,hy) [expr {$w / 2 + 1.01}]
        set gate_gap 0.32
    } else {
        set dev($name,hy) [expr {$w / 2 + 0.965}]
        set gate_gap 0.275
    }
    if {$row eq "switch"} {
        set y [expr {$switch_bottom + $dev($name,hy)}]
    } else {
        set y [expr {$input_bottom + $dev($name,hy)}]
    }
    set dev($name,y) $y

    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf $nf]
    load power_stage
    place $name $cell $x $y

    strap $name upper $upper_layer $stripes
    strap $name lower $lower_layer [expr {$stripes eq "outer" ? "inner" : "outer"}]

    # body: joined to a strap, or on a pad of its own below the ring
    set x1 [expr {$x - $dev($name,span) - 0.3}]
    set x2 [expr {$x + $dev($name,span) + 0.3}]
    if {$body eq "ring"} {
        set yr [ring_tie $name lower]
        rect metal2 $x1 [expr {$yr - 0.25}] $x2 [expr {$yr + 0.25}]
        rect metal3 $x1 [expr {$yr - 0.25}] $x2 [expr {$yr + 0.25}]
        rect via2 [expr {$x1 + 0.1}] [expr {$yr - 0.14}] [expr {$x2 - 0.1}] [expr {$yr + 0.14}]
        set dev($name,ring) [list $x1 [expr {$yr - 0.25}] $x2 [expr {$yr + 0.25}]]
    } else {
        set yr [ring_tie $name $body]
        if {$body eq "upper"} {
            rect metal2 $x1 [lindex $dev($name,upper) 1] $x2 [expr {$yr + 0.25}]
        } else {
            rect metal2 $x1 [expr {$yr - 0.25}] $x2 [lindex $dev($name,lower) 3]
        }
    }

    # gate contacts joined in first metal and carried out past the ring to a via stack
    set sign [expr {$pads eq "top" ? 1 : -1}]
    set gy [expr {$y + $sign * ($w / 2 + $gate_gap)}]
    set first [expr {$x - $dev($name,span) + $dev($name,pitch) / 2 - 0.23}]
    set last [expr {$x + $dev($name,span) - $dev($name,pitch) / 2 + 0.23}]
    if {$side eq "left"} {
        set gx [expr {$x - $dev($name,hx) - 0.9}]
    } else {
        set gx [expr {$x + $dev($name,hx) + 0.9}]
    }
    rect metal1 [expr {min($gx, $first)}] [expr {$gy - 0.115}] [expr {max($gx, $last)}] [expr {$gy + 0.115}]
    rect metal1 [expr {$gx - 0.16}] [expr {$gy - 0.16}] [expr {$gx + 0.16}] [expr {$gy + 0.16}]
    rect via1 [expr {$gx - 0.13}] [expr {$gy - 0.13}] [expr {$gx + 0.13}] [expr {$gy + 0.13}]
    rect metal2 [expr {$gx - 0.185}] [expr {$gy - 0.185}] [expr {$gx + 0.185}] [expr {$gy + 0.185}]
    if {$row eq "switch"} {
        rect via2 [expr {$gx - 0.14}] [expr {$gy - 0.14}] [expr {$gx + 0.14}] [expr {$gy + 0.14}]
        rect metal3 [expr {$gx - 0.17}] [expr {$gy - 0.17}] [expr {$gx + 0.17}] [expr {$gy + 0.17}]
    }
    set dev($name,gate) [list $gx $gy]
}

# output array, VSS on the bottom plates and VOUT on the top plates in columns up to the bus
set cell [capacitor $unit]
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$half_x + $column * $pitch_x}]
    for {set row 0} {$row < $rows} {incr row} {
        place COUT_${column}_$row $cell $x [expr {$half_y + $row * $pitch_y}]
    }
    lassign [top_plate $unit $x $half_y] x1 y1 x2
    rect metal4 $x1 $y1 $x2 $bus_bottom
}
rect metal3 0 0 $right $array_top

# Flying halves: bottom plates joined in one metal3 plate, top plates by one bar on the row's
# outer side. The cluster feeds each row from the left through its first unit.
foreach half $halves {
    lassign $half index y
    set x0 [expr {$cluster + $half_x}]
    set x2 [expr {$cluster + 5 * $pitch_x}]
    for {set k 0} {$k < 5} {incr k} {
        set x [expr {$x0 + $k * $pitch_x}]
        place C${index}_$k $cell $x $y
        lassign [top_plate $unit $x $y] px1 py1 px2 py2
        if {$index == 1} {
            rect metal4 $px1 $py2 $px2 $upper_bar
        } else {
            rect metal4 $px1 [expr {$lower_bar + 3.6}] $px2 $py1
        }
    }
    rect metal3 $cluster [expr {$y - $half_y}] $x2 [expr {$y + $half_y}]
    if {$index == 1} {
        rect metal4 $cluster $upper_bar $x2 [expr {$upper_bar + 3.6}]
    } else {
        rect metal4 $cluster $lower_bar $x2 [expr {$lower_bar + 3.6}]
    }
    set plate($index) [list $cluster $x2]
}

# gate boost capacitor above the boost devices, bottom plate on SER
set boost_x 10.0
set boost_y [expr {$row_low + 13.5}]
place CBOOT [capacitor $cboot] $boost_x $boost_y
set boot_plate [top_plate $cboot $boost_x $boost_y]

foreach entry $devices {
    device {*}$entry
}

# isolated p-well of S3a on VOUT, inside a deep n-well whose ring goes to VIN
set dx [expr {$dev(MS3A,hx) + 2.5}]
set dy [expr {$dev(MS3A,hy) + 2.5}]
box [expr {$dev(MS3A,x) - $dx}]um [expr {$dev(MS3A,y) - $dy}]um [expr {$dev(MS3A,x) + $dx}]um [expr {$dev(MS3A,y) + $dy}]um
sky130::mvdeep_nwell_draw
set dnwell_tap [expr {$dev(MS3A,x) - $dx - 0.03}]

# wiring: net, kind and its coordinates
#   rect LAYER x1 y1 x2 y2      a rectangle
#   reach LAYER DEVICE PART y [LEFT RIGHT]
#                               a strap (upper, lower) or ring pad carried to y, widened on each side
#   gate DEVICE                 a gate carried up in metal3 to its channel line
#   line x1 x2                  a channel line in metal2
proc bounds {name part} {
    global dev
    return $dev($name,$part)
}
# VIN reaches the deep n-well ring in a metal4 lane left of S3a, above the b1 link in metal3
set vin_x [expr {$dnwell_tap - 3}]
set s3a_y $dev(MS3A,y)
set serb_x [lindex [bounds MBDN gate] 0]
lassign $b1_link b1_bottom b1_top
lassign $b2_link b2_bottom b2_top
lassign $t1_link t1_bottom t1_top
lassign $t2_link t2_bottom t2_top
set wires [subst {
    VOUT rect metal4 0 $bus_bottom $right $bus_top
    VOUT rect metal5 0 $bus_bottom $right $bus_top
    VOUT reach metal4 MBPRE lower $bus_top 2 2
    VOUT reach metal4 MS2A lower $bus_top
    VOUT reach metal4 MS3A lower $bus_top 2 2
    VOUT reach metal4 MS3B lower $bus_top
    VOUT reach metal4 MS2B lower $bus_top

    VSS reach metal3 MBPRE ring $array_top
    VSS reach metal3 MBDN lower $array_top
    VSS reach metal3 MS2A ring $array_top
    VSS reach metal3 MS4A lower $array_top
    VSS reach metal3 MS5 ring $array_top
    VSS reach metal3 MS3B ring $array_top
    VSS reach metal3 MS2B ring $array_top
    VSS reach metal3 MS4B lower $array_top

    b1 reach metal3 MS2A upper $b1_top
    b1 reach metal3 MS4A upper $b1_top
    b1 reach metal3 MS5 upper $b1_top
    b1 rect metal3 [lindex [bounds MS2A upper] 0] $b1_bottom [expr {$cluster + 1}] $b1_top
    b2 reach metal3 MS2B upper $b2_top
    b2 reach metal3 MS4B upper $b2_top
    b2 rect metal3 [lindex [bounds MS2B upper] 0] $b2_bottom [expr {$cluster + 1}] $b2_top

    t1 reach metal4 MS3A upper [expr {$input_bottom + 2}] 1.5 1.5
    t1 reach metal4 MS1A lower $t1_top 1.5 1.5
    t1 rect metal4 [expr {[lindex [bounds MS1A lower] 0] - 1.5}] $t1_bottom [expr {$cluster + 3}] $t1_top
    t2 reach metal4 MS3B upper $t2_top 1.5 1.5
    t2 reach metal4 MS5 lower $t2_top
    t2 reach metal4 MS1B lower $t2_bottom
    t2 rect metal4 [lindex [bounds MS5 lower] 0] $t2_bottom [expr {$cluster + 3}] $t2_top

    VIN rect metal3 [expr {$vin_x - 1}] $vin_bottom [lindex $plate(1) 1] $top
    VIN reach metal3 MS1A upper $top 1.5 1.5
    VIN reach metal3 MS1B upper $top 1.5 1.5
    VIN rect metal4 [expr {$vin_x - 1}] [expr {$s3a_y - 0.8}] [expr {$vin_x + 1}] $top
    VIN rect via3 [expr {$vin_x - 0.9}] [expr {$vin_bottom + 0.1}] [expr {$vin_x + 0.9}] [expr {$top - 0.1}]
    VIN rect metal3 [expr {$vin_x - 1}] [expr {$s3a_y - 0.8}] [expr {$vin_x + 1}] [expr {$s3a_y + 0.8}]
    VIN rect via3 [expr {$vin_x - 0.9}] [expr {$s3a_y - 0.7}] [expr {$vin_x + 0.9}] [expr {$s3a_y + 0.7}]
    VIN rect metal2 [expr {$vin_x - 1}] [expr {$s3a_y - 0.45}] [expr {$dnwell_tap + 0.3}] [expr {$s3a_y + 0.45}]
    VIN rect via2 [expr {$vin_x - 0.7}] [expr {$s3a_y - 0.3}] [expr {$vin_x + 0.7}] [expr {$s3a_y + 0.3}]
    VIN rect metal1 [expr {$dnwell_tap - 0.16}] [expr {$s3a_y - 2}] [expr {$dnwell_tap + 0.16}] [expr {$s3a_y + 2}]
    VIN rect mcon [expr {$dnwell_tap - 0.085}] [expr {$s3a_y - 1.9}] [expr {$dnwell_tap + 0.085}] [expr {$s3a_y + 1.9}]
    VIN rect via1 [expr {$dnwell_tap - 0.13}] [expr {$s3a_y - 0.35}] [expr {$dnwell_tap + 0.13}] [expr {$s3a_y + 0.35}]

    SER rect metal3 0 [expr {$boost_y - 2}] [expr {$boost_x - $cboot / 2.0 - 0.93}] [expr {$boost_y + 2}]

    boot rect metal4 4.1 [lindex [bounds MBPRE upper] 1] 14.0 [lindex $boot_plate 1]

    SERB line 0 [expr {$serb_x + 0.2}]
    SERB gate MBPRE
    SERB gate MBUP
    SERB gate MBDN
    SERB rect metal3 [expr {$serb_x - 0.2}] [expr {[dict get $line SERB] - 0.2}] [expr {$serb_x + 0.2}] [expr {$input_line + 0.2}]
    SERB rect via2 [expr {$serb_x - 0.14}] [expr {$input_line - 0.14}] [expr {$serb_x + 0.14}] [expr {$input_line + 0.14}]
    SERB rect metal2 [expr {$serb_x - 0.2}] [expr {$input_line - 0.2}] [expr {[lindex [bounds MS1B gate] 0] + 0.185}] [expr {$input_line + 0.2}]
    SERB rect metal2 [expr {[lindex [bounds MS1A gate] 0] - 0.185}] $input_line [expr {[lindex [bounds MS1A gate] 0] + 0.185}] [lindex [bounds MS1A gate] 1]
    SERB rect metal2 [expr {[lindex [bounds MS1B gate] 0] - 0.185}] $input_line [expr {[lindex [bounds MS1B gate] 0] + 0.185}] [lindex [bounds MS1B gate] 1]

    s2gate line [lindex [bounds MBUP lower] 0] [expr {[lindex [bounds MS2B gate] 0] + 0.2}]
    s2gate reach metal3 MBUP lower [expr {[dict get $line s2gate] - 0.2}]
    s2gate rect via2 [expr {$dev(MBUP,x) - 0.14}] [expr {[dict get $line s2gate] - 0.14}] [expr {$dev(MBUP,x) + 0.14}] [expr {[dict get $line s2gate] + 0.14}]
    s2gate rect metal3 [lindex [bounds MBUP lower] 2] [lindex [bounds MBDN upper] 1] [lindex [bounds MBDN upper] 0] [lindex [bounds MBUP lower] 3]
    s2gate gate MS2A
    s2gate gate MS2B

    PAR line 0 [expr {[lindex [bounds MS3A gate] 0] + 0.2}]
    PAR gate MS3A
    PAR21 line 0 [expr {[lindex [bounds MS3B gate] 0] + 0.2}]
    PAR21 gate MS4A
    PAR21 gate MS3B
    PAR_FIRST line 0 [expr {[lindex [bounds MS4B gate] 0] + 0.2}]
    PAR_FIRST gate MS4B
    PAR32 line 0 [expr {[lindex [bounds MS5 gate] 0] + 0.2}]
    PAR32 gate MS5
}]

foreach entry [split $wires "\n"] {
    set entry [string trim $entry]
    if {$entry eq ""} continue
    set args [lassign $entry net kind]
    switch $kind {
        rect {
            rect {*}$args
        }
        reach {
            # named apart from the block's own extent, $right, because this loop runs at global scope
            lassign $args layer name part y widen_left widen_right
            lassign $dev($name,$part) x1 y1 x2 y2
            if {$widen_left eq ""} {
                set widen_left 0
                set widen_right 0
            }
            rect $layer [expr {$x1 - $widen_left}] [expr {min($y1, $y)}] [expr {$x2 + $widen_right}] [expr {max($y2, $y)}]
        }
        gate {
            lassign $dev([lindex $args 0],gate) gx gy
            set ly [dict get $line $net]
            rect metal3 [expr {$gx - 0.17}] [expr {min($gy, $ly - 0.17)}] [expr {$gx + 0.17}] [expr {max($gy, $ly + 0.17)}]
            rect via2 [expr {$gx - 0.14}] [expr {$ly - 0.14}] [expr {$gx + 0.14}] [expr {$ly + 0.14}]
        }
        line {
            lassign $args x1 x2
            set ly [dict get $line $net]
            rect metal2 $x1 [expr {$ly - 0.2}] $x2 [expr {$ly + 0.2}]
        }
    }
}

# VOUT bus in fourth and fifth metal
for {set x 10} {$x < $right - 10} {set x [expr {$x + 30}]} {
    rect via4 $x [expr {$bus_bottom + 2.4}] [expr {$x + 3}] [expr {$bus_bottom + 5.6}]
}

# ports in the order of the schematic, then the inner nets that the testbenches probe
proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}
pin SER 1 metal3 0 [expr {$boost_y - 0.5}] 0.5 [expr {$boost_y + 0.5}]
pin SERB 2 metal2 0 [expr {[dict get $line SERB] - 0.2}] 0.5 [expr {[dict get $line SERB] + 0.2}]
pin PAR_FIRST 3 metal2 0 [expr {[dict get $line PAR_FIRST] - 0.2}] 0.5 [expr {[dict get $line PAR_FIRST] + 0.2}]
pin PAR 4 metal2 0 [expr {[dict get $line PAR] - 0.2}] 0.5 [expr {[dict get $line PAR] + 0.2}]
pin PAR21 5 metal2 0 [expr {[dict get $line PAR21] - 0.2}] 0.5 [expr {[dict get $line PAR21] + 0.2}]
pin PAR32 6 metal2 0 [expr {[dict get $line PAR32] - 0.2}] 0.5 [expr {[dict get $line PAR32] + 0.2}]
pin VIN 7 metal3 200 [expr {$top - 0.5}] 201 $top
pin VOUT 8 metal4 [expr {$right - 0.5}] [expr {$bus_bottom + 1}] $right [expr {$bus_top - 1}]
pin VSS 9 metal3 300 0 301 0.5
lassign $plate(1) x1 x2
pin t1 0 metal4 [expr {$x2 - 1}] $upper_bar $x2 [expr {$upper_bar + 3.6}]
pin b1 0 metal3 [expr {$cluster - 2}] $b1_bottom [expr {$cluster - 1}] $b1_top
lassign $plate(2) x1 x2
pin t2 0 metal4 [expr {$x2 - 1}] $lower_bar $x2 [expr {$lower_bar + 3.6}]
pin b2 0 metal3 [expr {$cluster - 2}] $b2_bottom [expr {$cluster - 1}] $b2_top
pin boot 0 metal4 4.1 [expr {[lindex $boot_plate 1] - 2}] 5.1 [expr {[lindex $boot_plate 1] - 1}]
pin s2gate 0 metal2 [expr {$dev(MS2A,x) + 3}] [expr {[dict get $line s2gate] - 0.2}] [expr {$dev(MS2A,x) + 4}] [expr {[dict get $line s2gate] + 0.2}]

select top cell
file mkdir build/layout
gds write build/layout/power_stage.gds
quit -noprompt
