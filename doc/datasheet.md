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
current-source load of four p-units, with a 300 kOhm res_high_po from its output back to the input
and a complementary source-follower pair (MCN, MCP) across the same two nodes. The resistor sets
the transresistance for small currents, and the followers clamp the input for large ones. The input
switches reach the stage's input through RIN, a 6 kOhm res_high_po (0.35 x 5 um), so that above
about 30 to 110 MHz the loop sees the stage's own input capacitance instead of the bus's; without
it, a conducting follower and the bus capacitance leave the loop under 45 deg of margin at a few uA
of input. RIN carries no current at the decision point, so it does not move the threshold; at
full-scale currents its drop moves the bus by up to about 0.18 V, where the decision is not close.
We use a single NMOS device instead of a CMOS inverter because the bus must sit near the memory
devices' V_GS (0.7 to 1.0 V) at every corner, and the trip point of an NMOS stage on a
current-source load follows the n-device threshold and the bias current, while an inverter's trip
point moves with the supply and with the PMOS/NMOS ratio across corners. A preamplifier compares
the stage's output with its input, and a StrongARM latch with a set-reset latch behind it holds the
decision.

## Operating conditions

| item | value |
|---|---|
| supply VDD | 1.7 to 1.9 V |
| temperature | -40 to 125 C |
| input VIN | 0.08 to 0.72 V (1 LSB = 2.5 mV = 100 nA) |
| reference VREF | 0.64 V, through up to 1 kOhm |
| clock CLK | 4 MHz, 50 % duty cycle, 2 ns edges |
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
The high time of CLK is each sample's settling window and the comparator's time to decide, so the
figures hold for a 50 % duty cycle.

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
opposite edges. The flow times that path with its own constraint: a maximum delay of 5 ns from
each of the six registers to its output port (h_smp, a_smp, b_smp), counted from the clock edge
at CLK, so both edges of every sample window are placed within 5 ns of their clock edges and the
125 ns window keeps at least 119 ns for settling. The routed sequencer meets it with 2.47 ns of
slack at the slow library corner and 3.97 ns at the fast one.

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

Every figure below comes from `.ci/run` in a clean clone of commit c9593d3, started 2026-12-23
at 18:01 UTC with an empty HOME, unless the row names another run. The converter rows come from
the transistors with the reference array extracted from its layout (capacitance only) and the
other blocks as schematics with estimated wire loads. The drawn memory cell is signed off on its
own (DRC, LVS, pm_si) but is not yet used in the converter rows, because its stored residue
reads +0.20 to +0.32 % at tt and ff_hot; the specification asks for those rows on the extracted
core, so they stay open in `signoff/pending`. The model's figures use parameters from block
simulations at the same corner, run inside that bench.

