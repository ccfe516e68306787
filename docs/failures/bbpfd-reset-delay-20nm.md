# bbpfd: the reset delay redrawn with 20 nm gates fell short of the long device's pulse

**Seen.** The reset delay of bbpfd was one inverter at l=120n (Np_d1/Nn_d1), which the kit's rule
GATE.W.1 (every gate exactly 20 nm) does not draw. Redrawn as the obvious equivalent, a stack of
six series 20 nm devices on each side (nfin=1), the detector deck (ref and fb each from a PWL
source with 30 ps edges behind 200 ohm and two inverters; 2026-12-20, schematic, no junctions)
gave a reset pulse of 55.0 ps at tt, 76.4 ps at ss 105 C and 40.2 ps at ff -40 C, against 57.8,
82.8 and 40.1 ps for l=120n, while the time from the later request to rst grew from 49.5 to
63.1 ps at tt. Five minimum inverters in place of one gave 57.1 / 79.7 / 41.6 ps.

**Cause.** The two stacks act on different edges. The nmos stack pulls r1 down and so sets the
time from the later request to rst (the mutex's time to resolve); the pmos stack pulls r1 back
up and sets the end of the pulse. Six series 20 nm pmos pulled r1 up sooner than one 120 nm
pmos (the pulse ended early, most at ss), while the six series nmos, with ten more gates on r0,
brought rst later than one 120 nm nmos: no single stack length matches both edges.

**Fix.** The two stacks sized apart: 8 series pmos and 3 series nmos (nfin=1): pulse 59.3 /
82.5 / 43.7 ps, later request to rst 50.7 / 69.2 / 38.6 ps (l=120n: 49.5 / 68.0 / 37.0). In the
same deck +-2 and +-5 ps were decided right at the three corners and +1 ps kept the previous 0 at
tt and ss (right at ff), as with l=120n; -1 ps was right at the three (with l=120n it kept the previous 1 at
ss). 7 + 4, 8 + 4 and 10 + 3 were tried (58.0 / 80.8, 58.5 / 81.3, 59.8 / 83.2 ps at tt / ss).
The cell has 49 devices where the first cut counted 40.

**Then.** The junction geometry on every device added about 9 ps at tt and 13 ps at ss to both
figures (pulse 68.3 / 96.0 / 49.4 ps with junctions); the l=120n cell with the same junctions
gave 68.6 / 99.6 / 46.9 ps, so the stack keeps its relation to the long device. With junctions
-1 ps at ss kept the previous 1, as the l=120n cell did without them; the offset bench, not this
deck, measures the switching point.
