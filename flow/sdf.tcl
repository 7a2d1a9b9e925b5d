# SDF of the routed logic at one Liberty corner (LIBERTY, SDF)
set ::sta_gated_clock_checks_enabled 0
read_liberty $::env(LIBERTY)
read_verilog build/flow/tailtimer_logic.v
link_design tailtimer_logic
read_sdc flow/tailtimer_logic.sdc
read_spef build/flow/tailtimer_logic.spef
write_sdf $::env(SDF)
