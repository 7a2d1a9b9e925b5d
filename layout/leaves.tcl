# Leaf cells of the ring core (delay_cell, phase_buffer, sa_latch) and the drawing procedures they share.

# Devices of delay_cell as in its schematic: W, L (um) and the fingers drawn. They are resized
# together with cells/delay_cell.sch, since LVS compares the two. The outn half is drawn as the
# mirror image of the outp half, so each device there must equal its partner (M13 = M1 and so on),
# and devices drawn on one diffusion must share a width (M2 and M25, M5 and M26, M7 M9 M12, M8 M10 M11).
# M6 and M18 are drawn in two fingers to keep the n band, which every stage stub crosses, short.
array set device {
    M1  {10.0 1.5  1}
    M2  {8.0  0.35 1}
    M3  {2.0  0.35 1}
    M4  {1.0  0.15 1}
    M5  {1.25 0.15 1}
    M6  {4.0  1.5  2}
    M7  {0.42 0.25 1}
    M8  {0.42 0.25 1}
    M9  {0.42 0.15 1}
    M10 {0.42 0.15 1}
    M11 {0.42 0.15 1}
    M12 {0.42 0.15 1}
    M13 {10.0 1.5  1}
    M14 {8.0  0.35 1}
    M15 {2.0  0.35 1}
    M16 {1.0  0.15 1}
    M17 {1.25 0.15 1}
    M18 {4.0  1.5  2}
    M19 {0.42 0.25 1}
    M20 {0.42 0.25 1}
    M21 {0.42 0.15 1}
    M22 {0.42 0.15 1}
    M23 {0.42 0.15 1}
    M24 {0.42 0.15 1}
    M25 {8.0  0.35 1}
    M26 {1.25 0.15 1}
    M27 {8.0  0.35 1}
    M28 {1.25 0.15 1}
    M29 {2.0  0.15 1}
    M30 {1.0  0.15 1}
}

# Drawing rules in use (um)
set SD 0.36
set GAP 0.27
set PITCH 0.48

# Latch input pins, off the latch axis (um)
set LATCH_PIN 3.3

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Cell frame: rails and taps, then a band of n devices hanging below the gate lane and a band of p
# devices standing on it. Band tracks of metal2 cross the source and drain columns, lane tracks
# collect the gate columns, and metal3 verticals join a net across regions.
proc frame {name width wn nn nl wp np} {
    global C
    array unset C
    load $name
    set C(w) $width
    set C(yl0) [expr {max(0.68 + $wn, 0.80 + ($nn - 1) * 0.48 + 0.22)}]
    set C(yl1) [expr {$C(yl0) + max(1.5, 0.65 + ($nl - 1) * 0.48)}]
    set C(top) [expr {$C(yl1) + max(0.68 + $wp, 0.80 + ($np - 1) * 0.48 + 0.22)}]
    set C(depth,n) [expr {0.39 + ($nn - 1) * 0.48}]
    set C(depth,p) [expr {0.39 + ($np - 1) * 0.48}]
    set C(sd,n) {}
    set C(sd,p) {}
    set C(gate,n) {}
    set C(gate,p) {}
    set C(strip,n) {}
    set C(strip,p) {}
    set C(strips) {}
    set top $C(top)

    # rails and taps
    rect m1 0 0 $width 0.48
    rect psubdiff 0 0.07 $width 0.41
    rect psubdiffcont 0.2 0.155 [expr {$width - 0.2}] 0.325
    rect li 0.12 0.155 [expr {$width - 0.12}] 0.325
    rect mcon 0.2 0.155 [expr {$width - 0.2}] 0.325
    rect m1 0 [expr {$top - 0.48}] $width $top
    rect nwell -0.2 [expr {$C(yl1) - 0.6}] [expr {$width + 0.2}] [expr {$top + 0.11}]
    rect nsubdiff 0 [expr {$top - 0.41}] $width [expr {$top - 0.07}]
    rect nsubdiffcont 0.2 [expr {$top - 0.325}] [expr {$width - 0.2}] [expr {$top - 0.155}]
    rect li 0.12 [expr {$top - 0.325}] [expr {$width - 0.12}] [expr {$top - 0.155}]
    rect mcon 0.2 [expr {$top - 0.325}] [expr {$width - 0.2}] [expr {$top - 0.155}]
}

