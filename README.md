# adc8

adc8 is an 8-bit cyclic current-mode ADC in SKY130 for 100 kS/s from a 4 MHz clock, 1.7 to 1.9 V
and -40 to 125 C. It is the untrimmed housekeeping converter of a sensor-conditioning chip. A
single-ended input of 0.08 to 0.72 V becomes a current of VIN/R, the pedestal I_ref/8 is taken off,
and three switched-current memory cells double the residue each bit without relying on any device
ratio. One current comparator decides every bit against I_ref = 0.64 V / R, so R cancels.

```
VIN  ─[vi_in: ota_fc + vi_in_mirror]──── I_in ─────────┐
VREF ─[vi_ref: ota_fc + ref_array]────── I_ref, I_ped ─┤  sourced onto BUS or VPARK
          res_pair (R_in, R_ref)           │ VGR, VCR (J = 1.5 I_ref)
BUS ══╤══════════╤══════════╤══════════╤═══            │
   si_cell H  si_cell A  si_cell B   comp ── CMP ──► adc8_seq ──► switches, DOUT[7:0], SOUT, DONE
VPARK (park) holds every cell and source that is off BUS
bias (constant-gm with start-up, VBPC line driver) ──► VBP VBPC VBN VBNC
```

H holds the residue negated and is read twice, into A and into B. A and B then sink 2r, the
comparator sees I_ref - 2r, and H samples b I_ref - 2r as the next residue. A and B swap the
order of their reads every bit.

## Results

Figures from `.ci/run` in a clean clone of commit 0cc1163 with an empty HOME, run on
2026-12-22 from 22:12 UTC for 984 s on 8 cores: SIGNOFF OPEN on adc8 with only the model's and
the sequencer's rows failing, SIGNOFF PASS on si_cell and ref_array. ref_array is simulated from
its extracted layout (capacitance only) in every bench that holds it. si_cell is drawn and signed
off on its own, but the converter rows still simulate its schematic, because the drawn cell's
stored residue is still off (see below). No figure comes from the behavioural model, which is
not built yet. Margin is the distance to the limit as a share of the limit.

| row | limit | worst figure | where | margin | source | status |
|---|---|---|---|---|---|---|
| function_tt (conv.bad_codes) | 0 codes | 0 | tt | | schematic cells, extracted ref_array | met |
| function (conv.bad_codes) | 0 codes | 0 | every corner | | same | met |
| staircase (conv.max_err_lsb) | 1 LSB | 0.0 LSB | every corner | 100 % | same | met |
| doubling (dbl.gain_err_pct) | 0.15 % | 0.119 % | ss_cold, 125 C | 21 % | same | met |
| comp_offset (cmp_ofs.offset_na) | +-50 nA, 3 sigma | -22.0 to +32.2 nA | ss_cold (low), ff_hot (high) | 36 % | same, 30 samples a corner | met |
| comp_time (cmp_t.t_decide_ns) | 150 ns | 127.1 ns | ss_cold, 125 C | 15 % | same | met |
| offset (fe.offset_lsb, comparator threshold included) | +-2 LSB, 3 sigma | -1.27 to +1.19 LSB (mean -0.04, sigma 0.41) | tt, 30 samples | 36 % | same | met |
| gain (fe.gain_err_pct) | +-1.5 %, 3 sigma | -1.00 to +0.91 % (mean -0.04, sigma 0.32) | tt, 30 samples | 34 % | same | met |
| pm_vi_in | 55 deg | 57.0 deg | ff_hot, 125 C, 0.72 V | 4 % | schematic | met |
| pm_vi_ref | 55 deg | 67.4 deg (also on the drawn array alone) | ss_cold, 125 C | 23 % | extracted ref_array | met |
| pm_si | 45 deg | 54.2 deg (55.0 on the drawn cell alone) | ss_cold, -40 C | 20 % | schematic (drawn) | met |
| pm_comp | 45 deg | 89.0 deg | ss_cold, -40 C | 98 % | schematic | met |
| startup (bias_up.t_us) | 10 us | 8.26 us | ss_cold, -40 C | 17 % | whole core, schematic | met |
| supply_current (idd.avg_ua) | 450 uA | 356 uA | tt | 21 % | schematic cells, extracted ref_array | met |
| own: startup_forced, startup_slow_ramp | 10 us | 7.79 us, 0 us | ss_cold, 125 C | 22 % | whole core | met |
| own: doubling_stored_b0 | +-0.15 % | -0.085 % | ss_cold, -40 C | 44 % | schematic cells | met |
| own: doubling_stored_b1 | +-0.15 % | -0.119 % | ss_cold, 125 C | 21 % | schematic cells | met |
| own: pm_bias | 45 deg | 82.2 deg | ff_hot, 125 C | 83 % | schematic | met |
| model_agreement, dnl, inl, missing_codes | | not built | | | | pending |
| seq_bench, seq_setup, seq_hold, seq_route | | not built | | | | pending |

