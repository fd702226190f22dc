# Comparator benches held the cells with a broken bias fixture

The cmp_t threshold search never bracketed at 125 C, and the input current drifted by about
3 nA/ns through the compare phase.
The bench made VCR from a diode-connected cascode on one ref unit, which put VCR at -0.67 V. Every
J cascode ran in triode, so the held cells had a low output impedance and moved with the slow
VGR line.
VBN and VCR now come from the bias leaf, and VGR follows one ref unit at I_ref/8 through an ideal
buffer. The held cells now return their sample within about 20 nA and the input current is flat
before the strobe.
