# The noise self-adjustment read the locked limit cycle as noise, then could not see the noise

**Seen (first):** tb/tb.sv case noise_adjust (the real logic around the real-number models, the
hand-written test input tests/cases/params_test.txt as it was then, with jitter_ref_ps 0.12 and
0.25 ps; not measured figures), with the logic's
settings of then: lag 1, setpoint 64, hysteresis 8 of N_BASE = 256. With the DCO's noise removed
the count of equal consecutive decisions was 193 to 200 of 256, so lp never stepped from 0 to the
low-power mode. The locked decisions ran in runs of 3 to 6, e.g.
`11110000001111100001110001111000` (N = 18, kp1 = 4 LSB, ki1 = 192/256 LSB).

**Cause:** the loop's limit cycle is not the alternating one that a lag of 1 assumes: with the
integral step at 0.19 of the proportional step and the FLL's lag of about one reference cycle
(tau = 3.5 ns at 45 MHz) the runs are about L = 4 to 5 long, and a lag-1 count of a run-L pattern
is about (1 - 1/L) * 256 = 190 to 205 whatever the DCO noise. With NOISE_CFG lag = 4 written the
count fell to 38 to 44; lag 2 gave 134 to 145, lag 3 gave 74 to 89.

**Fix:** rtl/noise_adjust.sv now takes the lag from the window's mean run length (NOISE_CFG lag 0,
the reset value). With it the noiseless count is 37 to 42 and lp steps to 1 within 0.06 us of
the first full window.

**Seen (second):** the same case with the DCO's noise raised (the logic of 08:57, gains kp0 48,
ki0 512, gear0 500; test input with jitter_ref_ps 0.12 and 0.25 ps): at 5 to 6 times that noise
the count was 51 to 65 (below setpoint plus hysteresis, 72), so lp stayed at 1; at 7 and 8 times
it reached 73 to 91 and lp stepped to 0 after 5 to 9 us; at 10 times and more the phase stayed
within +-20 ps of the offset but lock_detect claimed no lock within 10 us, and noise_adjust runs
only while locked, so lp stayed at 1.

**Seen (third):** with the generated model/params/tt.txt (jitter_ref_ps 1.07 and 1.28 ps, the noise
budget's estimate) the count, lp loaded at 1, was 78 at the estimated noise and 83 at twice it:
lp stepped to 0 after 2.7 and 3.7 us. At three and five times the estimate no lock was claimed
within 10 us and lp stayed at 1.

**Cause (second and third):** the noise that moves the count past the setpoint is not far from
the noise that breaks lock_detect's good windows (run, balance and wander limits), and the search
waits for a claimed lock. **Fix:** the bench raises the noise to twice the budget's estimate,
inside the range the loop locks in (the case passes at tt); the logic is unchanged. A search that
also ran on a noisy lock would widen that range. At tt the search chooses the low-noise mode at the
estimated noise itself.
