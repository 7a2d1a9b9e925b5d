# Delay stage of the ring. It uses the drawing procedures of leaves.tcl, which is sourced first.

# Lane tracks from the bottom. The n gates on run_b climb past run only far from M7, the one p
# gate on run, so every n gate within 0.4 um of a p gate still has the lower lane. vbp runs above
# the p band, where M1 is contacted, and run_local along the top of M25.
array set delay_lane {
    inp 0 inn 0 vbn 1 preset 2 run 3 run_b 4 preset_b 5
}
set delay_lanes 6
set delay_ring_nets {vbn preset run run_b preset_b vbp}
set delay_lane_nets {vbn preset run run_b preset_b}

proc lvt {type} { return [string match *lvt $type] }

# Columns of a stack: {left right contact height} in cell x. A column between an lvt gate and a
# normal gate is 0.42 um wide for lvtn.3b.
proc stack_columns {x gates nets} {
    set columns {}
    set left $x
    for {set i 0} {$i < [llength $nets]} {incr i} {
        set before [expr {$i > 0 ? [lindex $gates [expr {$i - 1}]] : ""}]
        set after [expr {$i < [llength $gates] ? [lindex $gates $i] : ""}]
        set width 0.36
        if {$before ne "" && $after ne "" && [lvt [lindex $before 0]] != [lvt [lindex $after 0]]} { set width 0.42 }
        set right [expr {$left + $width}]
        set contact [expr {($left + $right) / 2}]
        if {$before eq ""} {
            set height [lindex $after 2]
        } elseif {$after eq ""} {
            set height [lindex $before 2]
        } else {
            set height [expr {max([lindex $before 2], [lindex $after 2])}]
            # The contact leans towards the taller gate, so it can run its full height next to the step.
            if {[lindex $before 2] > [lindex $after 2]} { set contact [expr {$left + 0.14}] }
            if {[lindex $before 2] < [lindex $after 2]} { set contact [expr {$right - 0.14}] }
        }
        lappend columns [list $left $right $contact $height]
        if {$after ne ""} { set left [expr {$right + [lindex $after 1]}] }
    }
    return $columns
}

proc stack_width {gates nets} {
    return [expr {[lindex [stack_columns 0 $gates $nets] end 1]}]
}

