# The self-adjustment's setpoint as a jitter: three readings, no figure within +-25 %

The stretch row self_adjust (model.adjust_dev_pct, -25 to +25 %) compares the jitter that the
noise self-adjustment holds, in the loop model with the rule of rtl/noise_adjust.sv closed, with
the jitter that its setpoint stands for. The setpoint is the logic's reset value, NOISE_SET 144
of N_BASE 256 with hysteresis 8 and lag 0 (rtl/regs.sv); attempts 1 to 3 changed nothing of the
logic, attempt 4 changed its rule (a step confirmed over 4 windows; setpoint and hysteresis kept).
All figures below are estimates of the loop model (benches/pll.py adjust_dev_pct, model/loop.py),
on the loop figures of a model bench run at each corner (the committed model/params/<corner>.txt
gains, this run's per-cycle wander from the noise budget).

Runs: `signoff sim signoff/oscsampclk.toml model --corner <c> --out <folder> -j 2`, one corner at
a time, in run folders outside the project: tt with the code of attempt 1 (no figure; its
model_figures.json fed attempts 2 and 3 at tt, and a second tt run at the code of attempt 3
printed its figure), ss and ff at the code of attempt 3 (they printed its figures; attempt 2's came
from adjust_dev_pct(jitter="sigma", boost=False, cycles=40000) on the loop figures rebuilt from
the same runs' model_figures.json, as main_model builds them).

## Attempt 1: the setpoint by eq. (47)

**Seen:** the model bench at tt (the first run above) printed no adjust_dev_pct:
sigma_for_count raised ValueError on N_CNT 144 of 256. (ss and ff were not run at this code.)

**Cause:** eq. (47) of Jang et al., "A Noise Reconfigurable All-Digital Phase-Locked Loop Using
a Switched Capacitor-Based Frequency-Locked Loop and a Noise Detector" (Section IV-B), maps only counts below N_BASE / 2 = 128 (it
assumes a limit cycle of alternating decisions, whose count is 0). With the design's tracking
gains the loop decides near a fair coin; the count sits at 118 to 129 without noise and the
setpoint, 144, was set from the real-number loop's counts
(docs/failures/noise-adjust-design-gains-count.md).

**Fix:** attempt 2.

## Attempt 2: the setpoint from the model's own count-to-jitter map

**What changed:** the setpoint's jitter is read from a map that the model measures
(loop.count_map): in each mode the loop from the preset with the DCO's per-cycle wander scaled by
0.25, 0.5, 0.75, 1, 1.5 and 2 (one seed, 11, for every factor), 2000 cycles to settle, then 64
windows of 256 counted by the rule held open (the mode fixed); per factor the mean count and the
rms error at the detector about its threshold over the counted cycles. loop.sigma_at_count
interpolates linearly at the count 144 and raises if the count does not rise with the jitter at
every step or if 144 lies outside the map. The held jitter is read as before: run_self_adjust from
lp 0, 40000 cycles, seed 3, the rms error at the detector over the second half.

**Seen:** the maps rise at every corner and mode (mean count : detector rms in ps, factors 0.25 to 2):

    tt lp0  124:0.94  140:1.31  156:2.01  164:3.07  179:6.00  190:10.43
    tt lp1  131:1.00  148:1.61  162:2.65  171:4.23  185:8.53  200:15.93
    ss lp0  126:1.06  140:1.50  154:2.29  165:3.47  179:6.67  191:12.24
    ss lp1  129:1.14  146:1.71  160:2.89  168:4.53  185:9.21  196:16.54
    ff lp0  124:0.77  141:1.12  156:1.71  166:2.66  180:5.21  193:9.91
    ff lp1  127:0.84  147:1.34  162:2.26  171:3.87  188:7.40  200:13.98

The setpoint stands for 1.49 ps (tt lp0), 1.74 ps (ss lp0) and 1.23 ps (ff lp0) at the detector.
The figure: **+403490 % (tt), +520751 % (ss), +707021 % (ff)**: the rule stepped lp to 1 once
and back (2 mode steps at each corner), and the error then grew to 15 to 22 ns. Without the step,
the held mode's own map point at the budget's wander (factor 1) is +106 % (tt), +100 % (ss) and
+116 % (ff) above the setpoint's jitter.

**Cause:** two.
(a) The setpoint stands for about half the jitter of either mode at the budget's estimated noise.
144 lies between the count near no noise (118 to 126 at 1/16 and 1/8 of the budget's wander, 124
to 131 at 1/4) and the count at the estimate (164 to 171 in both modes); at the estimate both modes count above 144 + 8, so the rule holds lp 0, whose jitter
(2.7 to 3.5 ps) is about twice the setpoint's. With two modes no rule can hold 1.2 to 1.7 ps
there; the setpoint was chosen so that the logic takes the low-power mode only while the noise
is well below the estimate.
(b) The count's spread between windows (standard deviation 10.6 to 13.2 at the estimate) is
larger than the hysteresis 8: now and then one window reads below 136 by chance and the rule
steps to lp 1. The DCO's period at the held code moves by the mode's difference in t0 and tfine,
2.3 ps (tt), 2.2 ps (ss), 2.8 ps (ff) of 250, 0.9 to 1.1 %, 44 to 74 fine codes; the tracking
gains alone (ki1 4/256 of a code a cycle) take thousands of cycles to follow it, and
run_self_adjust had no boost, which rtl/startup_seq.sv applies while locked: the model's loop
never came back.

**Fix:** attempt 3 for the reading; (a) and (b) are the logic's settings and stand.

## Attempt 3: the logic's boost, the integrated jitter, a longer run

**What changed:** (1) run_self_adjust boosts as rtl/startup_seq.sv does: at the edge at which a
run of equal decisions first exceeds run_boost 80, the loop filter re-enters gear 2 (rtl/regs.sv's
reset values; the model has no lock detector, so "locked" stands for "the filter has reached its
tracking gear once"). (2) The map and the held jitter are read as the output's integrated jitter
over 100 kHz to 100 MHz (loop.series_jitter), the specification's jitter, instead of the rms at the
detector. (3) The closed run is 2^17 cycles, the held jitter read over the second half, 2^16 cycles
(256 windows), which series_jitter's 8192-cycle segments at half overlap tile exactly; the
40000-cycle run's second half was read by series_jitter only over its first 16384 cycles.

**Seen:** the model bench printed **adjust_dev_pct = +15615 % (tt), +16603 % (ss), +20011 %
(ff)**. In 2^17 cycles the rule stepped 10 (tt), 12 (ss) and 4 (ff) times, 4, 6 and 2 of them in
the second half; 20, 35 and 12 boosts; the largest error in the second half 3.4, 3.1 and 4.0 ns.
Each step to lp 1 threw the phase by 3.0 to 4.5 ns (more than half a reference period: in the
circuit, a cycle slip); the next counted window read 241 to 252, the rule stepped back to lp 0 512
cycles after the first step, and the opposite period step kicked the phase again by 0.3 to 3.2 ns;
with the boosts the error was back within +-30 ps 600 to 2200 cycles after each step. The setpoint stands for 1.48 / 1.44 ps (tt
lp0 / lp1), 1.74 / 1.64 ps (ss), 1.20 / 1.24 ps (ff) of integrated jitter; the held mode's map
point at the budget's wander is +102 % (tt), +94 % (ss), +114 % (ff) above it.
Each change alone (the figure, tt / ss / ff, from the same runs' loop figures): the integrated
jitter with no boost and 40000 cycles +4023 / +21929 / +78082 %; the boost with the detector rms
and 40000 cycles +19109 / +110 / +36036 % (ss: no step in the second half); 2^17 cycles, no boost
+162699 / +322522 / +426587 %; the boost and 2^17 cycles with the detector rms +14358 / +17089 /
+18857 %. The integrated jitter and the detector rms agree within 7 % on every map point.

**Cause:** the two of attempt 2, (a) and (b). With the boost the model's loop recovers from a mode
step as the logic's does, but every spurious step costs ns of phase error, and over 2^16 cycles
two to six of them dominate the held jitter; without a step the held mode still sits about 100 %
above the setpoint's jitter. Seeds 3 to 6 of the closed run on the loop figures of the committed params files (not a bench
run) gave 2 to 16 steps in 2^17 cycles and +105 % (one seed at tt with no step in the second half)
to +30694 %.

**Fix:** for (b), attempt 4: the logic steps only on several windows in a row. At this attempt
the bench printed attempt 3's figure at every corner and the row was a measured miss (a stretch
row); (a) stands. Other changes that would move the figure, not tried: a hysteresis of about
three windows' standard deviations (about 32), so that a step at the estimated noise becomes
rare (it would also move the thresholds that the noiseless counts, at most 129, and the
estimate's, 164 to 171, have to clear); the fine code moved
with the mode at a step (by the 44 to 74 codes above) so that a step does not kick the phase; and
a setpoint that the two modes' jitters straddle at the estimated noise, which with counts of 164
and 171, 7 apart and inside one window's spread, the count cannot resolve (the same limit as in
docs/failures/noise-adjust-design-gains-count.md).

Cost of the self-adjustment part of the model bench: the maps 2 modes x 6 factors x 18391 cycles
(220692 cycles, about 3 s of one core) and the closed run 131072 cycles (about 2 s): 351764
cycles, 4 to 6 s of one core a corner in Python (6.0 s in the tt bench run, its model_runs.txt);
the whole model bench ran 4.3 to 6.2 minutes of wall time with -j 2 and 5.6 to 8.5 one-core
minutes of ngspice and Icarus (tt, ss, ff).

## Attempt 4: a step confirmed over several windows

**What changed:** the logic's rule (rtl/noise_adjust.sv, mirrored bit for bit by model/loop.py
NoiseAdjust): lp steps only at the end of the noise_confirm-th complete window in a row whose
count lies beyond the present mode's threshold (above 152 while lp = 1, below 136 while lp = 0); a
window inside the band or beyond the other threshold starts the count again, and the window
discarded after a step does not count. noise_confirm is a new field of NOISE_CFG ([14:12], 1..7,
0 acts as 1), reset 4 (rtl/regs.sv gives the statistics: a window below 136 at lp = 0 in 0.39 to
0.66 % of the windows at the estimate, the least k for which p^k times 976 563 windows a second
lies well below 1). Setpoint 144, hysteresis 8 and lag 0 kept. benches/pll.py passes
NOISE_CONFIRM = 4 to run_self_adjust; the map (the rule held open) is unchanged; the rest of
attempt 3's reading kept (boost, integrated jitter, 2^17 cycles, seed 3).

