# Front-end bench stopped after an idle gap

The first `fe` deck with the comparator's threshold cycles left 500 ns with every cell parked,
every source on VPARK and the comparator in reset between the front-end sequences and the
compare cycles. ngspice then stopped with 'timestep too small' at the first breakpoint after
about 7.1 us, whatever source set it (the end of the run at 7.25 us and 7.3 us too), with the
meter's or the probe's branch named. Runs that stopped at 7.1 us or earlier finished. The node
voltages just before were steady, and removing the meter, the new control sources or the
fixture did not help. The bus floats in that gap, held only by switch capacitance.

We start the compare cycles right after the second front-end sequence, so the bus never waits
idle, and the deck runs to its end. The cause inside the solver was not traced further.

A preset decision in the first 80 ns was also added, because the operating point leaves the
comparator's output latch at Q = QB = 0.85 V, and releasing the reset onto that state stopped
the run the same way.
