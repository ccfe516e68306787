# FLL step response is delayed: a first-order fit with the step time fixed misreads it

Seen: in the fll bench (benches/fll.py, tt 25 C, 4 GHz, a 32-LSB step of the fine code at 9 ns)
the first-order fit 1 - exp(-t/tau), with t0 fixed at the code's edge, left an rms residual of
0.86 MHz on a 22.8 MHz step (3.8 %) in the low-noise mode and 1.17 MHz on 24.8 MHz (4.7 %) in the
low-power mode, and its final value lay 1.56 MHz (7 % of the step) from the mean of the last
quarter of the record, so the fit's tail check failed. Its time constants (1.08 ns and 2.33 ns,
147 and 68 MHz) were set by the start of the response, which lags the step.

Cause: the loop has a second pole (CL on vs against the detector's NMOS and the switched
capacitor, and the Csw charge that is moved only once every two or four ring periods): the
response starts late and does not overshoot by more than about 1.5 %. A free second-order fit of
the same data gave zeta 0.81 and 0.80, residuals of 0.22 and 0.12 MHz (at the scatter before the
step, 0.18 and 0.09 MHz) and -3 dB bandwidths of 217 and 117 MHz.

Fix: benches/fll_fit.py fits both orders every time and takes the second-order fit (its damping
free above 1 too) when the response overshoots or when that fit halves the first-order residual
and the first-order residual is above twice the scatter and 1 % of the step
(tests/test_fll.py: a zeta 1.5 response is read within 2 % while its first-order figure errs
low by more than 10 %). The first-order figure stays in fll_record.txt beside it.
