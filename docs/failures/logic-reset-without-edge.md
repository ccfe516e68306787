# The co-simulated logic never reset, and drove every code to 0

**Seen:** the first closed-loop run at the typical corner (loop bench, 700 ns) kept the fine code and
the prop bit at 0 for the whole run; the DCO ran at band 2, fine 0 (far above 4 GHz) and the phase
error swept through +-2 ns without pulling in. The logic's outputs through the dac bridges sat at
0 V from the start.

**Cause:** the bench held rst_n low from time 0 and released it at 0.55 ns, before the first
reference edge (3 ns). The logic's registers reset asynchronously on rst_n's falling edge, or on a
clock edge while rst_n is low; a level that is low from time 0 has no falling edge, and no clock
edge came while it was low. Every register stayed unknown, and the dac bridges drove unknown bits
as 0 V. A short Icarus bench with the same timing showed preset_q, hold_q and fine unknown after
reset.

**Fix:** the loop bench drives rst_n high at time 0, low from 0.25 ns to 1.5 ns, then high, so the
logic sees a real reset edge. The Icarus reset test of the specification (reset_unknown_outputs)
will check this property of the logic alone.
