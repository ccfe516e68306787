"""Measurements of the closed loop, from sampled waveforms (time in seconds, volts).

Definitions, as the specification's loop rows give them:
- phase error: the feedback edge's time less the reference edge's, at the detector's inputs, once
  a reference cycle (positive: the feedback lags). Each reference edge is paired with its own
  feedback edge, one to one and in order: from the first compared reference edge (the caller may
  leave out start-up edges before a time it gives), the k-th feedback edge that follows the start
  of that edge's half-period window is the k-th compared reference edge's. Every pair must lie
  within half a reference period (T/2, T the median reference period); a reference edge with no
  feedback edge (the feedback stops or runs slow), a second feedback edge (an extra edge, or the
  feedback runs fast), or a pair further apart than T/2 (a cycle slip) raises, as does a
  reference that stops more than 1.25 T before the end of the run. A reference edge within T/2
  of the end, whose feedback edge may fall after the end, is not compared;
- settled: from then to the end of the run every cycle's phase error lies within the lock window;
- held: the time from settling to the end of the run, counted from the last rise of the logic's
  lock flag if the flag fell in between (after settling; a fall before settling does not count);
  a run that ends with the flag low holds nothing. The flag's rises and falls must alternate and
  agree with its level at the end;
- static phase error: the absolute value of the mean phase error over the held window (|mean|,
  not the mean of |error|: a dither about zero has none);
- frequency: over an even number of whole periods between edges inside a window, the last edge
  dropped when the count is odd. The ring's period alternates by about 1 ps from one cycle to
  the next; an odd count holds one unpaired period, and over the preset runs' 7 ns window its
  share read -68 ppm (tt, 25 C) and +117 ppm (-40 C), about 10 % of a gain taken from a one-LSB
  step. An even count holds whole pairs and reads their mean exactly. The edges must reach both
  ends of the window (within 1.25 periods) and every period lie within 0.5 to 1.5 times the
  median (a missing or extra edge raises);
- ratio error: the output frequency against N times the reference, both over the held window,
  absolute, in ppm. Each frequency runs from its first to its last edge in the window, so the
  change of phase error between the window's two ends reads as a ratio error: a locked loop
  whose phase error moves from one side of a 25 ps window to the other reads up to
  50 ps / 250 ns = 200 ppm over a 250 ns held window.

Windows [start, end] include edges up to WINDOW_SLACK_S outside them, so that a start written
as end - (end - start) still holds the edge at start.

Every function raises MeasureError on an input it can't measure (empty, unequal lengths, times
that do not increase, values that are not finite, no crossing where one is needed, edges that
do not pair): a measure that finds nothing is a failure, never a zero. A loop that never
settles raises NotSettled, a MeasureError of its own, so that a bench can tell that outcome from
a garbled input.
"""

import math

import numpy as np

WINDOW_SLACK_S = 1e-15      # rounding slack of a window's ends (edge times are written to 1e-17 s)
REF_PERIOD_SPREAD = 0.1     # reference periods may differ from their median by this fraction
EDGE_REACH = 1.25           # periods an edge train may stop short of a window's end


class MeasureError(ValueError):
    """The waveform can't give the figure asked for."""


class NotSettled(MeasureError):
    """The phase errors are valid, and the last one lies outside the lock window: a measured
    outcome (the loop did not settle), not a garbled input."""


def checked(t, v):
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


