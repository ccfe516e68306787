# Divider deck: ngspice stopped short at 2.7 GHz

**Seen.** Divider decks at 2.7 GHz fout (tt and ff, and ff at 105 C) with `tran 3.704p` or
`tran 2p` stopped at 0.7 to 11 ns with "Timestep too small ... trouble with node ck1" (the node
behind the clock source's 200 ohm), and ngspice still exited with code 0. The same decks at 5.5 GHz
(`tran 1.818p`) ran to the end.

**Cause.** Not found. Adding 0.15 fF to the node and switching between gear and trapezoidal
integration did not help; rounding the pulse period moved the failure time with it.

**Fix.** A print step of 1 ps or less (`tran 1p`): all 2.7 GHz decks then reach the stop time.
The characterisation runs check that their vectors reach the stop time and count such a run as
failed, not as a wrong ratio.
