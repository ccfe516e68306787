# Lock claimed, and held, on one-sided decisions at the tracking gain

**Seen:** decisions driven straight into oscsampclk_ctrl (tests/cases/ctrl_tb.sv), every register
at its reset value (tracking ki1 = 4/256 LSB, lock_win 128, balance 80 per window, wander 6),
20 fixed seeds a share: lock was claimed on 70, 80 and 82 % one-sided decisions in 20 of 20
seeds (after 379, 526 and 961 edges); once locked, 85 % one-sided held the lock for 4239 edges.
The bench's own random-decision case (lock_random) ran at ki1 = 192, where the integral walks
fast enough for the wander limit to reject it, so it did not show this.

**Cause:** at ki1 = 4 the integral code moves 1/64 LSB per unbalanced decision: 70 % one-sided
moves it 1.6 LSB over two 128-cycle windows, inside the wander limit of 6 LSB, and the balance
limit of 80 of 128 per window passes anything up to 81 % one-sided. While locked only a single
window's balance above 100 of 128 (89 % one-sided) or a run of 200 was a loss. A persistent
bias of the decisions is a phase (or frequency) that drifts, which no per-window limit at this
gain resolves.

**Fix (rtl/lock_detect.sv, rtl/regs.sv):** the claim judges the balance of the two windows
together (|ups - downs| over 256 edges at most balance = 64); while locked a drift judgment runs:
|ups - downs| counted since the current drift window began (DRIFT_WIN = 2048 edges from the edge
after the claim) above DRIFT_MAX = 256 is a loss at that edge. The same bench, 2026-12-20,
Icarus: claims in 4096 edges on 70 % one-sided 1 of 20 seeds, on 75, 80, 85 % none; a lock
claimed and held on random decisions (2048 to 4095 edges, no loss in 20 of 20 seeds) dropped
after 1093 to 2785 edges on 60 %, 465 to 1220 on 70 %, 128 to 568 on 85 % one-sided. A share
below 56.25 % (drift_max / drift_win above one half) can still hold a lock. tb/tb.sv (logic
bench, tt parameters and the other corners', seed 1): every case passed with the new limits,
phase_step included (its run of 120 to 150 decisions stays below drift_max); tb/lock_time.sv:
2.32, 1.81, 2.32 us at tt, ss, ff, the same as before. The transistor loop bench (16-cycle
windows, its own limits in benches/loop.py), 2026-12-20, schematic: lock held 321.28 ns (ff)
and 319.48 ns (tt) of the 400 ns run.
Not counted: the drift of a locked real-number loop over many drift windows (the logic bench's
held windows are 250 cycles).
