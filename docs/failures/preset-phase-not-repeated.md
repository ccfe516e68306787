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
for 255 reference cycles; the loop run repeats that start with another reference delay, and the
reference is placed from the preset-phase run's feedback edges.

**Then:** the two runs did not seem to repeat each other exactly. Aiming at 150 ps, the step read
at the last cycle before the loop closes was 241 ps at tt, 171 ps at ss and 160 ps at ff (CI runs
of the loop bench, 520 ns).

**Cause of that:** not the runs, the placement. The reference was placed 150 ps after the first
feedback edge after 6 ns, but the step is read two reference cycles later, at the last edge before
the loop closes, and in between the FLL was still settling from the preset start: at tt the
feedback period was 3 920 ps from 6.2 to 10.2 ns and 4 001 ps after (preset-phase run), so the
step grew by 80 ps. **Fix:** the reference edge at which the step is read is placed STEP_PS after
the first feedback edge after 10 ns of the preset-phase run, the edge it is compared with.
