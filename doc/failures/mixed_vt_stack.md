# Ring ignored the trim current at ff_hot

With lvt starving devices, lvt inverter nfets and normal-Vt inverter pfets, the `trim` bench at ff_hot gave 132 ps at code 0 and 117 ps at code 15, so no code reached the 196 to 212 ps window. The phases were in the right order, but the ring supply drew about 470 uA against 263 uA at tt. The strong lvt nfets and the weaker pfets kept both sides of each stage conducting for most of the period, so the keepers, not the starving current, set the edges.

The inverter pfets and the pfet gate switches are now pfet_01v8_lvt at L = 0.35 um. A ring on ideal diode currents at ff_hot then gave 592 ps at 30 uA, 269 ps at 45 uA and 182 ps at 60 uA, and the `trim` bench found 201.9 ps at code 14 there.
