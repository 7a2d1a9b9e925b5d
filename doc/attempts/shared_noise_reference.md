# Shared noise, attempt 1: four times the reference current

With the first bias (five reference units, 1/8 um units, single-device diodes) the shared lines carried 412 ppm at tt (0.82 step at 400 ns; white 339 ppm, flicker 235 ppm), from a `.noise` run of the noise deck at code 10. Most of the white part came from the reference branch at 6.8 uA, because every device that carries the reference adds 4kT gamma (gm/I)/I of relative white noise. The reference was raised to four times its current into twenty units. Together with attempt 2 this brought tt to 236 ppm (0.46 step), still four times the 60 ppm budget. The design failure note "Shared bias noise far over its budget" keeps the runs.
