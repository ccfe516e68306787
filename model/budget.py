#!/usr/bin/env python3
"""Noise budget of oscsampclk: the PLL's output phase noise by source, and its rms jitter (an
estimate: ngspice has no periodic noise analysis and its devices are silent in a transient).

Reference: T. Jang et al., "A Noise Reconfigurable All-Digital Phase-Locked Loop Using a Switched
Capacitor-Based Frequency-Locked Loop and a Noise Detector", IEEE JSSC, Jan. 2018 (below: the
paper), Sections II, III, IV-B and Appendices A and B.

Conventions. L(f) is the single-sideband phase noise in 1/Hz (dBc/Hz as 10 log10), S_phi = 2 L the
one-sided phase spectrum, and the rms jitter over [f1, f2] at the carrier f0 is
    sigma_t = sqrt(2 * integral_f1^f2 L(f) df) / (2 pi f0)                          (J)
(so a flat -100 dBc/Hz over 100 kHz..100 MHz at 4 GHz gives 5.623 ps).

1. The switched-capacitor FLL (the paper, Section III). The detector current I (= VR / R0) and the
   current that Csw draws balance; the noise of Csw (kT/C sampled twice a switching cycle, eq. (19)
   to (21): a resistor of R_eq), of R0 and of the two devices M1 (NMOS on the switched-capacitor
   node) and M2 (PMOS on R0), divided by the current ratios alpha = Vsw / (Vsw + m vT) (eq. (23))
   and beta = VR / (VR + m vT) (eq. (27)), reach the output frequency through the closed FLL's
   gain A_noise = 1 + m vT / Vsw (eq. (17)):
       L_Csw = 4kT / (I Vsw)                       * f0^2 / f^2     (eq. (28), (A1))
       L_M1  = gamma_n m vT / Vsw^2 * 4kT / I      * f0^2 / f^2     (eq. (29), (A5))
       L_R0  = A^2 beta^2 / VR * 4kT / I           * f0^2 / f^2     (eq. (30), (A3))
       L_M2  = A^2 gamma_p m vT / (VR + m vT)^2 * 4kT / I * f0^2 / f^2   (eq. (31), (A6))
   whose sum is eq. (32); with VR = VB - Vsw it is eq. (34):
       L(f) = 4kT/I * [ 1/Vsw (1 + gamma_n m vT / Vsw)
                        + (1 + m vT/Vsw)^2 (VB - Vsw + gamma_p m vT) / (VB - Vsw + m vT)^2 ] f0^2/f^2
   In saturation (Appendix B, eq. (B1) to (B5)) m vT is replaced by Vov / 2 in alpha and beta and
   the device terms become (B3), (B4); `fll_terms(..., vov_m1=, vov_m2=)` takes that form.
   Two readings of the expression (READINGS). The paper builds it from one-sided 4kT/R densities
   (eq. (19) to (21), Appendix A), so it is the one-sided S_phi(f), 3 dB above L(f) = S_phi / 2:
   the reading "one_sided". The budget's jitter takes it as L(f) itself, the reading "printed",
   which keeps the jitter on the high side. The same coefficient sets the DCO's wander a
   reference cycle in the loop model, and the bang-bang bandwidth falls as the wander grows, so
   the higher reading is the low side of the bandwidth: the bandwidth is read under both
   (benches/pll.py prints the "printed" reading as the specification's rows, the "one_sided" one
   as the project's own rows).
   The detector's noise reaches the output low-passed by the FLL's closed loop (the paper,
   Section II-B, Fig. 6), taken as first order at the FLL bandwidth f_fll:
       L_fll,out(f) = L_eq34(f) * f_fll^2 / (f^2 + f_fll^2)
   check() verifies the optimum of eq. (34) over Vsw numerically (the paper: Vsw = 0.271 V,
   VR = 0.229 V for VB = 0.5 V, Section III); see check() for what it finds.

2. The ring (Hajimiri's impulse sensitivity function, in time units). A charge dq into a ring node
   at phase theta of the cycle shifts every later edge by dt = h(theta) dq (s/C; h = Gamma /
   (q_max w0)). A noise current at that node with one-sided density S_i(theta, f) (cyclostationary:
   it depends on the phase through the bias point) gives the time a random walk of diffusion
   D = mean_theta(h^2 S_w) / 2 for its white part, and a flicker part through the ISF's mean:
       L_node(f) = f0^2 / (2 f^2) * [ mean_theta(h^2 S_w(theta))
                                     + mean_theta(h sqrt(S_fl(theta, f)))^2 ]          (R)
   (Hajimiri and Lee, 1998: L = Gamma_rms^2 S_i / (2 q_max^2 dw^2) for the white part, with
   dw = 2 pi f.) The ring's eight nodes are alike, each the kicked node's waveform shifted by its
   own delay, so the ring's L is the sum over the nodes of (R) with h and S at the shifted
   phases. Noise at different nodes is taken as uncorrelated. S_i comes from `.noise` with the
   ring's nodes held at a bias point of the cycle (the noise current into each holding source);
   h from small charge kicks in one transient. Inside the DCO the FLL high-passes the ring's
   noise: L_ring,out = L_ring * f^2 / (f^2 + f_fll^2) (the paper, Section III, Fig. 8).

3. The phase loop (bang-bang; the paper, Section II-C and IV-B). The detector is linearised with
   K_PD = G / sqrt(2 pi sigma^2) (eq. (18), (40); sigma the rms time error at the detector, G = 1
   when the limit cycle dominates sigma and 2 when the DCO's noise does; here
   G = 1 + sigma_dco^2 / sigma^2, between the two). The loop's open-loop gain OL(z) is the
   discrete per-reference-cycle model of model/loop.py (proportional and integral paths, the
   decision's latency to the code acting, the falling edge, d_cosim's output and the Csw bank's
   capture, up to two reference cycles, and the FLL's lag). The DCO's noise is high-passed,
   |1 / (1 + OL)|^2; the detector's quantisation q = sgn - K_PD e (variance 1 - 2G/pi + G^2/(2 pi)
   for a Gaussian e, white at the reference rate) and the reference are low-passed,
   |OL / (1 + OL)|^2. The reference is ideal unless a floor is given (`--ref-floor`, dBc/Hz at
   250 MHz, times N^2 at the output).

The rms jitter is (J) over 100 kHz to 100 MHz at 4 GHz. Every figure here is an estimate.

`python3 model/budget.py --mode lownoise` prints the budget by source and draws
docs/phase_noise_lownoise.png; without a measured ring (`--figures FILE`, written by the model
bench) it uses the FLL term alone and says so.
"""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

