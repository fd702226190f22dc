# adc8 datasheet

adc8 converts a single-ended input of 0.08 to 0.72 V to an 8-bit code at 100 kS/s. The input and
a 0.64 V reference become currents on two matched 25 kOhm res_high_po resistors, so the code is
floor((VIN - 0.08 V) / 2.5 mV) whatever the resistor's corner. One conversion takes ten bit cycles
of four 250 ns phases.

## Design

The input and the reference become currents on two matched 25 kOhm res_high_po resistors. Each
V-I converter is a PMOS-input folded-cascode OTA that drives the gate of a cascoded PMOS pass
array, so the resistor's top sits at the input voltage and the pass current is VIN/R. A
cascoded copy of the pass array sources I_in, and the reference array sources I_ref = 0.64 V/R
and one eighth of it as the pedestal. Every source pushes current either onto BUS or into VPARK,
and is never switched off. R cancels in every ratio that sets a code.

Three identical switched-current memory cells, H, A and B, sink current from BUS. A cell samples
with its gate switch closed, so its memory device takes whatever the bus forces through it, and
holds that current once the switch opens. A cell therefore only ever returns the current that it
sampled, and charge injection, output conductance and droop are the only errors of a copy. The
gate switch reaches IO through a series switch that opens after it, so the node between them
floats in hold and IO's swing between the sample and the read does not couple into the held
gate through the switch.

Each bit cycle uses the three cells as follows:

- P1 and P2: H holds the residue negated (-r), and is read twice, first into A and then into B
  (A first on odd bits, B first on even bits). Each copy stores +r.
- P3: A and B together sink 2r, the reference array sources I_ref, and the comparator sees
  I_ref - 2r. It decides b_k = 1 when the cells sink more than I_ref.
- P4: A and B sink 2r, the reference sources b_k I_ref, and H samples the difference, so it
  holds -(2r - b_k I_ref), the next residue negated again.

The doubling rests on A and B returning what they each copied from the same holder, not on a
device ratio. A and B swap order every bit, so neither is always the second read of H.

We do not rotate the holder, as the classic three-cell scheme does. A copy between two sink
cells inverts the current: a cell that samples while another holds s stores -s. If the roles
rotated, the residue's sign would alternate from bit to bit, and every other bit would need a
sunk I_ref matched to the sourced one within about 0.3 %, a DNL term of 251 times that mismatch
at the MSB. With one holder read twice, only the sourced reference polarity is ever used.

The comparator's input stage is an NMOS common-source amplifier (MA) on a cascode-free PMOS
current-source load of four p-units, with a 300 kOhm res_high_po from its output back to the
input and a complementary source-follower pair (MCN, MCP) across the same two nodes. The
resistor sets the transresistance for small currents, and the followers clamp the input for
large ones, so the bus stays within a few tens of mV of the stage's trip point whichever sign
the current has. We use a single NMOS device instead of a CMOS inverter because the bus must
sit near the memory devices' V_GS (0.7 to 1.0 V) at every corner, and the trip point of an
NMOS stage on a current-source load follows the n-device threshold and the bias current, while
an inverter's trip point moves with the supply and with the PMOS/NMOS ratio across corners.
A preamplifier compares the stage's output with its input, and a StrongARM latch with a
set-reset latch behind it holds the decision.

## Operating conditions

| item | value |
|---|---|
| supply VDD | 1.7 to 1.9 V |
| temperature | -40 to 125 C |
| input VIN | 0.08 to 0.72 V (1 LSB = 2.5 mV = 100 nA) |
| reference VREF | 0.64 V, through up to 1 kOhm |
| clock CLK | 4 MHz, 2 ns edges |
| I_ref over corners | 21 to 31 uA |
| wake-up time | 10 us from the supply reaching its final value to the start of the first correct conversion (`wake` at tt, ss_cold and ff_hot on commit 0cc1163, run outside CI) |

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.8 V nominal, ground |
| VIN | input | analog input |
| VREF | input | 0.64 V reference |
| CLK | input | 4 MHz clock |
| RST_N | input | asynchronous reset, active low: every switch open, comparator held in reset |
| EN | input | sampled at the start of cycle 0; a conversion in progress always completes |
| DOUT[7:0] | output | code, updated at the start of cycle 9 |
| SOUT | output | serial code, MSB first, bit k from P4 of bit k to P4 of bit k+1 |
| DONE | output | high for the first clock of cycle 9 |
| SAMPLE | output | high in cycle 0 P3; the input is sampled at its falling edge |
| START | output | high in cycle 0 P1 |

