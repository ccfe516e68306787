"""Measurements of the DCO with its FLL closed, from sampled waveforms (seconds, volts, amperes).

Definitions used by the pushing and fll benches:
- edges: the times where a ring phase crosses a level upward, by linear interpolation;
- frequency of a window: an even number of whole periods over their span, the first edge being
  the first one inside the window (an even count, so that the two-period pattern that the
  switched capacitor's fout/2 ripple leaves in the periods cancels);
- block frequencies: the frequency of every run of `cycles` consecutive periods, one a cycle
  (sliding), with the edges that bound it; the averaging is part of the record, so a fit can
  average its model over the same spans (benches/fll_fit.py);
- mean current: the time average of a supply current over whole periods of the oscillation;
- pushing: the frequency change per 1 % of supply about the nominal supply, in %/%: the worst
  (largest in magnitude) of the two one-sided slopes, absolute;
- code for a frequency: the FLL sets fout = 2 VR / (Vsw R0 Csw), so the period is linear in the
  capacitor code, and two codes give the code of any period by linear interpolation.

Every function raises MeasureError on an input it can't measure (empty, unequal lengths, times
that do not increase, values that are not finite, too few edges): a measure that finds nothing
is a failure, never a zero.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
# The waveform checks, the repeated-time filter and the edge finder are the loop's (benches/phase.py),
# so both benches read ngspice's output by one set of rules and raise one MeasureError.
from phase import MeasureError, checked, drop_repeated_times, edges  # noqa: E402,F401


def rising_edges(t, v, level):
    """Times where v crosses level upward, by linear interpolation between samples."""
    return edges(t, v, level, rising=True)


def window_frequency(edge_times, start, end, min_periods=8):
    """(frequency, periods, first edge, last edge): the largest even number of whole periods
    whose edges lie inside [start, end], over their span."""
    e = np.asarray(edge_times, dtype=float)
    if e.ndim != 1 or not np.all(np.isfinite(e)) or np.any(np.diff(e) <= 0):
        raise MeasureError("edge times must be finite and increasing")
    e = e[(e >= start) & (e <= end)]
    periods = len(e) - 1
    periods -= periods % 2
    if periods < max(2, min_periods):
        raise MeasureError(f"only {max(len(e) - 1, 0)} whole periods in the window "
                           f"{start * 1e9:.3f} to {end * 1e9:.3f} ns; {min_periods} needed")
    return periods / (e[periods] - e[0]), periods, float(e[0]), float(e[periods])


def block_frequencies(edge_times, cycles):
    """(starts, ends, frequencies) of every run of `cycles` consecutive periods, one a cycle."""
    e = np.asarray(edge_times, dtype=float)
    if cycles < 1 or int(cycles) != cycles:
        raise MeasureError("a block holds a whole positive number of cycles")
    cycles = int(cycles)
    if e.ndim != 1 or len(e) < cycles + 2 or not np.all(np.isfinite(e)) or np.any(np.diff(e) <= 0):
        raise MeasureError(f"{len(e)} edges can't make blocks of {cycles} cycles")
    starts, ends = e[:-cycles], e[cycles:]
    return starts, ends, cycles / (ends - starts)


def mean_over(t, x, start, end):
    """Time average of x over [start, end] (trapezoids on the samples inside)."""
    t, x = checked(t, x)
    inside = (t >= start) & (t <= end)
    if inside.sum() < 2 or end <= start:
        raise MeasureError("fewer than two samples in the averaging window")
    ti, xi = t[inside], x[inside]
    return float(np.sum(0.5 * (xi[1:] + xi[:-1]) * np.diff(ti)) / (ti[-1] - ti[0]))


def pushing_pct(supplies, frequencies):
    """Frequency change per 1 % of supply in %/%, absolute: the worst of the slopes below and
    above the nominal supply. supplies are three shares of the nominal supply (below 1, 1, above
    1, in any order), frequencies the frequency measured at each."""
    s = np.asarray(supplies, dtype=float)
    f = np.asarray(frequencies, dtype=float)
    if s.shape != (3,) or f.shape != (3,) or not (np.all(np.isfinite(s)) and np.all(np.isfinite(f))):
        raise MeasureError("pushing needs three supplies and three frequencies")
    if np.any(f <= 0) or np.any(s <= 0):
        raise MeasureError("supplies and frequencies must be positive")
    order = np.argsort(s)
    s, f = s[order], f[order]
    if not (s[0] < 1.0 and abs(s[1] - 1.0) < 1e-9 and s[2] > 1.0):
        raise MeasureError(f"the supplies must lie below, at and above the nominal: {s}")
    f_nom = f[1]
    low = (f[1] - f[0]) / f_nom / (s[1] - s[0])
    high = (f[2] - f[1]) / f_nom / (s[2] - s[1])
    # (df/f) / (dV/V) is the same number in %/% as in 1/1
    return float(max(abs(low), abs(high))), float(low), float(high)


def code_for_period(code_a, period_a, code_b, period_b, period_target):
    """(code, period per code): the code that gives period_target, by linear interpolation of
    the period in the code. Raises unless the period grows with the code (more capacitance is
    slower)."""
    if code_a == code_b or min(period_a, period_b, period_target) <= 0:
        raise MeasureError("interpolation needs two different codes and positive periods")
    slope = (period_b - period_a) / (code_b - code_a)
    if not slope > 0:
        raise MeasureError(f"the period does not grow with the code: {period_a:.6g} s at {code_a}, "
                           f"{period_b:.6g} s at {code_b}")
    return code_a + (period_target - period_a) / slope, slope
