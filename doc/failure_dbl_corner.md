# Doubling gain moved with process at -40 C

The doubling row read 0.33% at ss_cold and 0.15% at ff_hot, both at -40 C. Most of the ss_cold
figure was integration error, because the local slope turns 1 nA into about 0.02% and a 5 ns step
left several nA in the held currents. At 0.5 ns the same circuit read 0.11%, so dbl now runs at 0.5 ns.
The rest came from the SMP gate. Its PMOS half opened one inverter delay before the NMOS half, and a
single cell then changed its gain by +0.044% a copy at ff and -40 C but -0.015% at ss and -40 C.
We open the NMOS half first and the PMOS half one inverter later, and build both halves from the
dummies' unit, because the kit scales its corner VT shift with 1/W. Units of 0.75 um keep pm_si
above 45 degrees at ss_cold, and the NMOS dummy is widened to 0.79 um to null the remaining gate step.
