# ngspice stopped on "timestep too small" in preset and loop runs

**Seen:** the loop bench's preset runs at ff (0.735 V, -40 C; analog top with held codes, 24 ns)
stopped with `Timestep too small ... trouble with node "xdut.xdco.xbias.enb"` and exit code 0:
at band 2 fine 64 at 7.9 ns with a 4 ps largest step, at band 2 fine 192 at 2.4 ns. The loop run
at ss (3 ps largest step) stopped the same way at 42.8 ns, naming `vnsel2#branch`.

**Tried, on the ff fine-192 deck with a 4 ps step:** Gear integration, `gmin`, `rshunt=1e9`,
`cshunt=1e-17`, `reltol=2e-3`, looser abstol/vntol, `itl4=100`, KLU, other pivot tolerances,
1 fF more on enb, rvt devices in the enable inverter, and the enable inverter removed (the
trouble moved to the next small inverter node, lpb): each stopped again, most at the same time,
so the node that ngspice names is not where the trouble is. A charge tolerance `chgtol=1e-16`
(ngspice's default is 1e-14 C, more than the charge that a 0.3 fF node holds at 0.7 V) ran that
deck through; with a 3 ps largest step it also ran the ff fine-64 deck (8357 points against 8013
without it), and with 4 ps the ss loop deck past 42.8 ns.

**Fix:** every deck of the loop bench sets `chgtol=1e-16` and a 3 ps largest step (83 points a
cycle at 4 GHz); a run that still stops on a too small step is run once more with two thirds of
that step, and the bench records it in loop_runs.txt. A run that stops short of its stop time
for any other reason fails the bench. The cause inside the device model is not found.
