# Three DCO copies on one bias_r read the code steps wrong at ff

**Seen:** benches/pll_dco.sp with one bias_r for the three copies, at ff (-40 C, 0.735 V): the
32-code step (copy c - copy a) read 1.69 ps where the tuning bench's fine gain at ff gives
32 x 0.038 = 1.22 ps, and the prop step 0.026 ps (low-noise mode) and -0.04 to -0.09 ps
(low-power mode) where the tuning bench reads +0.047 and +0.042 ps; at tt and ss the copies agreed
with the tuning bench within 6 % on the prop step (ss, earlier 0.40 fF unit: 0.0281 against
0.0265 ps) but the 32-code step read 28 % above 32 average LSBs.

**Cause:** the copies were coupled through the shared gate nodes vgp and vgn: each detector's
3200-fin devices kick them through their gate capacitance at every switching edge, so the copies
pulled on each other and their period differences were not their own. At ff the low-power FLL had
also not settled within the 13 ns run.

**Fix:** every copy has its own bias_r (26 devices more); the steps are read as the slope of the
copies' accumulated edge-time difference in the settled window (10 to 18 ns in the low-power mode,
5 to 10 ns in the low-noise mode) rather than block by block. At ff the 32-code step then read
1.1 to 1.3 ps, in line with the tuning bench.
