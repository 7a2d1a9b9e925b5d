# Leaf cells of the ring core (phase_buffer, sa_latch, clock_copy) and the drawing procedures they
# share. The delay stage has its own file, delay_cell.tcl.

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

# Poly line across the gate lane from an n gate to the nearest p gate of the same net, with one
# jog at height jog where the two do not line up. The pair needs no metal risers, which would
# each cross half the lane tracks.
proc strips {jog} {
    global C
    foreach gate $C(strip,n) {
        lassign $gate net xn
        set xp ""
        foreach candidate $C(strip,p) {
            lassign $candidate pnet x
            if {$pnet eq $net && ($xp eq "" || abs($x - $xn) < abs($xp - $xn))} { set xp $x }
        }
        if {$xp eq ""} { error "gate of $net drawn as a strip on the n side only" }
        if {abs($xp - $xn) < 0.001} {
            rect poly [expr {$xn - 0.075}] [lane_y n 0.16] [expr {$xn + 0.075}] [lane_y p 0.16]
        } else {
            rect poly [expr {$xn - 0.075}] [lane_y n 0.16] [expr {$xn + 0.075}] [expr {$jog + 0.075}]
            rect poly [expr {min($xn, $xp) - 0.075}] [expr {$jog - 0.075}] [expr {max($xn, $xp) + 0.075}] [expr {$jog + 0.075}]
            rect poly [expr {$xp - 0.075}] [expr {$jog - 0.075}] [expr {$xp + 0.075}] [lane_y p 0.16]
        }
        lappend C(strips) [list $net $xn $xp $jog]
    }
}

# Poly contact up to metal1, and with a via to metal2
proc poly_pad {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.165}] [expr {$x + 0.13}] [expr {$y + 0.165}]
}
proc poly_contact {x y} {
    poly_pad $x $y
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
# only as deep as the device or the band's last track, to keep the phase nets short. With
# to_device 0 they reach only the band's last track, where local interconnect already joins
# the contact over its full height.
proc columns {side rail {to_device 1}} {
    global C
    foreach column $C(sd,$side) {
        lassign $column net cx w
        set reach [expr {$to_device ? max($w, $C(depth,$side)) : $C(depth,$side)}]
        set depth [expr {$net eq $rail ? ($side eq "n" ? $C(yl0) - 0.2 : $C(top) - 0.2 - $C(yl1)) : $reach}]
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
# StrongARM latch. The input pair is one common-centroid quad (inp inn inn inp) sharing the tail,
# and every other device has its mirror image across the axis. The cell is as wide as a buffer
# slot so that the two rows keep one pitch. The input pair, the regenerating nfets and the hold
# devices are low-Vt: at ss, -40 C and 1.62 V a normal nfet barely conducts at the mids'
# crossing (about 0.96 V with the buffer's 1.68 um first-stage pfet, 0.59 V with 0.84 um), and
# with normal devices the latch neither integrated nor regenerated within a step there. The tracks keep the two sides alike where they can: in the lane an empty track
# lies between the inputs and the outputs and another between the outputs and the clock, which
# must stay at the top of the lane since its p gates are contacted there, and in the n band the
# tail runs on both sides of the xn and xp tracks, so the tail kicks both sides alike.

proc sa_latch {width} {
    global C GAP LATCH_PIN
    set x [expr {$width / 2 - 5.285}]
    frame sa_latch $width 1 5 7 1 2
    set axis [expr {$width / 2}]
    foreach device {
        {nfet 1 {{0.15 clk}} {vss tail}}
        {nfetlvt 0.42 {{0.5 outp}} {tail outn}}
        {nfetlvt 1 {{0.15 outp}} {outn xn}}
        {nfetlvt 0.5 {{0.15 inp} {0.15 inn}} {xn tail xp}}
        {nfetlvt 0.5 {{0.15 inn} {0.15 inp}} {xp tail xn}}
        {nfetlvt 1 {{0.15 outn}} {xp outp}}
        {nfetlvt 0.42 {{0.5 outn}} {outp tail}}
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
        inp {l 0} inn {l 1} outp {n 4 p 0 l 3} outn {n 4 p 0 l 4} clk {l 6}
        tail {n 0 n 3} xn {n 1 p 1} xp {n 2 p 1}
    } {} $verticals
    vertical inp [expr {$axis - $LATCH_PIN}] {l 0} top
    vertical inn [expr {$axis + $LATCH_PIN}] {l 1} top
    vertical clk $axis {l 6} bottom
    vertical outn [expr {$axis - 1.385}] {n 4 p 0 l 4}
    vertical outp [expr {$axis + 1.385}] {n 4 p 0 l 3}
    vertical xn [expr {$axis - 2.025}] {n 1 p 1}
    vertical xp [expr {$axis + 2.025}] {n 2 p 1}
    finish [list inp l 0 [expr {$axis - $LATCH_PIN}] inn l 1 [expr {$axis + $LATCH_PIN}] clk l 6 $axis \
        outn p 0 [expr {$axis - 1.2}] outp p 0 [expr {$axis + 1.2}]]
    return [list $C(top) [track_y p 0]]
}

# ---------------------------------------------------------------------------------------------
# Phase buffer, drawn narrow so that the two buffers of a column fit under the stage. Its row is
# flipped, so the input leaves through the top edge towards the phase channel and the first-stage
# output (mid) through the bottom edge towards the latches.

proc phase_buffer {width} {
    global C GAP
    frame phase_buffer $width 1.26 2 3 2.52 2
    set x [island n nfet 1.3 0.42 {{0.15 in strip}} {mid vss}]
    island n nfet [expr {$x + $GAP}] 1.26 {{0.15 mid}} {vss out}
    set x [island p pfet 1.3 1.68 {{0.15 in strip}} {mid vdd}]
    island p pfet [expr {$x + $GAP}] 2.52 {{0.15 mid}} {vdd out}
    strips [track_y l 1]
    route {in {l 0} mid {n 0 p 0 l 1} out {n 1 p 1}} {} {{in 0.7} {mid 3.7} {out 4.35}}
    vertical in 0.7 {l 0} bottom
    vertical mid 3.7 {n 0 p 0 l 1} top
    vertical out 4.35 {n 1 p 1}
    finish {in l 0 0.7 mid l 1 3.7 out p 1 3.8}
    return [list $C(top) [track_y p 1] {0.7 3.7 4.35}]
}

# ---------------------------------------------------------------------------------------------
# Latch clock copy: the buffer's first stage alone, with the same devices and drawing, so that the
# latch clock sees the delay that the latches see on the phases.

proc clock_copy {width} {
    global C
    frame clock_copy $width 0.42 1 2 1.68 1
    island n nfet 1.3 0.42 {{0.15 in strip}} {out vss}
    island p pfet 1.3 1.68 {{0.15 in strip}} {out vdd}
    strips [track_y l 1]
    route {in {l 0} out {n 0 p 0 l 1}} {} {{in 0.7} {out 2.4}}
    vertical in 0.7 {l 0} top
    vertical out 2.4 {n 0 p 0 l 1} top
    finish {in l 0 0.7 out l 1 2.4}
    return [list $C(top) {0.7 2.4}]
}
