# Bias unit current off by 9% in use

The first bias had a plain constant-gm core, so its n-unit diode sat at Vds = VGS (0.76 V) and its
p-unit diode at VSG (1.2 V). A cascoded n-unit in a block runs at about 0.2 V, and there it sank
4.5 uA instead of 5.0 uA at tt, with the p-unit 11% low in the same way.
We cascoded both mirror sides of the core with the same W2 L1 and W8 L1 cascodes that the blocks
use, so the core units see the drain voltages of the units in use. The cascoded units now give
4.98 and 4.94 uA at tt, and the start-up device lifts VBN directly so the cascodes cannot hold the
loop dead.
