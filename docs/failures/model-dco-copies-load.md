# The prop unit read 3.5 times too large when the DCO copies were loaded differently

**Seen:** benches/pll_dco.sp, first version: copy a with the whole divider, copies b (prop 1) and
c (fine + 32) with a 0.5 fF capacitor for the 2/3 chain on q. b - a read 0.083 ps (1.33 MHz) where
the prop capacitor's step (0.40 fF) stands for ~0.025 ps.

**Cause:** the load on tspc_div2's q moves the edges of the switched capacitor's phases, and with
them the charge each phase moves: about 1e-4 of the frequency, the size of the prop step itself.

**Fix:** every copy gives q the same load (the chain's first cell, its modulus input low): b - a
then reads 0.0239 ps (0.384 MHz) at tt.
