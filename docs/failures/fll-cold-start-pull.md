# The fll bench at ss -40 C: a start-up pull of 67 mV and three runs more

**Seen:** the fll bench run at ss -40 C (`signoff sim ... fll --corner ss --at temp=-40`,
2026-12-20, schematic, with the divider's whole chain loading tspc_div2) gave no figure: "the step
(-62.2 MHz) is not above 10 times the scatter before it (9.3 MHz)" at 4 GHz in the low-noise
mode. Its 4-cycle frequency was still falling when the step came at 10 ns (4.014 GHz at 6.7 ns,
3.985 at 8.7, 3.964 at 10.7). The start state was the tt 25 C one then (vctrl 0.371 V, vs 0.134
and 0.160 V) for a point whose vctrl settles at 0.4015 V and vs at 0.0988 V (Vsw 0.0964 V).

**Cause:** the start-up of the bias and the big switches from 0 V (uic) pulls vctrl down within
0.2 ns: by 67 mV in the low-noise mode (0.408 V to 0.341 V) and by 5 mV in the low-power mode, and
the FLL, slowest at ss -40 C (tau 1.7 ns low-noise, 2.9 ns low-power at 4 GHz), takes more than
10 ns to pull that back. A frequency still falling there scatters the blocks before the step,
which the fit's scatter check refused before its drift check could name it.

**Fix (benches/dco_closed.py, fll.py, pushing.py):**
1. The start state follows the corner and temperature: vctrl from the tuning bench's readings at
   4 GHz (tt -40/25/105 C, ss +21 mV, ff -9.5 mV), vs 2.4 mV above the replica's Vsw from the
   bias cell's own operating point at this corner (it read 0.0964 V here; vs settled at 0.0988 V).
2. A scatter before the step is taken as an unsettled response, like a drift: that mode is run
   once more with 6 ns more settling.
3. A code estimate just off the end of band 0 or band 7 (within 200 LSB) is placed at the end of
   the fine range that leaves room for the step, and corrected from its own run.

With these: 63.79 MHz at ss -40 C (the least, 5 GHz low-power mode; the row's limit 30 MHz), two
modes run again (4 and 5 GHz low-noise), 11.3 one-core minutes (677 s of CPU, 718 s of wall
time on a machine loaded to about 10 runs on 8 cores).

**Tried and not kept:** vctrl started above its estimate by the start-up's pull (35 mV guessed
first, then the mean of the pulls read from the runs). At ss -40 C the 4 GHz low-noise run
started at 0.4435 V was pulled to 0.374 V within 0.2 ns (69 mV), then overshot: 4.77 GHz at
1.7 ns, vctrl 0.4126 V at 2 ns against 0.4015 V settled, and it still needed its rerun. The FLL's
two state nodes and the bias do not settle together from a static start, so a shift of one
node's start does not remove the transient; the run was stopped and the change taken out.
