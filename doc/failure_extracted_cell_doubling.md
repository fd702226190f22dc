# Extracted si_cell lost gain through its IO couplings

With the drawn si_cell in all three cells of the core, the doubling bench read a local slope
error of -0.49% for the doubled residue at ss_cold and -40 C, and -1.74% and -2.43% for the
stored residue with b = 0 and b = 1. The schematic cell reads -0.019%, -0.073% and -0.515% in
the same run. The 2.5 fF from G to X, which the gate-to-IO note named as the next suspect, is
not the cause.

## Cause

We bisected on a reduced copy of the dbl deck (b = 0, residues 0 and I_ref/2 only, ss_cold,
-40 C, about 2 CPU minutes a run), with groups of wiring capacitors removed from the extracted
cell. The extracted devices match the schematic in W, L and junction areas, except that the two
dummies carry 0.89 and 0.87 um² on one side instead of 0.23 and 0.22 um². Removing every wiring
capacitor gave the schematic's figures, so the devices are not the cause.

| reduced run | doubled (%) | stored, b = 0 (%) |
|---|---|---|
| schematic cell | 0.000 | -0.055 |
| extracted cell | -0.464 | -1.639 |
| no wiring capacitors | -0.003 | -0.059 |
| no capacitor on IO | +0.010 | -0.026 |
| IO's 112 fF lumped to VSS | +0.016 | +0.013 |
| no capacitor on X | -0.466 | -1.645 |
| no G to IO (1.04 fF) | -0.237 | -1.004 |
| no IO to SMP_DELAYED (3.61 fF) | -0.268 | -1.068 |
| no IO to SMP_DELAYED_B (2.24 fF) | -0.451 | -1.606 |

The error sits in a few couplings to IO, not in IO's total load:

- G to IO. IO moves by up to 0.3 V between a sample and the read that follows, and the held
  gate follows through the coupling. Each fF costs about 0.22% of doubled slope and 0.6% of
  stored slope.
- IO to SMP_DELAYED. SMP_DELAYED falls first and opens the NMOS switch while the PMOS switch
  still conducts, so its kick on IO reaches G. This costs about 0.05% of doubled slope per fF.
  SMP_DELAYED_B switches once both switches are open and costs a tenth of that.
- IO to VGR (9.1 fF). It kicks the shared J bias. It costs 0.05% of doubled and 0.46% of
  stored slope on the repaired cell, and most of it is fringe from the J array's metal3 IO lines
  onto the MJ gates next to them.

## Fix

- Each gate switch has a single contact at each column end, with IO at the end its stub leaves
  from and G at the other end with the G strip.
- The SMP_DELAYED risers of the NMOS switches are jogged 1.5 and 3.75 um away from their IO
  stubs, and the PMOS risers moved to clear them.
- East of the changeover a VSS metal3 line fills the empty slot between the IO track and the
  control tracks. Metal2 lines hang from it between the NMOS IO stubs, their control risers
  and the NMOS G line.
- The IO track passes under the two G lines on metal2 bridges with a VSS metal3 plate between.
- VSS metal4 strips run up both sides of the hold capacitor, between its top plate and the J
  array's IO lines.

Device sizes, the hold capacitor and the 2 x 2 memory device are unchanged, and the area stays
7074.8 um².

## Results

Extracted wiring capacitance (`signoff extract`, Magic, c only).

| coupling | before (fF) | after (fF) |
|---|---|---|
| G to IO | 1.040 | 0.429 |
| IO to SMP_DELAYED | 3.613 | 0.543 |
| IO to SMP_DELAYED_B | 2.244 | 1.170 |
| IO to VGR | 9.123 | 9.123 |
| IO to VCR | 13.706 | 13.705 |
| G to X | 2.494 | 2.494 |
| G to VSS | 66.46 | 68.74 |

The dbl bench of the converter configuration, with si_cell given its layout key in a scratch
copy, at ss_cold and -40 C (`signoff sim CONFIG dbl --corner ss_cold --at temp=-40`).

| gain error (%) | schematic cell | drawn, before | drawn, after |
|---|---|---|---|
| doubled | -0.019 | -0.490 | -0.185 |
| stored, b = 0 | -0.073 | -1.739 | -0.868 |
| stored, b = 1 | -0.515 | -2.428 | -1.559 |

`signoff run` on the si_cell configuration ends SIGNOFF PASS, with pm_si at 51.9 degrees at
worst (57.2 before).

## Still open

The doubled figure is 0.17% from the schematic's, against the 0.05% sought. On the repaired
cell, reduced runs without G to IO read -0.070%, without IO to VGR -0.118%, and without every
IO coupling -0.001%. About 0.2 fF of the 0.43 fF left between G and IO is the four switches'
own columns, so the gate switch's drawing cannot take the doubled error much lower. IO to VGR
is the largest term left in the stored residue. A VDD metal2 band beside the IO lines took
only 1.2 fF off it in a scratch extraction, and it was not kept. Neither was tested further.

## VGR plane and switch contacts

A second pass on the drawn cell cut the two couplings that the first one left, IO to VGR and
G to IO. The changes are in `layout/si_cell.tcl`:

- Over the J array the IO lines run on metal4 above a VDD metal3 plane, which is tied to the
  ring sides west of each MJC column. On metal3 the lines saw the MJ gates next to them, which
  gave 8.5 of the 9.1 fF between IO and VGR. The plane is cut back around the hold capacitor
  to clear capm.11 and capm.2b.
- The four gate switches draw their diffusion contacts at 20% coverage (the generator's
  `diffcov`, at its minimum), which shortens the li that faces the other column. With full
  contacts the switches' own columns gave 0.2 fF of G to IO, and now they give 0.1 fF.
