# Comparator latch did not fire

After the preamplifier loads were made longer for gain, its outputs sat near 1.0 V and the
PMOS-input StrongARM latch no longer resolved within 50 ns of the strobe, because its input
devices had only about 0.8 V of source-gate voltage.
The latch was changed to the NMOS-input form, with both outputs precharged high and a NAND set-reset
latch behind it, which works best with the preamplifier's high common mode.
