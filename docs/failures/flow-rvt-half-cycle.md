# The logic on the kit's regular-threshold cells misses its half cycle at the slow corner

**Seen:** the first run of flow/run.sh's flow (flow/config.mk with the platform's default RVT
library, 2026-12-19): after synthesis, the slow corner (SS, 0.63 V, 100 C, 5 % late derate) timed
142 failing endpoints; the worst, lock_detect's lock register, at -1825 ps: a path of 3.78 ns from
the input sgn (85 ps after the rising edge) through the loop filter's integral sum and clamp,
lock_detect's window minimum and maximum and its comparisons, into a register that acts on the
falling edge, 2 ns after the rising edge. The loop filter's own integral and proportional sums
missed by 0.3 and 1.26 ns, reg_rdata by 1.38 ns. The flow's floorplan repair (sizing, swapping)
left -1671 ps.

**Cause:** the logic uses the detector's decision in the half cycle after it settles (its codes
change at the falling edge of the same cycle, which the loop model's latency assumes;
rtl/oscsampclk_ctrl.sv), so every path from sgn has 2 ns less the decision's 85 ps, and the
lock statistics take in the integral code of the same edge. At 0.63 V and 100 C the RVT cells of
the path (20-80 ps each, some 80 in series) need about twice that.

**Fix:** the flow maps onto the kit's super-low-threshold (SLVT) library (`ASAP7_USE_VT = SLVT`
in flow/config.mk; its inverter is about 0.67 times as slow as the RVT one at SS): after
synthesis the same paths missed by at most 0.33 ns (lock), which the flow's repair closed by
the clock tree (the lock path met there). No RTL was changed, so the logic's behaviour, its
bench and the co-simulated loop are those of the same RTL. reg_rdata's budget was also set to
what the host needs (it samples at the next rising edge with 200 ps of set-up, not 1 ns before
it; flow/constraint.sdc). The cost is leakage: SLVT leaks more than RVT. The flow's own
report of power for the routed logic gives 0.36 mW of leakage at the slow corner (100 C) in
0.95 mW in all, which the power rows' figure for the logic (0.153 mW, the model bench's count of
flip-flops and gates) does not include; the rows keep a wide margin with it (README, the logic's
layout).
