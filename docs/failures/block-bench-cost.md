# Pushing, offset, tuning and divider benches: simulated time that no figure reads

**Seen:** in the CI run of 6fc962f (2026-12-21) these benches took 48.0 (tuning, six points),
33.9 (pushing, seven points), 22.7 (divider, three) and 14.7 (offset, three) one-core minutes,
and the fault fault_circuit 18.9 more (the divider bench on a patched copy at tt, ss and ff).
Their records show where the runs simulate more than their readings use:
- pushing: each supply run lasts 24 ns and is read over 8-24 ns. Over 8-24 ns the two halves of
  the window differ by up to 0.0083 %/% (ff -40 C: 0.1376 and 0.1293); the longer window buys
  less than that scatter.
- offset: every seed's searches run to 0.25 ps (five runs of 30 transients), where the point
  within 0.25 ps is below a tenth of pfd_offset's margin at every corner (0.32 ps at ss, 0.44
  at tt, 0.50 at ff). Every transient also ran half a cycle (0.5 ns) past its last reading of sgn.
- tuning: its runs are read to their last picosecond; the prop unit's decks (four a point, 90 s
  of the 480) feed the record (dco_table.csv's prop-1 rows) and not a row.
- divider: at 5.5 GHz the runs of 5 N + 7 input cycles counted four intervals at every corner
  (three are needed): the last counted fb edge reached its full swing by 4 N + 6.05 input cycles
  (ss, N = 14 and 18; 4 N + 4.79 at 2.7 GHz). The 5 N + 7 is there for every wire load doubled,
  where the start-up edge comes later (docs/failures/divider-start-wires2x.md).

**Cause:** run lengths and resolutions set with room that the records now show is not needed.

**Tried:** each change at every point where the bench runs for a row, against the CI run of
6fc962f (the same benches and cells; "before" is that run's record). The runs "after" are
`signoff sim` of copies of this worktree (2026-12-21, this machine shared with other projects'
runs at a load of 6 to 14 on 8 cores, two ngspice of these at a time): their CPU seconds run
above or below CI's with the load, so the time points (pushing) and the simulated time (offset)
are the measure of the cost, and the saving is CI's CPU seconds in that ratio.

Pushing, T_PUSH_S 24 to 20 ns (the supply runs read over 8-20 ns, 46 whole periods). First read from
CI's own waveforms (the same runs cut at the new end): 8-16, 8-17 and 8-18 ns moved the ff -40 C
figure by 0.64, 1.05 and 1.05 tenths of its margin, 8-19 ns by 0.72, 8-20 and 8-21 ns by at most
0.25 at every point; a window starting before 8 ns moved the ss -40 C figure by 3 to 33 tenths.
Then run at 20 ns (the supply runs' CPU seconds and time points; the figure in %/%, its move and
a tenth of its row's margin):

| bench | point | cpu s before (supply runs) | cpu s after (supply runs) | figure before | figure after |
|---|---|---|---|---|---|
| pushing | tt | 292 (218, 24816 points) | 237 (194, 20742 points) | 0.1371 | 0.1371 (+0.0000; 0.0063) |
| pushing | tt -40 C | 300 (228, 24982 points) | 173 (120, 20882 points) | 0.1536 | 0.1529 (-0.0007; 0.0046) |
| pushing | tt 105 C | 277 (215, 24615 points) | 256 (188, 20548 points) | 0.1257 | 0.1262 (+0.0005; 0.0074) |
| pushing | ss (105 C) | 270 (208, 24383 points) | 158 (112, 20340 points) | 0.1685 | 0.1688 (+0.0003; 0.0032) |
| pushing | ss -40 C | 296 (228, 24732 points) | 218 (164, 20660 points) | 0.1916 | 0.1914 (-0.0002; 0.0008) |
| pushing | ff (-40 C) | 312 (246, 25685 points) | 219 (164, 21425 points) | 0.1334 | 0.1348 (+0.0014; 0.0067) |
| pushing | ff 105 C | 285 (220, 25048 points) | 195 (138, 20948 points) | 0.1195 | 0.1175 (-0.0020; 0.0081) |

The supply runs hold 16.4 to 16.6 % fewer time points at every point; at CI's 1563 s of supply
runs that is 258 s, 4.3 one-core minutes over the seven points. The code runs are unchanged (the same
codes and start states to the digit in every record).

Offset, each seed's searches to SEED_RESOLUTION_PS = 0.5 ps (the seed-free search stays at
0.25 ps, so its points, the meta run and every seed's bracket are CI's), and every transient
stopped at the end of ref's falling edge in its last cycle (4.03 ns in place of 4.5 for a seed's
four cycles). Read first from CI's logs (the first four of its five seed runs are the searches
at 0.5 ps): tt 3.6008, ss 4.7527, ff 2.9928 ps; at 1.0 ps (an end that CI never tested taken
as agreeing with its bracket) tt 3.770, ss 4.963, ff 2.976, half a tenth of the margin at tt and
ss, not tried further. Then run (the ngspice CPU seconds and simulated nanoseconds; 3 sigma in
ps, its move and a tenth of the margin):