# y of a point at depth d into a band (away from the lane), or at height d into the lane
proc band_y {side d} {
    global C
    return [expr {$side eq "n" ? $C(yl0) - $d : $C(yl1) + $d}]
}
proc lane_y {side d} {
    global C
    return [expr {$side eq "n" ? $C(yl0) + $d : $C(yl1) - $d}]
}

proc track_y {region index} {
    global C PITCH
    switch $region {
        n { return [expr {$C(yl0) - 0.22 - $index * $PITCH}] }
        l { return [expr {$C(yl0) + 0.325 + $index * $PITCH}] }
        p { return [expr {$C(yl1) + 0.22 + $index * $PITCH}] }
    }
}

proc island_width {gates nets} {
    global SD
    set width [expr {[llength $nets] * $SD}]
    foreach gate $gates { set width [expr {$width + [lindex $gate 0]}] }
    return $width
}

# One diffusion island: gates {{L net} ...} between source and drain nets, every gate contacted on
# the lane side. A gate tied to a neighbouring column is joined to it in local interconnect, and a
# gate marked {L net strip} is left for a poly line across the lane (see strips).
proc island {side type x w gates nets} {
    global C SD
    set diff [expr {$side eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$side eq "n" ? "ndiffc" : "pdiffc"}]
    set width [island_width $gates $nets]
    rect $diff $x [band_y $side 0] [expr {$x + $width}] [band_y $side $w]

    set columns {}
    set cx [expr {$x + $SD / 2}]
    for {set i 0} {$i < [llength $nets]} {incr i} {
        set net [lindex $nets $i]
        rect $contact [expr {$cx - 0.085}] [band_y $side 0.06] [expr {$cx + 0.085}] [band_y $side [expr {$w - 0.06}]]
        rect li [expr {$cx - 0.085}] [band_y $side -0.02] [expr {$cx + 0.085}] [band_y $side [expr {$w + 0.02}]]
        rect mcon [expr {$cx - 0.085}] [band_y $side 0.12] [expr {$cx + 0.085}] [band_y $side [expr {$w - 0.06}]]
        lappend C(sd,$side) [list $net $cx $w]
        lappend columns $cx
        if {$i == [llength $gates]} break
        lassign [lindex $gates $i] length gnet strip
        set gx [expr {$cx + $SD / 2}]
        set gc [expr {$gx + $length / 2}]
        set half [expr {max($length / 2, 0.135)}]
        set right [expr {$gx + $length + $SD / 2}]
        rect poly $gx [band_y $side [expr {$w + 0.13}]] [expr {$gx + $length}] [lane_y $side 0.16]
        rect $type $gx [band_y $side 0] [expr {$gx + $length}] [band_y $side $w]
        if {$strip ne ""} {
            lappend C(strip,$side) [list $gnet $gc]
            set cx $right
            continue
        }
        rect poly [expr {$gc - $half}] [lane_y $side 0.16] [expr {$gc + $half}] [lane_y $side 0.49]
        rect pc [expr {$gc - 0.085}] [lane_y $side 0.24] [expr {$gc + 0.085}] [lane_y $side 0.41]
        rect li [expr {$gc - 0.165}] [lane_y $side 0.24] [expr {$gc + 0.165}] [lane_y $side 0.41]
        if {$gnet eq $net || $gnet eq [lindex $nets [expr {$i + 1}]]} {
            set tie [expr {$gnet eq $net ? $cx : $right}]
            rect li [expr {$tie - 0.085}] [lane_y $side 0] [expr {$tie + 0.085}] [lane_y $side 0.41]
            rect li $tie [lane_y $side 0.24] $gc [lane_y $side 0.41]
        } else {
            rect mcon [expr {$gc - 0.085}] [lane_y $side 0.24] [expr {$gc + 0.085}] [lane_y $side 0.41]
            rect m1 [expr {$gc - 0.13}] [lane_y $side 0.16] [expr {$gc + 0.13}] [lane_y $side 0.49]
            lappend C(gate,$side) [list $gnet $gc]
        }
        set cx $right
    }
    return [expr {$x + $width}]
}

