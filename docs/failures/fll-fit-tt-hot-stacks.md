# On the stacked FLL devices the fll bench's fit at tt 105 C, 3 GHz, low-noise mode leaves 5.1 % of the step: fll_hot not measured

*A trial on bias_r and freq_det that was not landed: its cells, its figures and why it was not landed are in "The FLL's devices as stacks: pushing 0.036 %/% at worst, not landed" (fll-stacks-not-landed.md). The cells of main are the single devices.*

**Seen:** the fll bench at tt 105 C (signoff sim fll --corner tt, 2026-12-22, schematic; bias_r and
freq_det with the detector's and replica's devices as stacks of nfin 12000 over 4000, the Rsw
switches of nfin 4096 / 2048 and the lp inverter of nfin 8) stopped at its 3.0 GHz point: "the fit
leaves 1.467e+06 Hz rms, over 5% of the step (-2.86e+07 Hz)", so the fll_hot row has no figure
at tt. The same bench read bw_mhz 88.195 at tt 25 C (89.766 on the cells before) and 99.141 at
tt -40 C (100.525), 44.054 at ss 105 C (46.729) and 53.587 at ss -40 C (54.765); the cells before
read 94.497 at tt 105 C (the CI run of d73113a).

**What the run shows:** the 4-cycle block means of the low-noise step (band 5 fine 384 -> 448,
3.0697 GHz before the step, the bank's load of the stepped bit at 11.434 ns) fall by 27.1 MHz to
a least of 3.0423 GHz at 15.4 ns and climb back 1.3 MHz by 19.3 ns; the cells before, at band 5
fine 575 -> 639, fell by 26.0 MHz to 2.9903 GHz and climbed back 1.4 MHz. The shapes are alike,
but the undershoot beyond the first-order fit's final value is less than the fit's 3 % that calls
for the second-order fit, the second-order fit does not halve the first-order residual, and the
first-order residual is 5.1 % of the step against the 5 % allowed (benches/fll_fit.py). With the
fit's t0 moved by -0.3 to +0.1 ns the residual stays at 4.5 to 6.9 % of the step, and a scratch call
with the fit's overshoot share at 0 left the same 1.467 MHz. The low-power step of the same run
fits (order 2, 139.08 MHz, zeta 0.709; 133.39 MHz on the cells before).

**Tried:** C1 of 15 pF in place of 16 (a scratch copy of that point's deck, the bench's own fit
called on it): the low-noise fit left 1.562 MHz rms, 5.5 % of the step; the low-power one fitted
(order 2, 148.83 MHz, zeta 0.677). Not kept: not the cause.

**Cause:** not found in the time there was. The response is a step response of the loop with a
slow tail, as on the cells before; which of the fit's branches takes it moves with a share of a
percent of undershoot.

**Fix:** none yet. To try: the fll bench at tt 105 C with the second-order fit forced, to see
whether it reads near the cells before's 94.5 MHz (a reading, not a change of the bench); the
bandwidths at tt 25 C and ss, 2 to 11 % below the cells before's, are the stacks' loss of the
output conductance that was part of the loop's restoring current (freq_det's design history).

## On the crossing clk_buf (2026-12-22, second attempt)

The same stacked cells beside main's crossing clk_buf (`signoff sim fll --corner tt`, schematic):
bw_mhz 84.592 / 93.268 / 83.996 at tt 25 / -40 / 105 C, every fit accepted, against 87.302 /
93.956 / 89.739 on main's single devices (the CI run of d3c5738). The fit at tt 105 C that left
5.1 % of the step on the clk_buf before now passes; why was not looked into.
