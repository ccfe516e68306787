"""Tests of the DCO measurements (benches/dco_measure.py) on edge lists and samples whose answers
are counted or summed by hand: odd and even counts, window ends that fall on an edge, and each
argument order."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dco_measure as dm  # noqa: E402

ALT = np.r_[0.0, np.cumsum(np.tile([245e-12, 255e-12], 40))]     # the fout/2 pattern, 4 GHz on average


def test_an_odd_count_of_periods_drops_the_last_one():
    # 28 edges inside (27 periods, 14 of 245 ps and 13 of 255 ps): 26 periods are taken, 13 of each,
    # 6500 ps, so exactly 4 GHz; 27 periods would read 27 / 6745 ps = 4.0030 GHz
    start, end = ALT[2] - 1e-13, ALT[29] + 1e-13
    f, periods, first, last = dm.window_frequency(ALT, start, end)
    assert periods == 26
    assert first == ALT[2] and last == ALT[28]
    assert f == pytest.approx(4e9, rel=1e-9, abs=0)
    # an even count (27 edges, 26 periods) the same
    f, periods, first, last = dm.window_frequency(ALT, start, ALT[28] + 1e-13)
    assert (periods, last) == (26, ALT[28]) and f == pytest.approx(4e9, rel=1e-9, abs=0)


def test_window_ends_on_edges_count_both_edges():
    e = 1e-9 + 250e-12 * np.arange(40)
    f, periods, first, last = dm.window_frequency(e, e[5], e[15])
    assert (periods, first, last) == (10, e[5], e[15])
    assert f == pytest.approx(4e9, rel=1e-9, abs=0)


def test_the_fewest_periods():
    e = 1e-9 + 250e-12 * np.arange(40)
    assert dm.window_frequency(e, e[0], e[8])[1] == 8               # 8: enough by default
    with pytest.raises(dm.MeasureError, match="only 7"):
        dm.window_frequency(e, e[0], e[7])                           # 7 periods, 6 even
    assert dm.window_frequency(e, e[0], e[2], min_periods=0)[1] == 2  # never fewer than 2
    with pytest.raises(dm.MeasureError):
        dm.window_frequency(e, e[0], e[1], min_periods=0)


def test_blocks_need_a_whole_number_of_cycles():
    e = 250e-12 * np.arange(20)
    with pytest.raises(dm.MeasureError, match="whole"):
        dm.block_frequencies(e, 2.5)
    a, b, f = dm.block_frequencies(e, 3)
    assert np.array_equal(a, e[:-3]) and np.array_equal(b, e[3:])
    assert np.allclose(f, 4e9, rtol=1e-12, atol=0)
    a, b, f = dm.block_frequencies(ALT, 2)
    assert np.allclose(f, 4e9, rtol=1e-12, atol=0)                 # two-period blocks cancel the pattern
    assert len(dm.block_frequencies(e[:5], 3)[2]) == 2              # cycles + 2 edges: two blocks
    with pytest.raises(dm.MeasureError):
        dm.block_frequencies(e[:4], 3)


def test_mean_over_the_samples_inside():
    # a ramp x = t sampled at 0, 1, 2, 3: the trapezoids give 1.5, left rectangles 1
    t = np.array([0.0, 1.0, 2.0, 3.0])
    assert dm.mean_over(t, t, 0.0, 3.0) == pytest.approx(1.5, rel=1e-12)
    # a window wider than the samples: the average over the samples' own span
    assert dm.mean_over(t, t, -1.0, 5.0) == pytest.approx(1.5, rel=1e-12)
    assert dm.mean_over(t, t, 0.5, 3.0) == pytest.approx(2.0, rel=1e-12)   # samples 1..3
    with pytest.raises(dm.MeasureError):
        dm.mean_over(t, t, 0.5, 1.5)                                # one sample
    with pytest.raises(dm.MeasureError):
        dm.mean_over(t, t, 3.0, 0.0)                                # a window that runs backwards


@pytest.mark.parametrize("swap", [False, True])
def test_code_for_period_by_hand(swap):
    # 250 ps at code 0, 270 ps at 1023: 260 ps at 511.5, 20/1023 ps a code
    a, b = (0, 250e-12), (1023, 270e-12)
    if swap:
        a, b = b, a
    code, slope = dm.code_for_period(*a, *b, 260e-12)
    assert code == pytest.approx(511.5, rel=1e-12)
    assert slope == pytest.approx(20e-12 / 1023, rel=1e-12, abs=0)
    code, _ = dm.code_for_period(*a, *b, 240e-12)                    # beyond the ends: linear
    assert code == pytest.approx(-511.5, rel=1e-12)


@pytest.mark.parametrize("args", [(0, 270e-12, 1023, 250e-12, 260e-12),   # faster with more capacitance
                                  (5, 250e-12, 5, 270e-12, 260e-12),     # one code twice
                                  (0, 250e-12, 1023, 270e-12, 0.0),
                                  (0, 250e-12, 1023, 270e-12, -260e-12),
                                  (0, -250e-12, 1023, 270e-12, 260e-12)])
def test_code_for_period_refuses(args):
    with pytest.raises(dm.MeasureError):
        dm.code_for_period(*args)


# Inputs that must fail: repeated or non-finite edge times (outside the window too), two nominal
# supplies, a period that does not move with the code; and the fewest periods at an odd minimum.

E20 = 1e-9 + 250e-12 * np.arange(20)


@pytest.mark.parametrize("edges", [np.insert(E20, 6, E20[5]),        # one edge written twice
                                   np.r_[E20, np.nan],               # a NaN past the window
                                   np.r_[E20, np.inf],               # an infinite time past it
                                   np.r_[np.nan, E20]])              # a NaN before it
def test_window_frequency_refuses_repeated_or_nonfinite_edges(edges):
    with pytest.raises(dm.MeasureError, match="finite and increasing"):
        dm.window_frequency(edges, E20[0], E20[-1], min_periods=0)


def test_window_frequency_counts_the_even_periods_against_an_odd_minimum():
    # 9 whole periods inside: 8 are taken, fewer than a minimum of 9; 10 are enough for 9
    with pytest.raises(dm.MeasureError, match="only 9"):
        dm.window_frequency(E20, E20[0], E20[9], min_periods=9)
    f, periods, first, last = dm.window_frequency(E20, E20[0], E20[10], min_periods=9)
    assert (periods, first, last) == (10, E20[0], E20[10])
    assert f == pytest.approx(4e9, rel=1e-9, abs=0)


@pytest.mark.parametrize("edges", [np.insert(E20, 6, E20[5]), np.r_[E20, np.nan],
                                   np.r_[E20, np.inf], np.r_[E20[:3], E20[2], E20[3:]]])
def test_blocks_refuse_repeated_or_nonfinite_edges(edges):
    with pytest.raises(dm.MeasureError, match="can't make blocks"):
        dm.block_frequencies(edges, 3)


@pytest.mark.parametrize("supplies", [(1.0, 1.0, 1.01), (0.99, 1.0, 1.0), (1.0, 1.01, 1.0),
                                      (1.0, 1.0, 1.0)])
def test_pushing_refuses_a_nominal_supply_given_twice(supplies):
    with pytest.raises(dm.MeasureError, match="below, at and above"):
        dm.pushing_pct(supplies, [3.99e9, 4.0e9, 4.01e9])


@pytest.mark.parametrize("args", [(0, 250e-12, 1023, 250e-12, 260e-12),     # the same period at both codes
                                  (0, 250e-12, 1023, np.nan, 260e-12),      # a period not measured
                                  (0, np.nan, 1023, 270e-12, 260e-12)])
def test_code_for_period_refuses_a_flat_or_missing_period(args):
    with pytest.raises(dm.MeasureError):
        dm.code_for_period(*args)