| figure | limit | typical (tt) | worst, where | source |
|---|---|---|---|---|
| wrong codes, 8-step staircase, every corner | 0 | 0 | 0, every corner | schematic, extracted ref_array |
| staircase error, offset and gain removed | 1 LSB | 0.0 LSB | 0.0 LSB, every corner | same |
| model against transistors on the staircase | 1 LSB | 0 | 0, every corner | model and same |
| doubling, worst local gain error | 0.15 % | 0.046 / 0.083 % (-40 / 125 C) | 0.1225 %, ss_cold 125 C | same |
| stored residue, b = 0 (own row) | +-0.15 % | -0.018 / -0.033 % | -0.083 %, ss_cold -40 C | same |
| stored residue, b = 1 (own row) | +-0.15 % | -0.046 / -0.083 % | -0.1225 %, ss_cold 125 C | same |
| comparator offset, mean +- 3 sigma, 30 samples | +-50 nA | -25.8 to +34.6 nA | -27.2 nA ss_cold, +34.6 nA tt | same |
| comparator decision time, 50 nA | 150 ns | 126.6 / 126.8 ns | 127.06 ns, ss_cold 125 C | same |
| input offset with the comparator's threshold, 30 samples | +-2 LSB | -1.25 to +1.15 LSB | tt only | same |
| gain error, mean +- 3 sigma, 30 samples | +-1.5 % | -1.00 to +0.91 % | tt only | same |
| DNL | 0.5 LSB | 0.087 LSB | 0.178 LSB, ff_hot | model |
| INL, end point | 1 LSB | 0.090 LSB | 0.164 LSB, ff_hot | model |
| missing codes, 1 to 254 | 0 | 0 | 0, every corner | model |
| SNDR (stretch) | 47 dB | 41.1 dB | 40.2 dB, ss_cold, missed | model |
| staircase at 200 kS/s (stretch) | 1 LSB | 0.0008 LSB | tt only | schematic, extracted ref_array |
| supply current, mid-scale, 100 kS/s | 450 uA | 356 uA | tt only | schematic, extracted ref_array |
| bias start-up, whole core | 10 us | 6.5 / 7.3 us | 8.26 us, ss_cold -40 C | schematic |
| bias start-up, forced and slow ramp (own rows) | 10 us | 3.4 / 7.3 us, 0 us | 7.79 us, ss_cold 125 C | schematic |
| wake-up, first correct conversion | | 9.88 us | 9.88 us at every corner | `wake` on commit 0cc1163, outside CI |
| input loop phase margin | 55 deg | 58.9 deg (125 C, 0.72 V) | 57.0 deg, ff_hot 125 C 0.72 V | schematic |
| reference loop phase margin | 55 deg | 67.7 deg (125 C) | 67.4 deg, ss_cold 125 C | extracted ref_array |
| memory cell sampling loop phase margin, H sampling +-I_ref with A and B on the bus | 45 deg | 74.7 deg (-40 C) | 54.2 deg (schematic) and 55.0 deg (drawn, si_cell's own run), ss_cold -40 C; A's cycle-0 sample of a full-scale input has less margin and is not in this figure | both |
| comparator input loop phase margin, opened at the trip node, 0 to +-I_ref in the input, 0.25 and 0.8 pF of bus | 45 deg | 60.2 / 59.2 deg (-40 / 125 C) | 56.5 deg, ff_hot -40 C, +1 uA, 0.25 pF | schematic |
| bias line driver phase margin (own row) | 45 deg | 85.1 / 83.2 deg | 82.2 deg, ff_hot 125 C | schematic |
| sequencer bench failures | 0 | 0 | | RTL in Icarus with the model |
| sequencer setup and hold slack, 5 % derate | 0 ns | | 2.471 ns setup, 0.213 ns hold, over slow and fast | routed sky130_fd_sc_hd |
| sequencer routing violations | 0 | | 0 | routed sky130_fd_sc_hd |

The staircase puts every step at a code centre, so its figure reads 0 for any transition error
under 0.5 LSB and resolves nothing finer; the model's DNL and INL are the linearity figures.

## Behavioural model

`model/adc8_model.py` converts an input bit by bit with the equations below, in currents, and
takes every parameter from block simulations at the same corner. The `model` bench runs those
decks through signoff's corner header and netlist, two at a time on one thread each, fits the
parameters, and then converts a ramp of 1024 points a code (the range and 16 LSB past each end)
and a coherent sine of 67 cycles in 4096 samples at 99.5 % of full scale. `conv` runs the same
decks beside the staircase, so the model's codes on the staircase come from parameters of the
same run. Nothing is cached between benches.

With x the input in LSB above 0.08 V and I_ref the reference current:

- front end: r0 = (I_ref/256)(1 + g_fe)(x + o_fe);
- copies: A + B = 2r(1 + g_AB) + q_AB + k_AB (2r/I_ref)^2 - d_H;
- decision: b = 1 when I_ref - (A + B) lies below the comparator's threshold theta, so a
  positive theta makes ones more likely (CMP is high when the current into the comparator is
  below its threshold, as in `cmp_ofs`);
- next residue: r' = (2r - b I_ref)(1 + g_b) + q_b - d_H.

g_AB, q_AB and k_AB are fitted to the doubled residue of `dbl`, and g_b and q_b to its stored
residue for b = 0 and b = 1, after the read-back copy's own error (half the doubled one) is taken
out. The offsets are the charge that the gate switches leave on the held gates, and the gains
the part of it that follows g_m, together with output conductance. `dbl` holds the copies for
the converter's own times (750 ns for the first), so their droop is inside the fit. It holds H
250 ns longer before each of its two reads than the converter does, so d_H, the holder's droop
over 500 ns from `droop`, takes that back out. theta is the mean of `cmp_ofs`'s thresholds after
a previous residue of 0 and of I_ref. DNL is each code's width in the ramp against the end-point
step, INL each transition against the end-point line, and SNDR the signal bin against every
other bin but DC.

### Noise estimate

ngspice has no periodic noise analysis, and its devices are silent in transient, so the noise is
an estimate. The `noise` deck sets the core in the static state of each sampling phase at
mid-scale, integrates the `.noise` output at the sampling cell's memory gate from 100 Hz to
10 GHz, and multiplies it by the memory devices' g_m; the comparator's figure is its
preamplifier's output noise referred to the bus by the stage's transresistance. The model adds
each as a seeded Gaussian draw to every sample of that kind: the input sample and the pedestal
sample once a conversion, two copies and one hold sample a bit, and the comparator's at each
decision. The estimate is about twice kT/C on the memory gate times g_m, because the sampling
loop also integrates the memory devices' channel noise, the J units and the input converter;
it misses the stretch SNDR row (see the note on the sampled noise).

### Fitted parameters

From the `model` runs of the CI run of commit c9593d3.

| parameter | unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| I_ref | uA | 25.6 | 23.2 | 28.3 |
| front-end offset o_fe | LSB | 0.151 | 0.208 | 0.165 |
| front-end gain error g_fe | % | -0.058 | -0.190 | -0.072 |
| doubled residue offset q_AB | nA | 17.5 | 20.4 | 12.3 |
| doubled residue gain error g_AB | % | -0.001 | -0.039 | -0.003 |
| doubled residue bow k_AB | nA | -0.269 | 0.762 | -0.441 |
| stored residue offset q_0 | nA | 7.913 | 6.559 | 1.241 |
| stored residue gain error g_0 | % | -0.007 | -0.046 | -0.009 |
| stored residue offset q_1 | nA | 6.208 | 0.716 | -2.404 |
| stored residue gain error g_1 | % | -0.032 | -0.064 | -0.042 |
| first copy's droop over 750 ns (in the fit) | nA | -4.310 | -1.520 | 4.100 |
| holder's droop over 500 ns | nA | -1.980 | -1.230 | 2.300 |
| comparator threshold theta | nA | 5.56 | 2.44 | 12.42 |
| noise, input sample | nA rms | 38.8 | 37.9 | 39.2 |
| noise, pedestal sample | nA rms | 41.7 | 42.6 | 43.2 |
| noise, copy of H | nA rms | 47.0 | 44.0 | 48.0 |
| noise, hold sample | nA rms | 57.4 | 62.0 | 58.6 |
| noise, comparator | nA rms | 28.6 | 28.3 | 31.1 |

## Sequencer

The sequencer's testbench (`tests/seq/`) runs the RTL in Icarus under cocotb with the model's
switch-level core as the analog part. It converts 360 inputs with ideal and non-ideal
parameters and checks every code against the model's equations, the serial word, DONE, START and
SAMPLE, the non-overlap of the bus switches and the A and B order at every clock edge. A reset
test drives RST_N low at twelve points of a conversion and fails on any unknown or
high-impedance output. The RTL compiles with no warning in Icarus and passes `verilator
--lint-only -Wall`.

`flow/run.sh` takes the sequencer through the stock OpenROAD flow on sky130_fd_sc_hd at the
slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) library corners with a 5 % derate, early
and late, on cells and nets. It routes 240 instances (41 flip-flops, 2,245 um2 of cells) on a
78.25 x 78.25 um die with no violation in about 2 minutes on 2 cores.

