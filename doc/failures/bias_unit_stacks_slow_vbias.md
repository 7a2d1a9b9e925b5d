# Unit stacks in strong inversion that slowed vbias

The DAC and reference units were tried as two devices in series, 1.4/14 um and 2/20 um each, which runs them at a third of the present W/L and cuts their share of the shared-line flicker from about 30 to 13 to 19 ppm at tt. `vbias` then carries two to three times the gate area and is driven by units with a lower gm, so after the kick it settled with a time constant of 200 to 500 ns instead of about 100 ns. The kick also landed 30 to 110 mV away from the final value, depending on the corner. The lines were not within 0.1% when the bypass opened, and the timers, which are unit copies, ran late.

A second, finer kick was tried that compared two unit copies with a copy of M12 and charged `vbias` until they balanced. The comparator is too slow for the charge rate and overshot by 30 to 190 mV. The units are now single 2/20 um devices, which keeps the start-up at the present speed.