**Seen:** the model bench (`make cosim && signoff sim signoff/oscsampclk.toml model --corner <c>
--out <folder> -j 2`, tt, ss and ff one at a time, outside the project) printed
**adjust_dev_pct = +100.55 % (tt), +96.94 % (ss), +114.58 % (ff)**: no mode step in 2^17 cycles
at any corner (model_figures.json self_adjust: mode_steps 0, held_lp 0, lp1_share_second_half
0), 1, 1 and 2 boosts, the largest error in the second half 19.2, 22.8 and 17.1 ps. Held
integrated jitter 2.97 / 3.42 / 2.57 ps against the setpoint's 1.48 / 1.74 / 1.20 ps (lp 0); the
held mode's map point at the budget's wander is +102 % / +94 % / +114 % above it, so the closed
figure now equals the no-step reading of attempts 2 and 3 within 2 %. The closed run rebuilt from
the same runs' model_figures.json (as main_model builds its loop figures): of 511 windows, 4, 4
and 3 read below 136, each alone (never two in a row); with confirm 1 on the same figures the
run gave attempt 3's figures again (+15615 / +16603 / +20011 %, 10 / 12 / 4 mode steps), so the
confirmation alone makes the difference. The maps (count : integrated jitter in ps, factors 0.25
to 2) matched attempt 3's within its run-to-run spread:

    tt lp0  124:0.93  140:1.32  156:1.97  164:2.99  179:5.67  190:10.38
    tt lp1  131:0.99  148:1.59  162:2.61  171:4.08  185:8.22  200:15.88
    ss lp0  126:1.05  140:1.50  154:2.28  165:3.37  179:6.46  191:12.20
    ss lp1  129:1.13  146:1.69  160:2.84  168:4.37  185:8.78  196:16.97
    ff lp0  124:0.77  141:1.09  156:1.67  166:2.57  180:5.10  193:10.39
    ff lp1  127:0.84  147:1.32  162:2.20  171:3.64  188:7.13  200:13.80

