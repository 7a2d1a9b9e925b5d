# Mirror headroom in the bias core

The first bias core used pfet_01v8 for both PMOS mirrors. The kit's pfet needs about 1.25 V of Vsg at 6 uA (W = 32 um, L = 8 um) and 1.34 V at ss, -40 C. In the prototype at typical, `pr` sat at 0.54 V with g1 at 0.53 V, so the follower was in deep triode, and d1 rose to 1.74 V, which put the multiplier's mirror in triode too.

Both mirrors are now pfet_01v8_lvt (W/L = 2 in the multiplier, 16 at the output), and the follower is a wide nfet_01v8_lvt. In the same prototype `pr` and d1 then sat at 1.21 V and 1.17 V at typical and at 0.84 V and 1.30 V at ss_cold.
