# Wiring coupled IO into the held gate

The first drawn si_cell extracted 5.0 fF of wiring capacitance between the memory gate G and IO,
and 0.8 to 2.2 fF from G to the gate switch's control lines. G holds about 1.6 pF, and IO moves by
0.1 to 0.3 V between the sampling phase and the read phases. The 5 fF therefore moved the held gate
by up to 1 mV, which is several hundred nA at the memory device's gm of about 300 uS. On the
extracted cell the doubling bench's stored residue was up to 1.2 uA off at ss_cold, against tens
of nA on the schematic.

## Cause

In the gate switch each switch's G stub ran to the G track 0.44 um beside its own IO stub, for
about 10 um on the NMOS half and 8 um on the PMOS half. The PMOS half's G stubs also crossed every
track on their way down to G, which is the lowest track, and ran next to the dummies' control stubs.
We checked this on scratch copies extracted with Magic alone. Without the NMOS half's IO stubs the
coupling to IO fell by 3.0 fF, and without the PMOS half's by 1.4 fF. Removing the J array's IO line
over MSP1 saved only 0.24 fF. With no track between them east of the memory device, the G track
also faced SMP_LATE and SMP_DELAYED_B. Magic's sky130 extraction counts sidewall coupling out to
8 um, so a gap of 1 to 2 um still matters.

## Fix

- The G columns of each half join on a metal2 strip through the device centres, and IO stays on
  the outer columns. One G line comes out of each half at a common x.
- The NMOS half's G line stays on metal2. The PMOS half's drops on metal4 above the tracks.
  Both meet a metal4 link below the tracks, which joins the G track west of the NMOS stubs, so no
  NMOS stub crosses G.
- The devices of each half are 5.2 um apart instead of 3.6 um, and the gate switch moved 3.6 um
  east. At 2 um east the PMOS rings' mcon strips came too close to the J array's ring contacts.
- A VSS metal3 line in the empty slot above the G track screens G from the control tracks.
- The hold capacitor's metal4 drop is 0.3 um wide instead of 0.5 um.

The hold capacitor, every device size and the memory device's 2 x 2 placement are unchanged. The
cell's area stays 7074.8 um², because the J array sets its outline.

## Results

Extracted wiring capacitance from G to every other net (`signoff extract`, Magic, c only).

| net | before (fF) | after (fF) |
|---|---|---|
| VSS | 64.84 | 66.46 |
| X | 2.51 | 2.49 |
| VDD | 1.42 | 1.63 |
| IO | 5.04 | 1.04 |
| VGR | 0.78 | 0.81 |
| SMP_DELAYED_B | 2.18 | 0.63 |
| VCR | 0.13 | 0.40 |
| SMP_LATE | 1.46 | 0.26 |
| SMP_DELAYED | 0.79 | 0.26 |
| inner J nodes (four) | 0.30 | 0.30 |
| PB | 0.08 | 0.08 |
| BO | 0.003 | 0.003 |

SMP, SMP_B, ON and ON_B have no coupling to G in either extraction.

IO and SMP_DELAYED_B are still above 0.3 fF, and most of what is left sits in the switches
themselves. On a scratch copy with their IO stubs taken away, the bare IO columns of MSN1 and MSN2
still coupled 0.13 fF each to G, and those of MSP1 and MSP2 0.09 fF each. The via pads raise this to
about 0.55 fF for the four switches. The dummies' own gates face G on both columns, which gives 0.38
fF from SMP_DELAYED_B on the NMOS dummy, and MSP1 and MSP2, whose gates are on the same line, add
about 0.15 fF. These parts can only move with the devices' drawing. With 1.04 fF and a 0.3 V step on
IO, the held gate moves by about 0.2 mV, or some 60 nA.

We ran the converter configuration's doubling bench once on each extraction at ss_cold and -40 C.
The errors fell by a factor of about 2.4 but stay far above the doubling limit of 0.15%, so
something else still moves the held gate. The 2.5 fF from G to X is unchanged and is the next
suspect, which we have not tested.

| dbl, ss_cold, -40 C | before | after |
|---|---|---|
| stored residue error, b = 1 (uA) | +0.75 to -1.23 | +0.31 to -0.51 |
| gain_err_stored_b1_pct | -4.90 | -2.12 |
| gain_err_stored_b0_pct | -4.15 | -1.55 |
| gain_err_doubled_pct | -1.24 | -0.32 |

The sampling loop's phase margin (si_pm, extracted) is 57.2 degrees at worst (ss_cold, -40 C),
against 57.9 degrees before. `signoff run` on the si_cell configuration ends SIGNOFF PASS.
