# The carry bench's dip read 0.0000 MHz at ss 105 C: the after-window was compared with itself (not kept)

**Tried:** the carry bench (benches/carry.py) as first committed (0f0603f): a step's dip was its
baseline, the lower of the settled window frequencies before and after the step, less the lowest
window frequency among every window of one reference period (16 p0 periods) from the step's upd
crossing to the last p0 edge before the next step. That set held the after-window itself.

**Seen** (signoff sim of the carry bench, schematic, 2026-12-22): at ss 105 C every one of the
twelve downward steps (fine 511 prop 0 -> fine 512 prop 1) read a dip of exactly 0.0000 MHz, and
so did dip_mhz. The FLL's response there falls monotonically to the new frequency, so its lowest
window was the after-window, which is also the baseline. The printed zero was the measure's own
floor, not a reading, and it hid how far the response stayed above the new frequency. At tt and
ff -40 C the figures were 0.2777 and 0.6403 MHz (tt: the response's undershoot after step 23; ff:
the clock's own wander, see the carry bench's comment in the configuration).

**Cause:** the after-window served as both baseline and compared window, so a downward step's
dip could not fall below zero.

**Fix (kept, 46f5885):** the compared windows end before the after-window's last edge. A monotonic
response now reads a small negative dip (-8 kHz for a 1.3 MHz step with a 1 ns time constant in
tests/test_carry.py), and an overshoot past the new frequency reads its size. The figures of
the three corners come from the bench after this fix.
