# Front-end threshold window missed a mismatch sample

The first whole CI run with the comparator's threshold in `fe` failed the offset and gain rows at
tt sample 19: every one of the ten compare cycles decided the same way, so the deck printed no
figures. The test currents stepped by 12.5 nA, from -56 to +56 nA of fixture current, but the
currents that reached the comparator ran from -101 to -3 nA, while the threshold lay just above
0 nA. A and B copy the fixture's previous residue with an error that moves the whole window at
the comparator, by -12 nA on the nominal sample and by -52 nA on sample 19.

We step the test current by 20 nA, from -90 to +90 nA, in the same ten cycles. Sample 19 then
brackets its threshold at 0.9 nA and gives an offset of -0.33 LSB and a gain error of -0.11 %.
The midpoint of a 20 nA bracket is within 10 nA of the threshold, which is 0.1 LSB at most and
a quantisation sigma of 0.06 LSB against the 0.51 LSB of the offset's spread.

The same change takes a single cycle left undecided 25 ns after the strobe, inside the
bracket, as the threshold itself, and lets two decisions cross by less than 2 nA, as `cmp_ofs`
does. Neither case occurred in the runs above.

Runs: the CI run on 3a13d62 (sample 19 failed), and sample 19 again at tt as the signoff-built
deck under ngspice with the kit's spinit, seed 19, before and after the change.
