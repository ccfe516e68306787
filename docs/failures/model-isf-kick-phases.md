# The low-power ring's kicks sampled less than half of its cycle

**Seen:** the model bench at tt (signoff sim, 2026-12-21, the code of 20c3f66): benches/pll_ring_isf.sp
kicked the ring 20 times, 0.75 ns apart plus 1/20 of a period. In the low-noise mode (the ring at
4.005 GHz) the kicks' phases stepped by 0.054 of a cycle and tiled it; in the low-power mode (the
DCO at 3.962 GHz, 252.4 ps, at the low-noise mode's preset code) they stepped by 0.022 and covered
0.17 to 0.58 of the cycle only. The budget's linear interpolation bridged the rest (model/budget.py
periodic_interp): that ISF read rms 10.1e3 s/C and mean 7.2e3 s/C, where the low-noise mode's,
which covers the cycle, read 14.1e3 and 1.2e3.

**Cause:** 0.75 ns is 3 periods at 4 GHz only: at 3.962 GHz it is 2.972 periods, and the 0.028 of a
cycle that each kick lost cancelled half of the 1/20 that it was meant to gain.

**Tried:** the kicks KICK_EVERY_CYCLES = 3 periods of the mode's own DCO frequency (copy a's, the
one that the ring's held vctrl comes from) apart, plus 1/KICKS of a period, and fewer kicks, the
shift read 2.3 periods after each as before. Of the 20 kicks at tt, every second one (10 phases,
from the same run) gave the low-noise ISF's rms 12.8e3 and 13.4e3 s/C (even and odd kicks), 5 to
9 % under the 20 kicks' 14.1e3, and moved jitter_lownoise_ps by -0.014 and -0.010 ps
(model/budget.py on that run's figures; the ring is about 4 % of the jitter's variance: 0.57 of
3.09 ps in quadrature). Kicks 2 periods apart were not tried: the same run's shifts read 1.3
periods after a kick differ from those read 2.3 periods after by up to 8 % (kick 4: 130 against
122 fs), so the ISF would be another reading. A shorter settling before the first kick was not
tried either: the unkicked ring's period came within 0.01 % of its final value only at about
2.5 ns (249.81 ps at 2.0 ns against 249.66 ps).

**Kept:** 12 kicks, 3 periods and 1/12 of a period apart (about 11.4 ns a deck in place of 17.4).
At tt (signoff sim, 2026-12-21) the ISF's phases then tile the cycle in both modes (0.083
apart); the low-noise ISF read rms 14.4e3 and mean 2.2e3 s/C (20 kicks: 14.1e3, 1.2e3; the mean
stays the least certain figure, as in docs/failures/model-isf-time-step.md), the low-power one
14.7e3 and 2.2e3 (like the low-noise mode's: the same ring at a vctrl 0.7 mV lower). The rows at
tt: jitter_lownoise_ps 3.0949 -> 3.1010, jitter_lowpower_ps 4.3041 -> 4.4058 (the low-power
ring's share of the jitter grows with its ISF over the whole cycle: 0.79 -> 1.04 ps); every
other row the same to its last digit. The two ISF decks took 196 and 191 s of one core in place
of 324 and 321 s.
