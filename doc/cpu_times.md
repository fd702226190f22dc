# Bench CPU times

CPU time of each bench's first run at tt on one thread, from `signoff sim signoff/adc8.toml BENCH
--corner tt` on the development machine (user time as reported by the shell). Rows with `at`
temperatures run the deck once for each end, and the time covers both.

| bench | CPU time | runs in the figure |
|---|---|---|
| conv | 646 s | one transient of 80.4 us, eight conversions |
| idd | 184 s | one transient of 20.4 us |
| fe | 47 to 53 s | one transient of 7 us; the row runs 30 mismatch samples |
| dbl | 78 s | -40 and 125 C, 14 transients each, 5 ns step |
| cmp_ofs | 36 s | one mismatch sample, 7 to 12 transients; the row runs 30 samples at three corners |
| cmp_t | 100 s | -40 and 125 C |
| si_pm | 7.5 s | -40 and 125 C |
| cmp_pm | 11.4 s | -40 and 125 C, 26 AC analyses each (3.0 s before the bench opened the input stage's loop) |
| vi_in_pm | 9.2 s | 0.08 and 0.72 V at -40 and 125 C |
| vi_ref_pm | 8.0 s | -40 and 125 C |
| bias_up | 22 s | three starts at -40 and 125 C |
| droop | 3.4 s | one corner |

Later changes moved some of these. dbl now steps at 0.5 ns and takes 223 s at tt, 295 s at ss_cold
and 233 s at ff_hot for both temperatures. cmp_ofs takes 27 to 43 s a sample after the comparator's
offset fix.

conv took 877 s at ff_hot and 945 s at ss_cold, inside the 15 minute budget for one corner. The
first conv run at tt used trapezoidal integration. Every later run uses gear, which the held
currents need (see the note on trapezoidal ringing).

## CI run, commit 6758816

`.ci/run` in a clean clone of commit 6758816 with an empty HOME and CI=true, started 2026-12-23
05:44 UTC on 8 cores, passed in 5454 s of wall time: the adc8 spec group took 4501 s, its faults
885 s, and si_cell and ref_array about 40 s each. conv now runs the model's block decks beside
the staircase, so it keeps two ngspice processes busy. The table gives the wall time of each
bench's runs, from the creation of each run's deck (or header, for a command) to the last write
of its log. Every bench took three to five times as long as in the run of commit c6982fa below,
which had fewer processes but ran each run far faster. The machine itself slowed during the
day: `signoff sim signoff/adc8.toml droop --corner tt` took 19 s of wall time at about 04:20 UTC and
43 s at 07:20 UTC, each with at most two other simulations running.

| bench | runs | sum over runs | longest run |
|---|---|---|---|
| cmp_ofs | 90 | 8062 s | 144 s |
| dbl | 6 | 5860 s | 1102 s |
| conv (with the model's block decks) | 3 | 5666 s | 1907 s |
| fe | 30 | 5375 s | 251 s |
| model | 3 | 2123 s | 735 s |
| conv_fast | 1 | 1137 s | 1137 s |
| cmp_t | 6 | 939 s | 187 s |
| bias_up | 6 | 595 s | 125 s |
| idd | 1 | 471 s | 471 s |
| seq_flow | 1 | 237 s | 237 s |
| bias_pm, vi_ref_pm, si_pm, seq_tb, vi_in_pm, cmp_pm | 37 | 393 s | 50 s |

The model and conv_fast start last, because signoff takes the benches in the order of their
rows, so they set the end of the spec group. Since commit 35696af the model's doubling deck runs
8 transients instead of 14, and the planted circuit fault reruns the model at tt only.

## CI run, commit c6982fa

`.ci/run` in a clean clone of commit c6982fa with an empty HOME and CI=true, started 2026-12-22
16:57 UTC on the quiet 8-core machine, passed in 909 s of wall time. Its adc8 spec group took
871 s with one simulation a core; si_cell and ref_array took about 20 s each. The table gives the
wall time of each bench's runs in that group, from the creation of each run's deck to the last
write of its log. Every run in it uses ref_array extracted and si_cell as its schematic.

| bench | runs | sum over runs | longest run |
|---|---|---|---|
| conv | 3 | 1089 s | 365 s |
| dbl | 6 | 1114 s | 196 s |
| fe | 30 | 1298 s | 48 s |
| cmp_ofs | 90 | 2219 s | 37 s |
| cmp_t | 6 | 256 s | 52 s |
| bias_up | 6 | 131 s | 22 s |
| idd | 1 | 100 s | 100 s |
| si_pm, vi_ref_pm, vi_in_pm, cmp_pm | 30 | 64 s | 7 s |

dbl now runs at reltol 1e-5 with its step held to 1 ns (see the note on its tolerance), which
costs less than the 0.5 ns step did. With the drawn si_cell (before its hold capacitor changed)
in place of the schematic, conv ran for 598 to 657 s a corner on a loaded machine (wall time
of the run, 2026-12-22, scratch configuration), against 365 s at most above.

## Whole sign-off run, commit 84fac87

`signoff run signoff/adc8.toml -j 4` in a clean clone of commit 84fac87 (ref_array extracted,
si_cell as its schematic), started 2026-12-22 14:51 UTC while two helper simulations shared
the machine. It ended SIGNOFF OPEN after 1944 s of wall time and 7128 s of user CPU time. The
table gives the wall time of each bench's runs, from the creation of each run's deck to the last
write of its log, so it includes signoff's set-up of the run.

| bench | runs | sum over runs | longest run |
|---|---|---|---|
| conv | 3 | 1254 s | 437 s |
| dbl | 6 | 1379 s | 241 s |
| fe | 30 | 1851 s | 84 s |
| cmp_ofs | 90 | 2345 s | 40 s |
| cmp_t | 6 | 281 s | 56 s |
| bias_up | 6 | 131 s | 23 s |
| idd | 1 | 118 s | 118 s |
| si_pm, vi_ref_pm, vi_in_pm, cmp_pm | 30 | 67 s | 11 s |

The earlier CPU times of 2026-12-22 below (conv 1355 s and more) were taken while up to eight
helper and CI simulations shared the machine, and they overstate a quiet machine's by three to
four times. On a quiet machine conv takes 354 s of CPU at tt, fe 44 s for the nominal sample at
tt, and one cmp_ofs sample 21 to 29 s.

CI on commit 84fac87 ran for 3799 s. `make check` now passes the core count to `signoff run`
(`-j`, from `nproc`), so that every core takes one simulation.

## Earlier runs of 2026-12-22

CPU time (user) of `signoff sim signoff/adc8.toml BENCH --corner C` with the benches on the real
bias and reference, ref_array extracted and si_cell as its schematic. The machine was shared with
other runs, so wall times were longer.

| bench | CPU time | runs in the figure |
|---|---|---|
| conv | 1355 s (tt), 1364 s (ss_cold), 1331 s (ff_hot) | one transient of 80.4 us; 41 minutes of wall time each on a loaded machine, so its limit is 60 minutes |
| dbl | about 12 minutes a temperature end | 14 transients of 2.75 us through the whole core |
| cmp_ofs | about 140 s a sample at tt | 7 to 12 transients of 0.73 us; 30 samples at three corners make it the largest item of a sign-off run |
| fe | about 100 to 150 s a sample | one transient of 14.5 us, front end then ten compare cycles |
| wake | not timed here | four conversions from a supply ramp, outside CI |
| overrange, abort, enable | 1120, 439, 580 s | outside CI (`doc/behaviour.md`) |
| si_cell.toml, ref_array.toml whole | about 1 minute each | DRC, LVS, extraction and the phase-margin row at every corner |

A whole `signoff run signoff/adc8.toml` in a clean clone ran 81 minutes before it was stopped
with fe, idd and the short benches still to go: 8 jobs at a time, conv cut at its old 30-minute
limit, and cmp_ofs's 90 samples took 38 minutes of it. The whole CI therefore does not meet the
60-minute aim on 8 cores yet; the comparator's search on the real reference loop is the first
thing to shorten.

## CI run, commit 0cc1163

`.ci/run` in a clean clone of commit 0cc1163 with an empty HOME and CI=true, started 2026-12-22
22:12 UTC on the 8-core machine, passed in 984 s of wall time. Its adc8 spec group took 950 s,
with the series switch in the schematic si_cell and the new bias_pm bench (six points of about
6 s each). The per-bench wall times were not tabulated for this run.
