# Repair after the tree. The SDC is read again because the tree builder put
# buffers and cloned inverters between q[7] and the decoder, where the clock
# must stop again.
set here [file dirname [info script]]
source [file join $here keep_chain.tcl]
source [file join $here padding.tcl]

read_sdc $::env(TAILTIMER_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
