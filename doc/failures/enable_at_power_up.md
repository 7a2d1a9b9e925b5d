# Line filters skip boost and bypass when enable is high at power-up

The line filter's two timers discharge gate capacitors that are reset to `vdd` only while `enable` is low (see the line filter in the bias notes). When `enable` is already high while the supply ramps up from 0 V, the capacitors start empty. Both timers then read as expired, so there is no boost and no bypass, and the lines charge through the filter's resistors with their 29 us time constant. No bench of the project runs a supply ramp, so this was not simulated here. It follows from the circuit.

## Cause

The timers have no reset of their own at power-up. Their only reset is `enable` low.

## Fix

The pin tables and Operation now require `enable` to stay low while the supply comes up, and to rise only once the supply is within its range. No power-on reset of the timers was built.