# Poly line across the gate lane from an n gate to the p gate of the same net, with one jog at
# height jog. The pair needs no metal risers, which would each cross half the lane tracks.
proc strips {jog} {
    global C
    foreach gate $C(strip,n) {
        lassign $gate net xn
        set match [lsearch -index 0 -inline $C(strip,p) $net]
        if {$match eq ""} { error "gate of $net drawn as a strip on the n side only" }
        set xp [lindex $match 1]
        rect poly [expr {$xn - 0.075}] [lane_y n 0.16] [expr {$xn + 0.075}] [expr {$jog + 0.075}]
        rect poly [expr {min($xn, $xp) - 0.075}] [expr {$jog - 0.075}] [expr {max($xn, $xp) + 0.075}] [expr {$jog + 0.075}]
        rect poly [expr {$xp - 0.075}] [expr {$jog - 0.075}] [expr {$xp + 0.075}] [lane_y p 0.16]
        lappend C(strips) [list $net $xn $xp $jog]
    }
}

proc poly_contact {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.165}] [expr {$x + 0.13}] [expr {$y + 0.165}]
    via1 $x $y
}

proc tag {name layer x y} {
    rect $layer [expr {$x - 0.07}] [expr {$y - 0.07}] [expr {$x + 0.07}] [expr {$y + 0.07}]
    label $name c $layer
}

# Instance with its own origin at (x, y), after an orientation of getcell (v, h, 180, ...)
proc place {cell x y {orientation ""}} {
    box 0 0 0 0
    getcell $cell {*}$orientation child 0 0 parent [um $x] [um $y]
}

proc via1 {x y} { rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] }
proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}
proc m2track {y x1 x2} { rect m2 [expr {$x1 - 0.19}] [expr {$y - 0.14}] [expr {$x2 + 0.19}] [expr {$y + 0.14}] }
proc m3line {x y1 y2} { rect m3 [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] $y2 }

# Metal1 over every source and drain column: the rail net's run into the rail, the others reach
# only as deep as the device or the band's last track, to keep the phase nets short.
proc columns {side rail} {
    global C
    foreach column $C(sd,$side) {
        lassign $column net cx w
        set depth [expr {$net eq $rail ? ($side eq "n" ? $C(yl0) - 0.2 : $C(top) - 0.2 - $C(yl1)) : max($w, $C(depth,$side))}]
        rect m1 [expr {$cx - 0.13}] [band_y $side 0.06] [expr {$cx + 0.13}] [band_y $side $depth]
    }
}

# Nets: NAME {REGION INDEX ...}; regions n and p are band tracks, l a lane track.
# A lane track of a net in full runs across the whole cell, so abutting cells share it.
proc route {nets {full {}} {verticals {}}} {
    global C
    array set extra {}
    foreach vertical $verticals {
        lassign $vertical net x
        lappend extra($net) $x
    }
    foreach {net places} $nets {
        foreach {region index} $places {
            set y [track_y $region $index]
            set xs [expr {[info exists extra($net)] ? $extra($net) : {}}]
            if {$region eq "l"} {
                foreach strip $C(strips) {
                    lassign $strip snet xn xp jog
                    if {$snet ne $net} continue
                    poly_contact [expr {$y > $jog ? $xp : $xn}] $y
                    lappend xs [expr {$y > $jog ? $xp : $xn}]
                }
                foreach side {n p} {
                    foreach gate $C(gate,$side) {
                        lassign $gate gnet gc
                        if {$gnet ne $net} continue
                        set pad [lane_y $side 0.325]
                        rect m1 [expr {$gc - 0.13}] [expr {min($pad, $y) - 0.165}] [expr {$gc + 0.13}] [expr {max($pad, $y) + 0.165}]
                        via1 $gc $y
                        lappend xs $gc
                    }
                }
            } else {
                foreach column $C(sd,$region) {
                    lassign $column cnet cx w
                    if {$cnet ne $net} continue
                    via1 $cx $y
                    lappend xs $cx
                }
            }
            if {![llength $xs]} { error "net $net has nothing in region $region" }
            set xs [lsort -real $xs]
            if {$net in $full} {
                rect m2 0 [expr {$y - 0.14}] $C(w) [expr {$y + 0.14}]
            } else {
                m2track $y [lindex $xs 0] [lindex $xs end]
            }
        }
    }
}

