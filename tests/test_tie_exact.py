"""Known answers for the time interval error (benches/tie.py), on edge trains laid out by hand.

The reference: 25 edges, one every 4 ns from 1.3 ns; the output: one edge every 0.25 ns (ratio
16) from 1.3 ns plus an offset, plus a pattern typed in here. In the window 37 to 77 ns the
output has 160 edges (143rd to 302nd) and the reference's first edge there is at 37.3 ns, so
every TIE, offset and count below is worked out by hand. Each rule is met just inside and just
outside its limit, on both sides, and offsets of both signs are read."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import phase  # noqa: E402
import tie  # noqa: E402

T_REF, N = 4e-9, 16
GRID = T_REF / N
START, END = 37e-9, 77e-9
TOL = 1e-16          # seconds: edge times are sums of a few ns, exact to well under 0.1 fs


def ref_train(count=25):
    return 1.3e-9 + T_REF * np.arange(count)


def clk_train(offset, pattern=None, count=25 * N):
    e = 1.3e-9 + offset + GRID * np.arange(count)
    if pattern is not None:
        e = e + pattern(np.arange(count))
    return e


def every_fifth(k):
    """+4 ps on every fifth edge (k = 0, 5, ...), else 0: over the 160 edges of the window (k 143
    to 302, of which 32 are multiples of 5) the mean is 0.8 ps."""
    return np.where(k % 5 == 0, 4e-12, 0.0)


@pytest.mark.parametrize("offset, reduced", [
    (-37e-12, -37e-12), (37e-12, 37e-12), (0.0, 0.0), (-90e-12, -90e-12), (90e-12, 90e-12),
    (-124e-12, -124e-12), (130e-12, -120e-12), (-130e-12, 120e-12), (250e-12, 0.0), (-250e-12, 0.0),
    (-400e-12, 100e-12), (400e-12, -100e-12)])
def test_offset_and_tie_of_a_typed_pattern(offset, reduced):
    times, values, off = tie.tie(clk_train(offset, every_fifth), ref_train(), N, START, END)
    k = np.round((times - 1.3e-9 - offset) / GRID).astype(int)
    assert len(times) == 160
    # the edges in the window are the ideal ones with the pattern, in order, one grid apart
    assert np.array_equal(np.diff(k), np.ones(len(k) - 1, dtype=int))
    assert np.allclose(times, 1.3e-9 + offset + GRID * k + every_fifth(k), rtol=0, atol=TOL)
    # TIE: the pattern less its mean of 0.8 ps; offset: the grid's offset plus that mean, reduced
    assert np.allclose(values, every_fifth(k) - 0.8e-12, rtol=0, atol=TOL)
    assert off == pytest.approx(reduced + 0.8e-12, rel=0, abs=TOL)
    assert tie.peak_to_peak(values) == pytest.approx(4e-12, rel=0, abs=TOL)


def test_the_first_and_last_output_edges_in_the_window():
    # offset -37 ps: the 143rd edge at 37.013 ns is the first, the 302nd at 76.763 ns the last
    times, _, _ = tie.tie(clk_train(-37e-12), ref_train(), N, START, END)
    assert times[0] == pytest.approx(37.013e-9, rel=0, abs=TOL)
    assert times[-1] == pytest.approx(76.763e-9, rel=0, abs=TOL)
    # a window that starts and ends exactly on an output edge holds both
    times, _, _ = tie.tie(clk_train(-37e-12), ref_train(), N, 37.013e-9, 76.763e-9)
    assert len(times) == 160 and times[0] == pytest.approx(37.013e-9, rel=0, abs=TOL)


@pytest.mark.parametrize("shift, fails", [(0.45, False), (-0.45, False), (0.55, True), (-0.55, True)])
def test_one_edge_moved_by_under_or_over_half_a_grid_period(shift, fails):
    # the edge at 57.013 ns (k 223) moved by shift grids: intervals of 1 +- shift around it
    clk = clk_train(-37e-12)
    clk[223] += shift * GRID
    if fails:
        with pytest.raises(phase.MeasureError, match="grid periods"):
            tie.tie(clk, ref_train(), N, START, END)
        return
    times, values, off = tie.tie(clk, ref_train(), N, START, END)
    d = shift * GRID
    expected = np.where(np.arange(160) == 223 - 143, d, 0.0) - d / 160
    assert np.allclose(values, expected, rtol=0, atol=TOL)
    assert off == pytest.approx(-37e-12 + d / 160, rel=0, abs=TOL)
    assert tie.peak_to_peak(values) == pytest.approx(abs(d), rel=0, abs=TOL)


@pytest.mark.parametrize("told, fails", [(8, True), (32, True), (16, False)])
def test_a_clock_of_another_ratio_fails(told, fails):
    # at ratio 8 the grid is 0.5 ns and the intervals half a grid; at 32 two grids
    if fails:
        with pytest.raises(phase.MeasureError, match="grid periods"):
            tie.tie(clk_train(-37e-12), ref_train(), told, START, END)
    else:
        tie.tie(clk_train(-37e-12), ref_train(), told, START, END)


def test_three_reference_edges_are_enough_and_two_are_not():
    # 37.3 to 45.3 ns holds the reference edges at 37.3, 41.3 and 45.3 ns (the ends included)
    times, values, off = tie.tie(clk_train(-37e-12), ref_train(), N, 37.3e-9, 45.3e-9)
    assert len(times) == 32 and np.allclose(values, 0, atol=TOL) and off == pytest.approx(-37e-12, abs=TOL)
    with pytest.raises(phase.MeasureError, match="3 at least are needed for its period"):
        tie.tie(clk_train(-37e-12), ref_train(), N, 37.3e-9, 44.0e-9)


def test_eight_output_edges_are_enough_and_seven_are_not():
    # ratio 2, grid 2 ns; output edges at 37.8 + 2 k ns. 37.3 to 53.3 ns holds 8 of them (37.8 to
    # 51.8), 37.3 to 51.3 holds 7 (to 49.8): the ends lie within 1.25 grids of the edges in both
    clk = 37.8e-9 + 2e-9 * np.arange(-15, 20)
    times, values, off = tie.tie(clk, ref_train(), 2, 37.3e-9, 53.3e-9)
    assert len(times) == 8 and off == pytest.approx(0.5e-9, abs=TOL)
    with pytest.raises(phase.MeasureError, match="8 at least are needed"):
        tie.tie(clk, ref_train(), 2, 37.3e-9, 51.3e-9)


@pytest.mark.parametrize("moved, fails", [(0.32e-9, False), (-0.32e-9, False), (0.48e-9, True), (-0.48e-9, True)])
def test_a_reference_period_off_by_8_percent_reads_and_by_12_fails(moved, fails):
    ref = ref_train()
    ref[14] += moved                      # the edge at 57.3 ns: periods of 4 ns +- moved around it
    if fails:
        with pytest.raises(phase.MeasureError, match="reference is not periodic"):
            tie.tie(clk_train(-37e-12), ref, N, START, END)
    else:
        tie.tie(clk_train(-37e-12), ref, N, START, END)


@pytest.mark.parametrize("keep, fails", [
    (lambda r: r <= 73.4e-9, False),      # last at 73.3 ns: 3.7 ns before the end, within 5 ns
    (lambda r: r <= 69.4e-9, True),       # last at 69.3 ns: 7.7 ns before it
    (lambda r: r >= 41.0e-9, False),      # first at 41.3 ns: 4.3 ns after the start
    (lambda r: r >= 45.0e-9, True)])      # first at 45.3 ns: 8.3 ns after it
def test_the_reference_must_reach_both_ends_of_the_window(keep, fails):
    ref = ref_train()
    ref = ref[keep(ref)]
    if fails:
        with pytest.raises(phase.MeasureError, match="reference edges do not reach"):
            tie.tie(clk_train(-37e-12), ref, N, START, END)
    else:
        tie.tie(clk_train(-37e-12), ref, N, START, END)


@pytest.mark.parametrize("lo, hi, fails", [
    (144, 400, False),    # from 37.263 ns: 0.263 ns after the start, within 1.25 grids (0.3125 ns)
    (145, 400, True),     # from 37.513 ns: 0.513 ns after it
    (0, 303, False),      # to 76.763 ns: 0.237 ns before the end
    (0, 302, True)])      # to 76.513 ns: 0.487 ns before it
def test_the_output_edges_must_reach_both_ends_of_the_window(lo, hi, fails):
    clk = clk_train(-37e-12)[lo:hi]
    if fails:
        with pytest.raises(phase.MeasureError, match="output edges .* do not reach"):
            tie.tie(clk, ref_train(), N, START, END)
    else:
        tie.tie(clk, ref_train(), N, START, END)


@pytest.mark.parametrize("args", [
    (0, START, END), (-16, START, END), (math.nan, START, END), (16, END, START), (16, START, START),
    (16, math.nan, END), (16, START, math.inf)])
def test_a_bad_ratio_or_window_fails(args):
    ratio, start, end = args
    with pytest.raises(phase.MeasureError):
        tie.tie(clk_train(-37e-12), ref_train(), ratio, start, end)


def test_garbled_edge_lists_fail():
    clk = clk_train(-37e-12)
    for bad_clk, bad_ref in ((clk[::-1], ref_train()), (clk, ref_train()[::-1]), (clk[:, None], ref_train()),
                             (np.append(clk, clk[-1]), ref_train())):
        with pytest.raises(phase.MeasureError):
            tie.tie(bad_clk, bad_ref, N, START, END)


# --- peak-to-peak and the tone -----------------------------------------------------------------

def test_peak_to_peak_by_hand_in_both_orders():
    v = [3e-12, -1e-12, 2e-12, -4e-12]
    assert tie.peak_to_peak(v) == pytest.approx(7e-12, rel=0, abs=TOL)
    assert tie.peak_to_peak(v[::-1]) == pytest.approx(7e-12, rel=0, abs=TOL)
    assert tie.peak_to_peak([-5e-12, -2e-12]) == pytest.approx(3e-12, rel=0, abs=TOL)
    for bad in ([1e-12], [], [[1e-12, 2e-12]], [1e-12, math.inf]):
        with pytest.raises(phase.MeasureError):
            tie.peak_to_peak(bad)


T = 37e-9 + 0.25e-9 * np.arange(161)      # 40 ns: two periods of 50 MHz


@pytest.mark.parametrize("c, s", [(3e-12, 0.0), (0.0, 3e-12), (-1.8e-12, 2.4e-12), (2.4e-12, -1.8e-12)])
def test_tone_amplitude_by_hand(c, s):
    # c cos + s sin of amplitude 3 ps, on an offset of 7 ps and a trend of 0.5 ps/ns: 6 ps peak-to-peak
    w = 2 * math.pi * 50e6 * (T - 50e-9)
    v = 7e-12 + 0.5e-3 * (T - T[0]) + c * np.cos(w) + s * np.sin(w)
    assert tie.tone_pp(T, v, 50e6) == pytest.approx(6e-12, rel=1e-6, abs=0)
    # a tone of another frequency (125 MHz, 5 periods) leaves little at 50 MHz (through the trend,
    # which is not orthogonal to it: up to 0.1 ps here)
    other = 2e-12 * np.sin(2 * math.pi * 125e6 * T + 0.4)
    assert tie.tone_pp(T, v + other, 50e6) == pytest.approx(6e-12, rel=0, abs=0.15e-12)
    assert tie.tone_pp(T, other, 125e6) == pytest.approx(4e-12, rel=1e-9, abs=0)


def test_tone_limits_by_hand():
    tone = lambda t: 1e-12 * np.cos(2 * math.pi * 50e6 * t)       # noqa: E731, 2 ps peak-to-peak
    # a span of 20.25 ns (1.0125 periods) reads; 19.75 ns fails
    t = 37e-9 + 0.25e-9 * np.arange(82)
    assert tie.tone_pp(t, tone(t), 50e6) == pytest.approx(2e-12, rel=1e-9, abs=0)
    t = 37e-9 + 0.25e-9 * np.arange(80)
    with pytest.raises(phase.MeasureError, match="one at least is needed"):
        tie.tone_pp(t, tone(t), 50e6)
    # samples 9 ns apart (0.45 of the tone's period) read; 10.5 ns apart fail
    t = 37e-9 + 9e-9 * np.arange(9)
    assert tie.tone_pp(t, tone(t), 50e6) == pytest.approx(2e-12, rel=1e-9, abs=0)
    t = 37e-9 + 10.5e-9 * np.arange(9)
    with pytest.raises(phase.MeasureError, match="too far apart"):
        tie.tone_pp(t, tone(t), 50e6)
    # 8 samples are enough, 7 are not (both spanning more than one period)
    t = 37e-9 + 3e-9 * np.arange(8)
    assert tie.tone_pp(t, tone(t), 50e6) == pytest.approx(2e-12, rel=1e-9, abs=0)
    t = 37e-9 + 3.5e-9 * np.arange(7)
    with pytest.raises(phase.MeasureError, match="8 at least are needed"):
        tie.tone_pp(t, tone(t), 50e6)
    for f in (-50e6, 0.0, math.nan, math.inf):
        with pytest.raises(phase.MeasureError, match="must be a positive number"):
            tie.tone_pp(T, tone(T), f)


@pytest.mark.parametrize("jump, fails", [(0.45, False), (-0.45, False), (0.55, True), (-0.55, True)])
def test_a_phase_jump_of_under_or_over_half_a_grid_period(jump, fails):
    # the interval into the edge at 57.013 ns (k 223, the 81st of the window's 160) becomes 1 + jump
    # grids, none other changes: a late jump moves that edge and every later one by jump grids, an
    # early one the edges before it (the window keeps the same 160 edges either way)
    clk = clk_train(-37e-12)
    d = jump * GRID
    if jump > 0:
        clk[223:] += d
    else:
        clk[:223] -= d
    if fails:
        with pytest.raises(phase.MeasureError, match="grid periods"):
            tie.tie(clk, ref_train(), N, START, END)
        return
    times, values, off = tie.tie(clk, ref_train(), N, START, END)
    assert len(times) == 160
    # the TIE steps by d at the 81st edge, with the mean taken out: -d / 2 before, +d / 2 after;
    # the offset moves by the 80 moved edges' share, |d| / 2
    assert np.allclose(values[:80], -d / 2, rtol=0, atol=TOL) and np.allclose(values[80:], d / 2, rtol=0, atol=TOL)
    assert off == pytest.approx(-37e-12 + abs(d) / 2, rel=0, abs=TOL)
