# Timing constraints of the logic (ns, pF)

set step 0.196
set wrap_period [expr {128 * $step}]
set freeze_lag 0.300
set latch_lag 1.0
set arm_after_stop 20.0

# Clocks
# The outer counter counts the falls of q[7], one every 128 ring steps.
create_clock -name wrap -period $wrap_period -waveform [list 0 [expr {$wrap_period / 2}]] [get_ports {q[7]}]

# Stop takes the wrap period only to place its edge. Its rise sits one freeze
# lag ahead of a q[7] fall, the last count that the ring can still make after
# Stop, and every path of one conversion is timed on that one Stop edge by the
# multicycles of 0 below.
set stop_rise [expr {$wrap_period / 2 - $freeze_lag}]
create_clock -name stop -period $wrap_period -waveform [list $stop_rise [expr {$stop_rise + $wrap_period / 2}]] [get_ports stop_q]

# The host releases arm 20 ns after Stop, once ready is up, which leaves about
# 5 ns to the next Stop and the next count of this periodic model.
set arm_release [expr {$stop_rise + $arm_after_stop - $wrap_period}]
create_clock -name host -period $wrap_period -waveform [list $arm_release [expr {$arm_release + $wrap_period / 2}]]

# The decoder reads q[7] as data. The clock stops at its inputs, so that the
# decoder's nets are timed and repaired as data, not as clock nets.
proc wrap_data_pins {} {
    set pins {}
    set nets [get_nets {q[7]}]
    while {[llength $nets]} {
        set net [lindex $nets 0]
        set nets [lrange $nets 1 end]
        foreach pin [get_pins -quiet -of_objects $net -filter "direction == input"] {
            set cell [get_cells -of_objects $pin]
            if {[get_property $pin is_register_clock]} {
                continue
            } elseif {[get_property [get_lib_cells -of_objects $cell] is_buffer]} {
                # Dummy loads of the tree have no output net.
                foreach out [get_pins -of_objects $cell -filter "direction == output"] {
                    if {[$out net] ne "NULL"} {
                        lappend nets [$out net]
                    }
                }
            } else {
                lappend pins $pin
            }
        }
    }
    return $pins
}
set_sense -type clock -stop_propagation -clocks [get_clocks wrap] [wrap_data_pins]

# done also opens the gates in front of the decoder, which pass data. The stop
# clock ends there, and the decoder is timed from done as data.
set_sense -type clock -stop_propagation -clocks [get_clocks stop] [get_pins {hold[*].gate/B}]

# The capture chain is logic, not a tree, so clocks are propagated from the start.
set_propagated_clock [get_clocks {wrap stop}]

# Ports
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]

set latches [get_ports {lp[*] ln[*]}]
set counters [get_ports {q[*] h g}]
set_input_delay -clock stop -min 0 $latches
set_input_delay -clock stop -max $latch_lag $latches
set_input_delay -clock stop -min 0 $counters
set_input_delay -clock stop -max $freeze_lag $counters
set_input_delay -clock host 0 [get_ports {arm enable}]

set_output_delay -clock wrap -clock_fall -max 0 [get_ports ovf]
set_output_delay -clock stop -max 1.0 [get_ports armed]
set_output_delay -clock host -max 0 [get_ports {code[*] ready}]

# One conversion
set_multicycle_path 0 -setup -from [get_clocks stop] -to [get_clocks stop]
set_multicycle_path 0 -setup -fall_from [get_clocks wrap] -to [get_clocks stop]

# The ring is frozen by then, so no q[7] edge follows a capture before the
# next arm clears the register.
set_false_path -hold -from [get_clocks wrap] -to [get_clocks stop]

# stop_q falls only while arm is high, which clears every register that the
# fall could reach through done.
set_false_path -fall_from [get_clocks stop]

# Code before ready at the pins
foreach port [get_ports {code[*]}] {
    set_data_check -from [get_ports ready] -to $port -setup 0
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05
