# Trial of one ring node and one buffer mid node, drawn with the ring core's leaves and extracted for capacitance.
# Run from the project root: FLOORPLAN=row OUTPUTS=edge magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/trial.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout trial]
file mkdir $out
cd $out
file delete {*}[glob -nocomplain *.mag *.gds *.ext *.spice]
snap internal
drc off

source [file join $root layout leaves.tcl]

# The ring row holds stage A, whose output is the node, and stage B, whose input ends the link.
# In one row (folded order 1, 2, 4, 3) the longest link runs from outp of a stage to inn of the
# stage two columns on, in pairs (two by two) from outp to inn of the next column.
set floorplan [expr {[info exists env(FLOORPLAN)] ? $env(FLOORPLAN) : "pairs"}]
switch $floorplan {
    row { set columns 3 }
    pairs { set columns 2 }
    default { error "FLOORPLAN must be row or pairs, not $floorplan" }
}
set outputs [expr {[info exists env(OUTPUTS)] ? $env(OUTPUTS) : "axis"}]

# Leaves, at the column pitch of the ring core
set natural_width [delay_cell 0 1]
set slot [expr {max(11.63, ceil($natural_width / 2 * 100) / 100.0)}]
set pitch [expr {2 * $slot}]
lassign [delay_cell $pitch 0 $outputs] stage_width stage_height stage_pins
lassign $stage_pins stage_inp stage_inn stage_outp stage_outn
lassign [sa_latch $slot] latch_height

# The buffer slot is narrowed so that the two buffers of a column can stand with their inputs
# right below the stage outputs.
set buffer_width 5.0
lassign [phase_buffer $buffer_width] buffer_height
set buffer_mid_end [track_y p 0]
set buffer_mid_y [track_y l 1]

# Rows from the bottom: latches, mid channel, buffers (flipped), link channel, ring
set track_pitch 1.2
set link_tracks 5
set link_track 2
set mid_track [expr {$latch_height + 0.6 + $track_pitch}]
set mid_complement_track [expr {$latch_height + 0.6}]
set buffer_bottom [expr {$mid_track + 0.6}]
set buffer_top [expr {$buffer_bottom + $buffer_height}]
set ring_y [expr {$buffer_top + 0.6 + ($link_tracks - 1) * $track_pitch + 0.6}]
proc link_y {index} {
    global ring_y track_pitch
    return [expr {$ring_y - 0.6 - $index * $track_pitch}]
}

load trial
for {set c 0} {$c < $columns} {incr c} {
    place delay_cell [expr {$c * $pitch}] $ring_y
}

# Buffer k under outp, mirrored, and buffer k+4 under outn. Their wells must stay 1.27 um apart
# (nwell.2a), so the two buffers step away from the outputs where these are closer than that.
set buffer_edge [expr {min($stage_outp + 0.7, $pitch / 2 - 0.85)}]
set buffer_complement_edge [expr {max($stage_outn - 0.7, $pitch / 2 + 0.85)}]
place phase_buffer $buffer_edge $buffer_top 180
place phase_buffer $buffer_complement_edge $buffer_top v
set buffer_in [expr {$buffer_edge - 0.7}]
set buffer_complement_in [expr {$buffer_complement_edge + 0.7}]
set mid_x [expr {$buffer_edge - 3.7}]
set mid_complement_x [expr {$buffer_complement_edge + 3.7}]

# Latch k, and latch k+4 mirrored so that both mid nodes get the same span
place sa_latch 0 0
place sa_latch $pitch 0 h
set latch_k_inp [expr {$slot / 2 - $LATCH_PIN}]
set latch_k_inn [expr {$slot / 2 + $LATCH_PIN}]
set latch_k4_inp [expr {$pitch - $latch_k_inp}]
set latch_k4_inn [expr {$pitch - $latch_k_inn}]

# Link: outp of stage A through the channel to the buffer, and on to inn of the last stage
set node_x [expr {$stage_outp}]
set end_x [expr {($columns - 1) * $pitch + $stage_inn}]
set link_y [link_y $link_track]
foreach {x y} [list $node_x $ring_y $end_x $ring_y $buffer_in $buffer_top] {
    m3line $x $link_y $y
    via2 $x $link_y
}
set link_from [expr {min($node_x, $buffer_in)}]
m2track $link_y $link_from $end_x
tag ring m2 [expr {$node_x + 1.0}] $link_y

