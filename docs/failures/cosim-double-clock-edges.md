# The co-simulated logic saw two clock edges a reference cycle

**Seen:** in the loop bench at tt the lock flag rose 125 ns after the loop closed, where
lock_detect needs two windows of 32 reference cycles (256 ns); and the first code change came one
reference edge earlier than the hold setting allows. Run alone in Icarus with a clock, the same
logic locked after 63 cycles and changed its codes at the edge it should.

**Cause:** the adc bridge that turns the reference, the reset and the detector's decision into
logic levels had in_low = 0.45 vdd and in_high = 0.55 vdd, and between them it gives the unknown
state. Every rising edge then reached Icarus as 0 -> x -> 1, and Verilog takes both 0 -> x and
x -> 1 as rising edges, so every register clocked twice a reference cycle: the integral path
stepped twice, and every count (hold, gear 0, lock windows, runs) ran at twice the rate. A
four-bit counter behind the same bridge in a 19 ns deck counted 4 for 2 edges; with one threshold
(in_low = in_high = vdd/2) it counted 2. The same deck showed the counter's new value at the
bridge's outputs 0.3 to 1.2 ns after the clock edge that made it, not at once; why is not found.

**Fix:** the bridge has one threshold at mid-supply. The loop settings in benches/loop.py are now
written as the cycles that acted in the tt run that settled in 90 ns (integral steps 12/64 where
6/64 was stepped twice; gear 0 for 10 cycles; runs of 20 and 31 cycles where 40 and 62 edges were
counted). That latency of d_cosim's outputs is left as it is, and counts in the loop's delay.
