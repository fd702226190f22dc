# Benches that failed in the first whole run of this revision

- `conv` was cut by its 30-minute limit. With the reference array extracted and eight jobs sharing
  the machine, one corner took about 41 minutes of wall time for 22 minutes of CPU. Its limit is
  now 60 minutes.
- `fe` gave no figure in any sample, because it required the compare cycles' measured currents to
  rise in order, and the first cycle, which follows no compare phase, landed beside the second.
  The threshold is now taken between the highest current decided below it and the lowest decided
  above it, whatever their order.
- One `cmp_ofs` sample at ss_cold gave no figure: two runs 0.4 nA apart decided opposite ways, so
  the bracket crossed itself. The searches of `cmp_ofs` and `cmp_t` now accept a crossing smaller
  than their resolution (5 and 10 nA) and still reject a wider one.
