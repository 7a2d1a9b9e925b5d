# Shared noise on the filtered lines, attempt 1: the line filter as built

Each line reaches its DAC diode through 573 kohm of poly and carries about 50 pF of lvt gate capacitance, with the boosted start-up and bypass described in the bias and trim DAC notes. The bias core and the DAC are unchanged. The white part fell from 138 to 244 ppm to the resistors' kT/C, and flicker below the filter's corner (about 5.5 kHz) now dominates.

| Corner | Code | Shared white (ppm) | Shared flicker (ppm) | Shared (ppm) | Shared (step) |
|---|---|---|---|---|---|
| tt | 9 | 40.6 | 90.6 | 99.3 | 0.196 |
| ss_cold | 19 | 28.5 | 73.1 | 78.5 | 0.154 |
| ff_hot | 17 | 44.0 | 106.1 | 114.9 | 0.227 |

Command: `signoff sim signoff/tailtimer.toml noise --corner C --out build/sim_noise_C` (estimate from .noise). At tt the flicker splits into the DAC's diodes (M3 36 ppm, the 2 x 2 vbn diode 67 ppm, M4 20 ppm), the multiplier diode M5 of the bias core (26 ppm), the twenty reference units (23 ppm together), the DAC units and the output mirror M11/M12 (17 ppm together). The filter resistors give 29 and 22 ppm of white noise, which shows that the kit resistor is noisy in `.noise`.
