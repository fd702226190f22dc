# Stored residue with b = 1 moved by the reference gate line and by ringing in P4

In `dbl` the residue that H stores with b = 1 came out 0.51 % off in local slope at ss_cold and
-40 C (0.33 to 0.42 % at tt and ff_hot), while the doubled residue stayed within 0.034 % and the
residue stored with b = 0 within 0.12 %. Two separate effects add up to this. Both act at the
sample instant of P4 (phase 6 of the bench), where H samples A + B + I_ref.

The note follows the repairs in the order they were made. The row is met since the last one
(a smaller hold capacitor, at the end), with -0.102 % at worst. The repair proposed under
"Stored residue at ss_cold after the shield" was not built.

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

## Stored residue at ss_cold after the shield

With the shield and the VBPC capacitors in, `signoff sim signoff/adc8.toml dbl --corner ss_cold
--at temp=125` reads -0.243 % for the stored residue with b = 1 and -0.134 % with b = 0, and the
run at -40 C reads -0.159 %. The error of the b = 1 case runs from +28.6 nA at r = 0 to -32.7 nA
at r = I_ref, so the stored value is short in magnitude at both ends. Its slope is -0.11 to
-0.13 % per step inside the range and about twice that on the first and last steps.

We traced it in scratch copies of the `dbl` deck that this command writes, with b = 1 and
zero-volt sources in series with each cell's bus switches, J array and memory device and with
the reference's bus switches. The scratch base reproduces the signed-off figures (-0.244 % at
125 C, -0.157 % at -40 C).

### Cascode headroom

No cascode or unit is in triode at either end of the bus. The values below are from an operating
point at ss_cold, with the node ranges taken at every sample instant of the nine residues.

| device | V_DS at 125 C | V_DSsat at 125 C | V_DS at -40 C | V_DSsat at -40 C |
|---|---|---|---|---|
| J unit, W32 L8 | 0.358 V | 0.155 V | 0.210 V | 0.118 V |
| J cascode, W16 L1 (IO 0.64 to 1.03 V, 0.71 to 1.07 V at -40 C) | 0.70 to 0.31 V | 0.103 V | 0.78 to 0.42 V | 0.073 V |
| I_ref unit | 0.358 V | 0.155 V | 0.210 V | 0.118 V |
| I_ref cascode (RO up to 1.05 V, 1.07 V at -40 C) | 0.65 to 0.29 V | 0.104 V | down to 0.42 V | 0.073 V |

The J unit at -40 C sits 92 mV above V_DSsat, and its gds is 0.48 uS against 0.12 uS at 125 C.
A whole J array therefore has an output conductance of 13 nS at -40 C and 6.2 nS at 125 C, both
from the device gds and from the current change between cells whose IO nodes differ. The memory
side of a held cell (regulated cascode) adds about 2 nS. This static term is worth 2 to 4 nA per
transfer and matters at -40 C only.

### Mechanism

The stored value passes through J at six instants. With J(k) the J array current at the sample
instant of bench phase k, the stored residue read in phase 8 is

    stored = 2 r - I_ref(6) + 2 J(7) - J(8) - 3 J(6) + 2 J(3) + 2 J(4) - 2 J(2)

where r is the residue read in phase 2 and I_ref(6) the reference current in P4. The J terms
cancel only if J is the same at every instant. It is not, because VGR is still moving at the
sample instants. Each reference steering edge moves the RO rail by the bus voltage of P4 minus
VPARK, and both depend on the residue (RO steps by +0.15 V at r = 0 and by -0.36 V at r = I_ref
at the start of P4). The reference loop recovers with a time constant of about 115 ns, close to
the 125 ns from the phase edge to the sample instant, which is the worst case for a disturbance
of this kind. At the P4 sample instant VGR is +9 uV off at r = 0 and -18 uV off at r = I_ref, so
J differs by 10 nA between the two ends.

The second term is the settling of the sampling cell at its lowest current. H samples
0.5 I_ref in P4 at r = I_ref, and A samples 0.5 I_ref in P7 at r = 0. The gate then settles with
a time constant of 16 ns at ss_cold and 125 C (11.5 ns at 0.75 I_ref) and is still moving by
35 uV per 10 ns at the sample instant, which leaves about 5 nA. This is the extra error of the
first and last steps, in the b = 0 case as well (r = I_ref/2, where H also carries 0.5 I_ref).

Split of the error at ss_cold and 125 C, b = 1, in nA (measured minus ideal):

| residue | total | J terms | I_ref in P4 | rest (memory devices) |
|---|---|---|---|---|
| 0 | +28.6 | +16.4 | +0.4 | +11.9 |
| I_ref/2 | -0.6 | -5.6 | -2.1 | +7.2 |
| I_ref | -32.7 | -29.6 | -4.8 | +1.6 |

Per interior step the J terms give -5.3 nA and the reference -0.6 nA. The rest is flat inside the
range and falls by 3.6 and 4.8 nA on the first and last steps.

### Localising runs

Each run changes one thing in the scratch deck at ss_cold and 125 C. Ideal elements were used
for localising only. The figures are the stored error at r = 0 and r = I_ref.

