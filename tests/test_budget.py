"""Tests of the noise budget (model/budget.py): eq. (34) of Jang et al., "A Noise Reconfigurable
All-Digital Phase-Locked Loop ...", Section III, its optimum, the jitter integral, the ring's ISF
combination, and the bang-bang bandwidth of the linearised loop."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import budget, loop  # noqa: E402


def test_eq34_hand_value():
    # Hand evaluation (300 K, 1 mA, Vsw 0.13 V, VR 0.12 V, gamma 2/3, m 1.2, vT 26 mV):
    # m vT = 0.0312; 1/Vsw (1 + gamma m vT / Vsw) = 7.6923 * 1.16 = 8.9231;
    # A = 1.24, A^2 (VR + gamma m vT) / (VR + m vT)^2 = 1.5376 * 0.1408 / 0.02286144 = 9.4700;
    # 4kT/I = 1.65678e-17; coefficient 3.04744e-16; at 4 GHz, 1 MHz: 4.8759e-9 = -83.119 dBc/Hz.
    coeff = budget.eq34(0.13, 0.25, 1e-3, 300.0, gamma_n=2 / 3, gamma_p=2 / 3, m=1.2, vt_v=0.026)
    assert coeff == pytest.approx(3.04744e-16, rel=2e-4, abs=0)          # tolerance: the hand value's 5 digits
    l_db = 10 * math.log10(coeff * 4e9 ** 2 / 1e6 ** 2)
    assert l_db == pytest.approx(-83.119, abs=0.01)
    # eq. (32) by its four terms (A1, A3, A5, A6) sums to the same
    terms = budget.fll_terms(1e-3, 0.13, 0.12, 300.0, gamma_n=2 / 3, gamma_p=2 / 3, m=1.2, vt_v=0.026)
    assert sum(terms.values()) == pytest.approx(coeff, rel=1e-12, abs=0)
    assert terms["csw"] == pytest.approx(1.65678e-17 / 0.13, rel=1e-4, abs=0)   # (A1): 4kT / (I Vsw)
    # half the current doubles the noise (eq. (32) has I in the denominator)
    assert budget.eq34(0.13, 0.25, 0.5e-3, 300.0, vt_v=0.026) == pytest.approx(2 * coeff, rel=1e-12, abs=0)


def test_eq34_optimum_is_the_root_of_its_derivative():
    # eq. (34) as printed, at the paper's constants (VB 0.5 V, 300 K, 3 mA, gamma 2/3, vT 26 mV,
    # m 1.2): the golden-section optimum is where a central difference of (34) changes sign; hand
    # scan of (34) on a 0.5 uV grid put it at 0.28029 V (m 1.2) and 0.27533 V (m 1.0).
    for m, hand in ((1.2, 0.28029), (1.0, 0.27533)):
        v = budget.optimum_vsw(0.5, 3e-3, 300.0, m=m, vt_v=0.026)
        assert v == pytest.approx(hand, abs=2e-5)
        h = 1e-5
        lo = budget.eq34(v - h, 0.5, 3e-3, 300.0, m=m, vt_v=0.026)
        mid = budget.eq34(v, 0.5, 3e-3, 300.0, m=m, vt_v=0.026)
        hi = budget.eq34(v + h, 0.5, 3e-3, 300.0, m=m, vt_v=0.026)
        assert mid < lo and mid < hi


@pytest.mark.xfail(strict=True, reason="eq. (34) as printed has its optimum at Vsw = 0.2803 V (m 1.2) or "
                   "0.2753 V (m 1.0), not the paper's 0.271 V: a listed miss, see docs/failures/budget-optimum.md")
def test_check_against_the_papers_optimum():
    vsw, vr = budget.check()          # raises when Vsw is more than 2 mV from 0.271 V
    assert abs(vsw - 0.271) <= 2e-3 and abs(vr - 0.229) <= 2e-3


def test_check_fails_loudly():
    with pytest.raises(budget.BudgetError, match="0.271"):
        budget.check()


def test_flat_spectrum_jitter_closed_form():
    # L = -100 dBc/Hz flat over 100 kHz..100 MHz at 4 GHz:
    # sigma = sqrt(2 * 1e-10 * 99.9e6) / (2 pi 4e9) = 5.6242 ps
    f = budget.log_grid(1e5, 1e8, 301)
    sigma = budget.integrate_jitter(f, np.full_like(f, 1e-10), 4e9)
    assert sigma == pytest.approx(5.6242e-12, rel=1e-4, abs=0)
    # a spectrum 3 dB higher, or the band twice as wide, is caught (sqrt 2 apart)
    assert budget.integrate_jitter(f, np.full_like(f, 2e-10), 4e9) == pytest.approx(math.sqrt(2) * 5.6242e-12, rel=1e-4, abs=0)
    f2 = budget.log_grid(1e5, 2e8, 301)
    wide = budget.integrate_jitter(f2, np.full_like(f2, 1e-10), 4e9, f1=1e5, f2=2e8)
    assert wide / sigma == pytest.approx(math.sqrt(199.9 / 99.9), rel=1e-4)
    # only [f1, f2] counts, whatever the grid holds beyond it (100 MHz falls between two points of
    # this grid: the cut interval counts from the cut; a dropped interval read 0.8 % low)
    assert budget.integrate_jitter(f2, np.full_like(f2, 1e-10), 4e9) == pytest.approx(sigma, rel=1e-9, abs=0)


def test_one_over_f2_spectrum_closed_form():
    # L = a / f^2: integral a (1/f1 - 1/f2); a = 1e3: sigma = sqrt(2e3 (1e-5 - 1e-8)) / (2 pi 4e9)
    f = budget.log_grid(1e5, 1e8, 41)
    sigma = budget.integrate_jitter(f, 1e3 / f ** 2, 4e9)
    assert sigma == pytest.approx(math.sqrt(2e3 * (1e-5 - 1e-8)) / (2 * math.pi * 4e9), rel=1e-9, abs=0)


def test_integration_rejects_bad_spectra():
    f = budget.log_grid(1e5, 1e8, 11)
    with pytest.raises(budget.BudgetError):
        budget.integrate_jitter(f[:5], np.full(5, 1e-10), 4e9)          # does not reach 100 MHz
    with pytest.raises(budget.BudgetError):
        budget.integrate_jitter(f, np.full_like(f, np.nan), 4e9)
    with pytest.raises(budget.BudgetError):
        budget.integrate_jitter(f[::-1], np.full_like(f, 1e-10), 4e9)   # decreasing
    with pytest.raises(budget.BudgetError):
        budget.fll_terms(-1e-3, 0.13, 0.12, 300.0)


def test_ring_isf_combination_closed_form():
    # a constant ISF h and constant white noise S at each of 8 nodes: L = 8 f0^2 h^2 S / (2 f^2)
    theta = np.linspace(0, 1, 20, endpoint=False)
    h, s, f0 = 1.5e4, 4e-24, 4e9
    f = np.array([1e6, 1e7])
    l = budget.ring_phase_noise(f, f0, theta, np.full(20, h), [k / 8 for k in range(8)], theta, np.full(20, s))
    assert l == pytest.approx(8 * f0 ** 2 * h ** 2 * s / (2 * f ** 2), rel=1e-9, abs=0)
    # an ISF that is +h for half the cycle and -h for the other half has the same rms and no mean:
    # its white term is the same, and a flicker density adds nothing through the mean
    sign = np.where(theta < 0.5, h, -h)
    fl = np.full((20, 3), 1e-20)
    l2 = budget.ring_phase_noise(f, f0, theta + 0.025, sign, [0.0], theta, np.full(20, s), fl, [1e3, 1e6, 1e9])
    rms, mean = budget.isf_stats(theta + 0.025, sign)
    assert abs(mean) < 1e-9 * h and rms == pytest.approx(h, rel=0.08)   # the ramps between the samples
    assert l2 == pytest.approx(f0 ** 2 * rms ** 2 * s / (2 * f ** 2), rel=1e-6, abs=0)
    # a constant ISF turns the same flicker into phase noise: (mean h sqrt(S_fl))^2 added
    l3 = budget.ring_phase_noise(np.array([1e6]), f0, theta, np.full(20, h), [0.0], theta, np.full(20, s), fl,
                                 [1e3, 1e6, 1e9])
    assert l3[0] == pytest.approx(f0 ** 2 * (h ** 2 * s + h ** 2 * 1e-20) / (2 * 1e12), rel=1e-6, abs=0)


def test_bang_bang_bandwidth_hand_value():
    # no latency and no FLL lag: OL = K g_p N / (z - 1), |OL| = 1 at 2 sin(pi f T) = K g_p N.
    # K = 2 / (sqrt(2 pi) 3 ps) = 0.265962 / ps, g_p = 0.02 ps (prop unit 0.04 ps, kp 0), N = 16:
    # K g_p N = 0.0851079; f = asin(0.0425539) / (pi 4 ns) = 3.38734 MHz (eq. (40) gives 3.38632).
    gains = loop.Gains(kp0=0, kp1=0, ki0=0, ki1=0, gear_flips=1, gear0_cycles=1)
    model = loop.LoopModel(t0_ps=[200.0] * 8, tfine_ps=[0.05] * 8, tprop_ps=0.04, fll_bw_hz=1e14, offset_ps=0.0,
                           meta_ps=0.0, jitter_ref_ps=0.0, gains=gains, latency_ps=0.0)
    k = 2 / (math.sqrt(2 * math.pi) * 3e-12)
    assert model.unity_gain_hz(k) == pytest.approx(3.38734e6, rel=1e-4)
    # eq. (40): f_u = T K_DCO K_P K_PD / (2 pi M) with K_DCO K_P T^2 / M = N g_p
    assert 16 * 0.02e-12 * k / (2 * math.pi * 4e-9) == pytest.approx(3.38632e6, rel=1e-4)
    # twice the prop unit, twice the bandwidth (to first order)
    model.tprop_ps = 0.08
    assert model.unity_gain_hz(k) == pytest.approx(2 * 3.38734e6, rel=2e-3)


def test_quantisation_variance():
    assert budget.quantisation_variance(2.0) == pytest.approx(1 - 2 / math.pi, rel=1e-12)
    assert budget.quantisation_variance(1.0) == pytest.approx(1 - 2 / math.pi + 1 / (2 * math.pi), rel=1e-12)


# ------------------------------------------------------------------------------------------------
# The two readings of eq. (34), each mode's own ring, and the bench's worst seed
def synthetic_figures(ring_lp1_scale=None):
    """Model-bench figures of a made-up DCO (the design's order of magnitude): the FLL's bias,
    the loop's gains, and a ring of a constant ISF and white noise at each of its 8 nodes."""
    theta = list(np.linspace(0, 1, 20, endpoint=False))
    ring = {"f0_hz": 4e9, "isf_theta": theta, "isf_s_per_c": [1.5e4] * 20, "node_delays": [k / 8 for k in range(8)],
            "noise_theta": theta, "noise_white": [4e-24] * 20, "noise_flicker": None, "noise_f": None}
    figures = {"temp_k": 300.0, "band": 2, "pfd_offset_ps": 0.0, "pfd_meta_ps": 0.0, "ring": ring}
    for lp in (0, 1):
        figures[f"lp{lp}"] = {"i_det_a": 1e-3, "vsw_v": 0.13, "vr_v": 0.12, "fll_bw_hz": 2e8, "t0_ps": 224.0,
                              "tfine_ps": 0.044, "tprop_ps": 0.0425}
    if ring_lp1_scale is not None:
        figures["ring_lp1"] = dict(ring, noise_white=[4e-24 * ring_lp1_scale] * 20)
    return figures


def test_one_sided_reading_halves_the_fll_term_and_the_wander():
    figures = synthetic_figures()
    figures.pop("ring")                                 # the FLL term alone
    printed = budget.budget_for_mode("lownoise", figures, reading="printed")
    one_sided = budget.budget_for_mode("lownoise", figures, reading="one_sided")
    # the wander a cycle: sqrt(coefficient / f_ref), eq. (34)'s coefficient or half of it
    coeff = budget.fll_coeff(1e-3, 0.13, 0.12, 300.0)
    assert printed["per_cycle_wander_s"] == pytest.approx(math.sqrt(coeff / 250e6), rel=1e-12, abs=0)
    assert one_sided["per_cycle_wander_s"] == pytest.approx(math.sqrt(coeff / 2 / 250e6), rel=1e-12, abs=0)
    assert printed["l_dco"] == pytest.approx(2 * one_sided["l_dco"], rel=1e-9, abs=0)
    assert (printed["reading"], one_sided["reading"]) == ("printed", "one_sided")
    assert budget.budget_for_mode("lownoise", figures)["per_cycle_wander_s"] == printed["per_cycle_wander_s"]
    with pytest.raises(budget.BudgetError, match="reading"):
        budget.budget_for_mode("lownoise", figures, reading="L")


def test_each_mode_takes_its_own_ring():
    # the low-power mode's ring with 4 times the noise: its ring spectrum 4 times the shared one's;
    # the low-noise mode keeps "ring"; without ring_lp1 the low-power mode falls back to "ring"
    shared = budget.budget_for_mode("lowpower", synthetic_figures())
    own = budget.budget_for_mode("lowpower", synthetic_figures(ring_lp1_scale=4.0))
    lownoise = budget.budget_for_mode("lownoise", synthetic_figures(ring_lp1_scale=4.0))
    l_fll = budget.fll_phase_noise(shared["f"], 4e9, 1e-3, 0.13, 0.12, 300.0, f_fll_hz=2e8)
    assert (shared["ring_from"], own["ring_from"], lownoise["ring_from"]) == ("ring", "ring_lp1", "ring")
    assert own["l_dco"] - l_fll == pytest.approx(4 * (shared["l_dco"] - l_fll), rel=1e-6, abs=0)
    assert lownoise["l_dco"] == pytest.approx(shared["l_dco"], rel=1e-12, abs=0)


def test_bench_bandwidth_is_the_worst_seed(monkeypatch):
    # the loop model's seeds replaced by known bandwidths: the row reads the one nearest a limit
    # (2 or 6 MHz, as a ratio), in either order of the seeds, under each reading
    sys.path.insert(0, str(ROOT / "benches"))
    import pll  # noqa: E402
    for order in (1, -1):
        values = {1: 3.0, 2: 5.7, 3: 2.2, 4: 4.0}      # 5.7: 5.3 % from 6; 2.2: 10 % from 2

        def fake(models, seeds=loop.BW_SEEDS, workers=1):
            return [[{"seed": s, "bw_hz": v * 1e6, "sigma_s": 3e-12, "g": 2.0,
                      "series_jitter_s": 2e-12} for s, v in list(values.items())[::order]] for _ in models]
        monkeypatch.setattr(loop, "seed_bandwidths_of", fake)
        out = pll.budget_figures(synthetic_figures())
        for mode in ("lownoise", "lowpower"):
            for reading in ("printed", "one_sided"):
                r = out[mode]["readings"][reading]
                assert r["bw_series_mhz"] == pytest.approx(5.7, rel=1e-12, abs=0) and r["bw_worst_seed"] == 2
                assert (r["bw_min_mhz"], r["bw_max_mhz"]) == (2.2, 5.7)
                assert r["bw_spread_pct"] == pytest.approx(100 * 3.5 / 3.725, rel=1e-9, abs=0)
            assert out[mode]["bw_series_mhz"] == out[mode]["readings"]["printed"]["bw_series_mhz"]
            # the readings' wanders: sqrt 2 apart
            assert out[mode]["readings"]["printed"]["jitter_ref_ps"] == pytest.approx(
                math.sqrt(2) * out[mode]["readings"]["one_sided"]["jitter_ref_ps"], rel=1e-12, abs=0)
    # the row's line names the seeds, the spread and the worst seed
    lines = pll.bandwidth_spread_lines(out)
    assert len(lines) == 4 and all("seed 2, 5.700 MHz" in line and "2.200 to 5.700" in line for line in lines)
    assert not any(" = " in line for line in lines)


def test_worst_in_band_picks_the_nearest_limit_in_both_orders():
    for values, worst in (([3.0, 5.9, 2.2], 5.9), ([3.0, 2.05, 5.5], 2.05), ([6.5, 2.2], 6.5), ([1.9, 5.9], 1.9)):
        assert loop.worst_in_band(values, 2.0, 6.0) == worst
        assert loop.worst_in_band(values[::-1], 2.0, 6.0) == worst
    assert loop.band_margin(3.0, 2.0, 6.0) == pytest.approx(math.log(1.5), rel=1e-12, abs=0)
    assert loop.band_margin(5.0, 2.0, 6.0) == pytest.approx(math.log(1.2), rel=1e-12, abs=0)
    assert loop.band_margin(1.5, 2.0, 6.0) < 0 and loop.band_margin(7.0, 2.0, 6.0) < 0
    with pytest.raises(ValueError):
        loop.worst_in_band([], 2.0, 6.0)
    with pytest.raises(ValueError):
        loop.band_margin(float("nan"), 2.0, 6.0)


def test_seed_bandwidths_repeat_and_differ():
    gains = loop.Gains(kp0=0, kp1=0, ki0=0, ki1=4, gear_flips=0, gear0_cycles=0)
    model = loop.LoopModel(t0_ps=[200.0] * 8, tfine_ps=[0.05] * 8, tprop_ps=0.0425, fll_bw_hz=2e8, offset_ps=0.0,
                           meta_ps=0.0, jitter_ref_ps=1.07, gains=gains)
    a = loop.seed_bandwidths(model, seeds=(1, 2))
    b = loop.seed_bandwidths(model, seeds=(2,))
    assert [r["seed"] for r in a] == [1, 2]
    assert a[1]["bw_hz"] == b[0]["bw_hz"] and a[0]["bw_hz"] != a[1]["bw_hz"]
    assert all(1e6 < r["bw_hz"] < 2e7 for r in a)


def test_seed_bandwidths_of_many_processes_equal_one():
    # two models (another jitter), two seeds each: in two processes the same figures in the same
    # order as one after the other here, and as seed_bandwidths of each model
    gains = loop.Gains(kp0=0, kp1=0, ki0=0, ki1=4, gear_flips=0, gear0_cycles=0)
    models = [loop.LoopModel(t0_ps=[200.0] * 8, tfine_ps=[0.05] * 8, tprop_ps=0.0425, fll_bw_hz=2e8, offset_ps=0.0,
                             meta_ps=0.0, jitter_ref_ps=j, gains=gains) for j in (1.07, 2.5)]
    one = loop.seed_bandwidths_of(models, seeds=(3, 1), workers=1)
    two = loop.seed_bandwidths_of(models, seeds=(3, 1), workers=2)
    assert one == two
    assert [[r["seed"] for r in rows] for rows in two] == [[3, 1], [3, 1]]
    assert two[1] == loop.seed_bandwidths(models[1], seeds=(3, 1))
    assert two[0][0]["bw_hz"] != two[1][0]["bw_hz"]
