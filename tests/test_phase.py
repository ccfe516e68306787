"""Short tests of the loop measurements on signals with known answers."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import phase  # noqa: E402

TREF = 4e-9


def square(t, period, delay, vdd=0.7, edge=20e-12):
    """A trapezoid clock: rising edges at delay + k*period, 50 % duty, linear edges."""
    x = np.mod(t - delay, period)
    v = np.where(x < edge, x / edge, np.where(x < period / 2, 1.0, np.where(x < period / 2 + edge, 1 - (x - period / 2) / edge, 0.0)))
    return vdd * v


def test_edges_known_times_and_direction():
    t = np.arange(0, 20e-9, 1e-12)
    v = square(t, TREF, 1e-9)
    rises = phase.edges(t, v, 0.35)
    falls = phase.edges(t, v, 0.35, rising=False)
    # mid-swing of a 20 ps edge is 10 ps after its start
    assert np.allclose(rises, 1e-9 + 10e-12 + TREF * np.arange(len(rises)), atol=0.05e-12)
    assert np.allclose(falls, 1e-9 + TREF / 2 + 10e-12 + TREF * np.arange(len(falls)), atol=0.05e-12)


def test_phase_error_sign_and_size():
    ref = 1e-9 + TREF * np.arange(20)
    late = phase.phase_errors(ref, ref + 30e-12)[1]
    early = phase.phase_errors(ref, ref - 12e-12)[1]
    assert np.allclose(late, 30e-12)          # feedback lags: positive
    assert np.allclose(early, -12e-12)        # feedback leads: negative


def test_settle_and_held():
    times = 1e-9 + TREF * np.arange(100)
    errors = 150e-12 * np.exp(-np.arange(100) / 10.0)          # 150 ps step pulled in, tau 10 cycles
    errors[60] = -26e-12                                          # one late excursion outside 25 ps
    settled = phase.settle_time(times, errors, 25e-12)
    assert settled == pytest.approx(times[61])
    end = times[-1]
    assert phase.held_time(settled, end, [], [], True) == pytest.approx(end - times[61])
    # lock flag fell after settling and rose again: held counts from that rise
    assert phase.held_time(settled, end, [100e-9, 300e-9], [280e-9], True) == pytest.approx(end - 300e-9)
    assert phase.held_time(settled, end, [100e-9], [], False) == 0.0


def test_settle_never():
    times = TREF * np.arange(10)
    with pytest.raises(phase.MeasureError):
        phase.settle_time(times, np.full(10, 40e-12), 25e-12)


def test_static_phase_error_is_mean_absolute():
    times = TREF * np.arange(50)
    errors = -8e-12 + 5e-12 * np.where(np.arange(50) % 2, 1, -1)   # dithers about -8 ps
    assert phase.static_phase_error(times, errors, 0, times[-1]) == pytest.approx(8e-12, abs=0.2e-12)


def test_ratio_error_ppm_both_ways():
    ref = 1e-9 + TREF * np.arange(101)
    out_exact = 1e-9 + (TREF / 16) * np.arange(1601)
    assert phase.ratio_error_ppm(out_exact, ref, 16, ref[0], ref[-1]) == pytest.approx(0, abs=1e-3)
    fast = 1e-9 + (TREF / 16) / (1 + 300e-6) * np.arange(1601)
    slow = 1e-9 + (TREF / 16) / (1 - 150e-6) * np.arange(1601)
    assert phase.ratio_error_ppm(fast, ref, 16, ref[0], ref[-1]) == pytest.approx(300, rel=1e-3)
    assert phase.ratio_error_ppm(slow, ref, 16, ref[0], ref[-1]) == pytest.approx(150, rel=1e-3)
    # a factor of two in the ratio is a gross error
    assert phase.ratio_error_ppm(out_exact, ref, 8, ref[0], ref[-1]) == pytest.approx(1e6, rel=1e-3)


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0, 1e-9], [0.0]),
    ([0, 1e-9, 1e-9], [0, 0.7, 0]),
    ([0, 1e-9, 2e-9], [0, math.nan, 0.7]),
])
def test_garbled_waveforms_fail(t, v):
    with pytest.raises(phase.MeasureError):
        phase.edges(t, v, 0.35)


def test_no_crossing_fails():
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(phase.MeasureError):
        phase.edges(t, np.full_like(t, 0.7), 0.35)


def test_no_feedback_near_reference_fails():
    ref = TREF * np.arange(10)
    with pytest.raises(phase.MeasureError):
        phase.phase_errors(ref, ref + 1e-6)


def test_code_for_frequency_in_period():
    # fout = K / (C0 + c * code): 1/f is linear in the code, so the interpolation is exact
    k, c0, c = 1.0, 200e-15, 0.17e-15
    f = lambda code: k / (c0 + c * code) * 1e-3   # noqa: E731
    code, slope = phase.code_for_frequency(64, f(64), 192, f(192), f(157.3))
    assert code == pytest.approx(157.3, abs=1e-6)
    # the same with the two points given the other way round
    code2, slope2 = phase.code_for_frequency(192, f(192), 64, f(64), f(157.3))
    assert code2 == pytest.approx(157.3, abs=1e-6) and slope2 == pytest.approx(slope)
    assert f(0) ** 2 * slope == pytest.approx(f(0) ** 2 * c / k * 1e3, rel=1e-9)


def test_code_for_frequency_wrong_direction_fails():
    with pytest.raises(phase.MeasureError):
        phase.code_for_frequency(64, 3.9e9, 192, 4.1e9, 4e9)      # faster with more code: swapped
    with pytest.raises(phase.MeasureError):
        phase.code_for_frequency(64, 4.1e9, 64, 4.1e9, 4e9)


def test_drop_repeated_times_keeps_the_later_sample():
    t, v = phase.drop_repeated_times([0, 1, 1, 2], [0.0, 0.1, 0.2, 0.3])
    assert list(t) == [0, 1, 2] and list(v) == [0.0, 0.2, 0.3]
    with pytest.raises(phase.MeasureError):
        phase.drop_repeated_times([0, 2, 1], [0, 0, 0])
