"""Time interval error of the output clock against the reference, for the supply-ripple bench.

Definitions (the specification's ripple row; times in seconds):
- grid: the ideal output edges of a loop locked to the reference, one every T_ref / ratio, T_ref
  the reference's period fitted (least squares, edge time against edge count) to its edges in
  the window, and the grid's origin at the first of those reference edges;
- time interval error (TIE) of an output rising edge: its time less its grid point's, less the
  mean of that difference over the window (the grid's offset, fitted as the mean). The output
  edges in the window are counted one grid period apart: each interval must lie within 0.5 to
  1.5 grid periods (a missing or extra edge, or a clock of another rate, raises), so a loop that
  slips shows a TIE that runs away, not one folded back into a grid period;
- offset: that mean, reduced to [-grid/2, +grid/2): where the output's rising edges sit on the
  grid. The TIE alone can't tell rising from falling edges of a clock of steady duty (both
  carry the same modulation); the offset moves by about half a grid period between them;
- dj_pp: the peak-to-peak of the TIE over the window: every deterministic content there is (the
  ripple's and the bang-bang loop's limit cycle; a noiseless simulation has no random jitter, so
  this is not a random jitter);
- tone_pp: twice the amplitude of the least-squares sinusoid at a given frequency, fitted together
  with an offset and a linear trend (the part of the TIE at the ripple's frequency).

Every function raises MeasureError (benches/phase.py) on an input it can't measure: too few edges,
a window that holds none or that the edges do not reach, times that are not finite or do not
increase, arrays of unequal lengths, a clock whose rate is not ratio times the reference's.
"""

import math

import numpy as np

from phase import EDGE_REACH, REF_PERIOD_SPREAD, WINDOW_SLACK_S, MeasureError, _finite, _times

MIN_EDGES = 8            # output edges the window must hold at least (the tone fit has 4 unknowns)
MIN_REF_EDGES = 3        # reference edges in the window, for its period (two periods at least)


def tie(clk_edges, ref_edges, ratio, start, end):
    """(output edge times in [start, end], their TIE, the grid offset), all in seconds."""
    clk = _times(clk_edges, "output edge times")
    ref = _times(ref_edges, "reference edge times")
    if not _finite(ratio, start, end) or ratio <= 0 or end <= start:
        raise MeasureError("the TIE needs a positive ratio and a finite window")
    ref = ref[(ref >= start - WINDOW_SLACK_S) & (ref <= end + WINDOW_SLACK_S)]
    if len(ref) < MIN_REF_EDGES:
        raise MeasureError(f"{len(ref)} reference edges in the window {start * 1e9:.3f} to {end * 1e9:.3f} ns: "
                           f"{MIN_REF_EDGES} at least are needed for its period")
    periods = np.diff(ref)
    median = float(np.median(periods))
    if np.any(np.abs(periods / median - 1) > REF_PERIOD_SPREAD):
        raise MeasureError("the reference is not periodic in the window")
    count = np.arange(len(ref))
    t_ref = float(np.polyfit(count, ref, 1)[0])
    grid = t_ref / ratio
    if end - ref[-1] > EDGE_REACH * t_ref or ref[0] - start > EDGE_REACH * t_ref:
        raise MeasureError("the reference edges do not reach the window's ends")
    e = clk[(clk >= start - WINDOW_SLACK_S) & (clk <= end + WINDOW_SLACK_S)]
    if len(e) < MIN_EDGES:
        raise MeasureError(f"{len(e)} output edges in the window {start * 1e9:.3f} to {end * 1e9:.3f} ns: "
                           f"{MIN_EDGES} at least are needed")
    gaps = np.diff(e) / grid
    if np.any(gaps < 0.5) or np.any(gaps > 1.5):
        k = int(np.argmax(np.abs(gaps - 1)))
        raise MeasureError(f"an output interval of {gaps[k]:.3g} grid periods ({grid * 1e12:.2f} ps) at "
                           f"{e[k] * 1e9:.3f} ns: a missing or extra edge, or a clock that is not {ratio:g} times "
                           f"the reference")
    if e[0] - start > EDGE_REACH * grid or end - e[-1] > EDGE_REACH * grid:
        raise MeasureError(f"the output edges ({e[0] * 1e9:.3f} to {e[-1] * 1e9:.3f} ns) do not reach the window's "
                           f"ends ({start * 1e9:.3f} to {end * 1e9:.3f} ns)")
    raw = e - (ref[0] + np.arange(len(e)) * grid)
    mean = float(np.mean(raw))
    offset = (mean + grid / 2) % grid - grid / 2
    return e.copy(), raw - mean, offset


def peak_to_peak(values):
    v = np.asarray(values, dtype=float)
    if v.ndim != 1 or len(v) < 2 or not np.all(np.isfinite(v)):
        raise MeasureError("a peak-to-peak needs two finite values at least")
    return float(np.max(v) - np.min(v))


def tone_pp(times, values, f_hz):
    """Twice the amplitude of the least-squares sinusoid at f_hz in values(times), fitted with an
    offset and a linear trend. The samples must span one period of the tone at least (else the
    sinusoid and the trend are not told apart) and lie closer than half its period apart."""
    t = _times(times, "sample times")
    v = np.asarray(values, dtype=float)
    if v.shape != t.shape:
        raise MeasureError(f"times and values have different lengths: {t.shape} and {v.shape}")
    if not np.all(np.isfinite(v)):
        raise MeasureError("the values hold entries that are not finite")
    if not _finite(f_hz) or f_hz <= 0:
        raise MeasureError("the tone's frequency must be a positive number")
    if len(t) < MIN_EDGES:
        raise MeasureError(f"{len(t)} samples: {MIN_EDGES} at least are needed for the fit")
    if (t[-1] - t[0]) * f_hz < 1:
        raise MeasureError(f"the samples span {(t[-1] - t[0]) * f_hz:.2f} periods of the tone: one at least is needed")
    if np.max(np.diff(t)) * f_hz >= 0.5:
        raise MeasureError("the samples lie too far apart for the tone")
    x = t - 0.5 * (t[0] + t[-1])
    w = 2 * math.pi * f_hz * x
    design = np.column_stack([np.ones_like(x), x, np.cos(w), np.sin(w)])
    coef, *_ = np.linalg.lstsq(design, v, rcond=None)
    return 2 * float(math.hypot(coef[2], coef[3]))
