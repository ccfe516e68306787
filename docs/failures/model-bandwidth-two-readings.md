# The bandwidth's margin held under one reading of eq. (34) only, on one seed

**Seen:** the budget (model/budget.py) took Jang et al.'s eq. (34) (Section III) as L(f). The
expression is built from one-sided 4kT/R densities (eq. (19) to (21), Appendix A), so it is the
one-sided S_phi(f), 3 dB above L(f) = S_phi / 2. Taking it as L keeps the jitter on the high side,
but the same coefficient sets the DCO's wander a reference cycle in the loop model, and the
bang-bang bandwidth rises as the wander falls (model/loop.py design(), (D1)). With the wander's
variance halved (the one-sided reading) the low-noise mode's bandwidth on the model's time
series with the committed prop step read 6.01 (tt), 6.13 (ss) and 5.99 (ff) MHz as the mean of
eight seeds, 6.15, 6.26 and 6.25 MHz at the worst seed: over the 6 MHz row. The rows rested on one
seed of 65,536 cycles; eight fixed seeds spread each figure by 4 to 11 % (max less min over the
mean), as much as the corners differ. (`python3 model/loop.py sweep` on model/params tt, ss, ff:
the loop model's estimates, not a simulation of the circuit.)

**Cause:** the prop step (the tracking gain, kp1 = 0) was sized for one reading and one seed.

**Fix:** the model bench reads the bandwidth under both readings (model/budget.py READINGS), each
over eight fixed seeds (model/loop.py BW_SEEDS) with the worst seed against 2-6 MHz as the row
and the spread printed beside it: the specification's rows keep the printed reading, the project's
own rows bw_lownoise_l and bw_lowpower_l (signoff/oscsampclk.toml) hold the one-sided one. The
loop model's sweep of the prop step (model/loop.py design(): 0.85 to 1.00 of the committed step)
puts both readings inside 2-6 MHz at every corner, mode and seed with 12.5 % or more to spare at
0.875 of the committed step: 0.595 MHz at 4 GHz at tt (0.680 now), a capacitor step of about
0.58 fF against 0.66 fF (cells/csw_bank.sp; first order: the step follows the capacitor's).
Until the cell changes, bw_lownoise_l is over 6 MHz at ss (and at the edge at tt and ff): listed
in signoff/pending.