# Metal3 vertical at x through the net's tracks, or from its track to the cell's bottom or top edge
proc vertical {net x places {edge ""}} {
    global C
    set ys {}
    foreach {region index} $places {
        set y [track_y $region $index]
        via2 $x $y
        lappend ys $y
    }
    set ys [lsort -real $ys]
    set y1 [expr {[lindex $ys 0] - 0.17}]
    set y2 [expr {[lindex $ys end] + 0.17}]
    if {$edge eq "bottom"} { set y1 0 }
    if {$edge eq "top"} { set y2 $C(top) }
    m3line $x $y1 $y2
}

proc finish {pins} {
    global C
    columns n vss
    columns p vdd
    tag vss m1 0.3 0.24
    tag vdd m1 0.3 [expr {$C(top) - 0.24}]
    foreach {net region index x} $pins { tag $net m2 $x [track_y $region $index] }
    save
}

# ---------------------------------------------------------------------------------------------
# Delay stage. Left half is the p output side, right half its mirror image, and the run_local
# inverter for the release dummies sits on the axis. Drawing the halves as mirror images keeps
# the two outputs' loads equal, so the stage adds no skew between pk and pk+4.

proc size {name field} {
    global device
    return [lindex $device($name) [lsearch {w l nf} $field]]
}

proc check_sizes {} {
    global device
    foreach {left right} {M1 M13 M2 M14 M3 M15 M4 M16 M5 M17 M6 M18 M7 M19 M8 M20 M9 M21 M10 M22
            M11 M24 M12 M23 M25 M27 M26 M28} {
        if {$device($left) ne $device($right)} { error "delay_cell: $right must equal its mirror image $left" }
    }
    foreach group {{M2 M25} {M5 M26} {M7 M9 M12} {M8 M10 M11}} {
        foreach name [lrange $group 1 end] {
            if {[size $name w] != [size [lindex $group 0] w]} { error "delay_cell: $group are drawn on one diffusion and must share a width" }
        }
    }
    foreach name [array names device] {
        if {$name ni {M1 M6 M13 M18} && [size $name nf] != 1} { error "delay_cell: only the starving devices are drawn in fingers" }
    }
}

