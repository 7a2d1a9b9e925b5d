# Stage noise, attempt 2: larger keepers in the whole noise bench

The whole `noise` bench (`signoff sim signoff/tailtimer.toml noise --corner tt`, trim search included) was run on copies of the project with the delay cell changed in its netlist.

| Change | Result |
|---|---|
| all keepers 0.84/0.3 um | no trim code: 225.7 ps at code 31 |
| nfet keepers 1.26/0.45 um | no trim code: 275.2 ps at code 31 |

The keepers' gates load the other output, so the ring leaves its trim range before the flicker falls far enough. Details are in the noise estimate document, section "What sets the stage noise".
