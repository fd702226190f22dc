# Front-end offset and gain missed under mismatch

With 30 mismatch samples at tt the first front end gave an offset of 6.3 LSB and a gain error of 3.4% at mean plus three sigma, against 2 LSB and 1.5%.
Working each device's share out from its gm and the kit's VT matching showed that the OTA's folding sinks (W2 L2, 1.7 LSB sigma) and PMOS loads (W16 L2, 1.1 LSB) dominated, well ahead of the input pair (0.4 LSB). The same OTA in the reference loop gave 0.8% sigma of gain, and the W16 L4 ref units gave 0.4% of gain and 0.27 LSB through the pedestal.
We lengthened the sinks to W12 L16 (W/L 0.75 still sinks the 5 uA unit current) and the loads to W12 L6, doubled the tail so the pair's gm grows against them, enlarged the lvt pair to W80 L5, and made the ref unit W32 L8 in ref_array and in the J devices of si_cell.
The larger pair and loads pulled the input loop's margin under 50 degrees, so three W55 L55 MIM capacitors were added on the pass gate. More capacitance is not an option, because the OTA then slews too slowly to settle the fe input step before the sample.
The fe bench now gives 1.74 LSB and 0.82% at mean plus three sigma (30 samples), and pm_vi_in is at least 57.6 degrees.

After the memory cell's gate switch was rebuilt in repeated units and the comparator's input loop
was changed, the CI run of `signoff run` gave an offset of 2.07 LSB at mean plus three sigma
(mean 0.14 LSB, sigma 0.64 LSB) and a gain error of -0.85 to +0.79%. The offset row is open again.
Recorded attempts so far: the first cut (6.34 LSB) and the resize above (1.74 LSB, then 2.07 LSB).
The extra sigma has not been traced to a device yet.