| bench | point | cpu s before (simulated) | cpu s after (simulated) | figure before | figure after |
|---|---|---|---|---|---|
| offset | tt | 291 (735.5 ns) | 211 (539.9 ns) | 3.5676 | 3.6008 (+0.0332; 0.443) |
| offset | ss | 280 (762.5 ns) | 175 (560.0 ns) | 4.7912 | 4.7527 (-0.0385; 0.321) |
| offset | ff | 310 (735.5 ns) | 269 (539.9 ns) | 2.9615 | 2.9928 (+0.0313; 0.504) |

The seed-free points and the meta run's decisions read the same to the digit as CI's
(offset_meta.txt differs in pfd_offset_ps and pfd_offset_sigma_ps only: tt 5.8868, ss 5.4668,
ff 5.9044 ps mean against 5.8857, 5.4348, 5.8792), so the shorter transients change nothing
that is read. sigma_vt_mv (15) and samples (30) are the same. 26.6 % less simulated time; at CI's
881 s that is 234 s, 3.9 one-core minutes over the three corners.

Tuning, the prop unit's decks over 16 periods of t_ck (read over the last 12) in place of 32
(the last 24), by hand on CI's 24 decks: 7 to 12 s of CPU a deck against 15 to 29. The shares
moved by 0.00 to 4.0 % (ff -40 C lp 1 fine 1023: 0.01084 against 0.01129 % of Csw). The charges
come from the .meas lines, six digits, so a share of about 1.5e-4 is read to about 2.5 % over 24
periods and 5 % over 12; and benches/tuning_prop.sp is the model bench's deck too. Not kept.
The tuning bench's other runs were left as they are: each is read up to its stop, the sweep's
points still drift by up to 0.62 % over their windows (tuning_points.csv of CI, ff -40 C band 7
fine 1023), so a shorter run reads another frequency, and the 3 ps points keep their step
(docs/failures/tuning-time-step.md).

