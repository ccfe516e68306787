# The optimum of eq. (34) is 0.280 V, not the paper's 0.271 V

**Seen:** model/budget.py `check()` minimises eq. (34) of Jang et al., "A Noise Reconfigurable
All-Digital Phase-Locked Loop Using a Switched Capacitor-Based Frequency-Locked Loop and a Noise
Detector", Section III, over Vsw with VR = VB - Vsw at the constants the paper gives for it
(VB 0.5 V, 300 K, 3 mA, gamma_n = gamma_p = 2/3, vT 26 mV, m 1.2): the optimum is Vsw = 0.2803 V,
VR = 0.2197 V, 9.3 mV from the paper's 0.271 / 0.229 V (the check allows 2 mV). With m = 1.0
(Fig. 12's caption lists no m) it is 0.2753 V, 4.3 mV off. The golden-section result is the root
of the derivative (tests/test_budget.py checks both). The paper's Fig. 12 (L at 10 MHz against
Vsw) is not in the text available here, so its minimum cannot be read off the plot.

**Cause:** the paper's printed numbers do not follow from its own equations. Every step was
rederived and compared with the code, term by term:

- Csw: kT/C sampled twice a cycle, (19) to (21), is a resistor R_eq = Vsw / I; the closed-loop gain
  A_noise = 1/alpha = 1 + m vT / Vsw ((16), (17), (22), (23); rederived from
  I_F = Vs / (Rs + R_eq), dI_F/df = alpha I / f) cancels alpha: (28), (A1) = 4kT / (I Vsw).
- M1: fraction (1 - alpha), g_m1 = I / (m vT): (29), (A5) = gamma_n m vT / Vsw^2 * 4kT / I.
- R0: 4kT / R0 with R0 = VR / I, fraction beta = VR / (VR + m vT) ((27), printed with a garbled
  "V_P" for V_R): (30), (A3) = A^2 beta^2 * 4kT / (I VR).
- M2: fraction (1 - beta), g_m2 = I / (m vT): (31), (A6) = A^2 gamma_p m vT / (VR + m vT)^2 * 4kT / I.
  (31) and (A4) print g_m1 and (A4) gamma_n for M2; in weak inversion at the same current
  g_m1 = g_m2, and gamma_n = gamma_p here, so the slip changes nothing.
- Their sum is (32); with (33) VB = Vsw + VR it is (34) as printed (the same grouping is printed
  in (32), (34) and (35), so an extraction slip in one of them is unlikely).
- Held fixed: I and f_out (so Csw = I / (Vsw f) and R0 = VR / I follow Vsw, VR), as the paper
  says ("differentiating (34)"); T only scales (34) (the text's "300 °C" is 300 K: vT is given
  as 26 mV, which is the only way T enters the optimum).
- Saturation, Appendix B: (B1), (B2) are alpha, beta with m vT replaced by Vov / 2, and (B3),
  (B4), (B5) are exactly (A5), (A6), (32) with the same replacement; so (B5) is (34) with
  m vT -> Vov / 2 and gives the subthreshold optimum at Vov = 2 m vT. The code's `fll_terms`
  matches (A1), (A3), (A5), (A6), (B1) to (B4) term by term.

To first order in m vT / VB, the optimum of (34) is Vsw - VB/2 = m vT (31.2 mV at m 1.2;
exact 30.3 mV), whatever gamma (gamma_n = gamma_p) and whatever power of A_noise: the A_noise terms cancel at
Vsw = VR, and the skew comes from beta^2 in the R0 term. The paper's 21 mV needs m vT = 21.5 mV
(19.4 to 23.6 mV for the 2 mV window): m = 0.83 at 26 mV, below the physical m >= 1. The
paper's remark that Vsw is weighted more "because A_noise affects both the noise from C_sw and
V_R" does not hold for (34) either: without A_noise the optimum is 0.2805 V.

