# With doubled wire loads the FLL bench's fit failed at ss, 5 GHz

**Seen:** `make wires2x` (the run of commit 78e073e that docs/wires2x.md names; cwire 0.3 fF)
gave no fll figure at ss: benches/fll.py stopped with "the first-order fit ends at its bound (tau
297.5 ns): the blocks can't resolve the response". The 3.0 and 4.0 GHz points had run (4 GHz once
more, its response found unsettled the first time); the failing deck was the 5.0 GHz point (band
0, fine 135), whose records end at 20 ns (low-noise mode) and 28 ns (low-power mode). Read from
its data (a script outside the project): vctrl settled near 0.405 V in both modes, inside the
ring's range of 0.31 to 0.43 V; the switched-capacitor node vs of the low-power mode moved
0.169, 0.178, 0.177, 0.176, 0.175, 0.175, 0.174 V over successive 4 ns blocks, still drifting at the end.
At tt and ff the same bench read 86.1 and 140.7 MHz with doubled wires (97.6 and 137.4 MHz with
the wires as set); at ss with the wires as set the least was 48.0 MHz, at this same 5 GHz point
in the low-power mode.

**Cause:** not established. At ss the top band reaches 5.12 to 5.14 GHz with doubled wires (5.17
to 5.22 GHz as set), so 5 GHz sits near the top of the ring's range, where the low-power mode's
loop was already the slowest of the row; a response still drifting at the end of the record is
what the fit rejects. Neither a longer record nor the FLL's gain at that point was tried.

**Fix:** none yet: the row fll_bandwidth has no figure at ss with doubled wires (docs/wires2x.md);
with the wires as set it is met at every corner.