# Island variant of leaves.tcl with its own width and Vt for every gate: gates {{type L W net ?mode?} ...}.
# A gate is contacted on the lane side, or at the far end of the band (top), or left as a poly line
# across the lane (strip), or run in poly to its own lane track and contacted there over the
# column on its left (poly). A top contact moves over the left column too (top_left) where the
# right column is the taller (top_right in the mirror image), since it must keep 0.19 um from that
# diffusion (licon.14).
# Where two neighbours differ in width the diffusion steps up on the side of the wider gate, 0.075 um
# clear of the narrow gate's poly end (poly.4).
proc stack {side x gates nets} {
    global C delay_lane
    set diff [expr {$side eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$side eq "n" ? "ndiffc" : "pdiffc"}]
    set columns [stack_columns $x $gates $nets]

    for {set i 0} {$i < [llength $nets]} {incr i} {
        lassign [lindex $columns $i] left right cx height
        set net [lindex $nets $i]
        set low $height
        if {$i > 0 && $i < [llength $gates]} {
            set w_before [lindex $gates [expr {$i - 1}] 2]
            set w_after [lindex $gates $i 2]
            set low [expr {min($w_before, $w_after)}]
            if {$w_before > $w_after} { rect $diff $left [band_y $side $low] [expr {$right - 0.075}] [band_y $side $height] }
            if {$w_before < $w_after} { rect $diff [expr {$left + 0.075}] [band_y $side $low] $right [band_y $side $height] }
        }
        rect $diff $left [band_y $side 0] $right [band_y $side $low]
        rect $contact [expr {$cx - 0.085}] [band_y $side 0.06] [expr {$cx + 0.085}] [band_y $side [expr {$height - 0.06}]]
        rect li [expr {$cx - 0.085}] [band_y $side -0.02] [expr {$cx + 0.085}] [band_y $side [expr {$height + 0.02}]]
        set reach [expr {$net in {vdd vss} ? $height : min($height, $C(depth,$side))}]
        rect mcon [expr {$cx - 0.085}] [band_y $side 0.12] [expr {$cx + 0.085}] [band_y $side [expr {$reach - 0.06}]]
        lappend C(sd,$side) [list $net $cx $height]
        if {$i == [llength $gates]} break

        lassign [lindex $gates $i] type length w gnet mode
        set gx $right
        set gc [expr {$gx + $length / 2}]
        set half [expr {max($length / 2, 0.135)}]
        rect $type $gx [band_y $side 0] [expr {$gx + $length}] [band_y $side $w]
        switch -- $mode {
            top - top_left - top_right {
                switch $mode {
                    top { set pad $gc }
                    top_left { set pad [expr {[lindex $columns $i 1] - 0.18}] }
                    top_right { set pad [expr {[lindex $columns [expr {$i + 1}] 0] + 0.18}] }
                }
                set half_pad [expr {$mode eq "top" ? $half : 0.135}]
                rect poly $gx [band_y $side -0.13] [expr {$gx + $length}] [band_y $side [expr {$w + 0.16}]]
                rect poly [expr {min($gx, $pad - $half_pad)}] [band_y $side [expr {$w + 0.16}]] [expr {max($gx + $length, $pad + $half_pad)}] [band_y $side [expr {$w + 0.49}]]
                rect pc [expr {$pad - 0.085}] [band_y $side [expr {$w + 0.24}]] [expr {$pad + 0.085}] [band_y $side [expr {$w + 0.41}]]
                rect li [expr {$pad - 0.165}] [band_y $side [expr {$w + 0.24}]] [expr {$pad + 0.165}] [band_y $side [expr {$w + 0.41}]]
                rect mcon [expr {$pad - 0.085}] [band_y $side [expr {$w + 0.24}]] [expr {$pad + 0.085}] [band_y $side [expr {$w + 0.41}]]
                rect m1 [expr {$pad - 0.13}] [band_y $side [expr {$w + 0.16}]] [expr {$pad + 0.13}] [band_y $side [expr {$w + 0.49}]]
                lappend C(top,$side) [list $gnet $pad [band_y $side [expr {$w + 0.325}]]]
                continue
            }
            strip {
                rect poly $gx [band_y $side [expr {$w + 0.13}]] [expr {$gx + $length}] [lane_y $side 0.16]
                lappend C(strip,$side) [list $gnet $gc]
                continue
            }
            poly {
                set y [track_y l $delay_lane($gnet)]
                set pad [lindex $columns $i 0]
                set pad [expr {($pad + [lindex $columns $i 1]) / 2}]
                rect poly $gx [band_y $side [expr {$w + 0.13}]] [expr {$gx + $length}] $y
                rect poly [expr {$pad - 0.135}] [expr {$y - 0.165}] [expr {$gx + $length}] [expr {$y + 0.165}]
                poly_contact $pad $y
                lappend C(extra) [list $gnet $pad]
                continue
            }
        }
        rect poly $gx [band_y $side [expr {$w + 0.13}]] [expr {$gx + $length}] [lane_y $side 0.16]
        rect poly [expr {$gc - $half}] [lane_y $side 0.16] [expr {$gc + $half}] [lane_y $side 0.49]
        rect pc [expr {$gc - 0.085}] [lane_y $side 0.24] [expr {$gc + 0.085}] [lane_y $side 0.41]
        rect li [expr {$gc - 0.165}] [lane_y $side 0.24] [expr {$gc + 0.165}] [lane_y $side 0.41]
        set next [lindex $nets [expr {$i + 1}]]
        if {$gnet eq $net || $gnet eq $next} {
            set tie [lindex $columns [expr {$gnet eq $net ? $i : $i + 1}] 2]
            rect li [expr {$tie - 0.085}] [lane_y $side 0] [expr {$tie + 0.085}] [lane_y $side 0.41]
            rect li $tie [lane_y $side 0.24] $gc [lane_y $side 0.41]
        } else {
            rect mcon [expr {$gc - 0.085}] [lane_y $side 0.24] [expr {$gc + 0.085}] [lane_y $side 0.41]
            rect m1 [expr {$gc - 0.13}] [lane_y $side 0.16] [expr {$gc + 0.13}] [lane_y $side 0.49]
            lappend C(gate,$side) [list $gnet $gc]
        }
    }
    return [lindex $columns end 1]
}

