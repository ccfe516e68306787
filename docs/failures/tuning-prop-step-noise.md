# The 0.01 % prop step was lost in the time-step noise of two separate runs

(The prop unit was 0.523 fF, a 0.40 fF step, until the loop design set 0.866 fF, a 0.73 fF
step, during this work: the figures below say which.)

**Seen:** two tuning runs at tt 25 C, band 2 fine 600, prop 0 and prop 1, same start, default
reltol (1e-3), 3 ps largest step: their frequency ratio over 8-period windows read -38, -13, -39,
-178, -207, -58, -32, -123, -136, -126 ppm against a step of about -105 ppm. With reltol 1e-4 the
same pair read -100 to -114 ppm, smoothly, at 2.3 times the time points (2.8 times the run time);
reltol 2e-4 and 3e-4 still scattered by 20 to 40 ppm.

**Cause:** each run picks its own time steps, and each step's truncation error moves the ring's
phase; the difference of two runs carries those errors, not only the 0.4 fF.

**Fix:** the pair runs as two instances of the same deck in one ngspice run: one time grid, so
the truncation errors are common to both and cancel in the difference. At the default reltol the
pair read -24, -62, -86, -105 ppm as the FLL took up the step (2168 points for 6 ns, 14 s against
2 x 17 s for two separate runs at reltol 1e-4).

**Seen next:** at tt -40 C the first pair started 20 % off its frequency (the first preset was
made for 25 C) and its difference read +0.019 ps against +0.026 ps at the other code, and -0.013 ps
in the low-power mode: a start that far off is not a small signal, and the two instances' starts
part. **Fix:** two short scout runs at the pair's codes set the pairs' presets; their results
are used for nothing else.

**Seen then:** with good presets the pairs still disagreed: at tt -40 C, band 2 fine 0, one deck
read +0.0354 ps (3 ps largest step, default reltol), +0.0187 ps (reltol 1e-4), +0.0273 ps (1.5 ps
largest step) and +0.0264 ps (1.0 ps); at fine 1023 +0.0252 ps (3 ps) and +0.0242 ps (1.5 ps). The
capacitance expects about +0.026 ps at both codes (0.40 fF against the 0.70 fF LSB of
0.045 ps).

With the 1.5 ps step the pairs then read +0.049 and +0.038 ps at ff -40 C (0.866 fF unit; +0.054
and +0.037 ps with a 2 ps step), while the pairs at ff 105 C agreed within 4 % (+0.0377 and
+0.0391 ps); and the four pairs on a 1.5 ps grid cost 200 of the bench's 378 one-core seconds.

**Fix:** the prop unit is read from the charge, not from the frequency: benches/tuning_prop.sp
switches two Csw banks (prop 0 and prop 1, the point's other codes) from the point's vs at its
frequency through the real tspc_div2, and the ratio of the charges they draw over 24 clock
periods, less 1, is the unit's share of Csw_eff; the FLL makes the period linear in Csw_eff, so
the prop-1 rows of dco_table.csv are the prop-0 period times (1 + share). At ff 105 C, band 4
fine 0, the charge gave +0.0386 ps against +0.0377 ps from the closed-loop pair (1.5 ps step),
and a fine-LSB toggle read the same way gave 0.69 fF against the 0.70 fF design step (tt 25 C).
Each such run costs about 4 s.