| run | r = 0 | r = I_ref |
|---|---|---|
| base | +28.6 nA | -32.7 nA |
| RTOP to RO coupling (1.46 fF) removed | +22.3 nA | -21.2 nA |
| schematic ref_array | +21.8 nA | -16.1 nA |
| OTA bias lines from ideal copies | +28.3 nA | -32.8 nA |
| VCR from an ideal copy for cells and array | +32.2 nA | -39.1 nA |
| cells' J gates on an ideal copy of VGR | +35.6 nA | -71.9 nA |

The disturbance on VGR starts in vi_ref. Of the span of the J terms (46 nA), the drawn coupling
from RO to RTOP carries about 40 %, and the schematic array still keeps half. The VCR kick partly
cancels it and the J gates of the cells damp it, so neither is a cause.

Runs over all nine residues give the worst local slope of the b = 1 case:

| run | 125 C | -40 C |
|---|---|---|
| base | -0.244 % | -0.157 % |
| 100 pF ideal from VGR to VDD | -0.190 % | |
| 1 nF ideal from VGR to VDD | -0.170 % | |
| 100 kOhm between VGR and the cells' J gates | -0.227 % | |
| VCR 0.1 V below VBPC (ideal source in place of the strap) | -0.239 % | -0.132 % |
| own park block for the reference array | -0.204 % | -0.186 % |
| si_cell with 13 J units | -0.180 % | |
| si_cell with CG 16 x 25 um | -0.176 % | |
| CG 16 x 25 um and 100 pF on VGR | -0.124 % | -0.131 % |
| 13 J units, VCR 0.1 V lower | -0.172 % | -0.117 % |
| same, RTOP to RO coupling removed | -0.129 % | -0.092 % |
| same, and own park block for the reference array | -0.108 % | -0.082 % |

The last set gives -0.073 % for b = 0 at 125 C (-0.134 % in the base). At ff_hot the tree reads
-0.150 % at 125 C and -0.084 % at -40 C (`signoff sim signoff/adc8.toml dbl --corner ff_hot
--at temp=125` and `--at temp=-40`), so the row misses there too, by a hair. The last set reads
-0.089 and -0.069 % at ff_hot in the scratch deck.

### Proposed repair, not built

No change within bias, vi_ref and adc8_core holds the row. Even an ideal 1 nF on VGR leaves
-0.170 % at 125 C, because the settling at 0.5 I_ref is in si_cell. We therefore changed no file
and propose the following, in order of effect:

- si_cell: faster settling at the lowest cell current, either 13 J units in place of 12 (cell
  current 0.625 to 2.625 I_ref, about 3 uA more per cell) or CG 16 x 25 um in place of
  16 x 33 um. Either cuts the end steps' rest from about 5 nA to 2 nA or less. pm_si, droop and
  charge injection must be rerun for the chosen one.
- ref_array layout: remove the 1.46 fF left between RTOP and RO.
- bias: VCR 0.1 V lower for the cells and the reference array. This gives the J and I_ref units
  0.31 V at -40 C, and the cascodes keep at least 0.19 V at 125 C. It should be a line of its
  own, because the input copy in vi_in_mirror also sits on VBPC and has little headroom at a
  high bus.
- adc8_core: the reference array parks on its own park block, so that RO no longer steps with the
  VPARK level set by the parked holder.

Still open are tt for these sets, the b = 0 case for all but the last set at ss_cold and 125 C,
and a jitter of about 1.5 nA between adjacent residues at ss_cold and -40 C, which is not traced.

## The bench steered the reference unlike the converter

The review of the proposed repair (design review R3-14) found that `dbl` turned the reference
on only in P4, while the sequencer puts it on the bus with the compare phase and keeps it there
into P4 when b = 1, or parks it at P4 when b = 0. The bench therefore stepped the reference's
output rail from VPARK to H's level at the start of P4, a step the converter never makes with
b = 1. `dbl` now steers the reference as the sequencer does, and its compare phase reads
I_ref - 2r at the comparator's trip point, from which the doubled residue is taken with the
I_ref read in the last phase.

Figures of `signoff sim signoff/adc8.toml dbl` (all corners, reltol 1e-5 in the deck), with the
old and the new steering on the same netlists (doubled / stored b = 0 / stored b = 1, %).

| corner | temperature | reference on in P4 only | reference on from P3 |
|---|---|---|---|
| tt | -40 C | -0.008 / -0.032 / -0.105 | -0.014 / -0.015 / -0.088 |
| tt | 125 C | -0.010 / -0.063 / -0.166 | -0.018 / -0.046 / -0.144 |
| ss_cold | -40 C | -0.016 / -0.071 / -0.168 | -0.031 / -0.059 / -0.145 |
| ss_cold | 125 C | -0.017 / -0.132 / -0.243 | -0.026 / -0.119 / -0.215 |
| ff_hot | -40 C | +0.010 / -0.017 / -0.079 | -0.003 / +0.008 / -0.060 |
| ff_hot | 125 C | -0.007 / -0.047 / -0.150 | -0.014 / -0.027 / -0.126 |

