# The jitter integral dropped the part of an interval that the band's ends cut

**Seen:** model/budget.py integrate_jitter on a flat -100 dBc/Hz spectrum whose grid runs past
100 MHz without a point at it (tests/test_budget.py, 301 points from 100 kHz to 200 MHz) read
5.5785 ps where the closed form is 5.6242 ps: 0.8 % low. The test passed all the same, since
pytest.approx with rel alone keeps its absolute tolerance of 1e-12, 18 % of a value in ps.

**Cause:** the integral kept only the grid's points inside [f1, f2], so the interval across f1 or
f2 was left out; and the tests of values of 1e-12 or less had no effective tolerance.

**Fix:** each interval counts from where f1 or f2 cuts it, on the same power law; the tests of
small values give abs=0. The budget's own grid (1e4 to 1e9 Hz, 1201 points) has points at 100 kHz
and 100 MHz, so the budget's figures do not move.
