# The co-simulated loop deck took twice the time points of the same deck without the logic

**Seen:** the loop bench's deck with the logic co-simulated cost 511 time points a simulated ns at
tt, against 340 for the analog top with its codes held by voltage sources, and that gap was half
of CI's time. Replacing the constant code bits by fixed sources had changed nothing. Measured on
one 24 ns deck at tt (band 2 fine 163, 8-bit bank, 3 ps largest step, one thread each,
`rusage` accepted/rejected time points):

| deck | accepted | rejected | wall |
|---|---|---|---|
| the loop deck as the bench wrote it | 11 851 | 3 236 | 104 s |
| the same with the codes held (hold = 255) | 11 861 | 3 238 | 105 s |
| the analog top alone, codes from sources, no XSPICE element | 8 222 | 281 | 64 s |
| the analog top alone plus one adc_bridge on `ref`, nothing else digital | 12 250 | 3 623 | 103 s |
| the loop deck with `set xtrtol=7` | 8 221 | 234 | 55 s |
| the same, 4 ps largest step | 6 384 | 499 | 46 s |
| the same, 5 ps largest step | 5 376 | 687 | 40 s |

**Cause:** not the logic's events: one adc_bridge alone, with no logic, cost as much as the whole
co-simulation. When a deck holds an XSPICE code model, ngspice sets the truncation-error
tolerance trtol to 1 (its analog default is 7) unless the variable `xtrtol` is set; the ring's
edges then bound the step by truncation error far below the largest step, and a quarter of the
steps were rejected.

**Fix:** the loop bench's decks set `xtrtol=7` (ngspice's analog default) and a 5 ps largest step
(50 a cycle at 4 GHz), with the rerun at two thirds of the step on "timestep too small" that the
bench already had. The feedback edges of the 3 ps runs with and without xtrtol, and of the 4 and
5 ps runs, differed by at most 2.6 ps during the divider's start-up and 0.9 ps after it; the
clock's mean period over the last 40 cycles differed by at most 0.02 ps (80 ppm of 250 ps).
