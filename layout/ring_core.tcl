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

# Stubs at least this far apart (um)
set STUB 0.8

# ---------------------------------------------------------------------------------------------
# Top level, from the bottom: latch clock drivers, clock channel, phase buffers (flipped), latches,
# the phase channel, and the ring. Every row ends in a dummy at both sides.
#
# Column c holds one stage and, below it, the two latches and the two buffers of that stage's
# phase pair. The stages stand in the folded order 1, 2, 4, 3, so every link spans one or two
# columns, and every phase track is drawn to the two-column length.

set order {1 2 4 3}
set natural_width [delay_cell 0 1]
set slot [expr {max(11.63, ceil($natural_width / 2 * 100) / 100.0)}]
set pitch [expr {2 * $slot}]
lassign [delay_cell $pitch] stage_width stage_height stage_pins
foreach {net index} {vbn 0 preset 1 run 2 run_b 4 preset_b 6 vbp 9} { set ring_lane($net) [track_y l $index] }
lassign $stage_pins stage_inp stage_inn stage_outp stage_outn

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

# latch and buffer of slot j: the latch index (-1 for a dummy)
proc slot_latch {j} {
    global order
    if {$j == 0 || $j == 9} { return -1 }
    set k [expr {[lindex $order [expr {($j - 1) / 2}]] % 4}]
    return [expr {$j % 2 ? $k : $k + 4}]
}
proc lower_stubs {slot} {
    global LATCH_PIN
    set stubs {}
    for {set j 0} {$j < 10} {incr j} {
        set x [expr {$j * $slot}]
        set axis [expr {$x + $slot / 2}]
        set latch [slot_latch $j]
        if {$latch < 0} {
            lappend stubs [list [expr {$axis - $LATCH_PIN}] -1 latch] [list [expr {$axis + $LATCH_PIN}] -1 latch] [list [expr {$x + 0.7}] -1 buffer]
            continue
        }
        lappend stubs [list [expr {$axis - $LATCH_PIN}] $latch latch] [list [expr {$axis + $LATCH_PIN}] [expr {($latch + 4) % 8}] latch]
        lappend stubs [list [expr {$x + 0.7}] $latch buffer]
    }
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
set lower_stubs [lower_stubs $slot]
set best_length Inf
for {set step 0} {$step < 2 * $slot / 0.05} {incr step} {
    set x [expr {$step * 0.05 - 2 * $slot}]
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
lassign [phase_buffer $slot] buffer_height buffer_out_y

load ring_core
set kit_cells [list sky130_fd_sc_hd__tapvpwrvgnd_1 sky130_fd_sc_hd__clkinv_4]

# The buffers sit below the latches, so that only one stub a phase crosses a row of cells.
set buffer_y 6.4
set buffer_top [expr {$buffer_y + $buffer_height}]
set latch_y [expr {$buffer_top - 0.48}]
set latch_top [expr {$latch_y + $latch_height}]

# Phase channel from the top, shields named by their rail and a free track marked -. Every phase
# lies between the phases one step before and after it, never next to its complement, and the
# free tracks keep the full-length shields off the two edge phases.
set channel_tracks {vdd - 0 1 2 3 4 5 6 7 - vss}
set bus_pitch 1.2
set bus_bottom [expr {$latch_top + 0.6}]
set bus_top [expr {$bus_bottom + ([llength $channel_tracks] - 1) * $bus_pitch}]
set ring_y [expr {$bus_top + 0.6}]
set ring_right [expr {$ring_x + 6 * $pitch}]
set right [expr {10 * $slot}]
set vss_spine [list [expr {min(0, $ring_x) - 1.5}] [expr {min(0, $ring_x) - 0.5}]]
set vdd_spine [list [expr {max($right, $ring_right) + 1.0}] [expr {max($right, $ring_right) + 2.0}]]

for {set j 0} {$j < 10} {incr j} {
    place sa_latch [expr {$j * $slot}] $latch_y
    place phase_buffer [expr {$j * $slot}] $buffer_top v
}

proc bus_y {index} {
    global bus_top bus_pitch
    return [expr {$bus_top - $index * $bus_pitch}]
}

for {set c 0} {$c < 6} {incr c} {
    place delay_cell [expr {$ring_x + $c * $pitch}] $ring_y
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
    lassign $stub x phase cell
    set y [phase_y $phase]
    m3line $x [expr {$cell eq "latch" ? $latch_top : $buffer_top}] [expr {$y + 0.17}]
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
for {set index 0} {$index < [llength $channel_tracks]} {incr index} {
    set y [bus_y $index]
    switch [lindex $channel_tracks $index] {
        vss {
            rect m2 [expr {[lindex $vss_spine 0] + 0.1}] [expr {$y - 0.14}] [expr {max($right, $ring_right) + 0.19}] [expr {$y + 0.14}]
            via1 [expr {[lindex $vss_spine 0] + 0.5}] $y
        }
        vdd {
            rect m2 [expr {min(0, $ring_x) - 0.19}] [expr {$y - 0.14}] [expr {[lindex $vdd_spine 1] - 0.1}] [expr {$y + 0.14}]
            via1 [expr {[lindex $vdd_spine 0] + 0.5}] $y
        }
    }
}

# Clock channel: sample_b, vss (for the dummy latches), clk_b and clk_a
set channel {sample_b 3.5 vss 4.2 clk_b 4.9 clk_a 5.6}
foreach {net y} $channel { set channel_y($net) $y }
rect m2 [expr {[lindex $vss_spine 0] + 0.1}] [expr {$channel_y(vss) - 0.14}] $right [expr {$channel_y(vss) + 0.14}]
via1 [expr {[lindex $vss_spine 0] + 0.5}] $channel_y(vss)
foreach net {clk_b clk_a} {
    rect m2 0 [expr {$channel_y($net) - 0.14}] $right [expr {$channel_y($net) + 0.14}]
}
for {set j 0} {$j < 10} {incr j} {
    set x [expr {$j * $slot + $slot / 2}]
    set latch [slot_latch $j]
    set net [expr {$latch < 0 ? "vss" : ($latch < 4 ? "clk_a" : "clk_b")}]
    m3line $x [expr {$channel_y(vss) - 0.17}] $latch_y
    via2 $x $channel_y($net)
}

# Clock drivers: two kit inverters between well taps, each pin lifted to its channel track by metal3
set driver_x [expr {5 * $slot - 3.68}]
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
    lift [expr {$x + 1.0}] 1.18 $channel_y(sample_b)
    lift [expr {$x + 2.99}] 1.18 $channel_y($net)
    lappend sample_xs [expr {$x + 1.0}]
}
m2track $channel_y(sample_b) [lindex $sample_xs 0] [lindex $sample_xs 1]

# Supplies: a vss spine on the left and a vdd spine on the right, each row's rails run out to them
set ring_top [expr {$ring_y + $stage_height}]
rect m1 [lindex $vss_spine 0] -0.24 [lindex $vss_spine 1] $ring_top
rect m1 [lindex $vdd_spine 0] -0.24 [lindex $vdd_spine 1] $ring_top
set spine_left [lindex $vss_spine 0]
set spine_right [lindex $vdd_spine 1]
rect m1 $spine_left -0.24 $driver_x 0.24
rect m1 [expr {$driver_x + 7.36}] 2.48 $spine_right 2.96
rect m1 $spine_left $latch_y 0 [expr {$latch_y + 0.48}]
rect m1 $right [expr {$latch_top - 0.48}] $spine_right $latch_top
rect m1 $right $buffer_y $spine_right [expr {$buffer_y + 0.48}]
if {$ring_x > $spine_left} { rect m1 $spine_left $ring_y $ring_x [expr {$ring_y + 0.48}] }
if {$ring_right < $spine_right} { rect m1 $ring_right [expr {$ring_top - 0.48}] $spine_right $ring_top }

# Port labels
tag vss m1 [expr {$spine_left + 0.5}] 10
tag vdd m1 [expr {$spine_right - 0.5}] 10
foreach {net y} [array get ring_lane] {
    tag $net m2 [expr {$ring_x + $pitch + 1.0}] [expr {$ring_y + $y}]
}
foreach {net y} $channel {
    tag $net m2 [expr {$net eq "sample_b" ? [lindex $sample_xs 0] + 0.4 : 10.0}] $y
}
for {set j 1} {$j < 9} {incr j} {
    set latch [slot_latch $j]
    set axis [expr {($j + 0.5) * $slot}]
    if {$latch == 0} { tag clk0 m2 [expr {$j * $slot + 3.8}] [expr {$buffer_top - $buffer_out_y}] }
    if {$latch == 4} { tag clk4 m2 [expr {$j * $slot + 3.8}] [expr {$buffer_top - $buffer_out_y}] }
    tag lp$latch m2 [expr {$axis + 1.2}] [expr {$latch_y + $latch_out_y}]
    tag ln$latch m2 [expr {$axis - 1.2}] [expr {$latch_y + $latch_out_y}]
}

save ring_core
select top cell
gds write ring_core
puts "ring_core: [format %.2f [expr {$spine_right - $spine_left}]] x [format %.2f [expr {$ring_top + 0.24}]] um, stage [format %.2f $stage_width] um, slot $slot um, ring offset [format %.2f $ring_x] um, stubs [format %.2f $clearance] um apart, phase track [format %.2f $track_length] um"
quit -noprompt
