# Step floor at ss_cold

A trial of the resized cell with a 6/0.15 um pfet switch and a 28/1.5 um starving pfet met the step at tt (204.12 ps at code 18), but at ss_cold the `trim` bench stopped at code 31 with 236.17 ps. From code 15 to 31 the step moved only from 256.2 to 236.2 ps.

## Cause

At ss_cold `vbp` sits about 1.16 V below `vdd`, and the starving pfet would need about 0.6 V across it to saturate. It stays in triode through every edge, so the pfet path behaves as a resistor, and the gate switch's resistance, highest at ss_cold for a normal-Vt device, sets a floor under the step. In fixed-code runs at ss_cold and code 31, a 10 um switch gave 215.7 ps and a 14 um one 206.6 ps, while a wider inverter pfet or nfet switch moved it by 2 to 4% each.

## Fix

The pfet switch is 12/0.15 um and the starving pfet 56/1.5 um. The stronger pfet keeper (0.84/0.15 um) slows ff_hot by about 20% and ss_cold by about 3%, which brings the corners' codes together. The `trim` bench now finds code 25 at ss_cold (203.67 ps, commit 21add1c). The step still follows the code weakly there (about 1 ps per code near code 25), which is listed under the delay cell's limits.