_trapz = getattr(np, "trapezoid", None) or np.trapz   # NumPy 2 renamed trapz

K_B_J_PER_K = 1.380649e-23
Q_E_C = 1.602176634e-19

# The paper's constants for its optimum (Section III, Fig. 12): 300 K, 3 mA, gamma 2/3, vT 26 mV,
# m 1.2, 2 GHz, VB 0.5 V; its optimum Vsw 0.271 V, VR 0.229 V.
PAPER_T_K = 300.0
PAPER_I_A = 3e-3
PAPER_GAMMA = 2.0 / 3.0
PAPER_VT_V = 0.026
PAPER_M = 1.2
PAPER_FOUT_HZ = 2e9
PAPER_VB_V = 0.5
PAPER_VSW_OPT_V = 0.271
PAPER_VR_OPT_V = 0.229
OPT_TOL_V = 2e-3

# This design's FLL (cells/bias_r.sp, cells/freq_det.sp): VR ~0.12 V, Vsw ~0.13 V; the devices are
# in weak inversion (nfin 3200 slvt at ~1 mA). m and gamma for the ASAP7 FinFETs are taken as the
# paper's (1.2, 2/3): no measured value of either is used.
DESIGN_M = 1.2
DESIGN_GAMMA = 2.0 / 3.0

F_LOW_HZ = 100e3
F_HIGH_HZ = 100e6
F0_HZ = 4e9
F_REF_HZ = 250e6
N_DIV = 16


class BudgetError(RuntimeError):
    pass


def thermal_voltage(temp_k):
    return K_B_J_PER_K * temp_k / Q_E_C


