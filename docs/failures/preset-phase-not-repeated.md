# The loop started 0.9 to 2 ns off its intended phase step

**Seen:** the loop bench at tt, ss and ff (600-700 ns runs, logic co-simulated) was meant to start
with the reference 150 ps ahead of the feedback. The first compared cycles showed -145 ps at tt,
then -900 ps from the second cycle on; -1.4 ns at ss and -2.0 ns at ff. A bang-bang loop slews
such an error at about 12 ps a cycle, so none of the runs settled, and the integral path wound up
and overshot to +690 ps (tt).

**Cause:** the reference was placed from the feedback edges of a preset run whose codes were held
by fixed sources, while in the loop run the codes come from the co-simulated logic, whose outputs
are 0 (en = 0, band = 0, fine = 0) until its reset at 0.25 ns. The two runs started differently, so
the divider's first edges fell at other times.

**Fix:** the preset-phase run is now the loop deck itself, with the logic holding its preset codes
for 255 reference cycles; the loop run repeats that start exactly until the loop closes, and the
reference is placed from its feedback edges.
