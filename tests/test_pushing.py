"""Tests of the DCO measurements that the pushing bench uses (benches/dco_measure.py), on signals
with known answers. Frequencies to 1 ppm, pushing to 1e-6 %/%, unless a test says otherwise."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dco_measure as dm  # noqa: E402


def clock(period, stop=20e-9, delay=0.1e-9, vdd=0.7, dt=1e-12, edge=20e-12):
    """A trapezoid clock with rising edges at delay + k * period, mid-swing edge+10 ps later."""
    t = np.arange(0, stop, dt)
    x = np.mod(t - delay, period)
    v = np.where(x < edge, x / edge, np.where(x < period / 2, 1.0,
                 np.where(x < period / 2 + edge, 1 - (x - period / 2) / edge, 0.0)))
    return t, vdd * v


def test_rising_edges_times_and_level():
    t, v = clock(250e-12, stop=2e-9)
    e = dm.rising_edges(t, v, 0.35)
    assert len(e) == 8
    assert np.allclose(e, 0.1e-9 + 10e-12 + 250e-12 * np.arange(8), rtol=0, atol=0.01e-12)
    with pytest.raises(dm.MeasureError):
        dm.rising_edges(t, np.zeros_like(t), 0.35)          # no crossing
    with pytest.raises(dm.MeasureError):
        dm.rising_edges(t[::-1], v, 0.35)                    # times that do not increase
    with pytest.raises(dm.MeasureError):
        dm.rising_edges(t[:-1], v, 0.35)                     # unequal lengths


def test_window_frequency_even_whole_periods():
    e = 1e-9 + 250e-12 * np.arange(60)
    f, periods, first, last = dm.window_frequency(e, 2.01e-9, 9.0e-9)
    assert abs(f / 4e9 - 1) < 1e-6
    assert periods % 2 == 0 and periods == 26      # 27 edges lie inside: 26 periods, even
    assert first == pytest.approx(2.25e-9, abs=1e-15) and last == pytest.approx(8.75e-9, abs=1e-15)
    # alternating periods (the fout/2 ripple) average out over an even count
    alt = np.cumsum(np.tile([245e-12, 255e-12], 40))
    f2, periods2, *_ = dm.window_frequency(alt, alt[1] - 1e-13, alt[-1])
    assert periods2 % 2 == 0 and abs(f2 / 4e9 - 1) < 1e-6
    with pytest.raises(dm.MeasureError):
        dm.window_frequency(e, 2e-9, 3e-9)                   # 4 periods: too few
    with pytest.raises(dm.MeasureError):
        dm.window_frequency([np.nan, 1e-9, 2e-9], 0, 1)


def test_block_frequencies_known_step():
    periods = np.r_[np.full(40, 250e-12), np.full(40, 200e-12)]
    e = np.r_[0.0, np.cumsum(periods)]
    a, b, f = dm.block_frequencies(e, 4)
    assert len(f) == len(e) - 4
    assert abs(f[0] / 4e9 - 1) < 1e-9 and abs(f[-1] / 5e9 - 1) < 1e-9
    assert np.all(b - a > 0)
    with pytest.raises(dm.MeasureError):
        dm.block_frequencies(e[:5], 4)
    with pytest.raises(dm.MeasureError):
        dm.block_frequencies(e, 0)


def test_mean_over_known_average():
    t = np.linspace(0, 4e-9, 4001)
    x = 1e-3 + 0.5e-3 * np.sin(2 * np.pi * 1e9 * t)          # whole periods: the mean is 1 mA
    assert abs(dm.mean_over(t, x, 0, 4e-9) - 1e-3) < 1e-9
    with pytest.raises(dm.MeasureError):
        dm.mean_over(t, x, 5e-9, 6e-9)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 0, 2)])
def test_pushing_known_slopes_and_worst_side(order):
    f_nom = 4.0e9
    s = np.array([0.99, 1.00, 1.01])
    # 0.10 %/% below, 0.25 %/% above: the worst is the upper side
    f = np.array([f_nom * (1 - 0.001), f_nom, f_nom * (1 + 0.0025)])
    worst, low, high = dm.pushing_pct(s[list(order)], f[list(order)])
    assert abs(low - 0.10) < 1e-6 and abs(high - 0.25) < 1e-6 and abs(worst - 0.25) < 1e-6
    # the other way round: the lower side is worse
    g = np.array([f_nom * (1 - 0.003), f_nom, f_nom * (1 + 0.0005)])
    worst, low, high = dm.pushing_pct(s[list(order)], g[list(order)])
    assert abs(worst - 0.30) < 1e-6 and abs(low - 0.30) < 1e-6 and abs(high - 0.05) < 1e-6


def test_pushing_is_absolute_for_a_falling_frequency():
    worst, low, high = dm.pushing_pct([0.99, 1.0, 1.01], [4.004e9, 4.0e9, 3.996e9])
    assert low < 0 and high < 0
    assert abs(worst - 0.1) < 1e-6


def test_pushing_garbled_inputs_fail():
    with pytest.raises(dm.MeasureError):
        dm.pushing_pct([0.99, 1.0], [1e9, 1e9])
    with pytest.raises(dm.MeasureError):
        dm.pushing_pct([0.99, 0.995, 1.01], [1e9, 1e9, 1e9])  # no nominal point
    with pytest.raises(dm.MeasureError):
        dm.pushing_pct([0.99, 1.0, 1.01], [1e9, np.nan, 1e9])
    with pytest.raises(dm.MeasureError):
        dm.pushing_pct([0.99, 1.0, 1.01], [1e9, 0.0, 1e9])


def test_code_for_period_interpolates_and_checks_direction():
    # period 250 ps at code 600, 43.75 fs per code
    code, slope = dm.code_for_period(472, 250e-12 - 128 * 43.75e-15, 728, 250e-12 + 128 * 43.75e-15, 250e-12)
    assert abs(code - 600) < 1e-6 and abs(slope / 43.75e-15 - 1) < 1e-9
    with pytest.raises(dm.MeasureError):
        dm.code_for_period(472, 251e-12, 728, 249e-12, 250e-12)   # the period falls with the code
    with pytest.raises(dm.MeasureError):
        dm.code_for_period(600, 250e-12, 600, 251e-12, 250e-12)


def test_drop_repeated_times():
    t, x = dm.drop_repeated_times([0, 1, 1, 2], [5, 6, 7, 8])
    assert list(t) == [0, 1, 2] and list(x) == [5, 7, 8]
    with pytest.raises(dm.MeasureError):
        dm.drop_repeated_times([0, 2, 1], [1, 2, 3])


def test_the_supply_runs_window_reads_46_whole_periods_at_4_ghz():
    # benches/pushing.py reads each supply run over [T_PUSH_READ_S, T_PUSH_S] = [8, 20] ns: a clean
    # 4 GHz clock with its first edge at 0.11 ns gives 47 edges there, 46 whole periods (even), the
    # frequency to 1 ppm; the run stops at T_PUSH_S, so a reading beyond it finds nothing more
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import pushing
    assert (pushing.T_PUSH_READ_S, pushing.T_PUSH_S) == (8e-9, 20e-9)
    t, v = clock(250e-12, stop=pushing.T_PUSH_S)
    f, periods, first, last = dm.window_frequency(dm.rising_edges(t, v, 0.35), pushing.T_PUSH_READ_S, pushing.T_PUSH_S)
    assert periods == 46 and f == pytest.approx(4e9, rel=1e-6)
    assert first == pytest.approx(8.11e-9, abs=0.01e-12) and last == pytest.approx(19.61e-9, abs=0.01e-12)
