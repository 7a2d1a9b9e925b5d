# Stage noise, attempt 3: a stronger stage with larger keepers

The whole `noise` bench at tt on copies of the project, with the starving devices at twice their W, the gate switches and inverters at 1.5 times their W, 12 fF of wiring on each phase and 15 fF on each replica output:

| Change | Trim code | Stage white | Stage flicker | Stage (step) |
|---|---|---|---|---|
| the stronger stage | 9 | 0.073 | 0.199 | 0.212 |
| the same with nfet keepers 0.84/0.3 um | 23 | 0.055 | 0.131 | 0.143 |

The last stage meets 0.15 step at tt with 196 uA at the crossing, but only against 12 fF of wiring per phase. The drawn ring core carries 22.6 to 23.5 fF per phase, and against that this stage cannot be trimmed within the power limit (see the design failure note "Drawn phase wiring puts the ring far outside its trim range"), so it was not adopted.
