"""Closed-loop bandwidth of the FLL from the frequency's response to a step of the Csw code.

The data are block frequencies: the mean frequency over each run of a few whole periods, with the
times of the edges that bound it (benches/dco_measure.block_frequencies). A model of the
instantaneous frequency

    f(t) = f0 + df * g(t - t0),        g the loop's unit step response, g = 0 for t < t0,

is averaged over the same spans, exactly: the block [a, b] has the mean
f0 + df * (G(b - t0) - G(a - t0)) / (b - a), with G the integral of g from 0 (G = 0 before the
step). A step made of n equal parts at t1 .. tn (the fll bench spreads its step over one period
of the Csw switching, so that the response is the mean over the step's phase against that
switching) has the model's mean over the parts, f0 + df * mean_k g(t - tk). So the averaging smears nothing, a block that straddles the step is modelled as it is,
and f0 (before) and df (the step) come from a linear least-squares fit at each trial of the
loop's own parameters, which a bounded search sets:

- first order: g = 1 - exp(-x/tau), G = x - tau (1 - exp(-x/tau)); f_3dB = 1 / (2 pi tau);
- second order, H = wn^2 / (s^2 + 2 zeta wn s + wn^2) with poles p1, p2:
  g = 1 + (p2 exp(p1 x) - p1 exp(p2 x)) / (p1 - p2),
  G = x + ((p2 / p1)(exp(p1 x) - 1) - (p1 / p2)(exp(p2 x) - 1)) / (p1 - p2);
  f_3dB = wn sqrt(1 - 2 zeta^2 + sqrt((1 - 2 zeta^2)^2 + 1)) / (2 pi).

The first-order fit is the figure unless the response is not first order, and then the
second-order fit is: when it overshoots (the largest post-step block beyond the first-order fit's
final value, in the step's direction, exceeds OVERSHOOT_SHARE of the step and 3 times the scatter
of the blocks before the step), or when it is delayed by a second pole that does not overshoot
(the second-order fit, its damping free above 1 too, halves the first-order fit's rms residual,
and that residual exceeds twice the scatter and 1 % of the step). With t0 fixed at the code's
edge, a first-order fit of a delayed response lengthens tau: that figure would err low.

A response that does not settle within the record fails (FitError), as does one that can't be
read: too few blocks before or after the step, a step no larger than the scatter, a frequency
that drifts before the step (the mean of the last third of the blocks before it against the
first third's), a first-order tau at either bound of its search, a fitted settling time (tau, or the slower pole's time constant) longer than a third
of the record after the step, a last quarter that lies away from the fitted final value, or a
fit that leaves a residual above 5 % of the step.
"""

import math
from dataclasses import dataclass

import numpy as np

OVERSHOOT_SHARE = 0.03       # overshoot that calls for the second-order fit, as a share of the step
SETTLE_SPANS = 3.0           # the record after the step must hold this many settling times
MIN_STEP_NOISE = 10.0        # the step must exceed this many times the scatter before it
MAX_RESIDUAL_SHARE = 0.05    # the fit's rms residual, at most this share of the step
MAX_TAIL_SHARE = 0.05        # the last quarter's mean, within this share of the step of the final value
MAX_DRIFT_SHARE = 0.10       # drift over the record before the step, at most this share of the step
FIRST_MISFIT_RATIO = 0.5     # the second-order fit replaces the first when it halves the rms residual
MIN_SHARE_FIRST_MISFIT = 0.01   # ... and the first-order residual exceeds 1 % of the step
MIN_BLOCKS_BEFORE, MIN_BLOCKS_AFTER = 5, 12


class FitError(ValueError):
    """The response can't give a bandwidth: it does not settle, or it can't be read."""


@dataclass
class StepFit:
    order: int               # 1 or 2: the fit that gives the figure
    bandwidth_hz: float      # its -3 dB bandwidth
    f0_hz: float             # frequency before the step
    step_hz: float           # the step's size (final less f0)
    tau_s: float             # first-order time constant
    bw1_hz: float            # first-order bandwidth 1 / (2 pi tau)
    wn_rad_s: float          # second-order natural frequency (nan unless fitted)
    zeta: float              # second-order damping (nan unless fitted)
    overshoot: float         # largest post-step excursion beyond the first-order final value, share of the step
    residual_hz: float       # rms residual of the fit that gives the figure
    noise_hz: float          # rms scatter of the blocks before the step
    settle_s: float          # settling time of the chosen fit (tau or 1 / (zeta wn))


def first_order_integral(x, tau):
    """G(x) for g = 1 - exp(-x/tau); 0 for x <= 0."""
    x = np.asarray(x, dtype=float)
    xp = np.maximum(x, 0.0)
    return xp - tau * (-np.expm1(-xp / tau))


def second_order_poles(wn, zeta):
    if abs(zeta - 1.0) < 1e-6:       # equal poles: nudge, the closed form needs distinct ones
        zeta = 1.0 + 1e-6
    root = np.sqrt(complex(zeta * zeta - 1.0))
    return -wn * (zeta - root), -wn * (zeta + root)


