# Two cheaper DCO decks moved the bandwidth rows by the loop model's own scatter

**Seen:** the model bench at tt (signoff sim, 2026-12-21) with benches/pll_dco.sp cut to two copies
(a and c: copy b's prop step of the edges feeds no row) and the low-power run cut from 18 to 14 ns
(read from 9 ns in place of 10): 872 one-core seconds in place of 964 for the same bench with the
decks unchanged (the DCO decks 86 and 105 s against 128 and 202 s). Against the unchanged decks:
bw_lowpower_mhz 2.3042 -> 2.2511 (-0.053 MHz, a tenth of its margin is 0.030) and
bw_lownoise_l_mhz 5.1186 -> 5.0271 (-0.092, a tenth 0.088); bw_lownoise_mhz -0.034,
bw_lowpower_l_mhz -0.035, param_drift_pct 0.81 -> 1.20 (the 32-code step lp1, 1.2 %), the
jitters and the powers within a tenth of their margins.

**Cause:** the bandwidth rows are the worst of eight seeds of the loop model's bang-bang time
series (model/loop.py seed_bandwidths), which takes the DCO's wander a cycle from the detector's
mean current, Vsw and VR of copy a. A bang-bang loop's decisions follow its noise's every bit, so
a change of the input too small to matter still gives another series: on the unchanged run's
figures (model/budget.py and model/loop.py alone, no simulation) the detector's current times
1.00001 moved bw_lowpower_mhz by -0.025 MHz and bw_lownoise_l_mhz by -0.053 MHz; times 0.999
to 1.0064 the four bandwidth rows moved by -0.064 to +0.102 MHz in no order. Cutting copy b moved copy a's detector
current by -0.63 % (lp0) and the shorter low-power window by -0.05 % (lp1): either gives the rows
a new draw from their scatter.

Copy b's current is not numerical noise alone: the copies share the en and lp nets (1 kohm
drivers), which their detectors' switching kicks. Copy a's detector read 1.0349 mA with three
copies, 1.0283 mA with two and 1.0242 mA alone (a deck of copy a only, 10 ns, tt, run by hand),
Vsw and VR within 0.01 %: each copy adds about 0.4 % to copy a's current through those nets. The
single DCO of the product is nearer the two-copy reading, but the bandwidth's move is the
scatter, not that 0.4 %.

**Tried:** the two changes together (above), one tt run. The low-power window was also read again
from the 18 ns run's own waves: cut at 14 ns and read from 9 ns the period read 0.07 % shorter and
the 32-code step 1.1 % larger (still settling), the detector's current, Vsw and VR within 0.04 %.

**Kept:** neither: the bench keeps its three copies and the 18 ns low-power run (benches/pll.py
MODEL_COPIES, T_DCO_S). dco_deck takes the copies as an argument and analyse_dco reads a deck
without copy b (tested), so two copies are one line away once the bandwidth rows' scatter is
judged (more seeds, or a reading of the rows that does not hang on one series), or once en and
lp get a driver for each copy, as bias_r did (docs/failures/model-dco-copies-bias.md).
