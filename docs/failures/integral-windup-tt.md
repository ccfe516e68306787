# The integral path wound up during the pull-in and the loop settled late

**Seen:** the loop bench at tt (600 ns, gains kp0 = 3 LSB, ki0 = 8/64 LSB, ki1 = 2/64 LSB, gear 0
for 32 cycles) pulled the -230 ps start in by 80 ns, then overshot to +170 ps at 240 ns and came
back into the +-25 ps window only at 578 ns, leaving no held time (lock_typical unmet). The same
gains settled ss at 197 ns.

**Cause:** during the pull-in every decision had one sign, so the integral path moved the fine
code by 2.5 LSB (7 ps a cycle of frequency error) while the phase was being pulled in. In gear 1
the proportional unit (4.4 ps a cycle) can't hold that error, and an integral step of 2/64 LSB a
cycle needs about 320 ns to take it back.

**Fix:** a per-cycle model of the loop with the measured gains (2.84 ps a cycle per fine LSB,
4.4 ps a cycle for prop) and latencies of 1 to 3 cycles chose kp0 = 3 LSB, ki0 = 2/64 LSB,
ki1 = 3/64 LSB, gear 0 for 24 cycles: the model settles steps of -150 and -250 ps with preset
errors of up to 0.7 LSB within 196 ns (the old gains: up to 340 ns).
