# Overrange, abort and enable behaviour

The sequencer gives three promises that a user relies on beyond the staircase. An input outside
0.08 to 0.72 V converts to 0 or 255 and leaves nothing behind, because cycle 0 overwrites every
cell. RST_N low opens every switch at once and holds the comparator in reset. EN is sampled only
at the end of a conversion, so a conversion in progress always completes and the converter then
stays parked until EN returns high.

We show each promise with a whole-converter testbench at tt, with the sequencer in d_cosim under
Icarus and the set-up shared with conv and idd. They take too long for CI, so each was run once
and recorded here.

## Testbenches

Every input sits at a code centre, 0.08 V + (c + 0.5) x 2.5 mV, written below as c + 0.5.

| bench | sequence |
|---|---|
| overrange | 0.02 V, 150.5, 0.78 V, 25.5, then 150.5 and 25.5 again, each after an in-range conversion |
| abort | 100.5, then 230.5 aborted by RST_N low for 1.015 us from bit 4 P3 (60 ns before the strobe), then 100.5 |
| enable | 100.5 with EN falling in bit 5, EN low for 10 us, then 100.5 and 200.5 |

`benches/behaviour.py` decodes the records with the staircase's own decoding. A conversion is
correct when its parallel and serial words agree, its DONE pulse comes at the start of cycle 9
and its code is within 1 LSB of the ideal code (exactly 0 or 255 out of range). A conversion after
an overrange, an abort or a parked stretch must also give the same code as the same input
converted without that event. The switch controls are probed at the sequencer's bridge outputs
inside adc8 (`xdut.in_on` to `xdut.cmp_strobe`, twelve in all). A control counts as open below
10 % of VDD, and the comparator's reset counts as asserted above 90 %, from 10 ns after RST_N
falls until it rises, and from 10 ns after the last conversion ends until EN rises.

| figure | counts |
|---|---|
| overrange.bad_conversions | conversions that are not correct, or that differ from their reference |
| overrange.shift_after_overrange | largest code difference after an overrange, in codes |
| abort.open_violations | controls that leave their open level while RST_N is low |
| abort.aborted_done_pulses | DONE pulses that belong to no completed conversion |
| abort.changed_codes, enable.changed_codes | conversions after the event whose code differs from before |
| abort.bad_conversions, enable.bad_conversions | conversions that are not correct or changed, and missing ones |
| enable.park_violations | controls that leave their open level while parked |
| enable.extra_conversions | START pulses while EN is low after the running conversion |

## Results

Runs of 2026-12-22 at tt, one ngspice thread each. The drawn runs use si_cell and ref_array from
their extracted layouts (C only), as the converter's configuration does. The schematic runs are
the same benches with `--schematic`.

| case | expected | drawn cells | schematic | status |
|---|---|---|---|---|
| 0.02 V | 0 | 0 | 0 | met |
| 0.78 V | 255 | 255 | 255 | met |
| 150.5 after 0.02 V | 150, as after an in-range conversion | 145, against 144 | 150, against 150 | met on the schematic, missed drawn |
| 25.5 after 0.78 V | 25, as after an in-range conversion | 21, against 21 | 25, against 25 | met on the schematic, missed drawn |
| switches while RST_N is low | 0 controls off their open level | 0 | 0 | met |
| DONE of the aborted conversion | none | none | none | met |
| 100.5 after the abort | 100, as before the abort | 93, against 93 | 100, against 100 | met on the schematic, missed drawn |
| 100.5 as EN falls | 100 and a DONE pulse | 93, DONE | 100, DONE | met on the schematic, missed drawn |
| parked while EN is low (20 clocks) | no START, 0 controls closed | none, 0 | none, 0 | met |
| 100.5 and 200.5 after EN rises | 100 and 200, the first as before | 93 and 193 | 100 and 200 | met on the schematic, missed drawn |

| figure | drawn cells | schematic |
|---|---|---|
| overrange.bad_conversions | 4 | 0 |
| overrange.shift_after_overrange | 1 | 0 |
| abort.open_violations | 0 | 0 |
| abort.aborted_done_pulses | 0 | 0 |
| abort.changed_codes | 0 | 0 |
| abort.bad_conversions | 2 | 0 |
| enable.park_violations | 0 | 0 |
| enable.extra_conversions | 0 | 0 |
| enable.changed_codes | 0 | 0 |
| enable.bad_conversions | 3 | 0 |

