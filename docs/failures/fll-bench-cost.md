# The fll bench's runs made twice or thrown away: 10 of its 68 one-core minutes

**Seen:** in the CI run of 6fc962f the fll bench took 4060 one-core seconds (67.7 minutes) over
its seven points, and 833 s of it were runs made twice or thrown away (fll_runs.txt,
fll_record.txt of each point):
- tt 105 and ff 105 C: the 4 GHz point ran twice (146 and 123 s): the design's code (band 2 fine
  568, band 4 fine 189) read 4.0822 and 4.1097 GHz, over F_TOL = 2 %.
- ss -40 C: the low-noise run drifted before its step at 4.0, 3.0 and 5.0 GHz alike (by -8.9,
  +3.7 and -24.3 MHz against steps of -58, -28 and -104 MHz), and each was run again with 6 ns
  more before the step and 20 ns after it (89, 114, 109 s).
- ss 105 C: both runs of the 5 GHz point were unsettled before the step (147 s) and were run
  again (252 s).
Besides, at the four points off a corner's own temperature (tt -40, ss -40, tt 105, ff 105 C) the
4 GHz low-power run's 12 ns after its step served only fll_bw.txt, which model/make_params.py
reads from the corner's own folder alone (tt 25, ss 105, ff -40 C).

**Cause:** dco_closed.predicted_code ignores temperature, and the ring runs faster hot at a given
code (band 2 fine 568: 3.9963, 4.0305, 4.0822 GHz at tt -40, 25, 105 C). A mode that the fit found
drifting before its step at one point was run at the next point with the same settling again.

**Tried** (figures of the CI run of 6fc962f and of its waves refitted, cut to a shorter record
where a run would stop earlier: a run stopped earlier is the longer run's first part, as the runs
below showed; the runs: `signoff sim signoff/oscsampclk.toml fll --corner ss,tt --at temp=-40 -j 2`
and `--corner tt,ff --at temp=105 -j 2` on this change, 2026-12-21, the machine shared with
other runs):

1. The first 4 GHz code shifted above 25 C by process (benches/fll.py first_code): the shift at
   105 C is the bench's own correction there (84.6 LSB at tt, 155.9 at ff), none at or below 25 C
   and none at ss (4.066 GHz at 105 C, inside F_TOL). Each 105 C point now runs once what its
   correction ran. pushing and tuning keep predicted_code; the model and loop benches' 4 GHz step
   (benches/pll.py fll_bandwidth_own) takes first_code, which is predicted_code at tt 25, ss 105
   and ff -40 C, where they run. Kept.
2. A retry of a response unsettled before its step with the usual record after it (10 and 12 ns)
   in place of 20 ns: at ss 105 C the 5 GHz low-power retry cut to 12 ns after the step failed the
   tail check (the last quarter 4.6 MHz from the fitted final value, over 5 % of the 75 MHz
   step), so the bench would fail there; cut to 14, 16, 18 ns it read 45.5, 46.7, 45.4 MHz against
   45.35. The low-noise mode alone: 66.9 MHz against 68.1 at ss 105 C 5 GHz, but at ss -40 C the
   4 GHz retry's step read from 10 ns puts 3 GHz at fine 658 in place of 661, so every later deck
   there changes. About 55 s. Not kept.
3. A mode found drifting before its step settles RETRY_MORE_S longer from the start at the later
   points, with the usual record after the step (ss -40 C: the 3.0 and 5.0 GHz low-noise runs of
   26 ns in place of 20 ns and a 36 ns rerun). Their bandwidths read 172.34 and 84.76 MHz against
   175.43 and 88.23 (the record after the step 10 ns in place of 20); the row's figure is the
   5 GHz low-power run's, unchanged. Kept.
4. The 4 GHz low-power run stopped at its step off the corner's own temperature: vs and the block
   currents come from before the step, unchanged. fll_bw.txt there holds lp0 alone. Kept.
5. Shorter records after the step at 3.0 and 5.0 GHz: low-noise 8 ns left the row's figure as it
   was at every point (about 87 s) but moved the low-noise figures (ff 5 GHz 337.2 to 240.9 MHz, a
   change of fit order), and 7 ns failed at ff 3 GHz; low-power 11 ns moved the row's figure by
   -0.25 (tt) to -2.1 MHz (tt 105 C) (about 45 s), and 10.5 ns failed the tail check at ss -40 C
   5 GHz, 10 ns at ss 3 GHz. Each would leave a fit within a nanosecond of a rerun. Not kept.
6. A shorter record after the 4 GHz low-noise step off the corner's own temperature: its step
   sets the period per LSB that places 3 GHz, and 6 to 8 ns moved that code (tt -40 C fine 384 to
   319, tt 105 C 555 to 532-544). Not kept.

| point | runs (decks) CI -> now | CPU s CI -> now (at CI's s a time point) | bw_mhz CI -> now |
|---|---|---|---|
| tt | 6 (3) -> the same decks | 454.3 -> 454.3 | 98.643 -> 98.643 |
| ss | 10 (4) -> the same decks | 648.9 -> 648.9 | 45.353 -> 45.353 |
| ff | 6 (3) -> the same decks | 512.0 -> 512.0 | 154.423 -> 154.423 |
| tt -40 C | 6 (3) -> 6 (3) | 471.1 -> 418.3 (430.7) | 100.847 -> 100.847 |
| ss -40 C | 9 (6) -> 7 (4) | 775.7 -> 537.2 (545.9) | 53.379 -> 53.379 |
| tt 105 C | 8 (4) -> 6 (3) | 599.4 -> 347.8 (416.4) | 87.926 -> 87.926 |
| ff 105 C | 8 (4) -> 6 (3) | 598.8 -> 374.4 (436.2) | 101.524 -> 101.524 |
| all | 53 (26) -> 47 (23) | 4060.2 -> 3444.4 at CI's rates | |

At the four points that changed, 1677.7 s were measured against the CI's 2445.0 (767 s less; the
machine was less loaded than in CI). The records (fll_record.txt, block_currents.txt) of those
points are the CI's but for the lines named above. The decks of tt, ss and ff are the CI's, run for run (the bench replayed on the CI run's waves
asked for no other run), so they were not run again. Measured CPU moves by up to 10 % with the
machine's load (the same tt -40 C 5 GHz deck took 155.6 s here against 173.9 in CI); the
figures at the CI's rate of CPU a time point compare the work.

