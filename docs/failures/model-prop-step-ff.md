# At ff the model bench reads the prop step at half the tuning bench's

**Seen:** benches/pll.py at ff (-40 C, 0.735 V, band 4 fine 202 from model/params/ff.txt, the
cell's 0.73 fF prop step): copy b against copy a read 0.0194 +- 0.0010 ps (low-noise) and
0.0241 +- 0.0018 ps (low-power), where the tuning bench read 0.047 and 0.042 ps; at band 3 fine
859 (before the params existed) the low-power mode read -0.018 ps. At tt the same decks read
0.0484 / 0.0522 ps against the tuning bench's 0.047 / 0.047, and the 32-code step agrees within
2 % at both corners. The loop model run on the ff reading gave 1.8 / 1.7 MHz.

**Cause:** not settled. The decks run at ngspice's default reltol with a 3 ps largest step; the
tuning bench found the 1e-4 prop step lost in about 50 ppm of time-step noise at that tolerance
and runs its prop pairs at reltol 1e-4 (benches/tuning.py). At ff the per-period differences of
two copies scatter by +-0.05 ps (+-0.01 at tt), and the reading is biased, not only noisy. A
reltol of 1e-4 here took 3.9 and 4.7 minutes a mode at ff (against 1.2 and 2.2), over the bench's
budget.

Two tt runs of the same decks (band 2, fine 600 and 597) read 0.0484 / 0.0522 ps and then
0.0390 / 0.0349 ps, each with a fitted standard error of 0.0005 to 0.002 ps: the edge residuals
are correlated, so the fit's error understates the reading's by ten times.

**Fix (in part):** the loop model and the budget take the DCO's gains (t0, tfine, tprop at the
preset band) from the committed params, the tuning bench's; param_drift_pct lists this bench's
prop reading beside the params' but does not compare it (the 32-code step, the period, the
divider's delay and the wander agree within 2 % at tt, ss and ff). Not fixed: the prop reading
itself (a reltol of 1e-4 or longer runs would, at 2 to 3 times the bench's cost).