# outputs: edge puts the output column of each keeper island on the side of the cell edge, axis puts
# it on the side of the axis, which brings the stub next to the other half's keeper gate.
proc delay_cell {{min_width 0} {measure 0} {outputs edge}} {
    global C GAP SD
    check_sizes

    # Starving devices, one gate per finger, the rail on both outer ends of every pair
    foreach {side name gate rail rail_net} {p M1 vbp vdd psp n M6 vbn vss nsp} {
        set fingers [size $name nf]
        set finger_w($side) [expr {round([size $name w] / $fingers * 200) / 200.0}]
        set starve_gates($side) {}
        set starve_nets($side) [list $rail]
        for {set i 0} {$i < $fingers} {incr i} {
            lappend starve_gates($side) [list [size $name l] $gate]
            lappend starve_nets($side) [expr {$i % 2 ? $rail : $rail_net}]
        }
    }
    set wp [expr {max($finger_w(p), [size M2 w], [size M3 w], [size M29 w])}]
    set wn [expr {max($finger_w(n), [size M5 w], [size M4 w], [size M30 w])}]

    set switch_p [list [list [size M25 l] run_local] [list [size M2 l] run_b]]
    set switch_n [list [list [size M26 l] run_b] [list [size M5 l] run]]
    set inverter_p [list [list [size M3 l] inp strip]]
    set inverter_n [list [list [size M4 l] inp strip]]
    set keeper_p [list [list [size M12 l] vdd] [list [size M9 l] outn strip] [list [size M7 l] run]]
    set keeper_n [list [list [size M11 l] preset] [list [size M10 l] outn strip] [list [size M8 l] run_b]]
    set keeper_p_nets {vdd outp psp hp}
    set keeper_n_nets {vss outp nsp hp}
    if {$outputs eq "axis"} {
        foreach name {keeper_p keeper_n keeper_p_nets keeper_n_nets} { set $name [lreverse [set $name]] }
    } elseif {$outputs ne "edge"} {
        error "delay_cell: outputs must be edge or axis, not $outputs"
    }
    set axis_gates_p [list [list [size M29 l] run_b]]
    set axis_gates_n [list [list [size M30 l] run_b]]
    set axis_half [expr {max([island_width $axis_gates_p {vdd run_local}], [island_width $axis_gates_n {vss run_local}]) / 2}]

    # left half from the cell edge to the axis
    set starve [expr {max([island_width $starve_gates(p) $starve_nets(p)], [island_width $starve_gates(n) $starve_nets(n)])}]
    set start [expr {0.2 + $starve + $GAP}]
    set x_inverter_p [expr {$start + [island_width $switch_p {psp psp pvp}] + $GAP}]
    set x_inverter_n [expr {$start + [island_width $switch_n {nsp nsp nvp}] + $GAP}]
    set x_keeper_p [expr {$x_inverter_p + [island_width $inverter_p {pvp outp}] + $GAP}]
    set x_keeper_n [expr {$x_inverter_n + [island_width $inverter_n {nvp outp}] + $GAP}]
    set end [expr {max($x_keeper_p + [island_width $keeper_p $keeper_p_nets], $x_keeper_n + [island_width $keeper_n $keeper_n_nets])}]
    set axis [expr {$end + $GAP + $axis_half}]
    if {$measure} { return [expr {2 * $axis}] }
    if {2 * $axis < $min_width} {
        # a wider slot spreads the halves apart from the axis
        set shift [expr {$min_width / 2 - $axis}]
        foreach name {start x_inverter_p x_inverter_n x_keeper_p x_keeper_n axis} { set $name [expr {[set $name] + $shift}] }
    }
    set width [expr {2 * $axis}]
    set p_left [list \
        [list 0.2 pfetlvt $finger_w(p) $starve_gates(p) $starve_nets(p)] \
        [list $start pfetlvt [size M2 w] $switch_p {psp psp pvp}] \
        [list $x_inverter_p pfetlvt [size M3 w] $inverter_p {pvp outp}] \
        [list $x_keeper_p pfet [size M9 w] $keeper_p $keeper_p_nets]]
    set n_left [list \
        [list 0.2 nfetlvt $finger_w(n) $starve_gates(n) $starve_nets(n)] \
        [list $start nfetlvt [size M5 w] $switch_n {nsp nsp nvp}] \
        [list $x_inverter_n nfetlvt [size M4 w] $inverter_n {nvp outp}] \
        [list $x_keeper_n nfet [size M10 w] $keeper_n $keeper_n_nets]]

    frame delay_cell $width $wn 3 10 $wp 3

    # right half: the left half mirrored, with the output and input nets exchanged
    set swap {outp outn outn outp inp inn psp psn pvp pvn hp hn nsp nsn nvp nvn}
    foreach side {p n} {
        set left [set ${side}_left]
        foreach device $left {
            lassign $device x type w gates nets
            island $side $type $x $w $gates $nets
        }
        foreach device [lreverse $left] {
            lassign $device x type w gates nets
            set mirrored {}
            foreach gate [lreverse $gates] {
                # M23 (preset_b) sits where M12 (dummy) sits on the left, and M24 (dummy) where M11 (preset) sits
                switch -- $side,[lindex $gate 1] {
                    p,vdd { lappend mirrored [list [size M23 l] preset_b] }
                    n,preset { lappend mirrored [list [size M24 l] vss] }
                    default { lappend mirrored [lreplace $gate 1 1 [string map $swap [lindex $gate 1]]] }
                }
            }
            set x2 [expr {$width - $x - [island_width $gates $nets]}]
            island $side $type $x2 $w $mirrored [string map $swap [lreverse $nets]]
        }
    }
    island p pfet [expr {$axis - [island_width $axis_gates_p {vdd run_local}] / 2}] [size M29 w] $axis_gates_p {vdd run_local}
    island n nfet [expr {$axis - [island_width $axis_gates_n {vss run_local}] / 2}] [size M30 w] $axis_gates_n {vss run_local}
    strips [track_y l 4]

    # Stubs to the phase channel leave through the bottom edge at mirrored places.
    set inp [expr {$x_inverter_p - 0.6}]
    if {$outputs eq "axis"} {
        set outp [expr {$x_keeper_p + 2.5 * $SD + [size M7 l] + [size M9 l]}]
        set hp [expr {$x_inverter_p + [island_width $inverter_p {pvp outp}] + 0.04}]
    } else {
        set outp [expr {$x_inverter_p + [island_width $inverter_p {pvp outp}] + 0.04}]
        set hp [expr {$x_keeper_p + 1.42}]
    }
    set mirror [list [list inp $inp] [list inn [expr {$width - $inp}]] \
        [list outp $outp] [list outn [expr {$width - $outp}]] \
        [list hp $hp] [list hn [expr {$width - $hp}]] [list run_local $axis]]
    # preset_b, which rests while the ring runs, lies between the two output lanes
    route {
        vbn {l 0} preset {l 1} run {l 2} inp {l 3} inn {l 3} run_b {l 4} outp {n 2 p 2 l 5} outn {n 2 p 2 l 7}
        preset_b {l 6} run_local {n 1 p 1 l 8} vbp {l 9}
        psp {p 0} psn {p 0} pvp {p 1} pvn {p 1} hp {n 1 p 1} hn {n 1 p 1}
        nsp {n 0} nsn {n 0} nvp {n 1} nvn {n 1}
    } {vbn preset run run_b preset_b vbp} $mirror
    foreach net {inp inn} { vertical $net [lindex [lsearch -index 0 -inline $mirror $net] 1] {l 3} bottom }
    foreach {net lane} {outp 5 outn 7} {
        vertical $net [lindex [lsearch -index 0 -inline $mirror $net] 1] [list n 2 p 2 l $lane] bottom
    }
    foreach net {hp hn} { vertical $net [lindex [lsearch -index 0 -inline $mirror $net] 1] {n 1 p 1} }
    vertical run_local $axis {n 1 p 1 l 8}
    finish [list inp l 3 $inp inn l 3 [expr {$width - $inp}] outp n 2 $outp outn n 2 [expr {$width - $outp}] \
        vbn l 0 0.5 preset l 1 0.5 run l 2 0.5 run_b l 4 0.5 preset_b l 6 0.5 vbp l 9 0.5]
    return [list $width $C(top) [list $inp [expr {$width - $inp}] $outp [expr {$width - $outp}]]]
}

