# Corner crossings

The locked corners pair the passives with the transistors: ss_cold has res and cap high, ff_hot
has them low. The specification's ranges also allow the opposite pairings, so we run each
block's shortest bench once at two crossing corners before the corners count as closed. These
runs are outside CI.

| corner | process | supply | temperature | res and cap |
|---|---|---|---|---|
| ss_cold_res_low | ss | 1.7 V | -40 C | low |
| ff_hot_low_vdd | ff | 1.7 V | 125 C | high |

The corners live in `crossings/crossings.toml`, a configuration of kind models with the same
leaf cells, drawn blocks, SPICE options and benches as `signoff/adc8.toml`. It has no locked
include and no rows, because the locked corners and rows would add to its own and the rows'
temperature sweeps would move the crossing away from its end of the range. `signoff validate`
accepts it as it stands, so nothing had to be added. Each figure below is held by hand to the
limit of the matching row of the converter's configuration.

## Running

`make crossings` runs `crossings/run.sh`, which starts every bench at both corners, four at a
time on one thread each, and prints the figures. Each run is

```
signoff sim crossings/crossings.toml BENCH --corner CORNER -j 1 --out build/crossings/BENCH.CORNER
```

with `--at vin=0.08,0.72` added for vi_in_pm, whose row holds at both ends of the input range.
The script exits non-zero when a run fails or a figure is missing, and leaves the table in
`build/crossings/figures.txt`. `crossings/run.sh cmp_t bias_up` reruns only the benches named.

## Results

Run with `JOBS=2 crossings/run.sh`, started 2026-12-22 01:59 UTC, on commit f16d427 with edits to
the bias schematic and to bench bias_up not yet committed. The bias netlist in `build/sim` was
that of the committed schematic. Every figure is from the schematic, except that si_cell and
ref_array are simulated from their extracted layouts (capacitance only) wherever a bench
contains them. The runs took 8.5 minutes with two at a time and 1018 s of CPU in all.

CPU time is user plus system time of the whole `signoff sim`, so it includes the extraction of
the drawn blocks and signoff's own start.

| block | bench | corner | figure | limit (row) | status | CPU time |
|---|---|---|---|---|---|---|
| vi_in | vi_in_pm | ss_cold_res_low, 0.08 V | 76.0 deg | at least 55 deg (pm_vi_in) | met | 4.9 s for both ends |
| vi_in | vi_in_pm | ss_cold_res_low, 0.72 V | 56.3 deg | at least 55 deg (pm_vi_in) | met | |
| vi_in | vi_in_pm | ff_hot_low_vdd, 0.08 V | 82.5 deg | at least 55 deg (pm_vi_in) | met | 2.8 s for both ends |
| vi_in | vi_in_pm | ff_hot_low_vdd, 0.72 V | 61.6 deg | at least 55 deg (pm_vi_in) | met | |
| vi_ref | vi_ref_pm | ss_cold_res_low | 67.3 deg | at least 55 deg (pm_vi_ref) | met | 42.8 s |
| vi_ref | vi_ref_pm | ff_hot_low_vdd | 68.6 deg | at least 55 deg (pm_vi_ref) | met | 13.6 s |
| si_cell | si_pm | ss_cold_res_low | 58.5 deg | at least 45 deg (pm_si) | met | 28.6 s |
| si_cell | si_pm | ff_hot_low_vdd | 82.1 deg | at least 45 deg (pm_si) | met | 12.5 s |
| comp | cmp_pm | ss_cold_res_low | 72.0 deg (see below) | at least 45 deg (pm_comp) | met | 7.7 s |
| comp | cmp_pm | ff_hot_low_vdd | 63.4 deg (see below) | at least 45 deg (pm_comp) | met | 5.9 s |
| comp | cmp_t | ss_cold_res_low | 127.0 ns | at most 150 ns (comp_time) | met | 343 s |
| comp | cmp_t | ff_hot_low_vdd | 126.8 ns | at most 150 ns (comp_time) | met | 181 s |
| bias | bias_up | ss_cold_res_low | t_us 16.4 us | at most 10 us (startup) | missed | 123 s |
| bias | bias_up | ss_cold_res_low | t_forced_us 15.3 us | at most 10 us (startup_forced) | missed | same run |
| bias | bias_up | ss_cold_res_low | t_ramp10ms_us 0 us | at most 10 us (startup_slow_ramp) | met | same run |
| bias | bias_up | ff_hot_low_vdd | t_us 9.67 us | at most 10 us (startup) | met | 136 s |
| bias | bias_up | ff_hot_low_vdd | t_forced_us 9.48 us | at most 10 us (startup_forced) | met | same run |
| bias | bias_up | ff_hot_low_vdd | t_ramp10ms_us 0 us | at most 10 us (startup_slow_ramp) | met | same run |
| park | droop | ss_cold_res_low | copy -5.97 nA, holder -4.44 nA | no row | | 70.8 s |
| park | droop | ff_hot_low_vdd | copy 6.83 nA, holder 9.51 nA | no row | | 55.0 s |

The two cmp_pm rows come from `signoff sim` runs on 2026-12-23 with the bench that opens the
input stage's own loop at its trip node, on the comparator with RIN (see the note on the
comparator's follower loop); the cmp_t rows predate RIN and were not rerun at the crossings.

cmp_t is by far the longest of these benches. It stays the comparator's second bench because
comp_time holds at every corner and cmp_ofs, the only shorter alternative, is a 30-sample row.

