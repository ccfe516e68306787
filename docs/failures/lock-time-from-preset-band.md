# Phase lock from the preset band took 9.5 us against the specification's 4 us

**Seen:** tb/lock_time.sv (the real logic around the real-number models, hand-written test input
tests/cases/params_test.txt with jitter_ref_ps 0.12 and 0.25 ps, not measured figures; the logic's gains of then kp0 = 12, kp1 = 4 LSB,
ki0 = ki1 = 192/256 LSB, gear 0 for 10 cycles), codes preset at the band that holds the target
and fine 512: lock at 3.3, 1.8, 9.5, 8.0 and 8.0 us for N = 12, 14, 16, 18, 20. At N = 16 the
target code is 295 (217 LSB from the preset): the phase error swung through +-3.8 ns with cycle
slips for about 7 us before it stayed within +-25 ps at 8.3 us; the flag rose 1.2 us later (two
good 128-cycle windows). Two copies of the test input with every period 6 % longer and 6 %
shorter gave 8.0 and 8.5 us. Other gains tried on a copy of rtl/ (ki0, ki1, kp0, kp1):
(192, 96, 12, 6) worst 6.4 us; (96, 96, 12, 4) 10.5 us; (384, 192, 16, 4) 11.0 us.

**Cause:** from a fine error of hundreds of LSB the frequency was pulled in by the integral path
alone (0.75 LSB a cycle: about 290 cycles for 217 LSB) while the phase error grew over many
reference periods; the integral then overshot and the loop rang down slowly. Gear 0 (10 cycles)
was over long before the frequency was in.

**Fix:** the logic's gear 0 became stronger and longer (reset values kp0 = 48 LSB, ki0 = 512/256
LSB, up to 500 cycles or 16 reversals; rtl/regs.sv). The same runs now lock at 2.3, 1.8, 2.3, 2.8
and 2.3 us (worst 2.83 us), and 2.83 and 2.32 us on the two perturbed copies. About 1 us of each
figure is the lock detector's two 128-cycle windows after the phase has settled.
