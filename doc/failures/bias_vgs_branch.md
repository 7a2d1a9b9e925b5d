# Vgs/R branch across the multiplier's diode

Our first Vgs/R reference put R2 straight across the beta multiplier's diode M5, so that the mirror fed both M5 and R2. An open-loop sweep at typical (current forced into the diode node, current of the four copies over R1 measured) showed the loop ratio rising through 1 at about 11 uA and staying above 1 up to 40 uA. That crossing is unstable, so the bias would run away to a state with the copies in triode.

R2 now hangs from g1 through a follower (M10) whose drain feeds the output mirror, so the multiplier's branches carry only its own current, as in a plain beta multiplier. The `bias` bench starts and settles with it at every corner we ran.
