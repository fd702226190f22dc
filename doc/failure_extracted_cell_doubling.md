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

## Series switch in the schematic

The drawing could not take G to IO much below 0.25 fF, because a tenth of a fF sits inside the
gate-switch devices themselves, between the li of the G and IO columns. The cell now cuts the
path in the circuit. The gate switch ends on a node MID, and a series switch (MTN, MTP) joins MID
to IO. The series switch opens last, on SMP_LATE and a sixth inverter's SMP_LATE_B, so MID floats
in hold at the level it had at the sample instant. IO's swing between the sample and the read
then reaches G only through the wiring between them.

We sized it on scratch copies of the schematic netlist with ideal capacitors standing in for the
drawing (`signoff sim CONFIG dbl --corner ss_cold --at temp=T` with the library pointed at the
copy). The figures are doubled / stored b = 0 / stored b = 1, in %.

| run | series switch | added capacitors | -40 C | 125 C |
|---|---|---|---|---|
| A | none | 0.25 fF G to IO | -0.121 / -0.298 / -0.360 | -0.081 / -0.238 / -0.283 |
| B | W 3, PMOS on SMP_DELAYED_B | 0.15 fF G to MID, 0.05 fF G to IO | -0.121 / -0.287 / -0.318 | 0.034 / -0.012 / -0.049 |
| C | W 3, PMOS on SMP_LATE_B | as B | -0.106 / -0.258 / -0.285 | -0.042 / -0.107 / -0.162 |
| D | W 3 | none | -0.093 / -0.214 / -0.246 | not run |
| F | W 3, 40 fF on MID | none | -0.044 / -0.118 / -0.142 | not run |
| E | W 12 | none | -0.042 / -0.095 / -0.123 | -0.028 / -0.068 / -0.119 |
| G | W 12 | 0.15 fF G to MID, 0.05 fF G to IO | -0.045 / -0.124 / -0.169 | -0.028 / -0.072 / -0.128 |
| H, L | W 24 | none | -0.035 / -0.074 / -0.099 | -0.028 / -0.070 / -0.130 |
| I | W 24 | 0.15 fF G to MID | -0.017 / -0.059 / -0.092 | not run |
| J | W 24 | 0.15 fF G to MID, 0.05 fF G to IO | -0.033 / -0.100 / -0.143 | not run |
| K | W 24 | 100 fF on MID | -0.026 / -0.061 / -0.090 | not run |
| M | W 16, nf 4 (kept) | none | -0.040 / -0.086 / -0.123 | -0.028 / -0.064 / -0.119 |

Run A, the old cell with 0.25 fF from G to IO, gives the drawn cell's figures, so that coupling is
the whole of the drawn cell's extra error. Run I shows that G to MID costs nothing, since MID is
quiet in hold. Run J shows that direct G to IO still costs about 0.05 % per 0.05 fF, so the drawing
must keep G and IO apart outside the switches.

A small series switch failed at -40 C (runs B to D). When the gate switch opens, its channel
charge splits between G and MID, and the dummies are sized for the split that a low impedance on
the IO side gives. A narrow series switch at ss_cold and -40 C, with IO near 1 V where its NMOS
hardly conducts, leaves MID on a few fF behind several kOhm, so more of the charge lands on G.
Capacitance on MID (run F) or a wider switch (runs E, H) restores the split. W 16 balances the
two temperature ends, because at 125 C a wider switch reads slightly worse. With M at ss_cold and
ff_hot (`signoff sim CONFIG dbl --corner ff_hot`), ff_hot reads 0.010 / 0.007 / -0.027 at -40 C
and -0.011 / -0.031 / -0.084 at 125 C.

## Series switch in the drawn cell

