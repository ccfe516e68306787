# The DCO's uic start kicked vctrl by 30-40 mV and the FLL took 6 ns to settle

**Seen:** in the first tuning decks (DCO with its loads, tt 25 C, band 2 fine 600, vctrl and vs set
by `.ic` at their settled values, `uic`), vctrl fell from 0.371 V to 0.335 V within 100 ps, the
first periods of p0 were 354, 301, 272 ps against 250 ps settled, the frequency overshot by
+0.36 % at 3.4 ns and read within 0.05 % only after 6 ns. An `.ic` of every node of a settled
run (92 nodes) did not help: at t = 0 the bias nodes read vgn 0.524 V, vgp 0.691 V, vr 0.224 V
against the `.ic` values 0.290, 0.418, 0.580 V.

**Cause:** under `uic` only nodes held by an ideal capacitor keep their `.ic`; the bias nodes sit
on the OSDI devices' own capacitances and start wherever the first time point puts them. The
replica and the 3200-fin detector devices then settle in ~100 ps, and in that time the detector's
NMOS pulls ~1 mA out of the 16 pF on vctrl. A DC operating point with the ring held by `.ic`
(no `uic`) did not converge.

**Fix:** the bench deck (benches/tuning.sp) holds vctrl and vs at their preset through 1 ohm
until 0.3 ns and releases them with a 0.1 ns time constant, gone at 1.5 ns; the preset of vctrl is
its value at the ring's edges (the mean is lower by ~2 mV: the detector's current pulses dip it at
each charge event, and a flat vctrl at the mean ran the ring 2.4 % slow). With a preset within a
few mV the frequency reads within 0.16 % from 2 ns and within 0.05 % from 3-4 ns (tt 25 C).
Holding vs at its mean is itself a small kick at low frequency (its ripple is +-11 mV at
2.4 GHz); holding vctrl only, or longer, or through 20 ohm, was tried and was no better. Below
3.4 GHz and in the low-power mode (half the detector's gm) the FLL rings for longer: those runs
are 7 and 9 ns long, read over their last 3 ns.
