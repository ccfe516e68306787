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

**Fix (in part):** the loop model and the budget take the DCO's gains (t0, tfine, tprop at the
preset band) from the committed params, the tuning bench's; this bench's own readings go to
param_drift_pct only, which therefore fails at ff on the prop step (142 %) until the readings
agree. Not fixed: the prop reading at ff itself.