Three rows have less than 20 % margin. pm_vi_in (4 %) is worst at ff_hot, 125 C and the top of
the input range, where the input current and so the loop's crossover are highest. comp_time
(15 %) is set by the strobe at the middle of the compare phase (125 ns), so its margin follows
the clock and not the comparator. startup (17 %) is set by the two V-I converters' gate lines,
which each OTA pulls down from the supply into about 22 pF of compensation and unit gates, most
slowly at ss_cold and -40 C.

The doubling row is met since the memory cell's hold capacitor went from 16 x 33 to 16 x 20 um,
so that a cell at its lowest current settles by the sample instant, and the reference array's
output stubs stopped crossing its sense rail on metal 2. The memory cell's gate switch now
reaches IO through a series switch that opens last, which took the drawn cell's coupling from
the held gate to IO from 0.25 to 0.021 fF. The drawn cell still reads +0.20 to +0.32 % of stored
residue at tt and ff_hot, from the held gate's coupling to the switch controls, so the converter
rows stay on the schematic cell, as `signoff/pending` says.

The whole converter wakes up in 10 us: the conversion that starts 9.88 us after the supply is
final converts correctly at tt, ss_cold and ff_hot (`benches/wake.sp` on commit 0cc1163, run
outside CI). Input overrange, RST_N abort and EN low behave as the datasheet says at tt
(`doc/behaviour.md`, same commit), and each block's shortest bench at the two crossing corners
is in `doc/crossings.md`. `signoff/pending` lists every open row and
every part not built yet.

## Use

The design needs `ngspice` 45, `xschem`, Magic and Netgen (for the drawn blocks), Icarus Verilog
with its `libvvp` (for ngspice's d_cosim), Python 3 and `signoff`, the project's sign-off
command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item is on the pending list, `signoff/pending`.

```
make convert    # whole converter on the default staircase at tt, prints each step's code
make check      # netlists, layouts, sequencer, tests and signoff run on every configuration
make crossings  # each block's shortest bench at the two crossing corners, outside CI
```

| command | wall time on 8 cores | what it runs |
|---|---|---|
| `make convert` | about 6 minutes (354 s of CPU at tt on commit 84fac87), silent until the codes | eight conversions at tt on one ngspice thread |
| `make check` | about 16 minutes (`.ci/run` on commit 0cc1163 took 984 s) | every configuration in `signoff/`, with faults |
| `make crossings` | about 9 minutes | 14 short runs, four at a time |

`.ci/run` installs what is missing and runs `make check`.

## Layout of the tree

| folder | contents |
|---|---|
| `xschem/` | leaf cells, one schematic and symbol each |
| `spice/` | hand-written levels above the leaves: `vi_in`, `vi_ref`, `adc8_core`, `adc8` |
| `layout/` | Magic scripts that draw `si_cell` and `ref_array` |
| `rtl/` | the sequencer `adc8_seq.sv` |
| `benches/` | ngspice decks and their measurement scripts |
| `signoff/` | sign-off configurations, their locked limits and the pending list |
| `crossings/` | the crossing corners' configuration and runner |
| `tests/` | tests of the measurement code with their cases, and the planted faults |
| `doc/` | datasheet, design review, crossings, design-failure notes, plots |
