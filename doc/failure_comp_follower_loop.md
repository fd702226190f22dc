# Comparator input loop lost its margin once a follower conducted

**Symptom.** With the input stage's own loop opened at its trip node Y (`cmp_pm`, Middlebrook's
double injection), the margin fell to 34.8 deg at ff_hot, -40 C, with -5 uA in the input and
0.25 pF of bus, against the 45 deg of pm_comp. tt failed too (40.3 deg at -40 C, -3 uA). At zero
current every corner held, and the earlier bench ran at zero current only, with its injection
outside the stage's loop.

**Cause.** At zero current RF (300 kOhm) closes the loop. With a few uA flowing, one follower
(MCN for current drawn out of the input, MCP for current sourced into it) conducts, and its
transconductance drives X against the whole bus capacitance. The transfer from Y to X then has
a pole at g_m/(C_bus + C_YX) and a zero at g_m/C_YX. Their lag grows with the ratio
(C_bus + C_YX)/C_YX, because the only Y-to-X capacitance is CF (about 5 fF) and the followers'
gates: V(X)/V(Y) in the opened loop lagged by 57 deg near the crossover at ff_hot, -40 C and
-5 uA. The pair moves up with the current, so at some current it always passes the crossover.

**Attempts.**
- CF larger. 100 fF gave 50 deg, but RF CF became a memory of the start of the compare phase:
  after a full-scale previous residue, the threshold moved by -33 nA (54 fF) and -99 nA (134 fF)
  at ss_cold (3 samples), the memory that had set CF's present size (see the note on the comparator
  offset after a full-scale residue).
- Trip-node capacitance (CY) larger. It made the margin worse, because the lag band sweeps
  through any crossover.
- Larger followers (20/1 and 40/1). Their gate capacitance added at most 8 deg.

**Fix.** RIN, a 6 kOhm res_high_po (0.35 x 5 um), now sits between the input switches and X. Above
about 1/(2 pi RIN C_bus) (about 30 to 110 MHz) the loop sees X's own capacitance instead of the
bus's, so the follower's pole moves up and away from the crossover. RIN carries no current at the
decision point, so the threshold does not move, and it adds no Y-to-X capacitance, so it adds no
memory. At I_ref its drop moves the bus by up to about 0.18 V, only where the decision is far from
the threshold.

Before: CI run of commit 6758816 for the 30-sample and corner rows, `signoff sim` for pm_comp
(the new bench on the old comparator). After: CI run of commit c9593d3.

| figure | limit | before | after |
|---|---|---|---|
| pm_comp at ff_hot, -40 / 125 C | 45 deg | 34.8 (-5 uA) / 39.5 (+3 uA) | 56.5 (+1 uA) / 60.4 (+2 uA) |
| pm_comp at tt, -40 / 125 C | 45 deg | 40.3 (-3 uA) / 41.7 (+2 uA) | 60.2 (+1 uA) / 59.2 (+1 uA) |
| pm_comp at ss_cold, -40 / 125 C | 45 deg | 63.6 (-3 uA) / 49.4 (+2 uA) | 69.5 (-3 uA) / 63.1 (+1 uA) |
| comp_offset, 30 samples a corner | +-50 nA | -22.0 (ss_cold) to +32.2 nA (ff_hot) | -27.2 (ss_cold) to +34.6 nA (tt) |
| comp_time, worst corner | 150 ns | 127.06 ns, ss_cold 125 C | 127.06 ns, ss_cold 125 C |
| doubling, ss_cold 125 C | 0.15 % | 0.1187 % (`signoff sim` of `dbl`) | 0.1225 % |

All of the worst margins after the fix are at 0.25 pF of bus.
