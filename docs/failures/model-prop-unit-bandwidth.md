# The bang-bang bandwidth with the 0.4 MHz prop unit is 1.6 to 1.8 MHz, below the 2 MHz row

**Seen:** the model bench at tt (cells of the 1 mA rescale, prop unit measured 0.384 MHz in the
low-noise mode and 0.446 MHz in the low-power mode, DCO wander 1.07 / 1.28 ps a reference cycle
from eq. (34)): tracking with the prop unit alone (kp1 = 0) gives 1.77 / 1.62 MHz (linearised loop)
and 1.67 / 1.59 MHz (time series), with 4.5 / 5.8 ps of estimated jitter. kp1 = 1 (one fine LSB,
0.92 MHz measured, added to prop) gives 14 / 11 MHz.

**Cause:** in a noise-dominated bang-bang loop the bandwidth goes as the square of the step that one
decision makes over the DCO's wander a cycle (eq. (40) with eq. (44): 2 pi f_u T = (G N g_p)^2 /
(pi s_ref^2)); with half the prop unit as the step, N g_p = 0.19 ps against s_ref = 1.07 ps. One
fine LSB more is 5.5 times the step, 30 times the bandwidth: no integer kp1 lands in 2 to 6 MHz.

**Fix:** the prop unit is the tracking gain: 0.70 MHz at 4 GHz (a capacitor step of about
0.73 fF against 0.40 fF now) gives 3.8-4.0 / 3.3-3.8 MHz and 2.9 / 4.0 ps at tt in the model
(model/loop.py design()); the cell is not changed here.

**After the change:** the cell's prop capacitor became 0.866 fF (a 0.73 fF step). The model bench
at tt then read 0.775 MHz (low-noise) and 0.819 MHz (low-power) and 4.57 and 3.87 MHz (time
series; 4.88 and 4.28 MHz linearised), 2.54 and 3.15 ps of estimated jitter: inside the rows at
tt, with the colder ff corner expected near 6 MHz (about 1.3 times tt's bandwidth); a 0.66 fF step
(0.70 MHz) would put tt at 3.96 / 3.40 MHz.
