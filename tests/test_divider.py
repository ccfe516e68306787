"""Tests of the divider bench's edge counting (benches/divider_count.py), without ngspice."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import divider_count as dc  # noqa: E402

VDD = 0.7
F_IN = 5.5e9
T_IN = 1 / F_IN
EDGE = 15e-12


def same_times(got, want, atol):
    """The same number of times, each within atol (np.allclose alone passes an empty list or
    broadcasts a single expected time over several)."""
    return len(got) == len(want) and np.allclose(got, want, rtol=0, atol=atol)


def square(t, starts, width, vdd=VDD, high=1.0):
    """Pulses of the given start times and width with linear edges of EDGE, heights high * vdd."""
    v = np.zeros_like(t)
    for start, h in zip(starts, np.broadcast_to(high, len(starts))):
        rise = np.clip((t - start) / EDGE, 0, 1)
        fall = np.clip((t - start - width) / EDGE, 0, 1)
        v += h * vdd * (rise - fall)
    return v


def train(n, periods=7, swallow=None, runt_at=None, delay=30e-12):
    """Clock at F_IN and fb one input period wide every n clock periods after the clock edge."""
    cycles = n * periods + 3
    t = np.arange(0, cycles * T_IN, 0.5e-12)
    clk_starts = [k * T_IN for k in range(1, cycles)]
    if swallow is not None:
        del clk_starts[swallow]
    clk = square(t, clk_starts, T_IN / 2)
    fb_starts = [clk_starts[0] + delay + k * n * T_IN for k in range(periods)]
    heights = np.ones(len(fb_starts))
    if runt_at is not None:
        fb_starts.insert(runt_at, fb_starts[runt_at - 1] + n * T_IN / 2)
        heights = np.insert(heights, runt_at, 0.55)
    fb = square(t, fb_starts, T_IN, high=heights)
    return t, clk, fb


def test_rising_edges_at_mid_supply():
    t = np.arange(0, 2e-9, 0.5e-12)
    v = square(t, [0.3e-9, 1.1e-9], 0.4e-9)
    edges, runts = dc.rising_edges(t, v, VDD)
    assert runts == 0
    assert same_times(edges, [0.3e-9 + EDGE / 2, 1.1e-9 + EDGE / 2], 0.05e-12)


def test_a_ratio_of_16_reads_16():
    t, clk, fb = train(16)
    exact, why = dc.judge(t, clk, fb, 16, VDD, stop=t[-1])
    assert exact, why
    fb_edges, _ = dc.rising_edges(t, fb, VDD)
    assert dc.count_intervals(dc.rising_edges(t, clk, VDD)[0], fb_edges) == [16] * (len(fb_edges) - 1)
    # the same train is no ratio 14 or 18
    assert not dc.judge(t, clk, fb, 14, VDD)[0]
    assert not dc.judge(t, clk, fb, 18, VDD)[0]


def test_one_swallowed_edge_is_wrong():
    # one clock edge missing inside a counted interval: that interval reads 15
    t, clk, fb = train(16, swallow=16 * 4 + 5)
    exact, why = dc.judge(t, clk, fb, 16, VDD)
    assert not exact
    assert "15" in why


def test_a_runt_on_fb_is_wrong():
    t, clk, fb = train(16, runt_at=4)
    edges, runts = dc.rising_edges(t, fb, VDD)
    assert runts == 1
    assert not dc.judge(t, clk, fb, 16, VDD)[0]


def test_too_few_intervals_are_wrong():
    t, clk, fb = train(16, periods=dc.SKIP_EDGES + dc.MIN_INTERVALS)    # one interval short
    assert not dc.judge(t, clk, fb, 16, VDD)[0]


def test_an_unstable_period_is_wrong():
    # every count right, but one fb edge 10 % of an input period late
    t, clk, fb0 = train(16)
    starts = [T_IN + 30e-12 + k * 16 * T_IN for k in range(7)]
    starts[4] += 0.1 * T_IN
    fb = square(t, starts, T_IN)
    exact, why = dc.judge(t, clk, fb, 16, VDD)
    assert not exact and "moves" in why


def test_garbled_or_missing_data_fail(tmp_path):
    t, clk, fb = train(16)
    with pytest.raises(dc.CountError):
        dc.judge(t, clk, fb, 16, VDD, stop=t[-1] * 1.5)        # the run stopped short
    bad = clk.copy()
    bad[100] = np.nan
    with pytest.raises(dc.CountError):
        dc.judge(t, bad, fb, 16, VDD)
    with pytest.raises(dc.CountError):
        dc.rising_edges(t[::-1], clk, VDD)                       # time runs backwards
    with pytest.raises(dc.CountError):
        dc.read_run(tmp_path / "div_n16_f5.5e9.txt")             # missing file
    path = tmp_path / "div_n16_f5.5e9.txt"
    path.write_text("time v(clk) v(fb)\n0 0 0\n1e-12 0 0\n2e-12 0 0\n")
    with pytest.raises(dc.CountError):
        dc.read_run(path)                                        # wrong header
    path.write_text("time v(clk) v(fb) stop\n0 0 0 1e-9\n1e-12 0 x 1e-9\n2e-12 0 0 1e-9\n")
    with pytest.raises(dc.CountError):
        dc.read_run(path)                                        # not a number
    rows = "\n".join(f"{a:.6e} {b:.6e} {c:.6e} {t[::4][-1]:.6e}" for a, b, c in zip(t[::4], clk[::4], fb[::4]))
    path.write_text("time v(clk) v(fb) stop\n" + rows + "\n")
    read = dc.read_run(path)
    assert dc.judge(*read[:3], 16, VDD, stop=read[3])[0]


def test_a_ratio_is_wrong_if_it_fails_at_either_frequency():
    low, high = dc.FREQUENCIES
    good = {n: [(low, True), (high, True)] for n in dc.RATIOS}
    assert dc.wrong_ratios(good) == 0
    assert dc.wrong_ratios(good | {14: [(low, False), (high, True)]}) == 1
    assert dc.wrong_ratios(good | {14: [(low, True), (high, False)]}) == 1
    assert dc.wrong_ratios(good | {14: [(low, False), (high, False)]}) == 1
    assert dc.wrong_ratios(good | {12: [(low, False), (high, True)], 20: [(low, True), (high, False)]}) == 2
    with pytest.raises(dc.CountError):
        dc.wrong_ratios(good | {16: [(low, True)]})          # a frequency missing


# Known answers counted by hand, and the limits of each rule on both sides.

def test_counts_take_the_interval_open_at_its_start_and_closed_at_its_end():
    # clock edges at 1..5; fb at 0.5, 3, 5: (0.5, 3] holds 1, 2, 3 and (3, 5] holds 4, 5
    assert dc.count_intervals([1.0, 2.0, 3.0, 4.0, 5.0], [0.5, 3.0, 5.0]) == [3, 2]
    assert dc.count_intervals([1.0, 2.0, 3.0, 4.0, 5.0], [1.0, 3.0]) == [2]
    assert dc.count_intervals([1.0, 2.0], [5.0, 6.0]) == [0]


def fb_from(starts, t):
    return dc.judge(t, *clock_and(starts, t), 16, VDD)


def clock_and(starts, t):
    clk = square(t, [k * T_IN for k in range(1, int(t[-1] / T_IN))], T_IN / 2)
    return clk, square(t, starts, T_IN)


def test_the_first_two_fb_edges_are_left_out_and_the_third_is_not():
    t = np.arange(0, 16 * 8 * T_IN, 0.5e-12)
    regular = [T_IN + 30e-12 + k * 16 * T_IN for k in range(2, 8)]
    # a glitch and a short first period before the regular edges: left out, so exact
    exact, why = fb_from([T_IN + 30e-12, T_IN + 30e-12 + 5 * T_IN] + regular, t)
    assert exact, why
    # the third edge (the first one kept) one input period early: its interval reads 17
    late = [T_IN + 30e-12, T_IN + 30e-12 + 16 * T_IN, regular[0] - T_IN] + regular[1:]
    exact, why = fb_from(late, t)
    assert not exact and "17" in why


def test_three_intervals_after_the_start_are_enough_and_two_are_not():
    # 6 fb edges: 2 left out, 4 kept, 3 intervals
    t, clk, fb = train(16, periods=6)
    exact, why = dc.judge(t, clk, fb, 16, VDD)
    assert exact and why.startswith("3 intervals"), why
    t, clk, fb = train(16, periods=5)
    exact, why = dc.judge(t, clk, fb, 16, VDD)
    assert not exact and "only 2" in why


def test_counted_intervals_are_those_after_the_first_two_edges():
    # 6 and 5 fb edges: 3 and 2 intervals after the two left out; a runt is no edge; 2 edges or
    # none give 0, never a negative count
    for periods, want in ((6, 3), (5, 2), (2, 0), (1, 0)):
        t, _, fb = train(16, periods=periods)
        assert dc.counted_intervals(t, fb, VDD) == want
    t, _, fb = train(16, periods=6, runt_at=3)
    assert dc.counted_intervals(t, fb, VDD) == 3
    assert dc.counted_intervals(t, np.zeros_like(t), VDD) == 0
    with pytest.raises(dc.CountError):
        dc.counted_intervals(t[:2], fb[:2], VDD)


@pytest.mark.parametrize("late, exact", [(0.01, True), (0.03, False), (-0.03, False)])
def test_the_period_may_move_by_2_percent_of_an_input_period(late, exact):
    # one kept fb edge moved by late * T_IN: two periods move by +-late * T_IN, the mean stays
    t = np.arange(0, 16 * 8 * T_IN, 0.5e-12)
    starts = [T_IN + 30e-12 + k * 16 * T_IN for k in range(7)]
    starts[4] += late * T_IN
    result, why = fb_from(starts, t)
    assert result is exact, why


def test_a_runt_on_the_clock_stops_the_count():
    t, clk, fb = train(16)
    clk = clk + square(t, [40 * T_IN + 0.6 * T_IN], 0.2 * T_IN, high=0.6)   # into the low half
    with pytest.raises(dc.CountError, match="runt"):
        dc.judge(t, clk, fb, 16, VDD)


def test_a_dip_that_turns_back_above_the_low_level_is_a_runt():
    # high, a dip to 0.45 vdd (past vdd/2, not below LOW * vdd), high again, then low and a rise
    t = np.arange(0, 1e-9, 1e-12)
    v = np.interp(t, [0, 100e-12, 120e-12, 140e-12, 300e-12, 320e-12, 500e-12, 520e-12],
                  [0, 0, VDD, VDD, VDD, VDD, 0, 0])
    v -= np.interp(t, [200e-12, 220e-12, 240e-12], [0, 0.55 * VDD, 0])
    v += np.interp(t, [700e-12, 720e-12], [0, VDD])
    edges, runts = dc.rising_edges(t, v, VDD)
    assert runts == 1
    assert same_times(edges, [110e-12, 710e-12], 0.05e-12)


def test_a_signal_that_starts_high_gives_its_later_rise_only():
    t = np.arange(0, 1e-9, 1e-12) + 0.3e-12             # off the grid of the edges
    v = np.interp(t, [0, 200e-12, 220e-12, 600e-12, 640e-12], [VDD, VDD, 0, 0, VDD])
    edges, runts = dc.rising_edges(t, v, VDD)
    assert runts == 0
    assert same_times(edges, [620e-12], 0.05e-12)


def test_the_clock_needs_two_edges():
    t = np.arange(0, 1e-9, 1e-12)
    one = np.interp(t, [0, 300e-12, 320e-12], [0, 0, VDD])
    with pytest.raises(dc.CountError, match="fewer than 2"):
        dc.judge(t, one, one, 16, VDD)


@pytest.mark.parametrize("short, fails", [(0.5e-12, False), (2e-12, True)])
def test_a_run_may_end_up_to_1_ps_short_of_its_stop(short, fails):
    t, clk, fb = train(16)
    if fails:
        with pytest.raises(dc.CountError, match="before its stop"):
            dc.judge(t, clk, fb, 16, VDD, stop=t[-1] + short)
    else:
        assert dc.judge(t, clk, fb, 16, VDD, stop=t[-1] + short)[0]


def test_read_run_takes_the_columns_by_the_header_and_the_stop_from_the_file(tmp_path):
    path = tmp_path / "div_n16_f5.5e9.txt"
    path.write_text("time v(fb) v(clk) stop\n" + "".join(f"{k}e-12 0 0 9e-9\n" for k in range(4)))
    with pytest.raises(dc.CountError, match="header"):
        dc.read_run(path)                                   # columns swapped
    path.write_text("time v(clk) v(fb) stop\n0 0 0.1 9e-9\n1e-12 0.2 0.3 9e-9\n")
    with pytest.raises(dc.CountError, match="3 or more rows"):
        dc.read_run(path)                                   # two rows
    path.write_text("TIME v(CLK) v(fb) stop\n0 0 0.1 9e-9\n1e-12 0.2 0.3 9e-9\n2e-12 0.4 0.5 9e-9\n")
    t, clk, fb, stop = dc.read_run(path)
    assert list(t) == [0, 1e-12, 2e-12] and list(clk) == [0, 0.2, 0.4] and list(fb) == [0.1, 0.3, 0.5]
    assert stop == 9e-9


# The levels at their exact values (a supply of 1 V, so that LOW, HIGH and vdd/2 are 0.2, 0.8 and
# 0.5 V with no rounding), the edge taken from the last upward crossing, and the period rules'
# reference values. Every expected value is typed in from the waveform's own corner points.

V1 = 1.0


def points(*corners):
    """A waveform sampled every 1 ps, linear between corners (time in ps, volts): each corner is
    itself a sample, so a level that a corner names is reached exactly."""
    times = [c[0] for c in corners]
    t = np.arange(times[0], times[-1] + 1) * 1e-12
    return t, np.interp(t, np.array(times) * 1e-12, [c[1] for c in corners])


def test_a_swing_that_reaches_the_levels_exactly_is_full():
    # from exactly 0.2 V up to exactly 0.8 V, down to exactly 0.2 V, and up again: two edges at
    # the 0.5 V crossings (halfway up each 40 ps ramp), no runt
    t, v = points((0, 0.2), (100, 0.2), (140, 0.8), (300, 0.8), (340, 0.2), (500, 0.2), (540, 0.8), (700, 0.8))
    assert v[0] == 0.2 and v[140] == 0.8 and v[340] == 0.2
    edges, runts = dc.rising_edges(t, v, V1)
    assert runts == 0
    assert same_times(edges, [120e-12, 520e-12], 1e-16)


def test_a_swing_just_short_of_a_level_is_a_runt():
    # up to 0.79 V and back: a runt, no edge
    t, v = points((0, 0.0), (100, 0.0), (140, 0.79), (200, 0.79), (240, 0.0), (300, 0.0))
    edges, runts = dc.rising_edges(t, v, V1)
    assert (len(edges), runts) == (0, 1)
    # full high, down to 0.21 V and up again: a runt, and only the first rise is an edge
    t, v = points((0, 0.0), (100, 0.0), (140, 1.0), (300, 1.0), (340, 0.21), (400, 0.21), (440, 1.0), (600, 1.0))
    edges, runts = dc.rising_edges(t, v, V1)
    assert runts == 1
    assert same_times(edges, [120e-12], 1e-16)
    # the same dip to 0.15 V is a full swing: two edges, the second at 0.5 V on its way up
    # (0.35 V above 0.15 V on a rise of 0.85 V in 40 ps: 16.47 ps into the ramp)
    t, v = points((0, 0.0), (100, 0.0), (140, 1.0), (300, 1.0), (340, 0.15), (400, 0.15), (440, 1.0), (600, 1.0))
    edges, runts = dc.rising_edges(t, v, V1)
    assert runts == 0
    assert same_times(edges, [120e-12, 400e-12 + 0.35 / 0.85 * 40e-12], 1e-16)


def test_a_start_exactly_at_the_low_level_counts_the_first_rise():
    # the first sample at exactly 0.2 V, rising from it at once (0.3 V to go in 0.8 V over 40 ps)
    t, v = points((0, 0.2), (40, 1.0), (200, 1.0))
    edges, runts = dc.rising_edges(t, v, V1)
    assert runts == 0
    assert same_times(edges, [0.3 / 0.8 * 40e-12], 1e-16)
    # starting at 0.21 V (between the levels), the first rise is not an edge: the low level was
    # never seen
    t, v = points((0, 0.21), (100, 0.21), (140, 1.0), (200, 1.0))
    edges, runts = dc.rising_edges(t, v, V1)
    assert (len(edges), runts) == (0, 0)


def test_a_start_exactly_at_the_high_level_sees_a_dip_as_a_runt():
    # the first sample at exactly 0.8 V, down to 0.4 V at once and back up to 1 V: a runt, and no
    # edge (the low level was never reached)
    t, v = points((0, 0.8), (20, 0.4), (40, 0.4), (60, 1.0), (200, 1.0))
    edges, runts = dc.rising_edges(t, v, V1)
    assert (len(edges), runts) == (0, 1)
    # from 0.79 V the same dip is no runt: the signal had reached no full level yet
    t, v = points((0, 0.79), (20, 0.4), (40, 0.4), (60, 1.0), (200, 1.0))
    edges, runts = dc.rising_edges(t, v, V1)
    assert (len(edges), runts) == (0, 0)


def test_the_edge_is_the_last_upward_crossing_before_the_high_level():
    # up past 0.5 V to 0.6 V at 120 ps, back to 0.4 V, then up to 1 V: the edge is the second
    # crossing (0.4 to 1 V in 40 ps from 200 ps: 0.1 / 0.6 of the way), and the turn back is a runt
    t, v = points((0, 0.0), (100, 0.0), (120, 0.6), (160, 0.6), (180, 0.4), (200, 0.4), (240, 1.0), (400, 1.0))
    edges, runts = dc.rising_edges(t, v, V1)
    assert runts == 1
    assert same_times(edges, [200e-12 + 0.1 / 0.6 * 40e-12], 1e-16)
    first = 100e-12 + 0.5 / 0.6 * 20e-12
    assert abs(edges[0] - first) > 20e-12


def test_two_points_are_too_few_and_three_are_enough():
    with pytest.raises(dc.CountError, match="3 or more"):
        dc.rising_edges([0.0, 1e-12], [0.0, 1.0], V1)
    edges, runts = dc.rising_edges([0.0, 1e-12, 2e-12], [0.0, 0.0, 1.0], V1)
    assert runts == 0 and same_times(edges, [1.5e-12], 1e-18)


def test_a_repeated_time_is_refused():
    with pytest.raises(dc.CountError, match="does not increase"):
        dc.rising_edges([0.0, 1e-12, 1e-12, 2e-12], [0.0, 0.0, 1.0, 1.0], V1)


def test_the_header_must_name_the_stop_column(tmp_path):
    path = tmp_path / "div_n16_f5.5e9.txt"
    rows = "0 0 0.1 9e-9\n1e-12 0.2 0.3 9e-9\n2e-12 0.4 0.5 9e-9\n"
    for header in ("time v(clk) v(fb) tstop", "time v(clk) v(fb) v(stop)", "time v(clk) v(fb)",
                   "time v(clk) v(fb) stop stop", "v(clk) time v(fb) stop"):
        path.write_text(header + "\n" + rows)
        with pytest.raises(dc.CountError, match="header"):
            dc.read_run(path)


@pytest.mark.parametrize("late, exact", [(0.019, True), (0.021, False)])
def test_the_period_tolerance_is_2_percent_of_the_median_clock_period(late, exact):
    # the clock stops for 9 input periods inside the first, left-out fb interval: its 117
    # periods are 116 of T_IN and one of 9 T_IN, a median of T_IN (the tolerance 3.636 ps) and a
    # mean of 1.068 T_IN (3.885 ps); a kept fb edge moved by 2.1 % of T_IN (3.818 ps) is wrong
    t = np.arange(0, 16 * 8 * T_IN, 0.5e-12)
    clk_starts = [k * T_IN for k in range(1, 126)]
    del clk_starts[3:11]
    clk = square(t, clk_starts, T_IN / 2)
    starts = [T_IN + 30e-12 + k * 16 * T_IN for k in range(7)]
    starts[4] += late * T_IN
    result, why = dc.judge(t, clk, square(t, starts, T_IN), 16, VDD)
    assert result is exact, why
    if not exact:
        assert "3.82 ps" in why and "181.8 ps" in why


@pytest.mark.parametrize("moved, shift, exact, spread", [
    (2, -0.025, True, "3.409"),     # the first kept period long by 2.5 %: 0.75 of it off the mean
    (6, +0.025, True, "3.409"),     # the last kept period long by 2.5 %
    (2, +0.025, True, "3.409"),     # the first one short
    (2, -0.030, False, "4.09"),     # 3 %: 2.25 % off the mean, wrong
    (6, +0.030, False, "4.09")])
def test_the_period_spread_is_taken_about_the_mean_of_the_kept_periods(moved, shift, exact, spread):
    # 7 fb edges, 5 kept, 4 periods: one end period off by d moves the mean by d / 4, so the
    # spread about the mean is 0.75 d (d = 2.5 % of T_IN = 4.545 ps: 3.409 ps; 3 %: 4.091 ps)
    t = np.arange(0, 16 * 8 * T_IN, 0.5e-12)
    starts = [T_IN + 30e-12 + k * 16 * T_IN for k in range(7)]
    starts[moved] += shift * T_IN
    result, why = fb_from(starts, t)
    assert result is exact, why
    assert spread in why, why


# The post as signoff runs it: a folder of wrdata files, one a ratio and frequency.

DT_FILE = 2.5e-12      # a coarser step than the deck's, with the same 15 ps edges (6 points an edge)


def write_run(path, n, f_in, clock_periods_per_fb=None, short=0.0):
    """A wrdata file of ratio n at f_in: the clock, and fb one input period wide every
    clock_periods_per_fb (n unless given) clock periods, 30 ps after a clock edge; its stop
    column short seconds after its last sample."""
    period = 1 / f_in
    step = clock_periods_per_fb or n
    cycles = step * 7 + 3
    t = np.arange(0, cycles * period, DT_FILE)
    clk = square(t, [k * period for k in range(1, cycles)], period / 2)
    fb = square(t, [period + 30e-12 + k * step * period for k in range(7)], period)
    rows = np.column_stack([t, clk, fb, np.full(t.size, t[-1] + short)])
    np.savetxt(path, rows, fmt="%.9e", header="time v(clk) v(fb) stop", comments="")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("divider")
    for n in (12, 14, 16, 18, 20):
        for f in ("2.7e9", "5.5e9"):
            write_run(folder / f"div_n{n}_f{f}.txt", n, float(f))
    return folder


def post(folder, monkeypatch, capsys, vdd="0.7"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    dc.main()
    return capsys.readouterr().out.splitlines()


def test_the_post_reads_every_ratio_at_both_frequencies(runs, monkeypatch, capsys):
    lines = post(runs, monkeypatch, capsys)
    assert lines[-1] == "wrong_ratios = 0"
    verdicts = [line for line in lines if line.startswith("divider N ")]
    assert len(verdicts) == 10 and all(": exact: " in line for line in verdicts), lines
    assert "divider N 12 at 2.7 GHz: exact: 4 intervals of 12" in lines[0]


@pytest.mark.parametrize("f", ["2.7e9", "5.5e9"])
def test_the_post_counts_a_ratio_wrong_at_one_frequency(runs, tmp_path, monkeypatch, capsys, f):
    for path in runs.iterdir():
        (tmp_path / path.name).write_bytes(path.read_bytes())
    write_run(tmp_path / f"div_n18_f{f}.txt", 18, float(f), clock_periods_per_fb=17)
    lines = post(tmp_path, monkeypatch, capsys)
    assert lines[-1] == "wrong_ratios = 1"
    wrong = [line for line in lines if "WRONG" in line]
    assert wrong == [f"divider N 18 at {float(f) / 1e9:g} GHz: WRONG: counts [17, 17, 17, 17], not all 18"]


def test_the_post_fails_on_a_run_that_stops_short(runs, tmp_path, monkeypatch, capsys):
    for path in runs.iterdir():
        (tmp_path / path.name).write_bytes(path.read_bytes())
    write_run(tmp_path / "div_n16_f2.7e9.txt", 16, 2.7e9, short=5e-12)
    with pytest.raises(dc.CountError, match="before its stop"):
        post(tmp_path, monkeypatch, capsys)


def test_the_post_takes_the_supply_from_signoff(runs, monkeypatch, capsys):
    # 0.7 V swings read at a supply of 1.5 V never pass 1.2 V: no clock edges, a failure
    with pytest.raises(dc.CountError, match="fewer than 2 edges"):
        post(runs, monkeypatch, capsys, vdd="1.5")


def test_the_post_fails_without_a_file_or_its_folder(runs, tmp_path):
    script = Path(__file__).resolve().parents[1] / "benches" / "divider_count.py"
    for path in runs.iterdir():
        if path.name != "div_n20_f5.5e9.txt":
            (tmp_path / path.name).write_bytes(path.read_bytes())
    env = {"PATH": "/usr/bin:/bin", "SIGNOFF_VDD": "0.7"}
    done = subprocess.run([sys.executable, str(script)], env=env | {"SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True)
    assert done.returncode != 0 and "div_n20_f5.5e9.txt is missing" in done.stderr
    assert "wrong_ratios" not in done.stdout
    done = subprocess.run([sys.executable, str(script)], env=env | {"SIGNOFF_DIR": str(tmp_path / "none")},
                          capture_output=True, text=True)
    assert done.returncode != 0 and "not a folder" in done.stderr
    done = subprocess.run([sys.executable, str(script)], env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(runs)},
                          capture_output=True, text=True)
    assert done.returncode != 0 and "SIGNOFF_VDD" in done.stderr
