"""Tests of the FLL bandwidth fit (benches/fll_fit.py) on synthetic step responses with known
answers, read the way the fll bench reads them: ring edges from an instantaneous frequency, then
4-cycle block frequencies (benches/dco_measure.block_frequencies).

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


def first(tau):
    return lambda x: fll_fit.first_order_integral(x, tau)


def second(wn, zeta):
    return lambda x: fll_fit.second_order_integral(x, wn, zeta)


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
                                    fll_fit.second_order_bandwidth_hz(2 * math.pi * 200e6, 0.4), 2)):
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
    known = fll_fit.second_order_bandwidth_hz(wn, zeta)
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
    # the closed-form step response starts at 0 and ends at 1, with the integral's slope
    x = np.linspace(0, 80e-9, 8001)
    g = fll_fit.second_order_step(x, 2 * math.pi * 100e6, 0.4)
    G = fll_fit.second_order_integral(x, 2 * math.pi * 100e6, 0.4)
    assert abs(g[0]) < 1e-12 and abs(g[-1] - 1) < 1e-6
    assert np.max(np.abs(np.gradient(G, x) - g)[1:-1]) < 1e-3


def test_delayed_response_takes_second_order():
    # two real poles (zeta 1.5) do not overshoot, but delay the response: a first-order fit with
    # the step time fixed would err low, so the second-order fit gives the figure
    wn, zeta = 2 * math.pi * 200e6, 1.5
    a, b, f = blocks(edges_of(second(wn, zeta), -22e6, ripple_ps=0.9))
    fit = fll_fit.fit_step(a, b, f, T0)
    known = fll_fit.second_order_bandwidth_hz(wn, zeta)
    assert fit.order == 2
    assert abs(fit.bandwidth_hz / known - 1) < 0.02
    assert fit.bw1_hz < 0.9 * known


def test_ramp_never_settles_fails():
    ramp = lambda x: 0.5 * np.maximum(x, 0) ** 2 / 5e-9       # g = x / 5 ns, without end
    a, b, f = blocks(edges_of(ramp, -5.6e6))
    with pytest.raises(fll_fit.FitError):
        fll_fit.fit_step(a, b, f, T0)


def test_slow_response_fails():
    # tau 8 ns against 12 ns of record after the step: not settled
    a, b, f = blocks(edges_of(first(8e-9), -5.6e6))
    with pytest.raises(fll_fit.FitError, match="settle"):
        fll_fit.fit_step(a, b, f, T0)


def test_undamped_ringing_fails():
    a, b, f = blocks(edges_of(second(2 * math.pi * 150e6, 0.01), -5.6e6))
    with pytest.raises(fll_fit.FitError):
        fll_fit.fit_step(a, b, f, T0)


def test_step_time_after_the_response_fails():
    # told the step came 1 ns later than it did: the frequency moves "before the step"
    a, b, f = blocks(edges_of(first(1e-9), -5.6e6))
    with pytest.raises(fll_fit.FitError, match="drift|bound"):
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
