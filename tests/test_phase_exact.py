"""Known answers for the loop measurements (benches/phase.py) at the edges of their rules.

Each rule is met exactly at its limit, just inside and just outside, with answers typed in or
counted by hand, in both orders where a measure picks a side or a worst."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import phase  # noqa: E402

TREF = 4e-9
FS = 1e-15


def test_edges_by_hand():
    t = [0.0, 1e-9, 2e-9, 3e-9]
    v = [0.0, 1.0, 0.0, 1.0]
    assert phase.edges(t, v, 0.25) == pytest.approx([0.25e-9, 2.25e-9], rel=0, abs=FS)
    assert phase.edges(t, v, 0.25, rising=False) == pytest.approx([1.75e-9], rel=0, abs=FS)
    assert phase.edges(t, v, 0.75, rising=False) == pytest.approx([1.25e-9], rel=0, abs=FS)
    # a sample exactly at the level is the crossing (v >= level counts as above)
    assert phase.edges([0.0, 1e-9, 2e-9], [0.0, 0.5, 1.0], 0.5) == pytest.approx([1e-9], rel=0, abs=FS)
    with pytest.raises(phase.MeasureError):
        phase.edges(np.zeros((2, 2)), np.zeros((2, 2)), 0.5)
    with pytest.raises(phase.MeasureError):
        phase.edges(t, v, "0.5")


def reference(n=20, first=2e-9):
    return first + TREF * np.arange(n)


def test_phase_errors_at_the_end_limit():
    # a reference edge exactly half a period before the end is compared; one just later is not
    ref = reference()
    fb = ref + 1e-12
    times, errors = phase.phase_errors(ref, fb, end=ref[-1] + 0.5 * TREF)
    assert len(times) == len(ref) and np.allclose(errors, 1e-12, rtol=0, atol=FS)
    times, errors = phase.phase_errors(ref, fb, end=ref[-1] + 0.49 * TREF)
    assert len(times) == len(ref) - 1
    # the reference may stop 1.25 periods before the end, not more
    phase.phase_errors(ref, fb, end=ref[-1] + 1.24 * TREF)
    with pytest.raises(phase.MeasureError, match="reference stops"):
        phase.phase_errors(ref, fb, end=ref[-1] + 1.3 * TREF)


@pytest.mark.parametrize("sign", [1, -1])
def test_phase_errors_of_odd_and_even_counts_and_both_signs(sign):
    for n in (7, 8):
        ref = reference(n)
        err = sign * 1e-12 * np.arange(1, n + 1)            # 1, 2, ... ps, growing
        times, errors = phase.phase_errors(ref, ref + err, end=ref[-1] + TREF)
        assert len(times) == n
        assert errors == pytest.approx(err, rel=0, abs=FS)


def test_a_pair_just_under_half_a_period_reads_and_at_it_fails():
    ref = reference()
    for shift in (0.499 * TREF, -0.499 * TREF):
        fb = ref + 0.0
        fb[9] += shift
        _, errors = phase.phase_errors(ref, fb, end=ref[-1] + TREF)
        assert errors[9] == pytest.approx(shift, rel=0, abs=FS)
    for shift in (0.501 * TREF, -0.501 * TREF):     # just over half a period: no pair
        fb = ref + 0.0
        fb[9] += shift
        with pytest.raises(phase.MeasureError):
            phase.phase_errors(ref, fb, end=ref[-1] + TREF)


def test_a_skipped_start_keeps_the_edge_at_it():
    ref = reference()
    times, _ = phase.phase_errors(ref, ref + 2e-12, end=ref[-1] + TREF, skip_before=ref[5])
    assert times[0] == ref[5] and len(times) == len(ref) - 5


def test_two_feedback_edges_after_the_last_window_fail_one_reads():
    ref = reference()
    fb = ref + 2e-12
    hi = ref[-1] + 0.5 * TREF
    end = ref[-1] + 1.2 * TREF
    # one edge at hi exactly (the next reference edge's, leading by half a period): allowed
    times, _ = phase.phase_errors(ref, np.append(fb, hi), end=end)
    assert len(times) == len(ref)
    with pytest.raises(phase.MeasureError, match="one at most"):
        phase.phase_errors(ref, np.append(fb, [hi, hi + 0.1 * TREF]), end=end)


def test_settle_time_picks_the_edge_after_the_last_excursion_of_either_sign():
    times = 1e-9 + TREF * np.arange(8)
    for e in ([40e-12, -30e-12, 10e-12, -26e-12, 3e-12, 1e-12, -2e-12, 0.0],
              [-40e-12, 30e-12, -10e-12, 26e-12, -3e-12, -1e-12, 2e-12, 0.0]):
        assert phase.settle_time(times, np.array(e), 25e-12) == pytest.approx(times[4], rel=0, abs=FS)
    # an excursion only at the first edge: settled from the second
    assert phase.settle_time(times, np.array([30e-12] + [0.0] * 7), 25e-12) == pytest.approx(times[1], abs=FS)
    # the window is absolute in both signs: 25 ps inside, 25.001 ps outside
    assert phase.settle_time(times, np.array([-25.001e-12] + [25e-12] * 7), 25e-12) == pytest.approx(times[1], abs=FS)


def test_held_time_with_a_fall_exactly_at_settling():
    # a fall at the settling time itself is not after it: held counts from settling
    assert phase.held_time(200e-9, 400e-9, [100e-9, 250e-9], [200e-9], True) == pytest.approx(200e-9, abs=FS)
    # a fall just after: held counts from the last rise
    assert phase.held_time(200e-9, 400e-9, [100e-9, 250e-9], [200.001e-9], True) == pytest.approx(150e-9, abs=FS)
    # ends exactly at settling: held zero, not an error
    assert phase.held_time(400e-9, 400e-9, [], [], True) == 0.0
    # the flag's last edge exactly at the end is inside the run
    assert phase.held_time(200e-9, 400e-9, [400e-9], [300e-9], True) == pytest.approx(0.0, abs=FS)


@pytest.mark.parametrize("order", [1, -1])
def test_static_phase_error_mean_of_unequal_halves(order):
    # 3 cycles at +6 ps and 1 at -10 ps (either order): mean (18 - 10) / 4 = 2 ps
    times = TREF * np.arange(4)
    errors = np.array([6e-12, 6e-12, 6e-12, -10e-12])[::order]
    assert phase.static_phase_error(times, errors, 0.0, times[-1]) == pytest.approx(2e-12, rel=0, abs=FS)
    assert phase.static_phase_error(times, -errors, 0.0, times[-1]) == pytest.approx(2e-12, rel=0, abs=FS)


def test_static_phase_error_needs_two_cycles():
    times = TREF * np.arange(10)
    with pytest.raises(phase.MeasureError, match="fewer than two"):
        phase.static_phase_error(times, np.ones(10) * 1e-12, times[9], times[9])
    assert phase.static_phase_error(times, np.arange(10) * 1e-12, times[8], times[9]) == pytest.approx(8.5e-12, abs=FS)


@pytest.mark.parametrize("n, f", [(5, 4 / 1.0e-9), (6, 4 / 1.0e-9), (7, 6 / 1.5e-9)])
def test_frequency_of_odd_and_even_edge_counts_by_hand(n, f):
    # periods of 0.24, 0.26, 0.24, 0.26, (0.24, 0.26) ns: 4 periods span 1 ns for 5 or 6 edges
    # (the fifth period dropped), 6 span 1.5 ns for 7
    e = np.concatenate([[0.0], np.cumsum([0.24e-9, 0.26e-9] * 3)[:n - 1]]) + 1e-9
    assert phase.frequency(e, e[0], e[-1]) == pytest.approx(f, rel=1e-12, abs=0)


def test_frequency_reach_limit_by_hand():
    e = 1e-9 + 0.25e-9 * np.arange(21)                # 1 to 6 ns, period 0.25 ns
    assert phase.frequency(e, 1e-9 - 0.3e-9, 6e-9 + 0.3e-9) == pytest.approx(4e9, rel=1e-12)   # 1.2 periods
    with pytest.raises(phase.MeasureError, match="do not reach"):
        phase.frequency(e, 1e-9 - 0.33e-9, 6e-9)
    with pytest.raises(phase.MeasureError, match="do not reach"):
        phase.frequency(e, 1e-9, 6e-9 + 0.33e-9)


@pytest.mark.parametrize("long, fails", [(1.45, False), (1.55, True)])
def test_a_period_over_one_and_a_half_the_median_is_a_missing_edge(long, fails):
    p = 0.25e-9
    steps = np.full(20, p)
    steps[10] = long * p
    e = 1e-9 + np.concatenate([[0.0], np.cumsum(steps)])
    if fails:
        with pytest.raises(phase.MeasureError, match="missing or extra edge"):
            phase.frequency(e, e[0], e[-1])
    else:
        assert phase.frequency(e, e[0], e[-1]) == pytest.approx(20 / (19 * p + long * p), rel=1e-12)


@pytest.mark.parametrize("fast", [True, False])
def test_ratio_error_both_sides_by_hand(fast):
    # output periods of 0.25 ns / (1 + 400e-6) or * (1 + 400e-6): 400 ppm fast, or 399.84 ppm slow
    ref = 1e-9 + TREF * np.arange(11)
    p = TREF / 16 / (1 + 400e-6) if fast else TREF / 16 * (1 + 400e-6)
    out = 1e-9 + p * np.arange(161)
    ppm = phase.ratio_error_ppm(out, ref, 16, ref[0], ref[-1])
    assert ppm == pytest.approx(400.0 if fast else 1e6 * (1 - 1 / (1 + 400e-6)), rel=0, abs=1e-3)


def test_peak_frequency_excursion_limits_and_sign():
    f_ref = 250e6
    for factor, fails in ((0.51, False), (1.49, False), (0.5, True), (1.5, True)):
        periods = np.full(6, 4e-9)
        periods[3] = factor * 4e-9
        fb = np.concatenate([[0.0], np.cumsum(periods)])
        if fails:
            with pytest.raises(phase.MeasureError):
                phase.peak_frequency_excursion(fb, 16, f_ref, 0.0, fb[-1])
        else:
            got = phase.peak_frequency_excursion(fb, 16, f_ref, 0.0, fb[-1])
            assert got == pytest.approx(abs(16 / (factor * 4e-9) - 4e9), rel=1e-12)
    # a slow interval larger than a fast one: the slow one is the figure
    fb = np.concatenate([[0.0], np.cumsum([4e-9, 4e-9 / (1 + 1e-3), 4e-9 / (1 - 3e-3), 4e-9])])
    assert phase.peak_frequency_excursion(fb, 16, f_ref, 0.0, fb[-1]) == pytest.approx(12e6, rel=1e-9)


def test_first_zero_crossing_interpolates_from_the_previous_cycle():
    t = np.array([0.0, 4e-9, 8e-9, 12e-9])
    # from +30 to -10 ps between the second and third: three quarters of the way, at 7 ns
    assert phase.first_zero_crossing(t, np.array([50e-12, 30e-12, -10e-12, -20e-12])) == pytest.approx(7e-9, abs=FS)
    # times counted from the first compared edge
    assert phase.first_zero_crossing(t + 100e-9, np.array([50e-12, 30e-12, -10e-12, 5e-12])) == pytest.approx(7e-9, abs=FS)


def test_code_for_frequency_by_hand():
    # periods of 250 ps at code 100 and 260 ps at code 200: 0.1 ps a code; 255 ps at code 150
    code, slope = phase.code_for_frequency(100, 1 / 250e-12, 200, 1 / 260e-12, 1 / 255e-12)
    assert code == pytest.approx(150.0, abs=1e-9) and slope == pytest.approx(0.1e-12, rel=1e-9)
    code, slope = phase.code_for_frequency(200, 1 / 260e-12, 100, 1 / 250e-12, 1 / 270e-12)
    assert code == pytest.approx(300.0, abs=1e-9) and slope == pytest.approx(0.1e-12, rel=1e-9)
    with pytest.raises(phase.MeasureError):
        phase.code_for_frequency(100, 1 / 250e-12, 200, 1 / 260e-12, -1.0)


def test_drop_repeated_times_by_hand():
    t, a, b = phase.drop_repeated_times([0.0, 1.0, 1.0, 2.0, 3.0, 3.0], [0, 1, 2, 3, 4, 5], [9, 8, 7, 6, 5, 4])
    assert list(t) == [0.0, 1.0, 2.0, 3.0] and list(a) == [0, 2, 3, 5] and list(b) == [9, 7, 6, 4]
    with pytest.raises(phase.MeasureError):
        phase.drop_repeated_times([0.0])


def test_a_plateau_at_the_level_crosses_where_it_first_reaches_it():
    # v reaches the level at 1 ns, stays there to 2 ns, goes on up: the rising edge is at 1 ns;
    # coming down the same way, the falling edge is where it leaves the level, at 5 ns
    t = [0.0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9]
    v = [0.0, 0.5, 0.5, 1.0, 0.5, 0.5, 0.0]
    assert phase.edges(t, v, 0.5) == pytest.approx([1e-9], rel=0, abs=FS)
    assert phase.edges(t, v, 0.5, rising=False) == pytest.approx([5.0e-9], rel=0, abs=FS)


def test_code_for_frequency_with_no_change_fails():
    # two codes, one frequency: the period does not grow with the code
    with pytest.raises(phase.MeasureError, match="does not grow"):
        phase.code_for_frequency(64, 4e9, 192, 4e9, 4.1e9)


def test_a_lock_flag_edge_1_ps_after_the_end_fails():
    with pytest.raises(phase.MeasureError, match="after the run's end"):
        phase.held_time(200e-9, 400e-9, [100e-9, 400.001e-9], [300e-9], True)


def test_two_reference_edges_are_too_few():
    ref = reference(2)
    with pytest.raises(phase.MeasureError, match="too few edges to compare: 2 reference"):
        phase.phase_errors(ref, ref + 1e-12, end=ref[-1] + TREF)


def test_two_edges_are_too_few_for_a_frequency_and_three_are_enough():
    e = np.array([1e-9, 1.25e-9, 1.5e-9])
    assert phase.frequency(e, e[0], e[-1]) == pytest.approx(4e9, rel=1e-12)
    with pytest.raises(phase.MeasureError, match="two periods at least"):
        phase.frequency(e[:2], e[0], e[1])
