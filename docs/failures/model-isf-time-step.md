# The impulse sensitivity needs reltol 2e-4 and chgtol 1e-18

**Seen:** benches/pll_ring_isf.sp, 20 kicks of 4 aC into p1 at tt: with reltol 1e-4, chgtol 1e-18,
2 ps largest step the kicks' shifts are steady to +-2 fs from edge to edge (peaks +-125 fs), the
ISF's rms 14.5e3 s/C, its mean 3.3e3 s/C, 124 s of one core (24 kicks) or 90 s (20). Default
reltol and chgtol 1e-16 with a 3 ps step ran in 26 s but scattered +-20 fs at the quiet phases
(rms +11 %, mean 5.1e3); reltol 3e-4 and 8 aC kicks drifted by 30 fs over four edges after a kick.

**Cause:** the step control's truncation error is the size of a few-aC kick's effect; only a tight
tolerance holds the two rings' numerical error equal.

**Fix:** reltol 2e-4, chgtol 1e-18, 2 ps: 61 s at tt, rms 14.1e3 s/C, mean 2.2e3 s/C (the mean,
a small difference of large numbers, stays the least certain figure: it sets only the ring's
flicker term, which the FLL high-passes).
