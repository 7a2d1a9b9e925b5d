# Boost copies of the diode arrays that slowed the start

With the DAC's diodes drawn as arrays, the line filter's boost was first built from exact copies of the arrays (multiples of the 3 x 3 pfet and 6 x 6 nfet arrays), and in another trial the DAC's output stage was doubled so that its diodes would settle the lines twice as fast. Both put several picofarads of gate on the DAC's diode nodes, which drive the boost's gates, and the doubled stage halved the boost's share of the line current. At code 0 the lines were still 20 to 50 mV off when the boost ended, the 5% settling took 1.2 to 1.5 us, and the ring current was up to 20% off when the bypass opened.

The boost now uses eight copies of one starving pfet and eight 2 x 2 arrays of starving nfets on each line, twice the former count, and the DAC keeps a single output stage. The boost lands about 3% off the arrays, which the bypass phase removes as before.