# The other links of the channel stand in as full-length tracks, and every other stage pin and
# buffer input as a stub across the whole channel, so the node sees a neighbour on each side.
set right [expr {$columns * $pitch}]
for {set index 0} {$index < $link_tracks} {incr index} {
    if {$index == $link_track} continue
    rect m2 0 [expr {[link_y $index] - 0.14}] $right [expr {[link_y $index] + 0.14}]
}
set crossing [list $buffer_complement_in]
for {set c 0} {$c < $columns} {incr c} {
    foreach pin $stage_pins { lappend crossing [expr {$c * $pitch + $pin}] }
}
foreach x $crossing {
    if {abs($x - $node_x) < 0.01 || abs($x - $end_x) < 0.01} continue
    m3line $x $buffer_top $ring_y
}

# Mid channel: each mid node on its own track, from its buffer to its two latch inputs
set mid_pins [list mid $mid_track $mid_x [list $latch_k_inp $latch_k4_inn] \
    mid_complement $mid_complement_track $mid_complement_x [list $latch_k4_inp $latch_k_inn]]
foreach {net y x latch_pins} $mid_pins {
    m3line $x [expr {$y - 0.17}] [expr {$buffer_top - $buffer_mid_end}]
    via2 $x $y
    foreach pin $latch_pins {
        m3line $pin $latch_height [expr {$y + 0.17}]
        via2 $pin $y
    }
    set xs [lsort -real [concat $x $latch_pins]]
    m2track $y [lindex $xs 0] [lindex $xs end]
    tag $net m2 [expr {$x + 0.5}] $y
}
save trial

# Flat extraction with the settings of the signoff extraction, capacitance only
proc extract_flat {cell} {
    load $cell
    select top cell
    expand
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extract no resistance
    extract do aliases
    extract all
    ext2spice -o $cell.spice
}

# Sum of every capacitor on a net, coupling included (fF)
proc net_capacitance {cell net} {
    set total 0.0
    set found 0
    set file [open $cell.spice]
    foreach line [split [read $file] \n] {
        if {![string match {C*} $line]} continue
        lassign $line name a b value
        if {$a ne $net && $b ne $net} continue
        incr found
        if {[string index $value end] eq "f"} {
            set total [expr {$total + [string range $value 0 end-1]}]
        } else {
            set total [expr {$total + $value * 1e15}]
        }
    }
    close $file
    if {!$found} { error "no capacitor on $net in $cell.spice" }
    return $total
}

# The leaves' own labels would merge under one name per cell on the flat net, so they are left out.
load trial
select top cell
flatten -nolabels trial_flat
load trial_flat
box [um [expr {$node_x + 1.0}]] [um $link_y] [um [expr {$node_x + 1.0}]] [um $link_y]
label ring c m2
foreach {net y x latch_pins} $mid_pins {
    box [um [expr {$x + 0.5}]] [um $y] [um [expr {$x + 0.5}]] [um $y]
    label $net c m2
}
save trial_flat
extract_flat trial_flat

# The buffer leaf has no label on its mid node, so a copy of it gets one.
load phase_buffer
flatten buffer_copy
load buffer_copy
box [um 3.7] [um $buffer_mid_y] [um 3.7] [um $buffer_mid_y]
label mid c m2
save buffer_copy
foreach cell {delay_cell buffer_copy sa_latch} { extract_flat $cell }
load trial
select top cell
gds write trial
drc on
drc style drc(full)
drc check
drc catchup
set drc_errors [drc list count total]

set ring [net_capacitance trial_flat ring]
set mid [net_capacitance trial_flat mid]
set mid_complement [net_capacitance trial_flat mid_complement]
set stage_output [net_capacitance delay_cell outp]
set stage_input [net_capacitance delay_cell inn]
set buffer_input [net_capacitance buffer_copy in]
set buffer_mid [net_capacitance buffer_copy mid]
set latch_inputs [expr {[net_capacitance sa_latch inp] + [net_capacitance sa_latch inn]}]
set ring_cells [expr {$stage_output + $stage_input + $buffer_input}]
set mid_cells [expr {$buffer_mid + $latch_inputs}]

puts [format "trial: floorplan %s, stage outputs %s, pitch %.2f um, stage %.2f um, buffer %.2f um, latch %.2f um, link %.2f um" \
    $floorplan $outputs $pitch $stage_width $buffer_width $slot [expr {$end_x - $link_from}]]
puts [format "trial: ring node %.2f fF (cells %.2f: stage output %.2f, stage input %.2f, buffer input %.2f; link %.2f)" \
    $ring $ring_cells $stage_output $stage_input $buffer_input [expr {$ring - $ring_cells}]]
puts [format "trial: buffer mid %.2f fF (cells %.2f: buffer %.2f, latch inputs %.2f; run %.2f), its complement %.2f fF" \
    $mid $mid_cells $buffer_mid $latch_inputs [expr {$mid - $mid_cells}] $mid_complement]
puts "trial: Magic DRC (full rules) $drc_errors errors"
quit -noprompt