- The IO track passes under the hold capacitor on a metal2 bridge with a VSS metal3 plate
  above it, as at the G line crossings. On metal3 it had 0.05 fF of fringe to the top plate.
- A VSS metal3 plate lies under the G link where the link crosses MSN1's IO stub.

Device sizes, the hold capacitor and the 2 x 2 memory device are unchanged, and the area stays
7074.8 um². IO carries 7 fF more than before, and VGR 72 fF more to VDD in each cell, which
is small beside the MJ gates on that line.

We bisected again on the reduced dbl deck, now with the figures after each step.

| reduced run, ss_cold, -40 C | doubled (%) | stored, b = 0 (%) |
|---|---|---|
| schematic cell | -0.013 | -0.067 |
| drawn, before this pass | -0.168 | -0.792 |
| VGR plane | -0.122 | -0.350 |
| and 20% switch contacts | -0.097 | -0.280 |
| and IO bridge under the capacitor | -0.087 | -0.253 |
| and plate under the G link (final) | -0.077 | -0.222 |
| final, no G to IO | -0.022 | -0.068 |
| final, no capacitor on IO | -0.007 | -0.043 |

At 125 C the final cell reads -0.053% and -0.255% in the same reduced run, against -0.006%
and -0.065% on the schematic. Removing G to IO gives -0.013% and -0.128%, removing IO to
SMP_DELAYED as well gives +0.001% and -0.087%, and removing every IO coupling gives 0.000% and
-0.045%.

### Results

Extracted wiring capacitance (`signoff extract signoff/si_cell.toml si_cell`, Magic, c only).

| coupling | before (fF) | after (fF) |
|---|---|---|
| G to IO | 0.429 | 0.252 |
| IO to VGR | 9.123 | 0.351 |
| IO to SMP_DELAYED | 0.543 | 0.534 |
| IO to SMP_DELAYED_B | 1.170 | 1.087 |
| IO to VCR | 13.705 | 11.061 |
| IO to VDD | 36.57 | 54.09 |
| G to VGR | 0.647 | 0.381 |
| G to VSS | 68.74 | 69.37 |
| IO, every wiring capacitor | 112.3 | 119.6 |

The dbl bench of the converter configuration with si_cell given its layout key in a scratch
copy (`signoff sim CONFIG dbl --corner CORNER --at temp=T`). The schematic column is
`signoff/adc8.toml` itself, and the before column a scratch copy pointing at the layout of
the first repair, all run on the same tree.

| corner | temp (C) | gain error (%) | schematic cell | drawn, before | drawn, after |
|---|---|---|---|---|---|
| ss_cold | -40 | doubled | -0.027 | -0.178 | -0.083 |
| ss_cold | -40 | stored, b = 0 | -0.075 | -0.810 | -0.235 |
| ss_cold | -40 | stored, b = 1 | -0.159 | -1.115 | -0.379 |
| ss_cold | 125 | doubled | -0.017 | -0.144 | -0.062 |
| ss_cold | 125 | stored, b = 0 | -0.134 | -1.119 | -0.424 |
| ss_cold | 125 | stored, b = 1 | -0.243 | -1.282 | -0.563 |
| ff_hot | -40 | doubled | +0.012 | not run | -0.033 |
| ff_hot | -40 | stored, b = 0 | -0.030 | not run | -0.126 |
| ff_hot | -40 | stored, b = 1 | -0.084 | not run | -0.185 |
| ff_hot | 125 | doubled | -0.009 | not run | -0.044 |
| ff_hot | 125 | stored, b = 0 | -0.052 | not run | -0.194 |
| ff_hot | 125 | stored, b = 1 | -0.150 | not run | -0.296 |

`signoff run signoff/si_cell.toml` ends SIGNOFF PASS, with pm_si at 54.6 degrees at worst
(ss_cold, -40 C), against 51.9 before.

### Still open

The drawn cell is still 0.035 to 0.056% off the schematic in the doubled residue and 0.1 to
0.32% in the stored one. G to IO is most of it, at about 0.22% of doubled and 0.6% of stored
slope per fF at -40 C. Of the 0.25 fF left, the switches' own li columns give 0.10 fF at the
least contact coverage, their via pads and G strips 0.04 fF, and the G link and the PMOS G
line and strip about 0.09 fF against the switch IO stubs and the bridge at x_gate. The next
term is IO to SMP_DELAYED, of which 0.17 fF sits at each NMOS switch, between its IO column
and stub and its own gate strip and riser.

Three changes did too little and were not kept, each judged on a scratch extraction:

- the VSS metal4 strips beside the capacitor taken 3 um above its top (no change),
- a VSS metal3 strip between the PMOS G line and MSP2's IO stub (no change),
- the NMOS switch gates taken out on their bottom strips, so that the IO stubs no longer
  cross them (IO to SMP_DELAYED down by 0.06 fF).

## After the smaller hold capacitor

The hold capacitor is now 16 x 20 um (see the note on the stored residue), which raises the
weight of every coupling onto G by about 1.36. With the drawn cell in a copy of the converter's
configuration, `signoff sim CONFIG dbl` with the reference steered as the sequencer does gives
(doubled / stored b = 0 / stored b = 1, %):

| corner | -40 C | 125 C |
|---|---|---|
| tt | -0.056 / -0.146 / -0.176 | -0.066 / -0.194 / -0.249 |
| ss_cold | -0.123 / -0.295 / -0.356 | -0.089 / -0.256 / -0.324 |
| ff_hot | -0.033 / -0.101 / -0.119 | -0.061 / -0.177 / -0.232 |

The schematic cell reads -0.102 % at worst in the same deck, so the drawn cell still costs up to
0.26 % and the converter stays on the schematic cell. `signoff run signoff/si_cell.toml` ends
SIGNOFF PASS with pm_si at 54.9 deg worst.
