"""Known answers for the FLL bandwidth fit (benches/fll_fit.py), built apart from the module.

The figures typed in here were summed by Simpson's rule (200000 intervals) from step responses
written in their textbook form (the damped cosine for zeta < 1, two decaying exponentials for
zeta > 1), not from the module's closed forms. The block frequencies that the fit reads are
laid out by hand: each block's mean of a first-order response, from the integral written here.
Each check of fit_step is met just inside and just outside its limit, with a positive and a
negative step, so that a limit moved by a fifth, or a sign or a side swapped, fails a test."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import fll_fit  # noqa: E402

F0 = 4.0e9
T0 = 8.0e-9


# --- the closed forms, at typed-in points ------------------------------------------------------

def test_first_order_integral_typed_values():
    # G(x) = x - tau (1 - exp(-x / tau)): 2 ns, tau 1 ns: 1 + exp(-2) ns; 0.5 ns, tau 2 ns: 0.0576016 ns
    G = fll_fit.first_order_integral(np.array([-1e-9, 0.0, 0.5e-9, 2e-9]), 1e-9)
    assert G[0] == 0.0 and G[1] == 0.0
    assert G[3] == pytest.approx(1.1353352832e-9, rel=1e-9, abs=0)
    assert G[2] == pytest.approx(0.5e-9 - 1e-9 * (1 - math.exp(-0.5)), rel=1e-9, abs=0)
    assert fll_fit.first_order_integral(0.5e-9, 2e-9) == pytest.approx(0.05760157e-9, rel=1e-6, abs=0)


@pytest.mark.parametrize("wn, zeta, x, g, G", [
    (1e9, 0.5, 1e-9, 0.3402998466, 1.261929583e-10),
    (1e9, 0.5, 3e-9, 1.124354767, 1.742402589e-09),          # past the overshoot's peak: g above 1
    (1e9, 2.0, 2e-9, 0.3696399777, 3.526892454e-10),         # two real poles
    (2 * math.pi * 1e8, 0.3, 4e-9, 1.245929447, 2.278572283e-09),
])
def test_second_order_step_and_integral_typed_values(wn, zeta, x, g, G):
    assert float(fll_fit.second_order_step(x, wn, zeta)) == pytest.approx(g, rel=1e-8, abs=0)
    assert float(fll_fit.second_order_integral(x, wn, zeta)) == pytest.approx(G, rel=1e-7, abs=0)
    # nothing before the step
    assert float(fll_fit.second_order_step(-x, wn, zeta)) == 0.0
    assert float(fll_fit.second_order_integral(-x, wn, zeta)) == 0.0


def test_second_order_poles_typed_values():
    # zeta 2, wn 1: -(2 - sqrt 3) and -(2 + sqrt 3), the slower first
    p1, p2 = fll_fit.second_order_poles(1.0, 2.0)
    assert p1.real == pytest.approx(-0.2679491924, rel=1e-9) and p2.real == pytest.approx(-3.7320508076, rel=1e-9)
    assert abs(p1.imag) < 1e-15 and abs(p2.imag) < 1e-15
    # zeta 0.5, wn 1e9: -0.5e9 +- j 0.8660254e9
    p1, p2 = fll_fit.second_order_poles(1e9, 0.5)
    assert p1.real == pytest.approx(-0.5e9, rel=1e-12) and p2.real == pytest.approx(-0.5e9, rel=1e-12)
    assert sorted([p1.imag, p2.imag]) == pytest.approx([-0.8660254038e9, 0.8660254038e9], rel=1e-9)
    # zeta 1: nudged apart, both at -wn within 1e-3
    p1, p2 = fll_fit.second_order_poles(1e9, 1.0)
    assert p1 != p2 and p1.real == pytest.approx(-1e9, rel=1e-2) and p2.real == pytest.approx(-1e9, rel=1e-2)


@pytest.mark.parametrize("zeta, ratio", [(0.5, 1.272019650), (1.0, 0.6435942529), (2.0, 0.2665854682)])
def test_second_order_bandwidth_typed_values(zeta, ratio):
    # f_3dB / (wn / 2 pi): sqrt(a + sqrt(a^2 + 1)), a = 1 - 2 zeta^2, worked out for each zeta
    assert fll_fit.second_order_bandwidth_hz(2 * math.pi * 1e8, zeta) == pytest.approx(ratio * 1e8, rel=1e-9)


def test_linear_least_squares_by_hand():
    # y = 1, 2, 2, 5 on x = 0 .. 3: slope 6 / 5, intercept 2.5 - 1.8 = 0.7, residuals -0.3, -0.1,
    # 1.1, -0.7, their squares sum to 1.8
    f0, df, sse = fll_fit._linear(np.array([0.0, 1, 2, 3]), np.array([1.0, 2, 2, 5]))
    assert (f0, df, sse) == pytest.approx((0.7, 1.2, 1.8), rel=1e-12, abs=1e-12)
    # the reversed order gives the same line with the slope's sign turned
    f0, df, sse = fll_fit._linear(np.array([3.0, 2, 1, 0]), np.array([1.0, 2, 2, 5]))
    assert (f0, df, sse) == pytest.approx((4.3, -1.2, 1.8), rel=1e-12, abs=1e-12)


@pytest.mark.parametrize("where", [1.7, 3.0, 42.0, 97.0])
def test_golden_search_finds_the_minimum(where):
    # (log x - log where)^2 over [1, 100]: the minimum at `where`, with cost 0; both sides of the grid
    x, cost = fll_fit._golden(lambda v: (math.log(v) - math.log(where)) ** 2, 1.0, 100.0)
    assert x == pytest.approx(where, rel=1e-6) and cost < 1e-12


# --- fit_step on blocks laid out by hand -------------------------------------------------------

def integral_first(x, tau):
    """The integral of 1 - exp(-u / tau) from 0 to x, written here (0 before the step)."""
    x = np.maximum(np.asarray(x, dtype=float), 0.0)
    return x - tau + tau * np.exp(-x / tau)


def integral_second(x, wn, zeta):
    """The integral of the underdamped step response, written here from its textbook form:
    x - 2 zeta / wn + exp(-zeta wn x) (2 zeta / wn cos(wd x) + (2 zeta^2 - 1) / wd sin(wd x))."""
    x = np.maximum(np.asarray(x, dtype=float), 0.0)
    wd = wn * math.sqrt(1 - zeta * zeta)
    return (x - 2 * zeta / wn
            + np.exp(-zeta * wn * x) * (2 * zeta / wn * np.cos(wd * x) + (2 * zeta * zeta - 1) / wd * np.sin(wd * x)))


def blocks(before, after, df, integral, spacing=0.25e-9, width=0.25e-9):
    """`before` blocks side by side that end at T0 or before, one straddling block when spacing is
    under the width, then `after` that start at T0 or later; frequencies f0 + df * the block's mean
    of the response."""
    starts = np.concatenate([T0 - width - spacing * np.arange(before)[::-1],
                             np.arange(T0 - width + spacing, T0, spacing)[1:] if spacing < width else [],
                             T0 + spacing * np.arange(after)])
    a = np.sort(starts)
    b = a + width
    f = F0 + df * (integral(b - T0) - integral(a - T0)) / width
    return a, b, f


@pytest.mark.parametrize("df", [+7e6, -7e6])
def test_first_order_exact_answer_both_signs(df):
    tau = 1e-9
    a, b, f = blocks(30, 80, df, lambda x: integral_first(x, tau))
    fit = fll_fit.fit_step(a, b, f, T0)
    # noiseless blocks of an exact first-order response: the search must land on it, to 1 ppm
    assert fit.order == 1
    assert fit.tau_s == pytest.approx(tau, rel=1e-6)
    assert fit.bandwidth_hz == pytest.approx(159.1549431e6, rel=1e-6)      # 1 / (2 pi 1 ns)
    assert fit.bw1_hz == fit.bandwidth_hz
    assert fit.step_hz == pytest.approx(df, rel=1e-6)
    assert fit.f0_hz == pytest.approx(F0, rel=0, abs=10.0)
    assert fit.settle_s == pytest.approx(tau, rel=1e-6)
    assert fit.noise_hz == 0.0 and fit.residual_hz < 1e-4 * abs(df)
    assert math.isnan(fit.wn_rad_s) and math.isnan(fit.zeta)
    # a first-order response never passes its final value: no overshoot, on either side
    assert -1e-3 < fit.overshoot <= 1e-6


@pytest.mark.parametrize("df", [+7e6, -7e6])
def test_second_order_exact_answer_both_signs(df):
    # zeta 0.5 at 200 MHz: overshoot exp(-pi zeta / sqrt(1 - zeta^2)) = 16.3 %, f_3dB = 1.27202 wn / 2 pi
    wn, zeta = 2 * math.pi * 200e6, 0.5
    a, b, f = blocks(30, 120, df, lambda x: integral_second(x, wn, zeta), spacing=0.1e-9, width=0.1e-9)
    fit = fll_fit.fit_step(a, b, f, T0)
    # noiseless blocks of an exact second-order response: the search must land on it, to 1 ppm
    assert fit.order == 2
    assert fit.zeta == pytest.approx(zeta, rel=1e-6)
    assert fit.wn_rad_s == pytest.approx(wn, rel=1e-6)
    assert fit.bandwidth_hz == pytest.approx(254.4039299e6, rel=1e-6)
    assert fit.step_hz == pytest.approx(df, rel=1e-6)
    assert fit.settle_s == pytest.approx(1 / (zeta * wn), rel=1e-6)      # 1.59 ns
    # beyond the first-order fit's final value (which the ringing pulls past the true one), in the
    # step's direction: positive, and under the true peak of 16.3 %
    assert 0.08 < fit.overshoot < 0.1630


def stair(before=30, after=60, df=-5.6e6, tau=0.3e-9):
    return blocks(before, after, df, lambda x: integral_first(x, tau))


@pytest.mark.parametrize("df", [+5.6e6, -5.6e6])
@pytest.mark.parametrize("times, fails", [(8.0, True), (12.0, False)])
def test_the_step_must_exceed_ten_times_the_scatter(df, times, fails):
    # +-w on the 30 blocks before the step (scatter exactly w, no drift, mean 0), none after
    a, b, f = stair(df=df)
    pre = b <= T0
    f = f + np.where(pre, abs(df) / times * np.where(np.arange(len(f)) % 2, 1.0, -1.0), 0.0)
    if fails:
        with pytest.raises(fll_fit.FitError, match="is not above 10 times the scatter"):
            fll_fit.fit_step(a, b, f, T0)
    else:
        fit = fll_fit.fit_step(a, b, f, T0)
        assert fit.noise_hz == pytest.approx(abs(df) / times, rel=1e-6)
        assert fit.step_hz == pytest.approx(df, rel=1e-3)


@pytest.mark.parametrize("df, share, fails", [(+5.6e6, 0.12, True), (-5.6e6, -0.12, True), (+5.6e6, -0.12, True),
                                               (-5.6e6, 0.08, False), (+5.6e6, -0.08, False)])
def test_a_drift_of_over_a_tenth_of_the_step_fails(df, share, fails):
    # the last third of the 30 blocks before the step (the last 10) sits share * |df| away from the
    # first 10: the drift is exactly that
    a, b, f = stair(df=df)
    f = f.copy()
    idx = np.nonzero(b <= T0)[0]
    f[idx[20:]] += share * abs(df)
    if fails:
        with pytest.raises(fll_fit.FitError, match="drifts by"):
            fll_fit.fit_step(a, b, f, T0)
    else:
        fll_fit.fit_step(a, b, f, T0)


@pytest.mark.parametrize("spans, message", [(2.8, "does not settle within the record"),
                                            (3.2, "the last quarter lies")])
def test_the_settling_time_against_a_third_of_the_record(spans, message):
    # a first order whose tau is the record after the step / spans: at 2.8 spans the settling
    # check fails; at 3.2 it passes and the last quarter, 6 % of the step away, fails on its own
    after, spacing = 60, 0.25e-9
    span = (after - 1) * spacing + spacing
    a, b, f = blocks(30, after, 5.6e6, lambda x: integral_first(x, span / spans), spacing=spacing, width=spacing)
    with pytest.raises(fll_fit.FitError, match=message):
        fll_fit.fit_step(a, b, f, T0)


def test_a_response_settled_by_the_last_quarter_passes_both_checks():
    # tau a fifth of the record: exp(-3.75) = 2.4 % left where the last quarter starts
    span = 60 * 0.25e-9
    a, b, f = blocks(30, 60, -5.6e6, lambda x: integral_first(x, span / 5))
    fit = fll_fit.fit_step(a, b, f, T0)
    assert fit.settle_s == pytest.approx(span / 5, rel=1e-3)


@pytest.mark.parametrize("df, shift, fails", [(+5.6e6, 0.09, True), (-5.6e6, -0.09, True), (-5.6e6, 0.09, True),
                                               (-5.6e6, 0.05, False), (+5.6e6, -0.05, False)])
def test_the_last_quarter_within_five_percent_of_the_final_value(df, shift, fails):
    # the blocks of the last quarter moved by shift * |df|: the fit takes about a quarter of it into
    # its final value, so 9 % lies about 6.6 % away (fails) and 5 % about 3.7 % (passes)
    a, b, f = stair(df=df)
    span = b[-1] - T0
    f = f + np.where(a >= T0 + 0.75 * span, shift * abs(df), 0.0)
    if fails:
        with pytest.raises(fll_fit.FitError, match="the last quarter lies"):
            fll_fit.fit_step(a, b, f, T0)
    else:
        fll_fit.fit_step(a, b, f, T0)


def test_a_step_faster_than_the_blocks_ends_at_the_bound():
    # tau a thousandth of the block width: the search for tau ends at its lower bound (width / 50)
    a, b, f = blocks(30, 60, -5.6e6, lambda x: integral_first(x, 0.25e-12), spacing=0.1e-9, width=0.25e-9)
    with pytest.raises(fll_fit.FitError, match="ends at its lower bound"):
        fll_fit.fit_step(a, b, f, T0)


@pytest.mark.parametrize("df", [+5.6e6, -5.6e6])
def test_a_ringing_response_is_not_taken_as_first_order(df):
    # zeta 0.3 at 150 MHz overshoots by 37 %: the first-order figure (the bandwidth of a tau fitted
    # through the ringing) would be far off; the second-order one is 1.45369 wn / 2 pi
    wn, zeta = 2 * math.pi * 150e6, 0.3
    a, b, f = blocks(30, 150, df, lambda x: integral_second(x, wn, zeta), spacing=0.1e-9, width=0.1e-9)
    fit = fll_fit.fit_step(a, b, f, T0)
    assert fit.order == 2
    assert fit.bandwidth_hz == pytest.approx(1.4536895 * 150e6, rel=3e-3)
    assert 0.2 < fit.overshoot < 0.3723                                # under the true peak, 37.2 %


@pytest.mark.parametrize("bad", ["nan_start", "inf_freq", "zero_width", "negative_freq", "nan_step",
                                 "unsorted_steps", "empty_steps", "2d_steps"])
def test_garbled_inputs_each_fail(bad):
    a, b, f = stair()
    a, b, f = a.copy(), b.copy(), f.copy()
    t0 = T0
    if bad == "nan_start":
        a[4] = math.nan
    elif bad == "inf_freq":
        f[40] = math.inf
    elif bad == "zero_width":
        b[7] = a[7]
    elif bad == "negative_freq":
        f[50] = -f[50]
    elif bad == "nan_step":
        t0 = math.nan
    elif bad == "unsorted_steps":
        t0 = [T0 + 0.5e-9, T0]
    elif bad == "empty_steps":
        t0 = []
    elif bad == "2d_steps":
        t0 = [[T0, T0 + 0.25e-9]]
    with pytest.raises(fll_fit.FitError):
        fll_fit.fit_step(a, b, f, t0)


def test_a_zero_frequency_is_refused_as_such():
    a, b, f = stair()
    f = f.copy()
    f[50] = 0.0
    with pytest.raises(fll_fit.FitError, match="block frequencies must be positive"):
        fll_fit.fit_step(a, b, f, T0)


def test_a_slow_response_inside_the_search_is_read_as_not_settling():
    # tau 75 ns, five times the 15 ns after the step: inside the search (up to 30 times the
    # record), so the fit finds it and the settling check, not the search's bound, refuses it
    a, b, f = blocks(30, 60, 5.6e6, lambda x: integral_first(x, 75e-9))
    with pytest.raises(fll_fit.FitError, match=r"does not settle within the record: settling time 7[45]"):
        fll_fit.fit_step(a, b, f, T0)


def bumped(df, bump, scatter=0.0):
    """A first order (tau 1 ns, 80 blocks of 0.25 ns after the step) with two blocks 8 ns after
    the step (where 0.03 % of the step is left) moved by bump * df, and +-scatter * |df| on the
    30 blocks before the step."""
    a, b, f = blocks(30, 80, df, lambda x: integral_first(x, 1e-9))
    f = f.copy()
    f[np.nonzero(a >= T0 + 8e-9)[0][:2]] += bump * df
    pre = np.nonzero(b <= T0)[0]
    f[pre] += scatter * abs(df) * np.where(pre % 2, 1.0, -1.0)
    return a, b, f


@pytest.mark.parametrize("df", [+5.6e6, -5.6e6])
@pytest.mark.parametrize("bump, order", [(0.05, 2), (0.025, 1)])
def test_an_overshoot_over_three_percent_calls_for_the_second_order(df, bump, order):
    # the residual of the first-order fit stays under 1 % of the step (two blocks of 112), so only
    # the overshoot rule can change the order
    fit = fll_fit.fit_step(*bumped(df, bump), T0)
    assert fit.overshoot == pytest.approx(bump, abs=0.004)
    assert fit.order == order


@pytest.mark.parametrize("df", [+5.6e6, -5.6e6])
@pytest.mark.parametrize("scatter, order", [(0.02, 1), (0.015, 2)])
def test_an_overshoot_within_three_times_the_scatter_is_not_one(df, scatter, order):
    # a 5 % overshoot against a scatter of 2 % (3 times: 6 %) or 1.5 % (4.5 %) of the step
    fit = fll_fit.fit_step(*bumped(df, 0.05, scatter), T0)
    assert fit.noise_hz == pytest.approx(scatter * abs(df), rel=1e-6)
    assert fit.order == order