**Kept:** 1, 3 and 4: 616 s (10.3 one-core minutes) less at the CI's rates, every point's
bw_mhz as in CI. What is left of the 833 s can't be known before a run: the 5 GHz point at
ss 105 C and the 4 GHz low-noise run at ss -40 C are the first of their kind to drift (the 4 and
3 GHz points at ss 105 C drifted by at most 0.05 of their steps; ff 3 GHz by 0.07 without a
rerun), and the other cuts above move a figure or leave a fit at the edge of its checks.

## On ring5 (2026-12-21): the reruns known before a run, run at once

**Seen:** the fll bench as committed (ring5, the code's temperature term of ring4) at the seven
points that CI runs (`signoff sim signoff/oscsampclk.toml fll --corner tt` and the same for ss
and ff, each running that corner's own temperature and its project rows' ends; schematic,
2026-12-21, one ngspice at a time, the machine shared with other runs; fll_record.txt and
fll_runs.txt of each point). No point ran its 4 GHz code twice: the first run read 3.99865 GHz at
tt -40 C, 4.03300 at tt, 4.02415 at tt 105 C, 4.07247 at ss (105 C), 4.01583 at ff (-40 C) and
4.02864 at ff 105 C, inside F_TOL (2 %), and at ss -40 C 4.00125 GHz in the low-noise run
that the bench kept (its rerun; F_TOL is judged on that run). The reruns were of responses not settled:

| point | decks (runs) | rerun | time points | CPU s | bw_mhz |
|---|---|---|---|---|---|
| tt -40 C | 3 (6) | none | 46193 | 170.7 | 97.389 |
| tt | 3 (6) | none | 49875 | 180.4 | 100.876 |
| tt 105 C | 3 (6) | none | 45335 | 157.7 | 83.627 |
| ss (105 C) | 4 (8) | 5 GHz, both modes (lp 0: the step within ten times the scatter before it; lp 1: a drift of 12.9 MHz before a step of -80 MHz) | 75394 | 260.6 | 44.526 |
| ss -40 C | 5 (8) | 4 GHz lp 0 (a drift of -8.1 MHz before a step of -57 MHz), 5 GHz lp 1 (settling time 4.63 ns against 12 ns after the step) | 76370 | 279.3 | 57.936 |
| ff (-40 C) | 3 (6) | none | 51530 | 197.7 | 157.547 |
| ff 105 C | 3 (6) | none | 45948 | 163.4 | 102.598 |
| all | 24 (46) | | 390645 | 1409.8 | |

The two ss points are those that ring4 reran (above; the 5 GHz low-power run at ss -40 C is new
on ring5). A rerun is the same deck with RETRY_MORE_S more settling and T_AFTER_RETRY_S after the
step, from the same start: what the first run adds is thrown away.

**Kept:** benches/fll.py RERUN_AT_ONCE names those responses by process, temperature and target,
and each runs at once as its rerun would (in the same deck as the point's other mode); a mode
that was not settled when stepped still counts so for the later points (ss -40 C: 3.0 and 5.0 GHz
low-noise runs settle 6 ns longer, as before). Run again at ss and ss -40 C (signoff sim, the same
day, the same machine): every fit line of fll_record.txt, block_currents.txt and fll_bw.txt the
same to the last digit as the bench's before (bw_mhz 44.526 and 57.936), the decks' time points
those of the reruns (26514 at ss 5 GHz; 17926 at ss -40 C 4 GHz, the rerun's lp 0 run and the
first run's lp 1 run to its step in one deck; 23384 at 5 GHz); ss 59012 time points against
75394 (215.6 against 260.6 CPU s), ss -40 C 59810 against 76370 (215.8 against 279.3). 32942 time
points fewer, 8.4 % of the bench's over the seven points: about 5.1 of the 60.4 one-core minutes
of the CI run of 3cefae6 at its rates. A response that the table does not name and that does not
settle is still run again, as before.

**The code's temperature term refitted on ring5** (CODE_SHIFT_105_LSB, from the same runs; the
bench's own correction from the first run at 105 C: its frequency and its step's period per LSB):
tt 87.8 LSB in place of ring4's 84.6 (band 2 fine 653 read 4.02415 GHz with a step of -44.215 MHz:
correction at code 2035.78 against the line's 1948.0, fine 656), ff 147.4 in place of 155.9 (band
4 fine 319 read 4.02864 GHz with a step of -36.943 MHz: correction at 3064.51 against 2917.09,
which the step's bit places at fine 319 again, the deck that ran). With ring4's shifts no point
ran twice; the refit moves tt 105 C by three LSB. Run at tt 105 C (signoff sim, the same day):
band 2 fine 656 read 4.02193 GHz (inside F_TOL, no rerun), bw_mhz 83.446 against 83.627 (a tenth
of the row's margin is 5.4 MHz), the 3.0 and 5.0 GHz codes fine 573 and band 1 fine 160 (565 and
161), 45371 time points against 45335 and 162.2 one-core seconds against 157.7: no time saved,
the table now the bench's own correction on these cells. ff 105 C runs the deck it ran (not run
again).
