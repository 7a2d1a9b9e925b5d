# Trapezoidal ringing on the filtered lines

With 50 pF on each line, the `bias` bench's monitor currents alternated by about 0.07% from one time step to the next while the lines stood still, which is trapezoidal ringing of the integration and not the circuit. A 0.1% judgement cannot stand on that, so the bench integrates with Gear's method, and the ringing is gone.
