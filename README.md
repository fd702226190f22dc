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

Figures from the runs named below, 2026-12-22. The dbl, cmp_ofs and cmp_t figures come from
commit 9f16cb1, whose cascode-line diode in bias was 4 um wide; every other figure comes from the
netlists of commit 3a770d5 (diode 4.4 um, VBPC back at its first level), with the bench code of
43e2035. ref_array is simulated from its extracted layout
(capacitance only) in every bench that holds it. si_cell is drawn and signed off on its own, but
the converter rows still simulate its schematic, because the drawn cell's doubling error is open
(see below). No figure comes from the behavioural model, which is not built yet. Margin is the
distance to the limit as a share of the limit.

| row | limit | worst figure | where | margin | source | status |
|---|---|---|---|---|---|---|
| function_tt (conv.bad_codes) | 0 codes | 0 | tt | | schematic cells, extracted ref_array | met |
| function (conv.bad_codes) | 0 codes | 0 | every corner | | same | met |
| staircase (conv.max_err_lsb) | 1 LSB | 0.0001 LSB | ff_hot (0 at tt and ss_cold) | 100 % | same | met |
| doubling (dbl.gain_err_pct) | 0.15 % | 0.497 % | ss_cold, -40 C | | same | missed, pending |
| comp_offset (cmp_ofs.offset_na) | +-50 nA, 3 sigma | -23.4 to +31.2 nA | tt (low), ff_hot (high) | 38 % | same | met |
| comp_time (cmp_t.t_decide_ns) | 150 ns | 127.1 ns | ss_cold, 125 C | 15 % | same | met |
| offset (fe.offset_lsb, comparator threshold included) | +-2 LSB, 3 sigma | -1.46 to +1.57 LSB (mean 0.06, sigma 0.51) | tt, 30 samples | 21 % | same | met |
| gain (fe.gain_err_pct) | +-1.5 %, 3 sigma | -0.96 to +0.77 % (mean -0.10, sigma 0.29) | tt, 30 samples | 36 % | same | met |
| pm_vi_in | 55 deg | 57.0 deg | ff_hot, 125 C, 0.72 V | 4 % | schematic | met |
| pm_vi_ref | 55 deg | 67.7 deg (68.1 on the drawn array alone) | ss_cold, 125 C | 23 % | extracted ref_array | met |
| pm_si | 45 deg | 52.7 deg (57.2 on the drawn cell alone) | ss_cold, -40 C | 17 % | schematic (drawn) | met |
| pm_comp | 45 deg | 89.0 deg | ss_cold, -40 C | 98 % | schematic | met |
| startup (bias_up.t_us) | 10 us | 8.25 us | ss_cold, -40 C | 17 % | whole core, schematic | met |
| supply_current (idd.avg_ua) | 450 uA | 356 uA | tt | 21 % | schematic cells, extracted ref_array | met |
| own: startup_forced, startup_slow_ramp | 10 us | 7.68 us, 0 us | ss_cold, 125 C | 23 % | whole core | met |
| own: doubling_stored_b0 | +-0.15 % | -0.117 % | ss_cold, 125 C | 22 % | schematic cells | met |
| own: doubling_stored_b1 | +-0.15 % | -0.497 % | ss_cold, -40 C | | schematic cells | missed, pending |
| model_agreement, dnl, inl, missing_codes | | not built | | | | pending |
| seq_bench, seq_setup, seq_hold, seq_route | | not built | | | | pending |

Runs: conv, `signoff sim signoff/adc8.toml conv --corner C` at each corner (22 to 23 minutes of
CPU each); dbl, cmp_ofs (30 samples at each corner) and cmp_t, a whole `signoff run` of
`signoff/adc8.toml` in a clean clone that was stopped after those benches, when conv's 30-minute
limit had cut its runs (since raised to 60); fe at tt, 30 samples, four of them through
`signoff sim signoff/adc8.toml fe` and the other 26 as the same deck with seeds 5 to 30 run by
ngspice directly, after fe's threshold code was fixed; the stability, start-up, droop and idd
rows, `signoff sim signoff/adc8.toml BENCH`;
the drawn blocks, `signoff run signoff/si_cell.toml` and `signoff run signoff/ref_array.toml`,
both SIGNOFF PASS. The whole `make check` was not run to its end on the final commit. One sample
of cmp_ofs at ss_cold gave no figure in that run (two decisions 0.4 nA apart disagreed); the
search now accepts such a crossing, so the ss_cold figure above is from 29 samples.

The doubling row is missed by the stored residue with b = 1, whose error grows with the residue,
so the current that H samples against depends on the bus voltage. The doubled residue itself is
within 0.034 %. Headroom of the PMOS units and cascodes at ss_cold is thin (design review
R3-10), but the mechanism is not traced yet and the repair is not chosen. On the drawn si_cell the doubling reads up to 2.1 % even
after its gate-to-IO coupling was cut from 5.0 to 1.0 fF, so the converter rows stay on the
schematic cell until that is traced.

The whole converter wakes up in 10 us: the conversion that starts 9.9 us after the supply is
final converts correctly at tt, ss_cold and ff_hot (`benches/wake.sp`, run outside CI). Input
overrange, RST_N abort and EN low behave as the datasheet says at tt (`doc/behaviour.md`), and
each block's shortest bench at the two crossing corners is in `doc/crossings.md`.
`signoff/pending` lists every open row and every part not built yet.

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
| `make convert` | about 11 minutes, silent until the codes | eight conversions at tt on one ngspice thread |
| `make check` | about 85 to 90 minutes (estimate: a whole run stopped after 81 minutes with fe, idd and the short benches left) | every configuration in `signoff/`, with faults |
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
