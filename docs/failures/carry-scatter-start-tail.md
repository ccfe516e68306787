# The carry bench's floor read -0.280 MHz at ss: its first step came before the start had settled

**Seen:** `.ci/run` on a clean clone of d3c5738 (2026-12-22, the crossing clk_buf) failed one
item of 60: carry_scatter at ss read -0.2800 MHz against its lone max of 0.25, which signoff
fails when a figure meets it only by being negative. The row had read -0.2301 at ss on the
clk_buf before (the CI run of 2d2ca6f). Every other row was met, and the faults 5 of 5.

**What the run shows** (its carry_record.txt and run (a)'s waves, ss 105 C): run (a), the held
code, read its first step's dip as -3.11 MHz and its second as -0.280 MHz: its 16-period window
frequency rose from 4017.78 MHz at 5.9 ns to 4019.95 at 7.9 ns and 4020.09 at 9.9 ns, then by
about 0.06 MHz a ns to the run's end (and on to 4021.41 MHz at 37.8 ns in a 42 ns copy of the
deck, scratch, schematic). The first step at 10 ns had its before-window (6 to 10 ns) on the
start's tail, so the bench's first step, one of the four aimed at the synchroniser's aperture,
was measured against a baseline still 2 MHz under the settled frequency.

**Fix (kept):** the first step at 12 ns (benches/carry.py T_FIRST_S), so that its before-window
starts at 8 ns, after the start's settling; every later step moves with it and the runs grow by
2 ns. The bench then read scatter_mhz 0.1272 / -0.2414 / 0.0637 and dip_mhz 0.1578 / 0.0072 /
0.1057 MHz at tt / ss / ff, every carry row met (signoff sim, schematic, 2026-12-22; the figures
and costs are in the configuration's comment on the bench).

**Still open:** at ss the held run keeps rising by about 0.06 MHz a ns from 10 ns on, so its
signed floor stays near -0.24 MHz, 0.009 MHz inside the sign's margin. Its cause was not found.
Two scratch runs of that 42 ns deck took part of it away: the off Csw bits' floating nodes
started where their leakage balances (-29.3 mV, as the tuning bench starts them) rose by 0.65
MHz from 7.9 to 21.8 ns against 0.76, and upd toggled every 4 ns with the code held (the logic's
refresh of the code gates, which run (a) does not make) by 1.11 MHz from 7.9 to 37.8 ns against
1.46. Neither was kept: neither took the drift away, and each changes the reference run that
places the step run.