# The p band is taller than LU.3 allows from the top tap alone, so n taps run up both cell edges.
proc edge_taps {} {
    global C
    foreach {x1 x2} [list 0 0.34 [expr {$C(w) - 0.34}] $C(w)] {
        set inner [expr {$x1 + 0.1}]
        if {$x1 > 0} { set inner [expr {$x2 - 0.27}] }
        rect nsubdiff $x1 $C(yl1) $x2 [expr {$C(top) - 0.07}]
        rect nsubdiffcont $inner [expr {$C(yl1) + 0.2}] [expr {$inner + 0.17}] [expr {$C(top) - 0.6}]
        rect li $inner [expr {$C(yl1) + 0.12}] [expr {$inner + 0.17}] [expr {$C(top) - 0.155}]
        rect mcon $inner [expr {$C(yl1) + 0.2}] [expr {$inner + 0.17}] [expr {$C(top) - 0.6}]
        rect m1 [expr {$x1 > 0 ? $x2 - 0.3 : 0}] [expr {$C(yl1) + 0.12}] [expr {$x1 > 0 ? $x2 : 0.3}] $C(top)
    }
}

proc mirror_net {net} {
    set swap {outp outn outn outp inp inn inn inp psp psn pvp pvn hp hn nsp nsn nvp nvn}
    return [expr {[dict exists $swap $net] ? [dict get $swap $net] : $net}]
}

# Risers of an n gate and a p gate closer than 0.4 um overlap unless the n gate's lane is the lower.
# Magic's DRC merges such risers, so the order is checked here.
proc check_risers {} {
    global C delay_lane
    foreach n_gate $C(gate,n) {
        lassign $n_gate n_net n_x
        foreach p_gate $C(gate,p) {
            lassign $p_gate p_net p_x
            if {$n_net eq $p_net || abs($n_x - $p_x) >= 0.4} continue
            if {$delay_lane($n_net) > $delay_lane($p_net)} {
                error "delay_cell: riser of $n_net at $n_x crosses riser of $p_net at $p_x"
            }
        }
    }
}

# ---------------------------------------------------------------------------------------------
# Left half is the outp side and the right half its mirror image. The keepers stand on one island
# in each band across the axis, next to the output drains, so the keeper gates, the output drains
# and the stubs all lie within 2.5 um of the axis. The run_local inverter is split into one finger
# a half near the cell edges, where its drain reaches the release dummies without crossing a stub.

