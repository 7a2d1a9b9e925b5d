# Slow first round with keepers on the starved rails

With the stage resized for the 14.3 fF node but its keepers still on the starved rails, every stage's first switch after release was slow. In fixed-code runs of the analog core at ff_hot (code 14) the first-round steps were 1.21, 1.26 and 1.22 of the settled step, and the start delay was 127 ps. At tt the first step was 1.16 and the start delay 75 to 106 ps.

## Cause

Two things, both visible in the waveforms.

- A running output only rises as far as its starved rail has recovered, and the rail recovers through the starving device in triode. At ff_hot the running outputs peaked at about 1.84 V and bottomed at about 0.1 V, while the frozen outputs stood at 1.98 V and 0 V. Each stage's first fall therefore had about 0.14 V more to cover than a settled one. Lowering the frozen rails with a stronger steering pair did not help, because the rails then sat below where a running rail is before an edge and the first edges drew less from them.
- `run_b` trailed `run` by about 100 ps at the stages (inv_2 into inv_8 in the front end), so the first stage released its n half well before its p half. Its first falling output led its rising one, and the next stage saw a skewed input. With `run_b` tied ideally to `vdd - run` the start delay at tt fell from 97 to 41 ps.

## Fix

The keepers moved to the supplies (pfet 0.84/0.15 um, nfet 0.6/0.7 um), so running outputs reach the rails before their next edge, as the frozen ones do. The front end's `gate_p` inverter became an inv_4. The `trim` bench at commit 21add1c gives first-round ratios of 1.050, 1.026 and 1.061 and start delays of 20.3, 39.7 and -23.1 ps at tt, ss_cold and ff_hot.

The keepers on the supplies fight each edge with a current that the trim does not scale, which was the cause of the first cell's weak trim (see "Ring step barely followed the trim current"). Here the starving current is large against that fight: at the ff, -40 C, 1.98 V crossing the search found 207.3 ps at code 7 and 169.8 ps at code 15, and the step falls with the code at every corner.