The readings tried, as three recorded attempts (numerical minimum over 0 < Vsw < VB on a 1 uV
grid or by golden section; VB 0.5 V, vT 26 mV, gamma 2/3, I and f held unless said; Vsw / VR
in V; the window is the check's 2 mV):

**Attempt 1: eq. (34) as printed** (model/budget.py `eq34`, `optimum_vsw`; tests/test_budget.py):
Vsw 0.2803 / VR 0.2197 V at m 1.2 and 0.2753 V at m 1.0 (Fig. 12's caption lists no m); the
golden-section result is the root of the derivative. Miss: 9.3 mV (m 1.2), 4.3 mV (m 1.0).

**Attempt 2: the constants changed, the expression kept.** What changed: vT, gamma, m and the
temperature, one at a time and together.

| reading | m 1.2 | m 1.0 |
|---|---|---|
| vT = kT/q at 300 K (25.85 mV) | 0.2801 | 0.2752 |
| gamma 1/2, m/2, 1 | 0.2814, 0.2807, 0.2783 | 0.2761, 0.2761, 0.2739 |
| the text's "300 °C" read as 573 K, vT = kT/q there (49.4 mV) | 0.3068 | 0.2975 |
| m dropped in one or more of the four m vT of (34) (15 cases) | 0.2734 to 0.2823 | - |

Best: 0.2734 V (2.4 mV off, outside the window). The only constant that lands in the window is
m vT = 21.5 mV (19.4 to 23.6 mV): m = 0.83 at 26 mV, below the physical m >= 1.

**Attempt 3: the expression's structure changed.** What changed: the closed-loop gain, the
terms kept, the quantity held, Appendix B's saturation form, and misreadings of the brackets.

| reading | m 1.2 | m 1.0 |
|---|---|---|
| A_noise not squared / left out of the R0, M2 terms | 0.2801 / 0.2805 | 0.2752 / 0.2755 |
| A_noise^2 also on the Csw term (no alpha cancel) | 0.3002 | 0.2928 |
| A_noise^2 on both FLL terms (Csw and M1 included) | 0.3018 | 0.2941 |
| A_noise = 1 + vT / Vsw (m left out of the closed-loop gain only) | 0.2802 | 0.2753 |
| A_noise held constant in the derivative (self-consistent) | 0.2659 | 0.2632 |
| M1 and M2 dropped ("relatively negligible", Section III) | 0.2859 | 0.2791 |
| M1 and M2 dropped, beta = 1 | 0.2509 | 0.2506 |
| (35)'s equal-voltage form, with or without A_noise^2 | 0.2498 / 0.2500 | 0.2498 / 0.2500 |
| no closed-loop gain at all (sum of (22) to (26)) | 0.2500 | 0.2500 |
| A_noise = 1 + m vT / VR | 0.2500 | 0.2500 |
| gamma_p vT in place of gamma_p m vT (M2 numerator only) | 0.2823 | 0.2753 |
| the R0 term's beta^2 taken as beta (one factor VR / (VR + m vT) less) | 0.2636 | 0.2616 |
| the first term read as 1 / Vsw + gamma_n m vT / Vsw (not dimensionally consistent) | 0.2732 | 0.2692 |
| R0 held, I = VR / R0 | 0.1846 | 0.1820 |
| Csw held, I = Csw Vsw f | 0.3651 | 0.3597 |
| (B5) with Vov = m vT | 0.2653 | 0.2628 |
| (B5) with Vov = 2 m vT (same g_m as weak inversion) | 0.2803 | 0.2753 |
| M2 with (B4)'s 8kT in the weak-inversion term (2 gamma_p m vT) | 0.2698 / 0.2302 | 0.2666 |
| the same on M1 and M2 | 0.2768 | 0.2727 |
| M1 term left out, M2 kept (gamma_n = 0) | 0.2719 / 0.2281 | 0.2681 |
| M2 term left out, M1 kept (gamma_p = 0) | 0.2945 | 0.2865 |

Three rows land within 2 mV of 0.271 V: 8kT on M2 only (0.2698 V, m 1.2), M1 left out with M2
kept (0.2719 V, m 1.2), and the first term's bracket misread (0.2692 V, m 1.0). None is the
paper's: each contradicts (A5), (A6), (32), (34) and (35) as printed (the last adds volts to a
pure number), and each is one pick out of some forty-five variants spread over 0.18 to 0.37 V, so
landing in a 4 mV window by chance is expected. (An earlier version of this note gave 0.2712 V for
gamma_p vT in the M2 term; evaluated again it is 0.2823 V.) The rows of attempts 2 and 3 were
evaluated with a short script outside the project on the same expressions; the three readings
added last (573 K, A_noise on both FLL terms, the misread bracket, beta for beta^2, vT in A_noise)
were evaluated on a 1 uV grid over 0.05 to 0.45 V.

So analysis and three recorded attempts leave the row out of reach. Its figure is the check's:
0.2803 V with the paper's constants (m 1.2), 9.3 mV from 0.271 V against a 2 mV window; the
nearest reading of the paper's own expression is 0.2753 V (m 1.0, which Fig. 12's caption
leaves open), 4.3 mV off.

**Fix:** none: no reading that is the paper's own gives 0.271 / 0.229 V. The budget uses
eq. (34) as printed (it is what Appendix A derives, checked term by term), `check()` reports the
difference and fails, and its test stands as a listed miss (pytest xfail, strict). The optimum
check does not enter the jitter figures: the budget evaluates (32) at the design's VR and Vsw
(0.12 / 0.13 V, set by the supply headroom, not by this optimum), where Csw, M1, R0, M2 give
42 %, 7 %, 44 %, 8 % of the FLL term.
