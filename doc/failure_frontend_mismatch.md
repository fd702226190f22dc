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

## Third attempt: shares of the offset sigma

The `fe` bench now also finds the comparator's threshold in the same mismatch sample (ten
compare cycles after the front-end sequences, previous residue I_ref/2) and adds it to the
offset as threshold / (I_ref/256), because that threshold shifts every bit's decision.

We worked out each device group's share of the offset sigma at tt in two parts. The static part
came from a DC deck of both V-I converters with their real bias: the offset's sensitivity to
each device's threshold (a 1 mV `delvto` on each device in turn) times that device's threshold
sigma (the spread of its `vth` over 40 mismatch samples). The dynamic part came from the
`fe` transient itself: a 10 mV `delvto` on each gate-switch device of H, A and B, with the
threshold sigma of those devices from 30 mismatch samples of the same deck. Both were run with
scratch decks outside the project, on the design before this attempt.

| group | share of sigma (LSB) |
|---|---|
| input OTA PMOS loads (2 x W12 L6 a side) | 0.265 |
| input OTA pair (lvt W80 L5) | 0.255 |
| cells' gate switches, A (sampled twice) / H / B | 0.229 / 0.133 / 0.080 |
| input OTA folding cascodes (W2 L1) | 0.195 |
| input pass and copy units (4 x 1024 um2) | 0.157 |
| pedestal unit (one W32 L8) | 0.131 |
| input OTA folding sinks (W12 L16) | 0.116 |
| comparator threshold (from `cmp_ofs`, about 10 nA sigma) | about 0.1 |
| reference OTA, reference units, bias | 0.054, 0.049, 0.014 |

The static part alone gave 0.48 LSB sigma predicted against 0.45 LSB from 40 DC mismatch
samples, and the 30 `fe` samples gave 0.47 LSB, of which the static prediction explained all
but 0.29 LSB. That rest correlated with the PMOS halves and dummies of the gate switches
(correlation 0.72 for A's PMOS dummy), whose shares above add up to 0.28 LSB. The PMOS half
opens last, and its lvt device at the minimum L of 0.35 um has a threshold sigma of about
20 mV, so its channel charge varies by about 0.04 fC against a hold capacitance near 1 pF.

We fixed the two shares that could move without costing the input loop's settling:

- The folding cascodes went from W2 L1 to W4 L2 (four times the area). Their share fell from
  0.195 to 0.078 LSB in the same DC analysis, and the whole static part from 0.48 to 0.45 LSB.
- The hold capacitor went from 16 x 16 um to 16 x 33 um, which spreads the same switch charge
  over about 1.5 times the capacitance. A's PMOS dummy's sensitivity fell from 0.0074 to
  0.0056 LSB/mV. The capacitor grows upwards over the J array, so the cell keeps its outline.

Longer PMOS loads (L 12) halved their share in the DC analysis but doubled the mirror pole's
capacitance, and the front end then missed its gain by 0.6% in `fe` because the input loop no
longer settled within the phase. We kept L 6. The input pair is already the largest lvt pair
that keeps the input loop's phase margin (see above), so the pair and the loads now set the
offset.

With these changes, the new bias line driver and the reference array extracted, `fe` gave
-1.46 to +1.57 LSB of offset (mean 0.06 LSB, sigma 0.51 LSB, comparator threshold included) and
-0.96 to +0.77 % of gain error over 30 samples at tt on 2026-12-22, so the third attempt meets
the row with 21 % margin. The comparator's threshold in those samples averaged 6.6 nA with a
sigma of 5.5 nA, about 0.06 LSB.
