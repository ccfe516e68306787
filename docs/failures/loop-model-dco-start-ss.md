# The loop bench's model on an unsettled DCO at ss

**Seen:** `.ci/run` on a clean clone of ce3a2a5 (2026-12-20; the cells with junctions, the 20 nm
ring and reset delay, the split CL, the 0.5775 fF prop step, the decision register): the loop
bench's model_agreement read 30.0 % at ss against the 20 % row (tt and ff within 6 %; 0.9 % at ss
on the cells before). Transistors: first zero crossing 44.3 ns, peak excursion 18.4 MHz; the
model: 31.0 ns, 23.0 MHz.

**Cause:** the model starts from the DCO alone at the loop's preset code (benches/pll.py
main_loop, the model bench's three-copy DCO deck, 10 ns, read from 5 ns on). That deck starts
every corner from the nominal vctrl and vs (0.37 V and 0.135 V); at ss 105 C the FLL is the
slowest of the corners (78 MHz at 4 GHz in the fll bench) and vctrl first dips to 0.351 V, so
the period was still settling through the reading window: 250.47 ps at 6-7 ns, 250.07 at 7-8,
249.96 at 8-9, 249.94 at 9-10 ns (the deck's own waveform in that run). The window's mean,
250.39 ps, put the model's DCO 0.16 % slow at the preset, where the transistor loop starts at
frequency (its first cycle moved the phase by 0.4 ps): the model's phase ran 6 ps a cycle
faster from the start and crossed zero 13 ns early. Rerunning the model with another FLL
bandwidth (78 to 150 MHz) changed the figure by 1.5 % at most: not the FLL.

**Tried:** the same deck started from the loop's own preset state (its vctrl and vs) in place of
the nominal ones: the start transient is the ring's and the switched capacitor's, not the
start voltages' (vctrl still dipped to 0.345 V in the first nanosecond), and the window's mean
read 250.32 ps; model_agreement 26.1 % at ss (offline, on the CI run's transistor figures).

**Fix:** the loop bench's DCO-alone run lasts 14 ns and is read from 9 ns on (benches/pll.py
LOOP_DCO_S, LOOP_MEAS_S), by when the period has settled at every corner: offline on the same
CI run's transistor figures, ss 249.949 ps, model_agreement 3.2 % (tt 7.1 %, was 5.9 %). The
model bench's own DCO decks are unchanged (they are the parameters' measurement, compared
with the tuning bench's within 0.12 % at every corner). Its cost: 4 ns more of the three-copy
DCO deck at each corner.