## Phases

A phase starts at a rising clock edge. The bus is configured at that edge and the sampling cell's
gate switch closes with it. The gate switch opens at the falling edge, which is the sample instant.

| cycle | phase | on BUS | result |
|---|---|---|---|
| 0 | P1, P2 | nothing | every cell parked, comparator in reset |
| 0 | P3 | I_in, A | A = +I_in |
| 0 | P4 | A, I_ped, H | H = -(I_in - I_ped) = -r0 |
| 1 to 8 | P1 | H, A (B on even bits) | +r |
| 1 to 8 | P2 | H, B (A on even bits) | +r |
| 1 to 8 | P3 | A, B, I_ref, comparator | b_k at the falling edge |
| 1 to 8 | P4 | A, B, b_k I_ref, H | H = -(2r - b_k I_ref) |
| 9 | P1 to P4 | nothing | DOUT, DONE |

The gate-switch controls are the one exception to registered outputs. Each is the AND of a
rising-edge register and a falling-edge copy of it, which cannot glitch because the two change on
opposite edges.

## Blocks

| leaf | ports | notes |
|---|---|---|
| ota_fc | VDD VSS INP INN OUT VBP VBPC VBN VBNC | PMOS lvt input folded cascode, used by both V-I converters |
| vi_in_mirror | VDD VSS G VCAS RTOP BUS VPARK IN_ON | pass and cascoded 1:1 copy, 1024 um2 each, steering |
| ref_array | VDD VSS G VCAS RTOP BUS VPARK REF_ON PED_ON | 8 pass, 8 I_ref and 1 pedestal units with cascodes and dummies |
| res_pair | VSS RIN RREF | R_in and R_ref interleaved with dummies |
| si_cell | VDD VSS BUS VPARK ON SMP VGR VCR VBN | memory device with a 16 x 20 um MIM hold capacitor, regulated cascode, J = 12 reference units, gate switch of repeated units with dummies, NMOS half opening first, and a series switch to IO that opens last |
| park | VDD VSS VPARK VBN | holds VPARK near the bus voltage |
| comp | VDD VSS IN ON RST STROBE OUT VBN | NMOS common-source input stage with resistive feedback and complementary follower clamps, preamplifier, StrongARM latch, set-reset latch |
| bias | VDD VSS VBP VBPC VBN VBNC | constant-gm reference with start-up, and a flipped-follower driver for the cascode line VBPC |

vi_in_mirror and ref_array have a VSS port, because their steering switches and the inverters that
make each control's complement need ground.

## Performance

Figures from `.ci/run` on commit 0cc1163 (2026-12-22, 22:12 UTC). Every converter figure comes
from the transistors with the reference array extracted from its layout (capacitance only) and
the other blocks as schematics with estimated wire loads; no figure comes from the behavioural
model yet. The drawn memory cell is signed off on its own (DRC, LVS, pm_si) but not yet used in
the converter rows, because its stored residue reads +0.20 to +0.32 % at tt and ff_hot.

