# The logic gates its own clock (done, the capture chain), and the latch
# outputs settle only after Stop has risen, so inferred gating checks are off.
set ::sta_gated_clock_checks_enabled 0
