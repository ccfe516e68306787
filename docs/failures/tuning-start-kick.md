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

**Fix (with ring4; the hold was taken out with ring5, below):** the bench deck (benches/tuning.sp)
held vctrl and vs at their preset through 1 ohm until 0.3 ns and released them with a 0.1 ns time
constant, gone at 1.5 ns; the preset of vctrl was its value at the ring's edges (the mean is lower
by ~2 mV: the detector's current pulses dip it at each charge event, and a flat vctrl at the mean
ran the ring 2.4 % slow). With a preset within a few mV the frequency read within 0.16 % from 2 ns
and within 0.05 % from 3-4 ns (tt 25 C). Holding vs at its mean is itself a small kick at low
frequency (its ripple is +-11 mV at 2.4 GHz); holding vctrl only, or longer, or through 20 ohm,
was tried and was no better. Below 3.4 GHz and in the low-power mode (half the detector's gm) the
FLL rings for longer: those runs were 7 and 9 ns long then, read over their last 3 ns.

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

The hold stayed (until ring5, below), stated in the deck's header as a stimulus of this
measurement deck. Not tried for lack of time: runs long enough for the cells' own start-up at the
cold corners (the FLL's time constant is about 2 ns at tt and ss -40 C), whose cost the bench's
record would have to carry.

## Without the hold, ring5 (2026-12-21; the hold removed, not restored)

With ring5 (no stable DC state) the hold was taken out of benches/tuning.sp: every run starts from
the cells' own start-up, vctrl and vs preset by `.ic`, the ring's ten phases in one static
pattern, `uic`. The same ring with the hold (a copy of the commit before, the same cells) gave
the reference figures.

**Seen (signoff sim, schematic, 2026-12-21), without the hold against with it:**
- tt 105 C: range_low 2.47 against 2.4546 GHz (+0.6 %), range_high 5.92 against 6.1101 GHz
  (-3.1 %), band_overlap 4.008 against 4.049 %, kdco_spread -3.065 against -3.12 %, clock_swing
  100.627 against 100.563 %, clock_duty 53.114 against 53.05 %; 21 points named as not settled
  (up to +3.00 %, band 1 fine 1023) against 8 (up to +0.66 %).
- ss -40 C: range_low 2.0221 against 2.0358 GHz (-0.7 %), range_high 5.3421 against 5.209 GHz
  (+2.6 %), band_overlap 4.02 against 4.121 %, kdco_spread 22.246 against 18.523 % (the row's
  limit is 20: a met row missed), clock_swing 100.814 against 100.818 %, clock_duty 52.429
  against 52.474 %; 17 points not settled (up to -2.47 %), the typical corner's two points of
  the fine gain among them (-0.34 and -0.43 %, after their second run).
- ff 105 C: range_low 2.8918 against 2.8839 GHz (+0.3 %), range_high 7.0159 against 7.1859 GHz
  (-2.4 %), band_overlap 3.994 against 4.024 %, kdco_spread -16.822 against -18.192 %,
  clock_swing 100.927 against 100.881 %, clock_duty 54.345 against 54.305 %; 17 points not
  settled (up to +1.95 %).

**Cause (two of those decks run again for 14 ns, scratch, schematic, 2026-12-21):** the start
itself, not the ring. In the first 0.2 ns the bias and the detector's large devices settle and
pull vctrl down by 36-40 mV (from its preset 0.3806 to 0.3447 V at the typical corner's band 2
fine 0; from 0.4164 to 0.3762 V at ss -40 C band 1 fine 0), as with ring4. The FLL answers with
an overshoot (0.3757 V at 3 ns against 0.3737-0.3747 V settled; 0.4108 against 0.4038 V at
ss -40 C) and a tail of about 1.5-2 ns. The frequency over 1 ns windows:
- typical, band 2 fine 0: 4.5198 GHz at 3-4 ns, 4.4914 at 5-6, 4.4854 at 7-8, 4.4851 at 13-14;
  the bench's 5.5 ns run reads 4.5105 GHz over 3.5-5.5 ns, 0.57 % above the settled frequency;
- ss -40 C, band 1 fine 0 (the 4 GHz band's end): 4.843 GHz at 2-3 ns, 4.743 at 3-4, 4.505 at
  5-6, 4.428 at 7-8, 4.412 at 10-11, 4.4116 at 12-13; the bench's 9.1 ns run reads 4.4317 GHz
  over 6.1-9.1 ns, 0.45 % above.
The runs' lengths (benches/tuning.py RUN_S: 4.5 to 8.5 ns, 1.3 times at ss) were set for the held
start, which reads within 0.16 % from 2 ns. A second run "from its own end state" starts with the
same kick, so it does not help. The fine gain is a difference of two periods about 16 % apart: a
0.4-0.6 % error at each end moves kdco_dev_pct by points.

**Kept:** the fine gain's four points (the 4 GHz band's two ends and the typical corner's two) run
12 and 10 ns in place of 7 and 5.5 ns (benches/tuning.py RUN_S; 15.6 ns at ss), so that their
windows start after the tail. At ss -40 C (signoff sim, schematic, 2026-12-21, one ngspice at a
time) kdco_spread read 18.376 % against 18.523 % with the hold (and 18.539 % in the CI run of
14e63d6 on ring4), the other figures as without the hold (range_low 2.0234, range_high 5.3483 GHz,
band_overlap 3.924 %, clock_swing 100.825 %, clock_duty 52.422 %), 703 one-core seconds against
552 with the hold. With the sweep still at 4.5 and 6 ns, tt -40 C read band_overlap 2.631 %
against the row's 3 % (a met row missed; 16 sweep points drifting by up to -4.16 %), range_high
6.203 GHz, 617 one-core seconds. So the sweep's points ran 9 and 10.5 ns too (11.7 and 13.65 ns at
ss; back at 4.5 and 6 ns once the bias started at its operating point, below): at tt -40 C
band_overlap 4.096 %, range_low 2.3699 GHz, range_high 6.0785 GHz (6.0747 in the CI run of 14e63d6
on ring4, with the hold), kdco_spread 1.642 %, clock_swing 101.178 %, clock_duty 52.183 %, only
the two output-clock points (3.0 and 5.0 GHz, 4.5 ns runs) still named as drifting (-3.56 and
-1.97 %), 735 one-core seconds (signoff sim, schematic, 2026-12-21). The output clock's runs were
not lengthened here. A start whose bias begins at its operating point would spare the longer runs;
an `.ic` of every node did not hold it under `uic` (above). The hold is not restored.

## The bias started at its operating point (2026-12-21; kept)

**Cause of the kick (scratch decks of benches/tuning.sp, ss -40 C, band 1 fine 0, vctrl preset
0.4164 V, vs 0.1014 V, 0.4 ns, schematic, 2026-12-21):** under `uic` ngspice starts every
capacitor, the devices' own too, from the `.ic` voltages and 0 V elsewhere, the supply nodes
included. So the run began unpowered and unbiased: the code lines behind the logic's 1 kohm
started at 0 V and charged into the bias cell's large gates (en 0.08 V at the first point, 0.55 V
at 19 ps, 0.69 V at 100 ps; lp, meant at 0 V, lifted to 0.41 V by the supply's step and back to
0.03 V only at 200 ps), and bias_r's lp inverter (nfin 2 into about 1400 fins of gate) had lpb at
0.44 V at 400 ps against 0.665 V. The bias came up in the wrong mode: vsw rose to 0.216 V and vgn
to 0.370 V at 100 ps against 0.096 and 0.286 V at its operating point, the detector's NMOS drew
vctrl down to 0.4037 V at 100 ps and 0.3772 V at 200 ps (-39 mV), and vs rose from 0.111 to
0.133 V. The `.ic` of every node tried earlier named neither the code lines nor the supplies.

**What each part of the start's `.ic` did (the same deck, vctrl's lowest in the first ns):** none
0.3772 V (-39 mV); the supply nodes only 0.3977 V at 200 ps (-19 mV); the code lines and the
nodes of bias_r and freq_det at their operating point without the supplies 0.4085 V (-8 mV);
all three 0.4117 V (-4.7 mV), back at 0.4173 V by 0.4 ns. vs starts at 0.64 x its `.ic` +
0.36 x 0.13 V whatever the `.ic` (freq_det's CLb keeps its own ic): 0.111 V for 0.1014 V. With
vs's `.ic` set below its preset by that share (0.0813 V for 0.0988 V, which started at 0.0981 V)
and vctrl at 0.4045 V, the frequency over 1 ns windows read 4.031, 4.371, 4.409, 4.419, 4.417,
4.415 GHz (settled 4.4116 GHz, above); the same presets without the supply, code and bias
lines 2.153, 3.525, 4.414, 4.587, 4.555, 4.488 GHz.

**Kept:** benches/tuning.py runs a DC operating point of bias_r and freq_det in both modes at
the corner and temperature (vctrl and vs held by sources, the ring and the bank left out;
bias_points) and starts every run with one `.ic` line of the supplies at vdd, every code line
(driver and line) at its level, the bank's lp inverter, and the 14 nodes of bias_r and freq_det
at their operating point in the run's mode (start_ic); vs's `.ic` comes from vs_ic. No source,
no hold: initial conditions only.

**Run lengths (signoff sim, schematic, 2026-12-21, two ngspice at a time; against the long runs
of the section above, a tenth of each row's margin in brackets):**
1. Every run back at the held start's lengths (the fine gain's points 7 and 5.5 ns, the sweep's
   4.5 and 6 ns, 1.3 times at ss; not kept):
   - tt -40 C: range_low 2.3697 against 2.3699 GHz (0.063), range_high 6.0658 against 6.0785
     (0.108), band_overlap 4.135 against 4.096 % (0.110), kdco_spread 1.091 against 1.642 %
     (1.84), clock_swing 101.203 against 101.18 % (1.12), clock_duty 52.143 against 52.18 %
     (0.28); two points named as drifting (-0.37 % lp 1 band 2 fine 1023, -0.35 % band 0 fine
     1023); the output clock's two points drifting by -0.15 and +0.01 % over their windows
     (-3.56 and -1.97 % in the long runs, whose clock runs were these lengths too); 519
     one-core seconds.
   - ss -40 C: 2.0324 against 2.0346 GHz (0.097), 5.2239 against 5.2247 (0.022), 4.091 against
     4.089 % (0.109), 18.341 against 18.376 % (0.162), 100.862 against 100.75 % (1.08), 52.456
     against 52.54 % (0.25); no point drifting by more than 0.2 %; 605 one-core seconds.
   - ff 105 C: 2.8845 against 2.8826 GHz (0.012), 7.1923 against 7.2067 (0.221), 3.994 against
     4.019 % (0.102), kdco_spread -18.132 against -17.533 % (0.247: outside), 100.857 against
     100.84 % (1.08), 54.292 against 54.308 % (0.069); 515 one-core seconds.
   The corner's 4 GHz points were settled at 7 ns (ff 105 C: 4.226664 and 3.654807 GHz against
   4.226976 and 3.654652 at 12 ns), but the typical corner's two at 5.5 ns read 4.486164 and
   3.729596 GHz against 4.484905 and 3.732352 at 10 ns (+0.03 and -0.07 %, inside SETTLE_TOL),
   and the fine gain, a difference of two periods, moved by 0.47 to 0.69 points at the three
   points (each corner's own gain against the 10 ns typical: 1.678, 19.027, -17.658 %).
2. **Kept:** the sweep's points at 4.5 and 6 ns, the fine gain's four points at 12 and 10 ns:
   - ff 105 C: range_low 2.8837 GHz, range_high 7.1938 GHz, band_overlap 4.004 %, kdco_spread
     -17.593 % (0.060 from the long runs'), clock_swing 100.860 %, clock_duty 54.291 %; 592
     one-core seconds (9.9 minutes against 12.2).
   - ss -40 C: range_low 2.0325 GHz (0.0021 from the long runs'), range_high 5.2206 GHz (0.0041),
     band_overlap 4.090 %, kdco_spread 18.421 % (0.045), clock_swing 100.828 %, clock_duty
     52.468 % (0.072); no point named as drifting; 681 one-core seconds (11.4 minutes against
     14.9).
   - tt -40 C not run with these lengths (its sweep and clock figures are those of 1., where
     they ran at these lengths; its fine gain has the widest margin of the three, a tenth 1.84).

## The fine gain's points cut to 9 ns (2026-12-21; kept)

**Asked:** the fine gain's four points (the corner's 4 GHz band at fine 0 and 1023, kind
"anchor"; the typical corner's band 2 at fine 0 and 1023, kind "typical") ran 12 and 10 ns
(15.6 ns for the anchors at ss), lengthened while the start kicked vctrl. With the start powered
and biased by `.ic` (the section above), do shorter runs give the same figures?

**How:** the four runs at each of the six points that CI runs (tt, ss and ff at -40 and 105 C) at
12 and 10 ns, their waveforms kept (a copy of the bench in a scratch folder, its first step
only: signoff sim, schematic, 2026-12-21, one ngspice at a time), then read as the bench reads
them (benches/tuning.py settled_frequency over the last 3 ns of an anchor and the last 2 ns of a
typical run) with the run cut at each shorter length. A run stopped earlier is the longer run's
first part: the cut waves gave the figures of the runs of section 1 above at 7 and 5.5 ns to the
last digit (kdco_spread 1.091, 18.341 and -18.132 % at tt -40, ss -40 and ff 105 C), and the
typical points at 5.5 ns 4.486164 and 3.729596 GHz, as those runs read.

**kdco_dev_pct's move** from its 12/10 ns figure, by anchor/typical length in ns (a tenth of the
row's margin in the second column; "u": a window not settled, which would run again):

| point | 12/10 ns | tenth | 7/5.5 | 7/10 | 12/5.5 | 8/9 | 8.5/9 | **9/9** | 9/8 | 10/10 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt -40 C | 1.827 | 1.817 | -0.735 | -0.149 | -0.587 | -0.117 | -0.098 | **-0.086** | -0.164 | -0.072 |
| tt 105 C | -2.585 | 1.741 | -0.351 | +0.212 | -0.561 | +0.033 | -0.002 | **-0.029** | -0.104 | -0.008 |
| ss -40 C | 18.421 | 0.158 | -0.080 | +0.606 | -0.682 | +0.158 | +0.037 | **+0.002** | -0.089 | +0.007 |
| ss 105 C | 13.090 | 0.691 | -0.484 | +0.169 | -0.652 | +0.104 | +0.078 | **+0.058** | -0.029 | +0.000 |
| ff -40 C | -13.486 | 0.651 | -0.431 | +0.068 | -0.499 | -0.086 | -0.135 | **-0.135** | -0.201 | -0.020 |
| ff 105 C | -17.593 | 0.241 | -0.539 | -0.065 | -0.475 | +0.003 | +0.032 | **+0.055** | -0.008 | +0.087 |

No window was unsettled at any of these lengths. So the old lengths (7 and 5.5 ns) do not give
the same figures, and chiefly for the typical points: at 5.5 ns they still read +0.028 and
-0.074 % off their 10 ns frequencies, which alone moves the fine gain by 0.5 to 0.7 points at
every corner; the anchors at 7 ns move it by up to 0.61 (ss -40 C, 7/10 ns). The typical band 2
fine 1023 still rises by 1.1e-4 of its frequency from 8 to 9 ns and by 1.2e-5 from 9 to 10 ns.
An anchor at 8 ns moves ss -40 C by +0.158 against a tenth of 0.158 (not kept).

**Kept:** 9 ns for both kinds (11.7 ns for the anchors at ss; benches/tuning.py RUN_S). The
bench then run through at the worst points of its rows, and the bench as committed before at the
same points (signoff sim, schematic, 2026-12-21, one ngspice at a time, TUNING_PARALLEL=1, the
machine shared with other runs), after against before (a tenth of each row's margin in brackets):

| point | range_low GHz | range_high GHz | band_overlap % | kdco_spread % | clock_swing % | clock_duty % | time points | CPU s |
|---|---|---|---|---|---|---|---|---|
| ss -40 C | 2.0325 / 2.0324 (0.097) | 5.2100 / 5.2222 (0.022) | 4.117 / 4.120 (0.112) | 18.423 / 18.421 (0.158) | 100.817 / 100.924 (1.09) | 52.480 / 52.468 (0.253) | 50941 / 54261 | 227.4 / 239.4 |
| ss 105 C | 2.1034 / 2.1035 (0.090) | 5.2558 / 5.2667 (0.027) | 3.982 / 3.962 (0.096) | 13.149 / 13.090 (0.691) | 98.990 / 98.993 (0.90) | 52.953 / 52.941 (0.206) | 49003 / 52261 | 208.9 / 236.0 |
| ff 105 C | 2.8834 / 2.8831 (0.0117) | 7.1935 / 7.1922 (0.219) | 4.012 / 4.004 (0.100) | -17.538 / -17.593 (0.241) | 100.843 / 100.793 (1.08) | 54.294 / 54.293 (0.071) | 40244 / 42978 | 199.4 / 203.8 |

With this cut and the next (no low-power or prop-unit runs at ss -40 and ff 105 C; tt -40 C
keeps them), at tt -40 C against the bench before (the same conditions): range_low 2.3699 against
2.3696 GHz (0.063), range_high 6.0706 against 6.0670 (0.107), band_overlap 4.107 against 4.126 %
(0.113), kdco_spread 1.741 against 1.827 % (1.82), clock_swing 101.220 against 101.106 % (1.11),
clock_duty 52.141 against 52.148 % (0.285); 41416 time points against 44052, 205.8 one-core
seconds against 220.6; the sweep's points named as drifting were those of the bench before
(band 0 fine 1023 -0.28 against -0.41 %, lp 1 band 2 fine 1023 -0.37 against -0.41 %) and band 4
fine 1023 (-0.21 %).

Every figure within a tenth of its margin; the largest share of a tenth is range_high's (0.55 at
ss -40 C, 0.41 at ss 105 C), and no point was named as drifting or run again. The sweep's and the
clock's figures move though their runs are as before: each sweep point starts from the estimate
learnt from the points before it (the anchors first), and a 4.5 or 6 ns sweep run still drifts
by up to a few tenths of a percent over its window, so a preset a fraction of a mV away reads
another frequency. For the same reason the figures at TUNING_PARALLEL=2 (CI's: the sweep's
presets learnt two points at a time) differ from these by as much again (ss -40 C before:
range_high 5.2206, band_overlap 4.090, clock_swing 100.828 % at 2 against 5.2222, 4.120 and
100.924 at 1); the fine gain's four points are the same decks at either setting. CI's own
figures with this change were not run.

Over the six points the four runs hold 17744 time points fewer (2766, 2732, 3331, 3324, 2821
and 2770 at tt -40, tt 105, ss -40, ss 105, ff -40 and ff 105 C, from their waves; the bench run
through held 3320, 3258 and 2734 fewer at ss -40, ss 105 and ff 105 C), about 6 % of the bench's
time points; at that share of the 55.4 one-core minutes of the CI run of 3cefae6, about 3.4
one-core minutes.
