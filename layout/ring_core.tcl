# Ring core layout: four delay stages, eight phase buffers, eight latches and their two clock drivers.
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ring_core.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out
file delete {*}[glob -nocomplain *.mag *.gds]
snap internal
drc off

source [file join $root layout leaves.tcl]
source [file join $root layout delay_cell.tcl]

# Stubs at least this far apart (um)
set STUB 0.8

# ---------------------------------------------------------------------------------------------
# Top level, from the bottom: the latch clock copy and drivers, the clock channel, the latches,
# the mid channel, the phase buffers (flipped), the phase channel and the ring. Every row ends in
# a dummy at both sides.
#
# Column c holds one stage and, below it, the two buffers and the two latches of that stage's
# phase pair, so the mid nodes never leave their column. The stages stand in the folded order
# 1, 2, 4, 3, so every link spans one or two columns, and every phase track is drawn to the
# two-column length.

set order {1 2 4 3}
set natural_width [delay_cell 0 1]
set slot [expr {max(11.63, ceil($natural_width / 2 * 100) / 100.0)}]
set pitch [expr {2 * $slot}]
lassign [delay_cell $pitch] stage_width stage_height stage_pins stage_lanes
lassign $stage_pins stage_inp stage_inn stage_outp stage_outn
array set ring_lane $stage_lanes

# The two buffers of a column abut on its centre line, buffer k+4 the mirror image of buffer k.
set buffer_width 5.0

# phases of stage k: outp, outn, inp, inn
proc stage_phases {k} {
    return [list [expr {$k % 4 == 0 ? 4 : $k}] [expr {($k + 4) % 8}] [expr {($k + 3) % 8}] [expr {($k - 1) % 8}]]
}

# Stubs: {x phase}, phase -1 for the vss shield and -2 for the vdd shield
proc stage_stubs {ring_x} {
    global pitch order stage_inp stage_inn stage_outp stage_outn
    set stubs {}
    for {set c -1} {$c <= 4} {incr c} {
        set x [expr {$ring_x + ($c + 1) * $pitch}]
        if {$c < 0 || $c > 3} {
            lappend stubs [list [expr {$x + $stage_inp}] -1] [list [expr {$x + $stage_inn}] -2]
            continue
        }
        lassign [stage_phases [lindex $order $c]] outp outn inp inn
        lappend stubs [list [expr {$x + $stage_outp}] $outp] [list [expr {$x + $stage_outn}] $outn]
        lappend stubs [list [expr {$x + $stage_inp}] $inp] [list [expr {$x + $stage_inn}] $inn]
    }
    return $stubs
}

# Centre line of column c; columns -1 and 4 hold only the dummies
proc column_x {c} {
    global pitch
    return [expr {($c + 1) * $pitch}]
}

# Phase of column c's left buffer and latch; the right ones take its complement. Columns 1 and 2
# put the complement of their stage's outp on the left, so each buffer of a two-column link sits
# inside its span.
proc column_phase {c} {
    global order
    set k [expr {[lindex $order $c] % 4}]
    return [expr {$c == 1 || $c == 2 ? $k + 4 : $k}]
}

proc complement {k} { return [expr {($k + 4) % 8}] }

# Buffer input stubs; the dummy buffers' inputs drop to the vss shield
proc lower_stubs {} {
    global buffer_width
    set stubs {}
    for {set c 0} {$c < 4} {incr c} {
        set k [column_phase $c]
        set x [column_x $c]
        lappend stubs [list [expr {$x - $buffer_width + 0.7}] $k] [list [expr {$x + $buffer_width - 0.7}] [complement $k]]
    }
    lappend stubs [list [expr {[column_x -1] + $buffer_width - 0.7}] -1] [list [expr {[column_x 4] - $buffer_width + 0.7}] -1]
    return $stubs
}

# Span of the longest phase track for a set of stubs
proc longest_span {stubs} {
    set longest 0
    for {set k 0} {$k < 8} {incr k} {
        set xs [lsort -real [lmap stub $stubs {expr {[lindex $stub 1] == $k ? [lindex $stub 0] : [continue]}}]]
        set longest [expr {max($longest, [lindex $xs end] - [lindex $xs 0])}]
    }
    return $longest
}

# The ring row's offset is the one with the shortest phase tracks that keeps the stubs apart.
set lower_stubs [lower_stubs]
set best_length Inf
for {set step 0} {$step < $pitch / 0.05} {incr step} {
    set x [expr {$step * 0.05 - $pitch}]
    set stubs [concat [stage_stubs $x] $lower_stubs]
    set all [lsort -real [lmap stub $stubs {lindex $stub 0}]]
    set least [tcl::mathfunc::min {*}[lmap a [lrange $all 0 end-1] b [lrange $all 1 end] {expr {$b - $a}}]]
    if {$least < $STUB} continue
    set length [longest_span $stubs]
    if {$length < $best_length - 0.01} {
        set best_length $length
        set clearance $least
        set ring_x $x
    }
}
if {$best_length == Inf} { error "no ring offset keeps the channel stubs $STUB um apart" }
set stage_stubs [stage_stubs $ring_x]