# ------------------------------------------------------------------------------------------------
# 1. The switched-capacitor FLL
def fll_terms(i_bias_a, vsw_v, vr_v, temp_k, gamma_n=DESIGN_GAMMA, gamma_p=DESIGN_GAMMA, m=DESIGN_M,
              vt_v=None, vov_m1=None, vov_m2=None):
    """The four contributions of the paper's Section III / Appendix A (B for saturation), each as
    the coefficient c of L(f) = c * f0^2 / f^2 (1/Hz): keys csw (A1), m1 (A5 or B3), r0 (A3),
    m2 (A6 or B4)."""
    if i_bias_a <= 0 or vsw_v <= 0 or vr_v <= 0 or temp_k <= 0:
        raise BudgetError(f"fll_terms needs positive I, Vsw, VR, T (got {i_bias_a}, {vsw_v}, {vr_v}, {temp_k})")
    vt = thermal_voltage(temp_k) if vt_v is None else vt_v
    four_kt_i = 4 * K_B_J_PER_K * temp_k / i_bias_a
    if vov_m1 is None:
        a_m1 = m * vt                       # the source resistance of M1 times I: m vT (eq. (17), (23))
        m1 = gamma_n * a_m1 / vsw_v ** 2 * four_kt_i                               # (A5)
    else:
        a_m1 = vov_m1 / 2                    # (B1): alpha = 2 Vsw / (2 Vsw + Vov)
        m1 = vov_m1 / vsw_v ** 2 * 2 * K_B_J_PER_K * temp_k * gamma_n / i_bias_a   # (B3)
    a_noise = 1 + a_m1 / vsw_v                                                     # (17), 1/alpha
    if vov_m2 is None:
        a_m2 = m * vt
        beta = vr_v / (vr_v + a_m2)                                                # (27)
        m2 = a_noise ** 2 * gamma_p * a_m2 / (vr_v + a_m2) ** 2 * four_kt_i        # (A6)
    else:
        beta = 2 * vr_v / (2 * vr_v + vov_m2)                                      # (B2)
        m2 = a_noise ** 2 * vov_m2 / (2 * vr_v + vov_m2) ** 2 * 8 * K_B_J_PER_K * temp_k * gamma_p / i_bias_a  # (B4)
    csw = four_kt_i / vsw_v                                                        # (A1)
    r0 = a_noise ** 2 * beta ** 2 * four_kt_i / vr_v                               # (A3)
    return {"csw": csw, "m1": m1, "r0": r0, "m2": m2}


def fll_coeff(i_bias_a, vsw_v, vr_v, temp_k, **kw):
    """eq. (32): L(f) = fll_coeff * f0^2 / f^2."""
    return sum(fll_terms(i_bias_a, vsw_v, vr_v, temp_k, **kw).values())


def eq34(vsw_v, vb_v, i_bias_a, temp_k, gamma_n=PAPER_GAMMA, gamma_p=PAPER_GAMMA, m=PAPER_M, vt_v=None):
    """eq. (34) as printed: the coefficient of f0^2/f^2 with VR = VB - Vsw."""
    vt = thermal_voltage(temp_k) if vt_v is None else vt_v
    a = m * vt
    vr = vb_v - vsw_v
    if vsw_v <= 0 or vr <= 0:
        raise BudgetError(f"eq34 needs 0 < Vsw < VB (Vsw {vsw_v}, VB {vb_v})")
    return 4 * K_B_J_PER_K * temp_k / i_bias_a * (
        1 / vsw_v * (1 + gamma_n * a / vsw_v) + (1 + a / vsw_v) ** 2 * (vr + gamma_p * a) / (vr + a) ** 2)


def fll_phase_noise(f_hz, f0_hz, i_bias_a, vsw_v, vr_v, temp_k, f_fll_hz=None, **kw):
    """L(f) of the FLL's detector noise at the DCO's output (1/Hz), low-passed by the FLL's closed
    loop when f_fll_hz is given."""
    f = np.asarray(f_hz, dtype=float)
    out = fll_coeff(i_bias_a, vsw_v, vr_v, temp_k, **kw) * f0_hz ** 2 / f ** 2
    if f_fll_hz is not None:
        out = out * f_fll_hz ** 2 / (f ** 2 + f_fll_hz ** 2)
    return out


