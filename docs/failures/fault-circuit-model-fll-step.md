# The circuit-model fault stopped the model bench before its jitter

**Seen:** `.ci/run` on a clean clone of 5fce6ef (2026-12-20): the fault fault_circuit_model (bias_r's
Rmida typed 937.5 ohm for 93.75 ohm) was not caught. On the patched copy the model bench exited
with 1 at every corner on the FLL's 4 GHz step ("the frequency drifts by -1.079e+07 Hz before the
step, over 10% of the step (-6.302e+07 Hz): not settled when stepped", tt), so no row of the bench
had a value, and sign-off counts a bench that gives no value as no change from pass to fail.

**Cause:** the FLL's 4 GHz step (the fll bench's decks, for param_drift's comparison of the FLL
bandwidth) was added to the model bench after the fault was last run, and a failed fit there
raised the bench's error. On the patched copy the detector carries 0.4 mA in place of about 1 mA:
the FLL is slower and still drifting when stepped, so the fit refuses it, rightly. The jitter,
bandwidth, lock and power rows do not use that step (the budget and the loop model take the
params' FLL bandwidth), yet they were lost with it.

**Fix:** a step that runs but can't be fitted (not settled, beyond tolerance after its one
correction, a bandwidth that is not a positive number) now costs param_drift_pct its figure only:
the bench says why on stderr and prints every other row, and model_params, with no figure, fails.
A failed simulation still stops the bench. Tests: tests/test_model.py (the model bench without the
FLL's figure prints every row but model_params; the FLL step's errors sorted by kind).

**Since (2026-12-21):** the FLL's step runs after the low-noise DCO run and is not run where that
run's period, 32-code step, wander or divider delay already differs from the params by more than
model_params's limit (benches/pll.py fll_skip_reason): on the patched copy the wander differs by
67 % (tt, ff) and the 32-code step by 68 % (ss), so param_drift_pct prints the largest of the
other rows (67.0, 68.5 and 67.2 %) and model_params fails with a figure; the unsettled step and
its rerun (about 400 one-core seconds a corner) are not run.