The logic bench (`signoff sim signoff/oscsampclk.toml logic`) passed: failures 0, 11 cases a
corner; tb/tb.sv's noise_adjust case stepped to lp 1 3.12 us after its held window (noiseless
counts 106 to 113) and, with the doubled noise, to lp 0 6.11 to 7.65 us after the search
restarted. Its time-out was raised from 10 to 16 us: over seeds 1 to 12 at each corner
(+only=noise_adjust) the doubled noise's step took 6.11 to 10.21 us (ss, seed 4: one window read
144, inside the band, and the 4 started again).

**Cause:** (b) of attempt 2 is gone: a chance window below 136 no longer steps the mode. (a)
stands: the setpoint stands for about half the jitter of either mode at the estimated noise, and
the rule holds lp 0, whose jitter is about twice the setpoint's.

**Fix:** none for (a) here (setpoint, hysteresis and limits stand); the row stays a measured
miss near +100 %. The confirmation's own costs: a step needs 4 to 5 windows after a lasting
change of the noise (4.1 to 5.1 us, more when a window reads inside the band), and the false-step
figures are extrapolations from p with independent windows (rtl/regs.sv), not counted events.

Cost: unchanged from attempt 3 (351764 cycles of the loop model, 4.8 s (tt), 6.3 s (ss), 7.5 s
(ff) of one core in these runs' model_runs.txt); the whole model bench took 5.0, 4.6 and 6.2
minutes of wall time with -j 2 and 6.9, 6.2 and 8.6 one-core minutes (415.8, 374.0 and 513.7
one-core seconds).

## Attempt 4, continued: the reset value 6

With 4 windows the expected false steps, extrapolated from p, were still one in 9 to 73 minutes
of operation; the reset value became 6 (rtl/regs.sv gives the statistics;
docs/failures/noise-adjust-spurious-steps.md). The closed runs rebuilt from the same three runs'
model_figures.json with confirm 6 gave adjust_dev_pct +100.55 % (tt), +96.94 % (ss), +114.58 %
(ff), no mode step, as with 4. The row stays a measured miss of a stretch row: the setpoint, not
the rule, sets the figure.

