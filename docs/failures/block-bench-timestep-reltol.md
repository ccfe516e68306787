# Divider and offset benches: "timestep too small" at the bench's clock inputs

**Seen.** The divider bench's deck (the divider with its shaping inverters and gate loads, sine
source) stopped with `Timestep too small ... trouble with node "clkm"` (the first shaping
inverter's output) or `"clki"`, and ngspice still exited with code 0, whenever the relative
tolerance was ngspice's 1e-3:
- trapezoidal, 20 ps largest step: at 0.07 to 0.3 ns at tt and ff (2.7 and 5.5 GHz);
- trapezoidal, 5 ps and 3 ps: ff, N = 14 at 2.7 GHz, at 1.2 ns and at 18 ns;
- gear, 10 ps: N = 12, 14, 16 ran at tt, then N = 18 at 2.7 GHz stopped; at ff N = 14 and 16
  at 2.7 GHz stopped at 0.16 and 5.4 ns;
- trtol = 1 ran one 5.5 GHz case at tt (78 points an input cycle) but stopped at ff 2.7 GHz;
- a pulse source instead of the sine, a 200 ohm or 1 kohm source resistor with 2 fF or 50 fF
  on the first gate (time constants 0.1 to 10 ps), rvt or l=20n shaping stages, a 0.3 ns
  delay before the first edge, and a DC operating point instead of uic (it did not converge)
  each stopped the same way. Two inverters driven by the sine, with nothing else in the deck,
  stopped too at ff (reltol 1e-3, 20 ps); one inverter with a 1 fF load ran.
The offset bench's 4-cycle transients of bbpfd (ref behind 200 ohm) stopped on the ref node with
reltol 1e-3 (20 and 50 ps largest steps, trapezoidal and gear); with 3e-4 it ran at tt and ss
(471 points a transient against 693 with 1e-4) but one seed (14) stopped at ff.

**Cause.** Not found (the loop bench's note on the preset runs found the same: the node that
ngspice names is not where the trouble is). In one ff run (chgtol 1e-17, reltol 1e-3, 10 ps)
the last accepted step was a 10 ps step across the second shaping inverter's falling edge
(clkm 0.17 to 0.47 V, clk 0.746 to 0.499 V, clk having stood 11 mV above the supply), after
which the step collapsed to 1e-23 s: the slow part of the sine let the step grow to its largest,
and the fast edge behind it was taken in one step. A looser charge tolerance (1e-15, or the
default 1e-14) with reltol 1e-4 stopped the same way within 0.1 ns, so the truncation-error
control on the small nodes is what keeps the step short enough.

**Fix.** Both benches set `reltol=1e-4` (with `chgtol=1e-16`): the divider with a 10 ps largest
step (reltol 1e-4 with 40 ps stopped at tt 2.7 GHz; with 10 ps it ran the ff N = 14 case that
every looser setting stopped on, 119 points an input cycle), the offset bench with 50 ps (the
seed-free switching points moved by 0.008 and 0.022 ps against reltol 1e-5 with 10 ps). The
price is time points: the divider bench takes about 100 points an input cycle at about 3 ms of
one core each (61k to 80k points, 3.2 to 4.1 one-core minutes a corner), the offset bench 2.1 to
2.6 one-core minutes. Each bench checks that its vectors reach the stop time.