Only ss_cold at 125 C still misses. There the stored residue with b = 1 has an interior slope
of -0.09 to -0.11 % a step and -0.17 and -0.22 % on the first and last steps, which is the
settling of the sampling cell at its lowest current described above.

## RTOP crossings in the drawn ref_array

With the VDD line between the rails, the 1.46 fF left from RTOP to RO sat almost wholly where the
eight I_ref cascodes' drain stubs crossed the RTOP rail on metal 2 on their way down to RO, about
0.18 fF at each crossing. The pedestal's stub made the 0.20 fF to DO in the same way. A scratch
drawing without these stubs extracted 0.004 fF from RTOP to RO.

The RO and DO stubs now cross RTOP on metal 3. A VDD cover on metal 2, 2.95 um high so that the
wide-metal spacing does not apply, lies over RTOP along the whole array and is cut only around
RTOP's own eight stubs. Each piece of the cover has a via down to the VDD line, because most
pieces meet no supply strap. Covers of 2 and 8 um around each crossing left 0.44 and 0.06 fF, so
the cover runs the full length. The devices, the common-centroid order, the dummies and the area
(151.6 x 137.7 um, 20875 um^2) are unchanged.

Couplings from RTOP in `signoff extract signoff/ref_array.toml ref_array`:

| to | before (fF) | after (fF) |
|---|---|---|
| RO | 1.462 | 0.026 |
| DO | 0.203 | 0.006 |
| REF_ON | 0.048 | 0.005 |
| PED_ON, REF_OFF, PED_OFF | none | none |
| VCAS | 7.31 | 7.31 |
| VDD | 36.6 | 63.8 |

The coupling to VCAS is the cascodes' own gate to drain and did not change. The cover adds 27 fF
from RTOP to VDD, and `signoff run signoff/ref_array.toml` ends SIGNOFF PASS with pm_vi_ref at
67.4 deg worst (ss_cold, 125 C), against 67.6 deg before.

`signoff sim signoff/adc8.toml dbl --corner ss_cold --at temp=125` with the deck that steers the
reference from P3 gives the figures below. The committed array was run from a copy of the tree
that differed only in its ref_array layout.

| figure | committed array | cover and metal 3 crossings |
|---|---|---|
| gain_err_doubled_pct | -0.026 | -0.025 |
| gain_err_stored_b0_pct | -0.119 | -0.134 |
| gain_err_stored_b1_pct | -0.215 | -0.189 |

With b = 1 the stored error at r = 0 and r = I_ref moves from +24.5 and -26.8 nA to +21.6 and
-18.1 nA. With b = 0 it runs from +7.4 to -5.9 nA over the range, against +4.5 to -5.5 nA, and the
last step reads -7.1 against -6.3 nA. The b = 0 change is not traced. The b = 1 row still misses
at ss_cold and 125 C.

## Repair: a smaller hold capacitor

The last term, the sampling cell's settling at its lowest current, scales with the gate
capacitance over the memory device's gm. Scratch runs at ss_cold with the deck that steers the
reference from P3 and the committed array (`signoff sim` on configuration copies whose si_cell
netlist differs in the lines named) gave the stored residue with b = 1 below.

| si_cell | 125 C | -40 C |
|---|---|---|
| as committed (12 J units, CG 16 x 33 um) | -0.215 % | -0.145 % |
| CG 16 x 25 um | -0.156 % | -0.128 % |
| 13 J units | -0.158 % | -0.157 % |
| 13 J units and CG 16 x 25 um | -0.136 % | -0.131 % |
| CG 16 x 20 um | -0.136 % | -0.126 % |

With CG 16 x 20 um the first and last steps read -0.10 and -0.14 % against -0.09 to -0.11 % inside
the range, so the settling term is gone and what is left is the slope from VGR. The smaller
capacitor needs no other change, while 13 J units would add about 10 uA and break the cell's
4 x 3 drawing, so si_cell's hold capacitor is now 16 x 20 um (MIM 0.64 pF beside about 0.54 pF
of memory gate). The cost is about 1.36 times the charge injection and droop and 1.16 times the
kT/C noise of the held current. On the same netlists pm_si reads 54.1 deg at worst (54.9 before).
The droop deck read -5.8 nA for the copy over 750 ns at tt on those scratch netlists (-3.9 nA
before), and -4.0 nA at tt and +4.3 nA at ff_hot on commit c6982fa, with the reference array's
new drawing as well.

Together with the RTOP crossings above, `signoff sim signoff/adc8.toml dbl` gives (doubled /
stored b = 0 / stored b = 1, %):

| corner | -40 C | 125 C |
|---|---|---|
| tt | -0.009 / -0.017 / -0.043 | -0.018 / -0.035 / -0.081 |
| ss_cold | -0.026 / -0.057 / -0.095 | -0.025 / -0.053 / -0.102 |
| ff_hot | +0.011 / +0.011 / -0.023 | -0.016 / -0.034 / -0.084 |

The doubling row and both stored-residue rows are met at every corner, with 32 % margin at
worst. The repair proposed earlier (a lower cascode line, a park block of its own for the
reference, 13 J units) is not needed for the row and was not built.
