# Charge injection changed with the held current

With a 2 um pfet_01v8_lvt in the SMP gate, the error of a sampled current rose by 20 nA across
the cell's current range, which is a gain error of 0.04% per sample. The stored residue passes
four samples and missed the doubling limit. The PMOS channel charge grows with the gate voltage
over this range. We halved the PMOS to W = 1 um with its half-size dummy, and the error now
changes by under 7 nA over the range at tt. The NMOS and PMOS shares still move with process,
so ss_cold and ff at -40 C miss the limit (0.30% and 0.17%).
