#!/usr/bin/env python3
"""The divider bench's count: the input's edges between the divider's feedback edges.

The runs of benches/divider.py (one ngspice run of the deck template benches/divider.sp for each
ratio N and input frequency) write the divider's clock pin and fb against time to
div_n<N>_f<frequency>.txt in $SIGNOFF_DIR (ngspice wrdata with one time column and a header line:
time v(clk) v(fb) stop, where stop is the run's stop time). The bench calls count_all(); run as a
script, this module counts the files of a run folder ($SIGNOFF_DIR) alone.

Edges: a rising edge of a signal is its last crossing of vdd/2 upward (linear between points)
before it rises above HIGH * vdd, counted once the signal has been below LOW * vdd. An excursion
past vdd/2 that turns back before the far level (a runt, up or down) makes the run wrong: a pulse
that the next stage might or might not take is no exact division.

A ratio divides exactly at a frequency when, leaving out the first SKIP_EDGES fb edges (the start
from 0 V), there are at least MIN_INTERVALS intervals between consecutive rising fb edges, each
holds exactly N rising clock edges (counted in (a, b]), and every fb period lies within
PERIOD_TOL of an input period of their mean (a stable period).

Prints wrong_ratios, the count of the ratios in RATIOS that fail at either frequency. Exits
non-zero when a file is missing or garbled, or a run stops short of its stop time.
"""

import os
import sys
from pathlib import Path

import numpy as np

RATIOS = (12, 14, 16, 18, 20)
FREQUENCIES = ("2.7e9", "5.5e9")   # the input frequencies, as the deck's foreach names them
LOW, HIGH = 0.2, 0.8               # a full swing: below LOW * vdd, then above HIGH * vdd
SKIP_EDGES = 2                     # fb edges left out at the start from 0 V (a glitch as the nodes
                                   # settle, then a short first period)
MIN_INTERVALS = 3                  # fewest counted intervals for a verdict
STOP_TOL_S = 1e-12                 # ngspice ends a run up to a print step (1 ps) short of its stop
PERIOD_TOL = 0.02                  # every fb period within 2 % of an input period of the mean


class CountError(RuntimeError):
    pass


