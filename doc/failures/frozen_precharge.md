# Precharged virtual rails flipped a stage while frozen

To keep the nodes between the gate switches and the inverters from floating, we tried tying them to the rails with small switches while `run` was low. In a prototype ring at typical the first stage then switched during the frozen time (P1 read 1.73 V instead of 0), because the precharge gave its inverter a path to the rail that bypassed the gate switch. The ring started from the wrong state and the release error measured in that run was meaningless.

The precharge switches were removed. The delay cell holds its preset state with the keepers alone, and the frozen levels in the same run were 0.08 V and 1.70 V on the expected phases.
