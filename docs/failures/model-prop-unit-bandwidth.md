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

**After the change:** the cell's prop capacitor became 0.866 fF (a 0.73 fF step; 0.047 ps, 0.75 MHz
by the tuning bench at tt and ff). The model bench (time series, low-noise / low-power): tt 4.33 /
3.34 MHz, ss 3.84 / 3.10 MHz, ff 5.65 / 3.46 MHz, with 2.6-4.3 ps of estimated jitter: inside the
rows, ff's low-noise mode 0.35 MHz from 6 MHz. A 0.68 fF step (0.70 MHz) gives ff 4.98 MHz and ss's
low-power mode 2.62 MHz (model/loop.py design()).

**Then:** the capacitor became 0.794 fF (a 0.66 fF step; the tuning bench reads 0.68-0.69 MHz at
tt in both modes), for that margin at ff. The model bench's figures with it are in the README's
results table.
