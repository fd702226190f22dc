# Stored residue with b = 1 moved by the reference gate line and by ringing in P4

In `dbl` the residue that H stores with b = 1 came out 0.51 % off in local slope at ss_cold and
-40 C (0.33 to 0.42 % at tt and ff_hot), while the doubled residue stayed within 0.034 % and the
residue stored with b = 0 within 0.12 %. Two separate effects add up to this. Both act at the
sample instant of P4 (phase 6 of the bench), where H samples A + B + I_ref.

## Reference gate line kicked through the drawn ref_array

The drawn ref_array runs its RO and RTOP output rails side by side in metal 1, and extraction
gives 9.3 fF between them. RO steps between VPARK and BUS at every steering change and follows the
bus in P4, so every step puts a charge onto RTOP, which is the sense node of the reference OTA.
The OTA integrates that charge onto VGR. VGR carries about 100 pF of unit gates and recovers with
the reference loop's time constant of about 115 ns, so 125 ns after a bus step it is still 10 to
40 uV off. Every J and every I_ref unit follows VGR (gm/I is 13.6 /V at ss_cold and -40 C, so
10 uV is 0.014 %). The stored residue passes through four samples and reads taken at different
VGR, and because the bus step in P4 follows the residue, so does the error. With b = 1 the bus
swings farthest, since H carries 0.5 to 2.5 I_ref in P4.

A prediction built only from VGR at the sample instants of P3 to P5 and the reference read
accounts for about 85 % of the error's slope over the residue range.

## Ringing of H's sample at high current

With a small residue and b = 1, H sinks up to 2.5 I_ref in P4 and its sampling loop crosses near
18 MHz. Each bus step moves VCR by about 1 mV through the gate-drain capacitance of the cascodes
on the bus, and VCR moves the cascode currents back onto the bus through the capacitance of their
source nodes. The sample then rings with a period of about 55 ns and decays in about 23 ns, so it
is still tens of nA off at the sample instant. This gave the uneven steps at low residue (up to
-0.56 % between r = I_ref/8 and I_ref/4). The settling budget needs a decay of 14 ns or less.

## Hypotheses that did not hold

- Static output resistance of the PMOS sources. At ss_cold and -40 C a J unit with its cascode
  has 0.21 V across the unit (V_DSsat 0.12 V) and 0.49 V across the cascode at a 1.0 V bus, and
  1 nS of output conductance. A whole J array then moves by 0.4 nA for one residue step of
  the bus in P4, against 10 to 30 nA seen.
- Slow settling of H at its lowest current (0.5 I_ref). The settling error is largest where H
  carries the most current.
- Smaller J units (W8 L2 in place of W32 L8) read -0.65 %, because VGR then carries less
  capacitance and kicks farther.

## Runs

Diagnostic runs used a scratch copy of the `dbl` deck at ss_cold and -40 C with probes on every
branch of the bus, b = 1 only, at seven or nine residues. Ideal capacitors and sources in these
decks were for localising only and are not in the design. The figure is the worst local slope
error of the stored residue over the residues run.

| run | change | stored_b1 |
|---|---|---|
| base | none, extracted ref_array | -0.56 % |
| VGR held | 10 nF from VGR to VDD | -0.49 % (uneven at low residue) |
| VCR held | 10 nF from VCR to VDD | -0.56 % (smooth, larger kicks on VGR) |
| VCR lowered | VCR 0.1 V below VBPC | -0.45 % |
| schematic ref_array | extracted array replaced by its schematic | -0.23 % |
| RTOP to RO removed | extracted array without the 9.3 fF | -0.30 % (uneven at low residue) |
| same, 400 ns phases | longer phases | -0.087 % |
| same, 5 pF on VCR | ideal capacitor from VCR to VDD | -0.11 % |
| extracted, 5 pF on VCR | ideal capacitor, RTOP to RO kept | -0.46 % |

## Repair

- `bias` now holds VBPC (the cells' VCR) with four PMOS capacitors to VDD, W10 L17, 1.2 pF each
  at ss_cold. With it the uneven steps at low residue are gone.
- The drawn ref_array has a VDD metal1 line between its RTOP and RO rails, tied to the middle
  supply straps. The extracted coupling from RTOP to RO fell from 9.3 to 1.46 fF.

Figures after the repair, from `signoff sim` on the leaf netlists of this change. The schematic
ref_array stands in for a drawn array without the RTOP to RO coupling.

| corner | temperature | drawn ref_array | schematic ref_array |
|---|---|---|---|
| ss_cold | -40 C | 0.450 % | 0.126 % |
| ss_cold | 125 C | 0.456 % | 0.179 % |
| tt | -40 and 125 C | not run | 0.059 and 0.100 % |
| ff_hot | -40 and 125 C | 0.302 and 0.436 % | 0.060 and 0.084 % |

Note that with the drawn array the stiffer VCR makes the kick on VGR larger, so ss_cold at 125 C
reads worse than before (0.46 against about 0.31 %). The capacitors pay off only together with
the layout change.

## Still open at ss_cold and 125 C

The last step of both stored cases (b = 1 at r = I_ref, b = 0 at r = I_ref/2) reads -0.18 and
-0.14 % at ss_cold and 125 C with the schematic array, and a run of the same netlists without the
capacitors read the same. There H carries 0.5 I_ref in P4 with the bus at 0.65 V, and its gate
still settles with a time constant of about 17 ns at the sample instant (0.1 mV in the last
20 ns). The larger hold capacitor (16 x 33 um) and the low gm at that current set it. No repair
is made yet.
