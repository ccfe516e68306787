# The detector paired each feedback edge with the next reference edge

**Seen:** in the loop bench at tt (600 ns, logic co-simulated, reference placed 150 ps ahead of
the feedback so that the feedback lagged), the loop drove the fine code up (slower) although the
feedback lagged: the phase error grew from +139 ps to +1.97 ns and slipped a cycle. At ss, with
another reference delay, the same deck pulled in correctly.

**Cause:** from its start state the divider gives a few short-spaced feedback edges in the first
3 ns (0.07, 0.40, 0.90, 1.90, 2.91 ns at tt) before it settles to one edge every 4 ns. An edge
after the last reference edge leaves the detector's feedback flip-flop set; the next reference edge
then resets the pair with the decision "feedback first", and the feedback edge that follows 150 ps
later sets it again. The detector is then stable in the pairing of feedback edge k with reference
edge k+1, reading a 150 ps lag as a 3.85 ns lead. A tri-state detector has both pairings when the
feedback lags; when the feedback leads, a stale feedback edge is reset by the reference edge that
follows it, and the pairing is the right one whatever the start.

**Fix:** the loop bench starts the loop with the reference 150 ps late, so the feedback leads by
150 ps (the specification asks for a reference phase step of at least 100 ps, of either sign).
A start-up sequencer that releases the divider in step with the reference would remove the
start-up edges themselves; it is not built yet.
