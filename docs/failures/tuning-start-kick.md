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

## Without the hold (tried 2026-12-20, not kept)

The hold is a behavioural source on the FLL's state nodes. Two starts without it were tried, both
with the divider's whole chain loading tspc_div2 (schematic, tuning bench):

1. **The cells' own start-up from .ic (uic), vctrl started above its estimate by the start-up's
   pull**, the pull read from every run (its start less vctrl's mean over 0.2-0.4 ns) and the
   next run's taken as the mean of the runs so far (35 mV first in the low-noise mode, 5 mV in
   the low-power mode). The pull was 21-33 mV at tt 105 C, 60-74 mV at tt -40 C (low-noise
   mode; 8-10 mV low-power), larger the lower vctrl. At tt 105 C every row was met but 12 of the
   16 sweep points drifted by 0.2 to 0.8 % over their windows; at tt -40 C 17 of 19 points
   drifted, by up to -6.1 % (band 0 fine 0), band 1 fine 1023 read 4.335 GHz with its window's
   halves 5.35 % apart, and the band overlap read 2.47 % against the row's 3 % (bands 1 and 2):
   a met row missed. Its start had been within 0.6 mV of the pull read: the pull is not the
   whole transient. 574 and 666 one-core seconds at 105 and -40 C.
2. **A DC operating point from .ic without uic** (vctrl, vs, the ring's phases and the off bits'
   nodes held while it is solved, free from t = 0): gmin and source stepping failed, as before;
   with `.options rshunt=1e10` source stepping converged, and the run showed no pull, but the
   frequency still went from 4.43 to 4.79 GHz within 0.5 ns and fell back over the run, its
   window drifting by -0.47 % (tt -40 C, band 1 fine 1023, preset from the end state of a run
   before): the FLL's switched-capacitor node and vs do not start on their cycle from a DC point,
   and a shunt on every node is not a part of the cells either.

The hold stays, stated in the deck's header as a stimulus of this measurement deck. Not tried
for lack of time: runs long enough for the cells' own start-up at the cold corners (the FLL's
time constant is about 2 ns at tt and ss -40 C), whose cost the bench's record would have to
carry.
