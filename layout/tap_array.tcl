# tap receivers, w and l in um and the fingers of each device, stages in order from the gate to the tap
set coupling {9 9}
set feedback_half 12.5
set stage_n {{7 0.25 2} {5 0.25 2} {5.6 0.25 1}}
set stage_p {{16.8 0.15 2} {9 0.15 2} {8 0.15 1}}

# far receiver, sized as the detector's replica receiver, which also copies its drawn wire loads
set far_feedback_half 15
set far_stage_n {{8 0.15 1} {5 0.25 1} {1.68 0.15 1}}
set far_stage_p {{19.2 0.15 1} {9 0.15 1} {4 0.15 1}}

# feedback switch between the two resistor halves, and the gate's pull-up with the line off
set switch_n {1 0.15}
set switch_p {1 0.15}
set hold_p {0.42 0.15}

# line_en inverter at the driver end, its output on the line_off track of every receiver
set enable_n {0.42 0.15}
set enable_p {1 0.15}

# tank at the coil end, the mos pair and the coil return as w l and count
set fixed_cap {7.5 14.3}
set moscap {5 0.5 41}
set bank_unit {3.6 3.6}
set bank_switch {5.3 0.15}
set bits 5
set return_fet {10 2 750}
set return_fingers 25
set divider_length 8.75

# line
set taps 16
# The node between two segments is plain metal5 of one via4 tile, and the segments take the rest of
# the pitch (73.82 um, half of it at each end of the line).
set pitch 75.0
set node_length 1.18
set line_width 20.0
set lead 2.0
set strip 22.0

# supply straps over the tank top, the vdd strap also reaching down to the receivers
set vdd_strap 10.0
set vss_strap 13.0
set strap_gap 2.0

# helpers
proc device {kind args} {
    global devices
    set key [list $kind {*}$args]
    if {![info exists devices($key)]} {
        set params [dict merge [sky130::sky130_fd_pr__${kind}_defaults] $args]
        magic::gencell sky130::sky130_fd_pr__$kind scratch {*}$params
        set devices($key) [instance list celldef scratch]
        select cell scratch
        delete
        select clear
    }
    return $devices($key)
}

proc outline {cell} {
    return [cellname list property $cell FIXED_BBOX]
}

