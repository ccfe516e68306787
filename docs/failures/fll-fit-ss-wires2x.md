# With doubled wire loads the FLL bench found no settled response at ss 105 C, 5 GHz, low-power mode

**Seen:** `make wires2x` on eca986d (2026-12-20, cwire 0.3 fF; docs/wires2x.md) gave no figure for
fll_bandwidth at any corner and none for fll_hot: benches/fll.py stopped at ss 105 C with "the
first-order fit ends at its bound (tau 358.1 ns): the blocks can't resolve the response", and
signoff keeps no figure of a row whose run failed at one of its points. The other points of that
run read 86.75 (tt), 159.26 (ff -40 C), 87.67 (tt -40 C), 75.59 (tt 105 C), 118.04 (ff 105 C)
and 44.69 MHz (ss -40 C) against the row's 30 MHz. The run of 78e073e (before the cells had
junctions and 20 nm gates only) had failed at the same point the same way.

The failing deck was the 5.0 GHz point (band 0, fine 153 -> 217). Read from its data (4 ns
windows of the ring's edges; a script outside the project):
- low-noise mode: 5.009 GHz from 2 ns, vctrl 0.4072 V; the step at 10 ns settled to 4.944 GHz
  within about 8 ns.
- low-power mode: 4.17 GHz at 2-4 ns, rising to 4.95 GHz at 14-16 ns (vctrl 0.380 to 0.404 V):
  still rising when the step came at 16 ns, so the step's response sat on the start's tail.
At ss 105 C with doubled wires the top band reaches 5.140 GHz (tuning bench, same run): 5 GHz
lies 2.7 % under the top of the DCO's range, where vctrl is highest (0.404 V) and the ring's gain
in MHz a mV is lowest. With the wires as set (the CI run of a80048a) the same point was run
twice there too (the first run drifting before its step) and gave the row's least figure,
45.35 MHz, in this mode.

**A bench repair and its run:** the fit's search for tau ending at its upper bound (slower than
30 times the record after the step) was reported with the same words as its ending at the lower
bound (faster than the blocks resolve), and the bench ran again only a response found drifting or
unsettled. The two are now separate errors, and the upper bound counts as not settled: the mode
is run once more with 6 ns more before the step and 20 ns after it (benches/fll_fit.py,
benches/fll.py, d2c5dc2). `signoff sim signoff/oscsampclk.toml fll --corner ss --at
cwire=0.3e-15 -j 3` on d2c5dc2 (2026-12-20, schematic): ss -40 C read 44.687 MHz (as in the
wires2x run); at ss 105 C the 5 GHz point was run again (78 ns) and failed again: "the last
quarter lies 5.936e+06 Hz from the fitted final value, over 5% of the step: the response has not
settled". In that run the low-power mode reached 4.979 GHz by 22-24 ns, and after its step
(22 ns) fell to 4.956 (24-26 ns), 4.935 (28-30 ns) and 4.918-4.919 GHz (36-42 ns): a tail of
about 15 MHz, a fifth of the 75 MHz step, over more than 14 ns, which neither fit order
describes. Its vs alternates 0.174/0.176 V between windows (the low-power mode's half-rate
switching).

**Cause, as far as found:** the low-power mode's FLL at 5 GHz near the top of the ring's range at
ss 105 C responds with a slow tail once the wires are doubled; the start estimate (vctrl
0.384 V) is not the whole cause: in the longer run the frequency moved by 4 MHz over the 2 ns before
its step (4.971 to 4.975 GHz) and the 15 MHz tail came after it. What the tail is (the ring's gain at vctrl 0.40 V, the half-rate switching's charge on vs, or
the bank's off bits, whose floating nodes settle slowly after a step: benches/fll.py, STEP_BIT)
was not separated by a run. If it is the FLL's own response, its bandwidth there is below the
row's 30 MHz (a 10 ns time constant is 16 MHz).

**Redesign:** not made. The lever is the DCO's range at ss: a wider bank span (more band
capacitance, a smaller fixed part) would put 5 GHz lower in band 0's range, at lower vctrl and
higher ring gain; that redesign of the bank is open (the thin range_high margin at ss, 5.14 GHz
at 2x), and `make wires2x` would then run again. The row fll_bandwidth is met at every corner
with the wires as set (45.35 MHz at ss, 105 C).

**Found on the way:** a failed fll bench wrote no fll_runs.txt (its runs' seconds were lost with
it), nor a failed pushing bench its record; both now keep the record of the runs they made
(benches/dco_closed.py failed).
