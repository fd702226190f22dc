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

Figures from the transistor-level schematic with estimated wire loads. No block is drawn yet, so
no figure comes from an extracted layout, and the behavioural model is not built yet. Each figure
names the `signoff sim` run that made it (all on 2026-12-21).

| row | limit | figure | corner | run |
|---|---|---|---|---|
| function_tt (conv.bad_codes) | 0 | 0 | tt | `signoff sim signoff/adc8.toml conv --corner tt` |
| staircase (conv.max_err_lsb) | 1 LSB | 0.65 LSB | tt | same run |
| doubling (dbl.gain_err_pct) | 0.15 % | 0.067 % | tt, -40 and 125 C | `signoff sim signoff/adc8.toml dbl --corner tt` |
| pm_vi_in | 55 deg | 66.7 deg | tt, worst of 0.08/0.72 V, -40/125 C | `... vi_in_pm --corner tt` |
| pm_vi_ref | 55 deg | 68.1 deg | tt, -40 and 125 C | `... vi_ref_pm --corner tt` |
| pm_si | 45 deg | 68.7 deg | tt, -40 and 125 C | `... si_pm --corner tt` |
| pm_comp | 45 deg | 99.3 deg | tt, -40 and 125 C | `... cmp_pm --corner tt` |
| startup (bias_up.t_us) | 10 us | 0.13 us | tt, -40 and 125 C | `... bias_up --corner tt` |
| supply_current (idd.avg_ua) | 450 uA | 337 uA | tt | `... idd --corner tt` |

The other corners, mismatch, the comparator rows and the model rows are listed in
`signoff/pending` with their best figures. The sign-off table that `signoff run` writes to
`build/signoff/adc8/spec/table.md` is the complete record.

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