proc place {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent $x $y
}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# a via with the smallest tile and enough metal on both sides for the one-direction surround rules
proc via {name x y {across 0}} {
    lassign [dict get {
        via1 {0.26 m1 {0.26 0.34} m2 {0.26 0.34}}
        via2 {0.28 m2 {0.28 0.38} m3 {0.5 0.5}}
        via3 {0.32 m3 {0.32 0.40} m4 {0.34 0.34}}
        via4 {1.18 m4 {1.18 1.18} m5 {1.18 1.18}}
    } $name] size below low above high
    foreach {layer pad} [list $below $low $above $high] {
        lassign $pad w h
        if {$across} {lassign [list $h $w] w h}
        rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
    }
    set half [expr {$size / 2.0}]
    rect $name [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# from a gate bar up to metal5, the metal1 pad along the bar to keep clear of the strips
proc stack {x y} {
    via via1 $x $y 1
    foreach level {via2 via3 via4} {via $level $x $y}
}

# source and drain strips and finger centres of a generated transistor centred on x
proc finger_pitch {l} {
    return [expr {ceil(100 * (max($l, 0.185) + 0.29) - 1e-6) / 100}]
}

proc strips {x l nf} {
    set step [finger_pitch $l]
    return [lmap j [lseq [expr {$nf + 1}]] {expr {$x + ($j - $nf / 2.0) * $step}}]
}

proc fingers {x l nf} {
    set step [finger_pitch $l]
    return [lmap j [lseq $nf] {expr {$x + ($j - ($nf - 1) / 2.0) * $step}}]
}

# metal1 bar over the gate contacts on one side, half a contact pad wider than the outer fingers
proc gate_bar {x y w l nf side} {
    set fingers [fingers $x $l $nf]
    set pad [expr {max($l - 0.04, 0.29) / 2.0}]
    set yb [expr {$y + $side * ($w / 2.0 + 0.275)}]
    rect m1 [expr {[lindex $fingers 0] - $pad}] [expr {$yb - 0.115}] [expr {[lindex $fingers end] + $pad}] [expr {$yb + 0.115}]
    return $yb
}

proc port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# n and p device of one or two fingers on one gate, sources down to vss and up to vdd, input from the left at the jog
proc column {x stage rail vdd jog} {
    lassign $stage ncell pcell nw nl pw pl nh ph - nf pf
    set ny [expr {$rail + $nh / 2.0}]
    set py [expr {$vdd - $ph / 2.0}]
    place $ncell $x $ny
    place $pcell $x $py

    # A single finger is not stretched to the finger pitch, so its strips sit closer at l = 0.15.
    set drains {}
    foreach y [list $ny $py] ry [list $rail $vdd] l [list $nl $pl] count [list $nf $pf] {
        set d [expr {$l / 2.0 + 0.145}]
        if {$count == 1} {
            set sides [list [expr {$x - $d}] [expr {$x + $d}]]
        } else {
            set sides [strips $x $l $count]
        }
        foreach sx $sides j [lseq [llength $sides]] {
            if {$j % 2 == 0} {
                via via1 $sx $y
                via via1 $sx $ry
                wire m2 0.26 $sx $y $sx $ry
            }
        }
        lappend drains [lindex $sides 1]
    }

    if {$nf == 1 && $pf == 1} {
        # gate from the n pad to the p pad
        set nup [expr {$ny + $nw / 2.0 + 0.275}]
        set pdown [expr {$py - $pw / 2.0 - 0.275}]
        rect m1 [expr {$x - 0.145}] $nup [expr {$x + 0.145}] $pdown

        # The unused gate pads alone are below the metal1 minimum area, so widen them.
        foreach y [list [expr {2 * $ny - $nup}] [expr {2 * $py - $pdown}]] {
            rect m1 [expr {$x - 0.225}] [expr {$y - 0.115}] [expr {$x + 0.225}] [expr {$y + 0.115}]
        }
        set input [expr {$x - 0.8}]
        via via1 $input $jog
        wire m1 0.3 $input $jog $x $jog
    } else {
        # The generator alternates the gate contacts of fingers shorter than 0.26 um between the two ends, so
        # every end gets a bar, and a spine over the left side of the guard rings joins the four.
        set input [expr {[lindex [fingers $x $nl $nf] 0] - 0.8}]
        set bars {}
        foreach {y w l count} [list $ny $nw $nl $nf $py $pw $pl $pf] {
            foreach side {-1 1} {
                set yb [gate_bar $x $y $w $l $count $side]
                rect m1 [expr {$input - 0.115}] [expr {$yb - 0.115}] $x [expr {$yb + 0.115}]
                lappend bars $yb
            }
        }
        rect m1 [expr {$input - 0.115}] [expr {[lindex $bars 0] - 0.115}] \
            [expr {$input + 0.115}] [expr {[lindex $bars end] + 0.115}]
        via via1 $input $jog
    }
    return [list $ny $py {*}$drains $input]
}

# generated devices of one column, their heights, the column's width and the finger counts
proc pair {n p} {
    lassign $n nw nl nf
    lassign $p pw pl pf
    if {$nf eq ""} {set nf 1}
    if {$pf eq ""} {set pf 1}
    set ncell [device nfet_01v8 w $nw l $nl nf $nf viagb 100]
    set pcell [device pfet_01v8 w $pw l $pl nf $pf viagt 100]
    lassign [outline $ncell] nx1 ny1 nx2 ny2
    lassign [outline $pcell] px1 py1 px2 py2
    return [list $ncell $pcell $nw $nl $pw $pl [expr {$ny2 - $ny1}] [expr {$py2 - $py1}] \
        [expr {max($nx2 - $nx1, $px2 - $px1)}] $nf $pf]
}

# receiver, origin at the line node and the bottom of the strip, rows as high as the tallest of all receivers
proc receiver {name stage_n stage_p feedback_half} {
    global coupling switch_n switch_p hold_p pitch strip line_width tallest
    load $name
    set rail 0.6

    # coupling capacitor under the line node
    lassign $coupling cw cl
    set ccell [device cap_mim_m3_1 w $cw l $cl]
    lassign [outline $ccell] cx1 cy1 cx2 cy2
    set cy [expr {($strip - $line_width) / 2.0 + $line_width / 2.0}]
    place $ccell [expr {-($cx1 + $cx2) / 2.0}] [expr {$cy - ($cy1 + $cy2) / 2.0}]
    set plate [expr {($cx2 - $cx1) / 2.0 + 1.46}]

    # hold column, p only, then the inverter columns, line_en coming down 1.54 um right of the plate
    set stages [lmap n [list $hold_p {*}$stage_n] p [list $hold_p {*}$stage_p] {pair $n $p}]
    lassign $tallest nrow prow
    set ntop [expr {$rail + $nrow}]
    set jog [expr {$ntop + 0.65}]
    set vdd [expr {$ntop + 1.3 + $prow}]
    set off_track [expr {$vdd + 0.6}]
    set en_track [expr {$vdd + 1.6}]
    set x [expr {$plate + 2.34}]
    set columns {}
    set previous 0
    foreach stage $stages {
        set width [lindex $stage 8]
        if {$columns ne ""} {set x [expr {$x + ($previous + $width) / 2.0 + 0.8}]}
        lappend columns $x
        set previous $width
    }

    # The hold sits at the bottom of the p row, next to the plate's tab, to keep its drain short.
    lassign [lindex $stages 0] - pcell - - pw pl - ph
    set xh [lindex $columns 0]
    set hp [expr {$ntop + 1.3 + $ph / 2.0}]
    set pd [expr {$pl / 2.0 + 0.145}]
    place $pcell $xh $hp
    set pdown [expr {$hp - $pw / 2.0 - 0.275}]
    rect m1 [expr {$xh - 0.225}] [expr {2 * $hp - $pdown - 0.115}] [expr {$xh + 0.225}] [expr {2 * $hp - $pdown + 0.115}]
    rect m1 [expr {$xh - 0.145}] $jog [expr {$xh + 0.145}] $pdown
    via via1 [expr {$xh - 0.8}] $jog
    wire m1 0.3 [expr {$xh - 0.8}] $jog $xh $jog
    wire m2 0.26 [expr {$xh - 0.8}] $jog [expr {$xh - 0.8}] $en_track
    via via2 [expr {$xh - 0.8}] $en_track
    foreach {sx sy ry} [list [expr {$xh - $pd}] $hp $vdd] {
        via via1 $sx $sy
        via via1 $sx $ry
        wire m2 0.26 $sx $sy $sx $ry
    }
    via via1 [expr {$xh + $pd}] $hp
    wire m2 0.26 [expr {$xh + $pd}] $hp [expr {$xh + $pd}] $cy
    via via2 [expr {$xh + $pd}] $cy

    foreach stage [lrange $stages 1 end] x [lrange $columns 1 end] {
        lassign [column $x $stage $rail $vdd $jog] ny py ndrain pdrain input

        # drains joined on metal2, input from the left at the jog
        via via1 $ndrain $ny
        via via1 $pdrain $py
        wire m2 0.26 $ndrain $ny $pdrain $py
        if {[info exists out]} {
            wire m2 0.26 $out $jog $input $jog
        } else {
            set amp $ndrain
            set gate $input
        }
        set out $ndrain
        lappend tops $py
    }

    # tap output down to the strip edge
    wire m2 0.26 $out 0.13 $out [lindex $tops end]

    # one well over the p row
    set low [expr {$vdd - $prow - 0.265}]
    rect nwell [expr {$xh - [lindex $stages 0 8] / 2.0 - 0.265}] $low \
        [expr {[lindex $columns end] + [lindex $stages end 8] / 2.0 + 0.265}] [expr {$vdd + 0.265}]

    # feedback resistor halves side by side, amp and gate on the right
    set rcell [device res_xhigh_po_0p35 l $feedback_half nx 2]
    lassign [outline $rcell] rx1 ry1 rx2 ry2
    lassign [outline [device res_xhigh_po_0p35 l $feedback_half]] - - single
    set pitch_r [expr {$rx2 - $rx1 - 2 * $single}]
    set ends [expr {$feedback_half / 2.0 + 1.0}]
    set rx [expr {($gate + $amp) / 2.0 - $ends}]
    set ry [expr {$vdd + 3.0 + ($rx2 - $rx1) / 2.0}]
    place $rcell $rx $ry 90
    set ::receiver_top($name) [expr {$ry + ($rx2 - $rx1) / 2.0}]
    set rows [list [expr {$ry - $pitch_r / 2.0}] [expr {$ry + $pitch_r / 2.0}]]
    via via1 $amp [lindex $rows 0]
    wire m2 0.26 $amp [lindex $tops 0] $amp [lindex $rows 0]
    via via1 $gate [lindex $rows 1]

    # gate, bottom plate out to the right on metal3
    rect m3 [expr {$plate - 0.2}] [expr {$cy - 0.3}] [expr {$gate + 0.3}] [expr {$cy + 0.3}]
    via via2 $gate $cy
    wire m2 0.26 $gate $jog $gate [expr {max($cy, [lindex $rows 1])}]
    via via4 0 $cy

    # The switch pair hangs from the vdd rail under the left ends of the halves, p above n. Its gates leave
    # from the outer pads, line_off to the left and line_en to the right.
    set left [expr {$rx - $ends}]
    set xs [expr {$left - 2.0}]
    set switch [pair $switch_n $switch_p]
    lassign $switch ncell pcell nw nl pw pl nh ph
    set sp [expr {$vdd - $ph / 2.0}]
    set sn [expr {$vdd - $ph - 1.3 - $nh / 2.0}]
    set sd [expr {$pl / 2.0 + 0.145}]
    place $ncell $xs $sn
    place $pcell $xs $sp
    set pup [expr {$sp + $pw / 2.0 + 0.275}]
    set ndown [expr {$sn - $nw / 2.0 - 0.275}]
    foreach y [list [expr {2 * $sp - $pup}] [expr {2 * $sn - $ndown}]] {
        rect m1 [expr {$xs - 0.225}] [expr {$y - 0.115}] [expr {$xs + 0.225}] [expr {$y + 0.115}]
    }
    rect m1 [expr {$xs - 0.93}] [expr {$pup - 0.115}] [expr {$xs + 0.145}] [expr {$pup + 0.115}]
    via via1 [expr {$xs - 0.8}] $pup
    wire m2 0.26 [expr {$xs - 0.8}] $pup [expr {$xs - 0.8}] $off_track
    via via2 [expr {$xs - 0.8}] $off_track
    rect m1 [expr {$xs - 0.145}] [expr {$ndown - 0.115}] [expr {$xs + 0.93}] [expr {$ndown + 0.115}]
    via via1 [expr {$xs + 0.8}] $ndown
    wire m2 0.26 [expr {$xs + 0.8}] $ndown [expr {$xs + 0.8}] $en_track
    via via2 [expr {$xs + 0.8}] $en_track

    # return on the left strips up to the upper half, feedback on the right under the resistor to the lower
    set feedback [expr {$vdd + 2.7}]
    foreach side {-1 1} {
        via via1 [expr {$xs + $side * $sd}] $sn
        via via1 [expr {$xs + $side * $sd}] $sp
    }
    wire m2 0.26 [expr {$xs - $sd}] $sn [expr {$xs - $sd}] [lindex $rows 1]
    wire m2 0.26 [expr {$xs - $sd}] [lindex $rows 1] $left [lindex $rows 1]
    via via1 $left [lindex $rows 1]
    wire m2 0.26 [expr {$xs + $sd}] $sn [expr {$xs + $sd}] $feedback
    wire m2 0.26 [expr {$xs + $sd}] $feedback $left $feedback
    wire m2 0.26 $left $feedback $left [lindex $rows 0]
    via via1 $left [lindex $rows 0]

    # rails and the enable tracks across the pitch, ties up to the shield
    set half [expr {$pitch / 2.0}]
    rect m1 -$half [expr {$rail - 0.4}] $half [expr {$rail + 0.1}]
    rect m1 -$half [expr {$vdd - 0.1}] $half [expr {$vdd + 2.4}]
    foreach track [list $off_track $en_track] {
        rect m3 -$half [expr {$track - 0.25}] $half [expr {$track + 0.25}]
    }
    foreach tx [list [expr {$half - 6}] [expr {6 - $half}]] {
        via via1 $tx $rail
        wire m2 0.28 $tx $rail [expr {$tx + 0.6}] $rail
        via via2 [expr {$tx + 0.6}] $rail
    }

    # hole in the shield around the plate, for the top cell
    set margin 1.5
    set ::hole($name) [list [expr {$cx1 - ($cx1 + $cx2) / 2.0 - $margin}] [expr {$cy - ($cy2 - $cy1) / 2.0 - $margin}] \
        [expr {$gate + 0.3 + $margin}] [expr {$cy + ($cy2 - $cy1) / 2.0 + $margin}]]
    set ::tap_x($name) $out
    set ::rails [list $rail $vdd $jog $off_track $en_track]
}

# line_en inverter between the first receiver's rails, input from the strip edge
proc enable {x rail vdd jog off_track en_track} {
    global enable_n enable_p
    lassign [column $x [pair $enable_n $enable_p] $rail $vdd $jog] ny py ndrain pdrain input
    via via1 $ndrain $ny
    via via1 $pdrain $py
    wire m2 0.26 $ndrain $ny $pdrain $off_track
    via via2 $pdrain $off_track
    wire m2 0.26 $input 0.13 $input $en_track
    via via2 $input $en_track
    port line_en m2 [expr {$input - 0.13}] 0 [expr {$input + 0.13}] 0.3
}

# trim bank: switches on the bottom rail, their capacitor groups above, fixed capacitor at the right
proc bank {x0} {
    global bank_unit bank_switch bits fixed_cap
    lassign $bank_unit uw ul
    lassign $bank_switch sw sl
    set unit [device cap_mim_m3_1 w $uw l $ul bconnect 0]
    lassign [outline $unit] ux1 uy1 ux2 uy2
    # The generator puts a bottom plate contact on the right of every unit, which sets the pitch.
    set step_x [expr {$ux2 - $ux1 + 1.46 + 0.6}]
    set step_y [expr {$ul + 0.9}]
    set shapes {{1 1} {1 2} {2 2} {2 4} {4 4}}
    set rows [tcl::mathfunc::max {*}[lmap shape [lrange $shapes 0 $bits-1] {lindex $shape 1}]]
    set x $x0
    set top 0
    set probe [device nfet_01v8 w $sw l $sl nf 1 viagb 100]
    lassign [outline $probe] - sy1 - sy2
    set base [expr {0.6 + $sy2 - $sy1 + 1.5}]
    for {set i 0} {$i < $bits} {incr i} {
        lassign [lindex $shapes $i] columns count
        set nf [expr {1 << $i}]
        set cell [device nfet_01v8 w $sw l $sl nf $nf viagb 100]
        lassign [outline $cell] sx1 sy1 sx2 sy2
        set width [expr {($columns - 1) * $step_x + $ux2 - $ux1 + 1.46}]
        set cx [expr {$x + $width / 2.0}]
        set sy [expr {0.6 + ($sy2 - $sy1) / 2.0}]
        place $cell $cx $sy

        # sources down to the rail, drains on a bar out to the right, gate bars joined on the left
        foreach sx [strips $cx $sl $nf] j [lseq [expr {$nf + 1}]] {
            if {$j % 2} {
                via via1 $sx [expr {$sy - 1}]
                via via1 $sx 0.6
                wire m2 0.26 $sx 0.6 $sx [expr {$sy - 1}]
            } else {
                via via1 $sx [expr {$sy + 1}]
            }
        }
        set right [expr {$cx + ($sx2 - $sx1) / 2.0 + 0.6}]
        set left [expr {$cx - ($sx2 - $sx1) / 2.0 - 0.6}]
        wire m2 0.34 [lindex [strips $cx $sl $nf] 0] [expr {$sy + 1}] $right [expr {$sy + 1}]
        foreach side {1 -1} {
            set yb [gate_bar $cx $sy $sw $sl $nf $side]
            rect m1 [expr {$left - 0.13}] [expr {$yb - 0.115}] $cx [expr {$yb + 0.115}]
            via via1 $left $yb
        }
        wire m2 0.26 $left 0 $left [expr {$sy + $sw / 2.0 + 0.275}]
        port trim$i m2 [expr {$left - 0.13}] 0 [expr {$left + 0.13}] 0.3

        # capacitor group on one bottom plate, fed from the drain bar through a tab under it
        for {set c 0} {$c < $columns} {incr c} {
            for {set r 0} {$r < $count} {incr r} {
                set ux [expr {$x + ($ux2 - $ux1) / 2.0 + $c * $step_x}]
                set uy [expr {$base + 0.2 + $ul / 2.0 + $r * $step_y}]
                place $unit [expr {$ux - ($ux1 + $ux2) / 2.0}] [expr {$uy - ($uy1 + $uy2) / 2.0}]
                via via4 $ux $uy
            }
        }
        set plate_top [expr {$base + $count * $step_y - 0.5}]
        rect m3 $x $base [expr {$x + $width}] $plate_top
        set tab [expr {$base - 0.8}]
        via via2 $right $tab
        rect m3 [expr {$right - 0.3}] [expr {$tab - 0.25}] [expr {$right + 0.3}] [expr {$base + 0.1}]
        wire m2 0.26 $right [expr {$sy + 1}] $right $tab
        set top [expr {max($top, $plate_top)}]
        set x [expr {$x + $width + 3.0}]
    }

    # fixed capacitor, bottom plate down to the rail
    lassign $fixed_cap fw fl
    set cell [device cap_mim_m3_1 w $fw l $fl bconnect 0]
    lassign [outline $cell] fx1 fy1 fx2 fy2
    set fx [expr {$x + ($fx2 - $fx1) / 2.0}]
    set fy [expr {$base + ($fy2 - $fy1) / 2.0}]
    place $cell [expr {$fx - ($fx1 + $fx2) / 2.0}] [expr {$fy - ($fy1 + $fy2) / 2.0}]
    for {set yv [expr {$fy - $fl / 2.0 + 1.5}]} {$yv < $fy + $fl / 2.0 - 1} {set yv [expr {$yv + 3}]} {
        via via4 $fx $yv
    }
    set tab [expr {$base - 0.8}]
    rect m3 [expr {$fx - 0.3}] [expr {$tab - 0.25}] [expr {$fx + 0.3}] [expr {$base + 0.1}]
    via via2 $fx $tab
    via via1 $fx 0.6
    wire m2 0.26 $fx 0.6 $fx $tab
    return [list [expr {$x + $fx2 - $fx1}] [expr {max($top, $base + $fy2 - $fy1)}]]
}

# mos pair, gates up to the line end metal5, n sources to a spine on the bottom rail, p sources to one on the vdd rails
proc moscaps {x0 base spine_vss spine_vdd vdd_rail} {
    global moscap
    lassign $moscap w l nf
    set ncell [device nfet_01v8 w $w l $l nf $nf]
    set pcell [device pfet_01v8 w $w l $l nf $nf viagt 100]
    lassign [outline $ncell] nx1 ny1 nx2 ny2
    lassign [outline $pcell] px1 py1 px2 py2
    set x [expr {$x0 + ($nx2 - $nx1) / 2.0}]
    set ny [expr {$base + ($ny2 - $ny1) / 2.0}]
    set py [expr {$base + ($ny2 - $ny1) + 1.3 + ($py2 - $py1) / 2.0}]
    place $ncell $x $ny
    place $pcell $x $py
    foreach y [list $ny $py] spine [list $spine_vss $spine_vdd] {
        plates $x $y $w $l $nf $spine 6 3
    }
    set top [expr {$py + ($py2 - $py1) / 2.0}]
    via via1 $spine_vss 0.6
    wire m2 0.26 $spine_vss 0.6 $spine_vss $ny
    via via1 $spine_vdd $vdd_rail
    via via1 $spine_vdd [expr {$top + 0.15}]
    wire m2 0.26 $spine_vdd $vdd_rail $spine_vdd [expr {$top + 0.15}]
    return [list [expr {$x + ($nx2 - $nx1) / 2.0}] $top]
}

# a mos capacitor's diffusion strips to its spine on metal2, and its gate bars up to metal5 every few fingers
proc plates {x y w l nf spine every offset} {
    foreach sx [strips $x $l $nf] {via via1 $sx $y}
    wire m2 0.34 $spine $y [lindex [strips $x $l $nf] end] $y
    foreach side {1 -1} {
        set yb [gate_bar $x $y $w $l $nf $side]
        foreach fx [fingers $x $l $nf] k [lseq $nf] {
            if {$k % $every == $offset} {stack $fx $yb}
        }
    }
}

# mid-rail divider for the coil return, one resistor above the other
proc divider {x top} {
    global divider_length
    set cell [device res_xhigh_po_0p35 l $divider_length]
    lassign [outline $cell] rx1 ry1 rx2 ry2
    set half [expr {($ry2 - $ry1) / 2.0}]
    set ends [expr {$divider_length / 2.0 + 1.0}]
    set up [expr {$top - 1.2 - $half}]
    set down [expr {1.2 + $half}]
    place $cell $x $up
    place $cell $x $down
    wire m1 0.25 $x [expr {$up + $ends}] $x [expr {$top + 0.15}]
    wire m1 0.25 $x [expr {$down - $ends}] $x 0.45
    wire m1 0.25 $x [expr {$down + $ends}] $x [expr {$up - $ends}]
    stack $x [expr {($up + $down) / 2.0}]
    return [expr {$x + ($rx2 - $rx1) / 2.0}]
}

# coil return capacitor, gates up to the coil_ret metal5, sources and drains to spines on the bottom rail
proc coil_return {x0 top} {
    global return_fet return_fingers
    lassign $return_fet w l m
    set nf $return_fingers
    set cell [device nfet_01v8 w $w l $l nf $nf]
    lassign [outline $cell] dx1 dy1 dx2 dy2
    set width [expr {$dx2 - $dx1}]
    set height [expr {$dy2 - $dy1}]
    set rows [expr {int(($top - 2.6 + 1.0) / ($height + 1.0))}]
    set count [expr {$m / $nf}]
    set columns [expr {($count + $rows - 1) / $rows}]
    for {set c 0} {$c < $columns} {incr c} {
        set x [expr {$x0 + 2.0 + $c * ($width + 2.0) + $width / 2.0}]
        set spine [expr {$x - $width / 2.0 - 1.0}]
        set high 0.6
        for {set r 0} {$r < $rows && $c * $rows + $r < $count} {incr r} {
            set y [expr {1.3 + $height / 2.0 + $r * ($height + 1.0)}]
            place $cell $x $y
            plates $x $y $w $l $nf $spine 3 1
            set high $y
        }
        via via1 $spine 0.6
        wire m2 0.26 $spine 0.6 $spine $high
        lappend ::risers [list $spine $high]
    }
    return [expr {$x0 + 2.0 + $columns * ($width + 2.0)}]
}

# coil end, left to right: bank and mos pair, divider, coil return
proc tank {x0 vdd_rail} {
    lassign [bank [expr {$x0 + 2.0}]] bank_right bank_top
    lassign [moscaps [expr {$x0 + 2.0}] [expr {$bank_top + 1.0}] [expr {$x0 + 0.8}] [expr {$x0 - 0.5}] $vdd_rail] pair_right top
    set right [expr {max($bank_right, $pair_right) + 0.5}]
    set split [expr {$right + 3.5}]
    set end [coil_return [expr {[divider $split $top] + 1.0}] $top]

    # rails and the two metal5 plates
    rect m1 $x0 0.2 $end 0.7
    rect m1 [expr {$x0 - 0.8}] [expr {$top - 0.1}] $end [expr {$top + 0.4}]
    rect m5 $x0 0.5 $right [expr {$top + 0.6}]
    port coil_ret m5 [expr {$split - 1.2}] 0.5 $end [expr {$top + 0.6}]
    return [list $end $top]
}

# cuts between the strap layers, side by side rather than stacked
proc stitch {x y1 y2 {pad 0}} {
    if {$pad} {rect m2 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 2.3}] [expr {$y2 + 0.2}]}
    foreach name {via1 via2 via3 via4} offset {0 1.3 2.8 4.2} width {0.8 0.8 0.8 1.4} {
        rect $name [expr {$x + $offset}] $y1 [expr {$x + $offset + $width}] $y2
    }
}

