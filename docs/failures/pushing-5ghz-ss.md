# Supply pushing at 5 GHz at ss read 0.24 %/% on the single FLL devices; the bench had read 4 GHz alone

**Seen:** the specification's pushing row names no frequency, so it holds over the output's range,
3.0 to 5.0 GHz. benches/pushing.py read 4 GHz alone. Made to read 3.0, 4.0 and 5.0 GHz (the
figure the worst of them), on the cells of dd5f432 (single 20 nm detector and replica devices,
nfin 3200; `signoff sim pushing --corner ss --at temp=-40,105`, schematic, 2026-12-23), it read:

| point | 3.0 GHz | 4.0 GHz | 5.0 GHz | row |
|---|---|---|---|---|
| ss 105 C | 0.1269 | 0.1652 | 0.2378 | pushing (0.2): missed |
| ss -40 C | 0.1689 | 0.1836 | 0.2143 | pushing_cold (0.2): missed |

(%/%; 5.0 GHz read over 20-32 ns of 32 ns runs at a 2.4 ps largest step, the others over
8-20 ns of 20 ns runs at 3 ps.) At 4 GHz the figures are the CI run of 082dfdd's to the digit.

**The bench's own slip at 5 GHz, found on the way:** read over 8-20 ns of 20 ns runs, as at
4 GHz, the 5 GHz figure at ss 105 C was 0.2603 on those cells and 0.1568 on the repaired ones;
read over 20-32 ns of 32 ns runs, 0.2378 and 0.1317. At ss the FLL is slowest at 5 GHz: the
frequency climbed from 4.78 GHz (2-4 ns) with a time constant of about 3 ns and still rose by
0.9 MHz over the last 2 ns of a 20 ns run, and the three supplies' runs were not equally far
from settled. At ss -40 C the error had the other sign (0.0656 against 0.0756). The bench's
5 GHz runs now last 32 ns, read over their last 12 ns (SUPPLY_WINDOW_S); the window's two halves
then agree within 0.002 %/%. 2.4 against 2.0 ps at 5 GHz: 0.1317 / 0.1330 at ss 105 C, 0.0756 /
0.0760 at ss -40 C (scratch copies of the bench's deck).

**Cause:** the detector's PMOS (Nm2) and NMOS (Nm1) copy the replica's current and Vgs only at the
replica's own Vds. With the FLL closed the ring holds vctrl, so as the supply rises Nm2's Vsd
grows by about 0.7 of the step (sp follows vdd less VR's share) and Nm1's Vds falls by about
0.3 (vs follows Vsw), while the replica's diodes sit at their Vgs. The single 20 nm devices'
DIBL turns that into a current and a vs error that the loop reads as a frequency. A DC model of
bias_r and freq_det (scratch deck, not committed: vctrl held by a source, vs sunk by a copy of
Nm2's current, so that f goes as I / vs, at vdd x 0.99, 1.00, 1.01) split the 0.19 %/% at tt 25 C
into 0.08 from Nm2's current against the replica's, 0.08 from vs against Vsw and 0.02 from the
Rsw switch (Nhp, gate at the supply). At 5 GHz the ring needs its highest vctrl (0.39 V at
ss 105 C, 0.42 V at ss -40 C), which leaves Nm2 0.12-0.15 V of Vsd at ss 105 C: the model read
0.26 there at vctrl 0.39 V and 0.33 at 0.41 V, the device near the edge of saturation.

**Tried** (the DC model first, then the benches; each an attempt at the row):
1. Wider stacks, nfin 12000 over 4000, as in docs/failures/fll-stacks-not-landed.md: the model
   read 0.25 at ss 105 C, vctrl 0.42 V: the stack needs more Vds than the single device, and at
   5 GHz at ss it has none to spare. Not run on the benches here.
2. R0 lowered to give the PMOS its Vds (VR down, Rmid up by the same ohms so that the current
   stays): alone it moved little (0.293 to 0.269 and 0.264 at ss 105 C, vctrl 0.40 V, for R0 x
   0.8 and 0.65, while tt 25 C rose from 0.191 to 0.205 and 0.219), since the degeneration gm R0
   falls with VR. With stacks it works: stacks of 4800 over 1600 fins and R0 x 0.75 read 0.148
   at ss 105 C, vctrl 0.39 V, and 0.080 at tt 25 C.
3. The stacks of 4800 over 1600 (k = 0.75, Rmid 45.48 ohm for the current of before) on the
   benches (signoff sim, schematic, 2026-12-23): pushing 0.0498 / 0.0767 / 0.1317 at ss 105 C
   and 0.0579 / 0.0639 / 0.0756 at ss -40 C (3 / 4 / 5 GHz); fll 95.686 / 101.2 / 94.362 MHz at
   tt 25 / -40 / 105 C and 41.241 at ss (44.083 before); ripple 14.649 ps at tt (11.258 before);
   tuning at ff -40 and 105 C every row met (range_low 2.8483 GHz, range_high 7.1439, band_overlap
   3.916 %, kdco_spread -17.316 % at ff 105 C), but 10 and 8 of its points not settled within
   0.2 % (up to -1.35 % at the low-power 4 GHz points at ff -40 C, +0.61 % at band 0 fine 0 at
   ff 105 C) against 3 and 0 on the single devices in the same bench; startup at ss -40 C missed
   one case (the en low of 2 ns not settled at its window's end: docs/failures/ring-stop-p0-parked.md,
   mended in ring5).
   A stack of 3200 over 1600 (Rmid 37.6 ohm) drifted less in the tuning bench (8 and 3 points)
   but read 0.1019 at 4 GHz at ss 105 C (0.0767 on 4800 over 1600) and missed the same start-up
   case: not kept.
4. On the whole CI run (`.ci/run` on a clean clone of 6a59bc3, stopped in its spec check, the
   machine shared with up to six scratch runs): pushing 0.0569 / 0.1370 / 0.0534 %/% at tt / ss /
   ff, but the loop bench at ff settled by 208.875 ns (held 171.125 ns against lock_corners' 250;
   96.849 on the single devices) and at tt by 125.362 ns (held 254.638), and model_params read
   17.23 % at ff: the fll bench's 4 GHz low-noise bandwidth there was 279 MHz against the
   committed 327 (tt 174 against 183.5). The stacks pass the current at a higher density, nearer
   moderate inversion, and their gm is lower; after the acquisition gears the loop's integral
   was left about 3 LSB off and the phase crept back from +28 ps at the tracking gear's rate. The
   tuning bench at tt -40 C read band_overlap -0.128 % (the sweep's drifting points: its reruns,
   benches/tuning.py). The loop bench at tt and ff on four variants (signoff sim, schematic,
   2026-12-23; settle_ns tt / ff): C1 14.4 pF 93.361 / 96.873; the NMOS stacks 9600 over 3200
   (Rmid 68.7 ohm) 89.343 / lock lost at ff (held 0); both stacks 7200 over 2400 (Rmid 75.4 ohm)
   97.355 / 232.865; both 9600 over 3200 not run to its end. C1 14.4 pF kept.

5. The same with C1 14.4 pF, the model parameters made again on these cells and the tuning bench's
   reruns (`.ci/run` on a clean clone of 4a8640a, 2026-12-23 from 06:15 UTC, 1:49:46 of wall time,
   SIGNOFF FAIL): every row that gave a value was met but one. pushing 0.0593 / 0.1324 / 0.0515
   %/% at tt / ss / ff (tt 0.0333 / 0.0480 / 0.0593 and ss 0.0496 / 0.0748 / 0.1324 at 3 / 4 / 5
   GHz), pushing_cold 0.0595 / 0.0799 at tt / ss -40 C, pushing_hot 0.0600 / 0.0639 at tt / ff
   105 C; the loop settled by 93.361 / 103.364 / 96.873 ns at tt / ss / ff; range_low 2.8505 GHz,
   range_high 5.2422 GHz, band_overlap 3.866 %, kdco_spread -17.297 %; fll_bandwidth 48.427 MHz;
   ripple 13.120 ps at ss; carry_scatter 0.2205 MHz at ss; model_params 6.90 %; jitter_lownoise
   4.2837 ps and jitter_lowpower 5.0946 ps at ss, bw_lowpower 2.0829 MHz at tt (estimates). Failed:
   **logic_failures 2 at tt** (the logic bench on the new tt parameters missed its cases
   mode_switch and noise_adjust: the noise self-adjustment's cases were set on the parameters of
   the single devices, whose FLL noise was lower; fault_logic then could catch nothing), the loop
   bench at ff stopped at its 65 minutes (its rows' figures printed, the run given no value: this
   machine ran the analog top's decks at about 20 ms of one core a time point that day), the
   ripple bench at tt and ff stopped at its 17 minutes, and fault_circuit_model's patch, written
   for the old Rmida, did not apply (made again for 454.8 ohm: a patched copy read
   jitter_lownoise_ps 14.011 at tt).

**Not landed:** main keeps the single 20 nm devices, and pushing and pushing_cold stand in
signoff/pending with the figures above (0.2378 and 0.2143 %/% on main's cells). The trial's design,
for the next attempt, with what it still needs: the logic bench's mode_switch and noise_adjust
cases on its parameters, the time-outs (raised on main since), and a whole CI run.

**The trial's design:** both diodes of bias_r and both devices of freq_det as stacks of two 20 nm slvt devices,
nfin 4800 at the drain end over 1600 at the source end (the source end at about 50 mV of Vds,
1.5-2 kT/q), R0 79.6875 ohm (0.75 of 106.25) in both cells, Rmid 45.48 ohm, C1 14.4 pF (0.9 of
16, for the FLL's bandwidth and with it the phase loop's acquisition); the tuning bench
starts the stacks' inside nodes at their operating point (benches/tuning.py OP_NODES, n1 moved
with the point's vs) and reruns a sweep point that has not settled from where it ended. The cost: VR 0.092 V at tt (0.120), so the budget's switched-capacitor FLL
coefficient rises by about 11 % (its R0 and M2 terms); bias_r's supply share rises to 0.35-0.38
V/V (0.29-0.32), so freq_det's CL split moved to 0.42 to vdd (from 0.36), again a little above
the share:
the ripple bench then read dj_pp 6.463 / 9.517 ps at tt 25 / -40 C and 11.643 ps at ss -40 C,
against 14.649 and 15.693 ps (tt 25, ss -40 C) at 0.36 on the stacks (signoff sim, schematic,
2026-12-23). ring5 now holds p0 and n0 high while en is low, for the start-up case that the
stacks exposed (docs/failures/ring-stop-p0-parked.md). Every bench's figures on these cells are
in the README's record of the CI run.