| figure | limit | typical (tt) | worst over corners | source |
|---|---|---|---|---|
| staircase error, offset and gain removed | 1 LSB | 0.0 LSB | 0.0 LSB (every corner) | schematic, extracted ref_array |
| doubled residue, local gain error | 0.15 % | -0.009 / -0.017 % (-40 / 125 C) | -0.042 % (ss_cold, -40 C) | same |
| stored residue, local gain error, b = 0 | 0.15 % | -0.020 / -0.032 % | -0.085 % (ss_cold, -40 C) | same |
| stored residue, local gain error, b = 1 | 0.15 % | -0.046 / -0.086 % | -0.119 % (ss_cold, 125 C) | same |
| comparator offset, mean +- 3 sigma | 50 nA | -17.2 to +28.3 nA | -22.0 nA (ss_cold), +32.2 nA (ff_hot) | same, 30 samples a corner |
| comparator decision time, 50 nA | 150 ns | 126.6 / 126.8 ns | 127.1 ns (ss_cold, 125 C) | same |
| input offset with the comparator's threshold, mean +- 3 sigma | 2 LSB | -1.27 to +1.19 LSB | tt only | same, 30 samples |
| gain error, mean +- 3 sigma | 1.5 % | -1.00 to +0.91 % | tt only | same, 30 samples |
| supply current, mid-scale, 100 kS/s | 450 uA | 356 uA | tt only | same |
| bias start-up, whole core | 10 us | 6.5 / 7.3 us | 8.26 us (ss_cold, -40 C) | schematic |
| wake-up, first correct conversion | | 9.88 us | 9.88 us at every corner | schematic cells, extracted ref_array (`wake` on commit 0cc1163, outside CI) |
| input loop phase margin | 55 deg | 58.9 deg (125 C, 0.72 V) | 57.0 deg (ff_hot, 125 C, 0.72 V) | schematic |
| reference loop phase margin | 55 deg | 67.7 deg (125 C) | 67.4 deg (ss_cold, 125 C) | extracted ref_array |
| memory cell sampling loop phase margin | 45 deg | 74.6 deg (-40 C) | 54.2 deg schematic, 55.0 deg drawn (ss_cold, -40 C) | both |
| comparator input loop phase margin | 45 deg | 95.3 deg (-40 C) | 89.0 deg (ss_cold, -40 C) | schematic |
| bias line driver phase margin (own row) | 45 deg | 85.1 / 83.2 deg (-40 / 125 C) | 82.2 deg (ff_hot, 125 C) | schematic |
| droop over 750 ns (copy) and 500 ns (holder), worst input | | -4.3 / -2.0 nA | +4.1 / +2.3 nA (ff_hot) | schematic, extracted ref_array |

The droop deck has no row, so `signoff run` does not run it. Its figures come from
`signoff sim` of the droop deck on the netlists of commit 0cc1163 (series switch in si_cell).

## Testbenches

| bench | drives | measures | fixtures left, and why |
|---|---|---|---|
| conv, idd, wake | whole adc8 with its sequencer from VIN, VREF and CLK through real source impedances | codes, supply current, wake-up time | none |
| dbl, droop | whole core, phase by phase; the residue comes from the real front end and is read back from H, and the reference is steered as the sequencer steers it | doubled and stored residues, droop | a kit transmission gate into a source at the comparator's trip point reads the bus current, because the comparator in reset takes only about 15 uA against up to 2 I_ref |
| fe | whole core from VIN, then ten compare cycles | first residue against I_ref, comparator threshold, offset and gain | the same meter; a residue fixture (B-source) sets I_ref/2 and the test currents in the compare cycles, because the threshold is defined against a known input current |
| cmp_ofs, cmp_t | bias, reference loop, park, A, B and the comparator | threshold and decision time after real P2 to P3 transitions | a residue fixture scaled from a replica res_high_po sets the previous residue and the test current, as the rows define them against known currents |
| si_pm | bias, reference loop, park and three cells | sampling loop gain | the loop is broken at the gate by a kit transmission gate, and a fixture sets the residue |
| vi_in_pm, vi_ref_pm, cmp_pm | each loop with its real load | loop gain | the loop is broken for the AC injection |
| bias_pm | the bias block's line driver with the whole core on VBPC | loop gain | the loop is broken at the shunt drains, on a copy of the bias leaf that the Makefile writes with those drains on a port of their own |
| bias_up | whole core, controls idle | start-up from three dead states | unit-gain E-sources copy the supply and the bias lines to probe nodes for the measures only; nothing stands in for a block |

![Staircase at tt](staircase_tt.png)

The staircase plot is from the `conv` run at tt of 2026-12-21, before the changes of this
revision; `doc/plot_conv.py` redraws it from a run folder where matplotlib is installed.
