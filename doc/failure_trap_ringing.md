# Meter currents rang under trapezoidal integration

Held currents read through a 0 V source alternated by about 90 nA from one time point to the
next, so a 50 ns average scattered by about 3 nA and the local slope by 0.05%. The benches that
read held currents (dbl, droop) integrate with gear, which removes the ringing.
