# On ring5 the loop at tt started 1.0 ns off its phase step, and the product went back to ring4

**Seen:** `.ci/run` on a clean clone of 3cefae6 (2026-12-21, from 18:19 UTC; ring5 in place of
ring4, the logic's watchdog on fb, the tuning bench without its hold, the model parameters made
again on ring5). Every row was met at every corner and point but the loop's at tt: the phase step
read 1145.8 ps against the intended 142 (142.57 at ff, 145.06 at ss), the phase error was still
outside the lock window at the end of the 380 ns run, so held_ns read 0 and settle_ns, the static
phase error and the ratio error had no figure (lock_typical, settle_typical, lock_corners,
settle_corners, static_phase, ratio): SIGNOFF FAIL. The spec check took 3305 s, the faults (5 of 5
caught) 1206 s, the whole `.ci/run` 1:17:14 of wall time by GNU time, past the 75 minutes that CI
keeps to (the spec check and the faults 419.2 + 97.4 one-core minutes against 341.8 + 96.3 in the
CI run of 14e63d6: the tuning bench 55.4 against 45.1 with its fine-gain points 12 and 10 ns long,
the loop 89.1 against 73.8, fll 60.4 against 44.7, ripple 54.6 against 45.2 with its tt -40 C
point run through, the model 56.7 against 48.9). So ring5 with these benches also needs its cost
cut before CI keeps to its 75 minutes.

**Cause:** the loop bench places the reference from the feedback edges of its preset-phase run,
which is the loop deck itself with the reference started at 1.014 ns (REF_START_S); the loop run
repeats that start with the reference started later (4.544 ns here). At tt on ring5 the two runs
gave the same first three fb edges (0.0681, 0.4925, 1.1376 / 1.1382 ns), then the fourth at 4.4325
ns in the preset-phase run and at 3.3821 ns in the loop run: 1.05 ns, four DCO periods, apart;
every later edge kept that offset. The logic acts at no edge before 3 ns in either run, and its
wrapper drives the preset codes from time zero, so the runs differ before 3.38 ns only in the
reference's first edge (1.014 ns) and the time steps it brings. The divider is still in its start-
up there (its second interval, 3.29 ns in one run and 2.24 ns in the other, is the irregular one
of cells/divider.sp's start from 0 V), and that start took a different count. On ring4 the same
bench gave the intended step at the three corners (143.46, 144.96 and 142.32 ps at tt, ss and ff
in the CI run of 14e63d6).

**Not fixed in that run.** Two repairs suggest themselves: the preset-phase run's reference started after
the divider's start-up has ended (so that the two runs are the same deck until the divider runs
N), or the divider started from a state of its own by .ic. The first was made on the branch
ring5-watchdog (REF_START_S 6 ns in place of 1, the preset-phase run 27 ns in place of 22):
`signoff sim signoff/oscsampclk.toml loop --corner tt` with it (schematic, 2026-12-21, ring5) read
a step of 143.064 ps, held 312.454 ns, settle 67.546 ns, static phase error 5.0581 ps, ratio error
33.893 ppm and model_agreement 4.064 %, every row met, in 25.4 one-core minutes; ss, ff and the
ripple bench (which takes the same two constants) were not run with it, and the CI run (77
minutes) could not be repeated in the time left. The product went back to the tree of 5e18376
(ring4, whose CI run, that of 14e63d6, passed); ring5, the watchdog, the tuning bench's start and
the parameters made again stood on the branch ring5-watchdog, to be merged with the repair. They
came back into the product without it (commit 2679878: benches/loop.py still starts the reference
at 1 ns and runs the preset-phase run for 22 ns), and that branch, with the repair and its run, is
not in this repository. The product is again that of the CI run of 3cefae6 (the README, a comment
in cells/clk_buf.sp and the failure notes differ), whose loop at tt missed as above.

**Fix (benches/loop.py reference_source, place_reference, check_repeated_start; benches/ripple.py
takes them):** the placement is one stretched reference period, and the preset-phase run's
reference stops where the loop run's stretch begins. In both runs the reference's edges start at
1 ns and come every 4 ns up to edge act - 1 (the logic's first acting edge is edge act = 4); the
preset-phase run has no edge after that, and the loop run's period before edge act is longer by 0
to one feedback period, so that edge comes STEP_PS after a feedback edge. The two decks hold the
same source points up to the loop run's edge act (a piecewise-linear source written point by
point; ngspice sets its breakpoints one point ahead), so they are the same run up to there, the
divider's start-up and its tie included, and the feedback edge that places the reference is the
loop run's own. The bench fails when a feedback edge before the start of the source's edge act
differs by more than 0.1 ps from the preset-phase run's. Why in the bench and not a divider reset
released by the reference: the bench's two runs must be one deck up to the first acting edge
whatever the divider does, and a reset in the product would change every divider figure and need
the cells and their benches again; the product's start from 0 V is the start-up bench's.

Trials on the way (signoff sim, schematic, ring5, 2026-12-21, this machine):
- the preset-phase run's reference running on unstretched: the feedback edges up to its edge act
  were the loop run's to the digit at ff, and the one after it, which placed the reference,
  moved 2.16 ps (the time steps at the reference edge that one run alone had), a step of about
  147 ps; the reference now stops there;
- the check compared the edges up to edge act at the detector: in the ripple bench, whose
  reference is placed 3 ps after the feedback edge, the placing edge comes after the source's
  edge starts (the runs part there) and moved 0.109 ps at tt; the check now stops at the
  source's start.

With the fix, `signoff sim signoff/oscsampclk.toml loop --corner tt,ss,ff -j 3` (schematic,
2026-12-21): the step read 145.061 / 145.056 / 145.071 ps at tt / ss / ff, every feedback edge
before the source's edge act the preset-phase run's to the digit (0.0000 ps); settled 64.547 /
119.871 / 111.729 ns, held 315.453 / 260.129 / 268.271 ns, static phase error 4.6768 / 2.1280 /
9.7815 ps, ratio error 43.520 / 71.899 / 36.789 ppm, model_agreement 3.488 / 11.965 / 8.025 %:
every row met. The loop run took 543.5 / 453.9 / 628.9 s of one core (99 232 / 87 697 / 109 458
time points), the bench's ngspice runs 11.0 / 9.3 / 12.7 one-core minutes on this machine
(model_runs.txt).

**The rest of that run** (its spec/values.csv against the CI run of 14e63d6's, schematic):
range_high 5.2206 GHz at ss -40 C (5.1768), range_low 2.8837 at ff 105 C (2.8857), band_overlap
3.946 % at ss 105 C (least), kdco_spread 18.421 % at ss -40 C (18.539), clock_duty 54.291 % at ff
105 C (54.665), pushing 0.1621 %/% at ss (0.1688) and 0.1872 at ss -40 C (0.1914), fll_bandwidth
44.526 MHz at ss (45.353), jitter_lownoise 3.6731 ps at ss (3.8725; estimates), jitter_lowpower
4.7943 at ss (4.906), model_params 3.6457 % at ff, model_agreement 4.654 % at ss (the tt figure,
2.322 %, from a loop that never settled), the flow's slacks +0.5609 / +0.7364 ns setup and +0.0475
/ +0.0150 ns hold at the slow / fast corner (615 flip-flops with the watchdog), 15 logic cases
with no failure, ripple 14.139 ps at ss, 10.957 at tt -40 C and 63.517 at ss -40 C (the stretch
rows).
