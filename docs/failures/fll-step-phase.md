# FLL bandwidth moves with the step's phase against the Csw switching

Seen: the fll bench's step (fine bit 6 switched on, 64 LSB, tt 25 C, band 2 fine 536, 4 GHz)
run at four times a quarter of a Csw switching period apart (benches/fll_fit.py, 4-cycle block
means) gave -3 dB bandwidths of 221.6, 180.2, 187.3 and 199.3 MHz in the low-noise mode (steps at
10.000, 10.125, 10.250, 10.375 ns) and 115.2, 88.4, 103.1 and 155.8 MHz in the low-power mode
(14.00, 14.25, 14.50, 14.75 ns); at 3 GHz in the low-power mode (band 5 fine 446) steps at 14.00,
14.33 and 14.67 ns gave 227, 143 and 115 MHz. The steps' sizes agreed within 4 %.

Cause: the detector sees Csw only as charge packets, once every two ring periods (low-noise
mode) or four (low-power mode); where the code changes within that cycle sets how soon and how
the first packets change, and at 1 to 1.3 ns a switching period in the low-power mode that is
as long as the loop's own time constant. A bit that switches on while the Csw node is charged
also dumps its floating node's charge into the detector at once.

Tried: the step made in four equal parts a quarter of a switching period apart (fine bits 4..6
counting up), so that its response is the mean over the phase. Its parts switch bits off as
well as on, and a bit switched off leaves its floating node to settle: the frequency undershot
and then rose by 2.8 MHz (6 % of the 46 MHz step) over about 5 ns in the low-power mode (0.7 MHz,
1.5 %, in the low-noise mode), a tail that neither loop model fits (residuals 0.6-0.8 MHz against
a scatter of 0.05-0.1 MHz). A single bit switching on leaves no such tail.

Fix: the bench keeps one step, fine bit 6 on, at a fixed time (10 ns low-noise, 16 ns low-power
mode), and its records say that the figure is at one phase. The spread above is the figure's
uncertainty: the least phase measured (88 MHz) is still about three times the specification's
30 MHz. A figure averaged over the phase would need one run a phase (four times the cost).
The slow tail after a bit switches off is the DCO's: the loop's integral path switches bits off
whenever the code falls across a power of two, and each time the frequency settles for ~5 ns more.
