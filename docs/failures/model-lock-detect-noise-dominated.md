# With tracking gains in the 2-6 MHz band the lock detector's run limits never claim lock

**Seen:** model/loop.py at tt (the model bench's figures of the 1 mA cells, the prop unit set to the
recommended 0.70 MHz, kp1 = 0, ki1 = 4/256, DCO wander 1.07 / 1.28 ps a cycle, an estimate):
locked, the longest run of one decision in a 128-cycle window has a median of 27 to 28 and a 99.9th
percentile of 72 to 73 cycles, the longest seen 75 (low-noise) and 95 (low-power) in 400 000
cycles; |ups - downs| in a window: median 12, 99.9th percentile 63 to 66; the integral code
spreads 0 to 2 LSB over two windows. rtl/regs.sv's lock settings (run_max 12, balance 8) accepted
none of 295 window pairs, and run_lol 32 would call a loss of lock every few windows. With its own
tracking gains (kp1 4, ki1 192) they accept all of them, but that loop is limit-cycle dominated
near 15-30 MHz.

**Cause:** a bang-bang loop whose bandwidth is 2-6 MHz at a 250 MHz reference corrects the phase
over tens of cycles: its decisions come in long runs even when locked (the DCO's wander, not a
frequency error, makes them). The noise count of the self-adjustment saturates the same way: with
lag 1 it reads 209 (low-noise) and 215 (low-power) of 256, sd 9, so the two modes are not told
apart (the mode's larger prop unit keeps sigma / step the same).

**Fix:** not in the model. For the RTL: run_max >= 96 and balance >= 72 in a 128-cycle window (or
a longer window), run_lol >= 160, the integral-spread limit (6 LSB) kept; the noise setpoint is to
be set against the model's counts above, whose two modes overlap. Applied in rtl/regs.sv's reset
values: run_max 100, balance 80, run_lol 200, lol_balance 100 in 128-cycle windows; a phase step
while locked now re-enters an acquisition gear after a run of 80 (docs/failures/
lock-detect-phase-step-lol.md); the noise setpoint was set from the real-number loop's counts
(docs/failures/noise-adjust-design-gains-count.md).
