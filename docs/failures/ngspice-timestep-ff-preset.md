# ngspice stopped on "timestep too small" in the ff preset runs

**Seen:** the loop bench's preset runs at ff (0.735 V, -40 C; analog top with held codes, 24 ns)
stopped with `Timestep too small ... trouble with node "xdut.xdco.xbias.enb"` and exit code 0:
at band 2 fine 64 at 7.9 ns with a 4 ps largest step, at band 2 fine 192 at 2.4 ns. The same
decks at tt and ss ran through.

**Tried:** Gear integration (fine 64 ran, fine 192 still stopped), `gmin=1e-12`, `rshunt=1e9`,
`cshunt=1e-17`, `reltol=2e-3`, looser abstol/vntol, 1 fF more on enb, rvt devices in the enable
inverter: each stopped again, most at the same time, so the node that ngspice names is not where
the trouble is. A largest step of 3 ps or 2.5 ps ran both decks through with the trapezoidal rule
(8013 and 9613 points); 5 ps stopped at 0.2 ns.

**Fix:** the loop bench uses a 3 ps largest step for every run (83 points a cycle at 4 GHz), as
the DCO was characterised; the bench already fails a run that stops short of its stop time.
The cause inside the device model is not found.