def _times(x, what):
    """A 1-D array of finite, strictly increasing times."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1:
        raise MeasureError(f"{what} are not a list of times")
    if not np.all(np.isfinite(x)):
        raise MeasureError(f"{what} hold values that are not finite")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{what} do not increase")
    return x


def _finite(*values):
    return all(isinstance(v, (int, float, np.integer, np.floating)) and math.isfinite(v) for v in values)


def edges(t, v, level, rising=True):
    """Times where v crosses level (upward when rising), by linear interpolation."""
    t, v = checked(t, v)
    if not _finite(level):
        raise MeasureError(f"the crossing level {level!r} is not a finite number")
    above = v >= level
    idx = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    if len(idx) == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def phase_errors(ref_edges, fb_edges, *, end, skip_before=None):
    """(compared reference edge times, feedback less reference), one pair a reference edge.

    end: the run's stop time; reference edges within half a period of it are not compared (their
    feedback edge may lie past it), and the reference must run to within 1.25 periods of it.
    skip_before: reference edges before this time are not compared, and feedback edges before the
    first compared edge's half-period window are left out (start-up edges); None compares from
    the first reference edge.
    Raises MeasureError on a gap (a reference edge with no feedback edge), an extra feedback edge,
    or a pair more than half a reference period apart (a cycle slip), after the start-up edges."""
    ref = _times(ref_edges, "reference edge times")
    fb = _times(fb_edges, "feedback edge times")
    if len(ref) < 3 or len(fb) < 1:
        raise MeasureError(f"too few edges to compare: {len(ref)} reference, {len(fb)} feedback")
    if not _finite(end) or (skip_before is not None and not _finite(skip_before)):
        raise MeasureError("the run's end and the start-up time must be finite numbers")
    if ref[-1] > end + WINDOW_SLACK_S or fb[-1] > end + WINDOW_SLACK_S:
        raise MeasureError(f"edges lie after the run's end {end:.6g} s")
    periods = np.diff(ref)
    period = float(np.median(periods))
    if np.any(np.abs(periods / period - 1) > REF_PERIOD_SPREAD):
        k = int(np.argmax(np.abs(periods / period - 1)))
        raise MeasureError(f"the reference is not periodic: a period of {periods[k] * 1e12:.1f} ps at "
                           f"{ref[k] * 1e9:.3f} ns against a median of {period * 1e12:.1f} ps")
    if end - ref[-1] > EDGE_REACH * period:
        raise MeasureError(f"the reference stops at {ref[-1] * 1e9:.3f} ns, {(end - ref[-1]) * 1e9:.3f} ns "
                           f"before the run's end")
    half = 0.5 * period
    first = ref[0] if skip_before is None else skip_before
    compared = ref[(ref >= first) & (ref <= end - half)]
    if len(compared) < 2:
        raise MeasureError(f"fewer than two reference edges to compare after {first:.6g} s")
    lo, hi = compared[0] - half, compared[-1] + half
    own = fb[(fb >= lo) & (fb < hi)]
    for k, edge in enumerate(compared):
        near = int(np.count_nonzero((fb >= edge - half) & (fb < edge + half)))
        if k >= len(own):
            raise MeasureError(f"no feedback edge for the reference edge at {edge * 1e9:.3f} ns: the feedback "
                               f"stops at {fb[-1] * 1e9:.3f} ns")
        error = own[k] - edge
        if abs(error) < half:
            continue
        if near == 0:
            raise MeasureError(f"no feedback edge within half a period of the reference edge at {edge * 1e9:.3f} ns "
                               f"(a missing edge, a slow feedback, or a cycle slip)")
        if near > 1:
            raise MeasureError(f"{near} feedback edges within half a period of the reference edge at "
                               f"{edge * 1e9:.3f} ns (an extra edge or a fast feedback)")
        raise MeasureError(f"cycle slip at the reference edge at {edge * 1e9:.3f} ns: its own feedback edge "
                           f"lies {error * 1e12:.1f} ps from it")
    if len(own) > len(compared):
        raise MeasureError(f"{len(own) - len(compared)} feedback edges more than reference edges between "
                           f"{lo * 1e9:.3f} and {hi * 1e9:.3f} ns (an extra edge or a fast feedback)")
    tail = np.count_nonzero(fb >= hi)
    if tail > 1:
        raise MeasureError(f"{tail} feedback edges after the last compared reference edge's window at "
                           f"{hi * 1e9:.3f} ns, where one at most belongs to the next reference edge")
    return compared.copy(), own[:len(compared)] - compared


def settle_time(times, errors, window):
    """First compared edge from which every later phase error lies within +-window. Raises
    NotSettled (a MeasureError) when the last one lies outside, MeasureError on a garbled input."""
    times = _times(times, "compared edge times")
    errors = np.asarray(errors, dtype=float)
    if len(times) == 0 or errors.shape != times.shape or not _finite(window) or window <= 0:
        raise MeasureError("settling needs phase errors and a positive window")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("the phase errors hold values that are not finite")
    outside = np.nonzero(np.abs(errors) > window)[0]
    if len(outside) == 0:
        return float(times[0])
    if outside[-1] == len(errors) - 1:
        raise NotSettled("the last phase error lies outside the lock window: the loop never settled")
    return float(times[outside[-1] + 1])


def held_time(settled_at, end, lock_rises, lock_falls, lock_at_end):
    """Time from settling to the end, counted from the lock flag's last rise if it fell after
    settling; zero when the flag is low at the end. The flag's edges must alternate and agree
    with lock_at_end."""
    if not _finite(settled_at, end) or end < settled_at:
        raise MeasureError("the run ends before it settles")
    rises = _times(lock_rises, "lock flag rises")
    falls = _times(lock_falls, "lock flag falls")
    flag = sorted([(t, True) for t in rises] + [(t, False) for t in falls])
    if any(a[1] == b[1] for a, b in zip(flag, flag[1:])):
        raise MeasureError("the lock flag's rises and falls do not alternate")
    if flag and flag[-1][0] > end + WINDOW_SLACK_S:
        raise MeasureError("the lock flag moves after the run's end")
    if flag and flag[-1][1] != bool(lock_at_end):
        raise MeasureError(f"the lock flag's last edge is a {'rise' if flag[-1][1] else 'fall'} but it is "
                           f"{'high' if lock_at_end else 'low'} at the end")
    if not lock_at_end:
        return 0.0
    start = settled_at
    if len(falls) and falls[-1] > settled_at:
        start = float(rises[-1])       # the rise after the last fall: the edges alternate and end high
    return end - start


def static_phase_error(times, errors, start, end):
    """|mean phase error| over [start, end]; the compared edges must reach the window's ends
    (within two periods)."""
    times = _times(times, "compared edge times")
    errors = np.asarray(errors, dtype=float)
    if errors.shape != times.shape or not np.all(np.isfinite(errors)):
        raise MeasureError("the phase errors are not one finite value a compared edge")
    if not _finite(start, end) or end < start:
        raise MeasureError("the held window is not a finite interval")
    inside = (times >= start - WINDOW_SLACK_S) & (times <= end + WINDOW_SLACK_S)
    if inside.sum() < 2:
        raise MeasureError("fewer than two compared cycles in the held window")
    period = float(np.median(np.diff(times)))
    first, last = times[inside][0], times[inside][-1]
    if first - start > 2 * period or end - last > 2 * period:
        raise MeasureError(f"the compared edges ({first * 1e9:.3f} to {last * 1e9:.3f} ns) do not reach the held "
                           f"window's ends ({start * 1e9:.3f} to {end * 1e9:.3f} ns)")
    return abs(float(np.mean(errors[inside])))


def frequency(edge_times, start, end, multiple=2):
    """Mean frequency of the edges inside [start, end]: an even number of whole periods over
    their span (the last edge dropped when the count is odd), or a whole number of groups of
    `multiple` periods (the last edges dropped): 4 for the ring's phase p0 in the low-power mode,
    whose periods follow a pattern of four (the Csw bank switched at fout/4; benches/fll.py)."""
    e = _times(edge_times, "edge times")
    if not _finite(start, end) or end <= start:
        raise MeasureError("the window is not a finite interval")
    e = e[(e >= start - WINDOW_SLACK_S) & (e <= end + WINDOW_SLACK_S)]
    if len(e) < 3:
        raise MeasureError(f"{len(e)} edges in the window: two periods at least are needed")
    periods = np.diff(e)
    period = float(np.median(periods))
    if np.any(periods < 0.5 * period) or np.any(periods > 1.5 * period):
        k = int(np.argmax(np.abs(periods / period - 1)))
        raise MeasureError(f"a period of {periods[k] * 1e12:.2f} ps at {e[k] * 1e9:.3f} ns against a median of "
                           f"{period * 1e12:.2f} ps: a missing or extra edge")
    if e[0] - start > EDGE_REACH * period or end - e[-1] > EDGE_REACH * period:
        raise MeasureError(f"the edges ({e[0] * 1e9:.3f} to {e[-1] * 1e9:.3f} ns) do not reach the window's ends "
                           f"({start * 1e9:.3f} to {end * 1e9:.3f} ns)")
    if multiple not in (2, 4):
        raise MeasureError(f"periods are grouped by 2 or 4, not {multiple!r}")
    if (len(e) - 1) % multiple:
        e = e[:len(e) - (len(e) - 1) % multiple]
    if len(e) - 1 < multiple:
        raise MeasureError(f"{len(e)} edges in the window: {multiple} periods at least are needed")
    return (len(e) - 1) / (e[-1] - e[0])


def ratio_error_ppm(out_edges, ref_edges, ratio, start, end):
    """Output frequency against ratio times the reference's, both over [start, end], in ppm,
    absolute."""
    if not _finite(ratio) or ratio <= 0:
        raise MeasureError("the ratio must be a positive number")
    f_out = frequency(out_edges, start, end)
    f_ref = frequency(ref_edges, start, end)
    return abs(f_out / (ratio * f_ref) - 1.0) * 1e6


def first_zero_crossing(times, errors):
    """Time from the first compared edge to the first zero crossing of the phase error (the step
    response's), by linear interpolation between the two cycles whose errors differ in sign (an
    error of exactly zero is the crossing). The first error must not be zero: the response starts
    from a step. Raises when the error never crosses zero."""
    times = _times(times, "compared edge times")
    errors = np.asarray(errors, dtype=float)
    if errors.shape != times.shape or len(times) < 2 or not np.all(np.isfinite(errors)):
        raise MeasureError("a zero crossing needs as many finite phase errors as compared edges, two at least")
    if errors[0] == 0:
        raise MeasureError("the first phase error is zero: there is no step to respond to")
    sign = np.sign(errors[0])
    for k in range(1, len(errors)):
        if errors[k] == 0:
            return float(times[k] - times[0])
        if np.sign(errors[k]) != sign:
            frac = errors[k - 1] / (errors[k - 1] - errors[k])
            return float(times[k - 1] + frac * (times[k] - times[k - 1]) - times[0])
    raise MeasureError("the phase error never crosses zero")


def peak_frequency_excursion(fb_edges, ratio, f_ref, start, end):
    """The largest |N / T_fb - N f_ref| over the feedback periods that start inside [start, end]
    (Hz): each feedback interval's mean output frequency against N times the reference."""
    fb = _times(fb_edges, "feedback edge times")
    if not _finite(ratio, f_ref, start, end) or ratio <= 0 or f_ref <= 0 or end <= start:
        raise MeasureError("the frequency excursion needs a positive ratio and reference and a finite window")
    inside = (fb[:-1] >= start - WINDOW_SLACK_S) & (fb[:-1] <= end + WINDOW_SLACK_S)
    if inside.sum() < 2:
        raise MeasureError("fewer than two feedback periods in the window")
    periods = np.diff(fb)[inside]
    if np.any(periods <= 0.5 / f_ref) or np.any(periods >= 1.5 / f_ref):
        raise MeasureError("a feedback period lies outside 0.5 to 1.5 reference periods: a missing or extra edge")
    return float(np.max(np.abs(ratio / periods - ratio * f_ref)))


