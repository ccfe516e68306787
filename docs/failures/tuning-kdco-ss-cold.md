# The fine gain read 21 % above typical at ss -40 C, where the settled figure is 18.6 %

**Seen:** the tuning bench at ss -40 C printed kdco_dev_pct = 21.057 (the specification allows
+-20 %) in one run, and 18.622 and 18.073 % in two others of the same cells. In the failing run
the 4 GHz band's fine-0 point (band 1, 4.41 GHz, 7 ns from an estimated preset) still drifted by
-0.52 % between the two halves of its window; in the others by +0.17 % and +0.20 %. At ss 105 C
the same runs read 12.3 to 13.0 %.

**Cause:** first the reading. At ss -40 C the ring moves about 3 % of f per mV of vctrl and the
FLL takes back the start's kick (about 1.5 mV of vctrl when the preset hold is released) with a
time constant of about 2 ns, against about 1 ns at tt; the slope is read over a span of 18 % of
the period, so a 0.5 % error at one end is a 3 % error of the gain. A second run of a point from
its own end state drifted as much (the kick, not the preset, sets it). Then the margin: the
passives alone give +15.6 % at ss (the replica's Rsw with its switch, 143.2 ohm against
130.1 ohm at typical, +10.05 %, times cfac 1.05); the detector's VR and vs also move with vctrl
across a band (vs/VR falls by 0.24 % from fine 0 to fine 1023 at ss -40 C, 0.84 % at ss 105 C,
0.31 % at typical: its l=20n devices' output resistance), which is worth about -3 % of the gain
at 105 C; what the settled +18.6 % at ss -40 C holds beyond those is not found.

**Fix (the reading):** every run at ss is 1.3 times as long, and the 4 GHz band's two points and
the typical reference's two run again from their own end state when their window has not
settled. ss -40 C then reads 18.628 % with every point settled (ss 105 C 12.944 %). The margin
to the 20 % limit stays thin: l = 40n for the detector's devices and their replica would cut
the vctrl dependence, but moves the bias and the vctrl window; it was not simulated here.
