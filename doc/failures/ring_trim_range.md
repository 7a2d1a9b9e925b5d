# Ring step barely followed the trim current

The first delay cell had wide starving devices (nfet W = 8 um, L = 1.5 um), half-size inverters and keepers tied to the rails. In a prototype ring at typical with the real latch and buffer loads, the step moved only from 225 ps to 196 ps between trim codes 0 and 31, although the starving current changed 2.55 to 1. The starving drains stayed within 0.2 V of the rails through every edge, so the devices sat in triode and the edges were set by the small inverters and by the unstarved keepers fighting them.

The keepers now take their supply from the starved rails (psp, nsp), and the inverters and gate switches were made wide enough (1/2 um and 2/4 um) that the starving devices (nfet 4/1.5 um, pfet 10/1.5 um) set the current. The same prototype then gave 273 ps at code 0 and 167 ps at code 31.