proc delay_cell {{min_width 0} {measure 0}} {
    global C GAP delay_lane delay_lanes delay_ring_nets delay_lane_nets

    # M29 and M30 in two fingers, one a half (1 um and 0.5 um)
    set inverter_gates {{pfet 0.15 1 run_b}}
    set inverter_nets {run_local vdd}

    # M1 in two fingers of 28 um and M6 in three of 3.735 um (11.205 um). The p band may be tall,
    # but every stub crosses the n band, so it is kept short.
    set p_gates {
        {pfet 0.5 0.42 run}
        {pfet 0.15 12 run_local top_left}
        {pfetlvt 1.5 28 vbp top}
        {pfetlvt 1.5 28 vbp top}
        {pfet 0.15 12 run_b}
        {pfetlvt 0.35 3 inp strip}
        {pfet 0.15 0.42 vdd}
    }
    set p_nets {hp psp psp vdd psp pvp outp vdd}
    set steer_gates {{nfet 0.35 0.42 run_b}}
    set steer_nets {hp nsp}
    set n_gates {
        {nfet 0.15 0.5 run_b}
        {nfetlvt 1.5 3.735 vbn}
        {nfetlvt 1.5 3.735 vbn}
        {nfetlvt 1.5 3.735 vbn}
        {nfetlvt 0.15 2.5 run_b}
        {nfetlvt 0.15 2.5 run}
        {nfetlvt 0.15 1.5 inp strip}
    }
    set n_nets {run_local vss nsp vss nsp nsp nvp outp}

    # Axis islands: M9 and M21, then M11 and M24, M10 and M22. M12 and M23 stand at the inner end
    # of the p islands. M11 reaches preset in poly, which keeps metal1 clear for the rise of outp
    # next to it.
    set axis_p_gates {
        {pfet 0.15 0.84 outn strip}
        {pfet 0.15 0.84 outp strip}
    }
    set axis_p_nets {outp vdd outn}
    set axis_n_gates {
        {nfet 0.15 0.42 preset poly}
        {nfet 0.7 0.6 outn strip}
        {nfet 0.7 0.6 outp strip}
        {nfet 0.15 0.42 vss}
    }
    set axis_n_nets {vss outp vss outn vss}

    set half_p [expr {[stack_width $axis_p_gates $axis_p_nets] / 2}]
    set half_n [expr {[stack_width $axis_n_gates $axis_n_nets] / 2}]
    set p_width [stack_width $p_gates $p_nets]
    set n_width [stack_width $n_gates $n_nets]
    set steer_width [stack_width $steer_gates $steer_nets]
    set natural_half [expr {max(0.2 + $p_width + $GAP + $half_p, 0.2 + $steer_width + $n_width + 2 * $GAP + $half_n)}]
    set natural [expr {round(2 * $natural_half * 200) / 200.0}]
    if {$measure} { return $natural }

    # extra width goes outside the starving devices
    set width [expr {max($natural, $min_width)}]
    set axis [expr {$width / 2}]
    set x_p [expr {$axis - $half_p - $GAP - $p_width}]
    set x_n [expr {$axis - $half_n - $GAP - $n_width}]
    set x_steer [expr {$x_n - $GAP - $steer_width}]
    set left [list \
        [list p $x_n $inverter_gates $inverter_nets] \
        [list p $x_p $p_gates $p_nets] \
        [list n $x_steer $steer_gates $steer_nets] \
        [list n $x_n $n_gates $n_nets]]

    # The p band is drawn 0.45 um taller than M1 for its gate contacts and the vbp track.
    frame delay_cell $width 3.735 2 $delay_lanes 28.45 2
    set C(top,p) {}
    set C(extra) {}
    edge_taps

    foreach island $left {
        lassign $island side x gates nets
        stack $side $x $gates $nets
        set mirrored {}
        foreach gate [lreverse $gates] {
            # M23 (preset_b) stands where M12 (dummy) stands on the left
            set net [expr {[lindex $gate 3] eq "vdd" ? "preset_b" : [mirror_net [lindex $gate 3]]}]
            set mode [string map {top_left top_right} [lindex $gate 4]]
            lappend mirrored [lreplace $gate 3 4 $net $mode]
        }
        set x2 [expr {$width - $x - [stack_width $gates $nets]}]
        stack $side $x2 $mirrored [lmap net [lreverse $nets] {mirror_net $net}]
    }
    stack p [expr {$axis - $half_p}] $axis_p_gates $axis_p_nets
    stack n [expr {$axis - $half_n}] $axis_n_gates $axis_n_nets
    check_risers
    strips [track_y l $delay_lane(run)]

    # vbp above M1
    set vbp_y [lindex [lsearch -index 0 -inline $C(top,p) vbp] 2]
    rect m2 0 [expr {$vbp_y - 0.14}] $width [expr {$vbp_y + 0.14}]
    foreach gate $C(top,p) { if {[lindex $gate 0] eq "vbp"} { via1 [lindex $gate 1] $vbp_y } }

    # Stubs: inp under the inverter's n gate, outp on the n drain of the axis island
    set inp [lindex [lsearch -index 0 -inline $C(strip,n) inp] 1]
    set outp [lindex [lsort -real -decreasing [lmap column $C(sd,n) {expr {[lindex $column 0] eq "outp" ? [lindex $column 1] : [continue]}}]] 0]
    set hp [lindex [lsearch -index 0 -inline $C(sd,n) hp] 1]
    set local [lindex [lsearch -index 0 -inline $C(sd,n) run_local] 1]
    set verticals [list [list inp $inp] [list inn [expr {$width - $inp}]] \
        [list outp $outp] [list outn [expr {$width - $outp}]] \
        [list hp $hp] [list hn [expr {$width - $hp}]]]
    foreach gate $C(extra) { lappend verticals $gate }

    set nets {psp {p 0} psn {p 0} nsp {n 0} nsn {n 0} hp {n 1 p 1} hn {n 1 p 1} outp {n 1 p 1} outn {n 1 p 1}}
    foreach net {inp inn vbn preset run run_b preset_b} { lappend nets $net [list l $delay_lane($net)] }
    route $nets $delay_lane_nets $verticals
    foreach {net x} [list inp $inp inn [expr {$width - $inp}]] { vertical $net $x [list l $delay_lane($net)] bottom }
    foreach {net x} [list outp $outp outn [expr {$width - $outp}]] { vertical $net $x {n 1} bottom }
    foreach {net x} [list hp $hp hn [expr {$width - $hp}]] { vertical $net $x {n 1 p 1} }

    # run_local along the top of M25 and M27, down to the two inverter drains, which line up
    set local_y [lindex [lsearch -index 0 -inline $C(top,p) run_local] 2]
    m2track $local_y $local [expr {$width - $local}]
    foreach gate $C(top,p) { if {[lindex $gate 0] eq "run_local"} { via1 [lindex $gate 1] $local_y } }
    foreach x [list $local [expr {$width - $local}]] {
        foreach y [list [track_y n 1] [track_y p 0]] {
            via1 $x $y
            m2track $y $x $x
            via2 $x $y
        }
        via2 $x $local_y
        m3line $x [expr {[track_y n 1] - 0.17}] [expr {$local_y + 0.17}]
    }

    # Output drains: the n drain next to the axis rises in metal1 through the lane to the p drain
    # of the keeper, and on its way crosses the axis to the other half's keeper strip, outp on the
    # vbn track and outn on the preset track.
    set p_drain [lindex [lsearch -index 0 -inline [lsort -real -decreasing -index 1 $C(sd,p)] outp] 1]
    set jog [track_y l $delay_lane(run)]
    foreach {net own p_own y} [list outp $outp $p_drain [track_y l $delay_lane(vbn)] \
            outn [expr {$width - $outp}] [expr {$width - $p_drain}] [track_y l $delay_lane(preset)]] {
        set strip [lsearch -index 0 -inline $C(strips) $net]
        set target [lindex $strip 1]
        poly_pad $target $y
        rect m1 [expr {$own - 0.13}] [expr {$C(yl0) - 0.06}] [expr {$own + 0.13}] [expr {$jog + 0.115}]
        rect m1 [expr {min($own, $target) - 0.13}] [expr {$y - 0.115}] [expr {max($own, $target) + 0.13}] [expr {$y + 0.115}]
        rect m1 [expr {min($own, $p_own) - 0.13}] [expr {$jog - 0.115}] [expr {max($own, $p_own) + 0.13}] [expr {$jog + 0.115}]
        rect m1 [expr {$p_own - 0.13}] [expr {$jog - 0.115}] [expr {$p_own + 0.13}] [expr {$C(yl1) + 0.06}]
    }

    columns n vss 0
    columns p vdd 0
    tag vss m1 0.3 0.24
    tag vdd m1 0.3 [expr {$C(top) - 0.24}]
    tag vbp m2 0.5 $vbp_y
    foreach {net x region index} [list inp $inp l $delay_lane(inp) inn [expr {$width - $inp}] l $delay_lane(inn) \
            outp $outp n 1 outn [expr {$width - $outp}] n 1] {
        tag $net m2 $x [track_y $region $index]
    }
    set lanes {}
    foreach net $delay_ring_nets {
        set y [expr {$net eq "vbp" ? $vbp_y : [track_y l $delay_lane($net)]}]
        if {$net ne "vbp"} { tag $net m2 0.5 $y }
        lappend lanes $net $y
    }
    save
    return [list $width $C(top) [list $inp [expr {$width - $inp}] $outp [expr {$width - $outp}]] $lanes]
}
