# The pushing figure moved by 7 % with a 5 ps largest time step, and by 15 % with 5 ps code runs

**Seen:** the pushing bench at ss -40 C (row pushing_cold, limit 0.2 %/%; `signoff sim ... pushing
--corner ss --at temp=-40` on copies of commit 20c3f66, 2026-12-21) read 0.2056 %/% with a 5 ps
largest time step in all its runs, against 0.1916 %/% with the bench's 3 ps. That is 17 times a
tenth of the row's margin (0.00084 %/%), and past the limit. Both runs found 4 GHz at the same code
(band 1 fine 452; 451.9 and 452.3 interpolated), and their start states agreed to 0.1 mV. The
halves of the 5 ps window agreed with each other (0.2056 and 0.2071 %/%), as did those at 3 ps
(0.1914, 0.1921). At vdd x 0.99, 1.00 and 1.01 the 5 ps runs read -22, -110 and +68 ppm off the
3 ps runs. The larger step cut the supply runs' time points from 24732 to 16246 and the bench's
CPU from 294 to 200 s.

**Cause:** the figure is a frequency difference of about 0.2 % between supplies. An error of the
time step of about 100 ppm that is not the same at the three supplies moves it by several
percent. The step changes how the FLL's switched-capacitor charge and the ring's edges are
integrated. The fll bench's 64-LSB steps also came out 3 to 4 % larger at 5 ps (tt). From 3 to
2 ps the figure moved by only 0.0002 %/%: at 2 ps the same point read 0.1914 %/% (the same code;
the slopes below and above the nominal supply +0.1914 and +0.1843, against +0.1916 and +0.1878
at 3 ps). That is within the scatter of the 2 ps window's halves (0.1879 and 0.1946). The 2 ps
run took 46457 time points and 391 s of CPU, against 31667 and 294 s at 3 ps.

**Tried:** 5 ps in the code runs and the supply runs, at ss -40 C only; 2 ps there as a check of
3 ps. Then 5 ps in the two code runs alone, the supply runs at 3 ps, at every point that a row
reads (copies of f906ea5, 2026-12-21). Against the CI run of 3cab047 (a tenth of the margin in
brackets): tt 0.1413 against 0.1371 (0.0063), ss 0.1689 against 0.1685 (0.0032), ff 0.1535
against 0.1334 (0.0067), tt -40 C 0.1749 against 0.1536 (0.0046), ss -40 C 0.1916, the same, tt
105 C 0.1228 against 0.1257 (0.0074), ff 105 C 0.1114 against 0.1195 (0.0081). 3 ps runs beside
them gave 0.1536 at tt -40 C and 0.1334 at ff -40 C, as in CI. The code runs at 5 ps read their
frequencies 100 to 500 ppm off, which moved the code for 4 GHz by one or two LSB (tt -40 C 562.6
to 564.3, ff -40 C 214.4 to 215.7). At ss -40 C they put the same code and start state in the
supply deck to the digit. A supply run's reading then moves within the scatter of its window:
the halves read 0.1810 and 0.1681 %/% at tt -40 C and 0.1456 and 0.1611 at ff -40 C. So a code
one LSB away moves the figure by up to 15 %. The code runs cost 50 to 64 s of the bench's 250
to 294 s of CPU, and at 5 ps about 15 s less.

**Kept:** 3 ps in every run of the pushing bench, which is unchanged. The figure's own scatter
(a code one LSB away, or either half of the window) is larger than a tenth of the margin at the
-40 C points. Any change that moves the code or the supply runs' start moves the figure by more
than that, and so does any change of the supply runs themselves.
