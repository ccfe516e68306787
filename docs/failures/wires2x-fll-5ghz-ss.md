# At doubled wire loads the fll bench's 5 GHz low-power step at ss 105 C did not settle: fll_bandwidth and fll_hot have no figure

**Seen:** `make wires2x` on 44b6aaa (the cells of the CI run of 082dfdd; 2026-12-22, 14:57 to
15:58 UTC, against that run; docs/wires2x.md). At ss 105 C with every wire load at 0.3 fF the
fll bench stopped at its 5.0 GHz point, band 0 fine 146, in the low-power mode, after its rerun
of that mode: "the last quarter lies 4.403e+06 Hz from the fitted final value, over 5% of the
step: the response has not settled". signoff then gives fll_bandwidth no figure at any corner
and fll_hot none at tt or ff (ss's own temperature is 105 C, so the failed run is one of each
row's runs), though the bench printed bw_mhz 74.156 / 128.512 at tt / ff and 69.950 / 122.940
at tt / ff 105 C. The same bench read 44.083 MHz at ss with the wires as set (the CI run of
082dfdd) and 30.114 MHz at 2x on the clk_buf before (make wires2x on d73113a).

**Cause (from the runs):** at 2x the range shrinks from the top: range_high reads 5.0782 GHz at
ss 105 C (5.242 with the wires as set), so the 5.0 GHz point lies 1.6 % under band 0 fine 0, and
the 5.0 GHz clock point (band 0 fine 71) has the least headroom of that tuning run under the
detector's window, 53.6 mV (69.9 mV at band 0 fine 0 with the wires as set). Near the window's
top the detector's PMOS leaves saturation and the FLL's gain falls; the low-power mode, with half
the detector's current, is the slower one. The 2x start-up bench at ss (below) shows the same
slow FLL.

**Redesign attempt:** the bank's span widened (docs/failures/bank-span-not-landed.md) puts
range_high at 5.567 GHz at ss 105 C with the wires as set, 11 % above 5.0 GHz, with 58.4 mV of
headroom at band 0 fine 0; it was not run at 2x and is not landed. **Not met at 2x** until it is.
