# Comparator latch stalled at both temperature ends

At 50 nA overdrive the NMOS StrongARM stalled part-way at -40 C (outputs at 1.08 V and 1.73 V
25 ns after the strobe), and a PMOS-input latch tried in its place did not fire at 125 C.
The PMOS preamplifier was starved. pfet_01v8 needs about 1.15 V of source-gate voltage at 5 uA,
so with its gates at the 0.8 V trip point its tail had almost no headroom, and the long NMOS diode
loads moved its output from 0.63 V at -40 C to 1.24 V at 125 C.
The preamplifier is now an NMOS pair (W = 16, L = 1) on two n-units with 100 kOhm res_high_po
loads to VDD. Its outputs sit at 1.1 to 1.4 V at every corner, well above VT for the NMOS
StrongARM, and its gain is about 10. The latch decides within 2 ns of the strobe everywhere.
