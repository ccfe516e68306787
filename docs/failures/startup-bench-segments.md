# The start-up bench cut into segments with a 20 ps largest step where en is low saved only 7 % at tt (not kept)

**Why it was tried:** the start-up bench (benches/startup.py as committed in 5e0c0c3: the DCO with
its FLL closed on benches/dco_closed.sp's circuit, no behavioural source in the IP) runs at a 3 ps
largest step throughout. Its chained run is 106 ns: power-up, en low for 2, 8 and 32 ns, a 5 %
supply step, 64 ns running and 42 ns with en low. A second run of 11 ns starts from the ring's
latched pattern. With ring5 it cost 4.3 to 6.9 one-core minutes a point, and at its seven points
it would take `.ci/run` past 75 minutes beside the other benches (the project's pending list,
start_up_bench). The bench's comment in that commit had the en-low stretches at 334 time points
a ns against 343 running: 40 % of the chained run's points (ring4, tt, 3 ps largest step). So
the en-low stretches looked like the place to save.

**Tried:** the bench's run cut into segments, with a largest step of 20 ps in the segments where
en is low (the rest of the run as before).

**Seen** (signoff sim of the start-up bench at tt, schematic, 2026-12-21): 7 % saved.

**Cause:** not recorded. The records keep the saving but not why it was no larger than 7 %, when
the en-low stretches held 40 % of the points in ring4's run at 3 ps.

**Not kept** (signoff sim, schematic, 2026-12-21): the saving was small beside the bench's cost,
and the bench keeps one largest step. What the bench measures, the FLL's slow start from vctrl at
0 V, is in the failure note "The ADC clock is not within 5 % of its settled frequency 10 ns after
power-up: vctrl climbs from 0 V at the detector's slew" and in the pending list (fll_slow_start).

**Source:** the trial ran on a branch whose commits are not in this repository. The 7 % is the
record of that run as the project's pending list keeps it (start_up_bench). The bench's schedule
and its time points a ns are from its comment in commit 5e0c0c3. Not in the records: what the 7 %
is a share of (CPU seconds or time points), the time points in the segments, the segments'
boundaries, and any point other than tt.