On the schematic every case is met. With the drawn cells, the sequencing itself holds: every
switch opens within 4 ns of RST_N falling, no DONE pulse comes for the aborted conversion, the
running conversion completes when EN falls, nothing starts while EN is low, and the codes after an
abort or a parked stretch equal the codes before. The drawn runs miss on accuracy. Every in-range
code lies 4 to 7 codes below the ideal one (25.5 gives 21, 100.5 gives 93, 150.5 gives 144,
200.5 gives 193), which is the offset and gain of the drawn core and not a behaviour of these
benches. The mid-scale input gave 145 after 0.02 V and 144 after an in-range conversion. The bench
counts this as a trace of the overrange. Note that with the drawn core's offset 150.5 no longer
sits at a code centre, so the codes cannot tell a trace from an input on a code edge. The same
input gave 150 both times on the schematic.

The abort's DOUT reads 0 from the abort until the next DONE, because reset clears the output
register. The first conversion after RST_N rises starts 0.71 clock periods later, at the next
rising edge, and the first one after EN rises 0.77 periods later.

## Rerun on commit c6982fa

The hold capacitor of si_cell and the drawing of ref_array changed after the runs above, so the
three benches and `wake` were run again on commit c6982fa, as the converter's configuration
simulates it (si_cell as its schematic, ref_array extracted), each added to a copy of that
configuration as below. Every case is met.

| case | expected | code | status |
|---|---|---|---|
| 0.02 V, then 0.78 V | 0, 255 | 0, 255 | met |
| 150.5 after 0.02 V, and after an in-range conversion | 150 both | 150, 150 | met |
| 25.5 after 0.78 V, and after an in-range conversion | 25 both | 25, 25 | met |
| 100.5 before and after an abort of 230.5 at bit 4 P3 | 100 both, no DONE for the aborted one | 100, 100, no DONE | met |
| switches while RST_N is low | 0 controls off their open level | 0 | met |
| 100.5 as EN falls, then 100.5 and 200.5 after EN rises | 100, 100, 200 | 100, 100, 200 | met |
| parked while EN is low | no START, 0 controls closed | none, 0 | met |
| wake-up at tt, ss_cold and ff_hot | first correct conversion | 9.88 us after the supply is final at each corner | met |

| run | command | CPU time |
|---|---|---|
| overrange | `signoff sim build/work_behaviour2/behaviour.toml overrange --corner tt` | 313 s |
| abort | `signoff sim build/work_behaviour2/behaviour.toml abort --corner tt` | 142 s |
| enable | `signoff sim build/work_behaviour2/behaviour.toml enable --corner tt` | 165 s |
| wake | `signoff sim build/work_behaviour2/behaviour.toml wake --corner C`, C = tt, ss_cold, ff_hot | 213 to 221 s each |

## Rerun after the series switch

si_cell gained its series switch in commit 0cc1163, so the three benches and `wake` were run
again on that commit with the same configuration copy (si_cell as its schematic, ref_array
extracted): `signoff sim build/work_behaviour2/behaviour.toml overrange abort enable --corner tt
-j 3` and `signoff sim build/work_behaviour2/behaviour.toml wake --corner tt,ss_cold,ff_hot -j 3`,
2026-12-22 from 22:33 UTC. Every case of the table above is met again with the same codes: 0
bad conversions and no shift after an overrange, 0 open violations and no DONE for the aborted
conversion, 0 park violations and no extra START with EN low, and the first correct conversion
9.88 us after the supply is final at tt, ss_cold and ff_hot.

## Runs

Each bench was added to a copy of the converter's configuration, which includes its locked limits
unchanged:

```
[[bench]]
name = "overrange"          # also "abort" and "enable"
deck = "benches/overrange.sp"
post = "build/venv/bin/python3 benches/behaviour.py overrange"
minutes = 30
```

| run | command | CPU time |
|---|---|---|
| overrange, drawn | `signoff sim build/work_behaviour/behaviour.toml overrange --corner tt --out build/work_behaviour/overrange_tt_2` | 1120 s |
| abort, drawn | `signoff sim build/work_behaviour/behaviour.toml abort --corner tt --out build/work_behaviour/abort_tt_2` | 439 s |
| enable, drawn | `signoff sim build/work_behaviour/behaviour.toml enable --corner tt --out build/work_behaviour/enable_tt_2` | 580 s |
| overrange, schematic | `signoff sim build/work_behaviour/behaviour.toml overrange --corner tt --schematic --out build/work_behaviour/overrange_tt_schematic` | 723 s |
| abort, schematic | `signoff sim build/work_behaviour/behaviour.toml abort --corner tt --schematic --out build/work_behaviour/abort_tt_schematic` | 312 s |
| enable, schematic | `signoff sim build/work_behaviour/behaviour.toml enable --corner tt --schematic --out build/work_behaviour/enable_tt_schematic` | 364 s |

CPU time is the user time that the shell reported for each command, on a machine shared with
other runs. The overrange bench runs six conversions so that each in-range input has a reference
after an in-range conversion, and with the drawn cells it takes over the 15 minutes that a single
converter run is allowed at one corner. The changed_codes figures of the three drawn runs were
added to the script after those runs, and were computed from the same records.
