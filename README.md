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

Figures from `.ci/run` in a clean clone of commit c9593d3 with an empty HOME, started on
2026-12-23 at 18:01 UTC on 8 cores, which passed (exit 0, 164 pytest tests passed) in 2158 s.
signoff/adc8.toml, si_cell and ref_array each ended SIGNOFF PASS. ref_array is simulated from
its extracted layout (capacitance only) in every bench that holds it. si_cell is drawn and
signed off on its own, but the converter rows still simulate its schematic, because the drawn
cell's stored residue is still off. signoff judges the netlists that the configuration names, so
it passes those rows; the specification asks for them on the extracted core, and the project's
own row `layout_si_cell_in_converter` in `signoff/pending` keeps them open. The model's figures come from its own bench, with parameters from block
simulations at the same corner. Margin is the distance to the limit as a share of the limit.

| row | limit | worst figure | where | margin | source | status |
|---|---|---|---|---|---|---|
| function_tt (conv.bad_codes) | 0 codes | 0 | tt | | schematic cells, extracted ref_array | met |
| function (conv.bad_codes) | 0 codes | 0 | every corner | | same | met |
| staircase (conv.max_err_lsb) | 1 LSB | 0.0 LSB | every corner | see below | same | met on the schematic cell; open on the extracted core |
| model_agreement (conv.model_diff_lsb) | 1 LSB | 0 | every corner | | model against the same | met |
| doubling (dbl.gain_err_pct) | 0.15 % | 0.1225 % | ss_cold, 125 C | 18 % | same | met on the schematic cell; open on the extracted core |
| comp_offset (cmp_ofs.offset_na) | +-50 nA, 3 sigma | -27.2 to +34.6 nA | ss_cold (low), tt (high) | 31 % | same, 30 samples a corner | met |
| comp_time (cmp_t.t_decide_ns) | 150 ns | 127.1 ns | ss_cold, 125 C | 15 % | same | met |
| offset (fe.offset_lsb, comparator threshold included) | +-2 LSB, 3 sigma | -1.25 to +1.15 LSB | tt, 30 samples | 38 % | same | met on the schematic cell; open on the extracted core |
| gain (fe.gain_err_pct) | +-1.5 %, 3 sigma | -1.00 to +0.91 % | tt, 30 samples | 34 % | same | met on the schematic cell; open on the extracted core |
| pm_vi_in | 55 deg | 57.0 deg | ff_hot, 125 C, 0.72 V | 4 % | schematic | met |
| pm_vi_ref | 55 deg | 67.4 deg | ss_cold, 125 C | 23 % | extracted ref_array | met |
| pm_si | 45 deg | 54.2 deg (schematic) and 55.0 deg (drawn cell alone), H sampling +-I_ref with A and B on the bus; A's cycle-0 sample of a full-scale input has less margin and is not in this figure | ss_cold, -40 C | 20 % | schematic (drawn) | met |
| pm_comp | 45 deg | 56.5 deg | ff_hot, -40 C, +1 uA in the input, 0.25 pF of bus | 26 % | schematic | met |
| startup (bias_up.t_us) | 10 us | 8.26 us | ss_cold, -40 C | 17 % | whole core, schematic | met |
| dnl (model.dnl_lsb) | 0.5 LSB | 0.178 LSB | ff_hot | 64 % | model | met |
| inl (model.inl_lsb) | 1 LSB | 0.164 LSB | ff_hot | 84 % | model | met |
| missing_codes (model.missing_codes) | 0 codes | 0 | every corner | | model | met |
| supply_current (idd.avg_ua) | 450 uA | 356 uA | tt | 21 % | schematic cells, extracted ref_array | met |
| seq_bench (seq_tb.failures) | 0 tests | 0 | | | RTL in Icarus with the model | met |
| seq_setup, seq_hold (seq_flow) | 0 ns | 2.471 ns setup, 0.213 ns hold | slow and fast library corners, 5 % derate | | routed sky130_fd_sc_hd | met |
| seq_route (seq_flow.drc_violations) | 0 | 0 | | | routed sky130_fd_sc_hd | met |
| sndr (stretch) | 47 dB | 40.2 dB | ss_cold | | model | missed |
| staircase_200k (stretch) | 1 LSB | 0.0008 LSB | tt | | schematic cells, extracted ref_array | met |
| own: startup_forced, startup_slow_ramp | 10 us | 7.79 us, 0 us | ss_cold, 125 C | 22 % | whole core | met |
| own: doubling_stored_b0 | +-0.15 % | -0.083 % | ss_cold, -40 C | 45 % | schematic cells | met |
| own: doubling_stored_b1 | +-0.15 % | -0.1225 % | ss_cold, 125 C | 18 % | schematic cells | met |
| own: pm_bias | 45 deg | 82.2 deg | ff_hot, 125 C | 83 % | schematic | met |
| own: dnl_tt (model.dnl_lsb) | 0.5 LSB | 0.087 LSB | tt | 83 % | model | met |