def code_for_frequency(code_a, f_a, code_b, f_b, f_target):
    """The code that gives f_target, interpolated in the period: the FLL sets fout = 2 VR /
    (Vsw R0 Csw), so 1/f is linear in the capacitor code. Raises unless the period grows with the
    code (more capacitance is slower)."""
    if not _finite(code_a, f_a, code_b, f_b, f_target):
        raise MeasureError("interpolation needs finite codes and frequencies")
    if code_a == code_b or min(f_a, f_b, f_target) <= 0:
        raise MeasureError("interpolation needs two different codes and positive frequencies")
    slope = (1 / f_b - 1 / f_a) / (code_b - code_a)
    if slope <= 0:
        raise MeasureError(f"the period does not grow with the code: {f_a:.6g} Hz at {code_a}, {f_b:.6g} Hz at {code_b}")
    return code_a + (1 / f_target - 1 / f_a) / slope, slope


def drop_repeated_times(t, *waves):
    """ngspice may write two samples at one time (a breakpoint); keep the later of each pair.
    Times that go backwards or are not finite, and waves of another length, are a garbled run and
    raise."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 2 or not np.all(np.isfinite(t)):
        raise MeasureError("the waveform's times are not a list of finite values")
    waves = [np.asarray(w, dtype=float) for w in waves]
    if any(w.shape != t.shape for w in waves):
        raise MeasureError("a wave's length differs from its times'")
    step = np.diff(t)
    if np.any(step < 0):
        raise MeasureError("the waveform's times go backwards")
    keep = np.concatenate([step > 0, [True]])
    return (t[keep], *[w[keep] for w in waves])