## Rerun after the hold capacitor and the RTOP crossings

si_cell's hold capacitor (16 x 20 um) and ref_array's drawing changed in commit c6982fa, so
`crossings/run.sh si_pm vi_ref_pm` and `crossings/run.sh droop` were run again on that commit
(2026-12-22, 17:13 UTC). The other benches' blocks did not change.

| block | bench | corner | figure | limit (row) | status | CPU time |
|---|---|---|---|---|---|---|
| si_cell | si_pm | ss_cold_res_low | 56.3 deg | at least 45 deg (pm_si) | met | 10.4 s |
| si_cell | si_pm | ff_hot_low_vdd | 80.4 deg | at least 45 deg (pm_si) | met | 6.9 s |
| vi_ref | vi_ref_pm | ss_cold_res_low | 67.9 deg | at least 55 deg (pm_vi_ref) | met | 10.3 s |
| vi_ref | vi_ref_pm | ff_hot_low_vdd | 68.7 deg | at least 55 deg (pm_vi_ref) | met | 6.5 s |
| park | droop | ss_cold_res_low | copy -2.64 nA, holder 2.16 nA | no row | | 21.9 s |
| park | droop | ff_hot_low_vdd | copy 4.60 nA, holder 3.08 nA | no row | | 18.2 s |

## Bias start-up

On the run above (commit f16d427) the bias missed its start-up rows at ss_cold_res_low. From the 5 us ramp every watched waveform
settles late: the bias's own n-unit and p-unit at 13.6 and 13.4 us, VGR at 16.2 us and VBPC last
at 16.4 us. The forced start takes 15.3 us. The crossing is not the cause. With the same
netlists and deck, the locked ss_cold corner at -40 C gives 18.7 us from the ramp and 16.0 us
forced, so the row is missed there as well. At ff_hot_low_vdd the figure is 9.67 us, only
0.33 us inside the limit, where ff_hot at 1.9 V and 125 C gives 6.96 us.

The circuit was not changed for this note. The bias schematic and bench bias_up were being
changed in the work tree during the run, so these figures had to be taken again once that work
was in.

`crossings/run.sh bias_up` on commit 84fac87 (the repaired bias with its 4.8 pF on VBPC, the
whole core as the load) gave the figures below, so both crossings now meet the start-up rows.

| corner | t_us | t_forced_us | t_ramp10ms_us | status |
|---|---|---|---|---|
| ss_cold_res_low | 5.78 us | 3.80 us | 0 us | met |
| ff_hot_low_vdd | 8.05 us | 8.05 us | 0 us | met |

## Other observations

- The narrowest margin of the stability rows is the input loop at ss_cold_res_low and 0.72 V,
  1.3 deg above its limit. The low resistor raises the input current there to 34.8 uA against
  28.8 uA by design, and the crossover moves up to 1.96 MHz.
- The reference current is 30.9 uA at ss_cold_res_low and 21.2 uA at ff_hot_low_vdd, against
  25.6 uA by design. Both loops still have at least 67 deg.
- The idle supply current in bias_up is 399 uA at ss_cold_res_low, against 288 uA at ss_cold
  and -40 C. The supply current row is stated at tt only, so this is no miss.
- At ss_cold_res_low the operating points of vi_in_pm, vi_ref_pm and si_pm are found only by
  source stepping, after both gmin methods fail. Their CPU time there is 1.7 to 3.1 times that
  at ff_hot_low_vdd. The input and reference currents of those points are both 21% above their
  design values, as the low resistor predicts, so neither loop settled in a dead state.
- An earlier run, on the cmp_t deck of commit 83e4a89, printed no t_decide_ns at
  ss_cold_res_low. After the previous input of level 1 the threshold search ran out of its 12
  runs with the bracket still 38 nA wide (-27.2 to +10.5 nA). Every decision of that run went the
  right way, in 126.9 to 127.0 ns. The deck of f16d427 restarts its slope estimate for each
  previous level, and its search closed in 7 runs a level here.

## Rerun after the series switch, and the bias driver's loop

si_cell gained its series switch in commit 0cc1163, and `bias_pm` is new since commit 6f21443.
`JOBS=2 crossings/run.sh si_pm droop` ran on commit 0cc1163 (2026-12-22, 22:13 UTC) with the
redrawn cell, and `JOBS=2 crossings/run.sh si_pm droop bias_pm` on the same tree with the
schematic change not yet committed (20:35 UTC). Only bias_pm's figures are taken from the
earlier run, because its deck does not contain si_cell's drawing.

| block | bench | corner | figure | limit (row) | status | CPU time |
|---|---|---|---|---|---|---|
| si_cell | si_pm | ss_cold_res_low | 56.5 deg | at least 45 deg (pm_si) | met | 13.3 s |
| si_cell | si_pm | ff_hot_low_vdd | 80.4 deg | at least 45 deg (pm_si) | met | 8.7 s |
| park | droop | ss_cold_res_low | copy -3.54 nA, holder +1.30 nA | no row | | 27.5 s |
| park | droop | ff_hot_low_vdd | copy +4.38 nA, holder +2.78 nA | no row | | 22.5 s |
| bias | bias_pm | ss_cold_res_low | 86.5 deg | at least 45 deg (pm_bias) | met | 11.7 s |
| bias | bias_pm | ff_hot_low_vdd | 85.7 deg | at least 45 deg (pm_bias) | met | 7.1 s |
