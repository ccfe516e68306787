"""Tests of the divider bench's edge counting (benches/divider_count.py), without ngspice."""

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
    assert np.allclose(edges, [0.3e-9 + EDGE / 2, 1.1e-9 + EDGE / 2], rtol=0, atol=0.05e-12)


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