def optimum_vsw(vb_v, i_bias_a=PAPER_I_A, temp_k=PAPER_T_K, tol_v=1e-7, **kw):
    """The Vsw that minimises eq. (34) for a given VB (golden-section search on (0, VB))."""
    lo, hi = 1e-3 * vb_v, vb_v * (1 - 1e-3)
    g = (math.sqrt(5) - 1) / 2
    a, b = hi - g * (hi - lo), lo + g * (hi - lo)
    fa, fb = eq34(a, vb_v, i_bias_a, temp_k, **kw), eq34(b, vb_v, i_bias_a, temp_k, **kw)
    while hi - lo > tol_v:
        if fa < fb:
            hi, b, fb = b, a, fa
            a = hi - g * (hi - lo)
            fa = eq34(a, vb_v, i_bias_a, temp_k, **kw)
        else:
            lo, a, fa = a, b, fb
            b = lo + g * (hi - lo)
            fb = eq34(b, vb_v, i_bias_a, temp_k, **kw)
    return (lo + hi) / 2


def check():
    """The paper's optimum of eq. (34) (Section III): VB = 0.5 V, 300 K, 3 mA, gamma 2/3, vT 26 mV,
    m 1.2; the paper gives Vsw = 0.271 V, VR = 0.229 V. Returns (Vsw, VR) found and raises
    BudgetError when Vsw is more than 2 mV from the paper's.

    What it finds: eq. (34) as printed, minimised numerically, has its optimum at Vsw = 0.2803 V
    (m = 1.2) or 0.2753 V (m = 1.0, the value Fig. 12's caption leaves out); the paper's 0.271 V
    needs m vT = 21.5 mV (m = 0.83 at 26 mV, below the physical m >= 1). So this check fails
    with the expression as printed: see docs/failures/budget-optimum.md."""
    vsw = optimum_vsw(PAPER_VB_V, PAPER_I_A, PAPER_T_K, gamma_n=PAPER_GAMMA, gamma_p=PAPER_GAMMA,
                      m=PAPER_M, vt_v=PAPER_VT_V)
    vr = PAPER_VB_V - vsw
    if abs(vsw - PAPER_VSW_OPT_V) > OPT_TOL_V:
        raise BudgetError(f"eq. (34) has its optimum at Vsw = {vsw:.4f} V, VR = {vr:.4f} V for VB = "
                          f"{PAPER_VB_V} V; the paper gives {PAPER_VSW_OPT_V} V / {PAPER_VR_OPT_V} V "
                          f"(tolerance {OPT_TOL_V * 1e3:.0f} mV)")
    return vsw, vr


# ------------------------------------------------------------------------------------------------
# Integration
def log_grid(f1=F_LOW_HZ, f2=F_HIGH_HZ, points=2001):
    return np.logspace(math.log10(f1), math.log10(f2), points)


def integrate_jitter(f_hz, l_lin, f0_hz=F0_HZ, f1=F_LOW_HZ, f2=F_HIGH_HZ):
    """rms jitter (s) of the SSB phase noise L (linear, 1/Hz) over [f1, f2], eq. (J). The spectrum
    is integrated piecewise as a power law between its points (exact for power laws, and for a flat
    spectrum), an interval that f1 or f2 cuts from the cut; it must cover [f1, f2]."""
    f = np.asarray(f_hz, dtype=float)
    l = np.asarray(l_lin, dtype=float)
    if f.ndim != 1 or f.shape != l.shape or len(f) < 2:
        raise BudgetError("integrate_jitter needs two equal 1-D arrays of at least two points")
    if not np.all(np.diff(f) > 0):
        raise BudgetError("integrate_jitter needs increasing frequencies")
    if not np.all(np.isfinite(l)) or np.any(l <= 0):
        raise BudgetError("integrate_jitter needs a finite, positive spectrum")
    if f[0] > f1 * (1 + 1e-9) or f[-1] < f2 * (1 - 1e-9):
        raise BudgetError(f"the spectrum covers {f[0]:.3g}..{f[-1]:.3g} Hz, not {f1:.3g}..{f2:.3g} Hz")
    total = 0.0
    for fa, fb, la, lb in zip(f[:-1], f[1:], l[:-1], l[1:]):
        # the part of each interval inside [f1, f2]: an interval that f1 or f2 cuts counts from
        # the cut, on the same power law
        x0, x1 = max(fa, f1), min(fb, f2)
        if x1 <= x0:
            continue
        slope = math.log(lb / la) / math.log(fb / fa)
        if abs(slope + 1) < 1e-9:
            total += la * fa * math.log(x1 / x0)
        else:
            total += la * fa / (slope + 1) * ((x1 / fa) ** (slope + 1) - (x0 / fa) ** (slope + 1))
    return math.sqrt(2 * total) / (2 * math.pi * f0_hz)


