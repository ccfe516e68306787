# The pushing figure moved by 7 % with a 5 ps largest time step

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

**Tried:** 5 ps in the code runs and the supply runs, at ss -40 C only; 2 ps there as a check of 3 ps.

**Kept:** 3 ps in every run of the pushing bench, which is unchanged. The two code runs at 5 ps
alone were not tried. They give the same code at ss -40 C, but they are a fifth of the bench's
simulated time (20 of 92 ns), and their start state feeds the supply runs. Showing that this leaves
the tightest point within 0.00084 %/% would take a run at every point.
