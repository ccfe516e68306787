# The bank's span widened: 2.643 to 5.567 GHz at the worst corners on the tuning bench, not landed

**Aim:** a tuning range of 2.7 to 5.5 GHz at every corner and both temperature ends (against the
specification's 3.0 to 5.0 GHz), with a band overlap of at least 3 % and the 5.5 GHz point at
least 30 mV under the top of the detector's window. On main's bank the CI run of d3c5738
(schematic) read range_low 2.8803 GHz at worst (ff 105 C) and range_high 5.2011 GHz (ss -40 C).

**Sizing (by hand, from that run's range figures):** the FLL makes the period linear in Csw, and
the corners' f_high / f_low (2.49 at ff 105 C to 2.56 at ss -40 C against the bank's own 2.61)
give an extra 80 to 200 fF that the code does not switch. For 5.5 GHz with 2 % to spare at ss -40
C the base (every bit off, junctions and the off bits' series loads included) falls from 2495.4 to
2307.7 fF; for 2.7 GHz with 2 % at ff 105 C the top rises from 6515.5 to 7107 fF, so the bands
and the fine range span 4800 fF against 4020. With the overlap kept near 3.9 % at the slowest
bands (fine range less band step about 3.9 % of the capacitance there): **band step 568 fF (from
472), fine LSB 0.806 fF (from 0.70; fine range 824.5 fF), Cfix 2118.2 fF (from 2326.3)**, every
capacitor from the cell's own step rule with its junctions (fine 0.977, 1.818, 3.463, 6.786,
13.405, 26.639, 53.082, 106.014, 211.831, 423.489 fF; band 583.002, 1165.830, 2331.510 fF; prop
unchanged), the switches' fins scaled with their capacitors (fine 1, 2, 3, 7, 14, 28, 55, 111,
221, 442; band 616, 1232, 2465) and their junctions by the project's rule. The tuning bench's
first estimate (benches/tuning.py C_REF_FF, BAND_FF, LSB_FF) moved to 3917.9, 568 and 0.806 fF.

**Run (signoff sim tuning at tt, ss and ff, schematic, 2026-12-22, two ngspice runs at a time beside
the CI run of 082dfdd):**

| point | range_low (GHz) | range_high (GHz) | band_overlap (%) | kdco_spread (%) | swing (%) | duty (%) | 4 GHz code |
|---|---|---|---|---|---|---|---|
| tt -40 C | 2.1657 | 6.5365 | 4.097 | 1.605 | 101.29 | 50.314 | band 2 fine 489 |
| tt 105 C | 2.2443 | 6.5419 | 3.878 | -3.185 | 100.75 | 50.065 | band 2 fine 590 |
| ss -40 C | 1.8611 | 5.5997 | 4.043 | 18.274 | 101.12 | 50.292 | band 1 fine 506 |
| ss 105 C | 1.9334 | **5.5674** | 3.858 | 12.461 | 99.539 | 49.774 | band 1 fine 582 |
| ff -40 C | 2.5506 | 7.7097 | 4.116 | -13.440 | 101.21 | 50.280 | band 3 fine 645 |
| ff 105 C | **2.6427** | 7.6969 | **3.802** | -18.114 | 100.97 | 50.206 | band 3 fine 773 |

Every sweep point was in regulation. The least headroom under the window's top (vdd - VR - 2kT/q)
was 58.4 mV at ss 105 C band 0 fine 0 (5.567 GHz), 89.2 to 162.1 mV at the other points; above
its bottom (vs + 2kT/q) 56.2 mV at ff 105 C band 7 fine 1023 (2.643 GHz). The typical corner's
fine gain at 4 GHz is 0.8150 MHz/LSB (0.705 on main's bank, +15.6 %). Band 0 fine 0 drifted by
0.24 to 0.35 % over its window at five of the six points (beyond SETTLE_TOL's 0.2 %; it rises,
so its figure is low), as some sweep points do on main's bank. About 34 one-core minutes (2021 s).

**Why it was not landed:** the bank's new steps move every 4 GHz code (tt 25 C from band 2 fine
598 to about fine 514; ff from band 4 to band 3), so the benches' presets (benches/dco_closed.py
BAND_STEP_LSB, FINE_SHARE and CODE_4GHZ_TT; the loop's, ripple's, carry's and start-up's first
codes that follow them), the model's parameters (make params from the tuning, fll, offset and
model benches), the logic bench's corners and the loop's integral gain in LSB (the fine step is
15.6 % larger; the proportional unit is unchanged) all have to be made again and run at every
corner before a full CI run, which did not fit in this session after the CI run of 082dfdd.
Not run on this bank: every bench but tuning, the low-power mode at the band ends (the review's
concern at 2.65 GHz, ff 105 C: the lp 1 points ran only in the 4 GHz band), doubled wire loads.

**Next:** land this bank with those presets and parameters made again, then the loop, model,
ripple, carry, fll, pushing and start-up benches at every corner and `make wires2x`.