def per_cycle_wander(f_hz, l_lin, f0_hz=F0_HZ, t_ref_s=1 / F_REF_HZ):
    """rms of the DCO's time error accumulated over one reference cycle (s): the structure function
    of the phase at lag T_REF, integral of S_t(f) 4 sin^2(pi f T) df with S_t = 2 L / (2 pi f0)^2."""
    f = np.asarray(f_hz, dtype=float)
    s_t = 2 * np.asarray(l_lin) / (2 * math.pi * f0_hz) ** 2
    integrand = s_t * 4 * np.sin(math.pi * f * t_ref_s) ** 2
    return math.sqrt(float(_trapz(integrand, f)))


# ------------------------------------------------------------------------------------------------
# 2. The ring, from the kicks (ISF) and .noise
def periodic_interp(theta_new, theta, values):
    """Linear interpolation on the unit circle of phase (theta in cycles, any order)."""
    th = np.mod(np.asarray(theta, dtype=float), 1.0)
    order = np.argsort(th)
    th, v = th[order], np.asarray(values, dtype=float)[order]
    th_ext = np.concatenate([th - 1, th, th + 1])
    v_ext = np.concatenate([v, v, v])
    return np.interp(np.mod(theta_new, 1.0), th_ext, v_ext)


def ring_phase_noise(f_hz, f0_hz, isf_theta, isf_s_per_c, node_delays, noise_theta, noise_white, noise_flicker=None,
                     noise_f=None):
    """The ring's L(f) (1/Hz), eq. (R) summed over the nodes.

    isf_theta, isf_s_per_c   the kicked node's ISF in time units: phase of each kick (cycles) and
                             the edge shift per injected charge (s/C)
    node_delays              every ring node's delay after the kicked node (cycles), one per node
    noise_theta              phases of the kicked node at which the noise densities are given
    noise_white              white current density (A^2/Hz) at those phases, the kicked node's
    noise_flicker            (phases x noise_f) excess density above the white (A^2/Hz), or None;
                             interpolated log-log onto f_hz (1/f below noise_f's first point, 0
                             above its last)
    """
    f = np.asarray(f_hz, dtype=float)
    grid = (np.arange(400) + 0.5) / 400
    fl_on_f = None
    if noise_flicker is not None:
        nf = np.asarray(noise_flicker, dtype=float)
        fn = np.asarray(noise_f, dtype=float)
        if nf.shape != (len(noise_theta), len(fn)):
            raise BudgetError(f"noise_flicker is {nf.shape}, not phases x frequencies {(len(noise_theta), len(fn))}")
        fl_on_f = np.zeros((len(noise_theta), len(f)))
        for i in range(len(noise_theta)):
            row = np.maximum(nf[i], 1e-40)
            val = np.exp(np.interp(np.log(f), np.log(fn), np.log(row)))
            val[f < fn[0]] = row[0] * fn[0] / f[f < fn[0]]
            val[f > fn[-1]] = 0.0
            fl_on_f[i] = np.where(val <= 1e-39, 0.0, val)
    total = np.zeros_like(f)
    for delay in node_delays:
        # node k at the kicked node's phase theta is the kicked node at theta - delay: h and S of
        # node k are the kicked node's shifted alike, so each node's means are the kicked node's
        h_k = periodic_interp(grid - delay, isf_theta, isf_s_per_c)
        sw_k = periodic_interp(grid - delay, noise_theta, noise_white)
        white = np.mean(h_k ** 2 * sw_k)
        fl = np.zeros_like(f)
        if fl_on_f is not None:
            for j in range(len(f)):
                sfl = np.clip(periodic_interp(grid - delay, noise_theta, fl_on_f[:, j]), 0, None)
                fl[j] = np.mean(h_k * np.sqrt(sfl)) ** 2
        total += f0_hz ** 2 / (2 * f ** 2) * (white + fl)
    return total


