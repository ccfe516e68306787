# The first Csw plan could not keep 3 % band overlap at the slow end

Seen (hand check before simulation, confirmed by the tuning sweeps): a band step of 19-20 fF over
3 bits with an 8-bit fine range of 25.5 fF (LSB 0.1 fF) must span the design capacitance from
C4 * 0.8 / 1.155 to C4 * 1.333 / 0.855 (3 to 5 GHz, rfac * cfac from 0.855 to 1.155), a ratio
of 2.25. With the step needed for that span the fine range exceeds it by about 5 fF, 1.8 % of
the capacitance at 3 GHz: less than the 3 % overlap.

Cause: the overlap is a fixed capacitance but it is judged as a share of the frequency; at the slow
end the capacitance is largest.

Fix: fine LSB 0.168 fF (255 LSB = 43 fF, 0.07 % of f at 4 GHz) and band step 29.5 fF at a
nominal 240 fF for 4 GHz. Measured overlap is 4.2-10 % at every corner and temperature (bench
`rundco.py`, sweep of band 0-7 at fine 0 and 255).
