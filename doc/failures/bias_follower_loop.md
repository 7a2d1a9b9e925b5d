# Ringing in the follower loop

Without C1, the loop from M5's drain through the follower M10 back to M5's gate has two poles of similar size, at d1 and at g1 (the gates of M5 to M9, about 3 pF). A prototype of the bias with the DAC at typical kept oscillating after start-up (117 mV peak-to-peak on `vbias`, 18 uA on the stage current at 2 us), and a loop break at the gate of M5 read a phase of -190 degrees at the 64 MHz crossing.

C1, about 1 pF of MIM from d1 to g1, makes M5 a plain diode at high frequency. The same prototype then settled without ripple, and the break on the final netlist reads 50 to 53 degrees of margin at 12 to 15 MHz over the corners.