def second_order_step(x, wn, zeta):
    """g(x) of the second-order loop; 0 for x <= 0."""
    p1, p2 = second_order_poles(wn, zeta)
    xp = np.maximum(np.asarray(x, dtype=float), 0.0)
    g = 1 + (p2 * np.exp(p1 * xp) - p1 * np.exp(p2 * xp)) / (p1 - p2)
    return np.real(g)


def second_order_integral(x, wn, zeta):
    """G(x) of the second-order loop; 0 for x <= 0."""
    p1, p2 = second_order_poles(wn, zeta)
    xp = np.maximum(np.asarray(x, dtype=float), 0.0)
    G = xp + ((p2 / p1) * np.expm1(p1 * xp) - (p1 / p2) * np.expm1(p2 * xp)) / (p1 - p2)
    return np.real(G)


def second_order_bandwidth_hz(wn, zeta):
    a = 1 - 2 * zeta * zeta
    return wn * math.sqrt(a + math.sqrt(a * a + 1)) / (2 * math.pi)


def _linear(shape, f):
    """Least squares f ~ f0 + df * shape: (f0, df, sum of squared residuals)."""
    X = np.column_stack([np.ones_like(shape), shape])
    coef, *_ = np.linalg.lstsq(X, f, rcond=None)
    r = X @ coef - f
    return float(coef[0]), float(coef[1]), float(r @ r)


def _golden(cost, lo, hi, iterations=60):
    """Minimum of cost over [lo, hi] in log space, from a coarse grid and a golden-section refine."""
    grid = np.geomspace(lo, hi, 121)
    values = [cost(x) for x in grid]
    k = int(np.argmin(values))
    a, b = math.log(grid[max(k - 1, 0)]), math.log(grid[min(k + 1, len(grid) - 1)])
    ratio = (math.sqrt(5) - 1) / 2
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    fc, fd = cost(math.exp(c)), cost(math.exp(d))
    for _ in range(iterations):
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - ratio * (b - a)
            fc = cost(math.exp(c))
        else:
            a, c, fc = c, d, fd
            d = a + ratio * (b - a)
            fd = cost(math.exp(d))
    x = math.exp((a + b) / 2)
    return (x, cost(x)) if cost(x) <= values[k] else (float(grid[k]), values[k])


def _checked(starts, ends, freqs, t0):
    a = np.asarray(starts, dtype=float)
    b = np.asarray(ends, dtype=float)
    f = np.asarray(freqs, dtype=float)
    steps = np.atleast_1d(np.asarray(t0, dtype=float))
    if a.ndim != 1 or a.shape != b.shape or a.shape != f.shape:
        raise FitError("block starts, ends and frequencies differ in shape")
    if steps.ndim != 1 or len(steps) < 1 or not np.all(np.isfinite(steps)) or np.any(np.diff(steps) <= 0):
        raise FitError("the step times must be finite and increasing")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b)) and np.all(np.isfinite(f))):
        raise FitError("the blocks hold values that are not finite")
    if np.any(b <= a) or np.any(np.diff(a) <= 0):
        raise FitError("blocks must have positive spans and increasing starts")
    if np.any(f <= 0):
        raise FitError("block frequencies must be positive")
    return a, b, f, steps


