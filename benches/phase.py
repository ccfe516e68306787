"""Measurements of the closed loop, from sampled waveforms (time in seconds, volts).

Definitions, as the specification's loop rows give them:
- phase error: the feedback edge's time less the reference edge's, at the detector's inputs, once
  a reference cycle (positive: the feedback lags);
- settled: from then to the end of the run every cycle's phase error lies within the lock window;
- held: the time from settling to the end of the run, counted from the last rise of the logic's
  lock flag if the flag fell in between; a run that ends with the flag low holds nothing;
- static phase error: the mean phase error over the held window, absolute;
- ratio error: the output frequency against N times the reference over the held window.

Every function raises MeasureError on an input it can't measure (empty, unequal lengths, times
that do not increase, values that are not finite, no crossing where one is needed): a measure
that finds nothing is a failure, never a zero.
"""

import math

import numpy as np


class MeasureError(ValueError):
    """The waveform can't give the figure asked for."""


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or len(t) != len(v):
        raise MeasureError(f"time and value have different shapes: {t.shape} and {v.shape}")
    if len(t) < 2:
        raise MeasureError("a waveform needs at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the waveform holds values that are not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("the waveform's times do not increase")
    return t, v


def edges(t, v, level, rising=True):
    """Times where v crosses level (upward when rising), by linear interpolation."""
    t, v = _checked(t, v)
    above = v >= level
    idx = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    if len(idx) == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def phase_errors(ref_edges, fb_edges):
    """(reference edge times, feedback less reference) for each reference edge that has a feedback
    edge within half a reference period of it; the nearest one is taken."""
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if len(ref) < 3 or len(fb) < 1:
        raise MeasureError(f"too few edges to compare: {len(ref)} reference, {len(fb)} feedback")
    if np.any(np.diff(ref) <= 0) or np.any(np.diff(fb) <= 0):
        raise MeasureError("edge times do not increase")
    half = 0.5 * float(np.median(np.diff(ref)))
    times, errors = [], []
    for edge in ref:
        k = int(np.argmin(np.abs(fb - edge)))
        if abs(fb[k] - edge) < half:
            times.append(edge)
            errors.append(fb[k] - edge)
    if len(times) < 2:
        raise MeasureError("no feedback edge lies within half a reference period of the reference")
    return np.array(times), np.array(errors)


def settle_time(times, errors, window):
    """First compared edge from which every later phase error lies within +-window."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if len(times) == 0 or len(times) != len(errors) or window <= 0:
        raise MeasureError("settling needs phase errors and a positive window")
    outside = np.nonzero(np.abs(errors) > window)[0]
    if len(outside) == 0:
        return float(times[0])
    if outside[-1] == len(errors) - 1:
        raise MeasureError("the last phase error lies outside the lock window: the loop never settled")
    return float(times[outside[-1] + 1])


def held_time(settled_at, end, lock_rises, lock_falls, lock_at_end):
    """Time from settling to the end, counted from the lock flag's last rise if it fell after
    settling; zero when the flag is low at the end."""
    if not (math.isfinite(settled_at) and math.isfinite(end)) or end < settled_at:
        raise MeasureError("the run ends before it settles")
    if not lock_at_end:
        return 0.0
    start = settled_at
    falls = [t for t in lock_falls if t > settled_at]
    if falls:
        rises = [t for t in lock_rises if t > max(falls)]
        if not rises:
            raise MeasureError("the lock flag fell and is high at the end with no rise after it")
        start = max(rises)
    return end - start


def static_phase_error(times, errors, start, end):
    """Mean phase error over [start, end], absolute."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    inside = (times >= start) & (times <= end)
    if inside.sum() < 2:
        raise MeasureError("fewer than two compared cycles in the held window")
    return abs(float(np.mean(errors[inside])))


def frequency(edge_times, start, end):
    """Mean frequency of the edges inside [start, end]: whole periods over their span."""
    e = np.asarray(edge_times, dtype=float)
    e = e[(e >= start) & (e <= end)]
    if len(e) < 2:
        raise MeasureError("fewer than two edges in the window")
    return (len(e) - 1) / (e[-1] - e[0])


def ratio_error_ppm(out_edges, ref_edges, ratio, start, end):
    """Output frequency against ratio times the reference's over [start, end], in ppm, absolute."""
    if ratio <= 0:
        raise MeasureError("the ratio must be positive")
    f_out = frequency(out_edges, start, end)
    f_ref = frequency(ref_edges, start, end)
    return abs(f_out / (ratio * f_ref) - 1.0) * 1e6


def code_for_frequency(code_a, f_a, code_b, f_b, f_target):
    """The code that gives f_target, interpolated in the period: the FLL sets fout = 2 VR /
    (Vsw R0 Csw), so 1/f is linear in the capacitor code. Raises unless the period grows with the
    code (more capacitance is slower)."""
    if code_a == code_b or min(f_a, f_b, f_target) <= 0:
        raise MeasureError("interpolation needs two different codes and positive frequencies")
    slope = (1 / f_b - 1 / f_a) / (code_b - code_a)
    if slope <= 0:
        raise MeasureError(f"the period does not grow with the code: {f_a:.6g} Hz at {code_a}, {f_b:.6g} Hz at {code_b}")
    return code_a + (1 / f_target - 1 / f_a) / slope, slope


def drop_repeated_times(t, *waves):
    """ngspice may write two samples at one time (a breakpoint); keep the later of each pair.
    Times that go backwards are a garbled run and raise."""
    t = np.asarray(t, dtype=float)
    step = np.diff(t)
    if np.any(step < 0):
        raise MeasureError("the waveform's times go backwards")
    keep = np.concatenate([step > 0, [True]])
    return (t[keep], *[np.asarray(w, dtype=float)[keep] for w in waves])
