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
