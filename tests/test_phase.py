"""Short tests of the loop measurements on signals with known answers.

Times in seconds: seconds are compared to 1e-15 s (1 fs), frequencies to 1 ppm, ppm figures to
1e-3 ppm, unless a test says otherwise."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import phase  # noqa: E402

TREF = 4e-9
FS = 1e-15          # tolerance on a time, in seconds


def square(t, period, delay, vdd=0.7, edge=20e-12):
    """A trapezoid clock: rising edges at delay + k*period, 50 % duty, linear edges."""
    x = np.mod(t - delay, period)
    v = np.where(x < edge, x / edge, np.where(x < period / 2, 1.0, np.where(x < period / 2 + edge, 1 - (x - period / 2) / edge, 0.0)))
    return vdd * v


def reference(n=112, first=2e-9):
    """n reference edges, one every TREF from first (112 edges: 2 to 446 ns)."""
    return first + TREF * np.arange(n)


def test_edges_known_times_and_direction():
    t = np.arange(0, 20e-9, 1e-12)
    v = square(t, TREF, 1e-9)
    rises = phase.edges(t, v, 0.35)
    falls = phase.edges(t, v, 0.35, rising=False)
    # mid-swing of a 20 ps edge is 10 ps after its start
    assert len(rises) == 5 and len(falls) == 5
    assert np.allclose(rises, 1e-9 + 10e-12 + TREF * np.arange(len(rises)), rtol=0, atol=0.05e-12)
    assert np.allclose(falls, 1e-9 + TREF / 2 + 10e-12 + TREF * np.arange(len(falls)), rtol=0, atol=0.05e-12)


# --- phase errors: one feedback edge a reference edge, in order --------------------------------

def test_phase_error_sign_and_size():
    ref = reference()
    end = ref[-1] + 1e-9
    for offset in (30e-12, -12e-12):             # feedback lags: positive; leads: negative
        times, errors = phase.phase_errors(ref, ref + offset, end=end)
        # the last reference edge lies within half a period of the end: not compared
        assert len(times) == len(ref) - 1
        assert np.allclose(times, ref[:-1], rtol=0, atol=FS)
        assert np.allclose(errors, offset, rtol=0, atol=FS)
        assert np.all(np.sign(errors) == np.sign(offset))


def test_known_error_profile_read_exactly():
    ref = reference()
    profile = 130e-12 * np.exp(-np.arange(len(ref)) / 8.0) * np.cos(np.arange(len(ref)) / 3.0)
    times, errors = phase.phase_errors(ref, ref + profile, end=ref[-1] + 2.5e-9)
    assert len(times) == len(ref)
    assert np.allclose(errors, profile, rtol=0, atol=FS)


def test_lagging_feedback_past_the_end_is_not_a_gap():
    ref = reference()
    fb = ref[:-1] + 20e-12                     # the last feedback edge would fall 10 ps after the end
    times, errors = phase.phase_errors(ref, fb, end=ref[-1] + 10e-12)
    assert len(times) == len(ref) - 1 and np.allclose(errors, 20e-12, rtol=0, atol=FS)
    # a leading feedback edge of the next reference edge, just before the end, is no extra edge
    fb = np.append(ref - 12e-12, ref[-1] + TREF - 12e-12)
    times, errors = phase.phase_errors(ref, fb, end=ref[-1] + TREF - 5e-12)
    assert len(times) == len(ref) and np.allclose(errors, -12e-12, rtol=0, atol=FS)


def test_startup_edges_are_left_out_by_the_caller():
    # the divider's start-up edges (0.07, 0.40, 0.90, 1.90 ns at tt) before it settles
    ref = reference()
    fb = np.concatenate([[0.07e-9, 0.40e-9, 0.90e-9, 1.90e-9], ref[1:] - 15e-12])
    with pytest.raises(phase.MeasureError):
        phase.phase_errors(ref, fb, end=ref[-1] + 1e-9)
    times, errors = phase.phase_errors(ref, fb, end=ref[-1] + 1e-9, skip_before=ref[2])
    assert np.allclose(times, ref[2:-1], rtol=0, atol=FS)
    assert np.allclose(errors, -15e-12, rtol=0, atol=FS)


def test_feedback_that_stops_early_fails():
    ref = reference()                          # to 446 ns, the run ends at 450 ns
    fb = ref[ref < 450e-9 - 160e-9] + 3e-12    # the feedback stops for the last 160 ns
    with pytest.raises(phase.MeasureError, match="stops"):
        phase.phase_errors(ref, fb, end=450e-9)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_feedback_at_twice_or_half_the_reference_fails(factor):
    ref = reference()
    fb = ref[0] + 3e-12 + (TREF / factor) * np.arange(int(len(ref) * factor))
    with pytest.raises(phase.MeasureError):
        phase.phase_errors(ref, fb, end=450e-9)


def slipped(ref, at=30, ramp=20):
    """Feedback locked at +5 ps that gains one whole period over ramp cycles from cycle at, then
    stays locked to the reference edge before its own, running to the end."""
    error = np.full(len(ref), 5e-12)
    error[at:at + ramp] = 5e-12 - TREF * np.arange(1, ramp + 1) / ramp
    error[at + ramp:] = 5e-12 - TREF
    return np.append(ref + error, ref[-1] + 5e-12)


def test_one_cycle_slip_fails():
    ref = reference()
    with pytest.raises(phase.MeasureError, match="slip"):
        phase.phase_errors(ref, slipped(ref), end=450e-9)


def test_a_slip_among_the_startup_edges_is_left_out():
    ref = reference()
    times, errors = phase.phase_errors(ref, slipped(ref), end=450e-9, skip_before=ref[60])
    assert np.allclose(times, ref[60:], rtol=0, atol=FS)
    assert np.allclose(errors, 5e-12, rtol=0, atol=FS)


def test_a_pair_beyond_half_a_period_fails_and_one_within_reads():
    ref = reference()
    fb = ref + 5e-12
    fb[40] += 0.45 * TREF
    times, errors = phase.phase_errors(ref, fb, end=450e-9)
    assert errors[40] == pytest.approx(5e-12 + 0.45 * TREF, abs=FS)
    assert np.allclose(np.delete(errors, 40), 5e-12, rtol=0, atol=FS)
    fb[40] += 0.15 * TREF                      # now 0.6 T after its reference edge
    with pytest.raises(phase.MeasureError):
        phase.phase_errors(ref, fb, end=450e-9)
    fb[40] -= 1.2 * TREF                       # 0.6 T before it
    with pytest.raises(phase.MeasureError):
        phase.phase_errors(ref, fb, end=450e-9)


def test_missing_or_extra_feedback_edge_fails():
    ref = reference()
    fb = ref + 5e-12
    with pytest.raises(phase.MeasureError):
        phase.phase_errors(ref, np.delete(fb, 40), end=450e-9)
    with pytest.raises(phase.MeasureError):
        phase.phase_errors(ref, np.sort(np.append(fb, ref[40] + 1.5e-9)), end=450e-9)
    with pytest.raises(phase.MeasureError):          # an extra edge in the last compared edge's window
        phase.phase_errors(ref, np.append(fb, ref[-1] + 1e-9), end=ref[-1] + 2.5e-9)
    # after the last compared edge's window (ref[-1] + 2 ns) one edge, the next reference edge's, at most
    times, errors = phase.phase_errors(ref, np.append(fb, ref[-1] + 3.0e-9), end=ref[-1] + 3.9e-9)
    assert len(times) == len(ref) and np.allclose(errors, 5e-12, rtol=0, atol=FS)
    with pytest.raises(phase.MeasureError, match="one at most"):
        phase.phase_errors(ref, np.append(fb, [ref[-1] + 2.5e-9, ref[-1] + 3.0e-9]), end=ref[-1] + 3.9e-9)


def test_reference_that_stops_early_or_is_not_periodic_fails():
    ref = reference()
    fb = ref + 5e-12
    with pytest.raises(phase.MeasureError, match="reference stops"):
        phase.phase_errors(ref[ref < 300e-9], fb, end=450e-9)
    with pytest.raises(phase.MeasureError, match="not periodic"):
        phase.phase_errors(np.delete(ref, 30), fb, end=450e-9)


def test_garbled_edges_fail():
    ref = reference()
    fb = ref + 5e-12
    with pytest.raises(phase.MeasureError):
        phase.phase_errors(ref, fb, end=ref[-1] - 1e-9)           # edges after the end
    with pytest.raises(phase.MeasureError):
        phase.phase_errors(ref[::-1], fb, end=450e-9)
    with pytest.raises(phase.MeasureError):
        phase.phase_errors(ref, np.where(np.arange(len(fb)) == 7, math.nan, fb), end=450e-9)
    with pytest.raises(phase.MeasureError):
        phase.phase_errors(ref, fb, end=math.nan)
    with pytest.raises(phase.MeasureError):
        phase.phase_errors(ref, ref + 1e-6, end=450e-9)
    with pytest.raises(phase.MeasureError):
        phase.phase_errors(ref, fb, end=450e-9, skip_before=449e-9)  # nothing left to compare


# --- settling and holding ----------------------------------------------------------------------

def test_settle_and_held():
    times = 1e-9 + TREF * np.arange(100)
    errors = 150e-12 * np.exp(-np.arange(100) / 10.0)          # 150 ps step pulled in, tau 10 cycles
    errors[60] = -26e-12                                          # one late excursion outside 25 ps
    settled = phase.settle_time(times, errors, 25e-12)
    assert settled == pytest.approx(times[61], abs=FS)
    end = times[-1]
    assert phase.held_time(settled, end, [], [], True) == pytest.approx(end - times[61], abs=FS)
    # lock flag fell after settling and rose again: held counts from that rise
    assert phase.held_time(settled, end, [100e-9, 300e-9], [280e-9], True) == pytest.approx(end - 300e-9, abs=FS)
    assert phase.held_time(settled, end, [100e-9], [300e-9], False) == 0.0


def test_held_ignores_a_fall_before_settling():
    settled, end = 245e-9, 397e-9
    # the flag rose, fell and rose again before settling: held counts from settling
    assert phase.held_time(settled, end, [30e-9, 100e-9], [50e-9], True) == pytest.approx(end - settled, abs=FS)
    # the flag fell from its unknown start level at reset, and rose after settling
    assert phase.held_time(settled, end, [270e-9], [0.3e-9], True) == pytest.approx(end - settled, abs=FS)


def test_held_counts_from_the_last_rise():
    settled, end = 245e-9, 397e-9
    held = phase.held_time(settled, end, [100e-9, 300e-9, 350e-9], [280e-9, 320e-9], True)
    assert held == pytest.approx(end - 350e-9, abs=FS)


def test_held_garbled_flag_fails():
    settled, end = 245e-9, 397e-9
    with pytest.raises(phase.MeasureError):              # two rises with no fall between
        phase.held_time(settled, end, [100e-9, 300e-9], [], True)
    with pytest.raises(phase.MeasureError):              # last edge a rise, low at the end
        phase.held_time(settled, end, [100e-9], [], False)
    with pytest.raises(phase.MeasureError):              # last edge a fall, high at the end
        phase.held_time(settled, end, [100e-9], [300e-9], True)
    with pytest.raises(phase.MeasureError):              # moves after the end
        phase.held_time(settled, end, [100e-9, 400e-9], [300e-9], True)
    with pytest.raises(phase.MeasureError):
        phase.held_time(end + 1e-9, end, [], [], True)
    with pytest.raises(phase.MeasureError):
        phase.held_time(math.nan, end, [], [], True)


def test_settle_never():
    times = TREF * np.arange(10)
    with pytest.raises(phase.NotSettled):
        phase.settle_time(times, np.full(10, 40e-12), 25e-12)
    errors = np.full(10, 5e-12)
    errors[-1] = -26e-12                     # only the last one outside, of the other sign
    with pytest.raises(phase.NotSettled):
        phase.settle_time(times, errors, 25e-12)
    assert issubclass(phase.NotSettled, phase.MeasureError)


def test_settle_garbled_fails():
    times = TREF * np.arange(10)
    errors = np.full(10, 5e-12)
    assert phase.settle_time(times, errors, 25e-12) == pytest.approx(0.0, abs=FS)
    garbled = [(times, errors, bad) for bad in (math.nan, 0.0, -25e-12)]
    garbled += [(times, np.where(np.arange(10) == 9, math.nan, errors), 25e-12), (times, errors[:-1], 25e-12),
                (times[::-1], errors, 25e-12)]
    for args in garbled:
        with pytest.raises(phase.MeasureError) as caught:
            phase.settle_time(*args)
        assert not isinstance(caught.value, phase.NotSettled)


# --- static phase error ------------------------------------------------------------------------

@pytest.mark.parametrize("mean", [-3e-12, 3e-12])
def test_static_phase_error_is_absolute_mean_not_mean_absolute(mean):
    times = TREF * np.arange(50)
    errors = mean + 10e-12 * np.where(np.arange(50) % 2, 1, -1)   # dithers +-10 ps about the mean
    assert phase.static_phase_error(times, errors, 0, times[-1]) == pytest.approx(3e-12, abs=FS)


def test_static_phase_error_over_the_window_only():
    times = 1e-9 + TREF * np.arange(120)
    errors = np.where(times < 200e-9, 100e-12, -4e-12)
    assert phase.static_phase_error(times, errors, 200e-9, times[-1]) == pytest.approx(4e-12, abs=FS)


def test_static_phase_error_holds_the_edge_at_the_window_start():
    times = 1e-9 + TREF * np.arange(120)
    end = times[-1]
    errors = np.zeros(120)
    errors[58] = 31e-12
    start = end - (end - times[58])            # as the bench writes it: rounds above times[58]
    assert start > times[58]
    assert phase.static_phase_error(times, errors, start, end) == pytest.approx(31e-12 / 62, abs=FS)


def test_static_phase_error_garbled_fails():
    times = 1e-9 + TREF * np.arange(120)
    errors = np.full(120, 2e-12)
    with pytest.raises(phase.MeasureError):        # the errors stop 100 ns before the window's end
        phase.static_phase_error(times[:95], errors[:95], 200e-9, times[-1])
    with pytest.raises(phase.MeasureError):
        phase.static_phase_error(times, np.where(np.arange(120) == 100, math.nan, errors), 200e-9, times[-1])
    with pytest.raises(phase.MeasureError):
        phase.static_phase_error(times, errors, times[-1], 200e-9)
    with pytest.raises(phase.MeasureError):
        phase.static_phase_error(times, errors[:-1], 200e-9, times[-1])


# --- frequency and ratio error -----------------------------------------------------------------

def alternating(n, period, delta, first=1e-9):
    """n edges whose periods alternate period + delta, period - delta (mean period)."""
    steps = period + delta * np.where(np.arange(n - 1) % 2, -1, 1)
    return first + np.concatenate([[0.0], np.cumsum(steps)])


@pytest.mark.parametrize("n", [102, 103])
@pytest.mark.parametrize("delta", [0.5e-12, -0.5e-12])
def test_frequency_of_an_alternating_period_is_its_mean(n, delta):
    period = 250e-12
    e = alternating(n, period, delta)
    f = phase.frequency(e, e[0] - 1e-12, e[-1] + 1e-12)
    assert f * period == pytest.approx(1.0, abs=1e-6)
    if (n - 1) % 2:
        # whole periods over the first and last edge (the count is odd): about 20 ppm off
        assert abs((n - 1) / (e[-1] - e[0]) * period - 1) > 15e-6


def test_frequency_missing_or_extra_edge_or_short_train_fails():
    e = alternating(102, 250e-12, 0.5e-12)
    window = (e[0] - 1e-12, e[-1] + 1e-12)
    with pytest.raises(phase.MeasureError):
        phase.frequency(np.delete(e, 50), *window)
    with pytest.raises(phase.MeasureError):
        phase.frequency(np.sort(np.append(e, e[50] + 60e-12)), *window)
    with pytest.raises(phase.MeasureError):        # the edges stop 10 periods before the window's end
        phase.frequency(e, window[0], window[1] + 2.5e-9)
    with pytest.raises(phase.MeasureError):        # they start 10 periods after its start
        phase.frequency(e, window[0] - 2.5e-9, window[1])
    with pytest.raises(phase.MeasureError):
        phase.frequency(e[:2], *window)
    with pytest.raises(phase.MeasureError):
        phase.frequency(e, window[1], window[0])
    with pytest.raises(phase.MeasureError):
        phase.frequency(e[::-1], *window)


def test_ratio_error_ppm_both_ways():
    ref = 1e-9 + TREF * np.arange(101)
    out_exact = 1e-9 + (TREF / 16) * np.arange(1601)
    assert phase.ratio_error_ppm(out_exact, ref, 16, ref[0], ref[-1]) == pytest.approx(0, abs=1e-3)
    # the output's period 300 ppm short, 150 ppm long
    fast = 1e-9 + (TREF / 16) / (1 + 300e-6) * np.arange(1601)
    slow = 1e-9 + (TREF / 16) / (1 - 150e-6) * np.arange(1601)
    assert phase.ratio_error_ppm(fast, ref, 16, ref[0], ref[-1]) == pytest.approx(300, abs=1e-3)
    assert phase.ratio_error_ppm(slow, ref, 16, ref[0], ref[-1]) == pytest.approx(150, abs=1e-3)
    # a factor of two in the ratio is a gross error
    assert phase.ratio_error_ppm(out_exact, ref, 8, ref[0], ref[-1]) == pytest.approx(1e6, abs=1e-3)


def test_ratio_error_of_an_alternating_ring_is_zero():
    ref = 1e-9 + TREF * np.arange(101)
    out = alternating(1601, TREF / 16, 0.5e-12, first=1e-9 + 0.1e-12)   # 1599 periods in the window
    assert phase.ratio_error_ppm(out, ref, 16, ref[0], ref[-1]) == pytest.approx(0, abs=1)


def test_ratio_error_takes_the_reference_over_the_window():
    # the reference ran 2.5 % slow before the held window; in it the output is exactly 16 times it
    early = 1e-9 + 1.025 * TREF * np.arange(20)
    ref = np.concatenate([early, early[-1] + TREF * np.arange(1, 81)])
    start = early[-1]
    out = start + (TREF / 16) * np.arange(80 * 16 + 1)
    assert phase.ratio_error_ppm(out, ref, 16, start, ref[-1]) == pytest.approx(0, abs=1e-3)


def test_ratio_error_garbled_fails():
    ref = 1e-9 + TREF * np.arange(101)
    out = 1e-9 + (TREF / 16) * np.arange(1601)
    for ratio in (0, -16, math.nan):
        with pytest.raises(phase.MeasureError):
            phase.ratio_error_ppm(out, ref, ratio, ref[0], ref[-1])
    with pytest.raises(phase.MeasureError):            # the output stops halfway
        phase.ratio_error_ppm(out[:800], ref, 16, ref[0], ref[-1])


# --- waveforms, codes ------------------------------------------------------------------------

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
    with pytest.raises(phase.MeasureError):
        phase.edges(t, square(t, 250e-12, 0), math.nan)


def test_code_for_frequency_in_period():
    # fout = K / (C0 + c * code): 1/f is linear in the code, so the interpolation is exact
    k, c0, c = 1.0, 200e-15, 0.17e-15
    f = lambda code: k / (c0 + c * code) * 1e-3   # noqa: E731
    code, slope = phase.code_for_frequency(64, f(64), 192, f(192), f(157.3))
    assert code == pytest.approx(157.3, abs=1e-6)
    # the same with the two points given the other way round
    code2, slope2 = phase.code_for_frequency(192, f(192), 64, f(64), f(157.3))
    assert code2 == pytest.approx(157.3, abs=1e-6) and slope2 == pytest.approx(slope, rel=1e-9)
    assert f(0) ** 2 * slope == pytest.approx(f(0) ** 2 * c / k * 1e3, rel=1e-9)


def test_code_for_frequency_wrong_direction_fails():
    with pytest.raises(phase.MeasureError):
        phase.code_for_frequency(64, 3.9e9, 192, 4.1e9, 4e9)      # faster with more code: swapped
    with pytest.raises(phase.MeasureError):
        phase.code_for_frequency(64, 4.1e9, 64, 4.1e9, 4e9)
    with pytest.raises(phase.MeasureError):
        phase.code_for_frequency(64, math.nan, 192, 3.9e9, 4e9)


def test_drop_repeated_times_keeps_the_later_sample():
    t, v = phase.drop_repeated_times([0, 1, 1, 2], [0.0, 0.1, 0.2, 0.3])
    assert list(t) == [0, 1, 2] and list(v) == [0.0, 0.2, 0.3]
    with pytest.raises(phase.MeasureError):
        phase.drop_repeated_times([0, 2, 1], [0, 0, 0])
    with pytest.raises(phase.MeasureError):
        phase.drop_repeated_times([0, 1, 2], [0, 0])
    with pytest.raises(phase.MeasureError):
        phase.drop_repeated_times([0, math.nan, 2], [0, 0, 0])


# ---- the step response's measures (the model's agreement with the transistor loop) ----

def test_first_zero_crossing_known_answer_and_sign():
    t = np.arange(6) * 4e-9 + 20e-9
    e = np.array([-130e-12, -90e-12, -50e-12, -10e-12, 30e-12, 20e-12])
    # crossing between cycles 3 and 4, a quarter of the way: 3 * 4 ns + 1 ns from the first edge
    assert phase.first_zero_crossing(t, e) == pytest.approx(13e-9, abs=1e-15)
    # the same from above: the sign of the step does not matter
    assert phase.first_zero_crossing(t, -e) == pytest.approx(13e-9, abs=1e-15)
    # an error of exactly zero is the crossing
    e2 = e.copy(); e2[2] = 0.0
    assert phase.first_zero_crossing(t, e2) == pytest.approx(8e-9, abs=1e-15)


def test_first_zero_crossing_fails_without_a_crossing_or_with_garbled_input():
    t = np.arange(5) * 4e-9
    with pytest.raises(phase.MeasureError):
        phase.first_zero_crossing(t, -np.linspace(100e-12, 10e-12, 5))
    with pytest.raises(phase.MeasureError):
        phase.first_zero_crossing(t, np.array([0.0, 1e-12, 2e-12, 3e-12, 4e-12]))
    with pytest.raises(phase.MeasureError):
        phase.first_zero_crossing(t, np.array([-1e-12, np.nan, 1e-12, 2e-12, 3e-12]))
    with pytest.raises(phase.MeasureError):
        phase.first_zero_crossing(t[:3], np.array([-1e-12, 1e-12]))


def test_peak_frequency_excursion_known_answer_both_orders():
    f_ref, n = 250e6, 16
    periods = np.full(20, 4e-9)
    periods[5] = 4e-9 / (1 + 50e6 / 4e9)     # one interval 50 MHz fast
    periods[12] = 4e-9 / (1 - 20e6 / 4e9)    # one 20 MHz slow
    fb = np.concatenate([[10e-9], 10e-9 + np.cumsum(periods)])
    assert phase.peak_frequency_excursion(fb, n, f_ref, 0, 1e-6) == pytest.approx(50e6, abs=1.0)
    periods[5], periods[12] = periods[12], periods[5]   # the larger one later
    fb = np.concatenate([[10e-9], 10e-9 + np.cumsum(periods)])
    assert phase.peak_frequency_excursion(fb, n, f_ref, 0, 1e-6) == pytest.approx(50e6, abs=1.0)
    # the window leaves the fast interval out
    assert phase.peak_frequency_excursion(fb, n, f_ref, 0, fb[10]) == pytest.approx(20e6, abs=1.0)


def test_peak_frequency_excursion_fails_on_a_missing_edge_or_garbled_input():
    fb = 10e-9 + np.arange(20) * 4e-9
    gap = np.delete(fb, 7)
    with pytest.raises(phase.MeasureError):
        phase.peak_frequency_excursion(gap, 16, 250e6, 0, 1e-6)
    with pytest.raises(phase.MeasureError):
        phase.peak_frequency_excursion(fb, 0, 250e6, 0, 1e-6)
    with pytest.raises(phase.MeasureError):
        phase.peak_frequency_excursion(fb[:2], 16, 250e6, 0, 1e-6)


# --- each rule at its limit, with answers by hand ----------------------------------------------

def test_an_error_of_exactly_the_window_is_inside_it():
    times = np.arange(5) * TREF
    errors = np.array([30e-12, 25e-12, 10e-12, -25e-12, 5e-12])
    assert phase.settle_time(times, errors, 25e-12) == times[1]
    assert phase.settle_time(times, -errors, 25e-12) == times[1]


def test_static_phase_error_needs_edges_within_two_periods_of_the_window_ends():
    times = 12e-9 + TREF * np.arange(20)                 # 12 to 88 ns
    errors = np.full(20, 3e-12)
    assert phase.static_phase_error(times, errors, 6e-9, 88e-9) == pytest.approx(3e-12, rel=1e-12, abs=0)  # 1.5 periods
    with pytest.raises(phase.MeasureError, match="do not reach"):
        phase.static_phase_error(times, errors, 0.0, 88e-9)        # 3 periods before the first edge
    with pytest.raises(phase.MeasureError, match="do not reach"):
        phase.static_phase_error(times, errors, 12e-9, 100e-9)     # 3 periods after the last


def test_an_odd_count_drops_the_last_period_not_the_first():
    # periods of 250, 251, 252, 253, 254 ps: 5, odd; the first four span 1006 ps (the last four 1010)
    e = np.concatenate([[0.0], np.cumsum([250e-12, 251e-12, 252e-12, 253e-12, 254e-12])]) + 1e-9
    f = phase.frequency(e, e[0], e[-1])
    assert f == pytest.approx(4 / 1006e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("at, fails", [(0.4, True), (0.55, False)])
def test_a_period_under_half_the_median_is_an_extra_edge(at, fails):
    # fails: an edge added at 0.4 of a period (periods of 0.4 and 0.6, none above 1.5); passes: an
    # edge moved to 0.55 of its period (periods of 0.55 and 1.45 around it)
    e = 1e-9 + 250e-12 * np.arange(41, dtype=float)
    if fails:
        e = np.sort(np.append(e, e[19] + at * 250e-12))
    else:
        e[20] = e[19] + at * 250e-12
    if fails:
        with pytest.raises(phase.MeasureError, match="missing or extra edge"):
            phase.frequency(e, e[0], e[-1])
    else:
        assert phase.frequency(e, e[0], e[-1]) == pytest.approx(4e9, rel=1e-9, abs=0)


def test_a_feedback_period_that_starts_in_the_window_counts_though_it_ends_after_it():
    fb = np.array([0.0, 4e-9, 8e-9, 12e-9, 15.9e-9])       # the last period, 3.9 ns, starts at 12 ns
    excursion = phase.peak_frequency_excursion(fb, 16, 250e6, 0.0, 12e-9)
    assert excursion == pytest.approx(16 / 3.9e-9 - 4e9, rel=1e-9, abs=0)
    assert phase.peak_frequency_excursion(fb, 16, 250e6, 0.0, 11e-9) == pytest.approx(0.0, abs=1e-3)


def test_a_cycle_slip_is_reported_with_its_sign():
    # the feedback gains a period over 20 cycles from edge 30 (0-based): at edge 40 (162 ns) it
    # leads by 11 / 20 of 4 ns less 5 ps, 2195 ps, past half a period: -2195 ps (a lag is positive)
    ref = reference()
    with pytest.raises(phase.MeasureError, match=r"cycle slip at the reference edge at 162\.000 ns: .* lies -2195\.0 ps"):
        phase.phase_errors(ref, slipped(ref), end=450e-9)


def test_frequency_in_groups_of_four_periods():
    """A period pattern of four (the low-power mode's fout/4 bank): 240, 240, 235, 231 ps, mean
    236.5 ps. Groups of four read it exactly; an even count that ends half way through a group does
    not (the preset's 2 LSB in the low-power mode)."""
    pattern = np.array([240.0, 240.0, 235.0, 231.0]) * 1e-12
    edges = np.concatenate([[0.0], np.cumsum(np.tile(pattern, 13))])          # 52 periods
    window = edges[50] + 1e-15                                                   # 50 periods inside
    f4 = phase.frequency(edges, 0.0, window, multiple=4)
    f2 = phase.frequency(edges, 0.0, window)
    assert 1 / f4 == pytest.approx(236.5e-12, rel=1e-9, abs=0)
    assert abs(1 / f2 - 236.5e-12) > 0.1e-12                                    # 48 + 2 periods: 240, 240 too many
    with pytest.raises(phase.MeasureError):
        phase.frequency(edges, 0.0, window, multiple=3)
    with pytest.raises(phase.MeasureError):
        phase.frequency(edges[:4], 0.0, edges[3], multiple=4)                    # 3 periods
