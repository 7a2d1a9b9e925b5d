# Shared noise, attempt 2: a larger vbn diode

The `vbn` diode was drawn as a 2 x 2 array of copies of the starving nfet, which at the same current halves its flicker. With attempt 1 the lines carry 236, 168 and 278 ppm at tt, ss_cold and ff_hot (`noise` bench, CI of commit 0326686), mostly white noise. A larger diode at the same current keeps its gm and so its white noise, so this cannot reach 60 ppm. Details are in the noise estimate document, section "What sets the shared noise".
