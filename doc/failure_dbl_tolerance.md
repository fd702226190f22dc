# Doubling figures moved with the time step

The doubling row is a local slope over steps of I_ref/8, about 2.7 uA at ss_cold, so an error
of 1 nA in one measured current moves the figure by 0.04 %. With the converter's tolerance
(reltol 1e-4) each current the bench reads is good to a few tenths of a nA, and the figures
moved by up to 0.02 % when only the largest time step was changed. The first runs of this note
also showed that no step size alone made them converge.

## Runs

`dbl` at ss_cold and -40 C on the netlists of commit 84fac87 (schematic si_cell, extracted
ref_array), `signoff sim` on copies of the deck that differ only in the lines named. CPU time is
user time on an otherwise quiet machine.

| reltol | largest step | doubled (%) | stored, b = 0 (%) | stored, b = 1 (%) | CPU time |
|---|---|---|---|---|---|
| 1e-4 | 2 ns | -0.026 | -0.103 | -0.183 | 107 s |
| 1e-4 | 1 ns | -0.017 | -0.078 | -0.162 | 143 s |
| 1e-4 | 0.5 ns (the deck until now) | -0.027 | -0.075 | -0.159 | 223 s |
| 1e-4 | 0.25 ns | -0.017 | -0.074 | -0.178 | 382 s |
| 1e-5 | 1 ns | -0.016 | -0.071 | -0.168 | 198 s |
| 1e-5 | 0.5 ns | -0.017 | -0.071 | -0.166 | 303 s |
| 1e-6 | 1 ns | -0.016 | -0.069 | -0.168 | 295 s |

## Fix

`dbl` sets reltol to 1e-5 in its own deck and holds its steps to 1 ns. The three figures then
agree within 0.002 % with a ten times tighter tolerance or half the step, and the run costs less
CPU time than before. The stored residue with b = 1 at ss_cold and -40 C reads -0.168 %, so the
old deck showed it 0.009 % better than it is.