# ---------------------------------------------------------------------------------------------
# StrongARM latch. The input pair is one common-centroid quad (inp inn inn inp) sharing the tail,
# and every other device has its mirror image across the axis. The cell is as wide as a buffer
# slot so that the two rows keep one pitch.

proc sa_latch {width} {
    global C GAP LATCH_PIN
    set x [expr {$width / 2 - 5.285}]
    frame sa_latch $width 1 4 5 1 2
    set axis [expr {$width / 2}]
    foreach device {
        {nfet 1 {{0.15 clk}} {vss tail}}
        {nfet 0.42 {{0.5 outp}} {tail outn}}
        {nfet 1 {{0.15 outp}} {outn xn}}
        {nfet 0.5 {{0.15 inp} {0.15 inn}} {xn tail xp}}
        {nfet 0.5 {{0.15 inn} {0.15 inp}} {xp tail xn}}
        {nfet 1 {{0.15 outn}} {xp outp}}
        {nfet 0.42 {{0.5 outn}} {outp tail}}
        {nfet 1 {{0.15 clk}} {tail vss}}
    } {
        lassign $device type w gates nets
        set x [expr {[island n $type $x $w $gates $nets] + $GAP}]
    }
    set x [expr {$axis - 2.655}]
    foreach device {
        {pfet 0.5 {{0.15 clk} {0.15 clk}} {xn vdd outn}}
        {pfet 1 {{0.15 outp}} {outn vdd}}
        {pfet 1 {{0.15 outn}} {vdd outp}}
        {pfet 0.5 {{0.15 clk} {0.15 clk}} {outp vdd xp}}
    } {
        lassign $device type w gates nets
        set x [expr {[island p $type $x $w $gates $nets] + $GAP}]
    }

    set places [list xn -2.025 outn -1.385 inp -$LATCH_PIN clk 0 inn $LATCH_PIN outp 1.385 xp 2.025]
    set verticals {}
    foreach {net offset} $places { lappend verticals [list $net [expr {$axis + $offset}]] }
    route {
        inp {l 0} inn {l 1} outp {n 3 p 0 l 2} outn {n 3 p 0 l 3} clk {l 4}
        tail {n 0} xn {n 1 p 1} xp {n 2 p 1}
    } {} $verticals
    vertical inp [expr {$axis - $LATCH_PIN}] {l 0} top
    vertical inn [expr {$axis + $LATCH_PIN}] {l 1} top
    vertical clk $axis {l 4} bottom
    vertical outn [expr {$axis - 1.385}] {n 3 p 0 l 3}
    vertical outp [expr {$axis + 1.385}] {n 3 p 0 l 2}
    vertical xn [expr {$axis - 2.025}] {n 1 p 1}
    vertical xp [expr {$axis + 2.025}] {n 2 p 1}
    finish [list inp l 0 [expr {$axis - $LATCH_PIN}] inn l 1 [expr {$axis + $LATCH_PIN}] clk l 4 $axis \
        outn p 0 [expr {$axis - 1.2}] outp p 0 [expr {$axis + 1.2}]]
    return [list $C(top) [track_y p 0]]
}

# ---------------------------------------------------------------------------------------------
# Phase buffer, in a slot as wide as a latch. Its row is flipped, so the input leaves through the
# top edge and crosses the free part of the latch slot above on its way to the channel.

proc phase_buffer {width} {
    global C GAP
    frame phase_buffer $width 1.26 2 3 2.52 2
    set x [island n nfet 1.3 0.42 {{0.15 in strip}} {mid vss}]
    island n nfet [expr {$x + $GAP}] 1.26 {{0.15 mid}} {vss out}
    set x [island p pfet 1.3 0.84 {{0.15 in strip}} {mid vdd}]
    island p pfet [expr {$x + $GAP}] 2.52 {{0.15 mid}} {vdd out}
    strips [track_y l 1]
    route {in {l 0} mid {n 0 p 0 l 1} out {n 1 p 1}} {} {{in 0.7} {mid 3.7} {out 4.35}}
    vertical in 0.7 {l 0} bottom
    vertical mid 3.7 {n 0 p 0 l 1}
    vertical out 4.35 {n 1 p 1}
    finish {in l 0 0.7 out p 1 3.8}
    return [list $C(top) [track_y p 1]]
}
