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
bias (constant-gm with start-up) ──► VBP VBPC VBN VBNC
```

H holds the residue negated and is read twice, into A and into B. A and B then sink 2r, the
comparator sees I_ref - 2r, and H samples b I_ref - 2r as the next residue. A and B swap the
order of their reads every bit.

## Results

Figures from the transistor-level schematic with estimated wire loads, from the whole
`signoff run signoff/adc8.toml` that `make check` ran on a clean clone on 2026-12-21. The worst
value over the corners (tt, ss_cold, ff_hot) and the rows' temperature ends is given. No block is
drawn yet, so no figure comes from an extracted layout, and the behavioural model is not built
yet, so no figure comes from the model.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| function_tt (conv.bad_codes) | 0 codes | 0 | tt | met |
| function (conv.bad_codes) | 0 codes | 0 | every corner | met |
| staircase (conv.max_err_lsb) | 1 LSB | 0.79 LSB | ss_cold | met |
| doubling (dbl.gain_err_pct) | 0.15 % | 0.073 % | ff_hot, 125 C | met |
| comp_offset (cmp_ofs.offset_na) | +-50 nA, 3 sigma | -27.5 to +33.8 nA | tt, 30 samples | met |
| comp_time (cmp_t.t_decide_ns) | 150 ns | 127.1 ns | ss_cold, 125 C | met |
| offset (fe.offset_lsb) | +-2 LSB, 3 sigma | -1.78 to +2.07 LSB | tt, 30 samples | missed, pending |
| gain (fe.gain_err_pct) | +-1.5 %, 3 sigma | -0.85 to +0.79 % | tt, 30 samples | met |
| pm_vi_in | 55 deg | 57.6 deg | ff_hot, 125 C, 0.72 V | met |
| pm_vi_ref | 55 deg | 68.3 deg | ss_cold, 125 C | met |
| pm_si | 45 deg | 53.4 deg | ss_cold, -40 C | met |
| pm_comp | 45 deg | 89.0 deg | ss_cold, -40 C | met |
| startup (bias_up.t_us) | 10 us | 0.15 us | ss_cold, -40 C | met |
| supply_current (idd.avg_ua) | 450 uA | 345 uA | tt | met |
| model_agreement, dnl, inl, missing_codes | | not built | | pending |
| seq_bench, seq_setup, seq_hold, seq_route | | not built | | pending |

`doc/staircase_tt.png` shows the staircase of a `signoff sim signoff/adc8.toml conv --corner tt`
run, drawn by `doc/plot_conv.py`. `signoff/pending` lists every open row and every part not built
yet. The run's own table is `build/signoff/adc8/spec/table.md`.

## Use

The design needs `ngspice` 45, `xschem`, Icarus Verilog with its `libvvp` (for ngspice's
d_cosim), Python 3 and `signoff`, the project's sign-off command. Only a `signoff run` whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending
list.

```
make convert    # whole converter on the default staircase at tt, prints the codes
make check      # netlists, sequencer, measurement tests and signoff run on every configuration
```

`.ci/run` installs what is missing and runs `make check`.

## Layout of the tree

| folder | contents |
|---|---|
| `xschem/` | leaf cells, one schematic and symbol each |
| `spice/` | hand-written levels above the leaves: `vi_in`, `vi_ref`, `adc8_core`, `adc8` |
| `rtl/` | the sequencer `adc8_seq.sv` |
| `benches/` | ngspice decks and `measure.py` |
| `signoff/` | sign-off configuration, its locked limits and the pending list |
| `tests/` | tests of the measurement code, with their cases |
| `doc/` | datasheet, design review, design-failure notes |