def isf_stats(isf_theta, isf_s_per_c):
    grid = (np.arange(400) + 0.5) / 400
    h = periodic_interp(grid, isf_theta, isf_s_per_c)
    return float(np.sqrt(np.mean(h ** 2))), float(np.mean(h))


# ------------------------------------------------------------------------------------------------
# 3. The phase loop
def quantisation_variance(g):
    """E[(sgn(e) - K e)^2] for a Gaussian e and K = G / (sqrt(2 pi) sigma)."""
    return 1 - 2 * g / math.pi + g ** 2 / (2 * math.pi)


def pll_budget(f_hz, l_fll, l_ring, loop, sigma_guess_s=2e-12, ref_floor_dbc=None, iterations=60):
    """The PLL's output L(f) by source, with the bang-bang gain solved self-consistently.

    l_fll, l_ring   L(f) at the DCO's output, already shaped by the FLL (1/Hz, arrays on f_hz)
    loop            a model.loop.LoopModel (its open_loop(f, k_pd) and constants)
    Returns a dict: the spectra by source, sigma (s), G, k_pd (1/s), f_u (Hz), jitter (s) by source.
    """
    f = np.asarray(f_hz, dtype=float)
    # the phase error's variance needs the spectrum to the reference's Nyquist rate
    f_all = np.logspace(3, math.log10(F_REF_HZ / 2), 3000)
    l_dco_all = np.interp(np.log(f_all), np.log(f), l_fll + l_ring, left=np.nan, right=np.nan)
    # below and above the grid given: the DCO's noise as the 1/f^2 law from the grid's ends
    lo, hi = f_all < f[0], f_all > f[-1]
    l_dco_all[lo] = (l_fll + l_ring)[0] * (f[0] / f_all[lo]) ** 2
    l_dco_all[hi] = (l_fll + l_ring)[-1] * (f[-1] / f_all[hi]) ** 2
    f0, t_ref = loop.f0_hz, loop.t_ref_s
    to_time = 2 / (2 * math.pi * f0) ** 2          # S_t = 2 L / (2 pi f0)^2
    sigma = sigma_guess_s
    g = 2.0
    for _ in range(iterations):
        k = g / (math.sqrt(2 * math.pi) * sigma)
        ol = loop.open_loop(f_all, k)
        hp = np.abs(1 / (1 + ol)) ** 2
        lp = np.abs(ol / (1 + ol)) ** 2
        var_dco = float(_trapz(l_dco_all * to_time * hp, f_all))
        var_q_white = quantisation_variance(g) / k ** 2          # in s^2, per sample
        var_q = float(_trapz(2 * var_q_white * t_ref * lp, f_all))
        # the error at the detector is the output's error less the reference's (ideal): the
        # quantisation reaches it low-passed, as it reaches the output
        new_sigma = math.sqrt(var_dco + var_q)
        new_g = 1 + var_dco / (var_dco + var_q)
        if abs(new_sigma - sigma) < 1e-4 * sigma and abs(new_g - g) < 1e-4:
            sigma, g = new_sigma, new_g
            break
        sigma = 0.5 * sigma + 0.5 * new_sigma
        g = 0.5 * g + 0.5 * new_g
    k = g / (math.sqrt(2 * math.pi) * sigma)
    ol = loop.open_loop(f, k)
    hp = np.abs(1 / (1 + ol)) ** 2
    lp = np.abs(ol / (1 + ol)) ** 2
    # the loop acts once a reference cycle: above f_ref / 2 its discrete transfer only repeats
    # itself (aliases); there the DCO's noise passes as it is and the loop adds nothing
    above = f > 0.5 / t_ref
    hp[above], lp[above] = 1.0, 0.0
    out = {
        "fll": l_fll * hp,
        "ring": l_ring * hp,
        "bang-bang quantisation": 0.5 * (2 * math.pi * f0) ** 2 * 2 * quantisation_variance(g) / k ** 2 * t_ref * lp,
    }
    if ref_floor_dbc is not None:
        out["reference"] = 10 ** (ref_floor_dbc / 10) * (f0 / F_REF_HZ) ** 2 * lp
    total = sum(out.values())
    jit = {name: integrate_jitter(f, np.maximum(l, 1e-300), f0) for name, l in out.items()}
    return {"f": f, "spectra": out, "total": total, "sigma_s": sigma, "g": g, "k_pd": k,
            "f_u_hz": loop.unity_gain_hz(k), "jitter_s": jit,
            "jitter_total_s": integrate_jitter(f, total, f0)}


