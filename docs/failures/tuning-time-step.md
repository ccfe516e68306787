# The fine gain against the typical corner moved with a 5 ps time step in its points

**Seen:** the tuning bench at ss -40 C (`signoff sim ... tuning --corner ss --at temp=-40` on a
copy, 2026-12-21), with a 5 ps largest time step at every point except the output clock's, read
kdco_dev_pct 18.260 against 18.539 at 3 ps. That is -0.279 points, where a tenth of the margin is
0.146. Its other figures held: range_high 5.1761 GHz against 5.1787 (a tenth of the margin is
0.0179 GHz).

**Cause:** the fine gain is the period's slope from fine 0 to 1023 of the 4 GHz band, against
the same slope at the typical corner (TT, 0.70 V, 25 C) from the same bench run. Each slope is a
difference of two frequencies about 16 % apart. The time step's error does not move the two
slopes alike at corners whose edges and frequencies differ, so their ratio moves by 0.2 %, and
0.2 % of the ratio is 0.28 points of kdco_dev_pct. The fll bench's 64-LSB steps moved by 3 to
4 % at 5 ps (docs/failures/fll-time-step.md) for the same reason.

**Tried:** every kind of point at 5 ps but the clock (anchor, lp1, typical, sweep).

**Kept:** 5 ps only at the sweep's points other than the 4 GHz band's ends (the kinds "sweep"
and "sweep_slow"), which give the range and the band overlap from their frequencies alone. The 4
GHz band's ends and the typical corner's (the fine gain), the low-power mode's points (model/params)
and the output clock's (duty and swing) keep 3 ps.