Divider, every run 4 N + 7 input cycles, and a run that counts fewer than three intervals run
once more for 5 N + 7 (benches/divider.py). A fixed 4 N + 15 at 5.5 GHz (room for the start-up
that docs/failures/divider-start-wires2x.md saw at tt) was read first and not tried: the bench at
5 N + 7 with every wire load doubled (`--at cwire=0.3e-15`, DIVIDER_PARALLEL=1, wrong_ratios 0 at
tt, ss and ff) put the start-up edge at 5.5 GHz 9.9 to 18.1 input cycles after the start and the
last counted edge by 4 N + 18.13 (ss, N = 18), past 4 N + 15; at 2.7 GHz by 4 N + 5.75. CI's
waveforms cut at 4 N + 7 counted three intervals of N at every ratio, frequency and corner, and
wrong_ratios 0 at tt, ss and ff, and 3 on the patched copy at ss (16, 18 and 20 at 2.7 GHz) and
0 at tt and ff, as CI. The doubled-load waveforms cut at 4 N + 7 counted fewer than three
intervals at every 5.5 GHz ratio: there those five run again, and their second runs are the
doubled-load runs of 5 N + 7 above, wrong_ratios 0. Then run (DIVIDER_PARALLEL=1; the ngspice CPU seconds and time points of
the 5.5 GHz runs, the 2.7 GHz runs being the same decks as CI's):

| bench | point | cpu s before (5.5 GHz runs) | cpu s after (5.5 GHz runs) | figure before | figure after |
|---|---|---|---|---|---|
| divider | tt | 454 (248, 38431 points) | 389 (186, 31392 points) | 0 | 0 (every 5.5 GHz run 3 intervals of N, none run again) |
| divider | ss | 367 (190, 32316 points) | 341 (153, 26382 points) | 0 | 0 (the same) |
| divider | ff | 539 (285, 44743 points) | 484 (226, 36568 points) | 0 | 0 (the same) |
| fault_circuit | ss | 361 (185, 32318 points) | 388 (173, 26393 points) | 3 | 3 (16, 18, 20 at 2.7 GHz, counts [8, 16, 8, 16] at 16, as CI) |
| fault_circuit | tt | 440 (229, 38420 points) | 368 (164, 31381 points) | 0 | 0 |
| fault_circuit | ff | 332 (178, 44831 points) | 389 (183, 36639 points) | 0 | 0 |

The 5.5 GHz runs hold 18.3 to 18.4 % fewer time points; at CI's 723 s of them for the bench and
591 s for the fault that is 132 and 108 s, 4.0 one-core minutes. With every wire load doubled
the bench now makes fifteen runs in place of ten: the five short 5.5 GHz runs add about 510
one-core seconds over the three corners (0.82 of those runs' 624 s).

**Kept:** T_PUSH_S = 20 ns (benches/pushing.py); SEED_RESOLUTION_PS = 0.5 and the transients'
stop at the last cycle's ref fall (benches/offset.py); runs of 4 N + 7 with a second run of
5 N + 7 for one that counts too few intervals (benches/divider.py). Tuning unchanged. In all,
about 12.2 one-core minutes less a CI run at CI's seconds: pushing 4.3, offset 3.9, divider 2.2
and fault_circuit 1.8.

## Tuning on ring5: the low-power and prop-unit runs where no parameter reads them (2026-12-21; kept)

**Seen:** the tuning bench's lp 1 points (the 4 GHz band's two ends in the low-power mode, 8.5 ns,
11.05 ns at ss) and its four prop-unit decks give no figure: they are dco_table.csv's lp 1 and
prop-1 rows, which model/make_params.py alone reads. make_params takes the run at the corner's
own temperature where there is one (ss at 105 C, ff at -40 C) and interpolates between the two
temperatures only at tt (25 C, between -40 and 105); yet it parsed the other end's table as well,
so those rows had to be there. At ss -40 C and ff 105 C they were 60.9 and 56.6 of the bench's
227.4 and 199.4 one-core seconds (27 and 28 %; the fine gain's points at 9 ns, TUNING_PARALLEL=1).

**Kept:** benches/tuning.py params_read_here (from the locked limits: the corners' temperatures
and the tuning rows' `at`) leaves the lp 1 points and the prop-unit decks out where make_params
does not read them (ss -40 C, ff 105 C), and model/make_params.py reads a corner's run at its own
temperature alone where there is one (tests/test_make_params.py, tests/test_tuning.py). Run
(signoff sim, schematic, 2026-12-21, one ngspice at a time, TUNING_PARALLEL=1; against the bench
with the fine gain at 9 ns, and against the bench before both cuts, a tenth of each margin of
the latter in brackets):

| point | range_low GHz | range_high GHz | band_overlap % | kdco_spread % | clock_swing % | clock_duty % | time points | CPU s |
|---|---|---|---|---|---|---|---|---|
| ss -40 C | 2.0324 / 2.0325 / 2.0324 (0.097) | 5.2019 / 5.2100 / 5.2222 (0.022) | 4.088 / 4.117 / 4.120 (0.112) | 18.423 / 18.423 / 18.421 (0.158) | 100.898 / 100.817 / 100.924 (1.09) | 52.482 / 52.480 / 52.468 (0.253) | 43364 / 50941 / 54261 | 166.1 / 227.4 / 239.4 |
| ff 105 C | 2.8837 / 2.8834 / 2.8831 (0.0117) | 7.1901 / 7.1935 / 7.1922 (0.219) | 4.020 / 4.012 / 4.004 (0.100) | -17.538 / -17.538 / -17.593 (0.241) | 100.839 / 100.843 / 100.793 (1.08) | 54.290 / 54.294 / 54.293 (0.071) | 34388 / 40244 / 42978 | 147.4 / 199.4 / 203.8 |

Every figure within a tenth of its margin, but range_high at ss -40 C moved by 0.91 of a tenth
(5.2019 against 5.2222 GHz). Its point (band 0 fine 0, a 5.85 ns run) is not settled: the three
runs started it at vctrl 0.41584, 0.41728 and 0.41895 V for a reading at its edges of 0.41647,
0.41659 and 0.41674 V, and read 5.2019, 5.2100 and 5.2222 GHz (drifting +0.134, +0.051 and
-0.017 % over its window): about 6.5 MHz a mV of preset. The cut only moves that preset (the
sweep's presets are learnt from every point run before, the lp 1 points among them); the
figure's own scatter with the preset is that large: the two presets within 0.7 mV of its
settled vctrl (0.63 mV low, 0.69 mV high) read 5.2019 and 5.2100 GHz, the one 2.2 mV high before
both cuts 5.2222. Not repaired here (a longer run of the
range's two end points would settle it). CI's figures with this change (TUNING_PARALLEL=2) were
not run.

At ss -40 C 61.3 and at ff 105 C 52.0 one-core seconds less, 27 and 26 % of the bench there: at
the 55.4 one-core minutes of the CI run of 3cefae6 over six points (about 9.2 a point), about 4.9
one-core minutes. ss -40 C's and ff 105 C's dco_table.csv now hold no lp 1 or prop-1 rows.
