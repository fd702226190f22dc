# Comparator offset missed at ss_cold after a full-scale residue

At ss_cold the offset spread from -54.7 to +23.1 nA at three sigma, with a mean of -17.6 nA after
r = I_ref that was almost uncorrelated with the offset after r = 0.
The release onto a bus 0.17 V away drove Y - X to about -150 mV, and the 40 fF MIM across the
feedback resistor (about 20 ns with it) and a loop crossing over at 14 MHz left 1 to 2 mV of that
step at the strobe, varying with MA's trip point. The static terms were smaller: preamplifier pair
3.9 nA, latch cross-coupled NMOS 2.1 nA and latch inputs 1.4 nA (one sigma).
We cut CF to 1.4 x 1.4 um, added a fourth p-unit and widened MA to W = 3 (crossover 18 MHz), and
grew the cross-coupled NMOS to W = 2, L = 0.3. A pair twice as wide slowed the loop and made things worse.
The three-sigma range is now -30.7 to +26.8 nA at ss_cold, -27.5 to +33.8 nA at tt and -3.5 to +33.5 nA at ff_hot.
