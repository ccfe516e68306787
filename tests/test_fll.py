"""Tests of the FLL bandwidth fit (benches/fll_fit.py) on synthetic step responses with known
answers, read the way the fll bench reads them: ring edges from an instantaneous frequency, then
4-cycle block frequencies (benches/dco_measure.block_frequencies).

The known answers are built apart from the module: the responses' integrals (the phase) are
summed numerically here from step responses written here, and the second-order bandwidth is found
here by bisection on |H(j w)| = 1/sqrt(2).

Tolerances: bandwidths within 2 % of the known value (a factor of 2 or a wrong formula fails by
far); the step's size within 0.5 % and its sign exactly."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dco_measure as dm  # noqa: E402
import fll_fit  # noqa: E402

F0 = 4.0e9
T0 = 8.0e-9            # the step
STOP = 20.0e-9
DT = 0.05e-12          # grid of the synthetic phase


def edges_of(shape_integral, df, ripple_ps=0.0, pattern=2, f0=F0, stop=STOP):
    """Rising edges of a clock whose frequency is f0 + df * g(t - T0): the phase (in cycles)
    f0 t + df G(t - T0) crosses each integer. ripple_ps alternates the periods with a pattern of
    `pattern` cycles (the switched capacitor's ripple), which whole blocks of 4 cycles cancel."""
    t = np.arange(0, stop, DT)
    phase = f0 * t + df * shape_integral(t - T0)
    k = np.arange(1, int(phase[-1]))
    e = np.interp(k, phase, t)
    if ripple_ps:
        sign = np.where((k // (pattern // 2)) % 2 == 0, 1.0, -1.0) if pattern > 1 else np.ones_like(e)
        e = e + 0.5 * ripple_ps * 1e-12 * sign
    return e


def blocks(e, cycles=4):
    return dm.block_frequencies(e[e > 2e-9], cycles)


def integral_of(step):
    """G(x) = the integral of step from 0 to x (0 for x <= 0), by trapezoids on a 0.01 ps grid
    from 0 to 40 ns, read off by linear interpolation."""
    grid = np.arange(0, 40e-9, 0.01e-12)
    g = step(grid)
    G = np.concatenate([[0.0], np.cumsum(0.5 * (g[1:] + g[:-1]) * np.diff(grid))])
    return lambda x: np.interp(np.asarray(x, dtype=float), grid, G, left=0.0)


def first(tau):
    return integral_of(lambda x: 1 - np.exp(-x / tau))


def second(wn, zeta):
    """The step response of wn^2 / (s^2 + 2 zeta wn s + wn^2), written apart for each damping."""
    if zeta < 1:
        wd = wn * math.sqrt(1 - zeta * zeta)
        return integral_of(lambda x: 1 - np.exp(-zeta * wn * x) * (np.cos(wd * x) + zeta * wn / wd * np.sin(wd * x)))
    s1, s2 = -wn * (zeta - math.sqrt(zeta * zeta - 1)), -wn * (zeta + math.sqrt(zeta * zeta - 1))
    return integral_of(lambda x: 1 + (s2 * np.exp(s1 * x) - s1 * np.exp(s2 * x)) / (s1 - s2))


def bandwidth_2nd(wn, zeta):
    """f where |wn^2 / (wn^2 - w^2 + 2 j zeta wn w)| = 1/sqrt(2), by bisection (it falls past its peak)."""
    gain = lambda w: abs(wn * wn / complex(wn * wn - w * w, 2 * zeta * wn * w))  # noqa: E731
    lo, hi = wn * 1e-3, wn * 10
    peak = max(np.geomspace(lo, hi, 4001), key=gain)
    lo = max(lo, peak)
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if gain(mid) > 1 / math.sqrt(2) else (lo, mid)
    return lo / (2 * math.pi)


@pytest.mark.parametrize("tau", [0.8e-9, 1.5e-9, 2.5e-9])
@pytest.mark.parametrize("df", [-5.6e6, +3.0e6])
def test_first_order_known_bandwidth(tau, df):
    a, b, f = blocks(edges_of(first(tau), df, ripple_ps=0.9))
    fit = fll_fit.fit_step(a, b, f, T0)
    known = 1 / (2 * math.pi * tau)
    assert fit.order == 1
    assert abs(fit.bandwidth_hz / known - 1) < 0.02
    assert abs(fit.step_hz / df - 1) < 0.005 and np.sign(fit.step_hz) == np.sign(df)
    assert abs(fit.f0_hz - F0) < 0.05 * abs(df)


def staircase(integral, parts, spacing):
    """The integral of the mean response to a step made of equal parts at T0 + k * spacing."""
    return lambda x: sum(integral(x - k * spacing) for k in range(parts)) / parts


def test_step_in_parts_known_bandwidth():
    # the bench's step: 4 equal parts 250 ps apart; the fit models the parts, so tau comes back
    tau = 1.2e-9
    times = [T0 + k * 250e-12 for k in range(4)]
    for integral, known, order in ((first(tau), 1 / (2 * math.pi * tau), 1),
                                   (second(2 * math.pi * 200e6, 0.4),
                                    bandwidth_2nd(2 * math.pi * 200e6, 0.4), 2)):
        a, b, f = blocks(edges_of(staircase(integral, 4, 250e-12), -45e6, ripple_ps=8.0, pattern=4))
        fit = fll_fit.fit_step(a, b, f, times)
        assert fit.order == order
        assert abs(fit.bandwidth_hz / known - 1) < 0.02
        assert abs(fit.step_hz / -45e6 - 1) < 0.005
    # read as one step at the first part's time, the same response errs low
    a, b, f = blocks(edges_of(staircase(first(tau), 4, 250e-12), -45e6))
    single = fll_fit.fit_step(a, b, f, T0)
    assert single.bandwidth_hz < 0.95 / (2 * math.pi * tau) or single.order == 2
    with pytest.raises(fll_fit.FitError):
        fll_fit.fit_step(a, b, f, [T0, T0])                  # step times that do not increase


def test_first_order_with_four_cycle_pattern():
    # the low-power mode switches Csw at fout/4: a pattern of 4 periods, cancelled by 4-cycle blocks
    tau = 1.2e-9
    a, b, f = blocks(edges_of(first(tau), -8e6, ripple_ps=8.0, pattern=4))
    fit = fll_fit.fit_step(a, b, f, T0)
    assert fit.order == 1 and abs(fit.bandwidth_hz * 2 * math.pi * tau - 1) < 0.02


@pytest.mark.parametrize("zeta", [0.3, 0.5])
def test_second_order_known_bandwidth(zeta):
    wn = 2 * math.pi * 200e6
    a, b, f = blocks(edges_of(second(wn, zeta), -5.6e6, ripple_ps=0.9))
    fit = fll_fit.fit_step(a, b, f, T0)
    known = bandwidth_2nd(wn, zeta)
    assert fit.order == 2
    assert fit.overshoot > 0.05
    assert abs(fit.bandwidth_hz / known - 1) < 0.02
    assert abs(fit.zeta / zeta - 1) < 0.05
    # the first-order figure would have missed: the fit had to change order
    assert abs(fit.bw1_hz / known - 1) > 0.1


def test_second_order_formula_limits():
    # zeta = 1/sqrt(2): Butterworth, f_3dB = wn / 2 pi; zeta = 0.1 peaks: f_3dB = 1.5428 wn / 2 pi
    assert abs(fll_fit.second_order_bandwidth_hz(1e9, 1 / math.sqrt(2)) * 2 * math.pi / 1e9 - 1) < 1e-9
    assert abs(fll_fit.second_order_bandwidth_hz(1e9, 0.1) * 2 * math.pi / 1e9 - 1.5428) < 1e-3
    # the closed-form step response against the one written here (the damped cosine) and its
    # integral against this file's trapezoids: it starts at 0, ends at 1, and peaks at
    # 1 + exp(-pi zeta / sqrt(1 - zeta^2)) = 1.2538 at pi / wd = 5.4546 ns
    wn, zeta = 2 * math.pi * 100e6, 0.4
    wd = wn * math.sqrt(1 - zeta * zeta)
    x = np.linspace(0, 80e-9, 8001)
    g = fll_fit.second_order_step(x, wn, zeta)
    written = 1 - np.exp(-zeta * wn * x) * (np.cos(wd * x) + zeta * wn / wd * np.sin(wd * x))
    assert np.max(np.abs(g - written)) < 1e-12
    assert g[0] == 0.0 and abs(g[-1] - 1) < 1e-6
    assert float(fll_fit.second_order_step(5.4546e-9, wn, zeta)) == pytest.approx(1.2538, abs=2e-4)
    G = fll_fit.second_order_integral(x, wn, zeta)
    inside = x < 39e-9                                               # the trapezoids' span
    assert np.max(np.abs(G - second(wn, zeta)(x))[inside]) < 1e-16   # 0.1 fs against up to 39 ns
    assert G[0] == 0.0 and float(fll_fit.second_order_integral(-1e-9, wn, zeta)) == 0.0


def test_delayed_response_takes_second_order():
    # two real poles (zeta 1.5) do not overshoot, but delay the response: a first-order fit with
    # the step time fixed would err low, so the second-order fit gives the figure
    wn, zeta = 2 * math.pi * 200e6, 1.5
    a, b, f = blocks(edges_of(second(wn, zeta), -22e6, ripple_ps=0.9))
    fit = fll_fit.fit_step(a, b, f, T0)
    known = bandwidth_2nd(wn, zeta)
    assert fit.order == 2
    assert abs(fit.bandwidth_hz / known - 1) < 0.02
    assert fit.bw1_hz < 0.9 * known


def test_ramp_never_settles_fails():
    ramp = lambda x: 0.5 * np.maximum(x, 0) ** 2 / 5e-9       # g = x / 5 ns, without end
    a, b, f = blocks(edges_of(ramp, -5.6e6))
    # no tau within 30 times the record fits it: the search ends at its upper bound
    with pytest.raises(fll_fit.FitError, match="ends at its upper bound .*has not settled within the record"):
        fll_fit.fit_step(a, b, f, T0)


def test_slow_response_fails():
    # tau 8 ns against 12 ns of record after the step: not settled
    a, b, f = blocks(edges_of(first(8e-9), -5.6e6))
    with pytest.raises(fll_fit.FitError, match="does not settle within the record"):
        fll_fit.fit_step(a, b, f, T0)


def test_undamped_ringing_fails():
    a, b, f = blocks(edges_of(second(2 * math.pi * 150e6, 0.01), -5.6e6))
    # 1 / (zeta wn) = 106 ns: the fitted settling time is far beyond a third of the record
    with pytest.raises(fll_fit.FitError, match="does not settle within the record"):
        fll_fit.fit_step(a, b, f, T0)


def test_step_time_after_the_response_fails():
    # told the step came 1 ns later than it did: the frequency moves "before the step", and the
    # response seen from the step's time looks instantaneous: the search for tau ends at its lower bound
    a, b, f = blocks(edges_of(first(1e-9), -5.6e6))
    with pytest.raises(fll_fit.FitError, match="ends at its lower bound .*can't resolve"):
        fll_fit.fit_step(a, b, f, T0 + 1e-9)


def test_no_step_fails():
    a, b, f = blocks(edges_of(first(1e-9), 0.0, ripple_ps=0.9))
    with pytest.raises(fll_fit.FitError, match="scatter"):
        fll_fit.fit_step(a, b, f, T0)


def test_garbled_inputs_fail():
    a, b, f = blocks(edges_of(first(1e-9), -5.6e6))
    with pytest.raises(fll_fit.FitError):
        fll_fit.fit_step(a[:-1], b, f, T0)
    bad = f.copy()
    bad[10] = np.nan
    with pytest.raises(fll_fit.FitError):
        fll_fit.fit_step(a, b, bad, T0)
    with pytest.raises(fll_fit.FitError):
        fll_fit.fit_step([], [], [], T0)
    with pytest.raises(fll_fit.FitError):
        fll_fit.fit_step(a, b, f, T0 + 20e-9)     # no block after the step


# The limits of each check, on both sides, and blocks laid out by hand.

def test_a_time_constant_of_a_quarter_of_the_record_passes():
    # tau 3 ns against 11.5 ns after the step: settled by the last quarter (3.6 % of the step left
    # on average there, within 5 %), though not by the last half (6.5 %)
    a, b, f = blocks(edges_of(first(3e-9), -5.6e6))
    fit = fll_fit.fit_step(a, b, f, T0)
    assert fit.order == 1 and fit.bandwidth_hz == pytest.approx(1 / (2 * math.pi * 3e-9), rel=0.02)
    assert fit.settle_s == pytest.approx(3e-9, rel=0.02, abs=0)


def test_a_time_constant_over_a_third_of_the_record_fails():
    a, b, f = blocks(edges_of(first(4.5e-9), +5.6e6))
    with pytest.raises(fll_fit.FitError, match="does not settle within the record"):
        fll_fit.fit_step(a, b, f, T0)


@pytest.mark.parametrize("zeta", [0.6, 1.5])
def test_the_second_order_settling_time_is_the_slower_poles(zeta):
    wn = 2 * math.pi * 200e6
    slow = wn * (zeta - math.sqrt(zeta * zeta - 1)) if zeta > 1 else zeta * wn    # by hand
    a, b, f = blocks(edges_of(second(wn, zeta), -22e6))
    fit = fll_fit.fit_step(a, b, f, T0)
    assert fit.order == 2 and fit.settle_s == pytest.approx(1 / slow, rel=0.02, abs=0)


def laid_out(before, after, tau=0.3e-9, df=-5.6e6, steps=(T0,), spacing=0.25e-9, width=1e-9, extra=()):
    """Blocks by hand: `before` blocks that end by the first step, `after` that start at the last
    step or later, one every `spacing`, each `width` long, plus blocks that start at `extra`; the
    frequencies those of a first-order response to equal parts at `steps`."""
    starts = [steps[0] - width - k * spacing for k in range(before)][::-1]
    starts += list(np.arange(steps[0] - width + spacing, steps[-1], spacing)[1:])     # straddling
    starts += [steps[-1] + k * spacing for k in range(after)] + list(extra)
    a = np.array(sorted(starts))
    b = a + width
    G = first(tau)
    f = F0 + df * sum((G(b - s) - G(a - s)) for s in steps) / (len(steps) * width)
    return a, b, f


def test_5_blocks_before_and_12_after_are_enough_and_one_fewer_is_not():
    # blocks of 1 cycle side by side (not sliding), so that 12 after the step reach its last quarter
    one = dict(width=0.25e-9)
    fit = fll_fit.fit_step(*laid_out(5, 12, **one), T0)
    assert fit.bandwidth_hz == pytest.approx(1 / (2 * math.pi * 0.3e-9), rel=0.02)
    with pytest.raises(fll_fit.FitError, match="4 blocks before the step and 12 after"):
        fll_fit.fit_step(*laid_out(4, 12, **one), T0)
    with pytest.raises(fll_fit.FitError, match="5 blocks before the step and 11 after"):
        fll_fit.fit_step(*laid_out(5, 11, **one), T0)
    # a step in two parts: the blocks after it count from the second part
    steps = (T0, T0 + 0.5e-9)
    fll_fit.fit_step(*laid_out(5, 12, steps=steps, **one), list(steps))
    with pytest.raises(fll_fit.FitError, match="11 after"):
        fll_fit.fit_step(*laid_out(5, 11, steps=steps, **one), list(steps))


def test_the_last_quarter_needs_two_blocks():
    # 12 blocks in the 3 ns after the step, then one at 12 ns: the only block in the last quarter
    a, b, f = laid_out(6, 12, extra=(T0 + 12e-9,))
    with pytest.raises(fll_fit.FitError, match="fewer than two blocks in the last quarter"):
        fll_fit.fit_step(a, b, f, T0)
    a, b, f = laid_out(6, 12, extra=(T0 + 12e-9, T0 + 12.5e-9))
    fll_fit.fit_step(a, b, f, T0)


@pytest.mark.parametrize("share, fails", [(0.2, True), (-0.2, True), (0.04, False)])
def test_a_drift_before_the_step_over_a_tenth_of_it_fails(share, fails):
    a, b, f = laid_out(30, 60)
    pre = b <= T0
    f = f.copy()
    f[pre] += share * 5.6e6 * np.linspace(0, 1, pre.sum())       # a ramp over the blocks before
    if fails:
        with pytest.raises(fll_fit.FitError, match="drifts"):
            fll_fit.fit_step(a, b, f, T0)
    else:
        fll_fit.fit_step(a, b, f, T0)


def test_a_step_within_ten_times_the_scatter_fails():
    a, b, f = laid_out(30, 60)
    wobble = np.where(np.arange(len(f)) % 2 == 0, 1.0, -1.0)
    with pytest.raises(fll_fit.FitError, match="not above 10 times the scatter"):
        fll_fit.fit_step(a, b, f + 5.6e6 / 5 * wobble, T0)          # scatter a fifth of the step
    fit = fll_fit.fit_step(a, b, f + 5.6e6 / 20 * wobble, T0)      # a twentieth: read
    assert fit.noise_hz == pytest.approx(5.6e6 / 20, rel=0.01)


def test_a_response_that_is_no_step_response_fails():
    # a lasting 200 MHz wobble of 15 % of the step after it: no fit is within 5 % rms
    a, b, f = laid_out(30, 60, spacing=0.1e-9)
    mid = 0.5 * (a + b)
    f = f + np.where(a >= T0, 0.15 * 5.6e6 * np.sin(2 * math.pi * 200e6 * (mid - T0)), 0.0)
    with pytest.raises(fll_fit.FitError, match="not the loop's step response"):
        fll_fit.fit_step(a, b, f, T0)


def test_a_last_quarter_away_from_the_final_value_fails():
    # settled, then 12 % of the step away over the last quarter of the record
    a, b, f = laid_out(30, 60, spacing=0.2e-9)
    f = f + np.where(a >= T0 + 0.75 * (b[-1] - T0), 0.12 * 5.6e6, 0.0)
    with pytest.raises(fll_fit.FitError, match="last quarter lies"):
        fll_fit.fit_step(a, b, f, T0)


def test_garbled_blocks_fail():
    a, b, f = laid_out(6, 20)
    for bad in (lambda: (a, a, f), lambda: (a, b - 2e-9, f), lambda: (a[::-1], b[::-1], f[::-1]),
                lambda: (a, b, -f), lambda: (a, b, np.where(np.arange(len(f)) == 3, 0.0, f)),
                lambda: (a, b, f[:-1]), lambda: (a[:, None], b[:, None], f[:, None])):
        with pytest.raises(fll_fit.FitError):
            fll_fit.fit_step(*bad(), T0)


def test_a_second_order_fit_that_does_not_halve_the_residual_leaves_the_first_order_figure():
    # first order (tau 1 ns) with a lasting 300 MHz wobble of 2 % of the step after it: neither fit
    # can follow the wobble, the second order lowers the residual by a few % only
    a, b, f = laid_out(30, 60, tau=1e-9, spacing=0.2e-9)
    mid = 0.5 * (a + b)
    f = f + np.where(a >= T0, 0.02 * 5.6e6 * np.sin(2 * math.pi * 300e6 * (mid - T0)), 0.0)
    fit = fll_fit.fit_step(a, b, f, T0)
    assert fit.order == 1
    assert fit.bandwidth_hz == pytest.approx(1 / (2 * math.pi * 1e-9), rel=0.02)
