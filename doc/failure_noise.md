# Sampled noise twice the kT/C estimate, SNDR short of the stretch row

The first `.noise` estimates of the sampling configurations (the `noise` deck inside the `model`
bench, CI run of commit 6758816) put 38 to 62 nA rms on every stored current, about 0.4 to 0.6
LSB a sample. With those draws the model gives 40.2 to 41.6 dB of SNDR (stretch row sndr, at
least 47 dB), which is about 0.7 LSB rms of input-referred noise, against the plan's 0.2 LSB. DNL, INL and missing
codes still meet their rows at every corner.

## Cause

The plan budgeted the memory gate's kT/C alone. At tt the gate carries 1.03 pF (0.65 pF of MIM,
0.37 pF of the four memory devices' gates), so kT/C times the devices' 303 uS of g_m is 19 nA.
The deck reads 38.8 nA for the input sample, twice that, because the loop that samples the gate
also integrates the memory devices' own channel noise (80 uV of the 128 uV at the gate), the
twelve J units (20 % of the power), the input V-I converter (12 %), the bias lines (6 %), the
gate switch (5 %) and flicker above 100 Hz (4 %). The same factor of two holds at ss_cold and
ff_hot. Each bit adds two copies and one hold sample, so the later bits carry more noise than
the input sample, and the residue at the MSB decision holds about 68 nA.

## Fix

No circuit was changed in this revision, so the stretch row stays missed. The noise goes as
1/sqrt(C) at a fixed g_m, and the doubling row was met by making the hold capacitor smaller
(16 x 33 to 16 x 20 um), so the two pull against each other. Reaching 0.2 LSB needs about twelve
times the capacitance at the same g_m, or a lower g_m per stored current with a faster loop to
keep the settling; both change the cell's drawing and its doubling, and are left for a later
revision of the cell.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| input sample (A), nA rms | 38.8 | 37.9 | 39.2 |
| copy of H (A or B), nA rms | 47.0 | 44.0 | 48.0 |
| H from A + B - I_ref, nA rms | 57.4 | 62.0 | 58.6 |
| comparator, input-referred, nA rms | 29.9 | 29.1 | 32.5 |
| kT/C on the memory gate times g_m, nA rms | 19.3 | 18.9 | 18.5 |
| model SNDR, dB (limit 47) | 41.1 | 40.2 | 41.6 |
