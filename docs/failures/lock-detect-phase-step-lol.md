# With the design's tracking gains a 100 ps reference step while locked is a loss of lock

**Seen:** tb/tb.sv case phase_step (the real logic around the real-number models, seed 1) with
rtl/regs.sv's design settings (kp1 0, ki1 4/256, run_lol 200, lol_balance 100, lock_win 128).
Locked at N = 16, the reference stepped by 100 ps: the prop unit alone turns the phase back at
about 0.35 to 0.7 ps a cycle, in one run of 120 to 150 equal decisions (trace: -88 ps to -16 ps
over 96 cycles at tt). At ff (and at tt when the case runs alone, +only=phase_step) a 128-cycle
window lies inside that run, |ups - downs| there is above lol_balance 100, and a loss of lock is
claimed; lock rises again two windows later. At tt in the full run the windows straddled the run
and no loss was claimed, but after the 130 cycles of one decision the integral had moved 2 LSB
(130 x 4/256), which the prop unit cannot hold: the phase overshot to +30 ps and took about 100
cycles to come back, so the held window after the step saw 28.59 ps against the +-25 ps window.
ss passed (phase within the window, no loss). The case's own limit (re-settled within 4 us) is
not the reason: it re-settled in 0.35 to 0.58 us.

**Cause:** the 2-6 MHz tracking loop (model/loop.py design()) is slow for a 100 ps step by design;
the step is met in the model by the acquisition gears (kp0 48, ki0 1023), but a locked loop is in
the tracking gear and rtl/dlf.sv re-enters the acquisition gears only on a loss of lock. A
128-cycle window cannot tell a 130-cycle slewing run (balance about 128) from a 10 % frequency
error (about 102): lol_balance must be below about 102 for the one and above 128 for the other.

**Fix:** a boost while locked (rtl/startup_seq.sv, rtl/dlf.sv, register 0x18 BOOST of rtl/regs.sv).
In LOCKED, at the edge at which a run of equal decisions first exceeds run_boost (lock_detect's run
length, exposed as run_o), the loop filter re-enters gear boost_gear with its cycle and reversal
counts cleared: that edge's update already uses the gear's gains, the integral is kept, and the
halving schedule returns to tracking as usual (4 reversals a gear). Lock is not dropped by the
boost; the lock detector's own criteria still run. Reset values run_boost 80, boost_gear 2
(kp 48 >> 2 = 12 LSB, ki 1023 >> 2 = 255/256 LSB).
Why 80: locked on noise alone model/loop.py's longest run in a 128-cycle window has a 99.9th
percentile of 72 to 73 and a maximum of 95 (docs/failures/model-lock-detect-noise-dominated.md),
so 80 boosts in fewer than 1 in 1000 locked windows (an estimate from the model; in tb/tb.sv the
boost fired in no quiet lock hold, only at the disturbances: phase_step, dco_step, lol_reacquire,
mode_switch, noise_adjust). 96, above every locked run of the model, was tried first: at ff seeds 3
and 4 the step's run ended unboosted between 81 and 96 decisions (run_boost 80 boosts it at 81 in
seed 3), the phase then wandered in a second long run that was boosted only at 97, and the held
window saw 31.29 and 39.25 ps. 64 (with boost_gear 3) also passed all 18 runs but lies nearer the
locked runs (held phase up to 24.4 ps at ss). boost_gear 2, 3 and 4 were tried at
run_boost 96: 2 and 3 alike, 4 failed at tt seeds 1 and 4 (29.6, 34.1 ps).
Figures (the real logic around the real-number models, +only=phase_step, seeds 1 .. 6 at tt, ss,
ff; 18 runs each): without the boost 16 of 18 failed (a loss of lock claimed in 8, the held phase
out to 28.1 to 69.6 ps in the others); with run_boost 80, boost_gear 2 all 18 passed: one boost a
step (two in one run), no loss of lock, re-settled within the +-25 ps window in 0.28 to 0.65 us,
held within 23.65 ps (ff seed 6; the others 12.9 ps at most). The full bench
(`signoff sim signoff/oscsampclk.toml logic --corner tt`, seed 1): phase_step passed at tt, ss and ff
(re-settled in 0.314, 0.330, 0.318 us; held within 9.11, 12.51, 6.38 ps), 156 checks, 1 failure
at each corner (noise_adjust, docs/failures/noise-adjust-design-gains-count.md). Lock time
(tb/lock_time.sv, seed 1, worst of N = 12 .. 20): 2.32 us (tt), 1.81 us (ss), 2.32 us (ff), the
same as without the boost (it acts only in LOCKED). Not run: the transistor loop with the boost,
and a long quiet lock in the real-number loop to count false boosts.
