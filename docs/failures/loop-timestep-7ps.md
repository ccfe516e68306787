# A 7 ps largest step in the loop deck saved a tenth of the run and moved the static phase and ratio errors

**Seen:** the loop bench's 400 ns loop run is three quarters of the bench. Its deck (the analog
top with the logic co-simulated) runs at a 5 ps largest step
(docs/failures/xspice-trtol-loop-cost.md). A 7 ps largest step was tried for the preset-phase
and loop runs. They must share one step: the loop run repeats the preset-phase run's start, and
the reference is placed from that run's feedback edges.

**Runs** (schematic, one thread, 2026-12-21, on this machine of eight cores while other runs
shared it).

The preset-phase deck alone, 24 ns, the logic holding the preset (scratch runs). The period is
the ADC clock's over 12-24 ns:

| corner | time points, 5 / 7 ps | one-core s, 5 / 7 ps | period, 5 / 7 ps | feedback edges moved by |
|---|---|---|---|---|
| tt | 6136 / 5231 | 93.2 / 85.2 | 249.9101 / 249.9333 ps (+93 ppm) | up to 2.5 ps |
| ss | 5533 / 4566 | 82.5 / 69.2 | 249.9901 / 249.9929 ps (+11 ppm) | up to 0.9 ps |
| ff | 6695 / 5861 | 90.1 / 103.7 | 250.0139 / 250.0873 ps (+294 ppm) | up to 3.8 ps |

The whole loop bench at tt with 7 ps (`signoff sim ... loop --corner tt`), against the CI run of
3cab047 at 5 ps. A tenth of each margin is in brackets:

| figure | 5 ps (CI) | 7 ps | moved |
|---|---|---|---|
| held_ns | 303.44 | 303.439 | 0 (5.3) |
| settle_ns | 96.56 | 96.561 | 0 (90) |
| step_ps | 143.46 | 142.108 | -1.35 (4.3) |
| static_phase_error_ps | 5.66 | 6.7073 | **+1.05** (0.63) |
| ratio_error_ppm | 83.4 | 49.329 | **-34** (11.7) |
| model_error_pct | 7.092 | 7.703 | +0.61 (within one point) |

The loop run took 90 318 time points and 1365.6 s of one core: 226 points and 3.41 s a simulated
ns. The same bench at 5 ps on this machine, run right after it (its preset-phase run 22 ns long),
gave the CI run's figures to the digit. Its loop run took 104 383 points and 1531.7 s: 261 points
and 3.83 s a ns. So at 7 ps the loop run cost 11 % less, and the whole bench took 29.1 one-core
minutes against 31.8 (30.1 in CI).

**Cause:** the largest step bounds few of the steps. At 7 ps, steps of 7 ps alone would take
143 points a ns, and the run took 226: the truncation error sets most steps. So the time points
fell by 13.5 %, and each point took a little longer (15.1 ms against 14.7 ms).

The step also moved the DCO's period at the preset (93 ppm at tt, 294 ppm at ff) and the
feedback edges (up to 3.8 ps). The held window is the bang-bang loop's limit cycle. The static
phase error is its mean phase error, and the ratio error is its phase difference between the
window's ends over the window. Both follow the cycle's trajectory, which these shifts move: they
moved by more than a tenth of their margins at tt. At ff the DCO's period moved three times as
much, and the loop was not run there at 7 ps.

**Kept:** 5 ps (benches/loop.py TMAX_LOOP_S) for the loop bench and the ripple bench.
- The ripple bench's figure is the ADC clock's edges themselves, whose tenth of margin is 1.5 to
  2.2 ps, against edges that moved by up to 3.8 ps.
- 6 ps was not tried.
