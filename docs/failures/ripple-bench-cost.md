# The ripple bench's preset-phase run (17 to 18 % of its CPU): placing the reference inside the ripple run moved the figure at ff 105 C

**Seen:** in the CI run of 6fc962f the ripple bench (benches/ripple.py) took 48.4 one-core
minutes over its seven points. Each point with a figure made two 14 ns preset runs, a 22 ns
preset-phase run (the loop deck with the logic holding the preset, only to learn the feedback
edges that place the reference) and the ripple run of 79 to 81 ns, which repeats the same start
with the reference placed. At tt: 67 + 60 + 85 + 285 s.

**Cause:** the preset-phase run's 20 ns before the first acting edge are simulated twice, once
to read the feedback edges and once in the ripple run.

**Tried** (scratch runs of the ripple deck alone, from the CI run's presets: band, fine and the
`.ic` of vctrl and vs taken from its ripple.sp; schematic, one thread, 2026-12-22, on this machine
of eight cores loaded to 11-13 runs, where CPU seconds differed from CI's by -12 to +9 % for the
same time points; the row's limit 30 ps; a change is kept when every point's figure stays within a tenth of
(30 ps less its CI figure) of that figure).

1. A shorter settling window, read from the CI run's ripple.dat (no run): the 40 ns window
   started 0 to 20 ns after the first acting edge (20 ns today). dj_pp_ps moves by 1.5 to 3 ps
   with the window: at ff 11.91, 13.31 (4 to 12 ns), 9.86 (16 ns); at ff 105 C 16.97 (10 to 16
   ns) against 15.40; at tt 10.94 (0 ns) against 8.12. Only 18 ns kept every point within its
   tenth (2 ns saved). Not kept.
2. Shorter preset runs, read from the CI run's preset .dat files (no run): the frequency read
   over 7-12 ns in place of 7-14 ns kept the fine code at five points, but ss -40 C moved from
   453 to 457 (its preset is still settling there: docs/failures/ripple-dj-supply-pushing.md), and
   6-12 or 6-11 ns moved tt, ss and ff by 1 to 3 LSB. Not kept: a fine code 1 LSB off walks the
   phase at the tracking gains.
3. The reference placed inside the ripple run, one pause: the source gives the four reference
   pulses before the first acting edge from 1 ns (as the preset-phase run had them), the run
   stops at 16.5 ns and again 0.3 ns before the feedback edge that the acting edge is placed
   from (ngspice `stop when time > t`, the control block calling `ripple.py place` on the data so
   far, `load` of its one-point raw file, `alter @vref[pulse]`, `resume`). tt: dj_pp_ps 12.131
   against 8.123 (the ripple run 232.7 one-core s) (outside 2.19), ff 13.334 against 11.41 (outside 1.86;
   245.8 s). The phase error at the
   acting edge read -3.20 and -2.74 ps against CI's -4.85 and -2.30: the detector saw the feedback
   edge before it 3.4 ns after a reference edge, where in CI's ripple run the two came 3 ps apart,
   and its kick moved the feedback. With the bang-bang loop's limit cycle (up to 17 reference
   cycles) longer than the window, a ps at the start moves the figure by several. Not kept.
4. As 3, with the reference edge before the acting edge also placed 3 ps after its feedback edge
   (three pauses: 12.5 ns, then 0.3 ns before each of the two feedback edges), so that the
   detector pairs the last edge before the loop closes as in CI's ripple run:

| point | CI runs (6fc962f) | CI cpu s | CI dj_pp_ps | runs with trial 4 | ripple run, time points CI / now | ripple run cpu s, CI / now | dj_pp_ps now | change | a tenth of the margin |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2 preset, phase, ripple | 497.0 (phase 85.4) | 8.123 | 2 preset, ripple | 21055 / 21076 | 284.9 / 309.7 | 9.886 | +1.76 | 2.19 |
| ss (105 C) | same | 425.9 (73.5) | 15.040 | same | 18407 / 18441 | 237.6 / 232.1 | 15.982 | +0.94 | 1.50 |
| ff (-40 C) | same | 549.7 (97.3) | 11.410 | same | 22811 / 22715 | 318.0 / 345.8 | 13.069 | +1.66 | 1.86 |
| tt 105 C | same | 448.6 (74.8) | 15.310 | same | 19467 / 19498 | 278.0 / 245.9 | 15.464 | +0.15 | 1.47 |
| ss -40 C | same | 461.5 (79.3) | 86.167 | same | 20449 / 20341 | 305.9 / 270.5 | 86.362 | +0.20 | 5.6 (of a margin below 0) |
| ff 105 C | same | 483.7 (81.8) | 15.396 | same | 21028 / 21071 | 307.6 / 278.2 | 13.250 | **-2.15** | 1.46 |
| tt -40 C | 1 preset (the ring latches) | 37.2 | none | same | - | - | none | - | - |

The ripple run holds the same time points as CI's within 0.5 %, so a
point would spare its preset-phase run: 492.1 one-core seconds over the seven points in CI's own
figures (8.2 minutes of 48.4), 73.5 to 97.3 s a point. The predicted feedback edge came 0.18 ps
(tt) and 0.73 ps (ff) from the one the run then gave. The phase error at the acting edge read
-3.22, -3.33, -2.33, -3.09, -3.01 and -3.43 ps at tt, ss, ff, tt 105 C, ss -40 C and ff 105 C
(CI: -4.85, -3.16, -2.30, -2.87, -4.37, -2.12). No cycle slip, cal_fail low, the fine code within
1 LSB of the preset at every point; at ff 105 C the phase error over the window read -19.47 to
-8.28 ps (CI -19.79 to -11.03).

At five points the figure stayed within a tenth of its margin; at ff 105 C it fell by 2.15 ps,
outside its 1.46. The bench's figure depends at this level on the detector's start (the
reference edges before the loop closes: at 1, 5 and 9 ns here, a period apart from 3.59 to
4.40 ns on in CI's ripple run), not only on the loop and the ripple: a start that differs by 1 to 1.3 ps at the
acting edge moved it by 0.2 to 2.2 ps.

**Kept:** nothing; the bench stays as it was (two preset runs, the preset-phase run, the ripple
run). Trial 4 is whole (the control block, its placement functions and their tests, 49 tests of
tests/test_ripple.py passing) but not in the tree. Not tried: a single preset run (idea 3): the
fine code must land on the same LSB as the two-run interpolation at every point, and at tt that
code lies 0.065 LSB from rounding the other way (docs/failures/loop-preset-start.md); the
preset-phase run stopped (`stop when`) at its first feedback edge after 17.0 ns in place of 22 ns,
which leaves the figures to the digit but spares only about 2 ns of 22 (some 8 s a point).
