# Capture chain cells keep their size and place in the chain
set chain [get_cells {conversion_control.stage[*].gate conversion_control.stage[*].delay}]
if {[llength $chain] != 20} {
    error "capture chain has [llength $chain] cells, expected 20"
}
set_dont_touch $chain