## Testbenches

| bench | drives | measures | fixtures left, and why |
|---|---|---|---|
| conv, idd, wake | whole adc8 with its sequencer from VIN, VREF and CLK through real source impedances | codes, supply current, wake-up time; conv also runs the model's block decks and compares the model's codes | none |
| conv_fast | the same at an 8 MHz clock | codes at 200 kS/s | none |
| dbl, droop | whole core, phase by phase; the residue comes from the real front end and is read back from H, and the reference is steered as the sequencer steers it | doubled and stored residues, droop | a kit transmission gate into a source at the comparator's trip point reads the bus current, because the comparator in reset takes only about 15 uA against up to 2 I_ref |
| fe | whole core from VIN, then ten compare cycles | first residue against I_ref, comparator threshold, offset and gain | the same meter; a residue fixture (B-source) sets I_ref/2 and the test currents in the compare cycles, because the threshold is defined against a known input current |
| cmp_ofs, cmp_t | bias, reference loop, park, A, B and the comparator | threshold and decision time after real P2 to P3 transitions | a residue fixture scaled from a replica res_high_po sets the previous residue and the test current, as the rows define them against known currents |
| noise | whole core in the static state of each sampling phase | `.noise` at the sampling gate and at the comparator's preamplifier | each held gate is tied to the voltage it sampled through a noiseless 1 MOhm controlled source, because a held gate has no DC path; a 0 A AC source on BUS is the analysis's input |
| model | the block decks above at the corner | fitted parameters, DNL, INL, missing codes, SNDR | those of its decks |
| si_pm | bias, reference loop, park and three cells | sampling loop gain | the loop is broken at the gate by a kit transmission gate, and a fixture sets the residue; A's and B's gates are tied to H's by 1 GH inductors |
| vi_in_pm, vi_ref_pm, cmp_pm | each loop with its load | loop gain | the loop is broken for the AC injection; `vi_in_pm` holds BUS and VPARK at 0.8 V, which the review lists as open (R4-5); `cmp_pm` opens the comparator's input loop at its trip node on `comp_open`, a copy of the leaf that the Makefile writes with that node split, biases it from the bias leaf and loads its input with 0.25 or 0.8 pF for the bus, at 13 input currents from -I_ref to +I_ref |
| bias_pm | the bias block's line driver with the whole core on VBPC | loop gain | the loop is broken at the shunt drains, on a copy of the bias leaf that the Makefile writes with those drains on a port of their own |
| bias_up | whole core, controls idle | start-up from three dead states | unit-gain E-sources copy the supply and the bias lines to probe nodes for the measures only, and ideal switches force the dead states |
| seq_tb | the sequencer's RTL in Icarus | bench and reset-test failures | the model's switch-level core stands for the analog part |
| seq_flow | the stock OpenROAD flow | setup and hold slack, routing violations | none |

In conv, idd and wake the sequencer drives the leaves' own input inverters through XSPICE
bridges whose high level is the final supply, which the review lists as open (R4-6).

## Plots

Each plot is drawn by a committed script from the CI run of commit 6758816 (`doc/plot_model.py`
and `doc/plot_conv.py`, with matplotlib); the layouts by `doc/plot_layout.py` from the drawn
blocks of commit 0cc1163.

![Model DNL and INL at ff_hot](model_linearity_ff_hot.png)

![Model spectrum at ss_cold](model_spectrum_ss_cold.png)

![Staircase at tt, schematic cells and extracted ref_array](staircase_tt.png)

![si_cell layout](layout_si_cell.png)

![ref_array layout](layout_ref_array.png)
