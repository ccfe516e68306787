# Lock was claimed with a 10 % frequency error and with random decisions

**Seen:** rtl/lock_detect.sv before this fix claimed lock on two 32-cycle windows whose longest run
was at most run_max = 20 and whose integral spread was at most wander = 6 LSB. A decision sgn = 1
in 9 of 10 cycles (a frequency error of about 10 %) has runs of 9 and passed; random decisions
passed too. With ki = 12/64 LSB a 32-cycle window spans at most 32 * 12/64 = 6 LSB, so the spread
test could never fail; once claimed, lock was released only by a run longer than run_lol.

**Cause:** the statistics looked at run lengths only; nothing compared the ups with the downs, the
spread limit was not below what the integral can move in a window, and the integral was not kept
clear of the ends of the fine range.

**Fix:** windows of 128 cycles; a good window has longest run <= 12, |ups - downs| <= 8, integral
spread <= 6 LSB and the integral 16 LSB or more from either end; lock needs two good windows in a
row whose joint spread is also <= 6 LSB. Loss of lock: a run longer than 32, |ups - downs| > 48 in
a window, or the integral at 0 or 1023; the sequencer then re-acquires (gear 0 again). A throw-away
per-cycle model claimed lock on 2000000 seeded random decisions in 6e-5 of the window pairs
(64-cycle windows: 2e-4 to 2e-3), and in every pair of the same loop locked with up to 1.5 ps rms
of phase noise a cycle. tests/cases/ctrl_tb.sv: no lock in 20000 cycles of 9-in-10 (ki = 0, so
only the balance can refuse it, and ki = 192), none in 60000 cycles of seeded random decisions,
lock at the 256th cycle of an alternating pattern, none at the second window when the integral
moved 7.5 LSB from the first window to the second.
A noisy lock is refused too: the loop stand-in of tests/cases/loop_model.svh with an FLL lag of
3.5 ns and 2.5 ps rms of phase noise a cycle (about ten times the DCO's estimate) spread its
integral over 7 to 10 LSB a window and claimed no lock in 12000 cycles for 5 of 18 targets; with
1.2 ps it locked for all 19. Longer windows (255 cycles, run 20, balance 16, spread 10) take the
2.5 ps lock in the throw-away model at a cost of 7.7e-4 random pairs and 1 us more to lock.
