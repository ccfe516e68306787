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

# The lock flag never rose at ff although the phase stayed inside the window

**Seen:** the same ff run settled at 325 ns and stayed within +-16 ps to the end, but the logic's
lock flag never rose, so no time was held. The detector's decisions after settling ran
`1111 0x25 1x38`: runs of 25 and more equal decisions.

**Cause:** with prop held at one value the DCO was within 0.7 ps a cycle of the reference, so the
phase crept across the window slowly and the decision kept its sign for 25 cycles; the lock
window allowed runs of at most 12 (6 before that).

**Fix:** lock now rests on the integral code's wander (at most 6 LSB over two 32-cycle windows) and
allows runs of up to 40; loss of lock is a run longer than 62 cycles (the run counter saturates
at 63, so a limit of 63 could never be passed).
