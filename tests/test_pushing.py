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


@pytest.mark.parametrize("target, periods", [(3.0e9, 36), (4.0e9, 48), (5.0e9, 60)])
def test_the_supply_runs_windows_read_whole_even_periods(target, periods):
    # benches/pushing.py reads each supply run over its target's window (SUPPLY_WINDOW_S): 8-20 ns at
    # 3.0 and 4.0 GHz, 20-32 ns at 5.0 GHz, 12 ns each. A clean clock at the target with its first
    # edge at 0.11 ns gives an even count of whole periods there, the frequency to 1 ppm; the run
    # stops at the window's end, so a reading beyond it finds nothing more
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import pushing
    read_s, stop_s = pushing.SUPPLY_WINDOW_S[target]
    assert stop_s - read_s == pytest.approx(12e-9, abs=1e-15)
    t, v = clock(1 / target, stop=stop_s)
    f, count, first, last = dm.window_frequency(dm.rising_edges(t, v, 0.35), read_s, stop_s)
    assert count % 2 == 0 and count in (periods - 2, periods)
    assert f == pytest.approx(target, rel=1e-6, abs=0)
    assert first >= read_s and last <= stop_s and last - first == pytest.approx(count / target, rel=1e-6, abs=0)


def test_the_5_ghz_supply_runs_settle_longer_than_the_others():
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import pushing
    assert set(pushing.SUPPLY_WINDOW_S) == set(pushing.F_TARGETS_HZ)
    assert pushing.SUPPLY_WINDOW_S[4.0e9] == (8e-9, 20e-9) and pushing.SUPPLY_WINDOW_S[3.0e9] == (8e-9, 20e-9)
    assert pushing.SUPPLY_WINDOW_S[5.0e9] == (20e-9, 32e-9)


def _pushing_bench():
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import pushing
    return pushing


def test_the_bench_reads_the_output_range_ends_and_its_middle_4_ghz_first():
    pushing = _pushing_bench()
    assert pushing.F_TARGETS_HZ == (4.0e9, 3.0e9, 5.0e9)
    assert set(pushing.TMAX_S_BY_TARGET) == set(pushing.F_TARGETS_HZ)
    # at least 83 steps a period at every target (3 ps at 4 GHz: docs/failures/pushing-time-step.md)
    for target, step in pushing.TMAX_S_BY_TARGET.items():
        assert 1 / target / step >= 83 - 1e-9


@pytest.mark.parametrize("order", [(3.0e9, 4.0e9, 5.0e9), (5.0e9, 4.0e9, 3.0e9), (4.0e9, 5.0e9, 3.0e9)])
def test_worst_of_picks_the_largest_pushing_in_any_order(order):
    pushing = _pushing_bench()
    values = {3.0e9: 0.1051, 4.0e9: 0.1836, 5.0e9: 0.2374}
    target, worst = pushing.worst_of({t: values[t] for t in order})
    assert target == 5.0e9 and worst == 0.2374
    values = {3.0e9: 0.2101, 4.0e9: 0.1836, 5.0e9: 0.1050}      # the other end worst
    target, worst = pushing.worst_of({t: values[t] for t in order})
    assert target == 3.0e9 and worst == 0.2101


def test_worst_of_fails_on_no_or_garbled_figures():
    pushing = _pushing_bench()
    with pytest.raises(dm.MeasureError):
        pushing.worst_of({})
    with pytest.raises(dm.MeasureError):
        pushing.worst_of({3e9: 0.1, 4e9: float("nan"), 5e9: 0.2})
    with pytest.raises(dm.MeasureError):
        pushing.worst_of({3e9: 0.1, 4e9: -0.1, 5e9: 0.2})       # the figure is absolute
    with pytest.raises(dm.MeasureError):
        pushing.worst_of({3e9: 0.1, 4e9: None, 5e9: 0.2})


def test_next_start_places_a_target_on_the_line_and_clips_vctrl():
    pushing = _pushing_bench()
    # 4 GHz at code 2000, 43.75 fs a code (the period grows with the code); vctrl 0.37 V, 25 mV/GHz
    line = (2000, 250e-12, 43.75e-15, 0.37, 0.025e-9)
    code, vctrl = pushing.next_start(line, 5.0e9)
    assert code == pytest.approx(2000 + (200e-12 - 250e-12) / 43.75e-15, abs=1e-6)   # 857.1: fewer codes
    assert vctrl == pytest.approx(0.395, abs=1e-9)                                   # higher: faster
    code, vctrl = pushing.next_start(line, 3.0e9)
    assert code == pytest.approx(2000 + (1 / 3e9 - 250e-12) / 43.75e-15, abs=1e-6)  # 3904.8: more
    assert vctrl == pytest.approx(0.345, abs=1e-9)
    steep = (2000, 250e-12, 43.75e-15, 0.37, 0.5e-9)          # vctrl would leave its range
    assert pushing.next_start(steep, 5.0e9)[1] == pushing.VCTRL_START_RANGE_V[1]
    assert pushing.next_start(steep, 3.0e9)[1] == pushing.VCTRL_START_RANGE_V[0]


def test_fine_range_reaches_the_ends_only_in_the_end_bands():
    pushing = _pushing_bench()
    import dco_closed as dc
    assert pushing.fine_range(0) == (0, dc.FINE_MAX - dc.FINE_EDGE)
    assert pushing.fine_range(3) == (dc.FINE_EDGE, dc.FINE_MAX - dc.FINE_EDGE)
    assert pushing.fine_range(2 ** dc.BAND_BITS - 1) == (dc.FINE_EDGE, dc.FINE_MAX)