def rising_edges(t, v, vdd):
    """Times (at vdd/2) of the full-swing rising edges, and the number of runts (an excursion past
    vdd/2 that turns back before the far level, up or down)."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3:
        raise CountError("time and signal must be equal one-dimensional arrays of 3 or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise CountError("a time or a voltage is not a finite number")
    if np.any(np.diff(t) <= 0):
        raise CountError("time does not increase")
    mid, low, high = vdd / 2, LOW * vdd, HIGH * vdd
    level = "low" if v[0] <= low else "high" if v[0] >= high else None   # last full level reached
    edges, runts, crossing = [], 0, None     # crossing: time of the last pass of mid away from level
    for k in range(1, t.size):
        a, b = v[k - 1], v[k]
        if level == "low":
            if a < mid <= b:
                crossing = t[k - 1] + (mid - a) / (b - a) * (t[k] - t[k - 1])
            elif a >= mid > b and crossing is not None:
                runts, crossing = runts + 1, None
            if b >= high:
                edges.append(crossing)
                level, crossing = "high", None
        elif level == "high":
            if a > mid >= b:
                crossing = t[k]
            elif a <= mid < b and crossing is not None:
                runts, crossing = runts + 1, None
            if b <= low:
                level, crossing = "low", None
        else:
            level = "low" if b <= low else "high" if b >= high else None
    return np.array(edges, dtype=float), runts


def counted_intervals(t, fb, vdd):
    """The number of fb intervals that judge() counts: those between the full-swing rising edges
    after the first SKIP_EDGES (0 when there are too few edges)."""
    fb_edges, _ = rising_edges(t, fb, vdd)
    return max(fb_edges.size - SKIP_EDGES - 1, 0)


def count_intervals(clk_edges, fb_edges):
    """Clock rising edges in (a, b] for each pair of consecutive fb rising edges a, b."""
    clk_edges, fb_edges = np.asarray(clk_edges, dtype=float), np.asarray(fb_edges, dtype=float)
    return [int(np.count_nonzero((clk_edges > a) & (clk_edges <= b))) for a, b in zip(fb_edges[:-1], fb_edges[1:])]


def judge(t, clk, fb, n, vdd, stop=None):
    """(exact, a line that says why) for one run of ratio n."""
    if stop is not None and t[-1] < stop - STOP_TOL_S:
        raise CountError(f"the run stops at {t[-1]:.4g} s, before its stop time {stop:.4g} s")
    clk_edges, clk_runts = rising_edges(t, clk, vdd)
    fb_edges, fb_runts = rising_edges(t, fb, vdd)
    if clk_runts:
        raise CountError(f"the clock input has {clk_runts} runt pulses: the bench's driver is wrong")
    if clk_edges.size < 2:
        raise CountError("the clock input has fewer than 2 edges")
    t_in = float(np.median(np.diff(clk_edges)))
    kept = fb_edges[SKIP_EDGES:]
    counts = count_intervals(clk_edges, kept)
    if fb_runts:
        return False, f"{fb_runts} runt pulses on fb; counts {counts}"
    if len(counts) < MIN_INTERVALS:
        return False, f"only {len(counts)} full intervals after the start (fb edges {fb_edges.size}); counts {counts}"
    periods = np.diff(kept)
    spread = float(np.max(np.abs(periods - periods.mean())))
    if any(c != n for c in counts):
        return False, f"counts {counts}, not all {n}"
    if spread > PERIOD_TOL * t_in:
        return False, f"counts all {n}, but the fb period moves by {spread * 1e12:.2f} ps (more than {PERIOD_TOL * 100:g} % of {t_in * 1e12:.1f} ps)"
    return True, f"{len(counts)} intervals of {n}, fb period {periods.mean() * 1e12:.1f} ps (within {spread * 1e12:.3f} ps)"


def read_run(path):
    """time, clk, fb, stop from one wrdata file."""
    if not path.exists():
        raise CountError(f"{path.name} is missing: the deck did not write it")
    lines = path.read_text().split("\n")
    head = lines[0].split()
    if [word.lower() for word in head] != ["time", "v(clk)", "v(fb)", "stop"]:
        raise CountError(f"{path.name}: header {head}, not time v(clk) v(fb) stop")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise CountError(f"{path.name}: {error}")
    if data.ndim != 2 or data.shape[1] != 4 or data.shape[0] < 3:
        raise CountError(f"{path.name}: the data are not 4 columns of 3 or more rows")
    return data[:, 0], data[:, 1], data[:, 2], float(data[0, 3])


def wrong_ratios(verdicts):
    """The count of ratios that fail at any of their frequencies: verdicts maps N to a list of
    (frequency, exact) pairs, one for each frequency in FREQUENCIES."""
    wrong = 0
    for n, runs in verdicts.items():
        if sorted(f for f, _ in runs) != sorted(FREQUENCIES):
            raise CountError(f"ratio {n}: runs at {[f for f, _ in runs]}, not at {list(FREQUENCIES)}")
        wrong += not all(exact for _, exact in runs)
    return wrong


def count_all(folder, vdd):
    """Judge every run's file in folder (a line for each on stdout); the count of wrong ratios."""
    folder = Path(folder)
    if not folder.is_dir():
        raise CountError(f"{folder} is not a folder: the divider's runs write their files there")
    verdicts = {}
    for n in RATIOS:
        for f in FREQUENCIES:
            t, clk, fb, stop = read_run(folder / f"div_n{n}_f{f}.txt")
            exact, why = judge(t, clk, fb, n, vdd, stop)
            print(f"divider N {n} at {float(f) / 1e9:g} GHz: {'exact' if exact else 'WRONG'}: {why}")
            verdicts.setdefault(n, []).append((f, exact))
    return wrong_ratios(verdicts)


def main():
    folder = os.environ.get("SIGNOFF_DIR", "")
    vdd = float(os.environ["SIGNOFF_VDD"])
    if not folder or not Path(folder).is_dir():
        raise CountError("$SIGNOFF_DIR is not a folder: this count runs under signoff")
    print(f"wrong_ratios = {count_all(folder, vdd)}")


if __name__ == "__main__":
    try:
        main()
    except (CountError, KeyError) as error:
        print(f"divider post: {error}", file=sys.stderr)
        sys.exit(1)
