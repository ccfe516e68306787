# The noise self-adjustment stepped to the low-power mode by chance, on one window

**Seen:** the loop model with the rule of rtl/noise_adjust.sv closed (model/loop.py
run_self_adjust, the model bench's loop figures, 2^17 cycles, seed 3, the logic's boost) at the
budget's estimated noise stepped lp 0 -> 1 5 (tt), 6 (ss) and 2 (ff) times, each time back
again one counted window later: 10, 12 and 4 mode steps. Each step to lp 1 threw the phase by 3.0
to 4.5 ns, more than half a reference period (a cycle slip in the circuit), and the step back
kicked it again (docs/failures/self-adjust-setpoint-map.md, attempt 3). The rule was on by
default (CTRL.noise_en resets to 1).

**Cause:** the rule decided on one window of 256 decisions. At the estimate the count sits at 164
to 171 with a window-to-window standard deviation of 10.6 to 13.2, larger than the hysteresis 8;
with the mode held at lp 0 a window read below set - hys = 136 in 0.39 to 0.66 % of the windows
(model/params, the rule held open, 86016 windows over tt, ss and ff and several seeds), once in
150 to 260 windows, and one such window was enough. Setpoint and hysteresis are set between the noiseless counts (at
most 129) and the estimate's (docs/failures/noise-adjust-design-gains-count.md), so they cannot
move far.

**Fix:** a step only after noise_confirm complete windows in a row beyond the present mode's
threshold (NOISE_CFG [14:12], 1..7, 0 acts as 1; rtl/noise_adjust.sv, rtl/regs.sv); a window
inside the band or beyond the other threshold starts the count again, and the window discarded
after a step does not count. With independent windows k in a row come by chance with p^k a
window, 976 563 windows a second; extrapolated from p (not counted: of the 86016 windows, 3
adjacent pairs read below 136, against 2.5 expected for independent windows, none three in a
row), the expected false steps are 2.3e-4 to 1.8e-3 a second with k = 4 (one in 9 to 73 minutes),
0.08 to 1.1 a day with k = 5 and one in 143 days to 9 years with k = 6. First taken at 4 (the
least k for 1 s); the reset value is 6, the least k whose expected false steps over a day lie
well below 1, since each false step is a cycle slip.
With 4, in the closed runs 4, 4 and 3 of 511 windows read below 136, never two in a row, and the
mode never stepped (model bench: adjust_dev_pct +100.55 % (tt), +96.94 % (ss), +114.58 % (ff),
against +15615 to +20011 % before); with 6, the same closed runs rebuilt from those runs'
model_figures.json (a script outside the project calling benches/pll.py adjust_dev_pct) gave the
same figures and no mode step. tb/tb.sv noise_adjust passed at every
corner with 4 (logic bench failures 0) and with 6 (+only=noise_adjust, seeds 1 to 8 at tt, ss
and ff, 24 runs); a step takes 6 to 7 windows (6.1 to 7.2 us) after a lasting change of the noise,
more when a window inside the band restarts the count (up to 15.4 us seen), and the case's
time-out was raised from 10 to 24 us for it (no pass criterion changed).
