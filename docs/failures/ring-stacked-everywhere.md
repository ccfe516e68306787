# Ring with every l=40n device drawn as two 20 nm devices: too slow at ss 105 C

**Tried:** `ring4` with each of its 24 l=40n devices (main pull-ups and pull-downs nfin=3, the
cross-coupled pair nfin=2) replaced by a series stack of two l=20n devices of the same fins, the
footers, switches and the 0.5 fF load unchanged. An earlier run of this ring met every row at tt
but gave the fll bench no figure at ss and did not start in the low-noise mode at ff; it was not
kept, and its figures are not on record.

**Seen (redrawn here, schematic, 2026-12-20):** a scratch deck of the ring alone with its loads
(tspc_div2 on p0, clk_buf into 20 fF on n0, vctrl held, 4 ns from the start pattern, the last
2 ns read) at ss 105 C gave 3.32 / 3.98 / 4.29 / 4.45 GHz at vctrl 0.37 / 0.40 / 0.43 / 0.46 V
without junction geometry, and 3.03 / 3.60 / 3.87 GHz at 0.37 / 0.40 / 0.43 V with it, against
4.16 / 5.34 / 6.08 GHz for the l=40n ring. At tt 25 C it ran 3.04 GHz at 0.37 V (3.94 for the
l=40n ring), about 25 % slower at every corner. Closed with the FLL (benches/dco_closed.sp's
deck and start state, 4 GHz code, 10 ns), the stack without junctions started in both bias
modes at ff -40 C (3.974 and 3.945 GHz at the end, vctrl kicked down to 0.317 V in the
low-noise mode and recovered).

**Cause:** a stack of two 20 nm devices of the same fins drives less than one l=40n device, and
at ss 105 C, where the unstarved ring is slowest, the ring's frequency flattens below 5 GHz
across the detector's vctrl window: the FLL cannot reach the fll bench's 5.0 GHz point there
(and where it comes near, the ring's gain that sets the FLL's bandwidth has fallen to a
fraction). The start failure at ff was not reproduced at 4 GHz; its cause is not found here.

**Fix:** not this ring. cells/ring4.sp stacks only the pull-ups (two l=20n nfin=4, whose
flicker sets the unstarved rising edge), and draws the pull-downs (in series with the starving
footer) and the pair as single 20 nm devices; its frequency against vctrl is within a few % of
the l=40n ring's at every corner (its header).
