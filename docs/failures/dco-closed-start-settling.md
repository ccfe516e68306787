# DCO with the FLL closed: the preset start settles slowly, and its frequency wanders

Seen: in benches/dco_closed.sp at tt 25 C, band 2 fine 600, started from vctrl 0.371 V and vs
0.134 V (0.160 V in the low-power mode) with the ring in a static pattern and every other node at
0 V (uic): vctrl fell to 0.325 V within 0.2 ns (0.356 V in the low-power mode), the 4-cycle
frequency overshot to 4.10 GHz at 2.8 ns (low-noise mode) and came within 0.01 % of its final
value only by 6.5 ns (low-noise) and 11.5 ns (low-power mode). Settled, the frequency still
wandered: +-60 ppm over 2 ns windows at 4 GHz (+-20 ppm over 7 ns; the 8-38 ns run at vdd x 0.99
ranged 3.99471-3.99533 GHz), up to +-350 ppm at 3 GHz; cubic instead of linear interpolation of
the edges did not change it (4-cycle scatter 13.9 fs against 13.4 fs).

Cause: the ring moves about 1.4 % of f per mV of vctrl here (a 64-LSB step, 1.1 %, moved vctrl by
0.8 mV), so a start kick of tens of mV on vctrl is a large frequency error that the FLL must pull
back. The kick comes from the first switching events (vgn overshoots to 0.38 V while the bias
starts from 0 V, and vs shares its charge with the 4 pF Csw node); presetting the bias nodes from
a DC operating point and the Csw nodes to vs made the kick larger (vctrl 0.334-0.353 V within
50-100 ps), and a DC operating point with the ring's pattern forced did not converge. The
wander's cause is not known: it is not periodic in 2 or 4 cycles and is not an interpolation error.

Fix (in the benches, not the cells): the fll bench steps the code at 10 ns (low-noise) and 16 ns
(low-power mode) and checks that the blocks of the 3.5 ns before the step do not drift by more than
10 % of the step; a point that drifts is run once more with 6 ns more settling (at ss 105 C the
5 GHz point drifted by 11 MHz against a 78 MHz step and was run twice; the rerun is of the
mode that drifted only). It starts each point after
the first from vctrl on a straight line in f through the points measured (at ss, 0.3903 V
predicted against 0.3911 V; along the period 0.382 V, a 12 % start error). The step is 64 LSB
(about 1 % of f) because 16- and 32-LSB steps failed the fit's drift and tail checks on the
wander. Read over 8-16 ns, the pushing figure moved by up to 7 % between runs whose cells differed
only by 0.07 fF of the prop unit (tt 0.1317-0.1343 %/%, ff 0.1402-0.1502 %/%; the two halves of
one window 0.1436 and 0.1377 against 0.1334): the bench now reads 8-24 ns (64 periods) and
records the figure from each half of the window as the reading's scatter.