proc stitches {x1 x2 step avoid} {
    set sites {}
    for {set x $x1} {$x + 6 < $x2} {set x [expr {$x + $step}]} {
        set clear 1
        foreach a $avoid {
            if {$a > $x - 4 && $a < $x + 10} {set clear 0}
        }
        if {$clear} {lappend sites $x}
    }
    return $sites
}

# vdd strap on every metal but metal2, which is left to the vss risers, and vss strap above it on all five
proc straps {x0 end top y1 risers} {
    global vdd_strap vss_strap strap_gap
    set mid [expr {$top + $vdd_strap}]
    set low [expr {$mid + $strap_gap}]
    set high [expr {$low + $vss_strap}]

    # vdd over the receivers and over the tank, where metal1 joins the tank's top rail
    # The upper metals step back from the line and from the tank's plates to keep their share of
    # the line capacitance small.
    foreach layer {m1 m3 m4 m5} below {0 2 3 5} above {-0.1 1 2 3} {
        rect $layer 0 [expr {$y1 + $below}] [expr {$x0 - 2}] $mid
        rect $layer [expr {$x0 - 4}] [expr {$top + $above}] $end $mid
    }
    foreach x [stitches 4 [expr {$x0 - 2}] 25 $risers] {
        stitch $x [expr {$y1 + 5.5}] [expr {$mid - 0.5}] 1
    }
    foreach x [stitches [expr {$x0 + 2}] $end 25 $risers] {
        stitch $x [expr {$top + 3.5}] [expr {$mid - 0.5}] 1
    }

    # vss
    foreach layer {m1 m2 m3 m4 m5} {rect $layer 0 $low $end $high}
    foreach x [stitches 4 $end 25 {}] {
        stitch $x [expr {$low + 0.5}] [expr {$high - 0.5}]
    }

    port vdd m5 0 [expr {$y1 + 5}] 2 $mid
    port vss m5 0 $low 2 $high
    return $low
}

