# Standby current read while the line filters ran down

With the line filters in place, the `standby` bench read 13.1 uA at ff_hot against the 10 uA row, in the fresh-clone CI run of e34a63c. It took the supply current over the 100 ns that end 200 ns after the last pin toggle, and the waveform of that run shows the current still falling there (31, 10.6, 6.3 and 5.8 uA at 176, 226, 266 and 276 ns after enable fell). The two filtered lines hold 100 pF between them, and after enable falls the trim DAC's pull-ups drive them to the rails through the bypass gates, so the starving devices and the line capacitors draw current for some hundreds of nanoseconds. Before the filter the same window read 4.26 uA.

The bench now reads the last 100 ns of a 1.5 us quiet time and prints the early window as `supply_early_ua` too. A stronger pull of the filtered lines to the rails with enable low would shorten the run-down, but it would also leak into the filtered lines while converting, and it was not tried.

The one trial of the longer bench (`signoff sim signoff/tailtimer.toml standby --corner ff_hot`, commit after e34a63c) had not finished its 1.5 us transient at a 10 ps step after the default 30 minutes and gave no figure, so the bench's time-out is now 90 minutes and neither its figure nor its cost is known yet. A coarser step for the quiet part would cut the cost.
