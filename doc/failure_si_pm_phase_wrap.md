# si_pm printed a phase margin one turn too high

With the series switch in si_cell, `signoff sim signoff/adc8.toml si_pm` printed 440.5 degrees at
ff_hot and 125 C. The row still passed, because it takes the worst value, but the figure was
wrong by 360 degrees.

## Cause

The deck takes the loop gain's phase with `cph`, which unwraps it from the lowest frequency of
the sweep (1 kHz). The inductors that tie A's and B's gates to H's leave the low-frequency phase
near a half turn, and at ff_hot and 125 C the unwrapped curve started one turn above the others.
The phase at the crossing then read 260 degrees instead of -100.

## Fix

The margin is folded into the range -180 to 180 degrees before it is compared. The same run now
prints 80.5 degrees at ff_hot and 125 C (`signoff sim signoff/adc8.toml si_pm --corner ff_hot`),
and the other corners are unchanged.
