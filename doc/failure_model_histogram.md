# Model DNL read the ramp's own scatter

The first `model` runs converted a ramp of 64 points a code with the noise draws on. They read
0.36 to 0.40 LSB of DNL at every corner, while the same parameters with the noise off gave 0.06
to 0.20 LSB, and the figure moved with the seed.

## Cause

With about 0.5 LSB of noise on each sample, the code that a ramp point lands in is partly random,
so each code's count scatters by about sqrt(64)/64 of its width, 0.1 LSB, and the largest of 254
such scatters is about three times that. The histogram measured its own sample size, not the
converter.

## Fix

The ramp takes 1024 points a code, where the scatter is about 0.03 LSB, and the figures settle
within a few hundredths of the noiseless transfer. The conversion of 1024 points a code takes
under half a second. Figures below are from the parameters of the first runs at each corner
(`signoff sim signoff/adc8.toml model`, commits cd6bf62 and bb78c61), converted again with each
ramp and the same seed; the first run at tt had no pedestal figure, and 42 nA stood in for it.

| DNL, LSB | tt | ss_cold | ff_hot |
|---|---|---|---|
| 64 points a code, noise on | 0.389 | 0.402 | 0.359 |
| 256 points a code, noise on | 0.151 | 0.231 | 0.251 |
| 1024 points a code, noise on | 0.089 | 0.151 | 0.177 |
| noise off | 0.063 | 0.159 | 0.204 |