lassign [sa_latch $slot] latch_height latch_out_y
lassign [phase_buffer $buffer_width] buffer_height buffer_out_y buffer_pins
lassign $buffer_pins buffer_in buffer_mid buffer_out
set copy_width 3.2
lassign [clock_copy $copy_width] copy_height copy_pins
lassign $copy_pins copy_in copy_out

load ring_core
set kit_cells [list sky130_fd_sc_hd__tapvpwrvgnd_1 sky130_fd_sc_hd__clkinv_4]
set right [column_x 4]

# Clock channel above the driver row. clk_a and clk_b switch together, so they lie side by side,
# and no rail track runs beside them, since every fF there slows the latch clock.
set channel_bottom [expr {$copy_height + 0.6}]
foreach {net offset} {sample 0 sample_d 0.7 clk_b 1.6 clk_a 2.5} { set channel_y($net) [expr {$channel_bottom + $offset}] }

# Rows
set latch_y [expr {$channel_y(clk_a) + 1.1}]
set latch_top [expr {$latch_y + $latch_height}]
set mid_pitch 1.0
set mid_vss_y [expr {$latch_top + 0.6}]
set mid_y(low) [expr {$mid_vss_y + $mid_pitch}]
set mid_y(high) [expr {$mid_y(low) + $mid_pitch}]
set buffer_y [expr {$mid_y(high) + 0.6}]
set buffer_top [expr {$buffer_y + $buffer_height}]

# Phase channel from the top, shields named by their rail and a free track marked -. Every phase
# lies between the phases one step before and after it, never next to its complement, and the
# free tracks keep the full-length shields off the two edge phases. The tracks start at different
# places, and of the sixteen orders that keep the rule, this one gives the most even wiring.
set channel_tracks {vdd - 4 5 6 7 0 1 2 3 - vss}
set bus_pitch 1.2
set bus_bottom [expr {$buffer_top + 0.6}]
set bus_top [expr {$bus_bottom + ([llength $channel_tracks] - 1) * $bus_pitch}]
set ring_y [expr {$bus_top + 0.6}]
set ring_right [expr {$ring_x + 6 * $pitch}]
set vss_spine [list [expr {min(0, $ring_x) - 1.5}] [expr {min(0, $ring_x) - 0.5}]]
set vdd_spine [list [expr {max($right, $ring_right) + 1.0}] [expr {max($right, $ring_right) + 2.0}]]

# Latches k and buffers k left of each centre line, k + 4 mirrored to its right
for {set c -1} {$c <= 4} {incr c} {
    set x [column_x $c]
    if {$c >= 0} {
        place sa_latch [expr {$x - $slot}] $latch_y
        place phase_buffer [expr {$x - $buffer_width}] $buffer_top v
    }
    if {$c <= 3} {
        place sa_latch [expr {$x + $slot}] $latch_y h
        place phase_buffer [expr {$x + $buffer_width}] $buffer_top 180
    }
}
for {set c 0} {$c < 6} {incr c} {
    place delay_cell [expr {$ring_x + $c * $pitch}] $ring_y
}

proc bus_y {index} {
    global bus_top bus_pitch
    return [expr {$bus_top - $index * $bus_pitch}]
}

# Dummy stubs drop to the lowest vss shield (-1) or the highest vdd shield (-2).
proc phase_y {phase} {
    global channel_tracks
    switch -- $phase {
        -1 { return [bus_y [lindex [lsearch -exact -all $channel_tracks vss] end]] }
        -2 { return [bus_y [lsearch -exact $channel_tracks vdd]] }
    }
    return [bus_y [lsearch -exact $channel_tracks $phase]]
}

# Each stub runs from its cell only to its own track.
foreach stub $stage_stubs {
    lassign $stub x phase
    set y [phase_y $phase]
    m3line $x [expr {$y - 0.17}] $ring_y
    via2 $x $y
}
foreach stub $lower_stubs {
    lassign $stub x phase
    set y [phase_y $phase]
    m3line $x $buffer_top [expr {$y + 0.17}]
    via2 $x $y
}

