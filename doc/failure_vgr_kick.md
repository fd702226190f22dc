# Bus moves disturbed VGR through the cascode gates

The first dbl run gave a stored-residue gain error of 0.6% at tt. VGR stepped by about 0.3 mV at
every bus change and recovered with a time constant near 70 ns, and J follows VGR (0.1 mV moves J
by about 0.15%). The bench had tied VCR to VGR through a fixed source, so the charge that the IO
swing couples through the 36 cascode gates landed on VGR. VCR now comes from a stiff buffered
node and the error fell below 0.1%. The bias line that feeds VCR in the converter must be just
as stiff for the same reason.
