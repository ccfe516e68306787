# The FLL bandwidth moved by 6 % at ss -40 C with a 5 ps largest time step

**Seen:** the fll bench on copies of commit 20c3f66 (`signoff sim`, 2026-12-21), with a 5 ps
largest time step:
- at every point (tt 25 C): the row's figure read 99.50 MHz against 98.64 at 3 ps. The fits of
  single points moved by -34 to +4 %. 3.0 GHz low-noise: 161.8 MHz (first order) against 245.2
  (second order), a change of fit order. 4 GHz low-power: 119.0 against 114.5. The 64-LSB steps
  came out 3 to 4 % larger (3.0 GHz -26.11 against -25.06 MHz, 5.0 GHz -73.28 against -70.94). CPU
  fell from 487 to 366 s (a third fewer time points).
- at the 3.0 and 5.0 GHz points only, the 4 GHz point at 3 ps (its figures go to model/params,
  and the model bench runs the same decks): 44.67 MHz at ss 105 C against 45.35 (a tenth of the
  margin is 1.54), but 50.19 MHz at ss -40 C against 53.38 (a tenth of the margin is 2.34; row
  fll_cold). There the 3.0 GHz low-noise response was run again as unsettled, which it had not
  been at 3 ps, and the bench took 685 s of CPU.

**Cause:** the time step changes the figure itself, not only the phase of the step against the
Csw switching (docs/failures/fll-step-phase.md). The frequencies before the step moved by only
-25 to +155 ppm, which shifts that phase by less than 1 % of a switching period by the step.
The steps' sizes and the responses' shapes moved by several percent. These come from how the
switched-capacitor charge events and the ring's edges fall on the time grid. A change of a few
percent is more than a tenth of the margin at ss and ss -40 C (3.4 and 4.4 % of the figure). No
run at 2 ps was made, so nothing shows how far the 3 ps figure itself lies from a converged one.

**Tried:** 5 ps at every point (tt), then 5 ps at the row's points only (ss 105 and -40 C). A
shorter settling before the step was studied on the kept waves and not run. It moves the step's
phase (docs/failures/fll-step-phase.md). Refits of the tt 3 ps waves with the record after the
step cut from 10 and 12 ns to 7 to 9 ns moved single points by up to 9 % (5.0 GHz low-power
mode: 90.1 MHz at 7 ns against 98.6 at 12 ns), and some failed their checks.

**Kept:** the fll bench as it was, at 3 ps, with its step times and records unchanged.