def fit_step(starts, ends, freqs, t0):
    """The StepFit of a response to a step at t0, from block frequencies (see the module). t0
    may be a sequence of times: the step is then made of that many equal parts, one at each."""
    a, b, f, steps = _checked(starts, ends, freqs, t0)
    first_step, last_step = float(steps[0]), float(steps[-1])
    before, after = b <= first_step, a >= last_step
    if before.sum() < MIN_BLOCKS_BEFORE or after.sum() < MIN_BLOCKS_AFTER:
        raise FitError(f"{before.sum()} blocks before the step and {after.sum()} after it; "
                       f"{MIN_BLOCKS_BEFORE} and {MIN_BLOCKS_AFTER} needed")
    span_after = b[-1] - last_step
    width = b - a
    fs = f.mean()
    fn = f / fs                       # normalised: the fit is in units of the mean frequency

    def shape1(tau):
        return sum(first_order_integral(b - s, tau) - first_order_integral(a - s, tau) for s in steps) / (len(steps) * width)

    def cost1(tau):
        return _linear(shape1(tau), fn)[2]

    tau_lo, tau_hi = max(float(np.min(width)) / 50, 1e-15), 30 * span_after
    tau, _ = _golden(cost1, tau_lo, tau_hi)
    if not 1.05 * tau_lo < tau:
        raise FitError(f"the first-order fit ends at its lower bound (tau {tau * 1e9:.4g} ns): the blocks can't resolve "
                       f"the response")
    if not tau < tau_hi / 1.05:
        # slower than 30 times the record after the step: a drift that no step explains, or a
        # response still moving at the end (the fll bench runs such a mode again, longer)
        raise FitError(f"the first-order fit ends at its upper bound (tau {tau * 1e9:.4g} ns, 30 times the record "
                       f"after the step): the response has not settled within the record")
    f0n, dfn, sse1 = _linear(shape1(tau), fn)
    f0, df = f0n * fs, dfn * fs
    pre = f[before]
    noise = float(np.std(pre))
    if not abs(df) > MIN_STEP_NOISE * noise or df == 0:
        raise FitError(f"the step ({df:.4g} Hz) is not above {MIN_STEP_NOISE:g} times the scatter before it ({noise:.3g} Hz)")
    third = max(len(pre) // 3, 1)
    drift = float(np.mean(pre[-third:]) - np.mean(pre[:third]))
    if abs(drift) > MAX_DRIFT_SHARE * abs(df):
        raise FitError(f"the frequency drifts by {drift:.4g} Hz before the step, over "
                       f"{MAX_DRIFT_SHARE:.0%} of the step ({df:.4g} Hz): not settled when stepped")
    final = f0 + df
    post = f[after]
    overshoot = float(np.max((post - final) / df))
    residual1 = math.sqrt(sse1 / len(f)) * fs
    result = StepFit(order=1, bandwidth_hz=1 / (2 * math.pi * tau), f0_hz=f0, step_hz=df, tau_s=tau,
                     bw1_hz=1 / (2 * math.pi * tau), wn_rad_s=float("nan"), zeta=float("nan"),
                     overshoot=overshoot, residual_hz=residual1, noise_hz=noise, settle_s=tau)
    second = _second_order(a, b, fn, fs, steps, tau, result)
    overshoots = overshoot > OVERSHOOT_SHARE and overshoot * abs(df) > 3 * noise
    delayed = (residual1 > 2 * noise and residual1 > MIN_SHARE_FIRST_MISFIT * abs(df)
               and second.residual_hz < FIRST_MISFIT_RATIO * residual1)
    if overshoots or delayed:
        result = second
    if result.settle_s > span_after / SETTLE_SPANS:
        raise FitError(f"the response does not settle within the record: settling time {result.settle_s * 1e9:.3g} ns "
                       f"against {span_after * 1e9:.3g} ns after the step")
    if result.residual_hz > MAX_RESIDUAL_SHARE * abs(result.step_hz):
        raise FitError(f"the fit leaves {result.residual_hz:.4g} Hz rms, over {MAX_RESIDUAL_SHARE:.0%} of the step "
                       f"({result.step_hz:.4g} Hz): the response is not the loop's step response")
    tail = a >= last_step + 0.75 * span_after
    if tail.sum() < 2:
        raise FitError("fewer than two blocks in the last quarter of the record")
    away = float(np.mean(f[tail])) - (result.f0_hz + result.step_hz)
    if abs(away) > MAX_TAIL_SHARE * abs(result.step_hz):
        raise FitError(f"the last quarter lies {away:.4g} Hz from the fitted final value, over "
                       f"{MAX_TAIL_SHARE:.0%} of the step: the response has not settled")
    return result


def _second_order(a, b, fn, fs, steps, tau1, first):
    """The second-order fit, searched about the first-order tau."""
    width = b - a

    def shape2(wn, zeta):
        return sum(second_order_integral(b - s, wn, zeta) - second_order_integral(a - s, wn, zeta)
                   for s in steps) / (len(steps) * width)

    def cost2(wn, zeta):
        return _linear(shape2(wn, zeta), fn)[2]

    # coarse grid in log wn and zeta, then a shrinking local grid
    wns = np.geomspace(0.05 / tau1, 20 / tau1, 41)
    zetas = np.geomspace(0.05, 4.0, 41)
    costs = np.array([[cost2(w, z) for z in zetas] for w in wns])
    i, j = np.unravel_index(int(np.argmin(costs)), costs.shape)
    lw, lz = math.log(wns[i]), math.log(zetas[j])
    hw, hz = math.log(wns[1] / wns[0]), math.log(zetas[1] / zetas[0])
    best = costs[i, j]
    for _ in range(30):
        trial = [(lw + dw * hw, lz + dz * hz) for dw in (-1, 0, 1) for dz in (-1, 0, 1)]
        values = [cost2(math.exp(w), math.exp(z)) for w, z in trial]
        k = int(np.argmin(values))
        if values[k] < best:
            best, (lw, lz) = values[k], trial[k]
        hw, hz = hw / 2, hz / 2
    wn, zeta = math.exp(lw), math.exp(lz)
    f0n, dfn, sse = _linear(shape2(wn, zeta), fn)
    return StepFit(order=2, bandwidth_hz=second_order_bandwidth_hz(wn, zeta), f0_hz=f0n * fs, step_hz=dfn * fs,
                   tau_s=first.tau_s, bw1_hz=first.bw1_hz, wn_rad_s=wn, zeta=zeta, overshoot=first.overshoot,
                   residual_hz=math.sqrt(sse / len(fn)) * fs, noise_hz=first.noise_hz,
                   settle_s=1 / min(-second_order_poles(wn, zeta)[0].real, -second_order_poles(wn, zeta)[1].real))