The staircase puts every step at a code centre, so its figure reads 0 for any transition error
under 0.5 LSB and then 1; it shows that the codes are right, not how far their transitions
are from their places. The model's DNL and INL are the linearity figures.

Four rows have less than 20 % margin. pm_vi_in (4 %) is worst at ff_hot, 125 C and the top of
the input range, where the input current and so the loop's crossover are highest. comp_time
(15 %) is set by the strobe at the middle of the compare phase (125 ns), so its margin follows
the clock and not the comparator. startup (17 %) is set by the two V-I converters' gate lines,
which each OTA pulls down from the supply into about 22 pF of compensation and unit gates, most
slowly at ss_cold and -40 C. doubling (18 %) is H's stored residue with b = 1 at ss_cold and
125 C, the own row doubling_stored_b1; it read -0.1187 % with the comparator before RIN (`dbl`
at ss_cold by `signoff sim`).

The stretch row sndr misses at every corner (40.2 to 41.6 dB). The `.noise` estimate puts 38 to
62 nA rms on every stored current, about twice kT/C on the memory gate times g_m, because the
sampling loop also integrates the memory devices' own channel noise and the J sources (see the
note on the sampled noise). At 200 kS/s the staircase is right, but H's P4 sample no longer
settles at its lowest current: `dbl` with 125 ns phases reads -0.28 % of stored slope with
b = 1 at 27 C, against -0.04 % at 250 ns, and the staircase's code-centre steps cannot see it.

The whole converter wakes up in 10 us: the conversion that starts 9.88 us after the supply is
final converts correctly at tt, ss_cold and ff_hot (`benches/wake.sp` on commit 0cc1163, run
outside CI). Input overrange, RST_N abort and EN low behave as the datasheet says at tt
(`doc/behaviour.md`, same commit), and each block's shortest bench at the two crossing corners
is in `doc/crossings.md`. `signoff/pending` lists every open row and every part not built yet.

## Use

The design needs `ngspice` 45, `xschem`, Magic and Netgen (for the drawn blocks), Icarus Verilog
with its `libvvp` (for ngspice's d_cosim) and Verilator (lint), OpenROAD-flow-scripts in
`$FLOW_HOME` (the sequencer's flow), Python 3 and `signoff`, the project's sign-off command.
Python packages (numpy, cocotb, pytest) go into `build/venv` from `requirements.txt`. Only a
`signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the pending list, `signoff/pending`.

```
make convert    # whole converter on the default staircase at tt, prints each step's code and the model's
make check      # netlists, layouts, sequencer, tests and signoff run on every configuration
```

| command | wall time on 8 cores | what it runs |
|---|---|---|
| `make convert` | about 10 minutes on a quiet machine and up to 32 minutes on a loaded one (conv at tt took 759 s in the CI run of c9593d3 and 1907 s in that of 6758816), silent until the codes | eight conversions at tt on one ngspice thread, the model's block decks on another |
| `make check` | 35 minutes in the CI run of c9593d3 (spec 1951 s, faults 153 s) and 91 minutes in that of 6758816 on a slower machine (spec 4501 s, faults 885 s); the checks of commit 0cc1163, without the model, the sequencer's benches and conv_fast, took 16 minutes on 2026-12-22, when each bench ran three to five times faster (see `doc/cpu_times.md`) | every configuration in `signoff/`, with faults |
| `make crossings` | about 9 minutes | each block's shortest bench at the two crossing corners, four at a time, outside CI |
| `make seq`, `make flow` | 15 s, 2 minutes | the sequencer's bench, its OpenROAD flow |

The plots in `doc/` need matplotlib, which is not in `requirements.txt`.
`.ci/run` installs what is missing and runs `make check`.

## Layout of the tree

| folder | contents |
|---|---|
| `xschem/` | leaf cells, one schematic and symbol each |
| `spice/` | hand-written levels above the leaves: `vi_in`, `vi_ref`, `adc8_core`, `adc8` |
| `layout/` | Magic scripts that draw `si_cell` and `ref_array` |
| `rtl/` | the sequencer `adc8_seq.sv` |
| `flow/` | the sequencer's OpenROAD flow and its report reader |
| `model/` | the behavioural model, its block runs and fits |
| `benches/` | ngspice decks and their measurement scripts |
| `signoff/` | sign-off configurations, their locked limits and the pending list |
| `crossings/` | the crossing corners' configuration and runner |
| `tests/` | tests of the measurement code and the model with their cases, the sequencer's cocotb bench (`tests/seq/`), and the planted faults |
| `doc/` | datasheet, design review, crossings, design-failure notes, plots |