# ------------------------------------------------------------------------------------------------
# The budget for a mode, from the model bench's figures (or the FLL alone)
MODES = {"lownoise": 0, "lowpower": 1}
# eq. (34)'s coefficient times this factor is L(f)'s: "printed", the expression taken as L (the
# budget's jitter); "one_sided", the expression taken as the one-sided S_phi = 2 L (section 1).
READINGS = {"printed": 1.0, "one_sided": 0.5}


def budget_for_mode(mode, figures, gains=None, ref_floor_dbc=None, reading="printed"):
    """figures: the model bench's measured figures (dict, see benches/pll.py measure_blocks()),
    gains: tracking gains for model.loop (default: model.loop.DESIGN_GAINS), reading: a key of
    READINGS, the reading of eq. (34) for the FLL's spectrum and the DCO's wander a cycle. The
    ring's impulse sensitivity and noise are the mode's own (figures["ring_lp1"] in the low-power
    mode) where the figures hold them, else figures["ring"]."""
    if reading not in READINGS:
        raise BudgetError(f"reading {reading!r} is not one of {', '.join(READINGS)}")
    factor = READINGS[reading]
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from model import loop as loopmod  # noqa: E402
    lp = MODES[mode]
    fig = figures[f"lp{lp}"]
    f = log_grid(1e4, 1e9, 1201)
    l_fll = factor * fll_phase_noise(f, F0_HZ, fig["i_det_a"], fig["vsw_v"], fig["vr_v"], figures["temp_k"],
                                     f_fll_hz=fig["fll_bw_hz"])
    ring_key = f"ring_lp{lp}" if f"ring_lp{lp}" in figures else "ring"
    if ring_key in figures:
        r = figures[ring_key]
        l_ring_free = ring_phase_noise(f, r["f0_hz"], r["isf_theta"], r["isf_s_per_c"], r["node_delays"],
                                       r["noise_theta"], r["noise_white"], r["noise_flicker"], r["noise_f"])
        l_ring_free = l_ring_free * (F0_HZ / r["f0_hz"]) ** 2
        l_ring = l_ring_free * f ** 2 / (f ** 2 + fig["fll_bw_hz"] ** 2)
    else:
        l_ring = np.full_like(f, 1e-300)
    model = loopmod.LoopModel.from_figures(figures, lp, gains)
    result = pll_budget(f, l_fll, l_ring, model, ref_floor_dbc=ref_floor_dbc)
    result["l_dco"] = l_fll + l_ring
    # the random walk a reference cycle for the time-domain model: the DCO's white frequency noise,
    # eq. (34)'s coefficient (L f^2 / f0^2) times T_ref; the ring's noise, high-passed by the FLL,
    # is a bounded phase noise that does not accumulate, and stays in the linear budget only
    coeff = factor * fll_coeff(fig["i_det_a"], fig["vsw_v"], fig["vr_v"], figures["temp_k"])
    result["per_cycle_wander_s"] = math.sqrt(coeff / F_REF_HZ)
    result["has_ring"] = ring_key in figures
    result["ring_from"] = ring_key if ring_key in figures else None
    result["reading"] = reading
    return result


