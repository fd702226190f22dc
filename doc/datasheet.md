# adc8 datasheet

adc8 converts a single-ended input of 0.08 to 0.72 V to an 8-bit code at 100 kS/s. The input and
a 0.64 V reference become currents on two matched 25 kOhm res_high_po resistors, so the code is
floor((VIN - 0.08 V) / 2.5 mV) whatever the resistor's corner. One conversion takes ten bit cycles
of four 250 ns phases.

## Operating conditions

| item | value |
|---|---|
| supply VDD | 1.7 to 1.9 V |
| temperature | -40 to 125 C |
| input VIN | 0.08 to 0.72 V (1 LSB = 2.5 mV = 100 nA) |
| reference VREF | 0.64 V, through up to 1 kOhm |
| clock CLK | 4 MHz, 2 ns edges |
| I_ref over corners | 21 to 31 uA |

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
| si_cell | VDD VSS BUS VPARK ON SMP VGR VCR VBN | memory device, regulated cascode, J = 12 reference units, gate switch of repeated units with dummies, NMOS half opening first |
| park | VDD VSS VPARK VBN | holds VPARK near the bus voltage |
| comp | VDD VSS IN ON RST STROBE OUT VBN | shunt-feedback inverter input stage, preamplifier, StrongARM latch, set-reset latch |
| bias | VDD VSS VBP VBPC VBN VBNC | constant-gm reference with start-up |

vi_in_mirror and ref_array have a VSS port, because their steering switches and the inverters that
make each control's complement need ground.

## Performance

Schematic figures with estimated wire loads, from the whole `signoff run` named in the README.
No figure here comes from the model or an extracted layout yet.

| figure | limit | typical (tt) | worst over corners |
|---|---|---|---|
| staircase error, offset and gain removed | 1 LSB | 0.0005 LSB | 0.79 LSB (ss_cold) |
| doubling gain error | 0.15 % | 0.050 % | 0.073 % (ff_hot, 125 C) |
| comparator offset, 3 sigma | 50 nA | -27.5 to +33.8 nA | within 40 nA at every corner (30-sample runs with `signoff sim`) |
| comparator decision time, 50 nA | 150 ns | 126.8 ns | 127.1 ns (ss_cold, 125 C) |
| input offset, mean +- 3 sigma | 2 LSB | -1.78 to +2.07 LSB | tt only |
| gain error, mean +- 3 sigma | 1.5 % | -0.85 to +0.79 % | tt only |
| supply current, mid-scale, 100 kS/s | 450 uA | 345 uA | tt only |
| bias start-up | 10 us | 0.13 us | 0.15 us (ss_cold, -40 C) |

![Staircase at tt](staircase_tt.png)
