# The optimum of eq. (34) is 0.280 V, not the paper's 0.271 V

**Seen:** model/budget.py `check()` minimises eq. (34) of Jang et al., "A Noise Reconfigurable
All-Digital Phase-Locked Loop ...", Section III, over Vsw with VR = VB - Vsw at the constants the
paper gives for it (VB 0.5 V, 300 K, 3 mA, gamma_n = gamma_p = 2/3, vT 26 mV, m 1.2): the optimum
is Vsw = 0.2803 V, VR = 0.2197 V, 9.3 mV from the paper's 0.271 / 0.229 V (the check allows
2 mV). With m = 1.0 (Fig. 12's caption lists no m) it is 0.2753 V, 4.3 mV off. The golden-section
result is the root of the derivative (tests/test_budget.py checks both).

**Cause:** not found. The four terms of eq. (32) were rederived from Appendix A ((A1), (A3), (A5),
(A6)) and sum to eq. (34) as printed. Variants tried, none natural: A_noise held constant while
differentiating (0.266 V), A_noise not squared (0.280 V), R0 or Csw held instead of the current
(0.182 V, 0.35 V), saturation form (B5) with Vov = m vT (0.266 V). The paper's figure needs
m vT = 21.5 mV (m = 0.83 at 26 mV, below the physical m >= 1), or the M2 term with gamma_p vT in
place of gamma_p m vT (0.2712 V), which Appendix A does not give.

**Fix:** none: the budget uses eq. (34) as printed (it is what Appendix A derives), `check()`
reports the difference and fails, and its test stands as a listed miss (pytest xfail, strict).
The design's VR and Vsw (0.12 / 0.13 V) are set by the supply headroom, not by this optimum.