# Every phase track is as long as the longest, measured from its own first stub.
for {set k 0} {$k < 8} {incr k} {
    set xs [lsort -real [lmap stub [concat $stage_stubs $lower_stubs] {expr {[lindex $stub 1] == $k ? [lindex $stub 0] : [continue]}}]]
    set track_from($k) [lindex $xs 0]
    set span($k) [expr {[lindex $xs end] - [lindex $xs 0]}]
}
set track_length [tcl::mathfunc::max {*}[lmap k {0 1 2 3 4 5 6 7} {set span($k)}]]
set channel_end [expr {max($right, $ring_right)}]
for {set k 0} {$k < 8} {incr k} {
    # a track that would run past the end of the channel is extended to the left instead
    set track_from($k) [expr {min($track_from($k), $channel_end - $track_length)}]
    m2track [phase_y $k] $track_from($k) [expr {$track_from($k) + $track_length}]
    tag p$k m2 [expr {$track_from($k) + 0.1}] [phase_y $k]
}
# shields run the whole channel, from their own spine
proc vss_track {y} {
    global vss_spine right ring_right
    rect m2 [expr {[lindex $vss_spine 0] + 0.1}] [expr {$y - 0.14}] [expr {max($right, $ring_right) + 0.19}] [expr {$y + 0.14}]
    via1 [expr {[lindex $vss_spine 0] + 0.5}] $y
}
for {set index 0} {$index < [llength $channel_tracks]} {incr index} {
    set y [bus_y $index]
    switch [lindex $channel_tracks $index] {
        vss { vss_track $y }
        vdd {
            rect m2 [expr {min(0, $ring_x) - 0.19}] [expr {$y - 0.14}] [expr {[lindex $vdd_spine 1] - 0.1}] [expr {$y + 0.14}]
            via1 [expr {[lindex $vdd_spine 0] + 0.5}] $y
        }
    }
}

# Mid channel. Mid k runs from its buffer to the negative input of latch k and the positive input
# of latch k + 4, and mid k + 4 likewise, so the two mids of a column span the same width. The
# dummy latches' inputs go to the vss track below them.
vss_track $mid_vss_y
set buffer_mid_y [expr {$buffer_top - $buffer_height}]
for {set c -1} {$c <= 4} {incr c} {
    set x [column_x $c]
    set left_inp [expr {$x - $slot / 2 - $LATCH_PIN}]
    set left_inn [expr {$x - $slot / 2 + $LATCH_PIN}]
    set right_inp [expr {$x + $slot / 2 + $LATCH_PIN}]
    set right_inn [expr {$x + $slot / 2 - $LATCH_PIN}]
    if {$c < 0} {
        foreach pin [list $right_inp $right_inn] { m3line $pin $latch_top [expr {$mid_vss_y + 0.17}]; via2 $pin $mid_vss_y }
        continue
    }
    if {$c > 3} {
        foreach pin [list $left_inp $left_inn] { m3line $pin $latch_top [expr {$mid_vss_y + 0.17}]; via2 $pin $mid_vss_y }
        continue
    }
    set k [column_phase $c]
    foreach {net y from pins} [list \
            m$k $mid_y(low) [expr {$x - $buffer_width + $buffer_mid}] [list $left_inn $right_inp] \
            m[complement $k] $mid_y(high) [expr {$x + $buffer_width - $buffer_mid}] [list $left_inp $right_inn]] {
        m3line $from [expr {$y - 0.17}] $buffer_y
        via2 $from $y
        foreach pin $pins {
            m3line $pin $latch_top [expr {$y + 0.17}]
            via2 $pin $y
        }
        set xs [lsort -real [concat $from $pins]]
        m2track $y [lindex $xs 0] [lindex $xs end]
    }
}

# Clock channel tracks, from the first latch clock to the last. A dummy latch takes its clock
# from its own vss rail.
set clock_from [expr {[column_x 0] - $slot / 2}]
set clock_to [expr {[column_x 3] + $slot / 2}]
foreach net {clk_b clk_a} { m2track $channel_y($net) $clock_from $clock_to }
for {set c -1} {$c <= 4} {incr c} {
    set x [column_x $c]
    foreach {axis latch} [list [expr {$x - $slot / 2}] [expr {$c >= 0 && $c <= 3 ? [column_phase $c] : -1}] \
            [expr {$x + $slot / 2}] [expr {$c >= 0 && $c <= 3 ? [complement [column_phase $c]] : -1}]] {
        if {($c < 0 && $axis < $x) || ($c > 3 && $axis > $x)} continue
        if {$latch < 0} {
            set y [expr {$latch_y + 0.24}]
            m3line $axis [expr {$y - 0.17}] [expr {$latch_y + 0.6}]
            via2 $axis $y
            rect m2 [expr {$axis - 0.19}] [expr {$y - 0.14}] [expr {$axis + 0.19}] [expr {$y + 0.14}]
            via1 $axis $y
            continue
        }
        set net [expr {$latch < 4 ? "clk_a" : "clk_b"}]
        m3line $axis [expr {$channel_y(clk_b) - 0.17}] $latch_y
        via2 $axis $channel_y($net)
    }
}