# top cell
proc tap_array {} {
    global taps pitch line_width node_length lead strip hole tap_x rails risers receiver_top tallest
    global stage_n stage_p feedback_half far_stage_n far_stage_p far_feedback_half hold_p
    load tap_array
    set y1 [expr {($strip - $line_width) / 2.0}]
    set y2 [expr {$y1 + $line_width}]
    set ym [expr {($y1 + $y2) / 2.0}]

    # line segments, with plain metal5 at every node for its via
    set nodes [lmap k [lseq $taps] {expr {$lead + ($k + 0.5) * $pitch}}]
    set ends [list $lead {*}$nodes [expr {$lead + $taps * $pitch}]]
    for {set k 0} {$k <= $taps} {incr k} {
        set a [lindex $ends $k]
        set b [lindex $ends $k+1]
        if {$k > 0} {set a [expr {$a + $node_length / 2.0}]}
        if {$k < $taps} {set b [expr {$b - $node_length / 2.0}]}
        set cell [device res_generic_m5 w $line_width l [expr {$b - $a}]]
        place $cell [expr {($a + $b) / 2.0}] $ym 90
    }
    foreach x $nodes {
        rect m5 [expr {$x - $node_length / 2.0}] $y1 [expr {$x + $node_length / 2.0}] $y2
    }
    port line m5 0 $y1 $lead $y2
    set far [expr {$lead + $taps * $pitch}]
    set end [expr {$far + $pitch}]
    rect m5 $far $y1 $end $y2
    port line_end m5 [expr {$end - 2}] $y1 $end $y2

    # receivers and the shield
    # Both receivers take their rows from the tallest devices of the two, so that their rails and tracks join.
    set stages [lmap n [list $hold_p {*}$stage_n {*}$far_stage_n] p [list $hold_p {*}$stage_p {*}$far_stage_p] {pair $n $p}]
    set tallest [list [tcl::mathfunc::max {*}[lmap s [lrange $stages 1 end] {lindex $s 6}]] \
        [tcl::mathfunc::max {*}[lmap s $stages {lindex $s 7}]]]
    receiver tap_receiver $stage_n $stage_p $feedback_half
    receiver far_receiver $far_stage_n $far_stage_p $far_feedback_half
    load tap_array
    rect m3 0 0 $end $strip
    set k 0
    foreach x [list {*}$nodes [expr {$far + $pitch / 2.0}]] {
        set cell [expr {$k < $taps ? "tap_receiver" : "far_receiver"}]
        place $cell $x 0
        lassign $hole($cell) hx1 hy1 hx2 hy2
        box values [expr {$x + $hx1}] $hy1 [expr {$x + $hx2}] $hy2
        erase m3
        set name [expr {$k < $taps ? "tap$k" : "far"}]
        port $name m2 [expr {$x + $tap_x($cell) - 0.13}] 0 [expr {$x + $tap_x($cell) + 0.13}] 0.3
        incr k
    }
    lassign $rails vss vdd jog off_track en_track
    enable [expr {[lindex $nodes 0] - 20}] $vss $vdd $jog $off_track $en_track
    set risers {}
    lassign [tank $end $vdd] right top

    # ties from every receiver's rails to the straps, and one vss riser for the bank and the mos pair
    set floor [expr {max($strip, $receiver_top(tap_receiver), $receiver_top(far_receiver)) + 1.0}]
    set columns [lmap x [list {*}$nodes [expr {$far + $pitch / 2.0}]] {expr {$x + 16}}]
    foreach x $columns {
        rect m1 [expr {$x - 1.5}] [expr {$vdd + 1}] [expr {$x + 1.5}] [expr {$floor + 0.5}]
        lappend ties [expr {$x + 4}]
    }
    lappend ties [expr {$end - 3}]
    set low [straps $end $right $top $floor [list {*}$ties {*}[lmap r $risers {lindex $r 0}]]]
    foreach x $ties {lappend risers [list $x [expr {$vss - 0.4}]]}
    foreach r $risers {
        lassign $r x y
        rect m2 [expr {$x - 0.5}] $y [expr {$x + 0.5}] [expr {$low + 1}]
    }
    foreach x $ties {
        rect via1 [expr {$x - 0.4}] [expr {$vss - 0.34}] [expr {$x + 0.4}] [expr {$vss + 0.04}]
    }
}

proc lseq {n} {
    set list {}
    for {set i 0} {$i < $n} {incr i} {lappend list $i}
    return $list
}

units microns
snap internal
box values 0 0 0 0
tap_array
load tap_array
file mkdir build/layout
gds write build/layout/tap_array.gds
quit -noprompt
