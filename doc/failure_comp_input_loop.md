# Comparator input loop rang with the bus capacitance

The first input stage (inverter with a 300 kOhm res_high_po feedback resistor) rang for more than
120 ns after the reset was released onto a bus 0.2 V away from its trip point, so the 15 mV that
50 nA gives across the resistor was not settled at the strobe.
The loop has two low poles, one from the bus capacitance (about 300 fF) through the feedback
resistor and one from the output node, whose large gate load included the preamplifier, and its
damping was about 0.3.
We added a 40 fF MIM capacitor across the feedback resistor and shortened the amplifying device to
L = 0.5 for more output conductance. The input now settles within about 100 ns of the phase start.
