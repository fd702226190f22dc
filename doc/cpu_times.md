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
| cmp_pm | 3.0 s | -40 and 125 C |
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
