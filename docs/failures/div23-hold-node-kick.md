# div23_cell: spurious modout from a kicked first-stage node

**Seen.** Divider deck (TSPC divide-by-2 and three div23_cell, clock through 200 ohm and two
inverters) at ss, 0.665 V, 105 C, 5.5 GHz fout: ratios 16, 18 and 20 gave fb periods alternating
16/8, 18/10 and 20/12 clk cycles; at 2.7 GHz ratio 16 gave 8, 8, 4 and ratio 18 gave 6, 10, 10.
Ratios 12 and 14 and every ratio at tt were right.

**Cause.** In the last cell (p=0) modout rises just after fin rises. The first-stage node x1 of
the prescaler flip-flop is floating low during fin high (its pull-up is clocked off and the
fo pull-down has just turned off). The hold stack was ordered x1 - N(modout) - N(p) - vss, so the
gate-drain capacitance of N(modout) coupled the modout edge into x1 and lifted it from 0 to
0.25 V. In the later cells fin stays high for a whole fin period of the cell before (727 ps here);
the second-stage device N(x1), at Vgs = 0.25 V and 105 C, discharged the precharged y1 from 0.66 V
to 0.32 V, fo rose to 0.55 V, and the cell produced an extra modout.

**Fix.** Order the hold stack x1 - N(p) - N(modout) - vss: the device next to x1 now has a static
gate. x1 then stays at -0.03 V through the same interval, and all five ratios divide exactly at 2.7
and 5.5 GHz at tt, ss 105 C, ss -40 C, ff -40 C and ff 105 C (50 runs).

**Lesson.** In a TSPC first stage, the device next to a node that floats through a long clock
phase must not have a gate that switches in that phase.
