# Ring nodes floated with enable low

The `standby` bench at typical, started from a finished conversion, read 12 uA of supply current 60 ns after `enable` fell, still falling slowly. With the bias off, the starving devices are off too, and the delay cells' keepers, which take their supply from the starved rails, hold nothing. The frozen phase nodes drifted from 0.11 V and 1.67 V to about 1.24 V and 1.99 V, and the phase buffers behind them conducted.

With `enable` low, the front end now presets the ring (`preset` is `~(start_q & enable)`), holds the two replica stages in their own preset, and keeps `run` low (`run = start_q & enable & ~stop_late`). The preset devices sit on the real rails. The same bench then read 0.17 uA over the last 100 ns, with no ring edge while Start and Stop toggled.