The schematic now ends the gate switch on MID, and a series switch (MTN, MTP on SMP_LATE and a
sixth inverter's SMP_LATE_B) joins MID to IO. The drawing in `layout/si_cell.tcl` follows it:

- MTP hangs from the J array east of MSP2 and MTN stands east of MSN2, with MI6P and MI6N on a
  shared ring side. The NMOS half of the gate switch sits 0.47 um further west to make room, and
  the area stays 7074.8 um².
- The gate switch's outer stubs and the IO slot east of the third J column carry MID. IO comes
  down to the series switch on the last J column's metal4 line, which joins the third column's
  line over the middle row, so IO no longer crosses a G line outside the hold capacitor.
- MTN and MTP carry metal1 over half of each column, MID's half and IO's half at opposite ends.
  This took MID to IO from 4.8 to 2.5 fF.
- MSx2's gate joins MSx1's riser on a metal1 strap outside the rings, and SMP_LATE passes under
  the PMOS G line on a metal2 bridge below a VSS plate.
- The NMOS G line rises from the middle of MDN, 1.5 um from MDN's riser (see below).

The first drawing, with MID in place but without the last three changes, read -0.32 / -1.05 /
-1.09 % at ss_cold and -40 C. We bisected it on a reduced dbl deck (ss_cold, -40 C, residues 0
and I_ref/2, both bits, about 1.5 CPU minutes a run) with extracted capacitors removed.

| reduced run | doubled (%) | stored, b = 0 (%) | stored, b = 1 (%) |
|---|---|---|---|
| no wiring capacitors | -0.037 | -0.082 | -0.111 |
| first drawing | -0.314 | -0.979 | -1.022 |
| without G to SMP_DELAYED (0.59 fF) | -0.007 | +0.071 | +0.033 |
| without G to SMP_LATE (0.36 fF) | -0.118 | -0.316 | -0.354 |
| without G to SMP_DELAYED_B (0.55 fF) | -0.614 | -1.980 | -2.046 |
| without MID to SMP_DELAYED (0.26 fF) | -0.280 | -0.887 | -0.929 |
| without MID to IO (4.8 fF) | -0.300 | -0.943 | -0.982 |
| without G to MID (0.23 fF) | -0.314 | -0.980 | -1.019 |

The cost is in the wiring from G to the control lines that switch after the sample. Each fF
moves the residue by about 0.53% doubled and 1.8% stored, falling edges (SMP_DELAYED,
SMP_LATE) down and the rising SMP_DELAYED_B up, so only their sum counts at this corner. MID to
SMP_DELAYED costs 0.13% of doubled slope per fF, MID to IO 0.003% per fF, and G to MID nothing
measurable. The strap and the bridge took the sum from -0.40 to -0.05 fF, and the MDN riser
beside the NMOS G line sets it at +0.14 fF, which also covers the schematic's own stored error.

Extracted wiring capacitance (`signoff extract signoff/si_cell.toml si_cell`, Magic, c only).
The before column is the previous drawing extracted against the previous netlist, with IO where
MID is now.

| coupling | before (fF) | after (fF) |
|---|---|---|
| G to IO | 0.248 | 0.021 |
| MID to IO | | 2.50 |
| G to MID | | 0.30 |
| MID to SMP_DELAYED | | 0.29 |
| IO to VGR | 0.332 | 0.333 |
| IO to SMP_DELAYED | 0.534 | 0.188 |
| IO to SMP_DELAYED_B | 1.087 | 0.189 |
| G to SMP_DELAYED | 0.226 | 0.275 |
| G to SMP_DELAYED_B | 0.596 | 0.724 |
| G to SMP_LATE | 0.272 | 0.308 |
| MID, every wiring capacitor | | 14.4 |

MID's devices add 16.2 fF with both switches open (ngspice AC at tt), so MID to IO is 0.08 of
MID's capacitance.

The dbl bench of `signoff/adc8.toml` with si_cell's layout block added in a scratch copy
(`signoff sim CONFIG dbl --corner CORNER --at temp=T`), doubled / stored b = 0 / stored b = 1
in %. The schematic column is run M of the series switch's sizing, with no added capacitors.

| corner | temp (C) | drawn | schematic |
|---|---|---|---|
| ss_cold | -40 | -0.028 / +0.049 / +0.045 | -0.040 / -0.086 / -0.123 |
| ss_cold | 125 | +0.021 / +0.082 / -0.081 | -0.028 / -0.064 / -0.119 |
| tt | 27 | +0.067 / +0.212 / +0.203 | not run |
| ff_hot | -40 | +0.108 / +0.315 / +0.320 | +0.010 / +0.007 / -0.027 |
| ff_hot | 125 | +0.050 / +0.156 / +0.135 | -0.011 / -0.031 / -0.084 |

`signoff run signoff/si_cell.toml` ends SIGNOFF PASS, with pm_si at 55.0 degrees at worst.

### Still open

The balance that centres ss_cold overshoots at tt and ff_hot, which miss the 0.15% rows. The
corners do not share one setting. A scratch drawing with MSN1's gate turned east and MDN's riser
at 1.75 um from the G line (sum +0.05 fF) reads -0.071 / -0.152 / -0.207 at ss_cold and -40 C,
-0.023 / -0.094 / -0.181 at 125 C, +0.023 / +0.064 / +0.039 at tt and +0.045 / +0.118 / +0.106
at ff_hot and -40 C. The spread between ss_cold and ff_hot is about 0.3% in the stored residue
against 0.1% on the schematic. About 0.1% of it comes from MID's couplings, mostly MID to
SMP_DELAYED inside MSN1 and MSN2 and along the strap, which costs more than twice as much at
ss_cold as at ff_hot. The rest comes from G's own couplings to the three control lines, about 0.3 to 0.7
fF each, most of it inside the switches and dummies (0.26 fF from G to SMP_DELAYED_B inside
MDN alone). Extra capacitance on MID does not help (30 fF moved the reduced ss_cold figures by
0.002%).

## Where the converter stands

With the balance above, the drawn cell misses the stored-residue rows at tt and ff_hot, and the
scratch drawing with the smaller sum misses them at ss_cold, so the converter stays on the
schematic cell. Four repairs of the drawn cell are recorded in this note. The next one has to
take G's and MID's couplings to the control lines below the imbalance that the corners can
absorb, which means redrawing the contacts of the gate switch and its dummies away from their
gate strips, or resizing the dummies for the drawn cell's kicks.

