# With the design's tracking gains the noise setpoint 64 never steps to the low-power mode

**Seen:** tb/tb.sv case noise_adjust with rtl/regs.sv's design settings (kp1 0, ki1 4/256; the
noise settings kept: noise_set 64, noise_hys 8, lag 0 = the window's mean run length), seed 1.
With the DCO's noise removed, lp = 0 and locked, the count read 110 (ff), 114 (ss) and 118 (tt)
of 256 (at tt 112 to 129 over 10 windows), above setpoint minus hysteresis (56), so lp never
stepped to the low-power mode 1: the case's first check fails at every corner. Loaded at lp = 1
the count read 168 (tt) with the DCO's noise as estimated (+noise_high=1.0) and 171 to 180 with
it doubled, and lp stepped to 0 within 3.3 to 4.4 us (passes); back at lp = 0 with twice the noise
it read 212. With the previous settings (kp1 4, ki1 192/256, same parameter files and seed) the case read 47
to 54 without noise and 86 to 95 with it doubled, and passed at every corner.

**Cause:** with the prop unit alone as the tracking step (about 0.35 ps a decision at N = 16) the
noiseless loop's decisions are no longer a regular limit cycle of runs of 3 to 6: the delta-sigma
carry and the FLL's lag break them into a near fair-coin pattern (mean run about 2, so lag 0 uses
lag 1 or 2), and the count sits near N_BASE / 2 whatever the noise. model/loop.py (lag 1) reads
209 and 215 in the two modes at the estimated noise and recommends no setpoint.

**Fix:** the setpoint was set from these counts: noise_set 144 with hysteresis 8 (rtl/regs.sv),
between the noiseless counts (at most 129) and the estimate's (168). The logic then takes the
low-power mode only while the DCO's noise is well below the budget's estimate. With it the case
passed at every corner (logic bench, signoff sim logic: failures 0 of 156 checks a corner). A
setpoint between the estimate and twice it was not taken: those counts lie 3 to 12 apart, inside
one window's spread. The model bench runs the same rule with this setpoint for its stretch row
(self-adjustment against its setpoint); its figure is in the README's results.
