# Comparator benches became slow on the real reference

With the reference currents and VGR taken from the real reference loop instead of a unit and
an ideal buffer, one bisection run of `cmp_ofs` took 13 to 20 s of CPU instead of about 3 s,
and a sample took 7.5 minutes under load. The held cells' error also changed: after r = I_ref
the comparator saw some 400 nA more than the fixture aimed at, so the search, which stepped
8 nA and doubled from the last decision, used 12 runs and still left a 13 nA bracket.

We dropped the input converter and H from the comparator benches (both sit on VPARK through the
compare phase; their switch loads stay as estimates), made the second run of each previous
state aim again from the current measured in the first, restarted the slope estimate for each
previous state, and update it only from steps over 20 nA. A sample now takes 11 runs and
about 140 s of CPU at tt (`signoff sim signoff/adc8.toml cmp_ofs --corner tt`).