# Clock copy and drivers: the copy, then two kit inverters between well taps, each pin lifted to
# its channel track by metal3
set driver_x [expr {[column_x 2] - 3.68}]
set copy_x [expr {$driver_x - 2.0 - $copy_width}]
place clock_copy $copy_x 0
place sky130_fd_sc_hd__tapvpwrvgnd_1 $driver_x 0
place sky130_fd_sc_hd__clkinv_4 [expr {$driver_x + 0.46}] 0
place sky130_fd_sc_hd__clkinv_4 [expr {$driver_x + 3.68}] 0
place sky130_fd_sc_hd__tapvpwrvgnd_1 [expr {$driver_x + 6.9}] 0
proc lift {x y target} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    via1 $x $y
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    via2 $x $y
    m3line $x [expr {$y - 0.17}] [expr {$target + 0.17}]
    via2 $x $target
}
set sample_xs {}
foreach {cell net} {0.46 clk_a 3.68 clk_b} {
    set x [expr {$driver_x + $cell}]
    lift [expr {$x + 1.0}] 1.18 $channel_y(sample_d)
    lift [expr {$x + 2.99}] 1.18 $channel_y($net)
    lappend sample_xs [expr {$x + 1.0}]
}
foreach {pin net} [list $copy_in sample $copy_out sample_d] {
    set x [expr {$copy_x + $pin}]
    m3line $x $copy_height [expr {$channel_y($net) + 0.17}]
    via2 $x $channel_y($net)
    lappend pin_x($net) $x
}
m2track $channel_y(sample_d) [lindex $pin_x(sample_d) 0] [lindex $sample_xs 1]
m2track $channel_y(sample) [expr {$pin_x(sample) - 1.0}] $pin_x(sample)

# Supplies: a vss spine on the left and a vdd spine on the right, each row's rails run out to them
set ring_top [expr {$ring_y + $stage_height}]
rect m1 [lindex $vss_spine 0] -0.24 [lindex $vss_spine 1] $ring_top
rect m1 [lindex $vdd_spine 0] -0.24 [lindex $vdd_spine 1] $ring_top
set spine_left [lindex $vss_spine 0]
set spine_right [lindex $vdd_spine 1]
rect m1 $spine_left -0.24 $driver_x 0.24
rect m1 [expr {$driver_x + 7.36}] 2.48 $spine_right 2.96
rect m1 [expr {$copy_x + $copy_width}] [expr {$copy_height - 0.48}] $spine_right $copy_height
rect m1 $spine_left $latch_y 0 [expr {$latch_y + 0.48}]
rect m1 $right [expr {$latch_top - 0.48}] $spine_right $latch_top
rect m1 0 $buffer_y $spine_right [expr {$buffer_y + 0.48}]
rect m1 $spine_left [expr {$buffer_top - 0.48}] $right $buffer_top
if {$ring_x > $spine_left} { rect m1 $spine_left $ring_y $ring_x [expr {$ring_y + 0.48}] }
if {$ring_right < $spine_right} { rect m1 $ring_right [expr {$ring_top - 0.48}] $spine_right $ring_top }

# Port labels
tag vss m1 [expr {$spine_left + 0.5}] 10
tag vdd m1 [expr {$spine_right - 0.5}] 10
foreach {net y} [array get ring_lane] {
    tag $net m2 [expr {$ring_x + $pitch + 1.0}] [expr {$ring_y + $y}]
}
tag sample m2 [expr {$pin_x(sample) - 0.8}] $channel_y(sample)
foreach net {clk_a clk_b} { tag $net m2 [expr {$clock_from + 0.5}] $channel_y($net) }
for {set c 0} {$c <= 3} {incr c} {
    set x [column_x $c]
    set k [column_phase $c]
    set out_y [expr {$buffer_top - $buffer_out_y}]
    foreach {phase buffer_x} [list $k [expr {$x - $buffer_width + 3.8}] [complement $k] [expr {$x + $buffer_width - 3.8}]] {
        if {$phase == 0 || $phase == 4} { tag clk$phase m2 $buffer_x $out_y }
    }
    set y [expr {$latch_y + $latch_out_y}]
    tag lp$k m2 [expr {$x - $slot / 2 + 1.2}] $y
    tag ln$k m2 [expr {$x - $slot / 2 - 1.2}] $y
    tag lp[complement $k] m2 [expr {$x + $slot / 2 - 1.2}] $y
    tag ln[complement $k] m2 [expr {$x + $slot / 2 + 1.2}] $y
}

save ring_core
select top cell
gds write ring_core
puts "ring_core: [format %.2f [expr {$spine_right - $spine_left}]] x [format %.2f [expr {$ring_top + 0.24}]] um, stage [format %.2f $stage_width] um, slot $slot um, ring offset [format %.2f $ring_x] um, stubs [format %.2f $clearance] um apart, phase track [format %.2f $track_length] um"
quit -noprompt