def plot(result, mode, run_name, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = result["f"]
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=80)
    for name, l in result["spectra"].items():
        ax.semilogx(f, 10 * np.log10(np.maximum(l, 1e-30)), label=f"{name} ({result['jitter_s'][name] * 1e12:.2f} ps)")
    ax.semilogx(f, 10 * np.log10(result["total"]), "k", lw=2,
                label=f"total ({result['jitter_total_s'] * 1e12:.2f} ps rms, 100 kHz-100 MHz)")
    ax.semilogx(f, 10 * np.log10(result["l_dco"]), "k:", label="DCO alone (FLL closed)")
    ax.axvspan(F_LOW_HZ, F_HIGH_HZ, color="0.93", zorder=0)
    ax.set_xlim(1e4, 1e9)
    ax.set_ylim(-160, -60)
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    import textwrap
    ax.set_title("\n".join([f"oscsampclk {mode} at 4 GHz: phase noise ESTIMATE (model/budget.py)"]
                           + textwrap.wrap(run_name, 90)), fontsize=7)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--mode", choices=list(MODES), required=True)
    parser.add_argument("--figures", help="model bench's figures (model_figures.json in its run folder)")
    parser.add_argument("--plot", help="PNG to draw (default docs/phase_noise_<mode>.png)")
    parser.add_argument("--ref-floor", type=float, default=None, help="reference floor, dBc/Hz at 250 MHz")
    parser.add_argument("--label", help="the run's name for the plot (with --figures)")
    parser.add_argument("--reading", choices=list(READINGS), default="printed",
                        help="eq. (34) read as L (printed, the default) or as the one-sided S_phi")
    args = parser.parse_args(argv)
    root = Path(__file__).resolve().parents[1]
    check_text = "check(): "
    try:
        vsw, vr = check()
        check_text += f"optimum of eq. (34) Vsw {vsw:.4f} V, VR {vr:.4f} V (paper 0.271 / 0.229)"
        check_ok = True
    except BudgetError as error:
        check_text += f"FAILED: {error}"
        check_ok = False
    print(check_text)
    if args.figures:
        figures = json.loads(Path(args.figures).read_text())
        run_name = args.label or "model bench figures given"
    else:
        candidates = [root / "build/signoff/oscsampclk/spec/model/tt/model_figures.json",
                      root / "build/signoff/oscsampclk.sim.model/spec/model/tt/model_figures.json"]
        found = [c for c in candidates if c.exists()]
        default = found[0] if found else candidates[0]
        if not found:
            print(f"budget: no figures: run the model bench (signoff sim signoff/oscsampclk.toml model "
                  f"--corner tt) or give --figures", file=sys.stderr)
            return 1
        figures = json.loads(default.read_text())
        run_name = f"model bench run {default.parent.relative_to(root)}"
    for lp, gains in figures.get("loop_figures", {}).items():
        figures[lp].update(gains)       # the DCO's gains that the model bench ran the loop on
    fll_from = figures.get(f"lp{MODES[args.mode]}", {}).get("fll_bw_from", "?")
    run_name += f", corner {figures.get('corner', '?')}, FLL bandwidth from {fll_from}"
    result = budget_for_mode(args.mode, figures, ref_floor_dbc=args.ref_floor, reading=args.reading)
    print(f"noise budget, {args.mode} mode, 4 GHz, corner {figures.get('corner', '?')} "
          f"(ESTIMATE from .noise, impulse sensitivity and eq. (34), reading {args.reading}); {run_name}")
    for name, j in result["jitter_s"].items():
        print(f"  {name:24s} {j * 1e12:7.3f} ps rms (estimate)")
    print(f"  {'total':24s} {result['jitter_total_s'] * 1e12:7.3f} ps rms, 100 kHz-100 MHz (estimate)")
    print(f"  sigma at the detector {result['sigma_s'] * 1e12:.3f} ps, G {result['g']:.2f}, "
          f"bang-bang bandwidth {result['f_u_hz'] / 1e6:.2f} MHz, DCO wander per reference cycle "
          f"{result['per_cycle_wander_s'] * 1e12:.3f} ps (estimates)")
    if not result["has_ring"]:
        print("  the ring's noise is not in these figures (no ring measurement given)")
    out = Path(args.plot) if args.plot else root / f"docs/phase_noise_{args.mode}.png"
    plot(result, args.mode, run_name, out)
    print(f"  plot: {out}")
    return 0 if check_ok else 1


if __name__ == "__main__":
    sys.exit(main())
